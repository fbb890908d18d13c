"""Ring start-up measurements"""

import os
import sys
from pathlib import Path

import numpy as np

from lowrail.waveform import WaveformError, crossings, read_table

PHASES = [f"v(ph{k})" for k in range(16)]
FB = "v(fb)"
ENABLE = "v(reg_en)"
SUPPLY = "i(vsupply)"
RING = [f"v(xvco.ring{k})" for k in range(16)]
REGULATED = "v(xvco.vreg)"
RUNS = {"main": "startup_main.txt", "nokick": "startup_nokick.txt", "latched": "startup_latched.txt"}

# a run must show this many good ring cycles after its start
LEAST_CYCLES = 16
# supply current is averaged over this window before its peak is taken
AVERAGE_WINDOW = 10e-9
# a ring that leaves the latched state must stay out of it this long before the run ends
LEAST_OUT = 10e-9


def good_cycle(start, stop, rising, falling):
    """True if the sixteen phases run once, in order and complementary, between two ph0 rising edges."""
    cycle = stop - start
    times = [start]
    for k in range(1, 16):
        inside = rising[k][(rising[k] >= start) & (rising[k] < stop)]
        if len(inside) != 1:
            return False
        times.append(inside[0])
    if np.any(np.diff(times) <= 0):
        return False

    # ph k+8 falls within an eighth of a cycle of each rise of ph k
    for k in range(16):
        opposite = falling[(k + 8) % 16]
        if len(opposite) == 0 or np.min(np.abs(opposite - times[k])) > cycle / 8:
            return False
    return True


def sixteen_phase_start(time, phases, level, least_cycles=LEAST_CYCLES):
    """Time of the ph0 rising edge from which every cycle to the end of the run is a good one.

    Returns None when the run never settles into the sixteen-phase mode, or ends with fewer than least_cycles
    good cycles.
    """
    if len(phases) != 16:
        raise WaveformError(f"{len(phases)} phases given, 16 needed")
    rising = [crossings(time, value, level, "rise") for value in phases]
    falling = [crossings(time, value, level, "fall") for value in phases]
    edges = rising[0]

    # walk back from the last whole cycle while every cycle is good
    first = None
    for index in range(len(edges) - 2, -1, -1):
        if not good_cycle(edges[index], edges[index + 1], rising, falling):
            break
        first = index
    if first is None or len(edges) - 1 - first < least_cycles:
        return None
    return float(edges[first])


def divide_ratio(ph0_rising, fb_rising, start):
    """ph0 rising edges in each whole fb period after start; at least two fb periods are needed."""
    fb_rising = np.asarray(fb_rising, dtype=float)
    fb_rising = fb_rising[fb_rising > start]
    if len(fb_rising) < 3:
        raise WaveformError(f"fb shows {max(len(fb_rising) - 1, 0)} whole periods after the start, 2 needed")
    ph0_rising = np.asarray(ph0_rising, dtype=float)
    return [int(np.count_nonzero((ph0_rising >= begin) & (ph0_rising < end)))
            for begin, end in zip(fb_rising[:-1], fb_rising[1:])]


def moving_average(time, value, width):
    """Mean of value over the preceding width, at every sample from width on."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time[-1] - time[0] < width:
        raise WaveformError("the run is shorter than the averaging window")
    area = np.concatenate(([0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)))
    later = time >= time[0] + width
    back = np.interp(time[later] - width, time, area)
    return time[later], (area[later] - back) / width


def supply_current(time, current, since, running_from, running_to):
    """Peak of the averaged supply current after since, and the mean over the running window.

    The source's current reads negative while it feeds the circuit, so both figures are turned positive.
    """
    supply = -np.asarray(current, dtype=float)
    if running_to > time[-1] or running_from < since or running_to <= running_from:
        raise WaveformError("the running window lies outside the run")
    centre, average = moving_average(time, supply, AVERAGE_WINDOW)
    after = centre >= since + AVERAGE_WINDOW
    if not np.any(after):
        raise WaveformError("no supply current after the enable")
    inside = (time >= running_from) & (time <= running_to)
    running = np.trapezoid(supply[inside], time[inside]) / (time[inside][-1] - time[inside][0])
    if running <= 0:
        raise WaveformError("the supply delivers no current; check the source's sign")
    return float(np.max(average[after])), float(running)


def measure_run(path, vdd):
    """Figures of one start-up run: enable time, start time (or None), divider ratios and supply current."""
    table = read_table(path, PHASES + [FB, ENABLE, SUPPLY])
    time = table["time"]
    level = vdd / 2
    enables = crossings(time, table[ENABLE], level, "rise")
    if len(enables) != 1:
        raise WaveformError(f"{path}: reg_en rises {len(enables)} times, once expected")
    enable = float(enables[0])

    figures = {"enable": enable, "start": None}
    start = sixteen_phase_start(time, [table[name] for name in PHASES], level)
    if start is None:
        return figures
    ph0 = crossings(time, table[PHASES[0]], level, "rise")
    fb = crossings(time, table[FB], level, "rise")
    ratios = divide_ratio(ph0, fb, start)
    if any(ratio != 8 for ratio in ratios):
        raise WaveformError(f"{path}: fb periods hold {ratios} ph0 cycles after the start, 8 expected")

    # running current over the last two whole fb periods
    fb = fb[fb > start]
    peak, running = supply_current(time, table[SUPPLY], enable, fb[-3], fb[-1])
    figures.update(start=start, peak=peak, running=running, frequency=1 / np.mean(np.diff(ph0[-9:])))
    return figures


def latch_leave(time, nodes, vreg):
    """Time from which the ring stays out of the latched state to the end of the run, or None if it ends latched.

    The ring is out of that state while some pair of nodes k and k+8 differs by half of vreg or more. The run
    must start in the latched state, and a leave must come at least LEAST_OUT before its end.
    """
    if len(nodes) != 16:
        raise WaveformError(f"{len(nodes)} ring nodes given, 16 needed")
    time = np.asarray(time, dtype=float)
    vreg = np.asarray(vreg, dtype=float)
    nodes = np.asarray(nodes, dtype=float)
    if np.any(vreg <= 0):
        raise WaveformError("vreg is not above 0 V throughout the run")

    # compare the largest split of a pair with half of vreg
    split = np.max(np.abs(nodes[:8] - nodes[8:]), axis=0) - vreg / 2
    if split[0] >= 0:
        raise WaveformError("the run does not start in the latched state")
    if split[-1] < 0:
        return None

    # find the last exit from the latched state
    last = np.nonzero(split < 0)[0][-1]
    share = -split[last] / (split[last + 1] - split[last])
    leave = time[last] + share * (time[last + 1] - time[last])
    if time[-1] - leave < LEAST_OUT:
        raise WaveformError(f"the ring leaves the latched state {(time[-1] - leave) * 1e9:.3g} ns before the end "
                            f"of the run, too late to tell")
    return float(leave)


def measure_latched(path, vdd):
    """Leave time of the latched run (None if it stays latched) and whether it then runs in sixteen phases."""
    table = read_table(path, RING + [REGULATED] + PHASES)
    time = table["time"]
    leave = latch_leave(time, [table[name] for name in RING], table[REGULATED])
    start = sixteen_phase_start(time, [table[name] for name in PHASES], vdd / 2)
    return {"leave": leave, "sixteen_phase": start is not None}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        sys.exit("startup: SIGNOFF_VDD is not set")

    try:
        # product as built: its start is the row
        main_run = measure_run(folder / RUNS["main"], vdd)
        if main_run["start"] is None:
            sys.exit("startup: the ring never ran in its sixteen-phase mode")
        start_ns = (main_run["start"] - main_run["enable"]) * 1e9
        print(f"start_time_ns = {start_ns:.4g}")
        print(f"peak_supply_ma = {main_run['peak'] * 1e3:.4g}")
        print(f"running_supply_ma = {main_run['running'] * 1e3:.4g}")
        print(f"peak_to_running = {main_run['peak'] / main_run['running']:.4g}")
        print(f"running_mhz = {main_run['frequency'] / 1e6:.4g}")

        # control run without the kick: a start is printed when there is one
        run = measure_run(folder / RUNS["nokick"], vdd)
        started = run["start"] is not None
        print(f"nokick_started = {int(started)}")
        if started:
            print(f"nokick_start_time_ns = {(run['start'] - run['enable']) * 1e9:.4g}")

        # control run from the latched state, timed from the start of the run
        run = measure_latched(folder / RUNS["latched"], vdd)
        print(f"control_left_latch = {int(run['leave'] is not None)}")
        if run["leave"] is not None:
            print(f"control_leave_ns = {run['leave'] * 1e9:.4g}")
        print(f"control_sixteen_phase = {int(run['sixteen_phase'])}")
    except WaveformError as error:
        sys.exit(f"startup: {error}")


if __name__ == "__main__":
    main()
