"""Phase noise budget"""

import math
from dataclasses import dataclass

import numpy as np

from lowrail.loop_model import LoopError, error_transfer, jitter_transfer

BOLTZMANN = 1.380649e-23
CARRIER_HZ = 400e6
INTEGRATE_FROM = 10e3
INTEGRATE_TO = 25e6
POINTS_PER_DECADE = 200

# The reference is taken as a 50 MHz source whose phase noise is flat at this level.
REFERENCE_FLOOR_DBC = -150.0


class BudgetError(ValueError):
    """A source or an input that gives no budget."""


@dataclass
class Sources:
    """Noise densities of the loop's sources, each one-sided.

    ring_dbc is the free ring's phase noise at ring_offset_hz from its white sources, falling as 1/f^2 about it, and
    ring_corner_hz the offset below which its flicker sources take over and it falls as 1/f^3. pump_a2 is the pump's
    output current noise while a pulse is on, and pulse_share the share of each reference period that it is on.
    regulator_v2 is the noise on vreg. pump_table and regulator_table, where given, are (frequencies, densities)
    measured over the band and replace the flat pump_a2 and regulator_v2. divider_dbc and buffer_dbc are flat phase
    noise floors at the divider's output and at a phase output.
    """
    ring_dbc: float
    ring_offset_hz: float
    r1_kelvin: float
    pump_a2: float
    pulse_share: float
    regulator_v2: float
    divider_dbc: float
    buffer_dbc: float
    reference_dbc: float = REFERENCE_FLOOR_DBC
    ring_corner_hz: float = 0.0
    pump_table: tuple = None
    regulator_table: tuple = None


def frequencies(start=INTEGRATE_FROM, stop=INTEGRATE_TO, per_decade=POINTS_PER_DECADE):
    if not 0 < start < stop:
        raise BudgetError(f"no band from {start!r} to {stop!r} Hz")
    return np.logspace(math.log10(start), math.log10(stop), int(per_decade * math.log10(stop / start)) + 1)


def phase_density(dbc):
    """S_phi in rad^2/Hz from an SSB phase noise in dBc/Hz."""
    return 2 * 10 ** (dbc / 10)


def spectrum(level, table, f):
    """level at every f, or where a table is given, the table interpolated on log scales."""
    f = np.asarray(f, dtype=float)
    if table is None:
        return np.full_like(f, level)
    points, density = (np.asarray(values, dtype=float) for values in table)
    if len(points) < 2 or points.shape != density.shape or np.any(np.diff(points) <= 0):
        raise BudgetError("a noise table needs two or more rising frequency points of its own")
    if not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise BudgetError("a noise table holds a density that is not positive and finite")
    if f.min() < points[0] * (1 - 1e-9) or f.max() > points[-1] * (1 + 1e-9):
        raise BudgetError(f"a noise table covers {points[0]:.3g} to {points[-1]:.3g} Hz, short of the band")
    return np.exp(np.interp(np.log(f), np.log(points), np.log(density)))


def oscillator_gain(loop, f):
    """Output phase per volt on vctrl at f, in rad/V: 2 pi K_VCO / (2 pi f)."""
    return loop.kvco / np.asarray(f, dtype=float)


def filter_voltage_of_r1(loop, f):
    """vctrl per volt of noise in series with R1."""
    s = 2j * math.pi * np.asarray(f, dtype=float)
    return (1 / (s * loop.c2)) / (loop.r1 + 1 / (s * loop.c1) + 1 / (s * loop.c2))


def contributions(loop, sources, f, ring_gain):
    """Output phase noise S_phi of each source at f, in rad^2/Hz. ring_gain is the ring's Hz per volt of vreg."""
    if loop.icp <= 0 or ring_gain <= 0:
        raise BudgetError("the pump current and the ring's gain must be positive")
    f = np.asarray(f, dtype=float)
    inside = np.abs(jitter_transfer(loop, f)) ** 2 * loop.ratio ** 2
    outside = np.abs(error_transfer(loop, f)) ** 2
    detector_gain = loop.icp / (2 * math.pi)

    # sources at the detector, low-passed and multiplied by N
    reference = phase_density(sources.reference_dbc) * inside
    divider = phase_density(sources.divider_dbc) * inside
    pump = spectrum(sources.pump_a2, sources.pump_table, f) * sources.pulse_share / detector_gain ** 2 * inside

    # sources at the oscillator, high-passed
    r1_volts = 4 * BOLTZMANN * sources.r1_kelvin * loop.r1 * np.abs(filter_voltage_of_r1(loop, f)) ** 2
    r1 = r1_volts * oscillator_gain(loop, f) ** 2 * outside
    regulator = spectrum(sources.regulator_v2, sources.regulator_table, f) * (ring_gain / f) ** 2 * outside
    ring_free = phase_density(sources.ring_dbc) * (sources.ring_offset_hz / f) ** 2 * (1 + sources.ring_corner_hz / f)
    ring = ring_free * outside

    # after the loop
    buffer = np.full_like(f, phase_density(sources.buffer_dbc))
    return {"reference": reference, "divider": divider, "pump": pump, "r1": r1, "regulator": regulator,
            "ring": ring, "buffer": buffer}


def rms_jitter(f, density, carrier=CARRIER_HZ):
    """RMS jitter in seconds of a one-sided S_phi over f, by the trapezoid rule on the given points."""
    f = np.asarray(f, dtype=float)
    density = np.asarray(density, dtype=float)
    if len(f) < 2 or f.shape != density.shape or np.any(np.diff(f) <= 0):
        raise BudgetError("the density needs two or more rising frequency points of its own")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise BudgetError("a phase noise density is negative or not finite")
    phase = math.sqrt(float(np.trapezoid(density, f)))
    return phase / (2 * math.pi * carrier)


def budget(loop, sources, ring_gain, f=None):
    """Each source's RMS jitter and the total, in seconds, integrated from 10 kHz to 25 MHz."""
    f = frequencies() if f is None else f
    try:
        parts = contributions(loop, sources, f, ring_gain)
    except LoopError as error:
        raise BudgetError(str(error)) from None
    jitter = {name: rms_jitter(f, density) for name, density in parts.items()}
    jitter["total"] = rms_jitter(f, sum(parts.values()))
    return jitter, parts
