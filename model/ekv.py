import math
from dataclasses import dataclass

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


class SizingError(Exception):
    pass


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def efficiency(ic):
    """Gm n UT / ID of a long-channel device in saturation."""
    return 2.0 / (1.0 + math.sqrt(1.0 + 4.0 * ic))


# SELF-LOADING OPTIMA

def theta_optimum(theta):
    """IC, i_b and AR at the minimum current for a given GBW at fixed length."""
    if not theta > 0:
        raise SizingError(f"Theta must be positive, got {theta}")
    root = math.sqrt(theta * (1.0 + theta))
    ic = 2.0 * theta * (1.0 + theta) + (1.0 + 2.0 * theta) * root
    return ic, 1.0 + 2.0 * theta + 2.0 * root, 1.0 / root


def xi_optimum(xi):
    """IC, i_b, w and l at the minimum current for a given gain and GBW."""
    if not 0 < xi < 1:
        raise SizingError(f"xi = {xi:.3g} is outside (0, 1), so the gain and GBW cannot be met together")
    root = math.sqrt(xi)
    return root / (1.0 - root) ** 2, 1.0 / (1.0 - root) ** 2, 1.0 / (root * (1.0 - root)), 1.0 / (1.0 - root)


# STAGE SIZING

@dataclass
class Stage:
    ic: float
    current: float  # A
    width: float  # um
    length: float  # um
    gm: float  # S
    gain: float
    figure: float  # Theta or xi


def size_theta(gbw, load, length, n, ispec, c_dw, ut, early):
    """Common-source stage at a fixed length. Lengths in um, C_DW in F/um, early (lambda) in V/um."""
    omega = 2.0 * math.pi * gbw
    theta = omega * n * ut * c_dw * length / ispec
    omega_load = omega * n * ut * load / ispec
    ic, ib, ar = theta_optimum(theta)
    current = ib * ispec * omega_load
    aspect = ar * omega_load
    gm = current * efficiency(ic) / (n * ut)
    return Stage(ic, current, aspect * length, length, gm, gm * early * length / current, theta)


def size_xi(gbw, gain, load, n, ispec, c_dw, ut, early):
    """Common-source stage whose length sets the gain. Units as size_theta."""
    omega = 2.0 * math.pi * gbw
    xi = gain * omega * c_dw * (n * ut) ** 2 / (ispec * early)
    ic, ib, w, l = xi_optimum(xi)
    current = ib * n * ut * load * omega
    width = w * load * (n * ut) ** 2 * gain * omega / (ispec * early)
    length = l * n * ut * gain / early
    return Stage(ic, current, width, length, current * efficiency(ic) / (n * ut), gain, xi)


# MILLER ZERO

def zero_frequency(gm, feedforward):
    """Right-half-plane zero of a common-source stage, with C_F + C_m as the feedforward capacitance."""
    return gm / (2.0 * math.pi * feedforward)


def nulling_resistor(gm, feedforward, miller):
    """Series resistor that cancels the first-order zero with the Miller capacitor, and the zero pair left over."""
    resistor = (1.0 + feedforward / miller) / gm
    return resistor, gm / (2.0 * math.pi * math.sqrt(feedforward * (miller + feedforward)))
