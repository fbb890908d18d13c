"""Deterministic jitter from supply ripple"""

import math
from dataclasses import dataclass

import numpy as np

from lowrail.loop_model import LoopError, error_transfer, jitter_transfer

CARRIER_HZ = 400e6
RIPPLE_VOLTS = 5e-3
SWEEP_FROM = 100e3
SWEEP_TO = 20e6
POINTS_PER_DECADE = 20
STATIC_BELOW = 2e6


class SupplyError(ValueError):
    """Sensitivities that give no figure."""


@dataclass
class Sensitivities:
    """How the ring and the two detector paths move with vdd.

    ring_hz_per_v and path_s_per_v hold the static figures, from runs at vdd plus and minus 5 mV, which serve below
    STATIC_BELOW. path_s_per_v is the fb path's delay less the reference path's. ripple_hz lists the ripple
    frequencies of the transient runs, with the ring's frequency swing and the paths' delay swing per volt of ripple
    amplitude at each, all as magnitudes.
    """
    ring_hz_per_v: float
    path_s_per_v: float
    ripple_hz: list
    ripple_ring_hz_per_v: list
    ripple_path_s_per_v: list


def sweep(start=SWEEP_FROM, stop=SWEEP_TO, per_decade=POINTS_PER_DECADE):
    if not 0 < start < stop or per_decade < 1:
        raise SupplyError(f"no sweep from {start!r} to {stop!r} Hz at {per_decade!r} points a decade")
    return np.logspace(math.log10(start), math.log10(stop), int(round(per_decade * math.log10(stop / start))) + 1)


def check(sensitivities):
    points = [sensitivities.ripple_hz, sensitivities.ripple_ring_hz_per_v, sensitivities.ripple_path_s_per_v]
    if len({len(values) for values in points}) != 1 or len(points[0]) < 2:
        raise SupplyError("the transient runs need two or more ripple frequencies, each with both swings")
    values = [sensitivities.ring_hz_per_v, sensitivities.path_s_per_v, *[v for values in points for v in values]]
    if not all(math.isfinite(value) for value in values):
        raise SupplyError("a sensitivity is not a finite number")
    if any(value < 0 for values in points for value in values) or np.any(np.diff(points[0]) <= 0):
        raise SupplyError("ripple swings are magnitudes, at rising ripple frequencies")


def swings(sensitivities, f):
    """Ring frequency swing and path delay swing per volt at f: static below STATIC_BELOW, and between the transient
    points on a log scale above it."""
    check(sensitivities)
    f = np.asarray(f, dtype=float)
    log_f = np.log10(sensitivities.ripple_hz)
    ring = np.interp(np.log10(f), log_f, sensitivities.ripple_ring_hz_per_v)
    path = np.interp(np.log10(f), log_f, sensitivities.ripple_path_s_per_v)
    if np.any(f > sensitivities.ripple_hz[-1] * (1 + 1e-9)):
        raise SupplyError(f"the transient runs stop at {sensitivities.ripple_hz[-1] / 1e6:g} MHz, below the sweep")
    static = f < STATIC_BELOW
    ring = np.where(static, abs(sensitivities.ring_hz_per_v), ring)
    path = np.where(static, abs(sensitivities.path_s_per_v), path)
    return ring, path


def time_error(loop, sensitivities, f, volts=RIPPLE_VOLTS):
    """Amplitude of the output's time error at each ripple frequency, in seconds, for ripple of volts peak.

    The ring's frequency swing builds a phase swing of swing / f radians, high-passed by the loop. A path's delay
    swing reaches the output low-passed by the loop. The two are added as magnitudes, since their phases are not
    measured.
    """
    f = np.asarray(f, dtype=float)
    ring, path = swings(sensitivities, f)
    try:
        high_pass = np.abs(error_transfer(loop, f))
        low_pass = np.abs(jitter_transfer(loop, f))
    except LoopError as error:
        raise SupplyError(str(error)) from None
    ring_part = ring * volts / f * high_pass / (2 * math.pi * CARRIER_HZ)
    path_part = path * volts * low_pass
    return ring_part, path_part


def supply_dj_pp(loop, sensitivities, f=None, volts=RIPPLE_VOLTS):
    """Largest peak-to-peak time error over the sweep, in seconds, and the ripple frequency where it falls."""
    f = sweep() if f is None else np.asarray(f, dtype=float)
    ring_part, path_part = time_error(loop, sensitivities, f, volts)
    total = 2 * (ring_part + path_part)
    index = int(np.argmax(total))
    return float(total[index]), float(f[index])
