import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import blocks  # noqa: E402
import budget  # noqa: E402

GBW = 3e6
STEP = 0.4
FAST = 1e12  # V/s, a slew rate that never limits
NEAR_SINGLE_POLE = 89.5  # deg, puts p2 115 times above the crossover


def crossover():
    return 2 * math.pi * GBW


def two_pole(phase_margin):
    return budget.two_pole_loop(GBW, phase_margin)


# LOOP FIT
@pytest.mark.parametrize("phase_margin", [45.0, 60.0, 72.0, 85.0])
def test_fitted_loop_crosses_unity_at_gbw_with_the_phase_margin(phase_margin):
    gain, second_pole = budget.loop_poles(GBW, phase_margin)
    s = 1j * crossover()
    loop = gain / (s * (1 + s / second_pole))
    assert abs(loop) == pytest.approx(1, rel=1e-9)
    assert 180 + math.degrees(np.angle(loop)) == pytest.approx(phase_margin, abs=1e-6)


# SETTLING
def test_single_pole_settles_in_tau_log_step_over_tolerance():
    settled = budget.settling_time(0.0, 0.2, 0.6, FAST, two_pole(NEAR_SINGLE_POLE))
    assert settled == pytest.approx(math.log(STEP / 1e-3) / crossover(), rel=0.02)


def test_weak_inversion_pair_slews_then_settles_linearly():
    # With the tanh of the pair, dt = de / (slew tanh(K e / slew)) integrates to
    # (1 / K) ln(sinh(K e0 / slew) / sinh(K tol / slew)).
    slew = 1.5e6
    gain = crossover()
    expected = math.log(math.sinh(gain * STEP / slew) / math.sinh(gain * 1e-3 / slew)) / gain
    settled = budget.settling_time(0.0, 0.2, 0.6, slew, two_pole(NEAR_SINGLE_POLE))
    assert settled == pytest.approx(expected, rel=0.02)
    assert settled > STEP / slew


def test_halving_the_slew_rate_lengthens_the_slew_phase():
    def single_pole(slew):
        gain = crossover()
        return math.log(math.sinh(gain * STEP / slew) / math.sinh(gain * 1e-3 / slew)) / gain

    fast = budget.settling_time(0.0, 0.2, 0.6, 1.6e6, two_pole(NEAR_SINGLE_POLE))
    slow = budget.settling_time(0.0, 0.2, 0.6, 0.8e6, two_pole(NEAR_SINGLE_POLE))
    assert slow - fast == pytest.approx(single_pole(0.8e6) - single_pole(1.6e6), rel=0.02)
    assert slow - fast > 0.8 * STEP / 1.6e6


@pytest.mark.parametrize("phase_margin", [50.0, 60.0, 72.0])
def test_second_order_matches_the_closed_loop_step_of_scipy(phase_margin):
    gain, second_pole = budget.loop_poles(GBW, phase_margin)
    closed = signal.lti([gain * second_pole], [1, second_pole, gain * second_pole])
    time = np.arange(0, 1.5e-6, 0.1e-9)
    _, reference = signal.step(closed, T=time)
    small = 0.01
    modelled = budget.buffer_response(time, 0.0, small, FAST, two_pole(phase_margin)) / small
    assert np.max(np.abs(modelled - reference)) < 2e-3

    tolerance = small / 400
    reference_time = budget.settle.settle_time(time, reference * small, 0, 1.4e-6, small, tolerance)
    modelled_time = budget.settling_time(0.0, 0.0, small, FAST, two_pole(phase_margin), tolerance=tolerance)
    assert modelled_time == pytest.approx(reference_time, rel=0.01)


@pytest.mark.parametrize("quality", [0.5, 0.84, 1.2])
def test_resonant_loop_matches_the_closed_loop_step_of_scipy(quality):
    # K / (s (1 + a1 s + a2 s^2)) in unity gain is K / (a2 s^3 + a1 s^2 + s + K).
    loop = budget.Loop.resonant(crossover(), 3.5 * crossover(), quality)
    closed = signal.lti([loop.gain], [loop.a2, loop.a1, 1, loop.gain])
    time = np.arange(0, 1.5e-6, 0.1e-9)
    _, reference = signal.step(closed, T=time)
    small = 0.01
    modelled = budget.buffer_response(time, 0.0, small, FAST, loop) / small
    assert np.max(np.abs(modelled - reference)) < 2e-3


def test_fit_recovers_a_known_loop_with_a_finite_dc_gain():
    frequency = np.logspace(0, 9, 451)
    s = 2j * np.pi * frequency
    loop = budget.Loop.resonant(crossover(), 3.5 * crossover(), 0.84)
    dominant = 2 * np.pi * 300.0  # rad/s, so the DC gain is K / 300 Hz
    response = loop.gain / ((s + dominant) * (1 + loop.a1 * s + loop.a2 * s ** 2))
    fit = budget.fit_loop(frequency, response, GBW)
    assert fit["gain"] == pytest.approx(crossover(), rel=0.01)
    assert fit["natural"] == pytest.approx(3.5 * crossover(), rel=0.01)
    assert fit["quality"] == pytest.approx(0.84, rel=0.01)


@pytest.mark.parametrize("case", ["nan", "zero", "unsorted", "short band"])
def test_garbled_loop_response_fails(case):
    frequency = np.logspace(0, 9, 451)
    s = 2j * np.pi * frequency
    response = budget.Loop.resonant(crossover(), 3.5 * crossover(), 0.84)(s)
    if case == "nan":
        response[200] = np.nan
    elif case == "zero":
        response[200] = 0
    elif case == "unsorted":
        frequency[[200, 201]] = frequency[[201, 200]]
    else:
        frequency, response = frequency[:300], response[:300]
    with pytest.raises(budget.FigureError):
        budget.fit_loop(frequency, response, GBW)


def test_delay_and_input_time_constant_add_to_the_settling_time():
    plain = budget.settling_time(0.0, 0.2, 0.6, 1.6e6, two_pole(70.0))
    assert budget.settling_time(60e-9, 0.2, 0.6, 1.6e6, two_pole(70.0)) == pytest.approx(plain + 60e-9, abs=0.2e-9)
    delayed = budget.settling_time(0.0, 0.2, 0.6, 1.6e6, two_pole(70.0), input_time_constant=5e-9)
    assert plain < delayed < plain + 5e-9 * math.log(STEP / 1e-3)


def test_a_strongly_overdamped_section_acts_as_its_slow_mode():
    # the fit of a buffer starved of tail current, which once hung the solver
    overdamped = budget.Loop.resonant(3.49e6, 1.37e12, 1.03e-5)
    first_order = budget.Loop(3.49e6, overdamped.a1)
    slow = budget.settling_time(0.0, 0.2, 0.6, 0.28e6, overdamped)
    assert slow == pytest.approx(budget.settling_time(0.0, 0.2, 0.6, 0.28e6, first_order), rel=1e-3)
    assert slow > 1.4e-6


def test_falling_step_mirrors_the_rising_one():
    rising = budget.settling_time(0.0, 0.2, 0.6, 1.6e6, two_pole(60.0))
    falling = budget.settling_time(0.0, 0.6, 0.2, 1.6e6, two_pole(60.0))
    assert falling == pytest.approx(rising, rel=1e-3)


def test_residual_keeps_the_sign_of_the_step():
    rising = budget.settling_residual(50e-9, 0.2, 0.6, 0.15e6, two_pole(70.0))
    falling = budget.settling_residual(50e-9, 0.6, 0.2, 0.15e6, two_pole(70.0))
    assert rising < -1e-3
    assert falling == pytest.approx(-rising, rel=1e-3)
    assert budget.settling_residual(3e-6, 0.2, 0.6, 1e6, two_pole(70.0)) == pytest.approx(-0.4)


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


# TAIL CHARGE
def test_falling_tail_moves_its_charge_into_the_miller_capacitor():
    # 1.8 pF dropping 0.4 V into 10 uA / 1.6 V/us = 6.25 pF
    kick = budget.tail_kick(1.8e-12, 1.23, 0.83, 10e-6, 1.6e6)
    assert kick == pytest.approx(-1.8 / 6.25 * 0.4)
    assert budget.tail_kick(1.8e-12, 0.83, 1.23, 10e-6, 1.6e6) == 0.0
    assert budget.tail_kick(3.6e-12, 1.23, 0.83, 10e-6, 1.6e6) == pytest.approx(2 * kick)


@pytest.mark.parametrize("arguments", [(-1e-12, 1.2, 0.8, 10e-6, 1.6e6), (1e-12, 1.2, 0.8, 0.0, 1.6e6),
                                       (1e-12, 1.2, 0.8, 10e-6, -1.6e6)])
def test_impossible_tail_kick_fails(arguments):
    with pytest.raises(budget.FigureError):
        budget.tail_kick(*arguments)


def test_a_kick_the_way_of_the_step_shortens_it_and_against_it_lengthens_it():
    plain = budget.settling_time(0.0, 0.6, 0.2, 1.6e6, two_pole(70.0))
    helped = budget.settling_time(0.0, 0.6, 0.2, 1.6e6, two_pole(70.0), kick=-0.1)
    hindered = budget.settling_time(0.0, 0.6, 0.2, 1.6e6, two_pole(70.0), kick=0.1)
    assert helped < plain - 30e-9
    assert hindered > plain + 30e-9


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


def block_figures(slew_rise=1.6, slew_fall=1.6):
    figures = {"pair_inp_um2": 200, "pair_inn_um2": 200, "mirror_d_um2": 240, "mirror_x_um2": 240,
               "tail_pf": 1.0, "slew_rise_v_per_us": slew_rise, "slew_fall_v_per_us": slew_fall}
    for direction in ("rise", "fall"):
        figures.update({f"delay_{direction}_ns": 60.0, f"pedestal_{direction}_mv": -8.0,
                        f"tau_{direction}_ns": 1.5})
    for voltage in (0.2, 0.4, 0.6):
        name = blocks.label(voltage)
        figures.update({f"path_{name}_ohm": 2500.0, f"core_{name}_ohm": 1800.0, f"clamp_{name}_na": 10.0,
                        f"com_{name}_na": 10.0, f"tail_{name}_v": 0.65 + voltage, f"id_pair_{name}_ua": 5.0,
                        f"offset_{name}_mv": -0.1, f"gm_pair_{name}_us": 100.0,
                        f"gm_mirror_{name}_us": 120.0, f"loop_gain_{name}_mhz": 3.0,
                        f"loop_natural_{name}_mhz": 10.0, f"loop_q_{name}": 0.8,
                        f"noise_{name}_uv": 170.0})
    return figures


@pytest.mark.parametrize("slews, previous", [((0.08, 1.6), 0.2), ((1.6, 0.08), 0.6)])
def test_the_slower_step_into_a_channel_is_the_one_counted(slews, previous):
    terms = budget.error_terms(block_figures(*slews), 0.4)
    assert terms["previous"] == previous
    assert abs(terms["settling"]) > 5e-3


def test_a_settled_channel_is_offset_and_noise():
    terms = budget.error_terms(block_figures(), 0.4)
    offset_sigma = math.hypot(5.856e-3 * math.sqrt(2 / 200), 3.356e-3 * math.sqrt(2 / 240) * 1.2)
    assert terms["offset_sigma"] == pytest.approx(offset_sigma)
    assert abs(terms["settling"]) < 1e-6
    assert terms["leakage"] == pytest.approx(-43e-6)
    assert terms["total"] == pytest.approx(0.1e-3 + 43e-6 + 3 * math.hypot(offset_sigma, 170e-6), rel=1e-3)


@pytest.mark.parametrize("value", [None, "nan", "inf", "garbled", -3.0])
def test_missing_or_garbled_block_figure_fails(value):
    figures = block_figures()
    if value is None:
        del figures["loop_gain_0v40_mhz"]
    else:
        figures["loop_gain_0v40_mhz"] = value
    with pytest.raises(budget.FigureError):
        budget.error_terms(figures, 0.4)


@pytest.mark.parametrize("phase_margin", [0.0, 90.0, 120.0])
def test_impossible_phase_margin_fails(phase_margin):
    with pytest.raises(budget.FigureError):
        budget.loop_poles(GBW, phase_margin)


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
    assert sizes["pair_inp"] == {"area": 10.0, "width": 40.0, "length": 0.25, "fingers": 2}
    assert sizes["pair_inn"]["area"] == 5.0
    assert sizes["mirror_d"]["area"] == 30.0
    assert sizes["mirror_x"]["area"] == 30.0


def test_netlist_without_the_mirror_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(SCHEMATIC.replace("XM3 d d", "XM3 d vss"))
    with pytest.raises(blocks.SimulationError):
        blocks.ota_sizes(path)
