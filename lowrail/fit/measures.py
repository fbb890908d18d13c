"""Measurements shared by the fits"""

import re

import numpy as np

from lowrail.fit.deck import FitError
from lowrail.waveform import WaveformError, crossings, window


def printed_values(text, names):
    """{name: value} of lines 'name = value' in an ngspice log; every name must appear once as a number."""
    values = {}
    for line in text.splitlines():
        match = re.match(r"\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$", line, re.I)
        if match and match.group(1).lower() in names:
            key = match.group(1).lower()
            if key in values:
                raise FitError(f"{key} is printed twice")
            try:
                values[key] = float(match.group(2))
            except ValueError:
                raise FitError(f"{key}: {match.group(2)!r} is not a number") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise FitError(f"the run printed no {', '.join(missing)}")
    return values


def pulse_widths(time, value, level, start, stop):
    """(rise, width) of every high pulse that rises inside [start, stop]."""
    rises = window(crossings(time, value, level, "rise"), start, stop)
    falls = crossings(time, value, level, "fall")
    pulses = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later) == 0:
            raise WaveformError(f"the pulse rising at {rise * 1e9:.3f} ns never falls")
        pulses.append((rise, later[0] - rise))
    return pulses


def edge_delays(time, source, target, source_level, target_level, start, stop, edge="rise"):
    """Mean delay from each target edge in [start, stop] back to the latest source edge before it."""
    sources = crossings(time, source, source_level, edge)
    delays = []
    for arrival in window(crossings(time, target, target_level, edge), start, stop):
        before = sources[sources < arrival]
        if len(before) == 0:
            raise WaveformError(f"no source edge before the edge at {arrival * 1e9:.3f} ns")
        delays.append(arrival - before[-1])
    if not delays:
        raise WaveformError(f"no edge between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    return float(np.mean(delays))


def period_means(time, value, edges):
    """(midpoint, mean) of a signal over each interval between successive edges."""
    middles, means = [], []
    for begin, end in zip(edges[:-1], edges[1:]):
        inside = (time > begin) & (time < end)
        points_time = np.concatenate(([begin], time[inside], [end]))
        points_value = np.concatenate(([np.interp(begin, time, value)], value[inside], [np.interp(end, time, value)]))
        middles.append((begin + end) / 2)
        means.append(np.trapezoid(points_value, points_time) / (end - begin))
    return np.array(middles), np.array(means)


def line_fit(x, y):
    """(gain, offset) of the least-squares line y = gain x + offset."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if len(x) < 2 or np.ptp(x) == 0:
        raise FitError("a line needs two distinct points")
    gain, offset = np.polyfit(x, y, 1)
    return float(gain), float(offset)


def settling_time(time, value, start, final, share):
    """Time from start until value stays within share of final."""
    later = time >= start
    outside = np.nonzero(np.abs(value[later] - final) > share * abs(final))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= len(time[later]):
        raise WaveformError("the value never settles within the run")
    return float(time[later][last + 1] - start)


def exponential_tau(time, value, start, final):
    """Time constant of an exponential approach to final, from its error between 60 % and 5 % of the first error."""
    later = time >= start
    time, error = time[later], np.abs(value[later] - final)
    first = error[0]
    if first <= 0:
        raise FitError("the preset run starts at its final value")
    inside = (error < 0.6 * first) & (error > 0.05 * first)
    if np.count_nonzero(inside) < 5:
        raise FitError("too few points to fit the preset's time constant")
    slope = np.polyfit(time[inside], np.log(error[inside]), 1)[0]
    if slope >= 0:
        raise FitError("the preset does not settle")
    return -1 / slope
