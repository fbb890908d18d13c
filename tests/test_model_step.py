# Model step response tests

from pathlib import Path

import numpy as np
import pytest

from lowrail.loop_model import fitted_loop, frequency_at, read_fit
from lowrail.model_step import ModelError, read_edges, step_errors

CASES = Path(__file__).parent / "cases"
FIT = CASES / "fit_handmade.txt"
VCTRL = 1.027405  # the hand-made fit's lock point, from its tuning curve
START_ERROR = 0.5e-9
REF_PERIOD = 20e-9


def first_correction(fit, vctrl, start_error):
    """The fb edge after the first pump pulse, from the filter, regulator and ring equations, by small steps."""
    step = 0.2e-12
    vreg_points = np.array([fit[f"ring_vreg_{k}"] for k in range(5)])
    freq_points = np.array([fit[f"ring_01_{k}"] for k in range(5)])
    pump_volts = [0.80, 1.05, 1.30]
    up = np.interp(vctrl, pump_volts, [fit[f"icp_up_01_{name}"] for name in ("0v80", "1v05", "1v30")])
    down = np.interp(vctrl, pump_volts, [fit[f"icp_dn_01_{name}"] for name in ("0v80", "1v05", "1v30")])
    tau_regulator = 1 / (2 * np.pi * fit["reg_bandwidth"])
    target = fit["reg_gain"] * vctrl + fit["reg_offset"]

    # reference edge at 0, fb edge at start_error, dn ends tau_pfd after fb and up pfd_offset before dn
    end = start_error + fit["tau_pfd"]
    up_end = end - fit["pfd_offset"]
    ring_edge = start_error - fit["fb_delay"] - fit["buffer_delay"]
    vc2, vc1, vreg, cycles, time = vctrl, vctrl, target, 0.0, 0.0
    while cycles < 8:
        current = (up if time < up_end else 0.0) - (down if start_error <= time < end else 0.0)
        through_r1 = (vc2 - vc1) / fit["r1"]
        vc2 += (current - through_r1) / fit["c2"] * step
        vc1 += through_r1 / fit["c1"] * step
        vreg += (fit["reg_gain"] * vc2 + fit["reg_offset"] - vreg) / tau_regulator * step
        if time >= ring_edge:
            cycles += frequency_at(vreg_points, freq_points, vreg) * step
        time += step
    return time + fit["fb_delay"] + fit["buffer_delay"] - REF_PERIOD


@pytest.fixture(scope="module")
def errors(tmp_path_factory):
    return step_errors(FIT, "01", "01", "100", VCTRL, START_ERROR, 60, tmp_path_factory.mktemp("step"))


def test_first_error_is_the_start_error(errors):
    print(f"phase errors (ps): {np.round(errors[:8] * 1e12, 1)}")
    assert len(errors) == 60
    assert errors[0] == pytest.approx(START_ERROR, abs=1e-15)


def test_first_correction_follows_the_equations(errors):
    expected = first_correction(read_fit(FIT), VCTRL, START_ERROR)
    print(f"second error {errors[1] * 1e12:.2f} ps, from the equations {expected * 1e12:.2f} ps")
    assert START_ERROR - expected > 50e-12
    assert errors[1] == pytest.approx(expected, abs=1e-12)


def static_error(fit, vctrl):
    """Phase error, fb late, at which the up and dn pulses carry equal charge."""
    pump_volts = [0.80, 1.05, 1.30]
    up = np.interp(vctrl, pump_volts, [fit[f"icp_up_01_{name}"] for name in ("0v80", "1v05", "1v30")])
    down = np.interp(vctrl, pump_volts, [fit[f"icp_dn_01_{name}"] for name in ("0v80", "1v05", "1v30")])
    return fit["tau_pfd"] * down / up - fit["tau_pfd"] + fit["pfd_offset"]


def test_error_settles(errors):
    static = static_error(read_fit(FIT), VCTRL)
    assert np.all(np.abs(errors[40:] - static) < 0.05 * START_ERROR)
    assert abs(errors[-1] - static) < abs(errors[40] - static)


def test_locks_with_fb_late_by_the_skew(tmp_path):
    fit = read_fit(FIT)
    static = static_error(fit, VCTRL)
    errors = step_errors(FIT, "01", "01", "100", VCTRL, START_ERROR, 200, tmp_path)
    print(f"static phase error {np.mean(errors[-20:]) * 1e12:.2f} ps, from the pulse widths {static * 1e12:.2f} ps")
    assert static == pytest.approx(fit["pfd_offset"], abs=2e-12)
    assert np.mean(errors[-20:]) == pytest.approx(static, abs=1e-12)


def test_late_reference_is_corrected_the_other_way(tmp_path):
    errors = step_errors(FIT, 1, 1, 4, VCTRL, -START_ERROR, 4, tmp_path)
    assert errors[0] == pytest.approx(-START_ERROR, abs=1e-15)
    assert -START_ERROR < errors[1] < 0


# inputs that must fail
def test_missing_fit_fails(tmp_path):
    with pytest.raises(ModelError, match="no fit file"):
        step_errors(tmp_path / "absent.txt", "01", "01", "100", VCTRL, START_ERROR, 4, tmp_path)


def test_fit_without_a_name_fails(tmp_path):
    fit = tmp_path / "fit.txt"
    fit.write_text("\n".join(line for line in FIT.read_text().splitlines() if not line.startswith("ref_delay")))
    with pytest.raises(ModelError, match="failed"):
        step_errors(fit, "01", "01", "100", VCTRL, START_ERROR, 4, tmp_path)


def test_stopped_ring_fails(tmp_path):
    with pytest.raises(ModelError, match="failed"):
        step_errors(FIT, "01", "01", "100", 0.3, START_ERROR, 4, tmp_path)


@pytest.mark.parametrize("band, icp, trim, cycles", [("2", "01", "100", 4), ("01", 5, "100", 4),
                                                      ("01", "01", "10", 4), ("01", "01", "100", 0)])
def test_bad_setting_fails(tmp_path, band, icp, trim, cycles):
    with pytest.raises(ModelError):
        step_errors(FIT, band, icp, trim, VCTRL, START_ERROR, cycles, tmp_path)


def test_garbled_edge_line_fails():
    with pytest.raises(ModelError, match="garbled"):
        read_edges(["ref 1.0e-9", "fb one"])


def laplace_step(loop, start_error, cycles):
    """Phase error of the s-domain loop after a reference step, at each reference edge, by a shifted inverse FFT."""
    span = cycles * REF_PERIOD
    count = 2**18
    step = 4 * span / count
    shift = 2 / span
    s = shift + 2j * np.pi * np.fft.fftfreq(count, step)
    series = loop.c1 * loop.c2 / (loop.c1 + loop.c2)
    impedance = (1 + s * loop.r1 * loop.c1) / (s * (loop.c1 + loop.c2) * (1 + s * loop.r1 * series))
    gain = (loop.icp / (2 * np.pi) * impedance / (1 + s / (2 * np.pi * loop.reg_bandwidth))
            * 2 * np.pi * loop.kvco / s / loop.ratio * np.exp(-s * loop.delay))
    time = np.arange(count) * step
    error = np.real(np.fft.ifft(start_error / s / (1 + gain))) / step * np.exp(shift * time)
    return np.interp(np.arange(cycles) * REF_PERIOD, time, error)


def test_undershoot_agrees_with_the_loop_model(errors):
    # The half-period delay of the s-domain loop acts later than the detector's own pulses, so its undershoot is larger.
    # The linear loop settles at zero, so it takes the step from the model's static phase error.
    fit = read_fit(FIT)
    loop, _ = fitted_loop(fit)
    static = static_error(fit, VCTRL)
    predicted = static + laplace_step(loop, START_ERROR - static, len(errors))
    print(f"undershoot {errors.min() * 1e12:.1f} ps in the model, {predicted.min() * 1e12:.1f} ps in the s-domain loop")
    assert errors.min() < 0
    assert errors.min() == pytest.approx(predicted.min(), rel=0.2)
    assert np.argmin(errors) == pytest.approx(np.argmin(predicted), abs=3)
