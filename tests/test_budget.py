import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import blocks  # noqa: E402
import budget  # noqa: E402

# BUFFER
# A buffer whose loop is one pole at gm / Cm = 2e7 rad/s: the tail, mirror and x nodes
# are small, and the second stage is fast, and close to linear over x's excursions.
STEP = 0.4  # V, the channel switch of the settling bench
PAIR_CURRENT = 5e-6
SLOPE = 0.05  # V, n UT of the pair and of the mirror
MILLER = 5e-12
UNITY = PAIR_CURRENT / SLOPE / MILLER  # rad/s
SLEW = 2 * PAIR_CURRENT / MILLER  # V/s


def capacitances(tail=0.01e-12, d=0.01e-12, x=0.1e-12, miller=MILLER, out=2e-12):
    """dQ/dV of the nodes tail, d, x, nz and out, coupled only by the Miller capacitor."""
    matrix = np.diag([tail, d, x, miller, out + miller])
    matrix[3, 4] = matrix[4, 3] = -miller
    return matrix


def buffer(**changes):
    values = dict(tail_current=2 * PAIR_CURRENT, pair_current=PAIR_CURRENT, pair_slope=SLOPE, source_gate=0.6,
                  mirror_current=PAIR_CURRENT, mirror_slope=SLOPE, d_rest=0.4, stage_gm=10e-3,
                  stage_slope=1.0, output_conductance=1e-6, x_rest=0.5, out_rest=0.6, null_resistance=100.0,
                  capacitance=capacitances(), input_capacitance=np.zeros(5))
    values.update(changes)
    return budget.Buffer(**values)


def slewing_settling_time(unity, slew, step=STEP, tolerance=1e-3):
    # With the tanh of the pair, dt = de / (slew tanh(K e / slew)) integrates to
    # (1 / K) ln(sinh(K e0 / slew) / sinh(K tol / slew)).
    return math.log(math.sinh(unity * step / slew) / math.sinh(unity * tolerance / slew)) / unity


# SETTLING
@pytest.mark.parametrize("start", [0.59, 0.61])
def test_small_step_settles_as_one_pole_at_gm_over_the_miller_capacitor(start):
    small = 0.01
    settled = budget.settling_time(0.0, start, 0.6, buffer(), tolerance=small / 400)
    assert settled == pytest.approx(math.log(400) / UNITY, rel=0.02)


@pytest.mark.parametrize("start, final", [(0.2, 0.6), (0.6, 0.2)])
def test_weak_inversion_pair_slews_then_settles_linearly(start, final):
    settled = budget.settling_time(0.0, start, final, buffer(out_rest=final))
    assert settled == pytest.approx(slewing_settling_time(UNITY, SLEW), rel=0.02)
    assert settled > STEP / SLEW


def test_doubling_the_miller_capacitor_doubles_the_settling_time():
    single = budget.settling_time(0.0, 0.2, 0.6, buffer())
    double = budget.settling_time(0.0, 0.2, 0.6, buffer(capacitance=capacitances(miller=2 * MILLER)))
    assert double == pytest.approx(slewing_settling_time(UNITY / 2, SLEW / 2), rel=0.02)
    assert double == pytest.approx(2 * single, rel=0.02)


@pytest.mark.parametrize("ratio", [1.0, 1.5, 3.0])
def test_second_stage_pole_matches_the_two_pole_loop_of_scipy(ratio):
    # With R = 1 / gm and no capacitance at x, the loop is (gm1 / s Cm) / (1 + s Cout / gm).
    second_pole = ratio * UNITY
    stage_gm = second_pole * 2e-12
    two_stage = buffer(stage_gm=stage_gm, null_resistance=1 / stage_gm, output_conductance=1e-9,
                       capacitance=capacitances(x=0.01e-12))
    closed = signal.lti([UNITY * second_pole], [1, second_pole, UNITY * second_pole])
    time = np.arange(0, 1.5e-6, 0.1e-9)
    _, reference = signal.step(closed, T=time)
    small = 1e-3
    modelled = (two_stage.response(time, 0.6 - small, 0.6) - (0.6 - small)) / small
    assert np.max(np.abs(modelled - reference)) < 0.01


def test_mirror_gate_sags_as_a_starved_diode_while_the_output_falls():
    # The out-side device is off, so Cd dd/dt = -Im0 exp((d - d0) / nm), which gives
    # d = d0 - nm ln(1 + Im0 t / (Cd nm)).
    time = np.array([0, 50e-9, 100e-9])
    nodes = buffer(out_rest=0.2, capacitance=capacitances(d=1e-12, miller=20e-12)).solve(time, 0.6, 0.2)
    sag = 0.4 - nodes[budget.NODES.index("d")]
    expected = SLOPE * np.log(1 + PAIR_CURRENT * time / (1e-12 * SLOPE))
    assert sag[1:] == pytest.approx(expected[1:], rel=0.01)


@pytest.mark.parametrize("time_constant", [0.0, 1e-12])
@pytest.mark.parametrize("coupling", [0.0, 0.5e-12])
def test_tail_drops_with_the_lower_gate_through_the_input_device(coupling, time_constant):
    # After the input falls by 0.4 V at once (or within a picosecond), the tail first jumps by the share of its
    # charge that the input's gate holds, then discharges through the input device alone:
    # Ct du/dt = It - Ip exp(u / np), with u = tail - inp - vsg, so that exp(-u / np) relaxes
    # to Ip / It with the time constant np Ct / It. A large Miller capacitor keeps the output,
    # and with it the other device, still.
    tail_capacitance = 1e-12
    input_capacitance = np.zeros(5)
    input_capacitance[0] = -coupling
    falling = buffer(out_rest=0.2, capacitance=capacitances(tail=tail_capacitance, miller=100e-12),
                     input_capacitance=input_capacitance)
    time = np.array([0, 5e-9, 20e-9])
    tail = falling.solve(time, 0.6, 0.2, time_constant)[budget.NODES.index("tail")]

    start = STEP * (1 - coupling / tail_capacitance)
    settled = PAIR_CURRENT / (2 * PAIR_CURRENT)
    relaxed = settled + (math.exp(-start / SLOPE) - settled) * np.exp(-2 * PAIR_CURRENT * time
                                                                       / (tail_capacitance * SLOPE))
    assert tail[1:] == pytest.approx(0.2 + 0.6 - SLOPE * np.log(relaxed[1:]), abs=1e-4)


def test_delay_and_input_time_constant_add_to_the_settling_time():
    plain = budget.settling_time(0.0, 0.2, 0.6, buffer())
    assert budget.settling_time(60e-9, 0.2, 0.6, buffer()) == pytest.approx(plain + 60e-9, abs=0.2e-9)
    delayed = budget.settling_time(0.0, 0.2, 0.6, buffer(), input_time_constant=5e-9)
    assert plain < delayed < plain + 5e-9 * math.log(STEP / 1e-3)


def test_falling_step_mirrors_the_rising_one():
    rising = budget.settling_time(0.0, 0.2, 0.6, buffer(out_rest=0.6))
    falling = budget.settling_time(0.0, 0.6, 0.2, buffer(out_rest=0.2))
    assert falling == pytest.approx(rising, rel=0.01)


def test_residual_keeps_the_sign_of_the_step():
    slow = capacitances(miller=100e-12)
    rising = budget.settling_residual(50e-9, 0.2, 0.6, buffer(capacitance=slow))
    falling = budget.settling_residual(50e-9, 0.6, 0.2, buffer(out_rest=0.2, capacitance=slow))
    assert rising < -1e-3
    assert falling == pytest.approx(-rising, rel=0.01)
    assert budget.settling_residual(3e-6, 0.2, 0.6, buffer()) == pytest.approx(-0.4)


# SOLVER BOUNDS
def test_a_response_that_needs_too_many_evaluations_fails():
    time = np.arange(0, 1e-6, 1e-9)
    with pytest.raises(budget.FigureError, match="evaluations"):
        buffer().solve(time, 0.2, 0.6, max_evaluations=50)


def test_a_stiff_buffer_is_solved_within_the_bound():
    # nodes ten million times quicker than the loop
    stiff = buffer(capacitance=capacitances(tail=1e-18, d=1e-18, x=1e-18))
    settled = budget.settling_time(0.0, 0.59, 0.6, stiff, tolerance=0.01 / 400)
    assert settled == pytest.approx(math.log(400) / UNITY, rel=0.02)


def test_a_starved_tail_slews_at_its_own_current():
    # the tail with two fingers in place of ten
    starved = buffer(tail_current=PAIR_CURRENT / 5 * 2, pair_current=PAIR_CURRENT / 5)
    settled = budget.settling_time(0.0, 0.2, 0.6, starved)
    assert settled == pytest.approx(slewing_settling_time(UNITY / 5, SLEW / 5), rel=0.02)


def test_settle_error_is_signed_against_the_transistors():
    assert budget.settle_error_pct(440e-9, 400e-9) == pytest.approx(10.0)
    assert budget.settle_error_pct(360e-9, 400e-9) == pytest.approx(-10.0)


# OFFSET, INJECTION, LEAKAGE
def test_pelgrom_pair_sigma():
    assert budget.pelgrom_sigma(5.856e-3, 200, 200) == pytest.approx(5.856e-3 * math.sqrt(2 / 200))
    assert budget.pelgrom_sigma(3.356e-3, 60, 240) == pytest.approx(3.356e-3 * math.sqrt(1 / 60 + 1 / 240))


def test_mirror_is_referred_to_the_input_by_gm_ratio():
    assert budget.random_offset_sigma(0.3e-3, 0.4e-3, 150e-6, 100e-6) == pytest.approx(math.hypot(0.3e-3, 0.6e-3))
    assert budget.random_offset_sigma(0.3e-3, 0.4e-3, 50e-6, 100e-6) == pytest.approx(math.hypot(0.3e-3, 0.2e-3))


def test_clamp_current_crosses_the_core_path_and_com_current_the_whole_path():
    assert budget.leakage_error(20e-9, 1.8e3, 0.0, 2.5e3) == pytest.approx(-36e-6)
    assert budget.leakage_error(0.0, 1.8e3, 20e-9, 2.5e3) == pytest.approx(-50e-6)
    assert budget.leakage_error(20e-9, 1.8e3, -10e-9, 2.5e3) == pytest.approx(-11e-6)


# NOISE
def test_white_noise_through_one_pole_integrates_to_its_known_rms():
    density, corner = 40e-9, 3e6
    frequency = np.logspace(0, 9, 2001)
    spectrum = density / np.sqrt(1 + (frequency / corner) ** 2)
    expected = density * math.sqrt(corner * (math.atan(1e9 / corner) - math.atan(1 / corner)))
    assert budget.integrated_noise(frequency, spectrum) == pytest.approx(expected, rel=0.005)


@pytest.mark.parametrize("case", ["nan", "negative", "unsorted", "short band", "one point"])
def test_garbled_noise_spectrum_fails(case):
    frequency = np.logspace(0, 9, 91)
    density = np.full_like(frequency, 30e-9)
    if case == "nan":
        density[10] = np.nan
    elif case == "negative":
        density[10] = -1e-9
    elif case == "unsorted":
        frequency[[10, 11]] = frequency[[11, 10]]
    elif case == "short band":
        frequency, density = frequency[:-10], density[:-10]
    else:
        frequency, density = frequency[:1], density[:1]
    with pytest.raises(budget.FigureError):
        budget.integrated_noise(frequency, density)


# TOTAL AND WORST
def test_total_adds_magnitudes_and_random_terms_in_power():
    total = budget.total_error(-0.1e-3, 0.05e-3, 0.02e-3, -0.3e-3, 0.6e-3, 0.8e-3)
    assert total == pytest.approx(0.47e-3 + 3 * 1e-3)


def test_worst_picks_the_largest_magnitude_in_either_order():
    assert budget.worst({0.2: 1e-3, 0.6: -3e-3}) == (0.6, 3e-3)
    assert budget.worst({0.2: -3e-3, 0.6: 1e-3}) == (0.2, 3e-3)
    with pytest.raises(budget.FigureError):
        budget.worst({})


# dQ/dV of each row's node against each column's, as bench model_nodes prints it (pF)
NODE_CAPACITANCE = {
    "tail": {"inp": -0.6, "tail": 2.3, "d": -0.3, "x": -0.3, "nz": 0.0, "out": -0.6},
    "d": {"inp": 0.0, "tail": -0.3, "d": 2.3, "x": -0.05, "nz": 0.0, "out": -0.16},
    "x": {"inp": -0.16, "tail": -0.3, "d": -0.36, "x": 7.1, "nz": 0.0, "out": -0.26},
    "nz": {"inp": 0.0, "tail": 0.0, "d": 0.0, "x": 0.0, "nz": 5.7, "out": -5.7},
    "out": {"inp": -0.01, "tail": -0.7, "d": -0.08, "x": -2.1, "nz": -5.7, "out": 9.4},
}


def block_figures(delay_rise=60.0, delay_fall=60.0):
    figures = {"pair_inp_um2": 200, "pair_inn_um2": 200, "mirror_d_um2": 240, "mirror_x_um2": 240,
               "delay_rise_ns": delay_rise, "delay_fall_ns": delay_fall}
    for direction in ("rise", "fall"):
        figures.update({f"pedestal_{direction}_mv": -8.0, f"tau_{direction}_ns": 1.5})
    for voltage in (0.2, 0.4, 0.6):
        name = blocks.label(voltage)
        figures.update({f"path_{name}_ohm": 2500.0, f"core_{name}_ohm": 1800.0, f"clamp_{name}_na": 10.0,
                        f"com_{name}_na": 10.0, f"tail_{name}_v": 0.65 + voltage, f"d_{name}_v": 0.41,
                        f"x_{name}_v": 0.52, f"id_pair_{name}_ua": 5.0, f"id_mirror_{name}_ua": 5.0,
                        f"offset_{name}_mv": -0.1, f"gm_pair_{name}_us": 100.0,
                        f"gm_mirror_{name}_us": 120.0, f"gm_stage_{name}_us": 500.0,
                        f"id_stage_{name}_ua": 30.0, f"gm_stage_replica_{name}_us": 600.0,
                        f"g_out_{name}_us": 4.0, f"null_{name}_kohm": 5.3, f"gds_pair_x_{name}_us": 4.9,
                        f"gds_pair_d_{name}_us": 4.8, f"gds_mirror_x_{name}_us": 0.8,
                        f"noise_{name}_uv": 170.0})
        for row, columns in NODE_CAPACITANCE.items():
            figures.update({f"cap_{row}_{column}_{name}_pf": value for column, value in columns.items()})
    return figures


def test_buffer_takes_each_figure_in_its_place():
    read = budget.Buffer.from_figures(block_figures(), 0.4)
    assert read.tail_current == pytest.approx(10e-6)
    assert read.pair_slope == pytest.approx(5.0 / 100.0)
    assert read.mirror_slope == pytest.approx(5.0 / 120.0)
    assert read.source_gate == pytest.approx(0.65)
    assert read.stage_gm == pytest.approx(500e-6)
    assert read.stage_slope == pytest.approx(30.0 / 600.0)
    assert read.output_conductance == pytest.approx(4e-6)
    assert read.null_resistance == pytest.approx(5.3e3)
    assert (read.pair_x_drain, read.pair_d_drain, read.mirror_x_drain) == pytest.approx((4.9e-6, 4.8e-6, 0.8e-6))
    # rows and columns in the order of budget.NODES, both ways round where they differ
    out, x, tail = (budget.NODES.index(node) for node in ("out", "x", "tail"))
    assert read.capacitance[out, x] == pytest.approx(-2.1e-12)
    assert read.capacitance[x, out] == pytest.approx(-0.26e-12)
    assert read.capacitance[out, tail] == pytest.approx(-0.7e-12)
    assert read.capacitance[tail, out] == pytest.approx(-0.6e-12)
    assert read.input_capacitance[tail] == pytest.approx(-0.6e-12)
    assert read.input_capacitance[x] == pytest.approx(-0.16e-12)


def test_buffer_rests_near_its_input_with_every_current_balanced():
    read = budget.Buffer.from_figures(block_figures(), 0.4)
    for inp in (0.2, 0.4, 0.6):
        nodes = read.rest(inp)
        current, _ = read.currents(nodes, inp)
        assert nodes[budget.NODES.index("out")] == pytest.approx(inp, abs=1e-3)
        assert np.max(np.abs(current)) < 1e-15


def test_currents_have_the_jacobian_of_their_differences():
    read = budget.Buffer.from_figures(block_figures(), 0.4)
    state = read.rest(0.4) + np.array([-0.05, -0.03, 0.02, 0.01, -0.04])
    _, jacobian = read.currents(state, 0.35)
    for column in range(5):
        nudge = np.zeros(5)
        nudge[column] = 1e-7
        ahead, _ = read.currents(state + nudge, 0.35)
        behind, _ = read.currents(state - nudge, 0.35)
        assert (ahead - behind) / 2e-7 == pytest.approx(jacobian[:, column], rel=1e-5, abs=1e-12)


def test_early_factor_grows_with_the_drain_voltage_and_stops_at_zero():
    assert budget.early(5e-6, 5e-6, 0.1) == pytest.approx((1.1, 1.0))
    assert budget.early(1e-6, 5e-6, -0.5) == pytest.approx((0.9, 0.2))
    assert budget.early(5e-6, 5e-6, -1.5) == (0.0, 0.0)


def test_second_stage_rests_on_its_exponential_law():
    # gm ss (exp((x - x0) / ss) - 1) = -gout (out - out0), with out at the input
    slope = 0.04
    stage = buffer(stage_gm=500e-6, stage_slope=slope, output_conductance=50e-6)
    for inp in (0.2, 0.9):
        x = stage.rest(inp)[budget.NODES.index("x")]
        assert x - 0.5 == pytest.approx(slope * math.log(1 - 50e-6 * (inp - 0.6) / (500e-6 * slope)), rel=1e-6)


def test_drain_conductance_leaves_the_static_error_of_the_loop_gain():
    # With the x node's conductance gds1 + gds4, the first stage's gain is gm1 / (gds1 + gds4),
    # so the output rests (inp - out0) / (1 + A1 A2) short of the input, for a small move.
    gain = buffer(stage_gm=1e-3, output_conductance=10e-6, pair_x_drain=5e-6, pair_d_drain=5e-6,
                  mirror_x_drain=1e-6)
    loop_gain = (PAIR_CURRENT / SLOPE) / (5e-6 + 1e-6) * (1e-3 / 10e-6)
    for inp in (0.59, 0.61):
        shortfall = inp - gain.rest(inp)[budget.NODES.index("out")]
        assert shortfall == pytest.approx((inp - 0.6) / (1 + loop_gain), rel=0.05)
    assert gain.rest(0.6)[budget.NODES.index("out")] == pytest.approx(0.6, abs=1e-9)


@pytest.mark.parametrize("delays, previous", [((1900.0, 60.0), 0.2), ((60.0, 1900.0), 0.6)])
def test_the_slower_step_into_a_channel_is_the_one_counted(delays, previous):
    terms = budget.error_terms(block_figures(*delays), 0.4)
    assert terms["previous"] == previous
    assert abs(terms["settling"]) > 5e-3


def test_a_settled_channel_is_offset_and_noise():
    terms = budget.error_terms(block_figures(), 0.4)
    offset_sigma = math.hypot(5.856e-3 * math.sqrt(2 / 200), 3.356e-3 * math.sqrt(2 / 240) * 1.2)
    assert terms["offset_sigma"] == pytest.approx(offset_sigma)
    assert abs(terms["settling"]) < 1e-6
    assert terms["leakage"] == pytest.approx(-43e-6)
    assert terms["total"] == pytest.approx(0.1e-3 + 43e-6 + 3 * math.hypot(offset_sigma, 170e-6), rel=1e-3)


@pytest.mark.parametrize("name", ["gm_stage_0v40_us", "g_out_0v40_us", "null_0v40_kohm", "cap_out_nz_0v40_pf",
                                  "cap_tail_inp_0v40_pf", "d_0v40_v", "x_0v40_v", "id_mirror_0v40_ua",
                                  "gds_pair_x_0v40_us", "gds_mirror_x_0v40_us"])
@pytest.mark.parametrize("value", [None, "nan", "inf", "garbled"])
def test_missing_or_garbled_block_figure_fails(name, value):
    figures = block_figures()
    if value is None:
        del figures[name]
    else:
        figures[name] = value
    with pytest.raises(budget.FigureError):
        budget.error_terms(figures, 0.4)


@pytest.mark.parametrize("name", ["gm_stage_0v40_us", "g_out_0v40_us", "null_0v40_kohm", "cap_x_x_0v40_pf",
                                  "gm_mirror_0v40_us", "gds_pair_d_0v40_us"])
def test_negative_block_figure_fails(name):
    figures = block_figures()
    figures[name] = -3.0
    with pytest.raises(budget.FigureError):
        budget.error_terms(figures, 0.4)


def test_singular_capacitance_matrix_fails():
    figures = block_figures()
    for row in ("tail", "d"):
        for column in NODE_CAPACITANCE[row]:
            figures[f"cap_{row}_{column}_0v40_pf"] = 1.0 if column in ("tail", "d") else 0.0
    with pytest.raises(budget.FigureError, match="singular"):
        budget.error_terms(figures, 0.4)


# DECK OUTPUT AND NETLIST
def test_deck_records_are_read_by_key():
    output = "noise line\nloop vin=0.40 gbw_mhz=3.17 pm_deg=72.4\nloop vin=0.60 gbw_mhz=3.2E+00 pm_deg=72.2\n"
    rows = blocks.records(output, "deck", "loop", ("vin", "gbw_mhz", "pm_deg"))
    assert rows[1] == {"vin": 0.6, "gbw_mhz": 3.2, "pm_deg": 72.2}
    figures = blocks.by_input(rows, "deck", [0.4, 0.6], ("gbw", "pm"), ("mhz", "deg"))
    assert figures["gbw_0v40_mhz"] == 3.17


@pytest.mark.parametrize("output", [
    "loop vin=0.40 gbw_mhz= pm_deg=72.4",  # a failed measure prints nothing after the sign
    "loop vin=0.40 pm_deg=72.4",
    "loop vin=0.40 gbw_mhz=nan pm_deg=72.4",
    "loop vin=0.40 gbw_mhz 3.1 pm_deg=72.4",
    "something else",
])
def test_failed_or_garbled_deck_record_fails(output):
    with pytest.raises(blocks.SimulationError):
        blocks.records(output, "deck", "loop", ("vin", "gbw_mhz", "pm_deg"))


def test_missing_input_voltage_fails():
    rows = [{"vin": 0.2, "gbw_mhz": 3.0}]
    with pytest.raises(blocks.SimulationError):
        blocks.by_input(rows, "deck", [0.2, 0.4], ("gbw",), ("mhz",))

def node_output(nulling_current=-189.0):
    rows = ("tail", "d", "x", "nz", "out")
    lines = []
    for vin in (0.4, 0.6):
        for column in ("inp", "tail", "d", "x", "nz", "out"):
            capacitance = {row: NODE_CAPACITANCE[row][column] + vin for row in rows}
            conductance = dict.fromkeys(rows, 0.0)
            if column == "x":
                conductance.update(tail=-4.9, x=189.0 + 4.9 + 0.8, nz=-189.0, out=509.0 + vin)
            elif column == "d":
                conductance["tail"] = -4.8
            elif column == "nz":
                conductance["x"] = nulling_current
            elif column == "out":
                conductance["out"] = 4.27 + vin
            fields = ([f"{row}_pf={capacitance[row]:g}" for row in rows]
                      + [f"{row}_us={conductance[row]:g}" for row in rows])
            lines.append(f"drive_{column} vin={vin:.2f} " + " ".join(fields))
    return "\n".join(lines) + "\n"


def test_node_records_give_the_capacitance_matrix_and_the_second_stage():
    figures = blocks.node_figures(node_output(), [0.4, 0.6])
    assert figures["cap_out_x_0v40_pf"] == pytest.approx(-2.1 + 0.4)
    assert figures["cap_x_out_0v40_pf"] == pytest.approx(-0.26 + 0.4)
    assert figures["cap_tail_inp_0v60_pf"] == pytest.approx(-0.6 + 0.6)
    assert figures["gm_stage_0v60_us"] == pytest.approx(509.6)
    assert figures["g_out_0v40_us"] == pytest.approx(4.67)
    assert figures["null_0v40_kohm"] == pytest.approx(1e3 / 189.0)
    assert figures["gds_pair_x_0v40_us"] == pytest.approx(4.9)
    assert figures["gds_pair_d_0v40_us"] == pytest.approx(4.8)
    assert figures["gds_mirror_x_0v40_us"] == pytest.approx(0.8)
    assert len([name for name in figures if name.startswith("cap_") and name.endswith("0v40_pf")]) == 30


def test_node_records_without_the_nulling_resistor_fail():
    with pytest.raises(blocks.SimulationError):
        blocks.node_figures(node_output(nulling_current=0.0), [0.4, 0.6])


def test_node_records_missing_a_driven_node_fail():
    output = "\n".join(line for line in node_output().splitlines() if not line.startswith("drive_d "))
    with pytest.raises(blocks.SimulationError):
        blocks.node_figures(output, [0.4, 0.6])



SCHEMATIC = """.subckt amux_ota inp inn out vbp vbpc vdd vss
XM1 x inp tail tail sky130_fd_pr__pfet_01v8 L=0.25 W=800 nf=40 ad='int((nf+1)/2) * W/nf * 0.29'
+ nrd='0.29 / W' mult=1 m=1
XM2 d inn tail tail sky130_fd_pr__pfet_01v8 L=0.25 W=800 nf=40 mult=1 m=1
XM3 d d vss vss sky130_fd_pr__nfet_01v8 L=2 W=120 nf=8 mult=1 m=1
XM4 x d vss vss sky130_fd_pr__nfet_01v8 L=2 W=120 nf=8 mult=1 m=1
XM6 out x vss vss sky130_fd_pr__nfet_01v8 L=2 W=720 nf=30 mult=1 m=1
.ends
"""

EXTRACTED = """.subckt amux_ota inp inn out vbp vbpc vdd vss
X1 tail inp x tail sky130_fd_pr__pfet_01v8 ad=5.8 pd=40.58 as=2.9 ps=20.29 w=20 l=0.25
X2 x inp tail tail sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.29 as=5.8 ps=40.58 w=20 l=0.25
X3 d inn tail tail sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.29 as=5.8 ps=40.58 w=20 l=0.25
X4 tail tail tail tail sky130_fd_pr__pfet_01v8 ad=5.8 pd=40.58 as=0 ps=0 w=20 l=0.25
X5 vss d d vss sky130_fd_pr__nfet_01v8 ad=2.175 pd=15.29 as=2.175 ps=15.29 w=15 l=2
X6 x d vss vss sky130_fd_pr__nfet_01v8 ad=2.175 pd=15.29 as=2.175 ps=15.29 w=15 l=2
X7 vss vss vss vss sky130_fd_pr__nfet_01v8 w=15 l=2
X8 vss x out vss sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.29 as=3.48 ps=24.29 w=24 l=2
.ends
"""


def test_pair_and_mirror_areas_from_a_schematic(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(SCHEMATIC)
    sizes = blocks.ota_sizes(path)
    assert sizes["pair_inp"] == {"area": 200.0, "width": 800.0, "length": 0.25, "fingers": 40}
    assert sizes["mirror_x"]["area"] == 240.0


def test_pair_and_mirror_areas_from_an_extraction_skip_dummies(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(EXTRACTED)
    sizes = blocks.ota_sizes(path)
    assert sizes["stage"] == {"area": 48.0, "width": 24.0, "length": 2.0, "fingers": 1}
    assert sizes["pair_inp"] == {"area": 10.0, "width": 40.0, "length": 0.25, "fingers": 2}
    assert sizes["pair_inn"]["area"] == 5.0
    assert sizes["mirror_d"]["area"] == 30.0
    assert sizes["mirror_x"]["area"] == 30.0


def test_netlist_without_the_mirror_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(SCHEMATIC.replace("XM3 d d", "XM3 d vss"))
    with pytest.raises(blocks.SimulationError):
        blocks.ota_sizes(path)
