"""Transistor cycles started in lock"""

import math

import numpy as np

from lowrail.loop.common import (FILTER_NODE, FLOOR_CYCLES, MEASURED_CYCLES, REF_PERIOD, START_ERROR, TARGET_HZ,
                                 BenchError, say, shifted)
from lowrail.loop.settle import check_placement, move_control, place
from lowrail.measure import loop_phase_errors
from lowrail.waveform import crossings, window

TEN_CYCLES = 10
TEN_OFFSET = START_ERROR
DIRECTIONS = {"late": 1, "early": -1}

# locked run: one cycle for the filter's ripple to settle, then the cycles that spur and power are read over, as
# many as the floor run's
LOCKED_SKIP_CYCLES = 1
LOCKED_CYCLES = FLOOR_CYCLES
HOLD_LIMIT = START_ERROR / 10


def lock_start(free, slope, settled, name):
    """State of the lead run's end with vctrl at the transistors' own lock point, and the settled phase error.

    The lock point is the lead run's vctrl moved by its frequency error. The settling run locks its behavioural
    oscillator, whose tuning differs from the transistors' by a few tenths of a percent, so its vctrl would start the
    transistors off frequency.
    """
    state = dict(free["state"])
    free_vctrl = state["xcore.vctrl"]
    vctrl = free_vctrl + (TARGET_HZ - free["measured"]) / slope
    move_control(state, vctrl - free_vctrl)
    static = float(np.mean(settled["errors"][-MEASURED_CYCLES:]))
    say(f"  {name}: transistors from vctrl {vctrl:.4f} V, the lead run's {free_vctrl:.4f} V moved by its frequency "
        f"error ({free['measured'] / 1e6:.3f} MHz); the settling run locked at {settled['vctrl']:.4f} V")
    return state, vctrl, static


def ring_counts(table, runner, start, stop):
    """fb edges between start and stop, and the ph0 cycles in each fb cycle."""
    level = runner.vdd / 2
    fb_edges = window(crossings(table["time"], table[runner.fb_node], level), start, stop)
    ph0 = crossings(table["time"], table["v(ph0)"], level)
    return fb_edges, [len(window(ph0, begin, end)) for begin, end in zip(fb_edges, fb_edges[1:])]


def placed_cycles(runner, band, free, state, placed, cycles, name, label, note=""):
    """Transistor cycles that continue the lead run with the reference placed at a phase error, checked for their
    placement and count. Returns the table, its stop, the phase errors and the first reference edge."""
    level = runner.vdd / 2
    begin = free["stop"]
    first_ref, pump_on = place(begin, free, TARGET_HZ, placed)
    stop = first_ref + cycles * REF_PERIOD - REF_PERIOD / 4
    table, _ = runner.core(name, band, stop - begin, first_ref - begin, state, pump=pump_on - begin,
                           options=free["options"])
    table = shifted(table, begin)
    edges, errors = loop_phase_errors(table, runner.ref_node, runner.fb_node, level, REF_PERIOD,
                                      first_ref - REF_PERIOD / 4, stop)
    say(f"  {label}: phase error at each reference edge: " + " ".join(f"{error * 1e12:.1f}" for error in errors)
        + f" ps{note}")
    check_placement(errors[0], placed)

    # count one fb edge to each reference edge and 8 ring cycles to each fb cycle
    fb_edges, counts = ring_counts(table, runner, first_ref - REF_PERIOD / 4, stop)
    say(f"  {label}: {len(edges)} reference edges, {len(fb_edges)} fb edges, ph0 cycles in each fb cycle: {counts}")
    check_count(cycles, len(edges), len(fb_edges), counts)
    return table, stop, errors, first_ref


def ten_cycles(runner, band, slope, free, settled, side):
    """Transistors alone, started in lock from the lead run, with fb 0.5 ns late or early."""
    runner = runner.branch()
    direction = DIRECTIONS[side]
    state, vctrl, static = lock_start(free, slope, settled, side)
    placed = static + direction * TEN_OFFSET
    name = f"ten_cycles_{side}"
    table, stop, errors, first_ref = placed_cycles(runner, band, free, state, placed, TEN_CYCLES, name, side)

    # check that the pump moves fb back towards the settled error
    # The move is read on the C1 node between quiet points, because vctrl read at a reference edge carries the
    # R1 step of whichever pulse is on at that moment.
    start_offset = errors[0] - static
    end_offset = errors[-1] - static
    move = float(table[FILTER_NODE][-1] - np.interp(first_ref - REF_PERIOD / 4, table["time"], table[FILTER_NODE]))
    say(f"  {side}: offset from the settled error {start_offset * 1e12:+.1f} ps at the first edge, "
        f"{end_offset * 1e12:+.1f} ps at the last; the C1 node moved {move * 1e3:+.3f} mV")
    check_correction(side, start_offset, end_offset, move)
    return {"table": table, "stop": stop, "errors": errors, "start_vctrl": vctrl, "name": name}


def check_count(cycles, ref_count, fb_count, ring_counts):
    """Refuse a run of cycles without one fb edge to each reference edge and 8 ring cycles to each fb cycle."""
    if ref_count != cycles or fb_count != cycles or len(ring_counts) != cycles - 1 \
            or any(count != 8 for count in ring_counts):
        raise BenchError(f"the transistor core does not count 8 ring cycles to each reference cycle ({ref_count} "
                         f"reference edges, {fb_count} fb edges, ring cycles {list(ring_counts)})")


def check_correction(side, start_offset, end_offset, control_move):
    """Refuse ten cycles that did not start on their own side of lock, or whose correction has the wrong sign.

    With fb late the pump must raise vctrl, and with fb early lower it, and either way the offset must shrink.
    """
    direction = DIRECTIONS[side]
    values = (start_offset, end_offset, control_move)
    if not all(math.isfinite(value) for value in values):
        raise BenchError(f"with fb {side}, an offset or the vctrl move is not finite")
    if direction * start_offset < TEN_OFFSET / 2:
        raise BenchError(f"with fb {side}, the ten cycles started {start_offset * 1e12:+.0f} ps from the settled "
                         "error, so the correction's sign is undecided")
    if direction * control_move <= 0:
        raise BenchError(f"with fb {side}, the control voltage moved {control_move * 1e3:+.3f} mV; it must "
                         f"{'rise' if direction > 0 else 'fall'}, so the correction has the wrong sign")
    if abs(end_offset) >= abs(start_offset):
        raise BenchError(f"with fb {side}, the offset went from {start_offset * 1e12:+.1f} to "
                         f"{end_offset * 1e12:+.1f} ps and did not shrink")


def locked_cycles(runner, band, slope, free, settled):
    """Transistors alone, started at the settled phase error with the pump on, for spur and power in lock."""
    runner = runner.branch()
    state, vctrl, static = lock_start(free, slope, settled, "locked")
    cycles = LOCKED_SKIP_CYCLES + LOCKED_CYCLES
    table, stop, errors, _ = placed_cycles(runner, band, free, state, static, cycles, "locked", "locked",
                                           f", settled error {static * 1e12:.1f} ps")

    # hold within a tenth of the step of the settled error
    check_hold(errors, static)
    return {"table": table, "stop": stop, "errors": errors, "start_vctrl": vctrl, "name": "locked",
            "cycles": LOCKED_CYCLES}


def check_hold(errors, static):
    """Refuse a locked run whose phase error leaves the settled error by HOLD_LIMIT or more."""
    errors = np.asarray(errors, dtype=float)
    if len(errors) == 0 or not np.all(np.isfinite(errors)):
        raise BenchError("the locked run has no finite phase error")
    away = float(np.max(np.abs(errors - static)))
    if away >= HOLD_LIMIT:
        raise BenchError(f"the locked run's phase error moved {away * 1e12:.1f} ps from the settled "
                         f"{static * 1e12:.1f} ps, not less than {HOLD_LIMIT * 1e12:.0f} ps, so it was not in lock")
