"""Supply bench"""

import argparse
import copy
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from time import monotonic

import numpy as np

from lowrail import fit
from lowrail.fit.deck import KIT_CELLS, REF_PERIOD, FitError, Runner, clock, forced, say
from lowrail.loop_model import LoopError, fitted_loop, read_fit
from lowrail.netlist import PHASE_LOADS, PHASES, ring_start
from lowrail.supply_jitter import RIPPLE_VOLTS, Sensitivities, SupplyError, supply_dj_pp
from lowrail.waveform import WaveformError, crossings, read_table, window

TONES = [2e6, 4e6, 6e6, 10e6, 20e6]
SHIFT = 5e-3
RAIL = "rail"
CELLS = ["vco_core", "divider", "pfd", "charge_pump", *KIT_CELLS]
SAVED = ["v(rail)", "v(ph0)", "v(tap)", "v(fb_retimed)", "v(xpfd.ref_retimed)", "v(ref_source)"]
FIRST_REF = 4e-9
RESET_AT = 1e-9
WORKERS = 3

# Every run starts from the same .ic, and the regulator then settles with a tail of about 60 ns that moves the ring
# by 1 % at typical, a hundred times the static reading. Each reading is therefore taken as the difference of two
# runs edge by edge, where the tail cancels: plus less minus for the static figures, ripple less plus for the tones,
# and the floor is the tone fit of plus less minus, where neither run has ripple.
LEAD = 30e-9
READ = 500e-9
QUARTERS = 4
# The step limit is 1/250 of a ring period, as for jitter. At 20 ps every run at ss_125C_1v71 stopped with a time
# step too small at the reference's seventh falling edge, and at 50 ps the reference path read 2 ps of spread
# between the cycles of a run without ripple.
STEP = 10e-12
RUNS = {"plus": (SHIFT, []), "minus": (-SHIFT, []), "ripple": (SHIFT, TONES)}

# plausible range of the cached readings, by the unit that ends each name
RANGES = {
    "_hz_per_v": (-1e11, 1e11), "_s_per_v": (-1e-8, 1e-8), "_deg": (-180, 180), "_hz": (30e6, 2e9),
    "_s": (0, 3e-9), "_seconds": (0, 1e5),
}

# longest plausible delay of each path, and the edge match between runs
LONGEST_FLOP = 1e-9
LONGEST_PATH = 2e-9
MATCH = 0.25


class SupplyBenchError(RuntimeError):
    """A supply run that failed, or a reading that is missing, garbled or out of range."""


# decks

def level(high):
    return RAIL if high else "0"


def body(vdd, band, icp, vctrl, vreg, tones, volts=RIPPLE_VOLTS):
    """Regulator, ring, buffers, divider, detector and pump on the rail. The rail is the deck's vsupply with a sine of
    volts peak at each tone stacked on it, so every block and control sees the ripple. The reference source stays at
    the nominal vdd, since it comes from off the macro."""
    stack, node = [], "vdd"
    for number, tone in enumerate(tones):
        after = RAIL if number == len(tones) - 1 else f"tone{number}"
        stack.append(f"vtone{number} {after} {node} sin(0 {volts:.6g} {tone:.6g})")
        node = after
    if not tones:
        stack.append(f"vtone {RAIL} vdd 0")
    stack = "\n".join(stack)
    return f"""
* rail with its ripple
{stack}
{forced(f"dc {vctrl:.6g}")}
* reference from a 50 Ohm source
{clock("ref", "ref", vdd, FIRST_REF, REF_PERIOD)}

* controls at the rail
vband1 band1 {level(band[0] == "1")} 0
vband0 band0 {level(band[1] == "1")} 0
vreg_en reg_en {RAIL} 0
vrst_n rst_n 0 pwl(0 0 {RESET_AT:.6g} 0 {RESET_AT + 0.1e-9:.6g} {vdd:.6g})
vicp1 icp1 {level(icp[0] == "1")} 0
vicp0 icp0 {level(icp[1] == "1")} 0
vtrim2 trim2 {RAIL} 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vpump_en pump_en 0 0
vpfd_long pfd_long 0 0
vguard_en guard_en 0 0
vguard_clr guard_clr {RAIL} 0

* oscillator, every phase loaded by 20 fF, the tap by the divider and the clock switch's pins
xvco vctrl band1 band0 reg_en {PHASES} tap {RAIL} 0 vco_core
{PHASE_LOADS}
cswitch_pll tap 0 9.5f

* divider, detector and pump as wired in the core
* pump_en low holds the detector's latches in reset, so the pump stays off the held vctrl while ring and reference
* drift apart. The retiming flops and their loads run as in lock.
xdivider tap rst_n fb_retimed fb clk_div2 {RAIL} 0 divider
xpfd ref fb_retimed pump_en pfd_long guard_en guard_clr up upb dn dnb guard {RAIL} 0 pfd
xpump up upb dn dnb vctrl icp1 icp0 trim2 trim1 trim0 {RAIL} 0 charge_pump
cwire_up up 0 4f
cwire_upb upb 0 4f
cwire_dn dn 0 4f
cwire_dnb dnb 0 4f
cwire_fb_retimed fb_retimed 0 6f
cwire_fb fb 0 20f
cwire_div2 clk_div2 0 20f

.ic v(xvco.vreg)={vreg:.6g} {ring_start("xvco", vreg)}
"""


# edges of one run

def run_edges(table, vdd, start=LEAD, stop=LEAD + READ):
    """ph0 edges, and the fb and reference path delays with the time of each, inside the read window.

    The fb path runs from a ph0 edge through the tap buffer and the divider's retiming flop to fb_retimed, because the
    tap buffer's delay on the rail sits between the output phases and the detector as well. Edges are read at half
    the rail, and the reference source's at half the nominal vdd.
    """
    time, rail = table["time"], table["v(rail)"]
    if time[-1] < stop:
        raise SupplyBenchError(f"the run stops at {time[-1] * 1e9:.1f} ns, before the read window ends")

    def rising(name):
        return crossings(time, table[name] - rail / 2, 0.0)

    ph0 = rising("v(ph0)")
    tap = rising("v(tap)")
    fb = window(rising("v(fb_retimed)"), start, stop)
    ref = window(rising("v(xpfd.ref_retimed)"), start, stop)
    source = crossings(time, table["v(ref_source)"], vdd / 2)
    clocked = fb - delays_after(tap, fb, LONGEST_FLOP)
    launched = clocked - delays_after(ph0, clocked, LONGEST_FLOP)
    return {
        "ph0": window(ph0, start, stop),
        "fb_time": fb,
        "fb_delay": fb - launched,
        "flop_delay": fb - clocked,
        "ref_time": ref,
        "ref_delay": delays_after(source, ref, LONGEST_PATH),
    }


def delays_after(sources, targets, longest):
    """Delay to each target edge from the latest source edge before it."""
    sources, targets = np.asarray(sources, dtype=float), np.asarray(targets, dtype=float)
    if len(targets) == 0:
        raise SupplyBenchError("no edge to time")
    index = np.searchsorted(sources, targets) - 1
    if np.any(index < 0):
        raise SupplyBenchError("an edge has no source edge before it")
    delays = targets - sources[index]
    if np.any(delays > longest):
        raise SupplyBenchError(f"a delay of {np.max(delays) * 1e12:.0f} ps exceeds {longest * 1e12:.0f} ps")
    return delays


def paired(base, other, tolerance):
    """Indices of the edges of base that have a partner in other, and of those partners, each the nearest edge and
    none further than tolerance. An edge of base may go unpaired only at either end, where the other run's window cut
    its partner off."""
    base, other = np.asarray(base, dtype=float), np.asarray(other, dtype=float)
    if len(base) == 0 or len(other) == 0:
        raise SupplyBenchError("a run has no edges to pair")
    kept = np.nonzero((base >= other[0] - tolerance) & (base <= other[-1] + tolerance))[0]
    if len(kept) == 0 or kept[0] > 1 or kept[-1] < len(base) - 2:
        raise SupplyBenchError("the edges of two runs do not cover the same window")
    right = np.clip(np.searchsorted(other, base[kept]), 1, max(len(other) - 1, 1))
    left = right - 1
    if len(other) == 1:
        nearest = np.zeros(len(kept), dtype=int)
    else:
        nearest = np.where(np.abs(other[left] - base[kept]) <= np.abs(other[right] - base[kept]), left, right)
    distance = np.abs(other[nearest] - base[kept])
    if np.any(distance > tolerance):
        raise SupplyBenchError(f"an edge at {base[kept][np.argmax(distance)] * 1e9:.2f} ns has no partner in the other "
                               f"run within {tolerance * 1e12:.0f} ps")
    if len(set(nearest.tolist())) != len(nearest):
        raise SupplyBenchError("two edges of one run pair with the same edge of the other")
    return kept, nearest


# least-squares fits

def tone_columns(times, tones):
    """Cosine and sine at each tone, a column pair each."""
    angles = 2 * np.pi * np.outer(times, tones)
    columns = np.empty((len(times), 2 * len(tones)))
    columns[:, 0::2] = np.cos(angles)
    columns[:, 1::2] = np.sin(angles)
    return columns


def solve(matrix, values):
    if len(values) < matrix.shape[1] + 4:
        raise SupplyBenchError(f"{len(values)} readings are too few to fit {matrix.shape[1]} terms")
    if not np.all(np.isfinite(values)):
        raise SupplyBenchError("a reading is not finite")
    coefficients, _, rank, _ = np.linalg.lstsq(matrix, values, rcond=None)
    if rank < matrix.shape[1]:
        raise SupplyBenchError("the terms cannot be told apart over these readings")
    return coefficients


def phasors(coefficients):
    """Complex amplitudes of cosine and sine pairs, x(t) = Re(X exp(j w t))."""
    return coefficients[0::2] - 1j * coefficients[1::2]


def shift_fit(times, shifts, tones, slope=True):
    """Offset, slope in seconds per second and the phasor at each tone of a time shift read at the given times."""
    times = np.asarray(times, dtype=float)
    columns = [np.ones(len(times))] + ([times - times[0]] if slope else [])
    matrix = np.column_stack(columns + [tone_columns(times, tones)])
    coefficients = solve(matrix, np.asarray(shifts, dtype=float))
    offset = float(coefficients[0])
    gradient = float(coefficients[1]) if slope else 0.0
    return offset, gradient, phasors(coefficients[len(columns):])


def ring_gain(frequency, deviation, tones, volts):
    """Ring frequency swing per volt of sine ripple at each tone, as a phasor against the ripple.

    An edge that comes late by T is a phase lag of 2 pi f T, so the frequency swing is -f dT/dt. Positive and real
    means the ring speeds up as the rail rises.
    """
    return frequency * 2 * np.pi * np.asarray(tones) * np.asarray(deviation) / volts


def delay_gain(swing, volts):
    """Delay swing per volt of sine ripple at each tone, as a phasor against the ripple. Positive and real means the
    delay grows as the rail rises."""
    return 1j * np.asarray(swing) / volts


# readings from pairs of runs

def ring_difference(base, other, tones):
    """Frequency of base, and of other less base with the phasor of other's edge shift at each tone."""
    base_edges = np.asarray(base, dtype=float)
    period = float(np.mean(np.diff(base_edges)))
    kept, match = paired(base_edges, other, MATCH * period)
    shifts = np.asarray(other)[match] - base_edges[kept]
    _, gradient, deviation = shift_fit(base_edges[kept], shifts, tones)
    frequency = 1 / period
    return frequency, -frequency * gradient / (1 + gradient), deviation


def delay_difference(base_time, base_delay, other_time, other_delay, tones):
    """Mean of other's delay less base's, cycle by cycle, and the phasor of that difference at each tone."""
    kept, match = paired(base_time, other_time, MATCH * REF_PERIOD)
    difference = np.asarray(other_delay)[match] - np.asarray(base_delay)[kept]
    offset, _, swing = shift_fit(np.asarray(base_time)[kept], difference, tones, slope=False)
    return offset, swing


def quarter_spread(times, values, slope):
    """Spread over QUARTERS windows of the mean (slope=False) or the slope of readings, each window fitted alone."""
    times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
    bounds = np.linspace(times[0], times[-1], QUARTERS + 1)
    parts = []
    for begin, end in zip(bounds[:-1], bounds[1:]):
        inside = (times >= begin) & (times <= end)
        if np.count_nonzero(inside) < 3:
            raise SupplyBenchError("too few readings in a quarter of the window")
        if slope:
            parts.append(np.polyfit(times[inside], values[inside], 1)[0])
        else:
            parts.append(np.mean(values[inside]))
    return float(np.ptp(parts))


def readings(runs, tones=TONES, volts=RIPPLE_VOLTS, shift=SHIFT):
    """Static and ripple figures, with their floors, from the edges of the plus, minus and ripple runs."""
    plus, minus, ripple = runs["plus"], runs["minus"], runs["ripple"]
    values = {}

    # static ring
    frequency, static_hz, floor_deviation = ring_difference(minus["ph0"], plus["ph0"], tones)
    kept, match = paired(minus["ph0"], plus["ph0"], MATCH / frequency)
    spread = quarter_spread(minus["ph0"][kept], plus["ph0"][match] - minus["ph0"][kept], slope=True)
    values["supply_ring_hz"] = frequency
    values["supply_ring_static_hz_per_v"] = static_hz / (2 * shift)
    values["supply_ring_static_floor_hz_per_v"] = frequency * spread / (2 * shift)

    # static paths
    floor_swing = {}
    for path in ("fb", "ref"):
        offset, floor_swing[path] = delay_difference(minus[f"{path}_time"], minus[f"{path}_delay"],
                                                     plus[f"{path}_time"], plus[f"{path}_delay"], tones)
        values[f"supply_{path}_static_s_per_v"] = offset / (2 * shift)
        values[f"supply_{path}_s"] = float(np.mean(minus[f"{path}_delay"]))
    values["supply_path_static_s_per_v"] = (values["supply_fb_static_s_per_v"]
                                            - values["supply_ref_static_s_per_v"])
    spreads = []
    for path in ("fb", "ref"):
        kept, match = paired(minus[f"{path}_time"], plus[f"{path}_time"], MATCH * REF_PERIOD)
        shifts = plus[f"{path}_delay"][match] - minus[f"{path}_delay"][kept]
        spreads.append(quarter_spread(minus[f"{path}_time"][kept], shifts, slope=False))
    values["supply_path_static_floor_s_per_v"] = sum(spreads) / (2 * shift)
    values["supply_flop_s"] = float(np.mean(minus["flop_delay"]))
    offset, _ = delay_difference(minus["fb_time"], minus["flop_delay"], plus["fb_time"], plus["flop_delay"], tones)
    values["supply_flop_static_s_per_v"] = offset / (2 * shift)

    # tones, ripple less plus, and their floor from plus less minus
    _, _, deviation = ring_difference(plus["ph0"], ripple["ph0"], tones)
    ring = ring_gain(frequency, deviation, tones, volts)
    ring_floor = ring_gain(frequency, floor_deviation, tones, volts)
    path = []
    for name in ("fb", "ref"):
        _, swing = delay_difference(plus[f"{name}_time"], plus[f"{name}_delay"], ripple[f"{name}_time"],
                                    ripple[f"{name}_delay"], tones)
        path.append(swing)
    path_gain = delay_gain(path[0] - path[1], volts)
    fb_gain, ref_gain = delay_gain(path[0], volts), delay_gain(path[1], volts)
    path_floor = delay_gain(floor_swing["fb"] - floor_swing["ref"], volts)
    for number, tone in enumerate(tones):
        label = f"supply_{tone / 1e6:g}mhz"
        values[f"{label}_ring_hz_per_v"] = float(abs(ring[number]))
        values[f"{label}_ring_deg"] = float(np.degrees(np.angle(ring[number])))
        values[f"{label}_ring_floor_hz_per_v"] = float(abs(ring_floor[number]))
        values[f"{label}_path_s_per_v"] = float(abs(path_gain[number]))
        values[f"{label}_path_deg"] = float(np.degrees(np.angle(path_gain[number])))
        values[f"{label}_path_floor_s_per_v"] = float(abs(path_floor[number]))
        values[f"{label}_fb_s_per_v"] = float(abs(fb_gain[number]))
        values[f"{label}_ref_s_per_v"] = float(abs(ref_gain[number]))
    return values


def bounded(figure, floor):
    """The figure's magnitude, or its floor where the figure lies within it; and whether it is the floor."""
    if not (math.isfinite(figure) and math.isfinite(floor)) or floor <= 0:
        raise SupplyBenchError("a reading or its floor is not a positive finite number")
    return (floor, True) if abs(figure) <= floor else (abs(figure), False)


def sensitivities(values, tones=TONES):
    """Sensitivities for the loop from the readings, each at least its floor, and the floors' own."""
    ring, ring_bound = bounded(values["supply_ring_static_hz_per_v"], values["supply_ring_static_floor_hz_per_v"])
    path, path_bound = bounded(values["supply_path_static_s_per_v"], values["supply_path_static_floor_s_per_v"])
    bounds = {"static ring": ring_bound, "static path": path_bound}
    ripple_ring, ripple_path = [], []
    for tone in tones:
        label = f"supply_{tone / 1e6:g}mhz"
        value, bound = bounded(values[f"{label}_ring_hz_per_v"], values[f"{label}_ring_floor_hz_per_v"])
        ripple_ring.append(value)
        bounds[f"{tone / 1e6:g} MHz ring"] = bound
        value, bound = bounded(values[f"{label}_path_s_per_v"], values[f"{label}_path_floor_s_per_v"])
        ripple_path.append(value)
        bounds[f"{tone / 1e6:g} MHz path"] = bound
    used = Sensitivities(ring, path, list(tones), ripple_ring, ripple_path)
    floor = Sensitivities(values["supply_ring_static_floor_hz_per_v"], values["supply_path_static_floor_s_per_v"],
                          list(tones), [values[f"supply_{tone / 1e6:g}mhz_ring_floor_hz_per_v"] for tone in tones],
                          [values[f"supply_{tone / 1e6:g}mhz_path_floor_s_per_v"] for tone in tones])
    return used, floor, bounds


# runs

def lock_setting(fit_path):
    """Band, icp, vctrl and vreg at which the fitted loop locks."""
    try:
        values = read_fit(fit_path)
        _, setting = fitted_loop(values)
    except LoopError as error:
        raise SupplyBenchError(str(error)) from None
    setting["vreg"] = values["reg_gain"] * setting["vctrl"] + values["reg_offset"]
    return setting


def run_tables(runner, vdd, setting, runs, workers=WORKERS):
    """Run the named decks side by side and return the edges of each."""

    def one(name):
        shift, tones = runs[name]
        own = copy.copy(runner)
        own.vdd = vdd + shift
        deck = body(vdd, setting["band"], setting["icp"], setting["vctrl"], setting["vreg"], tones)
        table = own.table(f"supply_{name}", deck, LEAD + READ + 2 * LONGEST_PATH, STEP, SAVED)
        return run_edges(table, vdd)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        edges = list(pool.map(one, runs))
    return dict(zip(runs, edges))


def measure(runner, vdd, setting):
    began = monotonic()
    try:
        values = readings(run_tables(runner, vdd, setting, RUNS))
    except (WaveformError, FitError) as error:
        raise SupplyBenchError(str(error)) from None
    values["supply_runs_cpu_seconds"] = runner.cpu_seconds
    values["supply_runs_wall_seconds"] = monotonic() - began
    return values


def checked_readings(values):
    """The supply runs' readings from a cache record, each a number in the range of its unit."""
    readings = {}
    for name, value in values.items():
        limits = next((limits for unit, limits in RANGES.items() if name.endswith(unit)), None)
        if not name.startswith("supply_") or limits is None:
            raise FitError(f"{name} is not a supply reading")
        readings[name] = fit.checked(name, value, limits)
    return readings


def supply_readings(folder, header, netlist, vdd, corner, fit_path, cache=fit.CACHE):
    """The supply runs' readings at the fitted loop's lock point, from the cache where a bench has run them on the
    same inputs."""
    setting = lock_setting(fit_path)
    say(f"supply runs in band {setting['band']}, icp {setting['icp']}, vctrl {setting['vctrl']:.4f} V, "
        f"vreg {setting['vreg']:.4f} V")
    runner = Runner(folder, header, netlist, vdd).for_cells("supply", CELLS)
    options = {"setting": sorted(setting.items()), "runs": sorted(RUNS.items()), "lead": LEAD, "read": READ,
               "step": STEP, "volts": RIPPLE_VOLTS}
    try:
        key = fit.fit_key("supply", runner.deck_inputs, vdd, options)
        return fit.cached_fit(cache, key, f"the model bench at {corner}", folder,
                              lambda: measure(runner, vdd, setting), "supply runs", checked_readings)
    except FitError as error:
        raise SupplyBenchError(str(error)) from None


def report(values, tones=TONES):
    """Print the readings beside their floors."""
    say(f"  the supply runs took {values['supply_runs_cpu_seconds'] / 60:.2f} CPU minutes and "
        f"{values['supply_runs_wall_seconds'] / 60:.2f} wall minutes, {WORKERS} side by side, when they ran")
    say(f"  ring {values['supply_ring_hz'] / 1e6:.3f} MHz, fb path {values['supply_fb_s'] * 1e12:.1f} ps "
        f"(flop {values['supply_flop_s'] * 1e12:.1f} ps), ref path {values['supply_ref_s'] * 1e12:.1f} ps")
    say(f"  static ring {values['supply_ring_static_hz_per_v'] / 1e6:+.4g} MHz/V, floor "
        f"{values['supply_ring_static_floor_hz_per_v'] / 1e6:.3g} MHz/V")
    say(f"  static fb {values['supply_fb_static_s_per_v'] * 1e9:+.4f} ps/mV (flop "
        f"{values['supply_flop_static_s_per_v'] * 1e9:+.4f} ps/mV), ref "
        f"{values['supply_ref_static_s_per_v'] * 1e9:+.4f} ps/mV, path "
        f"{values['supply_path_static_s_per_v'] * 1e9:+.4f} ps/mV, floor "
        f"{values['supply_path_static_floor_s_per_v'] * 1e9:.4f} ps/mV")
    for tone in tones:
        label = f"supply_{tone / 1e6:g}mhz"
        say(f"  {tone / 1e6:4g} MHz: ring {values[f'{label}_ring_hz_per_v'] / 1e6:8.4g} MHz/V at "
            f"{values[f'{label}_ring_deg']:+5.0f} deg, floor {values[f'{label}_ring_floor_hz_per_v'] / 1e6:.3g}; "
            f"path {values[f'{label}_path_s_per_v'] * 1e9:.4f} ps/mV at {values[f'{label}_path_deg']:+5.0f} deg "
            f"(fb {values[f'{label}_fb_s_per_v'] * 1e9:.4f}, ref {values[f'{label}_ref_s_per_v'] * 1e9:.4f}), "
            f"floor {values[f'{label}_path_floor_s_per_v'] * 1e9:.4f} ps/mV")


def supply_figures(folder, header, netlist, vdd, corner, fit_path, cache=fit.CACHE):
    """supply_dj_pp_ps and supply_dj_floor_ps of the fitted loop, from the supply runs."""
    values = supply_readings(folder, header, netlist, vdd, corner, fit_path, cache)
    report(values)
    used, floor, bounds = sensitivities(values)
    for name, bound in bounds.items():
        if bound:
            say(f"  {name} lies within its floor, so the floor serves as its upper bound")
    try:
        loop, _ = fitted_loop(read_fit(fit_path))
        figure, worst = supply_dj_pp(loop, used)
        floor_figure, _ = supply_dj_pp(loop, floor)
    except (LoopError, SupplyError) as error:
        raise SupplyBenchError(str(error)) from None
    say(f"  supply ripple jitter worst at {worst / 1e6:.3g} MHz")
    return {"supply_dj_pp_ps": figure * 1e12, "supply_dj_floor_ps": floor_figure * 1e12, "supply_dj_worst_hz": worst}


# one tone against the five

def single_tone(folder, vdd, tone):
    """Ring and path swing at one tone from a run with that tone alone, beside the five-tone reading, both against
    the plus run of a model bench's run folder."""
    folder = Path(folder)
    supply = folder / "supply"
    tables = {name: supply / f"fit_supply_{name}.txt" for name in ("plus", "ripple")}
    missing = [str(path) for path in tables.values() if not path.is_file()]
    if missing:
        raise SupplyBenchError(f"no supply runs in {supply} ({', '.join(missing)}); the model bench read them from "
                               f"the cache, so run it with an empty cache first")
    setting = lock_setting(folder / "fit.txt")
    runner = Runner(supply, folder / "header.spice", folder / "cells.spice", vdd).for_cells("supply", CELLS)
    name = f"single_{tone / 1e6:g}mhz"
    edges = run_tables(runner, vdd, setting, {name: (SHIFT, [tone])})[name]
    try:
        plus, ripple = (run_edges(read_table(path, SAVED), vdd) for path in tables.values())
    except WaveformError as error:
        raise SupplyBenchError(str(error)) from None
    say(f"single tone at {tone / 1e6:g} MHz took {runner.cpu_seconds / 60:.2f} CPU minutes")
    results = {}
    for label, run in (("five tones", ripple), ("one tone", edges)):
        _, _, deviation = ring_difference(plus["ph0"], run["ph0"], TONES)
        ring = ring_gain(1 / np.mean(np.diff(plus["ph0"])), deviation, TONES, RIPPLE_VOLTS)
        swings = [delay_difference(plus[f"{path}_time"], plus[f"{path}_delay"], run[f"{path}_time"],
                                   run[f"{path}_delay"], TONES)[1] for path in ("fb", "ref")]
        path = delay_gain(swings[0] - swings[1], RIPPLE_VOLTS)
        index = TONES.index(tone)
        results[label] = (ring[index], path[index])
        say(f"  {label}: ring {abs(ring[index]) / 1e6:.4g} MHz/V at {np.degrees(np.angle(ring[index])):+.1f} deg, "
            f"path {abs(path[index]) * 1e9:.4f} ps/mV at {np.degrees(np.angle(path[index])):+.1f} deg")
    return results


def main():
    parser = argparse.ArgumentParser(prog="python -m lowrail.supply_bench",
                                     description="Check the five-tone supply run against a run with one tone alone")
    parser.add_argument("folder", help="run folder of the model bench, holding fit.txt, header.spice, cells.spice "
                                       "and the supply runs")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--tone", type=float, required=True, help=f"one of {', '.join(f'{t:g}' for t in TONES)} Hz")
    args = parser.parse_args()
    if args.tone not in TONES:
        parser.error(f"--tone must be one of {TONES}")
    single_tone(args.folder, args.vdd, args.tone)


if __name__ == "__main__":
    try:
        main()
    except (SupplyBenchError, FitError) as error:
        print(f"supply bench failed: {error}", file=sys.stderr)
        sys.exit(1)
