#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from ekv import SizingError, efficiency, nulling_resistor, size_theta, size_xi, thermal_voltage, zero_frequency

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff/amux4.limits.toml"
BUILD = ROOT / "build/sizing"
NGSPICE = ("ngspice", "-b")

# FIT DECK
FIT_LENGTHS = {"nfet_01v8": 2.0, "pfet_01v8": 0.25}  # um, the length each device is used at
WIDTHS = (10.0, 20.0)  # um, the second width separates C_DW from C_D0
QUANTITIES = ("id", "gm", "gds", "cdg", "capbd", "cgdo")
STEP = 0.005  # V
SCALE = "v-sweep"

# AMUX4 TARGETS
LOAD = 2e-12
MILLER = 4.4e-12  # phase margin at ff_hot in the loop bench, with the mirror at its matching floor
GBW_LOW = 3e6
GBW_HIGH = 9e6
POLE_RATIO = 2.5  # second-stage unity-gain frequency over the loop GBW
PAIR_GAIN = 200.0  # pair's own gm/gds, twice the first-stage gain because the mirror loads the node as much
SLEW = 1.8e6  # V/s
SECOND_LENGTH = 2.0
PAIR_LENGTH = 0.25  # fixed by the input window
MIRROR_CURRENT = 5e-6
# The Theta optimum leaves too little phase margin at ff_hot in the loop bench, because the
# first-stage pole is not in the optimum, so phase margin sets the second-stage current.
STABILITY_CURRENT = 30e-6
PAIR_AREA = 200.0  # um2, offset budget of the 3 mV stretch DC error
MIRROR_AREA = 240.0  # um2, offset budget of the 3 mV stretch DC error
SHEET = 325.0  # Ohm/sq, res_high_po at tt


# CORNERS AND MODELS

def read_corners(path=LIMITS):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"limits file {path} is missing")
    corners = tomllib.loads(path.read_text()).get("corner", [])
    if not corners:
        raise SizingError(f"{path} lists no [[corner]]")
    return {corner["name"]: corner for corner in corners}


def library_section(path, name):
    match = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", path.read_text(), re.S | re.M)
    if not match:
        raise SizingError(f"{path} has no section {name}")
    for line in match[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from library_section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def model_lines(corner):
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
    if not library.is_file():
        raise SizingError(f"model library {library} is missing (check PDK_ROOT)")
    text = "\n".join(library_section(library, corner["process"]))

    # The kit pairs its passive corners with typical transistors only, so signoff swaps them in by name.
    res, cap = corner.get("res", "typ"), corner.get("cap", "typ")
    if res != "typ":
        text = text.replace("res_nom", f"res_{res}").replace("cap_nom", f"cap_{cap}")
        text = text.replace("res_typical__cap_typical", f"res_{res}__cap_{cap}")
    return text


# DECK AND RUN

def instance(device, width):
    return f"x{device[0]}{width:g}"


def vector(device, width, quantity):
    return f"@m.{instance(device, width)}.msky130_fd_pr__{device}[{quantity}]"


def fit_deck(corner):
    vdd = corner["vdd"]
    lines = [f"* sizing fit at {corner['name']}", model_lines(corner), f".temp {corner['temp']}",
             "vgate gate 0 0", "egate gatep 0 gate 0 -1",
             f"vdrain drain 0 {vdd / 2:g}", f"vdrainp drainp 0 {-vdd / 2:g}"]
    names = []
    for device, length in FIT_LENGTHS.items():
        drain, gate = ("drain", "gate") if device.startswith("n") else ("drainp", "gatep")
        for width in WIDTHS:
            lines.append(f"{instance(device, width)} {drain} {gate} 0 0 sky130_fd_pr__{device} L={length:g} W={width:g} nf=1 "
                         f"ad={0.29 * width:g} as={0.29 * width:g} pd={2 * (width + 0.29):g} ps={2 * (width + 0.29):g}")
            names += [vector(device, width, quantity) for quantity in QUANTITIES]
    lines += [f".save {name}" for name in names]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"dc vgate 0 {vdd:g} {STEP:g}", f"wrdata sweep.txt {' '.join(names)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_ngspice(deck, folder, command=NGSPICE):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "fit.spice").write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n")
    (folder / "sweep.txt").unlink(missing_ok=True)
    try:
        done = subprocess.run([*command, "fit.spice"], cwd=folder, capture_output=True, text=True, timeout=300,
                              env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    except FileNotFoundError:
        raise SizingError(f"{command[0]} is not on the PATH") from None
    log = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(log)
    if done.returncode != 0:
        raise SizingError(f"ngspice exited with code {done.returncode}; see {folder / 'ngspice.log'}")
    if not log.strip():
        raise SizingError(f"ngspice printed nothing for {folder / 'fit.spice'}")
    failed = [line.strip() for line in log.split("\n") if re.match(r"\s*(error|fatal)\b|.*\berror:", line, re.I)]
    if failed:
        raise SizingError(f"ngspice reported an error: {failed[0]}; see {folder / 'ngspice.log'}")
    return folder / "sweep.txt"


# SWEEP FILE

def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"sweep file {path} is missing")
    lines = [line for line in path.read_text().split("\n") if line.strip()]
    if len(lines) < 2:
        raise SizingError(f"sweep file {path} holds no points")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise SizingError(f"cannot parse line {number} of {path}: {line.strip()[:80]!r}") from None
        if len(row) != len(names):
            raise SizingError(f"line {number} of {path} has {len(row)} values where the header names {len(names)} (missing points)")
        rows.append(row)
    table = np.array(rows)
    bad = ~np.isfinite(table)
    if bad.any():
        row, column = np.argwhere(bad)[0]
        raise SizingError(f"{path} has a NaN or infinite value in column {names[column]} at line {row + 2}")
    return names, table


def split_sweeps(names, table, vdd, source="sweep"):
    if names[0] != SCALE:
        raise SizingError(f"{source}: the first column is {names[0]!r}, not the gate sweep {SCALE!r}")
    gate = table[:, 0]
    steps = np.diff(gate)
    if len(gate) < 50:
        raise SizingError(f"{source}: only {len(gate)} points in the sweep")
    if abs(gate[0]) > 1e-6 or abs(gate[-1] - vdd) > STEP or np.any(abs(steps - STEP) > 0.1 * STEP):
        where = np.flatnonzero(abs(steps - STEP) > 0.1 * STEP)
        detail = f"uneven step at line {where[0] + 3} (a point is missing or a column is swapped)" if where.size else \
            f"runs from {gate[0]:.3g} to {gate[-1]:.3g}"
        raise SizingError(f"{source}: the gate-voltage column is not a sweep from 0 to {vdd:g} V in {STEP:g} V steps: {detail}")

    sweeps = {}
    for device in FIT_LENGTHS:
        for width in WIDTHS:
            values = {"gate": gate}
            for quantity in QUANTITIES:
                name = vector(device, width, quantity)
                if name not in names:
                    raise SizingError(f"{source}: column {name} is missing")
                values[quantity] = np.abs(table[:, names.index(name)])
            check_sweep(gate, values, f"{source}: {instance(device, width)}")
            sweeps[device, width] = values
    return sweeps


def check_sweep(gate, values, source):
    current = values["id"]
    falling = np.flatnonzero(np.diff(current) <= 0)
    if falling.size:
        raise SizingError(f"{source}: drain current is not monotonic in gate voltage near {gate[falling[0]]:.3f} V")
    if current.max() > 0.1:
        raise SizingError(f"{source}: drain current reaches {current.max():.3g} A (a voltage column in place of the current?)")

    # Drain current against its own derivative catches exchanged columns that pass the checks above.
    slope = np.gradient(current, gate)
    used = current > 1e-3 * current.max()
    error = np.median(np.abs(values["gm"][used] / slope[used] - 1.0))
    if error > 0.1:
        raise SizingError(f"{source}: gm differs from dId/dVg by {100 * error:.0f}% (columns swapped?)")


def read_sweeps(path, vdd):
    names, table = read_table(path)
    return split_sweeps(names, table, vdd, str(path))


# FIT

@dataclass
class DeviceFit:
    device: str
    length: float  # um
    n: float
    ispec: float  # A per square
    residual: float  # rms relative error of gm/ID over the fit range
    c_dw: float  # F/um
    c_d0: float  # F
    c_gdo: float  # F/um, gate-drain overlap
    ic: np.ndarray
    early: np.ndarray  # lambda in V/um, against ic
    c_dg: np.ndarray  # F/um2, intrinsic C_dg against ic

    def early_at(self, ic):
        return float(np.interp(math.log(ic), np.log(self.ic), self.early))

    def c_dg_at(self, ic):
        return float(np.interp(math.log(ic), np.log(self.ic), self.c_dg))

    def ic_of(self, current, width, length):
        return current * length / (self.ispec * width)


def fit_device(device, length, sweeps, ut):
    main = sweeps[device, WIDTHS[0]]
    aspect = WIDTHS[0] / length
    ratio = main["gm"] / main["id"]

    # Fit over three decades below IC of about 8. pfet_01v8 has a kink in weak inversion, and above
    # about 1 nA per square its swing corresponds to n of 1.9 to 2.5. The fit follows that part,
    # because the input pair is biased there.
    peak = int(np.argmax(ratio))
    top = peak + int(np.argmax(ratio[peak:] < 0.3 * ratio[peak]))
    used = (np.arange(len(ratio)) < top) & (main["id"] >= 1e-3 * main["id"][top])
    if top == peak or used.sum() < 10:
        raise SizingError(f"{device}: only {used.sum()} points between weak inversion and IC = 8, too few to fit")
    current, measured = main["id"][used], ratio[used]

    def error(parameters):
        n, log_ispec = parameters
        ic = current / (math.exp(log_ispec) * aspect)
        return np.log(measured * n * ut) - np.log(2.0 / (1.0 + np.sqrt(1.0 + 4.0 * ic)))

    half = current[np.argmin(np.abs(measured - 0.5 * ratio[peak]))]
    start = (1.0 / (ratio[peak] * ut), math.log(half / (2.0 * aspect)))
    result = least_squares(error, start, bounds=([0.8, start[1] - 10], [5.0, start[1] + 10]))
    n, ispec = result.x[0], math.exp(result.x[1])
    residual = float(np.sqrt(np.mean(np.expm1(-result.fun) ** 2)))

    # Drain capacitance, junction plus overlap, at two widths
    drain = [float(np.median((sweeps[device, width]["capbd"] + sweeps[device, width]["cgdo"])[used])) for width in WIDTHS]
    c_dw = (drain[1] - drain[0]) / (WIDTHS[1] - WIDTHS[0])
    if not c_dw > 0:
        raise SizingError(f"{device}: drain capacitance does not grow with width ({drain[0]:.3g} F, {drain[1]:.3g} F)")
    c_d0 = drain[0] - c_dw * WIDTHS[0]

    # Kit C_dg is intrinsic only, and its weak-inversion value is several times the EKV
    # transcapacitance, so the zero is taken from the kit and not from the EKV charge model.
    ic = main["id"] / (ispec * aspect)
    early = main["id"] / (main["gds"] * length)
    c_dg = main["cdg"] / (WIDTHS[0] * length)
    c_gdo = float(np.median(main["cgdo"][used])) / WIDTHS[0]
    return DeviceFit(device, length, n, ispec, residual, c_dw, c_d0, c_gdo, ic, early, c_dg)


def fit_corner(corner, folder=None, command=NGSPICE):
    folder = Path(folder or BUILD / corner["name"])
    sweeps = read_sweeps(run_ngspice(fit_deck(corner), folder, command), corner["vdd"])
    ut = thermal_voltage(corner["temp"])
    return {device: fit_device(device, length, sweeps, ut) for device, length in FIT_LENGTHS.items()}


# DESIGN

def second_stage(fit, ut):
    early = fit.early_at(0.3)
    for _ in range(5):
        stage = size_theta(POLE_RATIO * GBW_HIGH, LOAD + fit.c_d0, SECOND_LENGTH, fit.n, fit.ispec, fit.c_dw, ut, early)
        early = fit.early_at(stage.ic)
    return stage


def input_pair(fit, ut):
    early = fit.early_at(0.1)
    for _ in range(5):
        stage = size_xi(GBW_LOW, PAIR_GAIN, MILLER + fit.c_d0, fit.n, fit.ispec, fit.c_dw, ut, early)
        early = fit.early_at(stage.ic)
    return stage


@dataclass
class Design:
    second: object
    second_corner: str
    pair: object
    pair_corner: str
    second_current: float
    second_width: float
    mirror_width: float
    second_floor: str
    mirror_floor: str
    pair_current: float
    pair_width: float
    pair_floor: str


def choose(optima, fits):
    """Sizes that meet every corner: the corner needing the most current sets each stage, then the floors apply."""
    second_corner = max(optima, key=lambda name: optima[name][0].current)
    pair_corner = max(optima, key=lambda name: optima[name][1].current)
    second, pair = optima[second_corner][0], optima[pair_corner][1]

    # Second stage and mirror, same length and current density
    floors = {"Theta optimum": second.current, "slew": SLEW * (LOAD + MILLER), "phase margin": STABILITY_CURRENT}
    second_floor = max(floors, key=floors.get)
    copies = math.ceil(floors[second_floor] / MIRROR_CURRENT - 1e-9)
    current = copies * MIRROR_CURRENT
    mirror = second.width * MIRROR_CURRENT / second.current
    mirror_floor = "ratioed copy"
    if mirror * SECOND_LENGTH < MIRROR_AREA:
        mirror, mirror_floor = MIRROR_AREA / SECOND_LENGTH, "matching"
    width = copies * mirror

    # Pair at the window length, same IC
    pair_slew = SLEW * MILLER / 2
    pair_current = max(pair.current, pair_slew)
    pair_width = pair_current * PAIR_LENGTH / (pair.ic * fits[pair_corner]["pfet_01v8"].ispec)
    pair_floor = "slew" if pair_slew > pair.current else "xi optimum"
    if pair_width * PAIR_LENGTH < PAIR_AREA:
        pair_width, pair_floor = PAIR_AREA / PAIR_LENGTH, "matching"
    return Design(second, second_corner, pair, pair_corner, current, width, mirror, second_floor, mirror_floor,
                  pair_current, pair_width, pair_floor)


def check(design, fits, ut):
    """GBW, second-stage bandwidth and nulling resistor of the chosen sizes at one corner."""
    nfet, pfet = fits["nfet_01v8"], fits["pfet_01v8"]
    ic1 = pfet.ic_of(design.pair_current, design.pair_width, PAIR_LENGTH)
    gm1 = design.pair_current * efficiency(ic1) / (pfet.n * ut)
    ic2 = nfet.ic_of(design.second_current, design.second_width, SECOND_LENGTH)
    gm2 = design.second_current * efficiency(ic2) / (nfet.n * ut)
    unity = gm2 / (2 * math.pi * (LOAD + nfet.c_d0 + nfet.c_dw * design.second_width))
    gbw = gm1 / (2 * math.pi * MILLER)
    feedforward = nfet.c_gdo * design.second_width + nfet.c_dg_at(ic2) * design.second_width * SECOND_LENGTH
    resistor, _ = nulling_resistor(gm2, feedforward, MILLER)
    return {"gbw": gbw, "unity": unity, "gm2": gm2, "ratio": unity / gbw, "zero": zero_frequency(gm2, feedforward),
            "feedforward": feedforward, "resistor": resistor, "ic1": ic1, "ic2": ic2}


# REPORT

def table(header, rows):
    cells = [header] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[column]) for row in cells) for column in range(len(header))]
    lines = ["  ".join(cell.rjust(width) for cell, width in zip(row, widths)) for row in cells]
    lines.insert(1, "  ".join("-" * width for width in widths))
    return "\n".join(lines)


def report_corner(name, fits, second, pair):
    rows = [[fit.device, f"{fit.length:g}", f"{fit.n:.3f}", f"{1e9 * fit.ispec:.1f}", f"{fit.early_at(stage.ic):.2f}",
             f"{1e15 * fit.c_dw:.3f}", f"{1e15 * fit.c_d0:.2f}", f"{100 * fit.residual:.1f}"]
            for fit, stage in ((fits["nfet_01v8"], second), (fits["pfet_01v8"], pair))]
    print(f"\n{name}: fit")
    print(table(["device", "L um", "n", "Ispec/sq nA", "lambda V/um", "C_DW fF/um", "C_D0 fF", "resid %"], rows))
    rows = [["second stage", "Theta", f"{second.figure:.4f}", f"{second.ic:.3f}", f"{1e6 * second.current:.2f}",
             f"{second.width / second.length:.1f}", f"{second.width:.1f}", f"{second.length:.2f}", f"{second.gain:.0f}"],
            ["input pair", "xi", f"{pair.figure:.4f}", f"{pair.ic:.3f}", f"{1e6 * pair.current:.2f}",
             f"{pair.width / pair.length:.1f}", f"{pair.width:.1f}", f"{pair.length:.2f}", f"{pair.gain:.0f}"]]
    print(f"{name}: optimum")
    print(table(["stage", "method", "figure", "IC_opt", "I uA", "W/L", "W um", "L um", "gm/gds"], rows))


def report_design(design, checks):
    rows = [["second stage", "nfet_01v8", design.second_corner, f"{design.second.ic:.3f}", f"{1e6 * design.second_current:.2f}",
             f"{design.second_width:.1f}", f"{SECOND_LENGTH:g}", design.second_floor],
            ["mirror", "nfet_01v8", design.second_corner, f"{design.second.ic:.3f}", f"{1e6 * MIRROR_CURRENT:.2f}",
             f"{design.mirror_width:.1f}", f"{SECOND_LENGTH:g}", design.mirror_floor],
            ["input pair", "pfet_01v8", design.pair_corner, f"{design.pair.ic:.3f}", f"{1e6 * design.pair_current:.2f}",
             f"{design.pair_width:.1f}", f"{PAIR_LENGTH:g}", design.pair_floor]]
    print("\ndesign")
    print(table(["device", "model", "set by", "IC_opt", "I uA", "W um", "L um", "binds"], rows))
    print(f"input pair: the xi length of {design.pair.length:.2f} um gives way to the {PAIR_LENGTH:g} um of the input window, "
          f"so its own gain falls from {design.pair.gain:.0f} to about "
          f"{design.pair.gain * PAIR_LENGTH / design.pair.length:.0f}")

    rows = [[name, f"{result['ic1']:.3f}", f"{result['ic2']:.3f}", f"{result['gbw'] / 1e6:.2f}", f"{result['unity'] / 1e6:.1f}",
             f"{result['ratio']:.2f}", f"{1e15 * result['feedforward']:.0f}", f"{result['zero'] / 1e6:.0f}",
             f"{result['resistor'] / 1e3:.2f}"] for name, result in checks.items()]
    print(f"\ndesign at each corner, Cc = {1e12 * MILLER:g} pF")
    print(table(["corner", "IC pair", "IC second", "GBW MHz", "f_u2 MHz", "f_u2/GBW", "C_F+C_m fF", "f_z MHz", "Rz kOhm"], rows))
    reference = checks.get("tt", next(iter(checks.values())))
    squares = reference["resistor"] / SHEET
    print(f"nulling resistor: {reference['resistor'] / 1e3:.2f} kOhm, {squares:.1f} squares of res_high_po at {SHEET:g} Ohm/sq")


def main(argv=None):
    corners = read_corners()
    parser = argparse.ArgumentParser(description="Inversion-coefficient sizing of the amux4 OTA from kit operating points")
    parser.add_argument("--corner", choices=list(corners), action="append", help="corner to fit (default: every corner)")
    arguments = parser.parse_args(argv)

    fits, optima = {}, {}
    for name in arguments.corner or corners:
        corner = corners[name]
        ut = thermal_voltage(corner["temp"])
        fits[name] = fit_corner(corner)
        second, pair = second_stage(fits[name]["nfet_01v8"], ut), input_pair(fits[name]["pfet_01v8"], ut)
        optima[name] = (second, pair)
        report_corner(name, fits[name], second, pair)

    design = choose(optima, fits)
    report_design(design, {name: check(design, fits[name], thermal_voltage(corners[name]["temp"])) for name in fits})
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SizingError as error:
        sys.exit(f"sizing: {error}")
