# Supply ripple jitter tests

import math
from pathlib import Path

import numpy as np
import pytest

from lowrail import loop_model
from lowrail import supply_jitter as sj

FIT = Path(__file__).resolve().parent.parent / "model" / "fit_typical.txt"
RIPPLE_HZ = [2e6, 4e6, 6e6, 10e6, 20e6]


def typical_loop():
    loop, _ = loop_model.fitted_loop(loop_model.read_fit(FIT))
    return loop


def sensitivities(ring=0.0, path=0.0, ripple_ring=None, ripple_path=None):
    return sj.Sensitivities(ring, path, RIPPLE_HZ, ripple_ring or [0.0] * 5, ripple_path or [0.0] * 5)


def test_sweep_has_twenty_points_a_decade_over_the_band():
    f = sj.sweep()
    assert f[0] == pytest.approx(100e3) and f[-1] == pytest.approx(20e6)
    assert len(f) == int(round(20 * math.log10(200))) + 1


def test_path_delay_passes_inside_the_loop():
    # 1 ps/mV of path difference and 5 mV peak give 5 ps of amplitude, 10 ps peak-to-peak, well inside the loop
    loop = typical_loop()
    _, path = sj.time_error(loop, sensitivities(path=1e-9), np.array([100e3]))
    assert path[0] == pytest.approx(5e-12, rel=0.01)
    pp, at = sj.supply_dj_pp(loop, sensitivities(path=1e-9), np.array([100e3, 110e3]))
    assert pp == pytest.approx(2 * 5e-12 * abs(loop_model.jitter_transfer(loop, at)), rel=1e-9)


def test_ring_swing_known_answer_above_the_loop():
    # 1 MHz/V of ring swing at 20 MHz and 5 mV: 5 kHz over 20 MHz, 2.5e-4 rad, high-passed by the error transfer
    loop = typical_loop()
    f = np.array([20e6])
    ring, _ = sj.time_error(loop, sensitivities(ripple_ring=[1e6] * 5), f)
    expected = 5e3 / 20e6 * abs(loop_model.error_transfer(loop, 20e6)) / (2 * math.pi * 400e6)
    assert ring[0] == pytest.approx(expected, rel=1e-9)


def test_ring_swing_is_held_down_inside_the_loop():
    loop = typical_loop()
    ring, _ = sj.time_error(loop, sensitivities(ring=1e6), np.array([100e3]))
    assert ring[0] < 0.1 * 5e3 / 100e3 / (2 * math.pi * 400e6)


def test_twice_the_ripple_is_twice_the_jitter():
    loop = typical_loop()
    given = sensitivities(ring=2e8, path=0.3e-9, ripple_ring=[3e8] * 5, ripple_path=[0.2e-9] * 5)
    one, _ = sj.supply_dj_pp(loop, given)
    two, _ = sj.supply_dj_pp(loop, given, volts=10e-3)
    assert two == pytest.approx(2 * one, rel=1e-9)


def test_static_figures_serve_below_2_mhz_and_the_transient_ones_above():
    given = sensitivities(ring=1e8, path=1e-12, ripple_ring=[2e8, 3e8, 4e8, 5e8, 6e8],
                          ripple_path=[2e-12, 3e-12, 4e-12, 5e-12, 6e-12])
    ring, path = sj.swings(given, np.array([1e6, 2e6, 3e6, 20e6]))
    assert list(ring) == pytest.approx([1e8, 2e8, 2e8 + 1e8 * math.log10(1.5) / math.log10(2), 6e8])
    assert path[0] == pytest.approx(1e-12) and path[-1] == pytest.approx(6e-12)


def test_largest_point_is_picked_whichever_comes_first():
    loop = typical_loop()
    rising = sensitivities(ripple_path=[1e-12, 1e-12, 1e-12, 1e-12, 200e-12])
    falling = sensitivities(ripple_path=[200e-12, 1e-12, 1e-12, 1e-12, 1e-12])
    _, at_rising = sj.supply_dj_pp(loop, rising, np.array([2e6, 20e6]))
    _, at_falling = sj.supply_dj_pp(loop, falling, np.array([2e6, 20e6]))
    assert at_rising == pytest.approx(20e6) and at_falling == pytest.approx(2e6)


def test_garbled_or_short_sensitivities_fail():
    loop = typical_loop()
    with pytest.raises(sj.SupplyError):
        sj.supply_dj_pp(loop, sj.Sensitivities(1e8, 1e-12, [2e6], [1e8], [1e-12]))
    with pytest.raises(sj.SupplyError):
        sj.supply_dj_pp(loop, sensitivities(ring=float("nan")))
    with pytest.raises(sj.SupplyError):
        sj.supply_dj_pp(loop, sensitivities(ripple_ring=[-1.0] * 5))
    with pytest.raises(sj.SupplyError):
        sj.supply_dj_pp(loop, sj.Sensitivities(1e8, 1e-12, RIPPLE_HZ[::-1], [1e8] * 5, [1e-12] * 5))
    with pytest.raises(sj.SupplyError):
        sj.supply_dj_pp(loop, sj.Sensitivities(1e8, 1e-12, RIPPLE_HZ[:4], [1e8] * 4, [1e-12] * 4))
