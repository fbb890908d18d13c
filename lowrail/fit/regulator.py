"""Regulator fit"""

import math

import numpy as np

from lowrail.fit.deck import EXPECTED_PERIOD, READ_PERIODS, SKIP, FitError, forced, pwl, say, vco_body
from lowrail.fit.measures import edge_delays, line_fit, period_means
from lowrail.netlist import ring_start
from lowrail.waveform import WaveformError, crossings, window

# The regulator settles with a slow tail after the run starts (about 0.4 mV over 150 ns at typical and 1 mV over
# 120 ns at ss_125C_1v71) and after the step (0.3 mV over 100 ns), which the loop's lock point feels: 1 mV of vreg
# is 0.15 to 0.2 % of frequency. The holds before the first step, after the small step and after the large one are
# long where the static line must hold to 0.1 mV (the loop bench's comparison), and shorter for the model bench,
# whose lock and assertions do not need it. The comparison's first hold is about as long as the loop bench's core
# runs before its pump starts, because a 120 ns hold read vreg 0.6 mV low at ss_125C_1v71.
# The bandwidth comes from a small step first, since the loop moves vreg by a few mV: at ss_125C_1v71 a 10 mV step
# read 20.2 MHz and a 5 mV step 20.3 MHz, where the 40 mV step read 16.4 MHz.
STATIC_HOLDS = (400e-9, 40e-9, 60e-9)
SHORT_HOLDS = (60e-9, 40e-9, 40e-9)
SMALL_STEP = 0.01
STEP_AT = 1.05
STEP_SIZE = 0.04


def step_bandwidth(middles, means, step_time, before, after):
    """-3 dB frequency of a first-order response from the 63 % point of a step, given period-averaged readings."""
    if after == before:
        raise FitError("the step did not move vreg")
    share = (means - before) / (after - before)
    later = middles > step_time
    times, shares = middles[later], share[later]
    above = np.nonzero(shares >= 1 - math.exp(-1))[0]
    if len(above) == 0:
        raise FitError("vreg never reached 63 % of its step")
    index = above[0]
    if index == 0:
        crossing = times[0]
    else:
        crossing = np.interp(1 - math.exp(-1), [shares[index - 1], shares[index]], [times[index - 1], times[index]])
    tau = crossing - step_time
    if tau <= 0:
        raise FitError("vreg moved before the step")
    return 1 / (2 * math.pi * tau)


def fit_regulator(runner, level=STEP_AT, holds=STATIC_HOLDS):
    """Regulator gain, offset and small-step bandwidth with the ring in band 01 as its load, and the buffer delay.

    vctrl holds at level, steps up by SMALL_STEP for the bandwidth, and then up to level + STEP_SIZE for the gain,
    since the regulator sources current quickly but cannot sink it. holds are the three hold times.
    """
    vdd = runner.vdd
    small = holds[0]
    large = small + holds[1]
    stop = large + holds[2]
    points = [(0, level), (small, level), (small + 0.1e-9, level + SMALL_STEP), (large, level + SMALL_STEP),
              (large + 0.1e-9, level + STEP_SIZE), (stop, level + STEP_SIZE)]
    body = vco_body(runner, "01", forced(pwl(points))) + f"""vreg_en reg_en 0 {vdd}
.ic v(xvco.vreg)={level} {ring_start("xvco", level)}
"""
    saved = ["v(xvco.vreg)", "v(ph0)", "v(xvco.ring0)"]
    table = runner.table("regulator", body, stop, EXPECTED_PERIOD / 50, saved)
    time, vreg = table["time"], table["v(xvco.vreg)"]
    edges = window(crossings(time, table["v(ph0)"], vdd / 2), SKIP, stop)

    # steady vreg at each level, averaged over ring periods to remove the ring's ripple
    middles, means = period_means(time, vreg, edges)
    settled = READ_PERIODS * EXPECTED_PERIOD
    readings = [means[(middles > end - settled) & (middles < end)] for end in (small, large, stop)]
    if any(len(reading) < 3 for reading in readings):
        raise WaveformError("too few ring periods to read vreg at each level")
    before, nudged, after = (float(np.mean(reading)) for reading in readings)
    say(f"  vreg {before:.4f} V at vctrl {level:.4f} V, {nudged:.4f} V at {level + SMALL_STEP:.4f} V and "
        f"{after:.4f} V at {level + STEP_SIZE:.4f} V")
    gain, offset = line_fit([level, level + STEP_SIZE], [before, after])
    bandwidth = step_bandwidth(middles, means, small, before, nudged)

    # buffer delay before the steps, ring node at half of vreg
    delay = edge_delays(time, table["v(xvco.ring0)"], table["v(ph0)"], before / 2, vdd / 2, small - settled, small)
    return {"reg_gain": gain, "reg_offset": offset, "reg_bandwidth": bandwidth, "buffer_delay": delay}
