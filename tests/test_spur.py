# Mismatch spur expression tests

import math

import numpy as np
import pytest

from lowrail import spur

F_REF = 50e6
K_VCO = 739e6
IMPEDANCE = 1.1e3
TAU = 1.45e-9
NOMINAL = 50e-6


def locked_current(up, down, tau, points=200000):
    """One reference period of the pump's net current in lock: both sources on for tau, and the weaker one alone for
    as long as it takes to cancel the overlap's charge."""
    period = 1 / F_REF
    time = (np.arange(points) + 0.5) * period / points
    alone = tau * abs(up - down) / min(up, down)
    current = np.zeros(points)
    lone = up if up < down else -down
    current[time < alone] = lone
    current[(time >= alone) & (time < alone + tau)] = up - down
    return time, current


def fourier_sideband_dbc(up, down, tau):
    """Single sideband from the f_ref term of the locked current through the filter impedance and K_VCO."""
    time, current = locked_current(up, down, tau)
    period = 1 / F_REF
    term = np.mean(current * np.exp(-2j * np.pi * F_REF * time))
    ripple = 2 * abs(term) * IMPEDANCE
    deviation = K_VCO * ripple / F_REF
    return 20 * math.log10(deviation / 2), period


@pytest.mark.parametrize("share", [0.2, 0.5])
@pytest.mark.parametrize("up_weaker", [True, False])
def test_expression_meets_the_fourier_series_at_both_signs(share, up_weaker):
    weak, strong = NOMINAL * (1 - share), NOMINAL
    up, down = (weak, strong) if up_weaker else (strong, weak)
    expected, _ = fourier_sideband_dbc(up, down, TAU)
    found = spur.mismatch_spur_dbc(K_VCO, up, down, TAU, F_REF, IMPEDANCE)
    assert found == pytest.approx(expected, abs=0.05)


def test_sideband_is_half_the_peak_deviation():
    peak = spur.peak_deviation_db(K_VCO, 25e-6, 25e-6, TAU, F_REF, IMPEDANCE)
    assert spur.sideband_dbc(K_VCO, 25e-6, 25e-6, TAU, F_REF, IMPEDANCE) == pytest.approx(peak - 6.0206, abs=1e-3)


def test_nominal_current_in_place_of_the_lone_source_reads_low():
    # with up at half the nominal current the nominal current puts the spur 2.4 dB low
    expected, _ = fourier_sideband_dbc(NOMINAL / 2, NOMINAL, TAU)
    nominal = spur.sideband_dbc(K_VCO, NOMINAL, NOMINAL / 2, TAU, F_REF, IMPEDANCE)
    assert expected - nominal == pytest.approx(2.43, abs=0.1)


def test_twice_the_mismatch_or_the_gain_adds_6_db():
    one = spur.sideband_dbc(K_VCO, 40e-6, 2e-6, 150e-12, F_REF, IMPEDANCE)
    assert spur.sideband_dbc(2 * K_VCO, 40e-6, 2e-6, 150e-12, F_REF, IMPEDANCE) == pytest.approx(one + 6.0206, abs=1e-3)
    assert spur.sideband_dbc(K_VCO, 40e-6, 4e-6, 150e-12, F_REF, IMPEDANCE) > one + 5.5


def test_lone_source_is_the_weaker_in_either_order():
    assert spur.lone_source(40e-6, 50e-6) == pytest.approx((40e-6, 10e-6))
    assert spur.lone_source(50e-6, 40e-6) == pytest.approx((40e-6, 10e-6))


def test_filter_impedance_known_answers():
    # far above the zero and the pole C2 alone is left
    assert spur.filter_impedance(1e3, 100e-12, 5e-12, 5e9) == pytest.approx(1 / (2 * math.pi * 5e9 * 5e-12), rel=0.02)
    # with a huge C1 and a tiny C2 it is R1
    assert spur.filter_impedance(1e3, 1.0, 1e-18, 1e6) == pytest.approx(1e3, rel=1e-6)


@pytest.mark.parametrize("inputs", [
    (K_VCO, 0.0, 40e-6),
    (K_VCO, -40e-6, 40e-6),
    (K_VCO, float("nan"), 40e-6),
    (K_VCO, 40e-6, 40e-6),
])
def test_missing_or_garbled_currents_fail(inputs):
    k_vco, up, down = inputs
    with pytest.raises(spur.SpurError):
        spur.mismatch_spur_dbc(k_vco, up, down, TAU, F_REF, IMPEDANCE)


def test_garbled_delay_or_impedance_fails():
    with pytest.raises(spur.SpurError):
        spur.sideband_dbc(K_VCO, 40e-6, 2e-6, -1e-12, F_REF, IMPEDANCE)
    with pytest.raises(spur.SpurError):
        spur.filter_impedance(1e3, 0.0, 5e-12, F_REF)
