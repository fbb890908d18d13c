"""Start-up fit"""

import numpy as np

from lowrail.fit.deck import EXPECTED_PERIOD, LOWEST, MIN_EDGES, READ_PERIODS, pwl, vco_body
from lowrail.fit.measures import period_means, settling_time
from lowrail.netlist import ring_start
from lowrail.waveform import WaveformError, crossings, period, read_table, window

PRESET_TIME = 5e-9
START_STEP = 200e-12
MIN_SUPPLY = 0.05
START_LIMIT = 2e-6
START_LEVEL = 0.5
NEAR_SHARE = 0.98
START_SETTLE = 160e-9
START_PERIODS = 16
SETTLED_SHARE = 0.10
PERIOD_TOLERANCE = 0.05
QUARTER_TOLERANCE = 0.05


def swing_edges(time, node, supply):
    """Rising crossings of half the supply by a node that swings from below 30 % to above 70 % of a supply."""
    share = np.asarray(node, dtype=float) / np.maximum(np.asarray(supply, dtype=float), MIN_SUPPLY)
    low = share < 0.3
    edges, armed = [], False
    for index in range(1, len(share)):
        if low[index]:
            armed = True
        elif armed and share[index] > 0.7 and supply[index] > MIN_SUPPLY:
            middle = crossings(time[:index + 1], share[:index + 1], 0.5)
            edges.append(middle[-1])
            armed = False
    return np.array(edges)


def running_start(ph0_edges, ph4_edges, start):
    """Time from start to the first ph0 edge after which the ring runs in its sixteen-phase mode.

    Every later period lies within PERIOD_TOLERANCE of the final period, and ph4 follows ph0 by a quarter period.
    """
    edges = ph0_edges[ph0_edges > start]
    if len(edges) < 2 * MIN_EDGES:
        raise WaveformError(f"{len(edges)} ph0 edges after the start, too few for a running ring")
    final = period(edges[-MIN_EDGES:])
    good = []
    for left, right in zip(edges[:-1], edges[1:]):
        following = ph4_edges[(ph4_edges > left) & (ph4_edges <= right)]
        quarter = len(following) == 1 and abs((following[0] - left) / final - 0.25) < QUARTER_TOLERANCE
        good.append(abs((right - left) / final - 1) < PERIOD_TOLERANCE and quarter)
    good = np.array(good)
    if not good[-1]:
        raise WaveformError("the ring is not in its sixteen-phase mode at the end of the run")
    bad = np.nonzero(~good)[0]
    first = 0 if len(bad) == 0 else bad[-1] + 1
    return float(edges[first] - start), final


def fit_start(runner):
    """reg_en rising with vreg and every ring node at 0 V and vctrl held by the preset filter: vreg rise, ring start
    and the lowest vreg at which the ring ran."""
    vdd = runner.vdd
    drive = f"""
* filter at its preset, then reg_en
vpreset preset 0 {vdd}
xfilter vctrl preset vdd 0 loop_filter
cwire vctrl 0 20f
"""
    body = vco_body(runner, "01", drive) + f"""vreg_en reg_en 0 {pwl([(0, 0), (PRESET_TIME, 0), (PRESET_TIME + 0.1e-9, vdd)])}
.ic v(xvco.vreg)=0 {ring_start("xvco", 0)}
"""
    saved = ["v(xvco.vreg)", "v(ph0)", "v(ph4)", "v(reg_en)", "v(xvco.ring0)", "v(vctrl)"]
    path = runner.folder / "fit_start.txt"
    path.unlink(missing_ok=True)
    # Run until vreg passes START_LEVEL, then until it is within 2 % of vctrl or START_SETTLE has passed, then
    # START_PERIODS expected periods more. vreg comes within 2 % of its final level 110 to 150 ns after 0.5 V at the
    # three corners, but at ff_n40C_1v89 it settles 2 % below vctrl and met the first test only after 430 ns of
    # running ring. A regulator that never starts runs to START_LIMIT and fails below.
    control = f"""stop when v(xvco.vreg) > {START_LEVEL}
tran 5p {START_LIMIT:.6g} 0 {START_STEP:.6g}
let v_near = {NEAR_SHARE} * v(vctrl)[length(time) - 1]
set v_near = "$&v_near"
let settle_end = time[length(time) - 1] + {START_SETTLE:.6g}
delete all
stop when v(xvco.vreg) > $v_near
stop when time > $&settle_end
resume
let tail_end = time[length(time) - 1] + {START_PERIODS * EXPECTED_PERIOD:.6g}
delete all
stop when time > $&tail_end
resume
set wr_singlescale
set wr_vecnames
wrdata {path} {" ".join(saved)}"""
    runner.run("start", body + f".save {' '.join(saved)}\n", control)
    table = read_table(path, saved)
    time, vreg = table["time"], table["v(xvco.vreg)"]
    stop = time[-1]
    if stop > START_LIMIT - EXPECTED_PERIOD:
        raise WaveformError(f"vreg never reached {START_LEVEL} V")
    enable = crossings(time, table["v(reg_en)"], vdd / 2)
    if len(enable) != 1:
        raise WaveformError("reg_en did not rise once")
    final = float(np.mean(vreg[time > stop - READ_PERIODS * EXPECTED_PERIOD]))
    rise = settling_time(time, vreg, enable[0], final, SETTLED_SHARE)
    start, _ = running_start(crossings(time, table["v(ph0)"], vdd / 2), crossings(time, table["v(ph4)"], vdd / 2),
                             enable[0])

    # lowest vreg over a ring period once the oscillation is sustained
    ring_edges = window(swing_edges(time, table["v(xvco.ring0)"], vreg), enable[0], stop)
    return {"reg_rise": rise, "ring_start": start, LOWEST: sustained_vreg(time, vreg, ring_edges)}


def sustained_vreg(time, vreg, edges):
    """Mean vreg over the first period of a run of edges that is no longer than twice the period after it."""
    if len(edges) < 3:
        raise WaveformError(f"{len(edges)} ring edges are too few to judge a sustained oscillation")
    periods = np.diff(edges)
    for index in range(len(periods) - 1):
        if periods[index] <= 2 * periods[index + 1]:
            _, means = period_means(time, vreg, edges[index:index + 2])
            return float(means[0])
    raise WaveformError("the ring never settled into a sustained oscillation")
