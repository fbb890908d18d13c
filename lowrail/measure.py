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


def samples(time, value, start, stop):
    """Points of a waveform between start and stop, with the ends interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if len(time) < 2 or len(value) != len(time) or start < time[0] or stop > time[-1] or stop <= start:
        raise WaveformError(f"the window {start * 1e9:g} to {stop * 1e9:g} ns lies outside the run")
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    if not np.all(np.isfinite(values)):
        raise WaveformError("a waveform value is not finite")
    return times, values


def time_mean(time, value, start, stop):
    """Mean of a waveform over time between start and stop."""
    times, values = samples(time, value, start, stop)
    return float(np.trapezoid(values, times) / (stop - start))


def admittance(time, volts, current, frequency, start, stop, least_amplitude):
    """Conductance and capacitance of a load at one tone of its supply, from whole tone cycles between start and stop.

    The current is correlated with the tone's sine and cosine, as the regulator bench does in ngspice. A tone
    under least_amplitude is refused.
    """
    times, voltage = samples(time, volts, start, stop)
    _, drawn = samples(time, current, start, stop)
    cycles = (stop - start) * frequency
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
        raise WaveformError(f"the window holds {cycles:.3f} cycles of the {frequency / 1e6:g} MHz tone, not a whole number")
    angle = 2 * math.pi * frequency * (times - start)
    voltage_cos = np.trapezoid(voltage * np.cos(angle), times)
    voltage_sin = np.trapezoid(voltage * np.sin(angle), times)
    current_cos = np.trapezoid(drawn * np.cos(angle), times)
    current_sin = np.trapezoid(drawn * np.sin(angle), times)
    norm = voltage_cos**2 + voltage_sin**2
    amplitude = 2 * math.sqrt(norm) / (stop - start)
    if amplitude < least_amplitude:
        raise WaveformError(f"the supply carries {amplitude * 1e3:.3g} mV of the {frequency / 1e6:g} MHz tone, too little "
                         "to read the load")
    conductance = (current_cos * voltage_cos + current_sin * voltage_sin) / norm
    capacitance = (current_cos * voltage_sin - current_sin * voltage_cos) / norm / (2 * math.pi * frequency)
    return float(conductance), float(capacitance)


def supply_power(time, current, volts, start, stop):
    """Mean power delivered by a supply source between start and stop.

    ngspice gives a source's current flowing into its positive node, so a supply that feeds a circuit reads negative.
    """
    power = -volts * time_mean(time, current, start, stop)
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
