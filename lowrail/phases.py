"""Phase spacing and duty cycle"""

import os
import sys
from pathlib import Path

import numpy as np

from lowrail.waveform import WaveformError, crossings, period, read_table

RING = [f"v(ring{k})" for k in range(16)]
PHASES = [f"v(ph{k})" for k in range(16)]
SUPPLY = "i(vsupply)"
RUN = "phases.txt"

# offsets are averaged over at least this many whole cycles
LEAST_CYCLES = 10


def ring_edges(table):
    """Edges of the sixteen ring phases: node k against k+8 rising gives phase k, falling gives phase k+8."""
    time = table["time"]
    rising, falling = [], []
    for k in range(8):
        difference = table[RING[k]] - table[RING[k + 8]]
        rising.append(crossings(time, difference, 0.0, "rise"))
        falling.append(crossings(time, difference, 0.0, "fall"))
    return rising + falling


def buffer_edges(table, level, edge="rise"):
    """Edges of the sixteen buffered phases at the given level."""
    return [crossings(table["time"], table[name], level, edge) for name in PHASES]


def phase_offsets(edges, least_cycles=LEAST_CYCLES):
    """Each phase's delay after phase 0 in every whole cycle, and the mean period.

    A delay is taken as its share of its own cycle times the mean period, so a ring that still drifts slowly
    in frequency does not tilt the later phases. Phase k must cross exactly once within a sixteenth of a
    period around k/16 of the cycle, so a swapped, missing or doubled edge is an error rather than a figure.
    """
    if len(edges) != 16:
        raise WaveformError(f"{len(edges)} phases given, 16 needed")
    reference = np.asarray(edges[0], dtype=float)
    cycle = period(reference)
    slot = cycle / 16

    # a cycle counts when it closes and every phase can have its edge before the data ends
    end = min(np.max(times) if len(times) else -np.inf for times in edges)
    closed = [(start, stop) for start, stop in zip(reference[:-1], reference[1:]) if stop - slot / 2 <= end]
    if len(closed) < least_cycles:
        raise WaveformError(f"{len(closed)} whole cycles, {least_cycles} needed")

    offsets = np.zeros((len(closed), 16))
    for n, (start, stop) in enumerate(closed):
        local = (stop - start) / 16
        for k in range(1, 16):
            times = np.asarray(edges[k], dtype=float)
            inside = times[(times >= start + (k - 0.5) * local) & (times < start + (k + 0.5) * local)]
            if len(inside) != 1:
                raise WaveformError(f"phase {k} has {len(inside)} edges in its slot of the cycle at {start:.4g} s")
            offsets[n, k] = (inside[0] - start) / (stop - start) * cycle
    return offsets, cycle


def spacing_errors(offsets, cycle):
    """Error of each adjacent spacing, phase k to k+1 and phase 15 to the next phase 0, from the mean offsets."""
    mean = np.mean(offsets, axis=0)
    spacing = np.diff(np.append(mean, cycle))
    return spacing - cycle / 16


def offset_errors(offsets, cycle):
    """Error of each phase's mean offset from k/16 of the period, with the common shift of all sixteen removed.

    This is the accumulated error that an averaging ring spreads over its neighbours, where the adjacent
    spacing error is the local one.
    """
    mean = np.mean(offsets, axis=0)
    errors = mean - np.arange(16) * cycle / 16
    return errors - np.mean(errors)


def spacing_scatter(offsets):
    """Largest standard deviation over the cycles of one adjacent spacing within the cycle.

    No noise source is in the run, so this is the simulator's own cycle-to-cycle error and any drift left
    from settling.
    """
    spacing = np.diff(offsets, axis=1)
    return float(np.max(np.std(spacing, axis=0)))


def buffer_delays(ring, buffered, cycle):
    """Mean delay of each buffer, from its ring phase's edge to its own next rising edge."""
    delays = []
    for k, (inputs, outputs) in enumerate(zip(ring, buffered)):
        inputs = np.asarray(inputs, dtype=float)
        outputs = np.asarray(outputs, dtype=float)
        outputs = outputs[outputs > inputs[0]] if len(inputs) else outputs[:0]
        if len(outputs) == 0:
            raise WaveformError(f"buffer {k} has no output edge after its input")
        before = inputs[np.searchsorted(inputs, outputs) - 1]
        delay = outputs - before
        if np.any(delay > cycle / 2):
            raise WaveformError(f"buffer {k} has an output edge more than half a period after its input")
        delays.append(float(np.mean(delay)))
    return delays


def duty_cycles(rising, falling, least_cycles=LEAST_CYCLES):
    """Mean duty cycle of each phase over its whole cycles, in percent."""
    duties = []
    for k, (rises, falls) in enumerate(zip(rising, falling)):
        rises = np.asarray(rises, dtype=float)
        falls = np.asarray(falls, dtype=float)
        if len(rises) < least_cycles + 1:
            raise WaveformError(f"phase {k} has {len(rises)} rising edges, {least_cycles + 1} needed")
        high = []
        for start, stop in zip(rises[:-1], rises[1:]):
            inside = falls[(falls > start) & (falls < stop)]
            if len(inside) != 1:
                raise WaveformError(f"phase {k} falls {len(inside)} times in its cycle at {start:.4g} s")
            high.append((inside[0] - start) / (stop - start))
        duties.append(100 * float(np.mean(high)))
    return duties


def worst_duty(duties):
    """The duty cycle farthest from 50 %, and its phase."""
    index = int(np.argmax(np.abs(np.asarray(duties) - 50)))
    return duties[index], index


def measure(path, vdd):
    """Spacing and duty figures of one run's waveform file."""
    table = read_table(path, RING + PHASES)
    figures = {}

    # buffered phases, rising edges at half the supply
    offsets, cycle = phase_offsets(buffer_edges(table, vdd / 2))
    errors = spacing_errors(offsets, cycle)
    figures["spacing_error_ps"] = 1e12 * float(np.max(np.abs(errors)))
    figures["spacing_worst_phase"] = int(np.argmax(np.abs(errors)))
    figures["spacing_scatter_ps"] = 1e12 * spacing_scatter(offsets)
    figures["offset_error_ps"] = 1e12 * float(np.max(np.abs(offset_errors(offsets, cycle))))
    figures["phases_cycles"] = len(offsets)
    figures["phases_period_ps"] = 1e12 * cycle

    # ring nodes, differential crossings
    ring_offsets, ring_cycle = phase_offsets(ring_edges(table))
    ring_errors = spacing_errors(ring_offsets, ring_cycle)
    figures["ring_spacing_error_ps"] = 1e12 * float(np.max(np.abs(ring_errors)))
    figures["ring_spacing_scatter_ps"] = 1e12 * spacing_scatter(ring_offsets)
    figures["ring_offset_error_ps"] = 1e12 * float(np.max(np.abs(offset_errors(ring_offsets, ring_cycle))))

    # buffers' own delay, ring phase k to buffered phase k
    delays = np.array(buffer_delays(ring_edges(table), buffer_edges(table, vdd / 2), cycle))
    figures["buffer_delay_ps"] = 1e12 * float(np.mean(delays))
    figures["buffer_delay_sigma_ps"] = 1e12 * float(np.std(delays, ddof=1))
    figures["buffer_delay_spread_ps"] = 1e12 * float(np.max(delays) - np.min(delays))

    # duty cycle of the buffered phases, the worst as the duty itself
    duties = duty_cycles(buffer_edges(table, vdd / 2, "rise"), buffer_edges(table, vdd / 2, "fall"))
    figures["duty_worst_pct"], figures["duty_worst_phase"] = worst_duty(duties)
    return figures


def read_figures(path):
    """The "name = number" lines of a log."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error.strerror}") from None
    figures = {}
    for line in lines:
        name, equals, value = line.partition(" = ")
        if not equals:
            continue
        try:
            figures[name.strip()] = float(value)
        except ValueError:
            raise WaveformError(f"{path}: {line!r} is not a number") from None
    return figures


SUMMARY = ["spacing_error_ps", "ring_spacing_error_ps", "offset_error_ps", "ring_offset_error_ps",
           "buffer_delay_sigma_ps", "duty_worst_pct"]


def summarise(folder, least_samples=2):
    """Mean, sigma and worst of each bench's figures over the mismatch samples under a signoff spec folder.

    The buffers' delay sigma is pooled as the rms of each sample's sigma over its sixteen buffers, and the
    worst duty cycle is the one farthest from 50 %. A run with no mismatch, where there is one, is given as
    the floor.
    """
    folder = Path(folder)
    benches = sorted(path for path in folder.iterdir() if path.is_dir()) if folder.is_dir() else []
    if not benches:
        raise WaveformError(f"{folder} holds no bench runs")
    summary = {}
    for bench in benches:
        runs = [read_figures(path / "post.log") for path in sorted(bench.glob("*_sample_*"))]
        if len(runs) < least_samples:
            raise WaveformError(f"{bench.name}: {len(runs)} samples, {least_samples} needed")
        result = {"samples": len(runs)}
        for name in SUMMARY:
            values = np.array([run[name] if name in run else np.nan for run in runs])
            if np.any(np.isnan(values)):
                raise WaveformError(f"{bench.name}: a sample printed no {name}")
            if name == "buffer_delay_sigma_ps":
                result[name] = {"pooled": float(np.sqrt(np.mean(values**2)))}
            elif name == "duty_worst_pct":
                result[name] = {"mean": float(np.mean(values)), "worst": worst_duty(list(values))[0]}
            else:
                result[name] = {"mean": float(np.mean(values)), "sigma": float(np.std(values, ddof=1)),
                                "worst": float(np.max(values))}
        nominal = [path for path in bench.iterdir() if path.is_dir() and "_sample_" not in path.name]
        if nominal:
            floor = read_figures(nominal[0] / "post.log")
            result["floor"] = {name: floor[name] for name in ("spacing_error_ps", "ring_spacing_error_ps")}
        summary[bench.name] = result
    return summary


def print_summary(summary):
    for bench, result in summary.items():
        print(f"{bench}: {result['samples']} samples")
        for name in SUMMARY:
            words = ", ".join(f"{key} {value:.3g}" for key, value in result[name].items())
            print(f"  {name}: {words}")
        if "floor" in result:
            words = ", ".join(f"{key} {value:.3g}" for key, value in result["floor"].items())
            print(f"  no mismatch: {words}")


def main():
    if sys.argv[1:2] == ["summary"]:
        if len(sys.argv) != 3:
            sys.exit("usage: python -m lowrail.phases summary SPEC_FOLDER")
        try:
            print_summary(summarise(sys.argv[2]))
        except WaveformError as error:
            sys.exit(f"phases: {error}")
        return

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        sys.exit("phases: SIGNOFF_VDD is not set")
    try:
        figures = measure(folder / RUN, vdd)
    except WaveformError as error:
        sys.exit(f"phases: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
