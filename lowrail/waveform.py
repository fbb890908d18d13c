"""Waveform files and edges"""

import math

import numpy as np


class WaveformError(ValueError):
    """A waveform that is missing, garbled or too short to measure."""


def read_table(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error.strerror}") from None
    if not lines:
        raise WaveformError(f"{path} is empty")

    # header
    header = [word.lower() for word in lines[0].split()]
    if not header or header[0] != "time":
        raise WaveformError(f"{path} has no 'time' header")
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise WaveformError(f"{path} lacks {', '.join(missing)}")

    # rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise WaveformError(f"{path} line {number}: {len(words)} columns, expected {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise WaveformError(f"{path} line {number}: not a number") from None
    if len(rows) < 2:
        raise WaveformError(f"{path} holds fewer than two samples")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path} holds a value that is not finite")

    # time axis
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    table = {"time": time}
    for name in names:
        table[name] = data[:, header.index(name.lower())]
    return table


def crossings(time, value, level, edge="rise"):
    """Times at which value crosses level on the given edge, by linear interpolation."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if edge == "fall":
        value = -value
    before, after = value[:-1], value[1:]
    index = np.nonzero((before < 0) & (after >= 0))[0]
    share = -before[index] / (after[index] - before[index])
    return time[index] + share * (time[index + 1] - time[index])


def window(times, start, stop):
    """The edge times that lie in [start, stop]."""
    times = np.asarray(times, dtype=float)
    return times[(times >= start) & (times <= stop)]


def period(times):
    """Mean period of a run of edges, from a straight-line fit."""
    times = np.asarray(times, dtype=float)
    if len(times) < 3:
        raise WaveformError(f"{len(times)} edges are too few for a period")
    slope = np.polyfit(np.arange(len(times)), times, 1)[0]
    if not math.isfinite(slope) or slope <= 0:
        raise WaveformError("edges do not advance in time")
    return slope
