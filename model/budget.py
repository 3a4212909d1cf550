#!/usr/bin/env python3
import csv
import math
import os
import sys
from pathlib import Path

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import least_squares

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import settle  # noqa: E402

sys.path.insert(0, str(ROOT / "model"))
import blocks  # noqa: E402

# KIT AND CONDITIONS
# The kit's Vth0 matching constants, in V um, for each device over sqrt(W L mult)
MISMATCH = {"nfet_01v8": 3.356e-3, "pfet_01v8": 5.856e-3}
TOLERANCE = settle.TOLERANCE_V
SAMPLE_TIME = 2e-6  # s after the select edge
RANGE = blocks.SIGNAL_RANGE  # V
NOISE_BAND = (1.0, 1e9)  # Hz, from a one-second record to well past the buffer's closed-loop band
SIGMAS = 3
TIME_STEP = 0.1e-9  # s, grid of the modelled step response
HORIZON = 8e-6  # s, longest modelled response after the switch closes

label = blocks.label


class FigureError(Exception):
    pass


def figure(figures, name):
    """A block figure that must be present and finite."""
    if name not in figures:
        raise FigureError(f"block figure {name} is missing")
    try:
        value = float(figures[name])
    except (TypeError, ValueError):
        raise FigureError(f"block figure {name} is not a number: {figures[name]!r}") from None
    if not math.isfinite(value):
        raise FigureError(f"block figure {name} is not finite: {value}")
    return value


def positive(figures, name):
    value = figure(figures, name)
    if value <= 0:
        raise FigureError(f"block figure {name} must be positive, got {value}")
    return value


# OFFSET
def pelgrom_sigma(mismatch, area_a, area_b):
    """Sigma of the threshold difference of two devices of the given gate areas (um2)."""
    if area_a <= 0 or area_b <= 0:
        raise FigureError("device areas must be positive")
    return mismatch * math.sqrt(1 / area_a + 1 / area_b)


def random_offset_sigma(pair_sigma, mirror_sigma, gm_mirror, gm_pair):
    """Input-referred sigma, with the mirror referred to the input by gm3 / gm1."""
    if gm_mirror <= 0 or gm_pair <= 0:
        raise FigureError("transconductances must be positive")
    return math.hypot(pair_sigma, mirror_sigma * gm_mirror / gm_pair)


# CHARGE INJECTION
def com_capacitance(time_constant, path_resistance):
    return time_constant / path_resistance


# LEAKAGE
def leakage_error(clamp_current, core_resistance, com_current, path_resistance):
    """Drop from the source to the common node. The on channel's clamps draw their
    current through the source and the protection resistor, and what flows on into
    the common node (off switches, keeper) crosses the whole on path."""
    return -(clamp_current * core_resistance + com_current * path_resistance)


# SWEEPS
def sweep(frequency, values, kind, what):
    """A frequency sweep from a block bench: matching, finite columns at rising frequencies."""
    frequency, values = np.asarray(frequency, float), np.asarray(values, kind)
    if frequency.size < 2 or frequency.shape != values.shape:
        raise FigureError(f"{what} needs matching frequency and value columns")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(values))):
        raise FigureError(f"{what} is not finite")
    if np.any(np.diff(frequency) <= 0):
        raise FigureError(f"{what} is garbled")
    return frequency, values


# NOISE
def integrated_noise(frequency, density, band=NOISE_BAND):
    """Rms of a noise density (V/rtHz) integrated over the band."""
    frequency, density = sweep(frequency, density, float, "noise spectrum")
    if np.any(density < 0):
        raise FigureError("noise spectrum is garbled")
    if frequency[0] > band[0] * 1.001 or frequency[-1] < band[1] * 0.999:
        raise FigureError(f"noise spectrum {frequency[0]:g} to {frequency[-1]:g} Hz does not span the band")
    inside = (frequency >= band[0] * 0.999) & (frequency <= band[1] * 1.001)
    return math.sqrt(np.trapezoid(density[inside] ** 2, frequency[inside]))


# SETTLING
class Loop:
    """Loop gain of the buffer in unity gain, gain / (s (1 + a1 s + a2 s^2)): the Miller
    integrator, then the second stage and the load as one second-order section."""

    def __init__(self, gain, a1, a2=0.0):
        if not (gain > 0 and a1 > 0 and a2 >= 0 and all(map(math.isfinite, (gain, a1, a2)))):
            raise FigureError(f"loop needs a positive gain and time constants, got {gain:g}, {a1:g}, {a2:g}")
        self.gain, self.a1, self.a2 = gain, a1, a2

    def __call__(self, s):
        return self.gain / (s * (1 + self.a1 * s + self.a2 * s ** 2))

    @classmethod
    def resonant(cls, gain, natural, quality):
        """Second-order section of natural frequency (rad/s) and quality factor."""
        if natural <= 0 or quality <= 0:
            raise FigureError(f"loop needs a positive natural frequency and Q, got {natural:g}, {quality:g}")
        return cls(gain, 1 / (quality * natural), 1 / natural ** 2)


def loop_poles(gbw, phase_margin):
    """Integrator gain K and second pole p2 (rad/s) of K / (s (1 + s / p2)) that crosses
    unity at gbw (Hz) with the given phase margin (degrees)."""
    if gbw <= 0 or not 0 < phase_margin < 90:
        raise FigureError(f"loop needs a positive GBW and a phase margin inside 0 to 90 degrees, "
                          f"got {gbw:g} Hz and {phase_margin:g} deg")
    crossover = 2 * math.pi * gbw
    second_pole = crossover * math.tan(math.radians(phase_margin))
    gain = crossover * math.hypot(1, crossover / second_pole)
    return gain, second_pole


def two_pole_loop(gbw, phase_margin):
    gain, second_pole = loop_poles(gbw, phase_margin)
    return Loop(gain, 1 / second_pole)


def fit_loop(frequency, response, gbw):
    """Loop of gain, natural frequency and Q whose response is closest, in log magnitude and
    phase, to the simulated loop gain between a hundredth of the crossover and three times it."""
    frequency, response = sweep(frequency, response, complex, "loop response")
    if np.any(response == 0):
        raise FigureError("loop response is garbled")
    band = (frequency >= gbw / 100) & (frequency <= 3 * gbw)
    if frequency[0] > gbw / 100 or frequency[-1] < 3 * gbw or band.sum() < 10:
        raise FigureError(f"loop response {frequency[0]:g} to {frequency[-1]:g} Hz does not span "
                          f"{gbw / 100:g} to {3 * gbw:g} Hz")
    s, measured = 2j * math.pi * frequency[band], response[band]

    def misfit(logs):
        ratio = np.log(Loop.resonant(*np.exp(logs))(s) / measured)
        return np.concatenate([ratio.real, np.angle(np.exp(1j * ratio.imag))])

    crossover = 2 * math.pi * gbw
    start = np.log([crossover, 3 * crossover, 0.7])
    fit = least_squares(misfit, start, method="lm", xtol=1e-12, ftol=1e-12)
    if not fit.success:
        raise FigureError(f"loop fit failed: {fit.message}")
    gain, natural, quality = np.exp(fit.x)
    worst_misfit = np.max(np.abs(misfit(fit.x)))
    return {"gain": gain, "natural": natural, "quality": quality, "misfit": worst_misfit}


# TAIL CHARGE
def tail_kick(tail_capacitance, tail_before, tail_after, tail_current, slew):
    """Step of the Miller integrator (V) as the pair's tail node moves between the
    operating points of the old and new input.

    The tail sits a Vsg above the lower of the two gates. On a falling input it drops with
    the input at once, and its charge leaves through the input device into the Miller
    capacitor, whose size is tail_current / slew. On a rising input it follows the output
    instead, and the current that charges it is already in the measured rise slew.
    """
    if tail_capacitance < 0 or tail_current <= 0 or slew <= 0:
        raise FigureError("tail kick needs a capacitance, a tail current and a slew rate")
    if tail_after >= tail_before:
        return 0.0
    return -tail_capacitance * (tail_before - tail_after) * slew / tail_current


def buffer_response(time, start, final, slew, loop, input_time_constant=0.0, kick=0.0):
    """Output of the buffer in unity gain while its input moves from start to final through
    the on path's time constant.

    The pair is in weak inversion, so the Miller integrator gets I tanh(e / 2 n UT), which is
    slew tanh(K e / slew) in output volts because K / slew = gm / I = 1 / (2 n UT). The second
    stage and the load follow the integrator through 1 / (1 + a1 s + a2 s^2). The integrator
    starts kick away from the output (tail_kick).
    """
    if slew <= 0:
        raise FigureError(f"slew rate must be positive, got {slew:g}")
    if input_time_constant < 0:
        raise FigureError("input time constant must not be negative")
    time = np.asarray(time, float)
    gain, a1, a2 = loop.gain, loop.a1, loop.a2
    if a2 < 1e-4 * a1 * a1:
        # The section's fast mode is ten thousand times quicker than its slow one,
        # and only makes the equations stiff.
        a2 = 0.0

    def source(t):
        if input_time_constant == 0:
            return final
        return final + (start - final) * math.exp(-t / input_time_constant)

    def derivative(t, state):
        integrator, output, rate = state
        drive = slew * math.tanh(gain * (source(t) - output) / slew)
        if a2 == 0:
            return [drive, (integrator - output) / a1, 0.0]
        return [drive, rate, (integrator - output - a1 * rate) / a2]

    # The steps resolve the integrator and the slower mode of the second-order section.
    if a2 == 0:
        slower = a1
    elif a1 * a1 <= 4 * a2:
        slower = math.sqrt(a2)
    else:
        slower = (a1 + math.sqrt(a1 * a1 - 4 * a2)) / 2
    fastest = min(1 / gain, slower)
    solution = solve_ivp(derivative, (0, time[-1]), [start + kick, start, 0.0], method="LSODA", t_eval=time,
                         rtol=1e-9, atol=1e-12, max_step=fastest / 4)
    if not solution.success:
        raise FigureError(f"step response failed: {solution.message}")
    return solution.y[1]


def settling_time(delay, start, final, slew, loop, input_time_constant=0.0, kick=0.0, tolerance=TOLERANCE):
    """Select edge to the last entry into final +- tolerance: the delay until the new
    switch conducts, then the buffer's response."""
    time = np.arange(0, HORIZON + TIME_STEP / 2, TIME_STEP)
    output = buffer_response(time, start, final, slew, loop, input_time_constant, kick)
    try:
        response = settle.settle_time(time, output, 0.0, HORIZON - 10 * TIME_STEP, final, tolerance)
    except settle.MeasurementError as error:
        raise FigureError(f"modelled step does not settle: {error}") from None
    return delay + response


def settling_residual(delay, start, final, slew, loop, input_time_constant=0.0, kick=0.0,
                      sample_time=SAMPLE_TIME):
    """Output error at the sample time after the select edge."""
    after_on = sample_time - delay
    if after_on <= 0:
        return start - final
    time = np.linspace(0, after_on, max(2, int(after_on / TIME_STEP) + 1))
    output = buffer_response(time, start, final, slew, loop, input_time_constant, kick)
    return output[-1] - final


def settle_error_pct(model, transistors):
    if transistors <= 0:
        raise FigureError(f"transistor settling time must be positive, got {transistors:g}")
    return 100 * (model - transistors) / transistors


# TOTAL
def total_error(systematic, injection, leakage, settling, offset_sigma, noise_sigma, sigmas=SIGMAS):
    """Magnitudes of the deterministic terms add, and the random terms add in power."""
    return (abs(systematic) + abs(injection) + abs(leakage) + abs(settling)
            + sigmas * math.hypot(offset_sigma, noise_sigma))


def worst(errors):
    """Key and value of the largest magnitude."""
    if not errors:
        raise FigureError("no error to choose from")
    key = max(errors, key=lambda name: abs(errors[name]))
    return key, abs(errors[key])


# CHANNEL SWITCH
def switch_step(figures, old, new):
    """Delay, start voltage, slew, input time constant and tail kick of a switch from old
    to new (V)."""
    direction, measured_end = ("rise", RANGE[1]) if new > old else ("fall", RANGE[0])
    delay = positive(figures, f"delay_{direction}_ns") * 1e-9
    pedestal = figure(figures, f"pedestal_{direction}_mv") * 1e-3
    slew = positive(figures, f"slew_{direction}_v_per_us") * 1e6
    capacitance = com_capacitance(positive(figures, f"tau_{direction}_ns") * 1e-9,
                                  positive(figures, f"path_{label(measured_end)}_ohm"))
    resistance = positive(figures, f"path_{label(new)}_ohm")
    kick = tail_kick(positive(figures, "tail_pf") * 1e-12, positive(figures, f"tail_{label(old)}_v"),
                     positive(figures, f"tail_{label(new)}_v"),
                     2 * positive(figures, f"id_pair_{label(new)}_ua") * 1e-6, slew)
    return {"delay": delay, "start": old + pedestal, "slew": slew,
            "time_constant": resistance * capacitance, "kick": kick}


def buffer_loop(figures, voltage):
    """The fitted loop at a channel voltage."""
    name = label(voltage)
    return Loop.resonant(2 * math.pi * positive(figures, f"loop_gain_{name}_mhz") * 1e6,
                         2 * math.pi * positive(figures, f"loop_natural_{name}_mhz") * 1e6,
                         positive(figures, f"loop_q_{name}"))


def model_settling(figures, old, new):
    """Modelled settling time (s) of a channel switch from old to new."""
    step = switch_step(figures, old, new)
    return settling_time(step["delay"], step["start"], new, step["slew"], buffer_loop(figures, new),
                         step["time_constant"], step["kick"])


def error_terms(figures, voltage):
    """Every term of the error (V) at the sample time, on a channel at voltage, after a switch
    from whichever end of the signal range leaves more behind."""
    loop = buffer_loop(figures, voltage)

    residuals = {}
    for old in RANGE:
        if abs(old - voltage) < 1e-9:
            continue
        # The pedestal's own share is what it adds to the response of the plain step.
        step = switch_step(figures, old, voltage)
        rest = (voltage, step["slew"], loop, step["time_constant"], step["kick"])
        settling = settling_residual(step["delay"], old, *rest)
        injection = settling_residual(step["delay"], step["start"], *rest) - settling
        residuals[old] = (abs(settling) + abs(injection), settling, injection)
    old = max(residuals, key=lambda key: residuals[key][0])
    _, settling, injection = residuals[old]

    pair_sigma = pelgrom_sigma(MISMATCH["pfet_01v8"], positive(figures, "pair_inp_um2"),
                               positive(figures, "pair_inn_um2"))
    mirror_sigma = pelgrom_sigma(MISMATCH["nfet_01v8"], positive(figures, "mirror_d_um2"),
                                 positive(figures, "mirror_x_um2"))
    offset_sigma = random_offset_sigma(pair_sigma, mirror_sigma, positive(figures, f"gm_mirror_{label(voltage)}_us"),
                                       positive(figures, f"gm_pair_{label(voltage)}_us"))

    terms = {
        "systematic": figure(figures, f"offset_{label(voltage)}_mv") * 1e-3,
        "injection": injection,
        "leakage": leakage_error(figure(figures, f"clamp_{label(voltage)}_na") * 1e-9,
                                 positive(figures, f"core_{label(voltage)}_ohm"),
                                 figure(figures, f"com_{label(voltage)}_na") * 1e-9,
                                 positive(figures, f"path_{label(voltage)}_ohm")),
        "settling": settling,
        "offset_sigma": offset_sigma,
        "noise_sigma": positive(figures, f"noise_{label(voltage)}_uv") * 1e-6,
    }
    terms["total"] = total_error(**terms)
    terms["previous"] = old
    return terms


# BENCH
def run_bench():
    inputs = blocks.inputs()
    figures, spectra, loops = blocks.measure(inputs)
    for voltage, (frequency, density) in spectra.items():
        figures[f"noise_{label(voltage)}_uv"] = integrated_noise(frequency, density) * 1e6
    for voltage, (frequency, response) in loops.items():
        fit = fit_loop(frequency, response, figures[f"gbw_{label(voltage)}_mhz"] * 1e6)
        figures[f"loop_gain_{label(voltage)}_mhz"] = fit["gain"] / (2 * math.pi * 1e6)
        figures[f"loop_natural_{label(voltage)}_mhz"] = fit["natural"] / (2 * math.pi * 1e6)
        figures[f"loop_q_{label(voltage)}"] = fit["quality"]
        figures[f"loop_misfit_{label(voltage)}"] = fit["misfit"]
    agreement = {}
    for direction, (old, new) in (("rise", RANGE), ("fall", RANGE[::-1])):
        model = model_settling(figures, old, new)
        figures[f"model_settle_{direction}_ns"] = model * 1e9
        agreement[direction] = settle_error_pct(model, positive(figures, f"settle_{direction}_ns") * 1e-9)
        figures[f"settle_error_{direction}_pct"] = agreement[direction]
    budget = {voltage: error_terms(figures, voltage) for voltage in inputs}
    voltage, error = worst({voltage: terms["total"] for voltage, terms in budget.items()})

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for name in ("systematic", "injection", "leakage", "settling"):
        print(f"{name}_mv = {abs(budget[voltage][name]) * 1e3:.6g}")
    print(f"offset_3sigma_mv = {SIGMAS * budget[voltage]['offset_sigma'] * 1e3:.6g}")
    print(f"noise_3sigma_mv = {SIGMAS * budget[voltage]['noise_sigma'] * 1e3:.6g}")
    print(f"error_vin = {voltage:.6g}")
    print(f"settle_error_pct = {agreement[worst(agreement)[0]]:.6g}")
    print(f"error_mv = {error * 1e3:.6g}")

    write_budget(Path(blocks.run_folder()) / "budget.csv", budget)
    record = os.environ.get("MODEL_RECORD")
    if record:
        Path(record).mkdir(parents=True, exist_ok=True)
        write_budget(Path(record) / f"{os.environ['SIGNOFF_CORNER']}.csv", budget)


COLUMNS = ("vin_v", "previous_v", "systematic_mv", "injection_mv", "leakage_mv", "settling_mv",
           "offset_3sigma_mv", "noise_3sigma_mv", "total_mv")


def write_budget(path, budget):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(COLUMNS)
        for voltage, terms in budget.items():
            writer.writerow([f"{voltage:.2f}", f"{terms['previous']:.2f}"]
                            + [f"{abs(terms[name]) * 1e3:.4f}" for name in ("systematic", "injection", "leakage", "settling")]
                            + [f"{SIGMAS * terms[name] * 1e3:.4f}" for name in ("offset_sigma", "noise_sigma")]
                            + [f"{terms['total'] * 1e3:.4f}"])


# SWEEP TABLE
def write_table(folder, corners):
    folder = Path(folder)
    rows = []
    for corner in corners:
        path = folder / f"{corner}.csv"
        if not path.is_file():
            raise FigureError(f"{path}: missing, the model did not run at {corner}")
        with open(path, newline="") as stream:
            rows += [{"corner": corner, **row} for row in csv.DictReader(stream)]
    if not rows:
        raise FigureError(f"{folder}: no budget rows")

    header = ("corner",) + COLUMNS
    with open(folder / "budget.csv", "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=header)
        writer.writeheader()
        writer.writerows(rows)

    widths = [max(len(name), *(len(row[name]) for row in rows)) for name in header]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(name.ljust(width) for name, width in zip(header, widths)), rule]
    lines += [" ".join(row[name].ljust(width) for name, width in zip(header, widths)) for row in rows]
    lines.append(rule)
    (folder / "budget.rst").write_text("\n".join(lines) + "\n")
    print((folder / "budget.rst").read_text(), end="")


def main(arguments):
    try:
        if arguments[:1] == ["--table"] and len(arguments) > 2:
            write_table(arguments[1], arguments[2:])
        elif not arguments:
            run_bench()
        else:
            print("usage: budget.py | budget.py --table FOLDER CORNER...", file=sys.stderr)
            return 2
    except (FigureError, blocks.SimulationError, settle.MeasurementError) as error:
        print(f"budget.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
