"""Start, free, lead and floor runs of the transistor core"""

import math
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from lowrail.fit.shared import CACHE, cached_fit, fit_key
from lowrail.loop.common import (FIRST_REF, FLOOR_CYCLES, FREE_RUN, LEAD_CYCLES, LEAD_READ_CYCLES, MEASURED,
                                 NUMERICAL_LIMIT, REF_HZ, REF_PERIOD, RESET_RELEASE, SANE_ERROR, SANE_OFFSET,
                                 START_RUN, STARTS, TARGET_HZ, BenchError, FalseStart, say, shifted)
from lowrail.loop.core import check_preset, preset
from lowrail.loop.settle import TUNING_TOLERANCE, move_control
from lowrail.measure import cycle_to_cycle, spur_dbc
from lowrail.waveform import crossings, period, window


def start_point(runner, band, vctrl):
    """Operating point of the whole core with bypass off.

    KLU with bypass on settled on a false operating point at ff_n40C_1v89, so the later runs start from this one.
    Each start run that needs true gmin stepping or leaves the preset is refused, and the first in the order of
    STARTS that is not refused gives the point. The start runs go side by side, because at ff_n40C_1v89 the first
    four are refused, which cost 3.4 CPU minutes one after another on the loop bench's longest chain.
    """
    def attempt(numbered):
        number, options = numbered
        try:
            _, state = runner.branch().core(f"start_{number}", band, START_RUN, FIRST_REF, preset(vctrl),
                                            reset="low", options=options)
            check_preset(state, vctrl, f"start_{number}")
        except BenchError as error:
            return None, error
        return state, None

    # a run that failed outright stops the bench only where the runs before it were all refused
    with ThreadPoolExecutor(max_workers=len(STARTS)) as pool:
        outcomes = list(pool.map(attempt, enumerate(STARTS, start=1)))
    for number, (state, error) in enumerate(outcomes, start=1):
        if isinstance(error, FalseStart):
            say(f"  {error}")
            continue
        if error is not None:
            raise error
        say(f"  operating point from run start_{number}: {len(state)} nodes")
        return state
    raise BenchError(f"every one of the {len(STARTS)} start runs needed true gmin stepping or left the preset")


def ring_frequency(table, level, start, stop):
    """Frequency of ph0 and its rising edges between start and stop."""
    edges = window(crossings(table["time"], table["v(ph0)"], level), start, stop)
    return 1 / period(edges), edges


def reference_path(runner, table, name):
    """Delay from the reference source to the detector's ref input: from the first detector edge after a source
    edge to the source edge before it, so that a flop that starts high is not read as a long path."""
    level = runner.vdd / 2
    source_edges = crossings(table["time"], table["v(ref_source)"], level)
    ref_edges = crossings(table["time"], table[runner.ref_node], level)
    if len(source_edges) > 0:
        ref_edges = ref_edges[ref_edges > source_edges[0]]
    if len(source_edges) == 0 or len(ref_edges) == 0:
        raise BenchError(f"the reference did not reach the detector in run {name}")
    ref_path = ref_edges[0] - source_edges[source_edges < ref_edges[0]][-1]
    if not 0 < ref_path < 5e-9:
        raise BenchError(f"a reference path delay of {ref_path * 1e9:.2f} ns is implausible")
    return ref_path


def free_run(runner, band, vctrl, slope, state):
    """Whole core with the pump off, then a lead run that continues it at the measured options with vctrl moved to
    400 MHz. The transistor cycles and the floor run both continue the lead run."""
    level = runner.vdd / 2
    table, state = runner.core("free", band, FREE_RUN - START_RUN, FIRST_REF - START_RUN, state,
                               reset=RESET_RELEASE - START_RUN)
    table = shifted(table, START_RUN)

    # check the core against the fit's tuning
    settled, _ = ring_frequency(table, level, FREE_RUN - 50e-9, FREE_RUN)
    vreg = table["v(xcore.xvco.vreg)"][-1]
    say(f"  whole core at vctrl {vctrl:.4f} V: {settled / 1e6:.3f} MHz, vreg {vreg:.4f} V")
    if abs(settled / TARGET_HZ - 1) > SANE_ERROR or abs(vreg - vctrl) > SANE_OFFSET:
        raise BenchError(f"the whole core disagrees with the fit's tuning ({settled / 1e6:.1f} MHz, vreg {vreg:.3f} V "
                         f"at vctrl {vctrl:.3f} V); see the operating point in the start run's log")

    ref_path = reference_path(runner, table, "free")

    # move vctrl to 400 MHz before the lead run, whose first cycle lets the regulator follow
    # A move made only where the transistor cycles start left fb 25 to 75 ps off the settled error within four
    # cycles at ff_n40C_1v89, where the core ran 1.8 % fast at the fit's vctrl.
    if abs(settled / TARGET_HZ - 1) > TUNING_TOLERANCE:
        move_control(state, (TARGET_HZ - settled) / slope)
        say(f"  moved vctrl by {(TARGET_HZ - settled) / slope * 1e3:+.2f} mV for 400 MHz before the lead run")

    # ring frequency at the options of the measured cycles, read at the lead run's end
    # vreg follows the move with a slow tail, so the ring still slows by about 0.03 MHz a cycle three cycles after
    # it at ff_n40C_1v89, and the transistor cycles start from a frequency read as late as the lead allows.
    options = MEASURED
    table, state = runner.core("lead", band, LEAD_CYCLES * REF_PERIOD, (FIRST_REF - FREE_RUN) % REF_PERIOD, state,
                               options=options)
    table = shifted(table, FREE_RUN)
    stop = FREE_RUN + LEAD_CYCLES * REF_PERIOD
    read_from = stop - LEAD_READ_CYCLES * REF_PERIOD
    measured, edges = ring_frequency(table, level, read_from, stop)
    say(f"  lead run over its last {len(edges)} edges with the {options.name} options: {measured / 1e6:.3f} MHz")
    fb_edges = window(crossings(table["time"], table[runner.fb_node], level), read_from, stop)

    # ring edges after the lead's first cycle, for a spur reader floor at the same options
    lead_edges = window(crossings(table["time"], table["v(ph0)"], level), FREE_RUN + REF_PERIOD, stop)
    return {"state": state, "stop": stop, "settled": settled, "measured": measured, "ref_path": ref_path,
            "fb_edges": fb_edges, "lead_edges": lead_edges, "options": options}


def cached_lead(runner, band, vctrl, slope, by):
    """Start, free and lead runs, or their outcome from the fit cache where a bench ran them on the same inputs.

    The loop and spur benches start their transistor cycles from the same lead run at a corner, so the later one
    reads it.
    """
    settings = {"band": band, "icp": runner.icp, "trim": runner.trim, "pfd_long": runner.pfd_long,
                "vctrl": repr(float(vctrl)), "slope": repr(float(slope)), "options": str(MEASURED)}
    key = fit_key("core_lead", runner.deck_inputs, runner.vdd, settings)

    def run():
        free = free_run(runner, band, vctrl, slope, start_point(runner, band, vctrl))
        record = {name: free[name] for name in ("stop", "settled", "measured", "ref_path")}
        record.update({name: [float(value) for value in free[name]] for name in ("fb_edges", "lead_edges")})
        record["state"] = free["state"]
        return record

    return lead_record(cached_fit(CACHE, key, by, runner.folder, run, "start, free and lead runs", lead_record))


def lead_record(values):
    """A lead run's outcome from a cache record, checked."""
    free = {}
    for name in ("stop", "settled", "measured", "ref_path"):
        value = values[name]
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} {value!r} is not a positive number")
        free[name] = float(value)
    for name in ("fb_edges", "lead_edges"):
        edges = np.asarray(values[name], dtype=float)
        if len(edges) == 0 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
            raise ValueError(f"{name} are not rising edge times")
        free[name] = edges
    state = values["state"]
    if not state or not all(isinstance(volts, (int, float)) and math.isfinite(volts) for volts in state.values()):
        raise ValueError("the lead run's state holds no finite node voltages")
    free["state"] = {str(node): float(volts) for node, volts in state.items()}
    free["options"] = MEASURED
    return free


def floor_run(runner, band, lead):
    """Numerical floor of the free ring: the lead run continued with the pump off at the same options.

    It runs beside the transistor cycles, which continue the same lead run, so it is off their chain.
    """
    runner = runner.branch()
    level = runner.vdd / 2
    options = lead["options"]
    begin = lead["stop"]
    table, _ = runner.core("floor", band, FLOOR_CYCLES * REF_PERIOD, (FIRST_REF - begin) % REF_PERIOD,
                           lead["state"], options=options)
    table = shifted(table, begin)
    stop = begin + FLOOR_CYCLES * REF_PERIOD
    measured, edges = ring_frequency(table, level, begin, stop)
    jitter = cycle_to_cycle(edges)
    floor = spur_dbc(edges, REF_HZ)
    say(f"  free ring over {len(edges)} edges with the {options.name} options: {measured / 1e6:.3f} MHz, "
        f"cycle-to-cycle error {jitter * 1e12:.3f} ps rms, spur reader floor {floor:.1f} dBc")
    return {"edges": edges, "jitter": jitter, "floor": floor, "options": options}


def check_numerical(jitter, options):
    """Refuse measured cycles whose options leave 1 ps or more of cycle-to-cycle error on a noiseless ring."""
    if jitter >= NUMERICAL_LIMIT:
        raise BenchError(f"the noiseless free ring shows {jitter * 1e12:.2f} ps rms of cycle-to-cycle error, "
                         f"not below {NUMERICAL_LIMIT * 1e12:.0f} ps; tighten the {options.name} options")
