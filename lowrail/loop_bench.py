"""Closed-loop bench"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from time import monotonic

import numpy as np

from lowrail.loop.band import controller_settings, fitted_tuning
from lowrail.loop.behavioural import behavioural_run
from lowrail.loop.common import MEASURED_CYCLES, START_ERROR, BenchError, cpu_minutes, say
from lowrail.loop.comparison import comparison_fit, model_comparison, model_lock, model_settling, settled_mean
from lowrail.loop.core import Runner, bench_inputs, transistor_core, without_hash
from lowrail.loop.cycles import DIRECTIONS, TEN_CYCLES, locked_cycles, ten_cycles
from lowrail.loop.figures import gate, lock_readings, lock_results, step_bound, worse
from lowrail.loop.free import cached_lead, check_numerical, floor_run
from lowrail.loop.settle import closed_loop, numerical_bound
from lowrail.measure import step_error
from lowrail.model_step import ModelError
from lowrail.waveform import WaveformError

# Corners where the closed loop on transistors needs more than its 30 CPU minutes, so the specification's two-run
# form stands in. The closed form still runs there with LOOP_FORM=closed (make lock).
TWO_RUN = {
    "tt_025C_1v80": "the closed form at the measured options took 44.0 CPU minutes in one recorded run, and another "
                    "had not settled after 108 reference cycles",
    "ss_125C_1v71": "the closed form at the measured options took 31.7 CPU minutes and settled after 92 reference "
                    "cycles, with comparison fits lighter than the bench's own",
    "ff_n40C_1v89": "the closed form at the measured options took 30.5 CPU minutes and settled after 60 reference "
                    "cycles, with comparison fits lighter than the bench's own",
}


def write_closed(path, runner, closed):
    """The closed run's waveforms, with the detector's inputs under fixed names, for the lock plot."""
    table = closed["table"]
    columns = {"time": table["time"] - closed["begin"], "ref": table[runner.ref_node], "fb": table[runner.fb_node],
               "vctrl": table["v(xcore.vctrl)"], "pump_en": table["v(pump_en)"]}
    rows = np.column_stack(list(columns.values()))
    np.savetxt(path, rows, header=" ".join(columns), comments="", fmt="%.9e")


def main():
    began = monotonic()

    def stage(text):
        say(f"stage at {(monotonic() - began) / 60:.1f} wall minutes: {text}")

    inputs = bench_inputs("loop")
    folder, netlist, header, vdd, corner = (inputs[key] for key in ("folder", "netlist", "header", "vdd", "corner"))

    # show that every cell is transistors
    text, bodies, kit, nodes = transistor_core(folder, netlist)

    # band, count and icp of the controller, and the band's tuning, from the model fitted at this corner
    settings = controller_settings(folder / "model", header, netlist, vdd, corner)
    band, icp = settings["band"], settings["icp"]
    stage("band and icp found")
    tuning = fitted_tuning(settings["values"], band)
    vctrl, slope = tuning["vctrl"], tuning["slope"]

    # the comparison's detector fit and the two-run form's settling run, beside the transistor core's runs
    copy = folder / "netlist.spice"
    copy.write_text(without_hash(text))
    runner = Runner(folder, header, copy, kit, vdd, nodes, icp)
    runner.regulator_text = "\n".join(bodies["regulator"])
    form = os.environ.get("LOOP_FORM") or ("two-run" if corner in TWO_RUN else "closed")
    if form not in ("closed", "two-run"):
        raise BenchError(f"LOOP_FORM must be closed or two-run, not {form}")
    beside = ThreadPoolExecutor(max_workers=3)
    comparison = beside.submit(comparison_fit, folder / "model", header, netlist, vdd, corner, settings["values"],
                               vctrl, icp)
    if form == "two-run":
        say(f"two-run form at {corner}: {TWO_RUN.get(corner, 'asked for by LOOP_FORM')}")
        settling_run = beside.submit(behavioural_run, runner, band, tuning)

    # start the transistor core and run it free, or read those runs where the spur bench made them
    free = cached_lead(runner, band, vctrl, slope, f"the loop bench at {corner}")
    stage("start, free and lead runs done")

    # settle, then the transistor cycles from the lead run, both steps and one in lock, beside the floor run
    floor_result = beside.submit(floor_run, runner, band, free)
    if form == "two-run":
        closed = settling_run.result()
        stage("settling run done")
        with ThreadPoolExecutor(max_workers=len(DIRECTIONS) + 1) as pool:
            runs = {side: pool.submit(ten_cycles, runner, band, slope, free, closed, side) for side in DIRECTIONS}
            locked_run = pool.submit(locked_cycles, runner, band, slope, free, closed)
            tens = {side: run.result() for side, run in runs.items()}
            locked = locked_run.result()
    else:
        closed = closed_loop(runner, band, slope, free)
        closed["bound"] = numerical_bound(runner, band, closed)
        tens = None
        locked = {"table": closed["table"], "stop": closed["stop"], "cycles": MEASURED_CYCLES, "name": "closed"}
    stage("transistor cycles done" if tens is not None else "closed run and its bound rerun done")
    floor = floor_result.result()
    check_numerical(floor["jitter"], floor["options"])
    stage("floor run done")
    write_closed(folder / "closed.txt", runner, closed)

    # lock figures, then spur and power in lock
    results = {"band": int(band, 2), "count": settings["count"], "icp": int(icp, 2)}
    results.update(lock_results(closed))
    results.update(lock_readings(runner, locked, floor))

    # model's lock point and its own settling from the settling run's first error
    # The model starts at its own lock point rather than the transistors' vctrl. Its ring was fitted at other
    # options, and a tuning a few tenths of a percent apart would add a drift of tens of ps a cycle to the step.
    fit_path = comparison.result()
    beside.shutdown()
    stage("comparison fit done")
    model_vctrl = model_lock(fit_path, band, icp, vctrl, slope, fit_path.parent)
    say(f"  the model locks at vctrl {model_vctrl:.5f} V, the fit's tuning at {vctrl:.5f} V")
    errors = closed["errors"]
    model = model_settling(fit_path, band, icp, model_vctrl, errors[0], len(errors), fit_path.parent)
    results["step_error_pct_settling"] = step_error(model[:len(errors)], errors, START_ERROR) * 100
    results["static_phase_error_model_ps"] = settled_mean(model) * 1e12
    say(f"figures step_error_pct_settling, the model against runs {', '.join(closed['runs'])} over their "
        f"{len(errors)} reference edges, and static_phase_error_model_ps over the last {MEASURED_CYCLES} cycles of a "
        f"{len(model)}-cycle model step that holds the settling test, beside static_phase_error_ps: "
        f"{results['static_phase_error_model_ps']:.1f} against {results['static_phase_error_ps']:.1f} ps")

    # model against the steps on transistors, and its bound
    if tens is None:
        results["step_error_pct"] = results["step_error_pct_settling"]
        results["step_bound_pct"] = closed["bound"]["largest"] / START_ERROR * 100
        say(f"figure step_error_pct against runs {', '.join(closed['runs'])}, bounded by the rerun's largest change "
            "at one edge")
    else:
        for side, ten in tens.items():
            say(f"  {ten['name']} started at vctrl {ten['start_vctrl']:.5f} V")
            results[f"step_error_pct_{side}"] = model_comparison(fit_path, band, icp, model_vctrl, ten["errors"],
                                                                 ten["name"])
        worst, results["step_error_pct"] = worse({f"step_error_pct_{side}": results[f"step_error_pct_{side}"]
                                                  for side in tens})
        periods = 8 * TEN_CYCLES
        results["step_bound_pct"] = step_bound(floor["jitter"], periods, START_ERROR)
        say(f"figure step_error_pct is {worst}, against runs {', '.join(ten['name'] for ten in tens.values())}, over "
            f"{TEN_CYCLES} reference edges each; step_bound_pct is twice the phase that the floor's cycle-to-cycle "
            f"error builds up over their {periods} ring periods")
    gate("step_error_pct", results["step_error_pct"], results["step_bound_pct"])

    results["cpu_minutes"] = cpu_minutes()
    results["wall_minutes"] = (monotonic() - began) / 60
    say(f"{len(runner.names)} ngspice runs of the core")
    for name, value in results.items():
        say(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ModelError, WaveformError, KeyError, RuntimeError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
