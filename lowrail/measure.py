"""Loop measurements"""

import math

import numpy as np

from lowrail.waveform import WaveformError, crossings, period, window


def phase_errors(ref_edges, fb_edges, ref_period):
    """fb edge minus its nearest ref edge, one value for each ref edge; positive when fb is late."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if len(ref_edges) == 0:
        raise WaveformError("no reference edge in the window")
    if len(fb_edges) == 0:
        raise WaveformError("no feedback edge in the window")

    # pair each ref edge with the nearest fb edge
    errors = []
    for edge in ref_edges:
        nearest = fb_edges[np.argmin(np.abs(fb_edges - edge))]
        error = nearest - edge
        if abs(error) > ref_period / 2:
            raise WaveformError(f"no feedback edge within half a period of the reference edge at {edge * 1e9:.3f} ns")
        errors.append(error)
    return np.array(errors)


def lock_figures(errors):
    """Largest magnitude, peak-to-peak and mean of a run of phase errors, in seconds."""
    errors = np.asarray(errors, dtype=float)
    if len(errors) == 0:
        raise WaveformError("no phase error to judge")
    return {
        "error": float(np.max(np.abs(errors))),
        "wander": float(np.max(errors) - np.min(errors)),
        "mean": float(np.mean(errors)),
    }


def supply_power(time, current, volts, start, stop):
    """Mean power delivered by a supply source between start and stop.

    ngspice gives a source's current flowing into its positive node, so a supply that feeds a circuit reads negative.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise WaveformError(f"power window {start:g} to {stop:g} s lies outside the run")

    # integrate over the window, with its ends interpolated
    inside = (time > start) & (time < stop)
    edges_time = np.concatenate(([start], time[inside], [stop]))
    edges_current = np.concatenate(([np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]))
    charge = np.trapezoid(edges_current, edges_time)
    power = -volts * charge / (stop - start)
    if power <= 0:
        raise WaveformError("the supply delivers no power; check the source's sign")
    return float(power)


def spur_dbc(edges, ref_frequency):
    """Single-sideband spur at the reference offset, from the rising-edge times of the output clock.

    The edges are fitted with a quadratic drift plus one sinusoid at ref_frequency. A sinusoidal phase modulation of
    peak beta gives sidebands of beta/2, so the spur is 20 log10(beta / 2).
    """
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 16:
        raise WaveformError(f"{len(edges)} edges are too few for a spur")
    if np.any(np.diff(edges) <= 0):
        raise WaveformError("edge times do not increase")
    clock_period = period(edges)
    cycles = (edges[-1] - edges[0]) * ref_frequency
    if cycles < 2:
        raise WaveformError(f"the edges span {cycles:.2f} reference periods, fewer than 2")

    # least-squares fit of drift and modulation
    count = np.arange(len(edges))
    angle = 2 * math.pi * ref_frequency * clock_period * count
    basis = np.column_stack([np.ones_like(angle), count, count**2, np.cos(angle), np.sin(angle)])
    weights, *_ = np.linalg.lstsq(basis, edges, rcond=None)
    deviation = math.hypot(weights[3], weights[4])
    beta = 2 * math.pi * deviation / clock_period
    if beta == 0:
        return -math.inf
    return 20 * math.log10(beta / 2)


def loop_phase_errors(table, ref_name, fb_name, level, ref_period, start, stop):
    """Reference edge times in [start, stop] and the phase error at each, from a waveform table."""
    ref_edges = crossings(table["time"], table[ref_name], level, "rise")
    fb_edges = crossings(table["time"], table[fb_name], level, "rise")
    chosen = window(ref_edges, start, stop)
    return chosen, phase_errors(chosen, fb_edges, ref_period)


def settling(errors, group=8, limit=2e-12):
    """Means of the last two groups of phase errors, and whether they agree within limit."""
    errors = np.asarray(errors, dtype=float)
    if len(errors) < 2 * group:
        raise WaveformError(f"{len(errors)} phase errors are too few for two groups of {group}")
    if not np.all(np.isfinite(errors)):
        raise WaveformError("a phase error is not finite")
    earlier = float(np.mean(errors[-2 * group:-group]))
    later = float(np.mean(errors[-group:]))
    return {"earlier": earlier, "later": later, "change": later - earlier, "settled": abs(later - earlier) <= limit}


def cycle_to_cycle(edges):
    """RMS change of the period from one cycle to the next, from rising-edge times."""
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 4:
        raise WaveformError(f"{len(edges)} edges are too few for a cycle-to-cycle figure")
    if not np.all(np.isfinite(edges)):
        raise WaveformError("an edge time is not finite")
    periods = np.diff(edges)
    if np.any(periods <= 0):
        raise WaveformError("edge times do not increase")
    return float(np.sqrt(np.mean(np.diff(periods) ** 2)))


def step_error(model, transistors, step):
    """Largest difference between two runs of phase errors, edge by edge, as a share of the step."""
    model = np.asarray(model, dtype=float)
    transistors = np.asarray(transistors, dtype=float)
    if len(model) == 0 or len(model) != len(transistors):
        raise WaveformError(f"{len(model)} model errors against {len(transistors)} transistor errors")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistors))):
        raise WaveformError("a phase error is not finite")
    if step <= 0:
        raise WaveformError("the step must be positive")
    return float(np.max(np.abs(model - transistors)) / step)
