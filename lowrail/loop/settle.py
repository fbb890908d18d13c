"""Settling runs"""

import math

import numpy as np

from lowrail.loop.common import (EXTENSION_CYCLES, FB_LEAD, MAX_EXTENSIONS, MEASURED_CYCLES, PLACEMENT_LIMIT,
                                 PUMP_LEAD, REF_PERIOD, RING_PERIODS, SETTLE_GROUP, SETTLE_LIMIT, SETTLING_CYCLES,
                                 START_ERROR, TARGET_HZ, BenchError, joined, say, shifted)
from lowrail.measure import lock_figures, loop_phase_errors, settling
from lowrail.waveform import WaveformError

# move to 400 MHz only where the core misses it by more than this share
TUNING_TOLERANCE = 5e-4


def check_placement(error, placed):
    """Refuse a run whose first phase error is far from where the reference was placed.

    A continued run that lost a flop's state shows up here as fb moved by ring cycles.
    """
    if abs(error - placed) > PLACEMENT_LIMIT:
        raise BenchError(f"the first phase error is {error * 1e12:.0f} ps where {placed * 1e12:.0f} ps was placed; "
                         "the run did not carry on from the state it was given")


def move_control(state, volts):
    """Move vctrl, the C1 node and vreg of a state together."""
    for node in ("xcore.vctrl", "xcore.xfilter.vc1", "xcore.xvco.vreg"):
        state[node] += volts


def place(begin, free, frequency, error):
    """The first fb edge at least FB_LEAD after begin, with the reference edge and pump start that go with it.

    The last fb edge of the lead run is carried on, eight ring periods an fb period, at the frequency that the ring
    will run at after begin.
    """
    if len(free["fb_edges"]) == 0:
        raise BenchError("the lead run shows no fb edge to place the reference from")
    measured_period = RING_PERIODS / free["measured"]
    new_period = RING_PERIODS / frequency
    elapsed = (begin - free["fb_edges"][-1]) / measured_period
    first_fb = begin + (1 - elapsed) * new_period
    first_fb += math.ceil((begin + FB_LEAD - first_fb) / new_period) * new_period
    first_ref = first_fb - error - free["ref_path"]
    say(f"  reference path {free['ref_path'] * 1e12:.0f} ps, first fb edge {first_fb * 1e9:.3f} ns, "
        f"reference placed {error * 1e12:.0f} ps ahead of it")
    return first_ref, first_fb - PUMP_LEAD


def settle(runner, band, begin, first_ref, pump_on, state, options, core="pll_core", prefix=""):
    """Close the loop from a state and go on until the settling test holds, every run at the same options."""
    level = runner.vdd / 2
    start_vctrl = state["xcore.vctrl"]

    # settle, ending each run a quarter period before a reference edge, where the reference is low
    stop = first_ref + SETTLING_CYCLES * REF_PERIOD - REF_PERIOD / 4
    names = [f"{prefix}closed"]
    table, state = runner.core(names[-1], band, stop - begin, first_ref - begin, state, pump=pump_on - begin,
                               options=options, core=core)
    tables = [shifted(table, begin)]

    # carry on by one extension's cycles, keeping where each run starts for the numerical bound
    starts = []

    def carry_on(name):
        nonlocal stop, state
        names.append(name)
        starts.append((stop, dict(state)))
        table, state = runner.core(name, band, EXTENSION_CYCLES * REF_PERIOD, REF_PERIOD / 4, state, pump="on",
                                   options=options, core=core)
        tables.append(shifted(table, stop))
        stop += EXTENSION_CYCLES * REF_PERIOD

    # run the measured cycles in parts as long as an extension, so that the last 16 cycles always start a run
    for part in range(1, MEASURED_CYCLES // EXTENSION_CYCLES + 1):
        carry_on(f"{prefix}measured_{part}")

    # go on until the settling test holds
    for extension in range(MAX_EXTENSIONS + 1):
        combined = joined(tables)
        edges, errors = loop_phase_errors(combined, runner.ref_node, runner.fb_node, level, REF_PERIOD,
                                          first_ref - REF_PERIOD / 4, stop)
        test = settling(errors, SETTLE_GROUP, SETTLE_LIMIT)
        count = len(errors)
        say(f"  settling test after {count} reference cycles: mean of cycles {count - 15} to {count - 8} "
            f"{test['earlier'] * 1e12:.2f} ps, of cycles {count - 7} to {count} {test['later'] * 1e12:.2f} ps, "
            f"change {test['change'] * 1e12:+.2f} ps against {SETTLE_LIMIT * 1e12:.0f} ps: "
            f"{'holds' if test['settled'] else 'fails'}")
        if test["settled"]:
            break
        if extension == MAX_EXTENSIONS:
            raise BenchError(f"the loop had not settled after {MAX_EXTENSIONS} extensions of {EXTENSION_CYCLES} "
                             "reference cycles")
        carry_on(f"{prefix}extension_{extension + 1}")
    say(f"  phase error at the first reference edge with the pump on: {errors[0] * 1e12:.0f} ps")
    check_placement(errors[0], START_ERROR)
    say(f"  every run from the pump's start at the {options.name} options ({options}), so no change of options "
        "falls inside the cycles that the lock figures read")
    return {"table": combined, "edges": edges, "errors": errors, "stop": stop, "begin": begin,
            "vctrl": float(combined["v(xcore.vctrl)"][-1]), "start_vctrl": start_vctrl, "extensions": extension,
            "change": test["change"], "runs": names, "starts": starts, "options": options, "core": core,
            "prefix": prefix}


def run_start(starts, time):
    """The latest of the runs' (start, state) pairs that starts no later than time."""
    earlier = [pair for pair in starts if pair[0] <= time * (1 + 1e-12)]
    if not earlier:
        raise BenchError(f"no run starts by {time * 1e9:.3f} ns")
    return max(earlier, key=lambda pair: pair[0])


def bound_figures(original, tightened):
    """Change of the static phase error and the wander from one run of phase errors to another of the same cycles."""
    if len(original) != len(tightened):
        raise WaveformError(f"{len(original)} phase errors against {len(tightened)} in the tightened run")
    first, second = lock_figures(original), lock_figures(tightened)
    difference = np.asarray(tightened, dtype=float) - np.asarray(original, dtype=float)
    return {"static": second["mean"] - first["mean"], "wander": second["wander"] - first["wander"],
            "error": second["error"] - first["error"], "largest": float(np.max(np.abs(difference))),
            "tightened": second}


def numerical_bound(runner, band, closed):
    """Rerun the cycles that the lock figures read from the same state, with half the step limit and bypass off."""
    level = runner.vdd / 2
    stop = closed["stop"]
    begin, state = run_start(closed["starts"], stop - MEASURED_CYCLES * REF_PERIOD)
    options = closed["options"].tightened()
    table, _ = runner.core(f"{closed['prefix']}bound", band, stop - begin, REF_PERIOD / 4, state, pump="on",
                           options=options, core=closed["core"])
    table = shifted(table, begin)
    _, errors = loop_phase_errors(table, runner.ref_node, runner.fb_node, level, REF_PERIOD, begin, stop)
    original = closed["errors"][-MEASURED_CYCLES:]
    bound = bound_figures(original, errors[-MEASURED_CYCLES:])
    say(f"  last {MEASURED_CYCLES} cycles rerun from {begin * 1e9:.1f} ns at the {options.name} options ({options}): "
        f"static phase error {bound['static'] * 1e12:+.2f} ps, wander {bound['wander'] * 1e12:+.2f} ps, "
        f"largest change at one edge {bound['largest'] * 1e12:.2f} ps")
    return bound


def closed_loop(runner, band, slope, free):
    """Continue the lead run with the reference 0.5 ns ahead of fb and the pump on, at the measured options."""
    state = dict(free["state"])
    begin = free["stop"]

    # move vctrl by the tuning slope where the core misses 400 MHz
    # Every cycle from the pump's start runs at the measured options, so the move is read from the lead run, which
    # has them, and no change of options falls inside the cycles that the lock figures read.
    frequency = free["measured"]
    if abs(frequency / TARGET_HZ - 1) > TUNING_TOLERANCE:
        move_control(state, (TARGET_HZ - frequency) / slope)
        say(f"  moved vctrl by {(TARGET_HZ - frequency) / slope * 1e3:+.2f} mV for 400 MHz at the "
            f"{free['options'].name} options")
        frequency = TARGET_HZ
    first_ref, pump_on = place(begin, free, frequency, START_ERROR)
    return settle(runner, band, begin, first_ref, pump_on, state, free["options"])
