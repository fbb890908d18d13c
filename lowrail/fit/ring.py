"""Ring tuning fit"""

import numpy as np

from lowrail.fit.deck import LOWEST, MIN_EDGES, SKIP, FitError, forced, pwl, say, vco_body
from lowrail.fit.file import VREG_POINTS
from lowrail.fit.measures import period_means
from lowrail.netlist import ring_start
from lowrail.waveform import WaveformError, crossings, window

# vctrl ramps up across the window and a little past its ends. LAG_MARGIN lets vreg reach the top point, since it
# lags vctrl on the ramp by about 25 mV at typical and 75 mV at ss_125C_1v71.
RAMP_MARGIN = 0.02
LAG_MARGIN = 0.12
RAMP_RATE = 7e6
LEAD = 20e-9
LOCAL_SPAN = 0.06
REACH = 0.02
# The tuning ramps take the 20 ps step limit of the loop bench's measured cycles. At 50 ps the ring ran 0.4 to 0.6 %
# slower, which puts the model several mV of vctrl away from the transistors' lock point.
RING_STEP = 20e-12


def local_tuning(vreg, frequency, points):
    """Frequency at each vreg point from a straight line through the readings within LOCAL_SPAN of it."""
    vreg = np.asarray(vreg, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if len(vreg) != len(frequency):
        raise FitError("readings of vreg and frequency do not pair up")
    table = []
    for point in points:
        near = np.abs(vreg - point) <= LOCAL_SPAN
        if np.count_nonzero(near) < 3 or vreg[near].min() > point + REACH or vreg[near].max() < point - REACH:
            raise FitError(f"too few readings around vreg {point:.3f} V")
        slope, offset = np.polyfit(vreg[near], frequency[near], 1)
        table.append(float(slope * point + offset))
    if np.any(np.diff(table) <= 0):
        raise FitError("the ring does not tune upwards with vreg")
    return table


def fit_ring(runner, band, step=RING_STEP):
    """Tuning of one band through the regulator, from every ph0 period of a run that ramps vctrl up the window.

    vreg is read over each period, so its lag behind vctrl does not enter the tuning. The run starts with vreg at the
    bottom of the window, because the regulator cannot pull vreg down and an overshoot decays only through the ring.
    """
    vdd = runner.vdd
    top = VREG_POINTS[-1] + RAMP_MARGIN + LAG_MARGIN
    bottom = VREG_POINTS[0] - RAMP_MARGIN
    points = [(0, bottom), (LEAD, bottom), (LEAD + (top - bottom) / RAMP_RATE, top)]
    stop = points[-1][0]
    body = vco_body(runner, band, forced(pwl(points))) + f"""vreg_en reg_en 0 {vdd}
.ic v(xvco.vreg)={bottom} {ring_start("xvco", bottom)}
"""
    saved = ["v(xvco.vreg)", "v(ph0)"]
    table = runner.table(f"ring_{band}", body, stop, step, saved)
    time, vreg = table["time"], table["v(xvco.vreg)"]
    edges = window(crossings(time, table["v(ph0)"], vdd / 2), SKIP, stop)
    if len(edges) < MIN_EDGES:
        raise WaveformError(f"{len(edges)} ph0 edges in band {band}")

    # one reading for every ph0 period
    _, means = period_means(time, vreg, edges)
    table_hz = local_tuning(means, 1 / np.diff(edges), VREG_POINTS)
    for volts, frequency in zip(VREG_POINTS, table_hz):
        say(f"  band {band} vreg {volts:.3f} V: {frequency / 1e6:.2f} MHz")
    results = {f"ring_{band}_{k}": frequency for k, frequency in enumerate(table_hz)}
    results.update({f"ring_vreg_{k}": volts for k, volts in enumerate(VREG_POINTS)})
    results[LOWEST] = float(np.min(means))
    return results
