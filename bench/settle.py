#!/usr/bin/env python3

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

TOLERANCE_V = 1e-3
WINDOW_KEY = re.compile(r"(?P<field>t|vref)_(?P<name>[a-z]+?)(?P<end>_end)?")
FIELDS = ("start", "end", "reference")


class MeasurementError(Exception):
    pass


def read_windows(path):
    """Step windows from "t_NAME=.. t_NAME_end=.. vref_NAME=.." fields, by NAME."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: missing")
    windows = {}
    for token in path.read_text().split():
        key, equals, value = token.partition("=")
        match = WINDOW_KEY.fullmatch(key)
        if not equals or not match or (match["field"] == "vref" and match["end"]):
            raise MeasurementError(f"{path}: unexpected field {token!r}")
        try:
            number = float(value)
        except ValueError:
            raise MeasurementError(f"{path}: {key} is not a number: {value!r}") from None
        if not math.isfinite(number):
            raise MeasurementError(f"{path}: {key} is not finite")
        field = "reference" if match["field"] == "vref" else "end" if match["end"] else "start"
        windows.setdefault(match["name"], {})[field] = number
    if not windows:
        raise MeasurementError(f"{path}: no step window")
    for name, window in windows.items():
        missing = [key for field, key in zip(FIELDS, (f"t_{name}", f"t_{name}_end", f"vref_{name}")) if field not in window]
        if missing:
            raise MeasurementError(f"{path}: missing {', '.join(missing)}")
    return windows


def read_waveform(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        parts = line.split()
        if len(parts) != 2:
            raise MeasurementError(f"{path}:{number}: expected time and voltage, got {line!r}")
        try:
            rows.append((float(parts[0]), float(parts[1])))
        except ValueError:
            raise MeasurementError(f"{path}:{number}: unparsed line {line!r}") from None
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two samples")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: NaN or infinite sample")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasurementError(f"{path}: time does not increase")
    return data[:, 0], data[:, 1]


def settle_time(time, voltage, start, end, reference, tolerance=TOLERANCE_V):
    """Time from start until voltage last enters reference +- tolerance, before end."""
    inside_window = (time >= start) & (time <= end)
    if inside_window.sum() < 2:
        raise MeasurementError(f"window {start:g} s to {end:g} s holds fewer than two samples")
    if time[-1] < end:
        raise MeasurementError(f"waveform ends at {time[-1]:g} s, before the window end {end:g} s")

    t = time[inside_window]
    error = np.abs(voltage[inside_window] - reference)
    outside = np.nonzero(error > tolerance)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == t.size - 1:
        raise MeasurementError(
            f"output never settles within {tolerance * 1e3:g} mV of {reference:.6f} V "
            f"by {end:g} s (error {error[-1] * 1e3:.3f} mV)")

    # Interpolate the entry into the band between the last sample outside and the next one.
    fraction = (error[last] - tolerance) / (error[last] - error[last + 1])
    entry = t[last] + fraction * (t[last + 1] - t[last])
    return entry - start


def overshoot(time, voltage, start, end, reference, before):
    """Largest excursion past the reference in the direction of the step, or zero."""
    inside_window = (time >= start) & (time <= end)
    direction = 1.0 if reference > before else -1.0
    return max(0.0, float(np.max(direction * (voltage[inside_window] - reference))))


def measure(run_dir):
    run_dir = Path(run_dir)
    windows = read_windows(run_dir / "settling_ref.txt")
    time, voltage = read_waveform(run_dir / "settling.txt")
    settled, beyond = {}, {}
    for name, window in windows.items():
        before = np.interp(window["start"], time, voltage)
        if abs(before - window["reference"]) < 10 * TOLERANCE_V:
            raise MeasurementError(f"step {name} starts at its own reference, so no step was made")
        settled[f"settle_{name}_ns"] = settle_time(time, voltage, window["start"], window["end"],
                                                   window["reference"]) * 1e9
        beyond[f"overshoot_{name}_mv"] = overshoot(time, voltage, window["start"], window["end"],
                                                   window["reference"], before) * 1e3
    return {**settled, "settle_ns": max(settled.values()), **beyond}


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        print("settle.py: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = measure(run_dir)
    except MeasurementError as error:
        print(f"settle.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
