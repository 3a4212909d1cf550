#!/usr/bin/env python3
import csv
import math
import os
import sys
from pathlib import Path

import numpy as np
from scipy.integrate import solve_ivp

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
def sweep(frequency, values, what):
    """A frequency sweep from a block bench: matching, finite columns at rising frequencies."""
    frequency, values = np.asarray(frequency, float), np.asarray(values, float)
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
    frequency, density = sweep(frequency, density, "noise spectrum")
    if np.any(density < 0):
        raise FigureError("noise spectrum is garbled")
    if frequency[0] > band[0] * 1.001 or frequency[-1] < band[1] * 0.999:
        raise FigureError(f"noise spectrum {frequency[0]:g} to {frequency[-1]:g} Hz does not span the band")
    inside = (frequency >= band[0] * 0.999) & (frequency <= band[1] * 1.001)
    return math.sqrt(np.trapezoid(density[inside] ** 2, frequency[inside]))


# SETTLING
NODES = ("tail", "d", "x", "nz", "out")
EXPONENT_LIMIT = 50.0  # e-folds, far beyond any settled state
MAX_EVALUATIONS = 100_000  # of the currents and their Jacobian, for one step response
REST_ITERATIONS = 50  # Newton steps to the rest at one input


class EvaluationLimit(Exception):
    pass


def exponential(argument):
    """exp and its slope, with the argument capped. A trial step of the solver can reach
    exponents far beyond any real state. The cap keeps them finite, so that the solver
    rejects the step and shrinks it instead of stopping on an overflow."""
    if argument > EXPONENT_LIMIT:
        return math.exp(EXPONENT_LIMIT), 0.0
    value = math.exp(argument)
    return value, value


def early(conductance, current, change):
    """Early factor 1 + (gds / I) dVds, and its slope, held at zero below the Early voltage."""
    factor = 1 + conductance / current * change
    if factor <= 0:
        return 0.0, 0.0
    return factor, conductance / current


def law(current, slope, drive, drain_conductance=0.0, drain_change=0.0):
    """A device in weak inversion, I exp(drive / slope) times its Early factor, and the
    current's slopes against the drive and against the drain voltage."""
    value, value_slope = exponential(drive / slope)
    factor, factor_slope = early(drain_conductance, current, drain_change)
    return current * value * factor, current * value_slope * factor / slope, current * value * factor_slope


class Buffer:
    """The buffer in unity gain, with the node voltages tail, d, x, nz and out as states.

    The charges are Q = C V + c_inp inp, with C and c_inp the measured dQ/dV of each node,
    so that C dV/dt = I(V) - c_inp dinp/dt. With sp and sm the n UT of the pair and of the
    mirror, and each drain's Early factor E = 1 + (gds / I) (Vds - Vds0), the currents are

        inp_side = Ip exp((tail - inp - vsg) / sp) E1    pair, tail to x
        out_side = Ip exp((tail - out - vsg) / sp) E2    pair, tail to d
        mirror_d = Im exp((d - d0) / sm)                 mirror diode, d to ground
        mirror_x = Im exp((d - d0) / sm) E4              mirror output, x to ground
        miller   = (x - nz) / R                          nulling resistor, x to nz
        stage    = gm ss (exp((x - x0) / ss) - 1)        second stage and load, out to ground
                   + gout (out - out0)

    and into the nodes

        tail: It - inp_side - out_side    d: out_side - mirror_d    x: inp_side - mirror_x - miller
        nz: miller                        out: -stage

    Each pair and each half of the mirror is drawn alike, so the two halves share a law. The
    second stage's device copies the mirror's current density, so it has an exponential law
    too, with its slope ss from a replica and its gm as the drawn stage shows it.
    The rest voltages tail0, d0, x0 and out0 are those of the operating point where the
    figures were read, so every Early factor is 1 there.
    """

    def __init__(self, tail_current, pair_current, pair_slope, source_gate, mirror_current, mirror_slope,
                 d_rest, stage_gm, stage_slope, output_conductance, x_rest, out_rest, null_resistance,
                 capacitance, input_capacitance, pair_x_drain=0.0, pair_d_drain=0.0, mirror_x_drain=0.0):
        scalars = (tail_current, pair_current, pair_slope, mirror_current, mirror_slope, stage_gm, stage_slope,
                   output_conductance, null_resistance)
        if not all(math.isfinite(value) and value > 0 for value in scalars):
            raise FigureError(f"buffer needs positive currents, slopes, conductances and resistance, got {scalars}")
        drains = (pair_x_drain, pair_d_drain, mirror_x_drain)
        if not all(math.isfinite(value) and value >= 0 for value in drains):
            raise FigureError(f"buffer needs drain conductances of zero or more, got {drains}")
        if not all(map(math.isfinite, (source_gate, d_rest, x_rest, out_rest))):
            raise FigureError("buffer rest voltages are not finite")
        capacitance = np.array(capacitance, float)
        input_capacitance = np.array(input_capacitance, float)
        if capacitance.shape != (5, 5) or input_capacitance.shape != (5,):
            raise FigureError("buffer needs a 5 x 5 capacitance matrix and 5 input capacitances")
        if not (np.all(np.isfinite(capacitance)) and np.all(np.isfinite(input_capacitance))):
            raise FigureError("buffer capacitances are not finite")
        if np.any(np.diag(capacitance) <= 0):
            raise FigureError("buffer capacitance matrix needs a positive diagonal")
        if np.linalg.cond(capacitance) > 1e9:
            raise FigureError("buffer capacitance matrix is singular")
        self.tail_current, self.pair_current, self.pair_slope = tail_current, pair_current, pair_slope
        self.source_gate = source_gate
        self.mirror_current, self.mirror_slope, self.d_rest = mirror_current, mirror_slope, d_rest
        self.stage_gm, self.stage_slope, self.output_conductance = stage_gm, stage_slope, output_conductance
        self.x_rest, self.out_rest = x_rest, out_rest
        self.tail_rest = out_rest + source_gate
        self.null_resistance = null_resistance
        self.pair_x_drain, self.pair_d_drain, self.mirror_x_drain = drains
        self.capacitance, self.input_capacitance = capacitance, input_capacitance
        self.inverse = np.linalg.inv(capacitance)

    @classmethod
    def from_figures(cls, figures, voltage):
        """The buffer from its block figures at a channel voltage."""
        name = label(voltage)
        pair_current = positive(figures, f"id_pair_{name}_ua") * 1e-6
        mirror_current = positive(figures, f"id_mirror_{name}_ua") * 1e-6

        def capacitance(row, column):
            return figure(figures, f"cap_{row}_{column}_{name}_pf") * 1e-12

        return cls(
            tail_current=2 * pair_current,
            pair_current=pair_current,
            pair_slope=pair_current / (positive(figures, f"gm_pair_{name}_us") * 1e-6),
            source_gate=figure(figures, f"tail_{name}_v") - voltage,
            mirror_current=mirror_current,
            mirror_slope=mirror_current / (positive(figures, f"gm_mirror_{name}_us") * 1e-6),
            d_rest=figure(figures, f"d_{name}_v"),
            stage_gm=positive(figures, f"gm_stage_{name}_us") * 1e-6,
            stage_slope=positive(figures, f"id_stage_{name}_ua") / positive(figures, f"gm_stage_replica_{name}_us"),
            output_conductance=positive(figures, f"g_out_{name}_us") * 1e-6,
            x_rest=figure(figures, f"x_{name}_v"),
            out_rest=voltage,
            null_resistance=positive(figures, f"null_{name}_kohm") * 1e3,
            capacitance=[[capacitance(row, column) for column in NODES] for row in NODES],
            input_capacitance=[capacitance(row, "inp") for row in NODES],
            pair_x_drain=figure(figures, f"gds_pair_x_{name}_us") * 1e-6,
            pair_d_drain=figure(figures, f"gds_pair_d_{name}_us") * 1e-6,
            mirror_x_drain=figure(figures, f"gds_mirror_x_{name}_us") * 1e-6,
        )

    def rest(self, inp):
        """Node voltages at rest with the input at inp, by Newton's method from the rest
        without drain conductance."""
        # the guess stays inside the stage's law however far inp is from out0
        sunk = -self.output_conductance * (inp - self.out_rest) / (self.stage_gm * self.stage_slope)
        x = self.x_rest + self.stage_slope * math.log(max(1 + sunk, 1e-3))
        state = np.array([
            inp + self.source_gate + self.pair_slope * math.log(self.tail_current / (2 * self.pair_current)),
            self.d_rest + self.mirror_slope * math.log(self.tail_current / (2 * self.mirror_current)),
            x,
            x,
            inp,
        ])
        for _ in range(REST_ITERATIONS):
            current, conductance = self.currents(state, inp)
            try:
                step = np.linalg.solve(conductance, -current)
            except np.linalg.LinAlgError:
                break
            state = state + step
            if np.max(np.abs(step)) < 1e-12:
                return state
        raise FigureError(f"buffer finds no rest at {inp:g} V")

    def currents(self, state, inp):
        """Currents into the nodes, and their Jacobian."""
        tail, d, x, nz, out = state
        inp_side, g1, g1_drain = law(self.pair_current, self.pair_slope, tail - inp - self.source_gate,
                                     self.pair_x_drain, tail - x - (self.tail_rest - self.x_rest))
        out_side, g2, g2_drain = law(self.pair_current, self.pair_slope, tail - out - self.source_gate,
                                     self.pair_d_drain, tail - d - (self.tail_rest - self.d_rest))
        mirror_d, gm3, _ = law(self.mirror_current, self.mirror_slope, d - self.d_rest)
        mirror_x, gm4, g4_drain = law(self.mirror_current, self.mirror_slope, d - self.d_rest,
                                      self.mirror_x_drain, x - self.x_rest)
        miller = (x - nz) / self.null_resistance
        stage, gm6, _ = law(self.stage_gm * self.stage_slope, self.stage_slope, x - self.x_rest)
        stage += -self.stage_gm * self.stage_slope + self.output_conductance * (out - self.out_rest)
        current = np.array([self.tail_current - inp_side - out_side,
                            out_side - mirror_d,
                            inp_side - mirror_x - miller,
                            miller,
                            -stage])

        gc, go = 1 / self.null_resistance, self.output_conductance
        jacobian = np.array([
            [-g1 - g1_drain - g2 - g2_drain, g2_drain, g1_drain, 0, g2],
            [g2 + g2_drain, -g2_drain - gm3, 0, 0, -g2],
            [g1 + g1_drain, -gm4, -g1_drain - g4_drain - gc, gc, 0],
            [0, 0, gc, -gc, 0],
            [0, 0, -gm6, 0, -go],
        ])
        return current, jacobian

    def solve(self, time, start, final, input_time_constant=0.0, max_evaluations=MAX_EVALUATIONS):
        """Node voltages, one row for each of NODES, while the input moves from start to
        final through the on path's time constant, from rest at start."""
        if input_time_constant < 0:
            raise FigureError("input time constant must not be negative")
        time = np.asarray(time, float)
        state = self.rest(start)
        if input_time_constant == 0:
            # the whole step at once, shared out by the input's coupling
            state = state - self.inverse @ self.input_capacitance * (final - start)

        def source(t):
            if input_time_constant == 0:
                return final, 0.0
            fading = (start - final) * math.exp(-t / input_time_constant)
            return final + fading, -fading / input_time_constant

        evaluations = 0

        def counted():
            nonlocal evaluations
            evaluations += 1
            if evaluations > max_evaluations:
                raise EvaluationLimit

        def derivative(t, voltages):
            counted()
            inp, slope = source(t)
            current, _ = self.currents(voltages, inp)
            return self.inverse @ (current - self.input_capacitance * slope)

        def jacobian(t, voltages):
            counted()
            _, conductance = self.currents(voltages, source(t)[0])
            return self.inverse @ conductance

        try:
            solution = solve_ivp(derivative, (0, time[-1]), state, method="Radau", t_eval=time, jac=jacobian,
                                 rtol=1e-6, atol=1e-9)
        except EvaluationLimit:
            raise FigureError(f"step response needs more than {max_evaluations} evaluations") from None
        if not solution.success:
            raise FigureError(f"step response failed: {solution.message}")
        return solution.y

    def response(self, time, start, final, input_time_constant=0.0):
        return self.solve(time, start, final, input_time_constant)[NODES.index("out")]


def settling_time(delay, start, final, buffer, input_time_constant=0.0, tolerance=TOLERANCE):
    """Select edge to the last entry into the output's rest +- tolerance: the delay until
    the new switch conducts, then the buffer's response."""
    time = np.arange(0, HORIZON + TIME_STEP / 2, TIME_STEP)
    output = buffer.response(time, start, final, input_time_constant)
    settled = buffer.rest(final)[NODES.index("out")]
    try:
        response = settle.settle_time(time, output, 0.0, HORIZON - 10 * TIME_STEP, settled, tolerance)
    except settle.MeasurementError as error:
        raise FigureError(f"modelled step does not settle: {error}") from None
    return delay + response


def settling_residual(delay, start, final, buffer, input_time_constant=0.0, sample_time=SAMPLE_TIME):
    """Output error at the sample time after the select edge, against the output's rest,
    since the systematic offset is a term of its own."""
    after_on = sample_time - delay
    if after_on <= 0:
        return start - final
    time = np.linspace(0, after_on, max(2, int(after_on / TIME_STEP) + 1))
    output = buffer.response(time, start, final, input_time_constant)
    return output[-1] - buffer.rest(final)[NODES.index("out")]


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
    """Delay, start voltage and input time constant of a switch from old to new (V)."""
    direction, measured_end = ("rise", RANGE[1]) if new > old else ("fall", RANGE[0])
    delay = positive(figures, f"delay_{direction}_ns") * 1e-9
    pedestal = figure(figures, f"pedestal_{direction}_mv") * 1e-3
    capacitance = com_capacitance(positive(figures, f"tau_{direction}_ns") * 1e-9,
                                  positive(figures, f"path_{label(measured_end)}_ohm"))
    resistance = positive(figures, f"path_{label(new)}_ohm")
    return {"delay": delay, "start": old + pedestal, "time_constant": resistance * capacitance}


def model_settling(figures, old, new):
    """Modelled settling time (s) of a channel switch from old to new."""
    step = switch_step(figures, old, new)
    return settling_time(step["delay"], step["start"], new, Buffer.from_figures(figures, new),
                         step["time_constant"])


def error_terms(figures, voltage):
    """Every term of the error (V) at the sample time, on a channel at voltage, after a switch
    from whichever end of the signal range leaves more behind."""
    buffer = Buffer.from_figures(figures, voltage)

    residuals = {}
    for old in RANGE:
        if abs(old - voltage) < 1e-9:
            continue
        # The pedestal's own share is what it adds to the response of the plain step.
        step = switch_step(figures, old, voltage)
        rest = (voltage, buffer, step["time_constant"])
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
    figures, spectra = blocks.measure(inputs)
    for voltage, (frequency, density) in spectra.items():
        figures[f"noise_{label(voltage)}_uv"] = integrated_noise(frequency, density) * 1e6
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
