import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import settle  # noqa: E402

TAU = 100e-9
STEP = 0.4


def exponential(time, start, begin, end):
    response = np.where(time < start, begin, end + (begin - end) * np.exp(-(time - start) / TAU))
    return response


def write_run(folder, time, voltage, windows):
    np.savetxt(folder / "settling.txt", np.column_stack([time, voltage]))
    (folder / "settling_ref.txt").write_text(" ".join(f"{key}={value!r}" for key, value in windows.items()))


def two_steps(tau_rise, tau_fall):
    time = np.linspace(0, 10e-6, 20001)
    rise = 0.2 + STEP * (1 - np.exp(-np.clip(time - 0.5e-6, 0, None) / tau_rise))
    fall = 0.6 - STEP * (1 - np.exp(-np.clip(time - 5e-6, 0, None) / tau_fall))
    voltage = np.where(time < 5e-6, rise, fall)
    windows = {"t_rise": 0.5e-6, "t_rise_end": 4.99e-6, "vref_rise": 0.6,
               "t_fall": 5e-6, "t_fall_end": 10e-6, "vref_fall": 0.2}
    return time, voltage, windows


# KNOWN ANSWERS
def test_exponential_settles_in_tau_log_step_over_tolerance():
    time = np.linspace(0, 4e-6, 40001)
    voltage = exponential(time, 0.5e-6, 0.2, 0.6)
    measured = settle.settle_time(time, voltage, 0.5e-6, 4e-6, 0.6)
    assert measured == pytest.approx(TAU * math.log(STEP / 1e-3), rel=0.005)


def test_falling_step_from_above_is_measured_the_same():
    time = np.linspace(0, 4e-6, 40001)
    voltage = exponential(time, 0.5e-6, 0.6, 0.2)
    measured = settle.settle_time(time, voltage, 0.5e-6, 4e-6, 0.2)
    assert measured == pytest.approx(TAU * math.log(STEP / 1e-3), rel=0.005)


def test_ringing_counts_the_last_excursion():
    time = np.linspace(0, 4e-6, 40001)
    ringing = 0.6 - STEP * np.exp(-np.clip(time - 0.5e-6, 0, None) / TAU) * np.cos(2 * np.pi * 5e6 * (time - 0.5e-6))
    voltage = np.where(time < 0.5e-6, 0.2, ringing)
    measured = settle.settle_time(time, voltage, 0.5e-6, 4e-6, 0.6)
    monotonic = TAU * math.log(STEP / 1e-3)
    assert measured > 0.9 * monotonic
    assert measured < 1.1 * monotonic


def test_overshoot_is_the_excursion_past_the_reference_in_the_step_direction():
    time = np.linspace(0, 4e-6, 40001)
    ringing = np.exp(-np.clip(time - 0.5e-6, 0, None) / TAU) * np.cos(2 * np.pi * 5e6 * (time - 0.5e-6))
    rising = np.where(time < 0.5e-6, 0.2, 0.6 - STEP * ringing)
    falling = np.where(time < 0.5e-6, 0.6, 0.2 + STEP * ringing)
    omega = 2 * np.pi * 5e6
    peak_time = (math.pi - math.atan(1 / (omega * TAU))) / omega  # where the ringing first turns back
    first_peak = -STEP * math.exp(-peak_time / TAU) * math.cos(omega * peak_time)
    assert settle.overshoot(time, rising, 0.5e-6, 4e-6, 0.6, 0.2) == pytest.approx(first_peak, rel=0.01)
    assert settle.overshoot(time, falling, 0.5e-6, 4e-6, 0.2, 0.6) == pytest.approx(first_peak, rel=0.01)
    monotonic = exponential(time, 0.5e-6, 0.2, 0.6)
    assert settle.overshoot(time, monotonic, 0.5e-6, 4e-6, 0.6, 0.2) == 0.0


def test_overshoots_are_reported_beside_the_settling_times(tmp_path):
    time, voltage, windows = two_steps(100e-9, 50e-9)
    write_run(tmp_path, time, voltage, windows)
    figures = settle.measure(tmp_path)
    assert figures["settle_ns"] == pytest.approx(figures["settle_rise_ns"])
    assert figures["overshoot_rise_mv"] == pytest.approx(0.0, abs=1e-9)
    assert figures["overshoot_fall_mv"] == pytest.approx(0.0, abs=1e-9)


def test_wrong_reference_sign_does_not_settle():
    time = np.linspace(0, 4e-6, 40001)
    voltage = exponential(time, 0.5e-6, 0.2, 0.6)
    with pytest.raises(settle.MeasurementError, match="never settles"):
        settle.settle_time(time, voltage, 0.5e-6, 4e-6, 0.2)


# WORST OF TWO STEPS
@pytest.mark.parametrize("tau_rise, tau_fall", [(100e-9, 200e-9), (200e-9, 100e-9)])
def test_slower_step_sets_the_figure_in_either_order(tmp_path, tau_rise, tau_fall):
    write_run(tmp_path, *two_steps(tau_rise, tau_fall))
    figures = settle.measure(tmp_path)
    expected_rise = tau_rise * math.log(STEP / 1e-3) * 1e9
    expected_fall = tau_fall * math.log(STEP / 1e-3) * 1e9
    assert figures["settle_rise_ns"] == pytest.approx(expected_rise, rel=0.01)
    assert figures["settle_fall_ns"] == pytest.approx(expected_fall, rel=0.01)
    assert figures["settle_ns"] == pytest.approx(max(expected_rise, expected_fall), rel=0.01)


def test_slow_tail_past_the_window_fails(tmp_path):
    write_run(tmp_path, *two_steps(1e-6, 100e-9))
    with pytest.raises(settle.MeasurementError, match="never settles"):
        settle.measure(tmp_path)


# MISSING AND GARBLED INPUT
def test_missing_waveform_fails(tmp_path):
    time, voltage, windows = two_steps(TAU, TAU)
    write_run(tmp_path, time, voltage, windows)
    (tmp_path / "settling.txt").unlink()
    with pytest.raises(settle.MeasurementError, match="missing"):
        settle.measure(tmp_path)


def test_missing_reference_field_fails(tmp_path):
    time, voltage, windows = two_steps(TAU, TAU)
    del windows["vref_fall"]
    write_run(tmp_path, time, voltage, windows)
    with pytest.raises(settle.MeasurementError, match="vref_fall"):
        settle.measure(tmp_path)


def test_unparsed_line_fails(tmp_path):
    write_run(tmp_path, *two_steps(TAU, TAU))
    with open(tmp_path / "settling.txt", "a") as waveform:
        waveform.write("Error: timestep too small\n")
    with pytest.raises(settle.MeasurementError):
        settle.measure(tmp_path)


def test_nan_sample_fails(tmp_path):
    time, voltage, windows = two_steps(TAU, TAU)
    voltage[5000] = np.nan
    write_run(tmp_path, time, voltage, windows)
    with pytest.raises(settle.MeasurementError, match="NaN"):
        settle.measure(tmp_path)


def test_equal_references_mean_no_step(tmp_path):
    time, voltage, windows = two_steps(TAU, TAU)
    windows["vref_fall"] = windows["vref_rise"]
    write_run(tmp_path, time, voltage, windows)
    with pytest.raises(settle.MeasurementError, match="no step"):
        settle.measure(tmp_path)


def test_waveform_shorter_than_window_fails(tmp_path):
    time, voltage, windows = two_steps(TAU, TAU)
    keep = time < 8e-6
    write_run(tmp_path, time[keep], voltage[keep], windows)
    with pytest.raises(settle.MeasurementError, match="before the window end"):
        settle.measure(tmp_path)


# ONE NAMED WINDOW
def test_single_window_of_any_name(tmp_path):
    time = np.linspace(0, 4e-6, 40001)
    voltage = exponential(time, 0.5e-6, 0.0, 0.6)
    write_run(tmp_path, time, voltage, {"t_first": 0.5e-6, "t_first_end": 4e-6, "vref_first": 0.6})
    figures = settle.measure(tmp_path)
    expected = TAU * math.log(0.6 / 1e-3) * 1e9
    assert figures["settle_first_ns"] == pytest.approx(expected, rel=0.01)
    assert figures["settle_ns"] == figures["settle_first_ns"]


@pytest.mark.parametrize("field", ["vref_first_end=0.6", "window=3", "t_First=1e-6"])
def test_unexpected_field_fails(tmp_path, field):
    time = np.linspace(0, 4e-6, 40001)
    voltage = exponential(time, 0.5e-6, 0.0, 0.6)
    write_run(tmp_path, time, voltage, {"t_first": 0.5e-6, "t_first_end": 4e-6, "vref_first": 0.6})
    with open(tmp_path / "settling_ref.txt", "a") as reference:
        reference.write(f" {field}")
    with pytest.raises(settle.MeasurementError, match="unexpected field"):
        settle.measure(tmp_path)
