# Phase noise budget tests

import math
from pathlib import Path

import numpy as np
import pytest

from lowrail import loop_model
from lowrail import noise_budget as nb

FIT = Path(__file__).resolve().parent.parent / "model" / "fit_typical.txt"


def typical_loop():
    loop, _ = loop_model.fitted_loop(loop_model.read_fit(FIT))
    return loop


def quiet_sources(**given):
    values = {"ring_dbc": -300.0, "ring_offset_hz": 1e6, "r1_kelvin": 0.0, "pump_a2": 0.0, "pulse_share": 0.01,
              "regulator_v2": 0.0, "divider_dbc": -300.0, "buffer_dbc": -300.0, "reference_dbc": -300.0}
    values.update(given)
    return nb.Sources(**values)


def test_white_phase_noise_gives_its_known_jitter():
    f = nb.frequencies()
    density = np.full_like(f, 1e-14)
    expected = math.sqrt(1e-14 * (25e6 - 10e3)) / (2 * math.pi * 400e6)
    assert nb.rms_jitter(f, density) == pytest.approx(expected, rel=1e-9)
    assert nb.rms_jitter(f, 4 * density) == pytest.approx(2 * expected, rel=1e-9)


def test_dbc_is_twice_the_ssb_level():
    assert nb.phase_density(-150) == pytest.approx(2e-15)
    assert nb.phase_density(-147) == pytest.approx(2 * nb.phase_density(-150), rel=0.003)


def test_buffer_floor_alone_is_white():
    f = nb.frequencies()
    jitter, _ = nb.budget(typical_loop(), quiet_sources(buffer_dbc=-150.0), 1e9, f)
    expected = math.sqrt(2e-15 * (25e6 - 10e3)) / (2 * math.pi * 400e6)
    assert jitter["buffer"] == pytest.approx(expected, rel=1e-6)
    assert jitter["total"] == pytest.approx(expected, rel=1e-3)


def test_reference_is_multiplied_by_the_ratio_squared_inside_the_loop():
    f = np.array([10e3, 20e3])
    parts = nb.contributions(typical_loop(), quiet_sources(reference_dbc=-150.0), f, 1e9)
    assert parts["reference"][0] == pytest.approx(64 * 2e-15, rel=0.01)


def test_ring_noise_passes_above_the_loop_and_falls_as_one_over_f_squared():
    f = np.array([100e6, 200e6])
    parts = nb.contributions(typical_loop(), quiet_sources(ring_dbc=-100.0, ring_offset_hz=1e6), f, 1e9)
    assert parts["ring"][0] == pytest.approx(2e-10 * 1e-4, rel=0.02)
    assert parts["ring"][0] / parts["ring"][1] == pytest.approx(4, rel=0.02)


def test_ring_noise_is_suppressed_inside_the_loop():
    f = np.array([10e3])
    parts = nb.contributions(typical_loop(), quiet_sources(ring_dbc=-100.0, ring_offset_hz=1e6), f, 1e9)
    assert parts["ring"][0] < 1e-3 * 2e-10 * (1e6 / 10e3) ** 2


def test_r1_voltage_divides_between_the_capacitors_at_low_frequency():
    loop = typical_loop()
    low = abs(nb.filter_voltage_of_r1(loop, 1.0))
    assert low == pytest.approx(loop.c1 / (loop.c1 + loop.c2), rel=1e-4)
    assert abs(nb.filter_voltage_of_r1(loop, 1e9)) < 0.1


def test_pump_noise_follows_its_density_and_share():
    f = nb.frequencies()
    one, _ = nb.budget(typical_loop(), quiet_sources(pump_a2=1e-22, pulse_share=0.02), 1e9, f)
    four, _ = nb.budget(typical_loop(), quiet_sources(pump_a2=4e-22, pulse_share=0.02), 1e9, f)
    half, _ = nb.budget(typical_loop(), quiet_sources(pump_a2=1e-22, pulse_share=0.01), 1e9, f)
    assert four["pump"] == pytest.approx(2 * one["pump"], rel=1e-9)
    assert half["pump"] == pytest.approx(one["pump"] / math.sqrt(2), rel=1e-9)


def test_regulator_noise_follows_the_ring_gain():
    f = nb.frequencies()
    one, _ = nb.budget(typical_loop(), quiet_sources(regulator_v2=1e-16), 1e9, f)
    two, _ = nb.budget(typical_loop(), quiet_sources(regulator_v2=1e-16), 2e9, f)
    assert two["regulator"] == pytest.approx(2 * one["regulator"], rel=1e-9)


def test_garbled_densities_and_bands_fail():
    f = nb.frequencies()
    with pytest.raises(nb.BudgetError):
        nb.rms_jitter(f, -np.ones_like(f))
    with pytest.raises(nb.BudgetError):
        nb.rms_jitter(f[::-1], np.ones_like(f))
    with pytest.raises(nb.BudgetError):
        nb.rms_jitter(f, np.ones(3))
    with pytest.raises(nb.BudgetError):
        nb.rms_jitter(f, np.full_like(f, np.nan))
    with pytest.raises(nb.BudgetError):
        nb.frequencies(25e6, 10e3)
    with pytest.raises(nb.BudgetError):
        nb.budget(typical_loop(), quiet_sources(), 0.0, f)


def test_ring_flicker_corner_doubles_the_ring_at_the_corner():
    f = np.array([100e6, 400e6])
    loop = typical_loop()
    plain = nb.contributions(loop, quiet_sources(ring_dbc=-100.0), f, 1e9)["ring"]
    cornered = nb.contributions(loop, quiet_sources(ring_dbc=-100.0, ring_corner_hz=100e6), f, 1e9)["ring"]
    assert cornered[0] == pytest.approx(2 * plain[0], rel=1e-9)
    assert cornered[1] == pytest.approx(1.25 * plain[1], rel=1e-9)


def test_a_flat_table_matches_the_flat_level():
    f = nb.frequencies()
    flat, _ = nb.budget(typical_loop(), quiet_sources(regulator_v2=1e-16, pump_a2=1e-22), 1e9, f)
    table = ([1e3, 1e8], [1e-16, 1e-16])
    pump = ([1e3, 1e8], [1e-22, 1e-22])
    tabled, _ = nb.budget(typical_loop(), quiet_sources(regulator_table=table, pump_table=pump), 1e9, f)
    assert tabled["regulator"] == pytest.approx(flat["regulator"], rel=1e-9)
    assert tabled["pump"] == pytest.approx(flat["pump"], rel=1e-9)


def test_a_table_is_interpolated_on_log_scales():
    density = nb.spectrum(0.0, ([1e3, 1e5], [1e-12, 1e-14]), [1e4])
    assert density[0] == pytest.approx(1e-13, rel=1e-9)


def test_a_short_or_garbled_table_fails():
    f = nb.frequencies()
    with pytest.raises(nb.BudgetError):
        nb.budget(typical_loop(), quiet_sources(regulator_table=([1e5, 1e8], [1e-16, 1e-16])), 1e9, f)
    with pytest.raises(nb.BudgetError):
        nb.spectrum(0.0, ([1e8, 1e3], [1e-16, 1e-16]), [1e4])
    with pytest.raises(nb.BudgetError):
        nb.spectrum(0.0, ([1e3, 1e8], [1e-16, -1e-16]), [1e4])
