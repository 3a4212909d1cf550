import math
import os
import shutil
from pathlib import Path

import numpy as np
import pytest

import sizing
from conftest import EKV, VDD, TEMP
from ekv import (SizingError, nulling_resistor, size_theta, size_xi, theta_optimum, thermal_voltage,
                 xi_optimum, zero_frequency)

# Process figures of the worked example in Enz, Design and Optimization of the Common-source Gain
# Stage: NMOS of Tables 1 to 3, and C_DW and C_L of Table 5.2.
UT = 25.875e-3
N = 1.27
ISPEC = 715e-9
LAMBDA = 15.0  # V/um
C_DW = 1.167e-15  # F/um
C_L = 20.16e-15
GBW = 25e6


def close(value, expected, tolerance=0.02):
    return abs(value / expected - 1) <= tolerance


def edit(path, change):
    lines = path.read_text().split("\n")
    change(lines)
    path.write_text("\n".join(lines))
    return path


def column(lines, name):
    return lines[0].split().index(name)


def set_value(lines, row, index, text):
    words = lines[row].split()
    words[index] = text
    lines[row] = " ".join(words)


# WORKED EXAMPLE

def test_theta_optimum_of_section_5_2():
    ic, ib, ar = theta_optimum(0.00843)
    assert close(ic, 0.111) and close(ib, 1.201) and close(ar, 10.846)


def test_theta_sizing_from_process_figures():
    stage = size_theta(GBW, C_L, 1.0, N, ISPEC, C_DW, UT, LAMBDA)
    assert close(stage.figure, 0.00843)
    assert close(stage.current, 125e-9)
    assert close(stage.width / stage.length, 1.58)
    assert close(stage.gm, 3.456e-6)
    assert close(20 * math.log10(stage.gain), 52.346)


def test_xi_optimum_of_section_6_2():
    ic, ib, _, _ = xi_optimum(0.006)
    assert close(ic, 0.09) and close(ib, 1.172)


def test_xi_sizing_from_process_figures():
    stage = size_xi(GBW, 10 ** (50 / 20), C_L, N, ISPEC, C_DW, UT, LAMBDA)
    assert abs(stage.figure - 0.006) < 0.0005
    assert close(stage.ic, 0.09) and close(stage.current, 122e-9)
    assert close(stage.width, 1.43) and close(stage.length, 0.751)


def test_xi_above_one_is_refused():
    with pytest.raises(SizingError, match="cannot be met"):
        xi_optimum(1.2)


def test_transcapacitance_zero_of_table_5_2():
    assert close(zero_frequency(3.456e-6, 0.535e-15), 1.028e9)


def test_nulling_resistor_removes_first_order_zero():
    gm, feedforward, miller = 300e-6, 0.6e-12, 4e-12
    resistor, left = nulling_resistor(gm, feedforward, miller)
    roots = np.roots([feedforward * resistor * miller, miller + feedforward - gm * resistor * miller, -gm])
    assert np.allclose(np.abs(roots), 2 * math.pi * left)
    assert np.isclose(sum(roots), 0, atol=1e-6 * abs(roots[0]))


# FIT OF A SYNTHETIC EKV DEVICE

def test_fit_recovers_n_and_specific_current(sweep_file):
    sweeps = sizing.read_sweeps(sweep_file, VDD)
    for device, length in sizing.FIT_LENGTHS.items():
        fit = sizing.fit_device(device, length, sweeps, thermal_voltage(TEMP))
        assert close(fit.n, EKV[device]["n"]), device
        assert close(fit.ispec, EKV[device]["ispec"]), device
        assert fit.residual < 0.01
        assert close(fit.early_at(0.1), EKV[device]["early"])
        assert close(fit.c_dw, 1.4e-15 * 0.29 + 0.2e-15 + 0.25e-15)


def test_design_from_synthetic_fits(sweep_file, capsys):
    sweeps = sizing.read_sweeps(sweep_file, VDD)
    ut = thermal_voltage(TEMP)
    fits = {"tt": {device: sizing.fit_device(device, length, sweeps, ut) for device, length in sizing.FIT_LENGTHS.items()}}
    second, pair = sizing.second_stage(fits["tt"]["nfet_01v8"], ut), sizing.input_pair(fits["tt"]["pfet_01v8"], ut)
    design = sizing.choose({"tt": (second, pair)}, fits)
    result = sizing.check(design, fits["tt"], ut)
    assert design.second_current >= sizing.SLEW * (sizing.LOAD + sizing.MILLER)
    assert design.pair_width * sizing.PAIR_LENGTH >= sizing.PAIR_AREA
    assert result["unity"] > 2 * sizing.GBW_HIGH
    assert np.isclose(result["resistor"] * result["gm2"], 1 + result["feedforward"] / sizing.MILLER)
    sizing.report_corner("tt", fits["tt"], second, pair)
    sizing.report_design(design, {"tt": result})
    assert "nulling resistor" in capsys.readouterr().out


# GARBLED INPUT

def test_missing_file(tmp_path):
    with pytest.raises(SizingError, match="is missing"):
        sizing.read_sweeps(tmp_path / "none.txt", VDD)


def test_nan_point(sweep_file):
    name = sizing.vector("nfet_01v8", 10.0, "gm")
    edit(sweep_file, lambda lines: set_value(lines, 40, column(lines, name), "nan"))
    with pytest.raises(SizingError, match="NaN"):
        sizing.read_sweeps(sweep_file, VDD)


def test_short_line(sweep_file):
    edit(sweep_file, lambda lines: lines.__setitem__(30, " ".join(lines[30].split()[:-1])))
    with pytest.raises(SizingError, match="missing points"):
        sizing.read_sweeps(sweep_file, VDD)


def test_missing_row(sweep_file):
    edit(sweep_file, lambda lines: lines.pop(100))
    with pytest.raises(SizingError, match="a point is missing"):
        sizing.read_sweeps(sweep_file, VDD)


def test_gate_and_current_swapped(sweep_file):
    name = sizing.vector("nfet_01v8", 10.0, "id")

    def swap(lines):
        index = column(lines, name)
        for row in range(1, len(lines)):
            words = lines[row].split()
            if words:
                words[0], words[index] = words[index], words[0]
                lines[row] = " ".join(words)

    edit(sweep_file, swap)
    with pytest.raises(SizingError, match="gate-voltage column"):
        sizing.read_sweeps(sweep_file, VDD)


def test_gm_and_gds_swapped(sweep_file):
    names = [sizing.vector("pfet_01v8", 20.0, quantity) for quantity in ("gm", "gds")]

    def swap(lines):
        header = lines[0].split()
        first, second = header.index(names[0]), header.index(names[1])
        header[first], header[second] = header[second], header[first]
        lines[0] = " ".join(header)

    edit(sweep_file, swap)
    with pytest.raises(SizingError, match="gm differs"):
        sizing.read_sweeps(sweep_file, VDD)


def test_current_not_monotonic(sweep_file):
    name = sizing.vector("pfet_01v8", 10.0, "id")

    def dip(lines):
        index = column(lines, name)
        set_value(lines, 200, index, f"{0.5 * float(lines[200].split()[index]):.10e}")

    edit(sweep_file, dip)
    with pytest.raises(SizingError, match="not monotonic"):
        sizing.read_sweeps(sweep_file, VDD)


def test_unparsable_line(sweep_file):
    edit(sweep_file, lambda lines: lines.__setitem__(50, "Warning: singular matrix, trying gmin stepping"))
    with pytest.raises(SizingError, match="cannot parse line 51"):
        sizing.read_sweeps(sweep_file, VDD)


def test_missing_column(sweep_file):
    edit(sweep_file, lambda lines: lines.__setitem__(0, lines[0].replace("xn20", "xn30")))
    with pytest.raises(SizingError, match="column .* is missing"):
        sizing.read_sweeps(sweep_file, VDD)


# NGSPICE RUN

def test_ngspice_failure(tmp_path):
    with pytest.raises(SizingError, match="exited with code 1"):
        sizing.run_ngspice("* deck\n.end\n", tmp_path, command=("false",))


def test_ngspice_silent(tmp_path):
    with pytest.raises(SizingError, match="printed nothing"):
        sizing.run_ngspice("* deck\n.end\n", tmp_path, command=("true",))


def test_ngspice_error_line(tmp_path):
    command = ("sh", "-c", "echo 'Error: no such vector @m.xn10[id]'")
    with pytest.raises(SizingError, match="no such vector"):
        sizing.run_ngspice("* deck\n.end\n", tmp_path, command=command)


def test_ngspice_without_output_file(tmp_path, corner):
    with pytest.raises(SizingError, match="is missing"):
        sizing.fit_corner(corner, tmp_path, command=("echo", "done"))


# CORNERS AND MODELS

def test_corners_from_limits():
    corners = sizing.read_corners()
    assert list(corners) == ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
    assert corners["ss_cold"]["vdd"] == 1.62 and corners["ff_hot"]["temp"] == 125


@pytest.mark.skipif(not Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A").is_dir(), reason="no SKY130 kit")
def test_passive_corner_swapped_in():
    text = sizing.model_lines(sizing.read_corners()["ss_cold"])
    assert "parameters_fet_ss.spice" in text and "corners/ss.spice" in text
    assert "parameters_res_high.spice" in text and "res_high__cap_high.spice" in text
    assert "res_typical" not in text and "res_nom" not in text


# KIT FIT

@pytest.mark.slow
@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_kit_fit_at_tt(tmp_path):
    fits = sizing.fit_corner(sizing.read_corners()["tt"], tmp_path)
    nfet, pfet = fits["nfet_01v8"], fits["pfet_01v8"]
    assert 1.1 < nfet.n < 1.8

    # pfet_01v8 takes a second, steeper subthreshold slope near the pair's bias, so its n sits near 2.3.
    assert 1.1 < pfet.n < 2.6
    for fit in fits.values():
        assert fit.residual < 0.06, fit.device
        assert 0.2e-15 < fit.c_dw < 2e-15
