"""Mismatch spur bench"""

import math
import sys
from concurrent.futures import ThreadPoolExecutor
from time import monotonic

import numpy as np

from lowrail import fit, spur
from lowrail.fit.deck import KIT_CELLS
from lowrail.fit.detector import balance_error, balance_readings, detector_probe
from lowrail.fit.measures import line_fit, printed_values
from lowrail.fit.pump import pump_deck
from lowrail.fit.run import fit_cells
from lowrail.loop.band import controller_settings, fitted_tuning
from lowrail.loop.common import (FILTER_NODE, PUMP_LEAD, REF_EDGE, REF_HZ, REF_PERIOD, RING_PERIODS, TARGET_HZ,
                                 BenchError, cpu_minutes, say, shifted)
from lowrail.loop.core import Runner, bench_inputs, transistor_core, without_hash
from lowrail.loop.cycles import HOLD_LIMIT, check_count, ring_counts
from lowrail.loop.figures import BOUND_SHARE, spur_bound
from lowrail.loop.free import cached_lead
from lowrail.loop.settle import check_placement, move_control, place
from lowrail.measure import loop_phase_errors, spur_dbc
from lowrail.model_step import ModelError
from lowrail.waveform import WaveformError, crossings, window

# trim 000 puts the up source 50 % below the down source, and 100 is the balanced code
MISMATCHED = "000"
BALANCED = "100"
SEPARATION_DB = 10.0
EXPRESSION_LIMIT_DB = 6.0

# one cycle for the filter's ripple to settle, then the cycles the spur is read over
SKIP_CYCLES = 1
READ_CYCLES = 4

# The placed error comes from a balance run with vctrl held, so the run may drift from it by a tenth of the error
# while the loop takes up what the held vctrl missed.
HOLD_SHARE = 0.1

# balance runs place the reference at these steps about the estimate from the currents
# The balance at trim 000 lay 35 to 51 % above the estimate at the three corners, so the steps reach 60 % above it.
BALANCE_STEPS = [-2, -1, 0, 1, 2, 3, 4, 5]
BALANCE_STEP_SHARE = 0.12
BALANCE_STEP_LEAST = 20e-12

# guard_clr pulses 1 ns before pump_en rises, and both must lie inside the run
PUMP_START = 1.2e-9


class SpurBenchError(BenchError):
    """A spur figure that could not be had."""


def static_error(tau, up, down):
    """Phase error, fb late, at which up and down pulses carry the same charge with a reset delay tau.

    The weaker source conducts alone after the overlap, so its pulse is the longer one: fb is late where up is weaker
    and early where down is.
    """
    for name, value in (("reset delay", tau), ("up current", up), ("down current", down)):
        if not (math.isfinite(value) and value > 0):
            raise SpurBenchError(f"the {name} must be a positive number, not {value!r}")
    return tau * (down - up) / min(up, down)


def path_offset(values):
    """The detector's offset less the part that the pump's mismatch at the fit's point puts there: what the paths to
    the detector's flops and the pump's switching add at any code."""
    up, down = values["icp_up_01_1v05"], values["icp_dn_01_1v05"]
    return values["pfd_offset"] - static_error(values["tau_pfd"], up, down)


def tone(time, values, frequency, start, stop, points=4000):
    """Complex amplitude of a waveform at one frequency over [start, stop], after a quadratic drift, by least squares on
    a uniform grid."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if len(time) < 2 or time.shape != values.shape or np.any(np.diff(time) < 0):
        raise SpurBenchError("a waveform needs rising times, one to each value")
    if not (time[0] <= start < stop <= time[-1]):
        raise SpurBenchError(f"the window {start * 1e9:.2f} to {stop * 1e9:.2f} ns lies outside the waveform")
    if (stop - start) * frequency < 1:
        raise SpurBenchError("the window holds less than one period of the tone")
    if not np.all(np.isfinite(values)):
        raise SpurBenchError("a waveform value is not finite")
    grid = np.linspace(start, stop, points)
    sampled = np.interp(grid, time, values)
    middle = (grid - grid.mean()) / (stop - start)
    angle = 2 * math.pi * frequency * grid
    basis = np.column_stack([np.ones_like(grid), middle, middle ** 2, np.cos(angle), np.sin(angle)])
    weights, *_ = np.linalg.lstsq(basis, sampled, rcond=None)
    return complex(weights[3], -weights[4])


def regulator_gain(table, start, stop):
    """vreg against vctrl at the reference frequency in a locked run."""
    control = tone(table["time"], table["v(xcore.vctrl)"], REF_HZ, start, stop)
    regulated = tone(table["time"], table["v(xcore.xvco.vreg)"], REF_HZ, start, stop)
    if control == 0:
        raise SpurBenchError("vctrl carries no ripple at the reference frequency")
    gain = abs(regulated / control)
    if not 0 < gain < 1.5:
        raise SpurBenchError(f"the regulator's gain at {REF_HZ / 1e6:.0f} MHz reads {gain:.3f}, which is implausible")
    return gain


def separation(mismatched, balanced):
    """How far the spur at the balanced code lies below the one at trim 000, in dB."""
    for name, value in (("trim 000", mismatched), ("the balanced code", balanced)):
        if not math.isfinite(value):
            raise SpurBenchError(f"the spur at {name} is {value!r}")
    gap = mismatched - balanced
    if gap < SEPARATION_DB:
        say(f"  the balanced code reads only {gap:.1f} dB below trim 000, where {SEPARATION_DB:g} dB would show that "
            "the mismatch sets the spur")
    return gap


def judge_bound(error, bound, limit=EXPRESSION_LIMIT_DB):
    """Refuse an expression error whose numerical bound takes more than BOUND_SHARE of its margin to the row."""
    if not (math.isfinite(error) and math.isfinite(bound)):
        raise SpurBenchError(f"an expression error of {error!r} dB with a bound of {bound!r} dB")
    room = limit - error
    if room <= 0:
        say(f"  spur_expression_error_db {error:.2f} misses its row, so its bound of {bound:.3g} dB is not judged")
        return
    say(f"  spur_expression_error_db {error:.2f}: numerical bound {bound:.3g} dB against {BOUND_SHARE:g} of its "
        f"margin {room:.2f} dB, {'holds' if bound <= BOUND_SHARE * room else 'fails'}")
    if bound > BOUND_SHARE * room:
        raise SpurBenchError(f"the spur reader's floor moves the reading by up to {bound:.3g} dB, more than "
                             f"{BOUND_SHARE:g} of the {room:.2f} dB margin")


def pump_currents(folder, header, netlist, vdd, icp, vctrl):
    """Up and down currents of the controller's code at vctrl, at trim 000 and the balanced code, as operating
    points."""
    runner = fit.Runner(folder, header, netlist, vdd).for_cells("spur_pump", ["charge_pump", *KIT_CELLS])
    lines = [f"alterparam icp1_set={icp[0]}", f"alterparam icp0_set={icp[1]}"]
    names = []
    for trim in (MISMATCHED, BALANCED):
        for side, up_on, dn_on in (("up", 1, 0), ("dn", 0, 1)):
            tag = f"{side}_{trim}"
            names.append(tag)
            lines += [f"alterparam trim2_set={trim[0]}", f"alterparam trim1_set={trim[1]}",
                      f"alterparam trim0_set={trim[2]}", f"alterparam up_on={up_on}", f"alterparam dn_on={dn_on}",
                      "reset", f"alter vctrl dc={vctrl:.6f}", "op", f"let {tag} = i(vctrl)", f"print {tag}"]
    values = printed_values(runner.run("spur_pump", pump_deck(vdd), "\n".join(lines)), names)
    currents = {}
    for trim in (MISMATCHED, BALANCED):
        up, down = values[f"up_{trim}"], -values[f"dn_{trim}"]
        if up <= 0 or down <= 0:
            raise SpurBenchError(f"at trim {trim} the pump sources {up * 1e6:.2f} uA up and sinks {down * 1e6:.2f} "
                                 "uA down; both must flow their own way")
        currents[trim] = (up, down)
        say(f"  trim {trim}, icp {icp}, vctrl {vctrl:.4f} V: up {up * 1e6:.2f} uA, down {down * 1e6:.2f} uA")
    return currents


def balance_errors(estimate):
    """Phase errors of a balance run about an estimate of where the charge balances."""
    step = max(BALANCE_STEP_LEAST, BALANCE_STEP_SHARE * abs(estimate))
    return [estimate + count * step for count in BALANCE_STEPS]


def line_zero(errors, charges):
    """Phase error where a straight line through the readings gives no net charge."""
    slope, intercept = line_fit(errors, charges)
    if not slope > 0:
        raise SpurBenchError("the net charge does not rise with the phase error")
    return -intercept / slope


def balances(folder, header, netlist, vdd, icp, vctrl, estimates):
    """Phase error at which the detector and pump at the long reset put no net charge on vctrl held at the lock
    point, for each trim code, from the detector's own timing.

    A run whose readings keep one sign is run again about the zero of a line through them.
    """
    runner = fit.Runner(folder, header, netlist, vdd).for_cells("spur_balance", fit_cells("detector", True))
    _, timing = detector_probe(runner)

    def balance(trim):
        estimate = estimates[trim]
        for attempt in (1, 2):
            errors, charges = balance_readings(runner, *timing, vctrl, icp, trim, True, balance_errors(estimate),
                                               f"balance_{trim}_{attempt}")
            if min(charges) < 0 < max(charges):
                return balance_error(errors, charges)
            estimate = line_zero(errors, charges)
            say(f"  balance_{trim}_{attempt} keeps one sign; the next is placed about {estimate * 1e12:.0f} ps")
        raise SpurBenchError(f"the balance runs at trim {trim} found no zero of the net charge")

    with ThreadPoolExecutor(max_workers=len(estimates)) as pool:
        jobs = {trim: pool.submit(balance, trim) for trim in estimates}
        return {trim: job.result() for trim, job in jobs.items()}


def placement(begin, free, placed):
    """Reference edge and pump start for a run placed at an error, with the pump on before the first edge at the
    detector, whichever input that is."""
    first_ref, fb_pump = place(begin, free, TARGET_HZ, placed)
    first_fb = fb_pump + PUMP_LEAD
    pump_on = min(first_ref + free["ref_path"], first_fb) - PUMP_LEAD
    fb_period = RING_PERIODS / TARGET_HZ
    while pump_on - begin < PUMP_START or first_ref - begin < REF_EDGE:
        first_ref, pump_on = first_ref + fb_period, pump_on + fb_period
    return first_ref, pump_on


def spur_run(runner, band, free, trim, placed, vctrl):
    """Transistors alone from the lead run, in lock at a trim code with the long reset, read over their last
    READ_CYCLES."""
    runner = runner.branch()
    runner.trim = trim
    runner.pfd_long = True
    name = f"spur_{trim}"
    level = runner.vdd / 2
    state = dict(free["state"])
    move_control(state, vctrl - state["xcore.vctrl"])

    begin = free["stop"]
    first_ref, pump_on = placement(begin, free, placed)
    stop = first_ref + (SKIP_CYCLES + READ_CYCLES) * REF_PERIOD - REF_PERIOD / 4
    table, _ = runner.core(name, band, stop - begin, first_ref - begin, state, pump=pump_on - begin,
                           options=free["options"])
    table = shifted(table, begin)
    stop = min(stop, float(table["time"][-1]))

    # placement, count and hold
    edges, errors = loop_phase_errors(table, runner.ref_node, runner.fb_node, level, REF_PERIOD,
                                      first_ref - REF_PERIOD / 4, stop)
    say(f"  {name}: placed {placed * 1e12:.0f} ps; phase error at each reference edge: "
        + " ".join(f"{error * 1e12:.1f}" for error in errors) + " ps")
    check_placement(errors[0], placed)
    fb_edges, counts = ring_counts(table, runner, first_ref - REF_PERIOD / 4, stop)
    check_count(SKIP_CYCLES + READ_CYCLES, len(edges), len(fb_edges), counts)
    limit = max(HOLD_LIMIT, HOLD_SHARE * abs(placed))
    away = float(np.max(np.abs(np.asarray(errors) - placed)))
    if away >= limit:
        raise SpurBenchError(f"{name} moved {away * 1e12:.1f} ps from its placed {placed * 1e12:.1f} ps, not less "
                             f"than {limit * 1e12:.0f} ps, so it was not in lock")

    # spur over the last cycles
    read_from = stop - READ_CYCLES * REF_PERIOD
    ring = window(crossings(table["time"], table["v(ph0)"], level), read_from, stop)
    reading = spur_dbc(ring, REF_HZ)
    filter_move = float(table[FILTER_NODE][-1] - np.interp(read_from, table["time"], table[FILTER_NODE]))
    say(f"  {name}: spur {reading:.2f} dBc over {len(ring)} ring edges in its last {READ_CYCLES} cycles; the C1 node "
        f"moved {filter_move * 1e3:+.3f} mV over them")
    return {"table": table, "spur": reading, "read_from": read_from, "stop": stop, "name": name}


def main():
    began = monotonic()
    inputs = bench_inputs("spur")
    folder, netlist, header, vdd, corner = (inputs[key] for key in ("folder", "netlist", "header", "vdd", "corner"))

    # show that every cell is transistors
    text, bodies, kit, nodes = transistor_core(folder, netlist)

    # band and icp of the controller, and the fits that the expression takes
    settings = controller_settings(folder / "model", header, netlist, vdd, corner)
    band, icp, values = settings["band"], settings["icp"], settings["values"]
    tuning = fitted_tuning(values, band)

    # lead run shared with the loop bench, and the lock point
    copy = folder / "netlist.spice"
    copy.write_text(without_hash(text))
    runner = Runner(folder, header, copy, kit, vdd, nodes, icp)
    free = cached_lead(runner, band, tuning["vctrl"], tuning["slope"], f"the spur bench at {corner}")
    lock_vctrl = free["state"]["xcore.vctrl"] + (TARGET_HZ - free["measured"]) / tuning["slope"]
    say(f"  lock point vctrl {lock_vctrl:.4f} V, from the lead run's {free['measured'] / 1e6:.3f} MHz")

    # pump currents, and the settled errors at the long reset from them and from balance runs
    # The balance run places each code where its charge is zero. At tt_025C_1v80 the estimate from the currents put
    # trim 000 0.54 ns early, and the loop moved 240 ps in four cycles.
    currents = pump_currents(folder / "pump", header, netlist, vdd, icp, lock_vctrl)
    tau = values["tau_pfd_long"]
    offset = path_offset(values)
    estimates = {trim: offset + static_error(tau, *currents[trim]) for trim in currents}
    placed = balances(folder / "balance", header, netlist, vdd, icp, lock_vctrl, estimates)
    say(f"  long reset delay {tau * 1e12:.0f} ps, path offset {offset * 1e12:+.1f} ps; settled errors "
        + ", ".join(f"trim {trim} {placed[trim] * 1e12:+.0f} ps (estimate {estimates[trim] * 1e12:+.0f} ps)"
                    for trim in placed))

    # both codes side by side
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {trim: pool.submit(spur_run, runner, band, free, trim, placed[trim], lock_vctrl) for trim in placed}
        runs = {trim: job.result() for trim, job in jobs.items()}

    # reader floor on the lead run's free ring, at the same options and over as many cycles
    floor_edges = window(free["lead_edges"], free["stop"] - READ_CYCLES * REF_PERIOD, free["stop"])
    floor = spur_dbc(floor_edges, REF_HZ)
    say(f"  spur reader floor {floor:.1f} dBc on the lead run's free ring over its last {READ_CYCLES} cycles")

    # expression at trim 000, with the regulator's gain read in that run
    mismatched = runs[MISMATCHED]
    gain = regulator_gain(mismatched["table"], mismatched["read_from"], mismatched["stop"])
    k_vco = tuning["slope"] / values["reg_gain"] * gain
    impedance = spur.filter_impedance(values["r1"], values["c1"], values["c2"], REF_HZ)
    up, down = currents[MISMATCHED]
    expression = spur.mismatch_spur_dbc(k_vco, up, down, tau, REF_HZ, impedance)
    say(f"  expression: K_VCO {k_vco / 1e9:.3f} GHz/V at {REF_HZ / 1e6:.0f} MHz (ring slope "
        f"{tuning['slope'] / values['reg_gain'] / 1e9:.3f} GHz/V of vreg, regulator gain {gain:.3f} there), filter "
        f"{impedance:.0f} Ohm, lone source {min(up, down) * 1e6:.2f} uA, difference {abs(up - down) * 1e6:.2f} uA; "
        f"peak deviation {spur.peak_deviation_db(k_vco, min(up, down), abs(up - down), tau, REF_HZ, impedance):.2f} dB "
        f"as published, {expression:.2f} dBc as a single sideband")

    # figures
    results = {"band": int(band, 2), "icp": int(icp, 2)}
    results["spur_000_dbc"] = mismatched["spur"]
    results["spur_100_dbc"] = runs[BALANCED]["spur"]
    results["expression_dbc"] = expression
    results["spur_expression_error_db"] = abs(expression - mismatched["spur"])
    results["spur_floor_dbc"] = floor
    results["spur_bound_db"] = spur_bound(mismatched["spur"], floor)
    results["separation_db"] = separation(mismatched["spur"], runs[BALANCED]["spur"])
    results["regulator_gain_50m"] = gain
    results["static_error_000_ps"] = placed[MISMATCHED] * 1e12
    results["static_error_100_ps"] = placed[BALANCED] * 1e12
    say(f"figures spur_000_dbc and spur_100_dbc from runs {mismatched['name']} and {runs[BALANCED]['name']}, in lock "
        f"with the long reset over their last {READ_CYCLES} reference cycles; spur_floor_dbc from the lead run at the "
        "same options")
    judge_bound(results["spur_expression_error_db"], results["spur_bound_db"])
    results["cpu_minutes"] = cpu_minutes()
    results["wall_minutes"] = (monotonic() - began) / 60
    for name, value in results.items():
        say(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ModelError, WaveformError, fit.FitError, spur.SpurError, KeyError, RuntimeError,
            ValueError) as error:
        print(f"spur bench failed: {error}", file=sys.stderr)
        sys.exit(1)
