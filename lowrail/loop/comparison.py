"""Model against the transistor runs"""

import numpy as np

from lowrail import fit, model_step
from lowrail.loop.common import (MEASURED_CYCLES, REF_PERIOD, SETTLE_GROUP, SETTLE_LIMIT, START_ERROR, TARGET_HZ,
                                 TRIM, BenchError, say)
from lowrail.measure import settling, step_error

MODEL_LOCK_TRIALS = 4
MODEL_LOCK_DRIFT = 0.5e-12

# the model's own settling, started long and doubled until the settling test holds
MODEL_SETTLING_CYCLES = 200
MODEL_MAX_CYCLES = 1600


def comparison_fit(folder, header, netlist, vdd, corner, values, vctrl, icp):
    """The model's fit at this corner with the detector's charge balance found at the loop's vctrl and icp."""
    detector = fit.run_fits(["detector"], folder / "loop_fit", header, netlist, vdd, cache=fit.CACHE,
                            by=f"the loop bench's comparison at {corner}", tap_blocks=False, offset_at=vctrl,
                            offset_icp=icp)
    say(f"  pfd_offset {detector['pfd_offset'] * 1e12:.2f} ps at vctrl {vctrl:.4f} V and icp {icp}, against "
        f"{values['pfd_offset'] * 1e12:.2f} ps at {fit.OFFSET_VCTRL} V and icp {fit.OFFSET_ICP} in the model bench's "
        "fit")
    path = folder / "fit_loop.txt"
    fit.write_fit(path, dict(values, **detector), corner, "lowrail.loop_bench",
                  note=f"detector fitted with its charge balance at vctrl {vctrl:.4f} V and icp {icp}")
    return path


def model_lock(fit_path, band, icp, vctrl, slope, folder):
    """The control voltage at which the model's fb period equals the reference period, found from vctrl.

    Each trial starts the model in lock, fb on the reference, and reads the drift of fb over one reference cycle,
    since the pump sinks or sources next to nothing at a zero error.
    """
    for trial in range(1, MODEL_LOCK_TRIALS + 1):
        errors = model_step.step_errors(fit_path, band, icp, TRIM, vctrl, 0.0, 2, folder / f"lock_{trial}")
        drift = float(errors[1] - errors[0])
        say(f"  model at vctrl {vctrl:.5f} V: fb drifts {drift * 1e12:+.2f} ps in one reference cycle")
        if abs(drift) < MODEL_LOCK_DRIFT:
            return vctrl
        vctrl += drift / REF_PERIOD * TARGET_HZ / slope
    raise BenchError(f"the model's fb still drifts {drift * 1e12:+.2f} ps a cycle after {MODEL_LOCK_TRIALS} trials")


def model_comparison(fit_path, band, icp, vctrl, errors, name):
    """Largest difference between the model's and a run's phase error on the same step, in percent.

    The model starts at vctrl with the run's first phase error and runs as many reference edges as the run.
    """
    model = model_step.step_errors(fit_path, band, icp, TRIM, vctrl, float(errors[0]), len(errors),
                                   fit_path.parent / f"step_{name}")
    say(f"  model against {name}, phase error at each reference edge: "
        + " ".join(f"{error * 1e12:.1f}" for error in model) + " ps")
    return step_error(model, errors, START_ERROR) * 100


def model_settling(fit_path, band, icp, vctrl, first_error, least, folder):
    """The model's step from first_error until the settling test holds, at least least cycles long."""
    cycles = max(MODEL_SETTLING_CYCLES, least)
    while True:
        model = model_step.step_errors(fit_path, band, icp, TRIM, vctrl, float(first_error), cycles,
                                       folder / f"step_settling_{cycles}")
        test = settling(model, SETTLE_GROUP, SETTLE_LIMIT)
        say(f"  model step of {cycles} cycles: mean of the last two groups of {SETTLE_GROUP} "
            f"{test['earlier'] * 1e12:.2f} and {test['later'] * 1e12:.2f} ps, "
            f"{'holds' if test['settled'] else 'fails'}")
        if test["settled"]:
            return model
        if cycles >= MODEL_MAX_CYCLES:
            raise BenchError(f"the model had not settled after {cycles} reference cycles")
        cycles *= 2


def settled_mean(errors):
    """Mean of the last MEASURED_CYCLES phase errors."""
    errors = np.asarray(errors, dtype=float)
    if len(errors) < MEASURED_CYCLES:
        raise BenchError(f"{len(errors)} phase errors are fewer than {MEASURED_CYCLES}")
    return float(np.mean(errors[-MEASURED_CYCLES:]))
