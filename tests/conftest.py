import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.special import lambertw

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import sizing  # noqa: E402
from ekv import thermal_voltage  # noqa: E402

# SYNTHETIC DEVICES
EKV = {
    "nfet_01v8": {"n": 1.45, "ispec": 600e-9, "vt0": 0.55, "early": 5.0},
    "pfet_01v8": {"n": 1.35, "ispec": 150e-9, "vt0": 0.75, "early": 8.0},
}
VDD = 1.8
TEMP = 27.0


def pytest_configure(config):
    config.addinivalue_line("markers", "slow: runs ngspice on the kit's models")


def ekv_columns(device, width, gate):
    """Drain current, its derivatives and capacitances of a long-channel device in the charge-based EKV model."""
    card, length = EKV[device], sizing.FIT_LENGTHS[device]
    ut = thermal_voltage(TEMP)

    # Source charge from 2q + ln(q) = (VG - VT0) / (n UT)
    q = lambertw(2 * np.exp((gate - card["vt0"]) / (card["n"] * ut))).real / 2
    specific = card["ispec"] * width / length
    ic = q * q + q
    current = specific * ic
    return {
        "id": current,
        "gm": specific * q / (card["n"] * ut),
        "gds": current / (card["early"] * length),
        "cdg": -2e-15 * width * length * ic / (1 + ic),
        "capbd": 1.4e-15 * 0.29 * width + 0.1e-15 * 2 * (width + 0.29),
        "cgdo": 0.25e-15 * width,
    }


def synthetic_text():
    gate = np.round(np.arange(0, VDD + sizing.STEP / 2, sizing.STEP), 6)
    names, columns = [sizing.SCALE], [gate]
    for device in sizing.FIT_LENGTHS:
        for width in sizing.WIDTHS:
            values = ekv_columns(device, width, gate)
            for quantity in sizing.QUANTITIES:
                names.append(sizing.vector(device, width, quantity))
                columns.append(np.broadcast_to(values[quantity], gate.shape))
    rows = [" ".join(f"{value: .10e}" for value in row) for row in np.column_stack(columns)]
    return "\n".join([" ".join(names)] + rows) + "\n"


@pytest.fixture
def sweep_file(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(synthetic_text())
    return path


@pytest.fixture
def corner():
    return {"name": "synthetic", "process": "tt", "vdd": VDD, "temp": TEMP}
