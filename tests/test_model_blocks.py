# Block checks of the real-number models, run in Icarus

import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from lowrail.loop_model import lock_vctrl, read_fit
from lowrail.model_step import SOURCES

CASES = Path(__file__).parent / "cases"
FIT = CASES / "fit_handmade.txt"
BLOCKS = CASES / "model_blocks.sv"


def simulate(top, tmp_path, *plusargs, fit=FIT):
    """Compile one check of model_blocks.sv, run it, and return its lines; a failed run raises."""
    print(f"running {top} {' '.join(plusargs)}")
    image = tmp_path / f"{top}.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(image), *map(str, SOURCES), str(BLOCKS)],
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(image), f"+fit={fit}", *plusargs], capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"{top} failed:\n{result.stdout}{result.stderr}")
    return result.stdout.splitlines()


def figures(lines):
    """The 'name = value' lines of a check."""
    found = {}
    for line in lines:
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            found[words[0]] = float(words[2])
    return found


def edges(lines, label):
    return np.array([float(line.split()[-1]) for line in lines if line.split()[0] == label])


@pytest.fixture(scope="module")
def fit():
    return read_fit(FIT)


# detector and pump
@pytest.mark.parametrize("lead, trim, long, up_amps", [(0.5, "100", 0, 40e-6), (-0.5, "100", 0, 40e-6),
                                                        (0.5, "111", 0, 55e-6), (0.5, "000", 1, 20e-6)])
def test_charge_per_pulse(tmp_path, fit, lead, trim, long, up_amps):
    found = figures(simulate("pump_charge", tmp_path, f"+lead={lead}", f"+trim={trim}", f"+long={long}"))
    tau = fit["tau_pfd_long" if long else "tau_pfd"] * 1e9
    assert found["up_width_ns"] == pytest.approx(tau - fit["pfd_offset"] * 1e9 + max(lead, 0), abs=1e-6)
    assert found["dn_width_ns"] == pytest.approx(tau + max(-lead, 0), abs=1e-6)
    expected = (up_amps * found["up_width_ns"] - 40e-6 * found["dn_width_ns"]) * 1e-9 * 1e15
    assert found["charge_fc"] == pytest.approx(expected, rel=2e-3)
    assert abs(found["drop_mv"]) < 1e-3


@pytest.mark.parametrize("offset", [-30e-12, 30e-12])
def test_offset_ends_up_before_dn(tmp_path, offset):
    fit_path = tmp_path / "fit_offset.txt"
    fit_path.write_text("\n".join(f"pfd_offset {offset}" if line.startswith("pfd_offset ") else line
                                   for line in FIT.read_text().splitlines()) + "\n")
    tau = read_fit(FIT)["tau_pfd"] * 1e9
    for lead in (0.5, -0.5):
        found = figures(simulate("pump_charge", tmp_path, f"+lead={lead}", "+trim=100", "+long=0", fit=fit_path))
        assert found["up_width_ns"] == pytest.approx(tau - offset * 1e9 + max(lead, 0), abs=1e-6)
        assert found["dn_width_ns"] == pytest.approx(tau + max(-lead, 0), abs=1e-6)


def test_offset_as_long_as_the_reset_stops_the_model(tmp_path):
    fit_path = tmp_path / "fit_offset.txt"
    tau = read_fit(FIT)["tau_pfd"]
    fit_path.write_text("\n".join(f"pfd_offset {tau}" if line.startswith("pfd_offset ") else line
                                   for line in FIT.read_text().splitlines()) + "\n")
    with pytest.raises(RuntimeError, match="pfd_offset"):
        simulate("pump_charge", tmp_path, "+lead=0.5", "+trim=100", "+long=0", fit=fit_path)


def test_closed_loop_locks_at_the_table_vctrl(tmp_path):
    found = figures(simulate("closed_loop", tmp_path))
    assert found["lock_vctrl"] == pytest.approx(lock_vctrl(FIT)[1], abs=0.2e-3)
    assert found["lock_mhz"] == pytest.approx(400.0, rel=1e-5)


def test_guard_latch(tmp_path, fit):
    lines = simulate("guard_trip", tmp_path)
    states = {line.split()[0]: line.split()[-1] for line in lines if " = " in line}
    assert states["guard_at_start"] == "x"
    assert states["up_while_unknown"] == "0"
    assert states["guard_cleared"] == "0"
    assert states["guard_without_enable"] == "0"
    assert float(states["trip_after_ns"]) == pytest.approx(fit["t_guard"] * 1e9, abs=1e-6)
    assert states["guard_tripped"] == "1"
    assert states["up_after_trip"] == "0"
    assert states["guard_held"] == "1"
    assert states["guard_after_clear"] == "0"


# filter and regulator
def test_filter_integrates_and_presets(tmp_path, fit):
    found = figures(simulate("filter_current", tmp_path))
    total = fit["c1"] + fit["c2"]
    assert found["charge_pc"] == pytest.approx((total * 1.0 + 40e-6 * 200e-9) * 1e12, rel=1e-6)
    assert found["drop_mv"] == pytest.approx(40e-6 * fit["r1"] * fit["c1"] / total * 1e3, rel=1e-4)
    assert abs(found["drop_after_mv"]) < 1e-6
    assert found["preset_vctrl"] == pytest.approx(fit["v_preset"], abs=1e-6)

    # both nodes from 0.5 V toward v_preset, by the eigenvectors of the two-node network
    g1, gp = 1 / fit["r1"], 1 / fit["r_preset"]
    network = np.array([[-(g1 + gp) / fit["c2"], g1 / fit["c2"]], [g1 / fit["c1"], -(g1 + gp) / fit["c1"]]])
    rates, vectors = np.linalg.eig(network)
    start = np.linalg.solve(vectors, np.array([0.5, 0.5]) - fit["v_preset"])
    expected = fit["v_preset"] + vectors @ (start * np.exp(rates * 50e-9))
    assert found["preset_50ns_vctrl"] == pytest.approx(expected[0], abs=1e-7)
    assert found["preset_50ns_vc1"] == pytest.approx(expected[1], abs=1e-7)
    assert 0.1 < (fit["v_preset"] - expected[1]) / (fit["v_preset"] - 0.5) < 0.9
    assert found["preset_vc1"] == pytest.approx(fit["v_preset"], abs=1e-6)


def test_regulator_pole_and_soft_start(tmp_path, fit):
    found = figures(simulate("regulator_step", tmp_path))
    gain, offset = fit["reg_gain"], fit["reg_offset"]
    before, after = gain * 1.0 + offset, gain * 1.1 + offset
    assert found["vreg_after_tau"] == pytest.approx(before + (after - before) * (1 - math.exp(-1)), abs=1e-3)
    assert found["vreg_settled"] == pytest.approx(after, abs=1e-6)
    assert found["vreg_off"] == pytest.approx(0.0, abs=1e-6)
    assert found["rise_ns"] == pytest.approx(fit["reg_rise"] * 1e9, rel=2e-3)


# ring and divider
@pytest.mark.parametrize("vreg, band, mhz", [
    (1.05, "01", 423.0),
    (0.925, "11", 361.0),
    (1.30, "00", 561.0),
    (1.05, "10", 423.0),
    (1.35, "01", 640.0 + (640.0 - 532.0) * 0.05 / 0.125),
    (0.75, "00", 197.0 - (278.0 - 197.0) * 0.05 / 0.125),
])
def test_ring_frequency_from_table(tmp_path, vreg, band, mhz):
    found = figures(simulate("ring_frequency", tmp_path, f"+vreg={vreg}", f"+band={band}"))
    assert found["reported_mhz"] == pytest.approx(mhz, rel=1e-9)
    assert found["measured_mhz"] == pytest.approx(mhz, rel=1e-5)


def parabola_mhz(points, mhz, v):
    """The parabola through three table points, at v."""
    return float(np.polyval(np.polyfit(points, mhz, 2), v))


# Between points the model blends the two parabolas around v by position, and uses one parabola in the end segments.
# The blend's answer differs from straight lines by 0.12 to 1.7 MHz here, against a tolerance of 1e-9.
TABLE_VREG = [0.800, 0.925, 1.050, 1.175, 1.300]
TABLE_01 = [225.0, 317.0, 423.0, 532.0, 640.0]


@pytest.mark.parametrize("vreg, expected", [
    (1.1125, 0.5 * parabola_mhz(TABLE_VREG[1:4], TABLE_01[1:4], 1.1125)
             + 0.5 * parabola_mhz(TABLE_VREG[2:5], TABLE_01[2:5], 1.1125)),
    (1.02, 0.76 * parabola_mhz(TABLE_VREG[1:4], TABLE_01[1:4], 1.02)
           + 0.24 * parabola_mhz(TABLE_VREG[0:3], TABLE_01[0:3], 1.02)),
    (0.85, parabola_mhz(TABLE_VREG[0:3], TABLE_01[0:3], 0.85)),
    (1.25, parabola_mhz(TABLE_VREG[2:5], TABLE_01[2:5], 1.25)),
])
def test_ring_frequency_between_points(tmp_path, vreg, expected):
    linear = float(np.interp(vreg, TABLE_VREG, TABLE_01))
    assert abs(expected - linear) > 0.1
    found = figures(simulate("ring_frequency", tmp_path, f"+vreg={vreg}", "+band=01"))
    assert found["reported_mhz"] == pytest.approx(expected, rel=1e-9)


def test_ring_stops_below_its_minimum(tmp_path):
    found = figures(simulate("ring_frequency", tmp_path, "+vreg=0.4", "+band=11"))
    assert found["edges"] == 0
    assert found["reported_mhz"] == 0


def test_ring_start_and_phase_continuity(tmp_path, fit):
    lines = simulate("ring_edges", tmp_path)
    start = edges(lines, "reg_en")[0]
    rises = edges(lines, "rise")
    half_period = 0.5 / 423e6
    assert rises[0] == pytest.approx(start + fit["ring_start"] + half_period + fit["buffer_delay"], abs=1e-14)

    # no period shorter than the fastest or longer than the slowest frequency applied
    periods = np.diff(rises[rises < 371e-9])
    assert periods.min() >= 1 / 640e6 * (1 - 1e-6)
    assert periods.max() <= 1 / 225e6 * (1 + 1e-6)

    # stopped below ring_min_vreg, and running again above it
    assert np.any(np.diff(rises) > 40e-9)
    assert rises[-1] > 425e-9


def test_divider_ratios(tmp_path, fit):
    lines = simulate("divider_ratio", tmp_path)
    taps, rises, falls, halves = edges(lines, "tap"), edges(lines, "fb_rise"), edges(lines, "fb_fall"), edges(lines, "div2")
    assert np.allclose(np.diff(rises), 8 * 2.5e-9, atol=1e-15)
    assert np.allclose(np.diff(halves), 2 * 2.5e-9, atol=1e-15)
    assert np.allclose(falls[falls > rises[0]][: len(rises) - 1] - rises[:-1], 4 * 2.5e-9, atol=1e-15)

    # every fb edge lands fb_delay after a tap edge, the first on the first tap after reset
    assert rises[0] == pytest.approx(taps[taps > 10.1e-9][0] + fit["fb_delay"], abs=1e-15)
    assert np.all(np.min(np.abs(rises[:, None] - fit["fb_delay"] - taps[None, :]), axis=1) < 1e-15)


# clock switch
def test_switch_pulses(tmp_path, fit):
    lines = simulate("switch_pulses", tmp_path)
    assert any(line == "out_in_reset 0" for line in lines)
    changes = [(float(line.split()[2]), int(line.split()[1])) for line in lines if line.startswith("out ")]
    times = np.array([time for time, _ in changes])
    levels = np.array([level for _, level in changes])

    # nothing before reset release, and no pulse shorter than the pll's half period
    assert np.all(levels[times < 200e-9] == 0)
    widths = np.diff(times[times > 200e-9])
    assert widths.min() >= 1.25e-9 - 1e-15

    # ref while selected, pll after select falls, ref again, then pll once ref stops high and ref_lost rises
    ref_rises = edges(lines, "ref")
    pll_rises = edges(lines, "pll")
    rises = times[levels == 1]
    delay = fit["switch_delay"]

    def source(time):
        if np.min(np.abs(ref_rises + delay - time)) < 1e-15:
            return "ref"
        if np.min(np.abs(pll_rises + delay - time)) < 1e-15:
            return "pll"
        return "neither"

    sources = [source(time) for time in rises]
    assert "neither" not in sources
    assert sources[0] == "ref" and sources[-1] == "pll"
    assert set(source(time) for time in rises[(rises > 560e-9) & (rises < 800e-9)]) == {"pll"}
    assert "ref" in [source(time) for time in rises[(rises > 850e-9) & (rises < 1200e-9)]]


# fit file
def test_missing_name_stops_the_model(tmp_path):
    broken = tmp_path / "fit.txt"
    broken.write_text("\n".join(line for line in FIT.read_text().splitlines() if not line.startswith("t_guard")))
    with pytest.raises(RuntimeError, match="has no t_guard"):
        simulate("guard_trip", tmp_path, fit=broken)


def test_garbled_line_stops_the_model(tmp_path):
    broken = tmp_path / "fit.txt"
    broken.write_text(FIT.read_text().replace("t_guard 1.25e-9", "t_guard one"))
    with pytest.raises(RuntimeError, match="is not 'name value'"):
        simulate("guard_trip", tmp_path, fit=broken)


def test_repeated_name_stops_the_model(tmp_path):
    broken = tmp_path / "fit.txt"
    broken.write_text(FIT.read_text() + "\nt_guard 2e-9\n")
    with pytest.raises(RuntimeError, match="gives t_guard 2 times"):
        simulate("guard_trip", tmp_path, fit=broken)


def test_missing_fit_file_stops_the_model(tmp_path):
    with pytest.raises(RuntimeError, match="cannot open the fit file"):
        simulate("guard_trip", tmp_path, fit=tmp_path / "absent.txt")


def test_divider_ratio_off_a_whole_number_stops_the_model(tmp_path):
    broken = tmp_path / "fit.txt"
    broken.write_text(FIT.read_text().replace("div_ratio 8", "div_ratio 7.5"))
    with pytest.raises(RuntimeError, match="not whole numbers"):
        simulate("divider_ratio", tmp_path, fit=broken)
