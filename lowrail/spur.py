"""Mismatch spur"""

import math


class SpurError(ValueError):
    """Inputs that give no spur."""


def lone_source(up, down):
    """Current of the source that conducts alone after the reset overlap in lock, and the magnitude of the difference.

    In lock the weaker source's pulse is the longer one, so its current is the one that conducts alone. Both are
    magnitudes in amperes.
    """
    for name, value in (("up", up), ("down", down)):
        if not (math.isfinite(value) and value > 0):
            raise SpurError(f"the {name} current must be a positive number of amperes, not {value!r}")
    return min(up, down), abs(up - down)


def filter_impedance(r1, c1, c2, frequency):
    """Magnitude of the loop filter's impedance, R1 in series with C1, both beside C2."""
    if not all(math.isfinite(value) and value > 0 for value in (r1, c1, c2, frequency)):
        raise SpurError(f"no filter impedance from R1 {r1!r}, C1 {c1!r}, C2 {c2!r} at {frequency!r} Hz")
    s = 2j * math.pi * frequency
    series = r1 + 1 / (s * c1)
    shunt = 1 / (s * c2)
    return abs(series * shunt / (series + shunt))


def peak_deviation_db(k_vco, current, difference, tau_pfd, f_ref, impedance):
    """The published expression, in dB: 20 lg of the peak phase deviation at f_ref.

    alpha is pi tau_PFD f_ref. current is the lone source's and difference the magnitude of the mismatch, both in
    amperes. k_vco is in Hz/V and impedance in ohms.
    """
    values = (k_vco, current, difference, tau_pfd, f_ref, impedance)
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise SpurError(f"the spur expression needs positive inputs, not {values!r}")
    alpha = math.pi * tau_pfd * f_ref
    scale = 20 * math.log10(2 * k_vco * difference / (math.pi * f_ref) * impedance)
    shape = alpha ** 2 - 2 * alpha * math.sin(alpha) * math.cos(alpha * (1 + difference / current)) \
        + math.sin(alpha) ** 2
    return scale + 10 * math.log10(shape)


def sideband_dbc(k_vco, current, difference, tau_pfd, f_ref, impedance):
    """Single-sideband spur in dBc: half the peak phase deviation, for a spur read from a spectrum."""
    return peak_deviation_db(k_vco, current, difference, tau_pfd, f_ref, impedance) - 20 * math.log10(2)


def mismatch_spur_dbc(k_vco, up, down, tau_pfd, f_ref, impedance):
    """Single-sideband spur from the up and down currents, fed to the expression as the lone source and the
    difference."""
    current, difference = lone_source(up, down)
    if difference == 0:
        raise SpurError("with equal up and down currents the expression gives no spur")
    return sideband_dbc(k_vco, current, difference, tau_pfd, f_ref, impedance)
