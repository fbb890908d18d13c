# Loop model tests

import math
from pathlib import Path

import numpy as np
import pytest

from lowrail.loop_model import (Loop, LoopError, error_transfer, figures, fitted_loop, jitter_transfer, lock_vctrl,
                                loop_figures, read_fit)

CASES = Path(__file__).parent / "cases"
FIT = CASES / "fit_handmade.txt"


def textbook_loop(icp=40e-6, r1=3.3e3):
    """A second-order loop: no C2, no regulator pole and no delay."""
    return Loop(icp=icp, r1=r1, c1=122e-12, c2=0.0, kvco=0.84e9, ratio=8, ref_hz=50e6)


def textbook_figures(loop):
    """Natural frequency, damping, and the closed forms of the second-order loop's figures."""
    wn = math.sqrt(loop.icp * loop.kvco / (loop.c1 * loop.ratio))
    zeta = loop.r1 / 2 * math.sqrt(loop.icp * loop.kvco * loop.c1 / loop.ratio)
    a = 1 + 2 * zeta**2
    bandwidth = wn * math.sqrt(a + math.sqrt(a**2 + 1)) / (2 * math.pi)
    x2 = (math.sqrt(1 + 8 * zeta**2) - 1) / (4 * zeta**2)
    peak = (1 + 4 * zeta**2 * x2) / ((1 - x2) ** 2 + 4 * zeta**2 * x2)
    crossing = 2 * zeta**2 + math.sqrt(4 * zeta**4 + 1)
    margin = math.degrees(math.atan(2 * zeta * math.sqrt(crossing)))
    return {
        "bandwidth_hz": bandwidth,
        "peaking_db": 10 * math.log10(peak),
        "crossover_hz": wn * math.sqrt(crossing) / (2 * math.pi),
        "phase_margin_deg": margin,
        "zeta": zeta,
    }


# known answers
@pytest.mark.parametrize("r1", [3.3e3, 1.5e3, 800.0])
def test_second_order_loop_gives_its_textbook_figures(r1):
    loop = textbook_loop(r1=r1)
    expected = textbook_figures(loop)
    found = figures(loop)
    print(f"zeta {expected['zeta']:.3f}: peaking {found['peaking_db']:.4f} dB, bandwidth {found['bandwidth_hz'] / 1e6:.4f} MHz")
    assert found["peaking_db"] == pytest.approx(expected["peaking_db"], rel=1e-4)
    assert found["bandwidth_hz"] == pytest.approx(expected["bandwidth_hz"], rel=1e-5)
    assert found["crossover_hz"] == pytest.approx(expected["crossover_hz"], rel=1e-5)
    assert found["phase_margin_deg"] == pytest.approx(expected["phase_margin_deg"], abs=1e-3)


def test_zeta_of_0_707_gives_2_1_db_and_2_06_wn():
    # R1 chosen for zeta = 1/sqrt(2)
    loop = textbook_loop()
    loop.r1 = 2 * (1 / math.sqrt(2)) / math.sqrt(loop.icp * loop.kvco * loop.c1 / loop.ratio)
    wn = math.sqrt(loop.icp * loop.kvco / (loop.c1 * loop.ratio))
    found = figures(loop)
    assert found["peaking_db"] == pytest.approx(2.09, abs=0.01)
    assert found["bandwidth_hz"] == pytest.approx(2.058 * wn / (2 * math.pi), rel=1e-3)


def test_double_pump_current_is_seen():
    single, double = figures(textbook_loop()), figures(textbook_loop(icp=80e-6))
    expected = textbook_figures(textbook_loop(icp=80e-6))
    assert double["bandwidth_hz"] == pytest.approx(expected["bandwidth_hz"], rel=1e-5)
    assert double["bandwidth_hz"] / single["bandwidth_hz"] > 1.5


def test_transfer_is_one_at_low_frequency():
    assert abs(jitter_transfer(textbook_loop(), 1.0) - 1) < 1e-6
    assert abs(error_transfer(textbook_loop(), 1.0)) < 1e-6


def test_error_and_jitter_transfers_add_to_one():
    frequencies = [1e5, 1e6, 3e6, 1e8]
    loop = textbook_loop()
    assert max(abs(error_transfer(loop, frequencies) + jitter_transfer(loop, frequencies) - 1)) < 1e-12
    assert abs(error_transfer(loop, 1e9)) == pytest.approx(1, abs=1e-3)


# sign and stability
def test_negative_gain_is_refused():
    loop = textbook_loop()
    loop.kvco = -loop.kvco
    with pytest.raises(LoopError, match="positive"):
        figures(loop)
    loop = textbook_loop(icp=-40e-6)
    with pytest.raises(LoopError, match="positive"):
        figures(loop)


def test_delay_and_regulator_pole_cost_margin():
    plain = figures(textbook_loop())
    loop = textbook_loop()
    loop.c2, loop.reg_bandwidth, loop.delay = 2.5e-12, 40e6, 10e-9
    slowed = figures(loop)
    assert slowed["phase_margin_deg"] < plain["phase_margin_deg"] - 10
    assert slowed["peaking_db"] > plain["peaking_db"]


def test_unstable_loop_is_refused():
    loop = textbook_loop()
    loop.c2, loop.reg_bandwidth, loop.delay = 2.5e-12, 2e6, 100e-9
    with pytest.raises(LoopError, match="unstable"):
        figures(loop)


# fitted loop
def blended_segment(points, mhz):
    """The ring model's curve between the second and third of four table points, as a cubic in v (numpy order)."""
    before = np.polyfit(points[0:3], mhz[0:3], 2)
    after = np.polyfit(points[1:4], mhz[1:4], 2)
    share = np.array([1 / (points[2] - points[1]), -points[1] / (points[2] - points[1])])
    return np.polyadd(np.polymul(np.polysub([1.0], share), before), np.polymul(share, after))


def crossing_of(curve, low, high, mhz):
    """The one v between low and high where a polynomial curve reads mhz."""
    roots = [root.real for root in np.roots(np.polysub(curve, [mhz])) if abs(root.imag) < 1e-9]
    inside = [root for root in roots if low <= root <= high]
    assert len(inside) == 1
    return inside[0]


# band 01 and 11 of the hand-made fit, 0.80 to 1.175 V
CURVE_01 = blended_segment([0.800, 0.925, 1.050, 1.175], [225.0, 317.0, 423.0, 532.0])
CURVE_11 = blended_segment([0.800, 0.925, 1.050, 1.175], [256.0, 361.0, 482.0, 606.0])


def test_fitted_loop_reads_the_fit():
    loop, setting = fitted_loop(read_fit(FIT))
    point = crossing_of(CURVE_01, 0.925, 1.05, 400.0)
    assert setting == {"band": "01", "icp": "01", "vctrl": pytest.approx(point + 0.004, abs=1e-6)}
    assert loop.icp == pytest.approx(40e-6, rel=5e-3)
    assert loop.kvco == pytest.approx(np.polyval(np.polyder(CURVE_01), point) * 1e6, rel=1e-6)
    assert loop.delay == pytest.approx(10e-9)
    assert loop.ratio == 8


def test_lock_vctrl_from_the_table():
    # 400 MHz lies between 317 MHz at 0.925 V and 423 MHz at 1.05 V in band 01, and vctrl is 4 mV above vreg.
    # The straight line there would give 1.0269 V in band 01 and 0.9693 V in band 11.
    assert lock_vctrl(FIT) == ("01", pytest.approx(crossing_of(CURVE_01, 0.925, 1.05, 400.0) + 0.004, abs=1e-9))
    assert lock_vctrl(FIT, "11") == ("11", pytest.approx(crossing_of(CURVE_11, 0.925, 1.05, 400.0) + 0.004, abs=1e-9))
    assert abs(lock_vctrl(FIT)[1] - (0.925 + 83 / 106 * 0.125 + 0.004)) > 0.3e-3


@pytest.mark.parametrize("preset, band", [(0.80, "11"), (1.18, "00"), (1.05, "01")])
def test_band_search_keeps_the_nearest_band(tmp_path, preset, band):
    fit = tmp_path / "fit.txt"
    fit.write_text(FIT.read_text().replace("v_preset 1.05", f"v_preset {preset}"))
    results = loop_figures(fit)
    assert results["band"] == band


def test_fitted_figures_are_plausible():
    results = loop_figures(FIT)
    print(results)
    assert 0 < results["peaking_db"] < 3
    assert 40 < results["phase_margin_deg"] < 80
    assert 1e6 < results["bandwidth_hz"] < 10e6


# fit file errors
def test_missing_name_fails(tmp_path):
    fit = tmp_path / "fit.txt"
    fit.write_text("\n".join(line for line in FIT.read_text().splitlines() if not line.startswith("c1 ")))
    with pytest.raises(LoopError, match="no c1"):
        loop_figures(fit)


def test_garbled_line_fails(tmp_path):
    fit = tmp_path / "fit.txt"
    fit.write_text(FIT.read_text().replace("r1 3300", "r1 3.3k"))
    with pytest.raises(LoopError, match="not a number"):
        loop_figures(fit)
    fit.write_text(FIT.read_text().replace("r1 3300", "r1 3300 ohm"))
    with pytest.raises(LoopError, match="not 'name value'"):
        loop_figures(fit)


def test_missing_file_fails(tmp_path):
    with pytest.raises(LoopError, match="cannot read"):
        loop_figures(tmp_path / "absent.txt")


def test_tuning_downwards_is_refused(tmp_path):
    fit = tmp_path / "fit.txt"
    text = FIT.read_text()
    for k, value in enumerate(["640e6", "532e6", "423e6", "317e6", "225e6"]):
        text = text.replace(f"ring_01_{k} ", f"ring_01_{k}_old ")
        text += f"\nring_01_{k} {value}\n"
    fit.write_text(text)
    with pytest.raises(LoopError, match="sign"):
        loop_figures(fit)


def test_divider_ratio_is_rounded_and_checked(tmp_path):
    fit = tmp_path / "fit.txt"
    fit.write_text(FIT.read_text().replace("div_ratio 8", "div_ratio 7.99996"))
    loop, _ = fitted_loop(read_fit(fit))
    assert loop.ratio == 8
    fit.write_text(FIT.read_text().replace("div_ratio 8", "div_ratio 7.5"))
    with pytest.raises(LoopError, match="whole number"):
        loop_figures(fit)
