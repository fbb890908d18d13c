"""Model bench"""

import os
import sys
from pathlib import Path

from lowrail import fit
from lowrail.logic_run import cpu_minutes, run_bench
from lowrail.loop_model import fitted_loop, loop_figures, read_fit
from lowrail.netlist import CELLS, NetlistError, count_devices, subcircuits
from lowrail.noise_budget import budget
from lowrail.noise_runs import noise_sources, report
from lowrail.supply_bench import supply_figures
from lowrail.waveform import WaveformError


# fit decks run side by side, each on one thread
FIT_WORKERS = 4


class BenchError(RuntimeError):
    """A part of the model bench that failed."""


def say(text):
    print(text, flush=True)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    say(f"model bench at {corner}, vdd {vdd} V")

    # show that every cell is transistors
    for cell, count in count_devices(subcircuits(netlist.read_text()), CELLS).items():
        say(f"  {cell}: {count} kit devices")

    # fit every block at this corner, four fits at a time, or read those that a bench ran on the same inputs
    values = fit.run_fits(fit.FITS, folder / "fit", header, netlist, vdd, workers=FIT_WORKERS, cache=fit.CACHE,
                          by=f"the model bench at {corner}", regulator_holds=fit.SHORT_HOLDS, tap_blocks=False)
    fit_path = folder / "fit.txt"
    fit.write_fit(fit_path, values, corner, "lowrail.model_bench")
    say(f"fit written to {fit_path}")
    for name in fit.NAMES:
        say(f"  {name} {values[name]:.6g}")

    # loop figures and the self-checking bench, each reported apart
    # Their own errors are caught here so that every figure that can be had is printed; any of them fails the bench.
    results, failed = {}, []
    try:
        loop = loop_figures(fit_path)
        results["peaking_db"] = loop["peaking_db"]
        results["phase_margin_deg"] = loop["phase_margin_deg"]
    except Exception as error:
        failed.append(f"the loop model failed: {error}")
    try:
        sequence = run_bench(str(fit_path), str(folder / "logic"), "model")
        results["assert_failures"] = sequence["assert_failures"]
        if "lock_time_us" in sequence:
            results["lock_time_us"] = sequence["lock_time_us"]
        else:
            say("power-on never reached lock, so lock_time_us is not printed")
    except Exception as error:
        failed.append(f"the self-checking bench failed: {error}")

    # jitter from the ring's impulse sensitivity and .noise of the sources, an estimate
    try:
        sources, ring_gain, _ = noise_sources(folder / "noise", header, netlist, vdd, fit_path, cache=fit.CACHE,
                                              by=f"the model bench at {corner}")
        jitter, parts = budget(fitted_loop(read_fit(fit_path))[0], sources, ring_gain)
        report(folder / "phase_noise.txt", jitter, parts, corner)
        results["jitter_rms_ps"] = jitter["total"] * 1e12
    except Exception as error:
        failed.append(f"the noise budget failed: {error}")

    # supply ripple through the fitted loop
    # The supply runs take about fifty CPU minutes, so they are left out once an earlier part has failed or an
    # assertion has, as under the planted divider fault at every corner. supply_dj_pp_ps is then not printed, so its
    # row has no value and fails, while the bench still prints its other figures and exits normally.
    if failed or results.get("assert_failures") != 0:
        say("the supply runs were not run, because an earlier part of the bench failed, so supply_dj_pp_ps is not "
            "printed")
    else:
        try:
            supply = supply_figures(folder / "supply", header, netlist, vdd, corner, fit_path)
            results["supply_dj_pp_ps"] = supply["supply_dj_pp_ps"]
            results["supply_dj_floor_ps"] = supply["supply_dj_floor_ps"]
        except Exception as error:
            failed.append(f"the supply bench failed: {error}")
    results["cpu_minutes"] = cpu_minutes()

    # report
    for name, value in results.items():
        say(f"{name} = {value:.4g}")
    if failed:
        raise BenchError("; ".join(failed))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, NetlistError, fit.FitError, WaveformError, KeyError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
