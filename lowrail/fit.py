"""Block fits for the real-number model"""

import argparse
import math
import re
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from lowrail import ngspice
from lowrail.netlist import LEVELS, PHASE_LOADS, PHASES, NetlistError, kit_cell_text, ring_start, subcircuits
from lowrail.waveform import WaveformError, crossings, period, read_table, window

BENCH_KIT_CELLS = ["sky130_fd_sc_hd__clkbuf_2", "sky130_fd_sc_hd__inv_2"]

# detector inputs, named once so that a move of the fb retiming is one line here
DETECTOR_REF = "xpfd.ref_retimed"
DETECTOR_FB = "fb_retimed"

# wire estimates on the detector, pump and divider nets, as in the core
CORE_WIRES = """cwire_up up 0 4f
cwire_upb upb 0 4f
cwire_dn dn 0 4f
cwire_dnb dnb 0 4f
cwire_fb_retimed fb_retimed 0 6f
cwire_fb fb 0 20f
cclk_out clk_out 0 20f
cdiv2 clk_div2 0 20f"""

REF_PERIOD = 20e-9
TAP_PERIOD = 2.5e-9
EDGE = 150e-12
SOURCE_OHMS = 50
OPTIONS = "method=trap reltol=2e-3"

BANDS = ["00", "01", "11"]
RING_FREQUENCY = re.compile(r"ring_(00|01|11)_\d")
ICP_CODES = ["00", "01", "10", "11"]
PUMP_VOLTS = [0.80, 1.05, 1.30]
TRIM_CODES = [f"{code:03b}" for code in range(8)]
VREG_POINTS = [0.80, 0.925, 1.05, 1.175, 1.30]

# tuning ramps and regulator step
# vctrl ramps up across the window and a little past its ends. LAG_MARGIN lets vreg reach the top point, since it
# lags vctrl on the ramp by about 25 mV at typical and 75 mV at ss_125C_1v71.
RAMP_MARGIN = 0.02
LAG_MARGIN = 0.12
RAMP_RATE = 7e6
LEAD = 20e-9
SKIP = 6e-9
LOCAL_SPAN = 0.06
REACH = 0.02
EXPECTED_PERIOD = 2.5e-9
READ_PERIODS = 6
MIN_EDGES = 8
# The tuning ramps take the 20 ps step limit of the loop bench's measured cycles. At 50 ps the ring ran 0.4 to 0.6 %
# slower, which puts the model several mV of vctrl away from the transistors' lock point.
RING_STEP = 20e-12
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

# detector offset run
# After a cycle placed at zero, one reference cycle is placed at each of these phase errors (fb late), around the
# 21 to 29 ps at which the two-run form's settling run locks at the three corners. The first cycle is left out,
# because at ss_125C_1v71 it carried 0.13 fC more than the same lead later. vctrl is held at the window's middle.
OFFSET_ERRORS = [-20e-12, 0.0, 20e-12, 40e-12, 60e-12, 80e-12]
OFFSET_VCTRL = 1.05
OFFSET_ICP = "01"
# At ss_125C_1v71 a 20 ps step limit read the balance 0.4 ps from a 10 ps one, at half the cost.
OFFSET_STEP = 20e-12
FIRST_CYCLE = 10e-9

# start-up run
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

# filter response
FILTER_FREQUENCIES = (1e3, 100e6, 10)
FIT_PASSES = 6
PRESET_START = 0.80
PRESET_RUN = 600e-9

NAMES = (["tau_pfd", "tau_pfd_long", "pfd_offset", "t_guard", "ref_delay", "fb_delay"]
         + [f"icp_{side}_{code}_{volts:.2f}".replace(".", "v") for code in ICP_CODES for side in ("up", "dn")
            for volts in PUMP_VOLTS]
         + ["trim_step", "r1", "c1", "c2", "r_preset", "v_preset", "reg_gain", "reg_offset", "reg_bandwidth", "reg_rise"]
         + [f"ring_vreg_{k}" for k in range(len(VREG_POINTS))]
         + [f"ring_{band}_{k}" for band in BANDS for k in range(len(VREG_POINTS))]
         + ["ring_start", "ring_min_vreg", "buffer_delay", "div_ratio", "div2_ratio", "switch_delay"])

# plausible range of every figure, in SI units
RANGES = {
    "tau_pfd": (10e-12, 2e-9), "tau_pfd_long": (0.1e-9, 10e-9), "pfd_offset": (-150e-12, 150e-12),
    "t_guard": (10e-12, 20e-9),
    "ref_delay": (20e-12, 3e-9), "fb_delay": (20e-12, 3e-9),
    "icp": (5e-6, 150e-6), "trim_step": (0.02, 0.3),
    "r1": (500, 20e3), "c1": (10e-12, 1e-9), "c2": (0.2e-12, 50e-12),
    "r_preset": (20, 10e3), "v_preset": (0.5, 1.5),
    "reg_gain": (0.5, 1.5), "reg_offset": (-0.3, 0.3), "reg_bandwidth": (1e6, 2e9), "reg_rise": (1e-9, 3e-6),
    "ring_vreg": (0.79, 1.31), "ring": (30e6, 2e9),
    "ring_start": (1e-9, 3e-6), "ring_min_vreg": (0.1, 1.0), "buffer_delay": (5e-12, 2e-9),
    "div_ratio": (1, 64), "div2_ratio": (1, 64), "switch_delay": (10e-12, 5e-9),
}

# The model bench's oscillator decks load the tap with the Liberty pin capacitance of the divider (four flop clocks)
# and of the clock switch (four flop clocks and one nand2 input) in place of the two blocks, which take about a third of
# those decks' devices. The loop bench keeps the blocks, because its comparison runs them on transistors.
TAP_CAPACITORS = """cdivider_clock tap 0 7.2f
cswitch_pll tap 0 9.5f"""

LOWEST = "lowest_running_vreg"
# longest first, so that fits run side by side end close together
FITS = ["regulator", "start", "ring_00", "ring_01", "ring_11", "detector", "pump", "filter"]


class FitError(RuntimeError):
    """A run that failed, or a figure that is missing, garbled or out of range."""


def say(text):
    print(text, flush=True)


def range_of(name):
    if name in RANGES:
        return RANGES[name]
    for prefix in ("icp", "ring_vreg", "ring"):
        if name.startswith(prefix + "_"):
            return RANGES[prefix]
    raise FitError(f"{name} is not a fit name")


def checked(name, value):
    """The value as a float, or FitError when it is not a number in its plausible range."""
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise FitError(f"{name}: {value!r} is not a number") from None
    low, high = range_of(name)
    if not math.isfinite(value) or not low <= value <= high:
        raise FitError(f"{name} = {value:g} lies outside {low:g} to {high:g}")
    return value


# netlists

def write_kit_cells(folder, netlist_text):
    """Write the kit standard cells that the levels and the fit decks use and the netlist lacks."""
    try:
        text = kit_cell_text(BENCH_KIT_CELLS, subcircuits(netlist_text))
    except NetlistError as error:
        raise FitError(str(error)) from None
    path = Path(folder) / "fit_kit_cells.spice"
    path.write_text("* kit cells used by the fit decks\n" + text + "\n")
    return path


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def clock(name, node, vdd, delay, period_s, start_high=False):
    """A clock source with real edges behind a source resistance."""
    low, high = (vdd, 0) if start_high else (0, vdd)
    return (f"v{name} {name}_source 0 pulse({low} {high} {delay:.6g} {EDGE:.6g} {EDGE:.6g} "
            f"{period_s / 2 - EDGE:.6g} {period_s:.6g})\nr{name} {name}_source {node} {SOURCE_OHMS}")


# runs

class Runner:
    def __init__(self, folder, header, netlist, vdd, tap_blocks=True):
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.vdd = vdd
        self.tap_blocks = tap_blocks
        netlist_text = Path(netlist).read_text()
        kit = write_kit_cells(self.folder, netlist_text)
        self.preamble = "\n".join(f".include {Path(path).resolve()}" for path in [header, kit, netlist, *LEVELS])
        self.runs = 0
        self.cpu_seconds = 0.0
        self.lock = threading.Lock()

    def run(self, name, body, control):
        """Run one deck in the folder and return its log text; fits running side by side share the counts."""
        deck = self.folder / f"fit_{name}.sp"
        log = self.folder / f"fit_{name}.log"
        deck.write_text(f"""* lowrail-clock fit, {name}
{self.preamble}

vsupply vdd 0 {self.vdd}
{body}
.options {OPTIONS}

.control
set num_threads=1
{control}
quit 0
.endc
.end
""")
        say(f"  running fit deck {name}")
        code, cpu, text = ngspice.run(deck, log, self.folder)
        with self.lock:
            self.runs += 1
            self.cpu_seconds += cpu
        say(f"  fit deck {name} took {cpu / 60:.2f} CPU minutes")
        if problem := ngspice.failure(code, text):
            raise FitError(f"ngspice failed in {name}: {problem}")
        return text

    def table(self, name, body, stop, step, saved):
        """Run one transient deck and read back the saved vectors."""
        path = self.folder / f"fit_{name}.txt"
        path.unlink(missing_ok=True)
        control = f"""tran 5p {stop:.6g} 0 {step:.6g}
set wr_singlescale
set wr_vecnames
wrdata {path} {" ".join(saved)}"""
        self.run(name, f"{body}\n.save {' '.join(saved)}", control)
        return read_table(path, saved)


# measurements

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


def read_response(path):
    """(frequency, complex value) from an ngspice wrdata file of an AC run with one real and one imaginary column."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise FitError(f"cannot read {path}: {error.strerror}") from None
    if not lines or lines[0].split()[:1] != ["frequency"] or len(lines[0].split()) != 3:
        raise FitError(f"{path} has no frequency, real and imaginary header")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise FitError(f"{path} line {number}: not a number") from None
        if len(words) != 3:
            raise FitError(f"{path} line {number}: {len(words)} columns, expected 3")
    data = np.array(rows)
    if len(rows) < 3 or not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise FitError(f"{path} holds no usable response")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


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


def reset_delay(time, up, dn, level, start, stop):
    """Mean width of the later-rising of each up pulse and the dn pulse that overlaps it, which is the reset delay.

    A dn pulse with no up pulse over it (fb faster than the reference) is passed over.
    """
    ups = pulse_widths(time, up, level, start, stop)
    dns = pulse_widths(time, dn, level, start - REF_PERIOD, stop)
    if not ups:
        raise WaveformError(f"no up pulse between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    widths = []
    for up_rise, up_width in ups:
        overlapping = [(rise, width) for rise, width in dns if rise < up_rise + up_width and rise + width > up_rise]
        if len(overlapping) != 1:
            raise WaveformError(f"{len(overlapping)} dn pulses overlap the up pulse at {up_rise * 1e9:.3f} ns")
        dn_rise, dn_width = overlapping[0]
        widths.append(dn_width if dn_rise > up_rise else up_width)
    return float(np.mean(widths))


def balance_error(errors, charges):
    """Phase error at which the net charge is zero, by a line between the two readings that bracket it."""
    errors, charges = np.asarray(errors, dtype=float), np.asarray(charges, dtype=float)
    if len(errors) < 2 or len(errors) != len(charges):
        raise FitError("the charge balance needs two readings or more, each with an error and a charge")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges))):
        raise FitError("a charge or phase error is not finite")
    order = np.argsort(errors)
    errors, charges = errors[order], charges[order]
    if np.any(np.diff(charges) <= 0):
        raise FitError("the net charge does not rise with the phase error")
    if not charges[0] < 0 < charges[-1]:
        raise FitError(f"the net charge keeps one sign from {errors[0] * 1e12:.0f} to {errors[-1] * 1e12:.0f} ps")
    return float(np.interp(0.0, charges, errors))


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


def line_fit(x, y):
    """(gain, offset) of the least-squares line y = gain x + offset."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if len(x) < 2 or np.ptp(x) == 0:
        raise FitError("a line needs two distinct points")
    gain, offset = np.polyfit(x, y, 1)
    return float(gain), float(offset)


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


def filter_fit(frequency, admittance):
    """(r1, c1, c2) of R1 in series with C1, with C2 across, from the admittance at vctrl.

    Y (1 + s R1 C1) = s (C1 + C2) + s^2 R1 C1 C2 is linear in a = R1 C1, b = C1 + C2 and c = R1 C1 C2. Each pass
    weights the rows by the last pass's 1 / |1 + s a|, so that the fit minimises the error in Y itself.
    """
    omega = 2 * math.pi * np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if len(omega) < 3 or len(omega) != len(admittance) or not np.all(np.isfinite(admittance)):
        raise FitError("the filter response needs three finite points or more")
    s = 1j * omega
    columns = np.stack([-s * admittance, s, s * s], axis=1)
    weight = 1 / np.abs(admittance)
    for _ in range(FIT_PASSES):
        weighted = columns * weight[:, None]
        rows = np.concatenate([weighted.real, weighted.imag])
        target = np.concatenate([(admittance * weight).real, (admittance * weight).imag])
        norms = np.linalg.norm(rows, axis=0)
        solution, *_ = np.linalg.lstsq(rows / norms, target, rcond=None)
        a, b, c = solution / norms
        if a <= 0 or b <= 0 or c <= 0:
            raise FitError("the filter response does not fit R1, C1 and C2")
        weight = 1 / (np.abs(admittance) * np.abs(1 + s * a))
    c2 = c / a
    c1 = b - c2
    if c1 <= 0:
        raise FitError("the filter response gives no C1")
    return a / c1, c1, c2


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


# decks

def fit_detector(runner, offset_at=OFFSET_VCTRL, offset_icp=OFFSET_ICP):
    """Detector, pump, filter, divider and switch from a tap clock and a reference. The charge balance is found with
    vctrl held at offset_at and the pump at code offset_icp."""
    vdd, level = runner.vdd, runner.vdd / 2
    high = f"{vdd}"

    # Two reference cycles at the short reset and one at the long, then the divider is held in reset, fb stops and
    # the held up pulse trips the guard. The reference leads fb at the detector by about 0.4 ns. pump_en drops and
    # guard_clr pulses just before the guard is enabled, so that a dn pulse left over from a fast fb cannot trip it.
    long_on, guard_on, stop = 42.5e-9, 62.5e-9, 76e-9
    body = f"""
* tap from a 50 Ohm source through a kit buffer, loaded by the divider and switch
{clock("tap", "tap_pad", vdd, 0, TAP_PERIOD)}
xtap_buffer tap_pad 0 0 vdd vdd tap sky130_fd_sc_hd__clkbuf_2
ctap_wire tap 0 8f

* reference from a 50 Ohm source through a pad receiver, falling once before its first rise
vref ref_source 0 pwl(0 {high} 1n {high} {1e-9 + EDGE:.6g} 0 {12.4e-9 - EDGE / 2:.6g} 0 {12.4e-9 + EDGE / 2:.6g} {high}
+ {22.4e-9 - EDGE / 2:.6g} {high} {22.4e-9 + EDGE / 2:.6g} 0 {32.4e-9 - EDGE / 2:.6g} 0 r={12.4e-9 - EDGE / 2:.6g})
rref ref_source ref_pad {SOURCE_OHMS}
xreceiver ref_pad 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_2

* controls
vrst_n rst_n 0 {pwl([(0, 0), (2e-9, 0), (2.1e-9, vdd), (guard_on, vdd), (guard_on + 0.1e-9, 0)])}
vswitch_rst_n switch_rst_n 0 {pwl([(0, 0), (2e-9, 0), (2.1e-9, vdd)])}
vpump_en pump_en 0 {pwl([(0, 0), (3e-9, 0), (3.1e-9, vdd), (guard_on - 3e-9, vdd), (guard_on - 2.9e-9, 0),
                           (guard_on - 1e-9, 0), (guard_on - 0.9e-9, vdd)])}
vguard_clr guard_clr 0 {pwl([(0, vdd), (2e-9, vdd), (2.1e-9, 0), (guard_on - 2e-9, 0), (guard_on - 1.9e-9, vdd),
                             (guard_on - 1.5e-9, vdd), (guard_on - 1.4e-9, 0)])}
vguard_en guard_en 0 {pwl([(0, 0), (guard_on, 0), (guard_on + 0.1e-9, vdd)])}
vpfd_long pfd_long 0 {pwl([(0, 0), (long_on, 0), (long_on + 0.1e-9, vdd), (guard_on, vdd), (guard_on + 0.1e-9, 0)])}
vpreset preset 0 {high}
vicp1 icp1 0 0
vicp0 icp0 0 {high}
vtrim2 trim2 0 {high}
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vselect select 0 0
vref_lost ref_lost 0 0

* blocks as wired in the core, the filter held at its preset
xpfd ref fb_retimed pump_en pfd_long guard_en guard_clr up upb dn dnb guard vdd 0 pfd
xpump up upb dn dnb vctrl icp1 icp0 trim2 trim1 trim0 vdd 0 charge_pump
xfilter vctrl preset vdd 0 loop_filter
xdivider tap rst_n fb_retimed fb clk_div2 vdd 0 divider
xswitch tap ref select ref_lost switch_rst_n clk_out vdd 0 clock_switch
{CORE_WIRES}
.ic v(vctrl)=1.05 v(xfilter.vc1)=1.05
"""
    saved = ["v(tap)", "v(ref_source)", "v(ref)", f"v({DETECTOR_REF})", f"v({DETECTOR_FB})", "v(up)", "v(dn)",
             "v(guard)", "v(clk_out)", "v(clk_div2)"]
    table = runner.table("detector", body, stop, 20e-12, saved)
    time = table["time"]
    up, dn = table["v(up)"], table["v(dn)"]

    # reset delays, skipping the first cycle
    tau = reset_delay(time, up, dn, level, 25e-9, long_on)
    tau_long = reset_delay(time, up, dn, level, long_on + 5e-9, guard_on)

    # guard trip from the held up pulse
    held = pulse_widths(time, up, level, guard_on, stop)
    trips = window(crossings(time, table["v(guard)"], level), guard_on, stop)
    if len(held) != 1 or len(trips) != 1:
        raise WaveformError(f"{len(held)} held up pulses and {len(trips)} guard trips after the divider stops")
    t_guard = trips[0] - held[0][0]

    # path delays
    ref_delay = edge_delays(time, table["v(ref)"], table[f"v({DETECTOR_REF})"], level, level, 25e-9, guard_on)
    fb_delay = edge_delays(time, table["v(tap)"], table[f"v({DETECTOR_FB})"], level, level, 25e-9, guard_on)
    switch_delay = edge_delays(time, table["v(tap)"], table["v(clk_out)"], level, level, 25e-9, guard_on)

    # ratios
    tap_period = period(window(crossings(time, table["v(tap)"], level), 25e-9, guard_on))
    fb_period = period(window(crossings(time, table[f"v({DETECTOR_FB})"], level), 5e-9, guard_on))
    div2_period = period(window(crossings(time, table["v(clk_div2)"], level), 25e-9, guard_on))

    # charge balance on the same divider timing, from the reference source to the detector
    first_fb = window(crossings(time, table[f"v({DETECTOR_FB})"], level), 5e-9, guard_on)[0]
    ref_lag = edge_delays(time, table["v(ref_source)"], table[f"v({DETECTOR_REF})"], level, level, 25e-9, guard_on)
    offset = detector_offset(runner, first_fb, fb_period, ref_lag, offset_at, offset_icp)
    return {
        "tau_pfd": tau, "tau_pfd_long": tau_long, "pfd_offset": offset, "t_guard": t_guard, "ref_delay": ref_delay,
        "fb_delay": fb_delay,
        "div_ratio": fb_period / tap_period, "div2_ratio": div2_period / tap_period, "switch_delay": switch_delay,
    }


def detector_offset(runner, first_fb, fb_period, ref_lag, vctrl, icp):
    """Phase error, fb late, at which the detector and pump put no net charge on a held vctrl.

    The run shares the detector deck's tap, divider and reset, so fb reaches the detector at the same times, and
    each reference edge is placed ref_lag ahead of the detector input at its planned error.
    """
    vdd, level = runner.vdd, runner.vdd / 2
    planned = [0.0] + OFFSET_ERRORS
    first = first_fb + math.ceil((FIRST_CYCLE - first_fb) / fb_period) * fb_period
    fb_edges = first + fb_period * np.arange(len(planned))

    # reference falling once before its first rise, then one rise for each planned error
    points = [(0, vdd), (1e-9, vdd), (1e-9 + EDGE, 0)]
    for fb_edge, error in zip(fb_edges, planned):
        rise = fb_edge - error - ref_lag
        points += [(rise - EDGE / 2, 0), (rise + EDGE / 2, vdd), (rise + fb_period / 2 - EDGE / 2, vdd),
                   (rise + fb_period / 2 + EDGE / 2, 0)]
    stop = fb_edges[-1] + fb_period / 2
    body = f"""
* tap from a 50 Ohm source through a kit buffer, loaded by the divider and switch
{clock("tap", "tap_pad", vdd, 0, TAP_PERIOD)}
xtap_buffer tap_pad 0 0 vdd vdd tap sky130_fd_sc_hd__clkbuf_2
ctap_wire tap 0 8f

* reference from a 50 Ohm source through a pad receiver
vref ref_source 0 {pwl(points)}
rref ref_source ref_pad {SOURCE_OHMS}
xreceiver ref_pad 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_2

* controls
vrst_n rst_n 0 {pwl([(0, 0), (2e-9, 0), (2.1e-9, vdd)])}
vpump_en pump_en 0 {pwl([(0, 0), (3e-9, 0), (3.1e-9, vdd)])}
vguard_clr guard_clr 0 {pwl([(0, vdd), (2e-9, vdd), (2.1e-9, 0)])}
vguard_en guard_en 0 0
vpfd_long pfd_long 0 0
vicp1 icp1 0 {vdd if icp[0] == "1" else 0}
vicp0 icp0 0 {vdd if icp[1] == "1" else 0}
vtrim2 trim2 0 {vdd}
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vselect select 0 0
vref_lost ref_lost 0 0

* blocks as wired in the core, vctrl held by the bench so that its current is the pump's
xpfd ref fb_retimed pump_en pfd_long guard_en guard_clr up upb dn dnb guard vdd 0 pfd
xpump up upb dn dnb vctrl icp1 icp0 trim2 trim1 trim0 vdd 0 charge_pump
vhold vctrl 0 {vctrl:.6g}
xdivider tap rst_n fb_retimed fb clk_div2 vdd 0 divider
xswitch tap ref select ref_lost rst_n clk_out vdd 0 clock_switch
{CORE_WIRES}
"""
    saved = [f"v({DETECTOR_REF})", f"v({DETECTOR_FB})", "i(vhold)"]
    table = runner.table("detector_offset", body, stop, OFFSET_STEP, saved)
    time, current = table["time"], table["i(vhold)"]
    ref_edges = crossings(time, table[f"v({DETECTOR_REF})"], level)
    fb_found = crossings(time, table[f"v({DETECTOR_FB})"], level)

    # phase error and net charge of each placed cycle, the warm-up cycle left out
    errors, charges = [], []
    for fb_edge in fb_edges[1:]:
        near_ref = window(ref_edges, fb_edge - fb_period / 4, fb_edge + fb_period / 4)
        near_fb = window(fb_found, fb_edge - fb_period / 4, fb_edge + fb_period / 4)
        if len(near_ref) != 1 or len(near_fb) != 1:
            raise WaveformError(f"{len(near_ref)} reference and {len(near_fb)} fb edges at the detector near "
                                f"{fb_edge * 1e9:.2f} ns, one of each expected")
        inside = (time >= fb_edge - fb_period / 4) & (time <= fb_edge + 3 * fb_period / 4)
        errors.append(near_fb[0] - near_ref[0])
        charges.append(np.trapezoid(current[inside], time[inside]))
    say("  detector offset run: " + ", ".join(f"{error * 1e12:.1f} ps {charge * 1e15:+.2f} fC"
                                              for error, charge in zip(errors, charges)))
    return balance_error(errors, charges)


def pump_tag(side, code, volts):
    return f"icp_{side}_{code}_{volts:.2f}".replace(".", "v")


def fit_pump(runner):
    """Up and down currents at every icp code over the window, and the trim step, as operating points."""
    vdd = runner.vdd
    body = f"""
.param up_on=1 dn_on=0 icp1_set=0 icp0_set=1 trim2_set=1 trim1_set=0 trim0_set=0

* switch drive through kit inverters
vup_in up_in 0 {{{vdd}*(1-up_on)}}
vupb_in upb_in 0 {{{vdd}*up_on}}
vdn_in dn_in 0 {{{vdd}*(1-dn_on)}}
vdnb_in dnb_in 0 {{{vdd}*dn_on}}
vdriver vdriver 0 {vdd}
xdrive_up up_in 0 0 vdriver vdriver up sky130_fd_sc_hd__inv_2
xdrive_upb upb_in 0 0 vdriver vdriver upb sky130_fd_sc_hd__inv_2
xdrive_dn dn_in 0 0 vdriver vdriver dn sky130_fd_sc_hd__inv_2
xdrive_dnb dnb_in 0 0 vdriver vdriver dnb sky130_fd_sc_hd__inv_2

* settings
vicp1 icp1 0 {{{vdd}*icp1_set}}
vicp0 icp0 0 {{{vdd}*icp0_set}}
vtrim2 trim2 0 {{{vdd}*trim2_set}}
vtrim1 trim1 0 {{{vdd}*trim1_set}}
vtrim0 trim0 0 {{{vdd}*trim0_set}}

* vctrl held by the bench, so its current is the pump's
vctrl vctrl 0 1.05
xpump up upb dn dnb vctrl icp1 icp0 trim2 trim1 trim0 vdd 0 charge_pump
"""
    lines = []
    names = []

    # icp codes, each side, over the window
    for code in ICP_CODES:
        for side, up_on, dn_on in (("up", 1, 0), ("dn", 0, 1)):
            lines += [f"alterparam icp1_set={code[0]}", f"alterparam icp0_set={code[1]}",
                      f"alterparam up_on={up_on}", f"alterparam dn_on={dn_on}", "reset"]
            for volts in PUMP_VOLTS:
                tag = pump_tag(side, code, volts)
                names.append(tag)
                lines += [f"alter vctrl dc={volts}", "op", f"let {tag} = i(vctrl)", f"print {tag}"]

    # trim codes, up side at icp 01 and 1.05 V
    lines += ["alterparam icp1_set=0", "alterparam icp0_set=1", "alterparam up_on=1", "alterparam dn_on=0",
              "alter vctrl dc=1.05"]
    for code in TRIM_CODES:
        tag = f"trim_up_{code}"
        names.append(tag)
        lines += [f"alterparam trim2_set={code[0]}", f"alterparam trim1_set={code[1]}", f"alterparam trim0_set={code[2]}",
                  "reset", "alter vctrl dc=1.05", "op", f"let {tag} = i(vctrl)", f"print {tag}"]
    values = printed_values(runner.run("pump", body, "\n".join(lines)), names)
    return pump_figures(values)


def pump_figures(values):
    """Fit names from the signed pump currents: up must source into vctrl and dn sink from it."""
    results = {}
    for code in ICP_CODES:
        for volts in PUMP_VOLTS:
            up, dn = values[pump_tag("up", code, volts)], values[pump_tag("dn", code, volts)]
            if up <= 0 or dn >= 0:
                raise FitError(f"icp {code} at {volts} V: up {up * 1e6:.2f} uA and dn {dn * 1e6:.2f} uA have the wrong sign")
            results[pump_tag("up", code, volts)] = up
            results[pump_tag("dn", code, volts)] = -dn
    trims = [values[f"trim_up_{code}"] for code in TRIM_CODES]
    slope, _ = line_fit(range(len(TRIM_CODES)), trims)
    results["trim_step"] = slope / values["trim_up_100"]
    return results


def fit_filter(runner):
    """R1, C1 and C2 from the admittance at vctrl, and the preset level and time constant."""
    vdd = runner.vdd
    low, high, per_decade = FILTER_FREQUENCIES
    path = runner.folder / "fit_filter_ac.txt"
    preset_path = runner.folder / "fit_filter_preset.txt"
    path.unlink(missing_ok=True)
    preset_path.unlink(missing_ok=True)
    body = f"""
* response: vctrl driven by the bench, preset low, idle pump on the node
vac vctrl 0 dc 1.05 ac 1
vpreset_off preset_off 0 0
xfilter vctrl preset_off vdd 0 loop_filter
vidle_off idle_off 0 0
vidle_on idle_on 0 {vdd}
vicp0 icp0 0 {vdd}
vtrim2 trim2 0 {vdd}
xpump idle_off idle_on idle_off idle_on vctrl idle_off icp0 trim2 idle_off idle_off vdd 0 charge_pump
cwire vctrl 0 20f

* preset: a second filter, loaded the same way, settling from the bottom of the window
vpreset_on preset_on 0 {vdd}
xpreset held preset_on vdd 0 loop_filter
xpump_held idle_off idle_on idle_off idle_on held idle_off icp0 trim2 idle_off idle_off vdd 0 charge_pump
cwire_held held 0 20f
.ic v(held)={PRESET_START} v(xpreset.vc1)={PRESET_START}
"""
    control = f"""op
let v_preset_op = v(held)
print v_preset_op
ac dec {per_decade} {low:g} {high:g}
let admittance = -i(vac)
set wr_singlescale
set wr_vecnames
wrdata {path} real(admittance) imag(admittance)
tran 1n {PRESET_RUN:.6g} 0 2n
wrdata {preset_path} v(held)"""
    text = runner.run("filter", body, control)
    printed_values(text, ["v_preset_op"])
    r1, c1, c2 = filter_fit(*read_response(path))

    # preset time constant of the filter's capacitance
    preset = read_table(preset_path, ["v(held)"])
    final = float(np.mean(preset["v(held)"][preset["time"] > 0.9 * PRESET_RUN]))
    tau = exponential_tau(preset["time"], preset["v(held)"], 0, final)
    return {"r1": r1, "c1": c1, "c2": c2, "r_preset": tau / (c1 + c2), "v_preset": final}


def forced(source):
    return f"""
* control voltage from the bench through 100 Ohm
vforce vforce 0 {source}
rforce vforce vctrl 100
"""


def vco_body(runner, band, drive):
    """Regulator, ring, buffers and tap from a vctrl drive, the tap loaded by the divider and switch as built, or by
    their pin capacitance where the runner says so."""
    vdd = runner.vdd
    if runner.tap_blocks:
        tap = """xdivider tap rst_n fb_retimed fb clk_div2 vdd 0 divider
cwire_fb_retimed fb_retimed 0 6f
xswitch tap zero zero zero rst_n clk_out vdd 0 clock_switch
cclk_out clk_out 0 20f"""
    else:
        tap = TAP_CAPACITORS
    return f"""{drive}
* controls
vband1 band1 0 {vdd if band[0] == '1' else 0}
vband0 band0 0 {vdd if band[1] == '1' else 0}
vrst_n rst_n 0 {vdd}
vzero zero 0 0

* oscillator, every phase loaded by 20 fF, tap loaded by the divider and switch
xvco vctrl band1 band0 reg_en {PHASES} tap vdd 0 vco_core
{PHASE_LOADS}
{tap}
"""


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


def run_fit(runner, name, regulator_at, regulator_holds, ring_step=RING_STEP, offset_at=OFFSET_VCTRL,
            offset_icp=OFFSET_ICP):
    """One fit of FITS, as {figure: value}."""
    if name == "detector":
        return fit_detector(runner, offset_at, offset_icp)
    if name == "pump":
        return fit_pump(runner)
    if name == "filter":
        return fit_filter(runner)
    if name == "regulator":
        return fit_regulator(runner, regulator_at, regulator_holds)
    if name == "start":
        return fit_start(runner)
    return fit_ring(runner, name.split("_")[1], ring_step)


def run_fits(names, folder, header, netlist, vdd, workers=1, regulator_at=STEP_AT, regulator_holds=STATIC_HOLDS,
             ring_step=RING_STEP, tap_blocks=True, offset_at=OFFSET_VCTRL, offset_icp=OFFSET_ICP):
    """Run the named fits (any of FITS) at one corner, up to workers of them at once, and return their checked
    figures. The regulator's static line goes through regulator_at and 40 mV above it, with regulator_holds, and the
    tuning ramps take ring_step, which must be the step limit of the transistor runs that the model is compared with.
    tap_blocks=False loads the oscillator's tap with TAP_CAPACITORS in place of the divider and switch. The detector's
    charge balance is found at vctrl offset_at with the pump at code offset_icp."""
    unknown = [name for name in names if name not in FITS]
    if unknown:
        raise FitError(f"no fit named {', '.join(unknown)}")
    runner = Runner(folder, header, netlist, vdd, tap_blocks)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        found = list(pool.map(lambda name: run_fit(runner, name, regulator_at, regulator_holds, ring_step, offset_at,
                                                   offset_icp), names))
    say(f"  {len(names)} fits took {runner.cpu_seconds / 60:.2f} CPU minutes in {runner.runs} decks")
    results, lowest = {}, []
    for figures in found:
        for key, value in figures.items():
            if key == LOWEST:
                lowest.append(value)
            else:
                results[key] = checked(key, value)

    # the lowest vreg at which any run saw the ring running
    # The regulator does not hold vreg below about 0.75 V, so this is an upper bound on the ring's own limit.
    if "start" in names:
        results["ring_min_vreg"] = checked("ring_min_vreg", min(lowest))
    return results


def write_fit(path, values, corner, by="lowrail.fit", note=None, origin=None):
    """Write the fit file; every name must be present and in range. origin names what the values came from, the fit
    decks at corner unless given."""
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise FitError(f"the fit lacks {', '.join(missing)}")
    lines = [f"# generated by {by} from {origin or f'the fit decks at {corner}'}; do not edit",
             "# SI units: s, A, V, ohm, F, Hz"]
    if note:
        lines.append(f"# {note}")
    lines += [f"{name} {checked(name, values[name]):.6g}" for name in NAMES]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def read_fit(path):
    """{name: value} of a fit file, which must hold every name once and nothing else."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise FitError(f"cannot read {path}: {error.strerror}") from None
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split("#")[0].split()
        if not words:
            continue
        if len(words) != 2 or words[0] not in NAMES or words[0] in values:
            raise FitError(f"{path} line {number}: not a fit line")
        values[words[0]] = checked(words[0], words[1])
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise FitError(f"{path} lacks {', '.join(missing)}")
    return values


def window_fit(source, destination, count):
    """Copy a fit with every ring frequency scaled so that the band search keeps the given count.

    The band search counts clk_div2, half the ring frequency, over 16 reference periods at the preset vreg, and
    keeps the band nearest 64. Scaling every band alike keeps the fastest band for a count below 64 and the slowest
    above it. count may be fractional, since the controller reads a whole number of edges either side of it.
    Returns the scale.
    """
    values = read_fit(source)
    if not 0 < count < 256:
        raise FitError(f"count {count} is not one the band search can keep")

    # each band's count at the preset vreg
    vreg = values["reg_gain"] * values["v_preset"] + values["reg_offset"]
    volts = [values[f"ring_vreg_{k}"] for k in range(len(VREG_POINTS))]
    if any(low >= high for low, high in zip(volts, volts[1:])):
        raise FitError(f"{source}: the ring's vreg points do not rise")
    hertz_to_count = 16 * REF_PERIOD / 2
    counts = {band: hertz_to_count * float(np.interp(vreg, volts, [values[f"ring_{band}_{k}"] for k in range(len(volts))]))
              for band in BANDS}

    # scale so that the kept band lands on the count
    scale = count / (max(counts.values()) if count <= 64 else min(counts.values()))
    scaled_fit(source, destination, scale, f"so that the band search keeps count {count:g}")
    return scale


def scaled_fit(source, destination, scale, note):
    """Copy a fit with every ring frequency times scale and every other figure as it is."""
    values = read_fit(source)
    scaled = {name: value * scale if RING_FREQUENCY.fullmatch(name) else value for name, value in values.items()}
    write_fit(destination, scaled, None, note=f"ring frequencies times {scale:.6g}, {note}", origin=Path(source).name)


def main():
    parser = argparse.ArgumentParser(description="Fit the model's parameters at one corner, or copy a fit file")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("run", help="run fit decks on a corner header and netlist as signoff writes them")
    run.add_argument("header")
    run.add_argument("netlist")
    run.add_argument("folder", help="run folder")
    run.add_argument("--vdd", type=float, required=True)
    run.add_argument("--corner", required=True)
    run.add_argument("--only", nargs="+", choices=FITS, help="run only these fits")
    run.add_argument("--output", help="fit file to write, after every fit")
    copy = commands.add_parser("copy", help="check a fit file and copy it with its own first line")
    copy.add_argument("source")
    copy.add_argument("destination")
    copy.add_argument("--corner", required=True)
    args = parser.parse_args()

    if args.command == "copy":
        write_fit(args.destination, read_fit(args.source), args.corner, "lowrail.fit (make fit-typical)")
        say(f"wrote {args.destination}")
        return
    values = run_fits(args.only or FITS, args.folder, args.header, args.netlist, args.vdd)
    for name, value in values.items():
        say(f"{name} {value:.6g}")
    if args.output:
        write_fit(args.output, values, args.corner)
        say(f"wrote {args.output}")


if __name__ == "__main__":
    try:
        main()
    except (FitError, WaveformError) as error:
        print(f"fit failed: {error}", file=sys.stderr)
        sys.exit(1)
