"""Spur bench readings"""

import math

import numpy as np
import pytest

from lowrail.loop.common import PUMP_LEAD, REF_HZ, REF_PERIOD
from lowrail.spur_bench import (SpurBenchError, balance_errors, judge_bound, line_zero, path_offset, placement, regulator_gain, separation,
                                static_error, tone)


# settled error
def test_weak_up_source_puts_fb_late():
    assert static_error(1.5e-9, 20e-6, 40e-6) == pytest.approx(1.5e-9)


def test_weak_down_source_puts_fb_early():
    assert static_error(1.5e-9, 40e-6, 20e-6) == pytest.approx(-1.5e-9)


def test_small_mismatch_scales_with_reset_delay():
    assert static_error(0.3e-9, 40e-6, 41e-6) == pytest.approx(0.3e-9 / 40)


@pytest.mark.parametrize("tau, up, down", [(0, 1e-6, 1e-6), (1e-9, -1e-6, 1e-6), (1e-9, 1e-6, math.nan)])
def test_settled_error_refuses_bad_inputs(tau, up, down):
    with pytest.raises(SpurBenchError):
        static_error(tau, up, down)


def test_path_offset_removes_the_fit_points_mismatch():
    values = {"pfd_offset": 30e-12, "tau_pfd": 0.3e-9, "icp_up_01_1v05": 40e-6, "icp_dn_01_1v05": 42e-6}
    assert path_offset(values) == pytest.approx(30e-12 - 15e-12)


# tone and regulator gain
def waveform(amplitude, phase=0.4, drift=2e-3, stop=100e-9, step=7e-12):
    time = np.arange(0, stop + step, step)
    return time, 1.05 + drift * time / stop + amplitude * np.cos(2 * math.pi * REF_HZ * time + phase)


def test_tone_reads_a_known_amplitude_under_drift():
    time, values = waveform(3e-4)
    assert abs(tone(time, values, REF_HZ, 20e-9, 100e-9)) == pytest.approx(3e-4, rel=0.01)


def test_tone_reads_its_phase():
    time, values = waveform(3e-4, phase=0.0)
    found = tone(time, values, REF_HZ, 20e-9, 100e-9)
    assert found.real == pytest.approx(3e-4, rel=0.01)
    assert abs(found.imag) < 1e-5


@pytest.mark.parametrize("start, stop", [(-1e-9, 50e-9), (20e-9, 120e-9), (20e-9, 30e-9)])
def test_tone_refuses_a_window_it_cannot_read(start, stop):
    time, values = waveform(3e-4)
    with pytest.raises(SpurBenchError):
        tone(time, values, REF_HZ, start, stop)


def test_tone_refuses_a_garbled_waveform():
    time, values = waveform(3e-4)
    values[100] = math.nan
    with pytest.raises(SpurBenchError):
        tone(time, values, REF_HZ, 20e-9, 100e-9)


def table(control, regulated):
    time, vctrl = waveform(control)
    _, vreg = waveform(regulated, phase=-0.5)
    return {"time": time, "v(xcore.vctrl)": vctrl, "v(xcore.xvco.vreg)": vreg}


def test_regulator_gain_is_vreg_over_vctrl():
    assert regulator_gain(table(1e-3, 0.4e-3), 20e-9, 100e-9) == pytest.approx(0.4, rel=0.01)


def test_regulator_gain_refuses_swapped_nodes():
    with pytest.raises(SpurBenchError):
        regulator_gain(table(0.4e-3, 1e-3), 20e-9, 100e-9)


def test_regulator_gain_needs_both_nodes():
    readings = table(1e-3, 0.4e-3)
    del readings["v(xcore.xvco.vreg)"]
    with pytest.raises(KeyError):
        regulator_gain(readings, 20e-9, 100e-9)


# balanced code and bound
def test_separation_of_the_balanced_code():
    assert separation(-45.0, -60.0) == pytest.approx(15.0)


def test_separation_keeps_its_sign_in_both_orders():
    assert separation(-60.0, -45.0) == pytest.approx(-15.0)
    assert separation(-45.0, -50.0) == pytest.approx(5.0)


@pytest.mark.parametrize("mismatched, balanced", [(math.nan, -60.0), (-45.0, math.inf)])
def test_separation_refuses_a_garbled_reading(mismatched, balanced):
    with pytest.raises(SpurBenchError):
        separation(mismatched, balanced)


def test_bound_within_its_share_of_the_margin():
    judge_bound(2.0, 0.1)


def test_bound_over_its_share_of_the_margin_fails():
    with pytest.raises(SpurBenchError):
        judge_bound(2.0, 2.5)


def test_bound_of_a_missed_row_is_not_judged():
    judge_bound(7.0, 5.0)


# placement
def lead(fb_edge=100e-9, ref_path=0.3e-9):
    return {"fb_edges": np.array([fb_edge]), "measured": 400e6, "ref_path": ref_path}


@pytest.mark.parametrize("placed", [1.5e-9, -1.5e-9, 20e-12])
def test_pump_starts_before_the_first_edge_at_the_detector(placed):
    free = lead()
    begin = 100.5e-9
    first_ref, pump_on = placement(begin, free, placed)
    first_fb = first_ref + placed + free["ref_path"]
    assert pump_on == pytest.approx(min(first_ref + free["ref_path"], first_fb) - PUMP_LEAD)
    assert pump_on - begin >= 1.2e-9
    assert first_ref > begin


def test_late_fb_places_the_reference_ahead():
    free = lead()
    late, _ = placement(100.5e-9, free, 1.0e-9)
    early, _ = placement(100.5e-9, free, -1.0e-9)
    assert (early - late) % (8 / 400e6) == pytest.approx(2.0e-9, abs=1e-12)
    assert REF_PERIOD > 0


# balance runs
def test_balance_errors_bracket_a_large_estimate():
    errors = balance_errors(1.5e-9)
    assert errors[2] == pytest.approx(1.5e-9)
    assert errors[0] == pytest.approx(1.14e-9)
    assert errors[-1] == pytest.approx(2.4e-9)


def test_balance_errors_keep_a_least_step_near_zero():
    errors = balance_errors(-5e-12)
    assert np.diff(errors) == pytest.approx([20e-12] * 7)
    assert errors[0] < -5e-12 < errors[-1]


def test_line_zero_of_readings_that_keep_one_sign():
    errors = [1.2e-9, 1.4e-9, 1.6e-9]
    charges = [24e-6 * (error - 2.0e-9) for error in errors]
    assert line_zero(errors, charges) == pytest.approx(2.0e-9)


def test_line_zero_refuses_a_falling_charge():
    with pytest.raises(SpurBenchError):
        line_zero([0.0, 1e-11, 2e-11], [1e-15, 0.0, -1e-15])
