"""Fit runs at one corner"""

from concurrent.futures import ThreadPoolExecutor

from lowrail.fit.deck import KIT_CELLS, LOWEST, FitError, Runner, say
from lowrail.fit.detector import OFFSET_ICP, OFFSET_VCTRL, fit_detector
from lowrail.fit.file import checked
from lowrail.fit.loop_filter import fit_filter
from lowrail.fit.pump import fit_pump
from lowrail.fit.regulator import STATIC_HOLDS, STEP_AT, fit_regulator
from lowrail.fit.ring import RING_STEP, fit_ring
from lowrail.fit.shared import cached_fit, fit_key
from lowrail.fit.start import fit_start

# longest first, so that fits run side by side end close together
FITS = ["regulator", "start", "ring_00", "ring_01", "ring_11", "detector", "pump", "filter"]


def fit_cells(name, tap_blocks):
    """Cells that the decks of one fit instantiate, beside the kit's."""
    tap = ["divider", "clock_switch"] if tap_blocks else []
    cells = {
        "detector": ["pfd", "charge_pump", "loop_filter", "divider", "clock_switch"],
        "pump": ["charge_pump"],
        "filter": ["loop_filter", "charge_pump"],
        "start": ["vco_core", "loop_filter", *tap],
    }.get(name, ["vco_core", *tap])
    return cells + KIT_CELLS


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


def run_fits(names, folder, header, netlist, vdd, workers=1, cache=None, by="", regulator_at=STEP_AT,
             regulator_holds=STATIC_HOLDS, ring_step=RING_STEP, tap_blocks=True, offset_at=OFFSET_VCTRL,
             offset_icp=OFFSET_ICP):
    """Run the named fits (any of FITS) at one corner, up to workers of them at once, and return their checked
    figures. The regulator's static line goes through regulator_at and 40 mV above it, with regulator_holds, and the
    tuning ramps take ring_step, which must be the step limit of the transistor runs that the model is compared with.
    tap_blocks=False loads the oscillator's tap with TAP_CAPACITORS in place of the divider and switch. The detector's
    charge balance is found at vctrl offset_at with the pump at code offset_icp.

    With a cache folder, each fit is read from it where a bench (by names this one) has run it on the same inputs,
    and written to it otherwise. Each fit's decks include only its own cells, so that a change to another cell
    leaves its figures in the cache."""
    unknown = [name for name in names if name not in FITS]
    if unknown:
        raise FitError(f"no fit named {', '.join(unknown)}")
    options = {"regulator_at": regulator_at, "regulator_holds": regulator_holds, "ring_step": ring_step,
               "tap_blocks": tap_blocks, "offset_at": offset_at, "offset_icp": offset_icp}
    runner = Runner(folder, header, netlist, vdd, tap_blocks)

    def one(name):
        own = runner.for_cells(name, fit_cells(name, tap_blocks))

        def run():
            return run_fit(own, name, regulator_at, regulator_holds, ring_step, offset_at, offset_icp)

        if cache is None:
            return run()
        return cached_fit(cache, fit_key(name, own.deck_inputs, vdd, options), by, folder, run, f"fit {name}")

    with ThreadPoolExecutor(max_workers=workers) as pool:
        found = list(pool.map(one, names))
    say(f"  {len(names)} fits, {runner.cpu_seconds / 60:.2f} CPU minutes in the {runner.runs} decks run here")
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
