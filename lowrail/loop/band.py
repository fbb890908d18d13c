"""Band and pump current of the controller"""

import numpy as np

from lowrail import fit, logic_run
from lowrail.loop.common import TARGET_HZ, BenchError, say

# the model bench's fit decks, run the same way so that both benches see the same band search
FIT_WORKERS = 4


def controller_settings(folder, header, netlist, vdd, corner):
    """Fit the model at this corner as the model bench does, reading from the fit cache each fit that a bench ran on
    the same inputs, and run its power-on to find the band, count and icp that the controller keeps. Returns the
    settings with the fit's values and path. folder is the bench's model folder within its run folder."""
    values = fit.run_fits(fit.FITS, folder / "fit", header, netlist, vdd, workers=FIT_WORKERS, cache=fit.CACHE,
                          by=f"the loop bench at {corner}", regulator_holds=fit.SHORT_HOLDS, tap_blocks=False)
    fit_path = folder / "fit.txt"
    fit.write_fit(fit_path, values, corner, "lowrail.loop_bench")
    try:
        settings = logic_run.controller_settings(fit_path, folder / "power_on")
    except logic_run.BenchError as error:
        raise BenchError(f"the controller's power-on on the model: {error}") from None
    say(f"band {settings['band']}, count {settings['count']}, icp {settings['icp']}: kept by the band search at "
        f"power-on on the model fitted at {corner} with the model bench's fit decks")
    return dict(settings, values=values, fit_path=fit_path)


def fitted_tuning(values, band):
    """vctrl and vreg for 400 MHz in a band, the slope against vctrl there, and the band's tuning table against vreg,
    from the ring table and the regulator's static line of a fit."""
    vregs = np.array([values[f"ring_vreg_{k}"] for k in range(len(fit.VREG_POINTS))])
    frequencies = np.array([values[f"ring_{band}_{k}"] for k in range(len(vregs))])
    if np.any(np.diff(vregs) <= 0) or np.any(np.diff(frequencies) <= 0):
        raise BenchError(f"band {band} does not tune upwards with vreg in the fit")
    if not frequencies[0] <= TARGET_HZ <= frequencies[-1]:
        raise BenchError(f"band {band} spans {frequencies[0] / 1e6:.1f} to {frequencies[-1] / 1e6:.1f} MHz over vreg "
                         f"{vregs[0]:.3f} to {vregs[-1]:.3f} V, which misses 400 MHz")
    vreg = float(np.interp(TARGET_HZ, frequencies, vregs))
    index = min(max(int(np.searchsorted(frequencies, TARGET_HZ)), 1), len(vregs) - 1)
    gain, offset = values["reg_gain"], values["reg_offset"]
    slope = (frequencies[index] - frequencies[index - 1]) / (vregs[index] - vregs[index - 1]) * gain
    vctrl = (vreg - offset) / gain
    say(f"  band {band} in the fit: " + ", ".join(f"{f / 1e6:.2f} MHz at {v:.3f} V" for f, v in zip(frequencies, vregs))
        + f"; 400 MHz at vreg {vreg:.4f} V, vctrl {vctrl:.4f} V through the regulator's line, "
        f"slope {slope / 1e9:.3f} GHz/V")
    return {"vctrl": vctrl, "vreg": vreg, "slope": slope, "vregs": vregs, "frequencies": frequencies}
