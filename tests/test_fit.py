# Fit measurement tests

import math
from pathlib import Path

import numpy as np
import pytest

from lowrail import fit, netlist
from lowrail.waveform import WaveformError

CASES = Path(__file__).parent / "cases"


def known_tuning():
    rows = np.loadtxt(CASES / "fit_tuning_known.txt")
    return rows[:, 0], rows[:, 1]


def curve(vreg):
    return 450e6 + 700e6 * (vreg - 1.05) - 300e6 * (vreg - 1.05) ** 2


def test_local_tuning_gives_back_a_known_curve():
    vreg, frequency = known_tuning()
    table = fit.local_tuning(vreg, frequency, fit.VREG_POINTS)
    assert table == pytest.approx(curve(np.array(fit.VREG_POINTS)), rel=3e-3)


def test_local_tuning_takes_readings_in_any_order():
    vreg, frequency = known_tuning()
    order = np.random.default_rng(1).permutation(len(vreg))
    table = fit.local_tuning(vreg[order], frequency[order], fit.VREG_POINTS)
    assert table == pytest.approx(curve(np.array(fit.VREG_POINTS)), rel=3e-3)


def test_local_tuning_refuses_a_falling_curve():
    vreg, frequency = known_tuning()
    with pytest.raises(fit.FitError):
        fit.local_tuning(vreg, frequency[::-1], fit.VREG_POINTS)


def test_local_tuning_refuses_a_short_span():
    vreg, frequency = known_tuning()
    with pytest.raises(fit.FitError):
        fit.local_tuning(vreg[vreg > 0.85], frequency[vreg > 0.85], fit.VREG_POINTS)


def filter_admittance(frequency, r1, c1, c2):
    s = 2j * math.pi * np.asarray(frequency)
    return s * c2 + 1 / (r1 + 1 / (s * c1))


def test_filter_fit_gives_back_a_known_rc():
    frequency = np.logspace(3, 9, 61)
    r1, c1, c2 = fit.filter_fit(frequency, filter_admittance(frequency, 3.3e3, 122e-12, 2.5e-12))
    assert r1 == pytest.approx(3.3e3, rel=1e-3)
    assert c1 == pytest.approx(122e-12, rel=1e-3)
    assert c2 == pytest.approx(2.5e-12, rel=1e-3)


def test_filter_fit_tells_c1_from_c2():
    frequency = np.logspace(3, 9, 61)
    r1, c1, c2 = fit.filter_fit(frequency, filter_admittance(frequency, 6.6e3, 5e-12, 61e-12))
    assert (r1, c1, c2) == pytest.approx((6.6e3, 5e-12, 61e-12), rel=1e-3)


def test_filter_fit_refuses_a_pure_resistor():
    frequency = np.logspace(3, 9, 61)
    with pytest.raises(fit.FitError):
        fit.filter_fit(frequency, np.full(len(frequency), 1 / 1e3, dtype=complex))


def test_exponential_tau_of_a_known_rc():
    time = np.linspace(0, 600e-9, 3001)
    value = 1.05 - 0.25 * np.exp(-time / 62e-9)
    assert fit.exponential_tau(time, value, 0, 1.05) == pytest.approx(62e-9, rel=1e-3)


def test_step_bandwidth_of_a_first_order_response():
    middles = np.arange(0, 300e-9, 2.5e-9) + 1.25e-9
    tau = 4e-9
    means = 1.05 + 0.02 * np.where(middles > 150e-9, 1 - np.exp(-(middles - 150e-9) / tau), 0)
    bandwidth = fit.step_bandwidth(middles, means, 150e-9, 1.05, 1.07)
    assert bandwidth == pytest.approx(1 / (2 * math.pi * tau), rel=0.05)


def test_step_bandwidth_of_a_falling_step():
    middles = np.arange(0, 300e-9, 1e-9)
    means = 1.07 - 0.02 * np.where(middles > 150e-9, 1 - np.exp(-(middles - 150e-9) / 10e-9), 0)
    assert fit.step_bandwidth(middles, means, 150e-9, 1.07, 1.05) == pytest.approx(1 / (2 * math.pi * 10e-9), rel=0.02)


def square(time, rise, width, level=1.8):
    """Pulses of the given width rising at each time in rise, with 10 ps edges."""
    value = np.zeros_like(time)
    for start in rise:
        value = np.maximum(value, np.clip((time - start) / 10e-12, 0, 1) * np.clip((start + width + 10e-12 - time) / 10e-12, 0, 1))
    return value * level


def test_reset_delay_is_the_later_pulse_either_way():
    time = np.arange(0, 60e-9, 1e-12)

    # up first in one cycle, dn first in the next
    up = square(time, [10e-9], 0.5e-9) + square(time, [30.3e-9], 0.2e-9)
    dn = square(time, [10.3e-9], 0.2e-9) + square(time, [30e-9], 0.5e-9)
    assert fit.reset_delay(time, up, dn, 0.9, 5e-9, 50e-9) == pytest.approx(0.2e-9, abs=3e-12)


def test_reset_delay_refuses_a_missing_pulse():
    time = np.arange(0, 40e-9, 1e-12)
    with pytest.raises(WaveformError):
        fit.reset_delay(time, square(time, [10e-9, 30e-9], 0.5e-9), square(time, [10.3e-9], 0.2e-9), 0.9, 5e-9, 35e-9)


def test_edge_delays_of_a_known_shift():
    time = np.arange(0, 40e-9, 1e-12)
    source = square(time, np.arange(1e-9, 40e-9, 2.5e-9), 1.25e-9)
    target = square(time, np.arange(1.3e-9, 40e-9, 20e-9), 10e-9)
    assert fit.edge_delays(time, source, target, 0.9, 0.9, 0, 40e-9) == pytest.approx(0.3e-9, abs=2e-12)


def test_running_start_finds_the_settled_ring():
    period_s = 2.5e-9
    ph0 = np.concatenate([[110e-9, 117e-9, 121e-9], 125e-9 + period_s * np.arange(60)])
    ph4 = np.concatenate([[111e-9, 119e-9, 123e-9], 125e-9 + period_s * (np.arange(60) + 0.25)])
    start, final = fit.running_start(ph0, ph4, 100e-9)
    assert start == pytest.approx(25e-9, abs=1e-12)
    assert final == pytest.approx(period_s, rel=1e-9)


def test_running_start_refuses_a_ring_in_the_wrong_mode():
    period_s = 2.5e-9
    ph0 = 125e-9 + period_s * np.arange(60)
    ph4 = 125e-9 + period_s * (np.arange(60) + 0.5)
    with pytest.raises(WaveformError):
        fit.running_start(ph0, ph4, 100e-9)


def test_pump_figures_from_a_good_log():
    names = [fit.pump_tag(side, code, volts) for code in fit.ICP_CODES for side in ("up", "dn") for volts in fit.PUMP_VOLTS]
    names += [f"trim_up_{code}" for code in fit.TRIM_CODES]
    values = fit.printed_values((CASES / "fit_pump_good.log").read_text(), names)
    results = fit.pump_figures(values)
    assert results["icp_up_01_0v80"] == pytest.approx(40e-6)
    assert results["icp_dn_11_1v30"] == pytest.approx(60.4e-6)
    assert results["trim_step"] == pytest.approx(0.125)


@pytest.mark.parametrize("case", ["fit_pump_missing.log", "fit_pump_garbled.log", "fit_pump_swapped.log"])
def test_pump_figures_refuse_a_bad_log(case):
    names = [fit.pump_tag(side, code, volts) for code in fit.ICP_CODES for side in ("up", "dn") for volts in fit.PUMP_VOLTS]
    names += [f"trim_up_{code}" for code in fit.TRIM_CODES]
    with pytest.raises(fit.FitError):
        fit.pump_figures(fit.printed_values((CASES / case).read_text(), names))


def test_checked_refuses_out_of_range_and_garbled_values():
    assert fit.checked("c1", "122e-12") == pytest.approx(122e-12)
    with pytest.raises(fit.FitError):
        fit.checked("c1", 244e-9)
    with pytest.raises(fit.FitError):
        fit.checked("reg_gain", "nan")
    with pytest.raises(fit.FitError):
        fit.checked("tau_pfd", "1.5e-1O")


def test_fit_file_round_trip(tmp_path):
    values = {name: sum(fit.range_of(name)) / 2 for name in fit.NAMES}
    path = tmp_path / "fit.txt"
    fit.write_fit(path, values, "tt_025C_1v80")
    assert path.read_text().startswith("# generated by lowrail.fit")
    assert fit.read_fit(path) == pytest.approx(values, rel=1e-5)


def test_fit_file_refuses_a_missing_name(tmp_path):
    values = {name: sum(fit.range_of(name)) / 2 for name in fit.NAMES}
    del values["r1"]
    with pytest.raises(fit.FitError):
        fit.write_fit(tmp_path / "fit.txt", values, "tt_025C_1v80")


@pytest.mark.parametrize("case", ["fit_file_missing.txt", "fit_file_garbled.txt"])
def test_read_fit_refuses_a_bad_file(case):
    with pytest.raises(fit.FitError):
        fit.read_fit(CASES / case)


def test_swing_edges_ignore_a_node_that_never_swings():
    time = np.linspace(0, 100e-9, 10001)
    supply = np.full(len(time), 1.0)
    node = 0.5 + 0.1 * np.sin(2 * math.pi * time / 5e-9)
    assert len(fit.swing_edges(time, node, supply)) == 0
    node = 0.5 + 0.5 * np.sin(2 * math.pi * time / 5e-9)
    edges = fit.swing_edges(time, node, supply)
    assert np.diff(edges) == pytest.approx(np.full(len(edges) - 1, 5e-9), rel=1e-3)


def test_sustained_vreg_skips_a_lone_first_period():
    time = np.linspace(0, 100e-9, 10001)
    vreg = np.linspace(0.5, 1.0, len(time))
    edges = np.array([10e-9, 40e-9, 44e-9, 48e-9, 52e-9])
    expected = float(np.interp(42e-9, time, vreg))
    assert fit.sustained_vreg(time, vreg, edges) == pytest.approx(expected, rel=1e-3)


def test_reset_delay_passes_over_a_lone_dn_pulse():
    time = np.arange(0, 60e-9, 1e-12)

    # fb at twice the reference: a dn pulse held from 13 ns until the reference at 20 ns resets both
    up = square(time, [10e-9], 0.5e-9) + square(time, [20e-9], 0.2e-9)
    dn = square(time, [10.3e-9], 0.2e-9) + square(time, [13e-9], 7.2e-9)
    assert fit.reset_delay(time, up, dn, 0.9, 5e-9, 30e-9) == pytest.approx(0.2e-9, abs=3e-12)


def fit_values(path):
    return {words[0]: float(words[1]) for words in (line.split() for line in Path(path).read_text().splitlines())
            if len(words) == 2 and not words[0].startswith("#")}


# hand-made fit at its preset vreg of 1.046 V: band 00 runs at 368.024 MHz and band 11 at 478.128 MHz
SLOWEST_COUNT = 368.024e6 * 160e-9
FASTEST_COUNT = 478.128e6 * 160e-9


@pytest.mark.parametrize("count, kept", [(48, FASTEST_COUNT), (88, SLOWEST_COUNT)])
def test_window_fit_puts_the_kept_band_on_the_count(tmp_path, count, kept):
    scale = fit.window_fit(CASES / "fit_handmade.txt", tmp_path / "fit.txt", count)
    assert scale == pytest.approx(count / kept, rel=1e-6)
    before, after = fit_values(CASES / "fit_handmade.txt"), fit_values(tmp_path / "fit.txt")
    assert before.keys() == after.keys()
    for name in before:
        factor = scale if name.startswith(("ring_00_", "ring_01_", "ring_11_")) else 1.0
        assert after[name] == pytest.approx(before[name] * factor, rel=1e-5), name
    assert fit.read_fit(tmp_path / "fit.txt")


def test_window_fit_finds_the_fastest_band_wherever_it_sits(tmp_path):
    text = (CASES / "fit_handmade.txt").read_text()
    swapped = text.replace("ring_00_", "ring_xx_").replace("ring_11_", "ring_00_").replace("ring_xx_", "ring_11_")
    source = tmp_path / "swapped.txt"
    source.write_text(swapped)
    assert fit.window_fit(source, tmp_path / "low.txt", 48) == pytest.approx(48 / FASTEST_COUNT, rel=1e-6)
    assert fit.window_fit(source, tmp_path / "high.txt", 88) == pytest.approx(88 / SLOWEST_COUNT, rel=1e-6)


@pytest.mark.parametrize("case", ["fit_file_missing.txt", "fit_file_garbled.txt", "no_such_fit.txt"])
def test_window_fit_refuses_a_bad_source(tmp_path, case):
    with pytest.raises(fit.FitError):
        fit.window_fit(CASES / case, tmp_path / "fit.txt", 48)
    assert not (tmp_path / "fit.txt").exists()


@pytest.mark.parametrize("count", [0, -48, 300, 250])
def test_window_fit_refuses_a_count_out_of_reach(tmp_path, count):
    with pytest.raises(fit.FitError):
        fit.window_fit(CASES / "fit_handmade.txt", tmp_path / "fit.txt", count)


def test_balance_error_of_a_known_line():
    errors = np.array([-20, 0, 20, 40, 60]) * 1e-12
    charges = 42e-6 * (errors - 23e-12)
    assert fit.balance_error(errors, charges) == pytest.approx(23e-12, abs=0.01e-12)


def test_balance_error_takes_readings_in_any_order():
    errors = np.array([60, -20, 40, 0, 20]) * 1e-12
    charges = np.where(errors > 0, 60e-6, 40e-6) * (errors + 10e-12)
    assert fit.balance_error(errors, charges) == pytest.approx(-10e-12, abs=0.01e-12)
    assert fit.balance_error(errors[::-1], charges[::-1]) == pytest.approx(-10e-12, abs=0.01e-12)


@pytest.mark.parametrize("errors, charges", [
    ([0, 20e-12, 40e-12], [1e-15, 2e-15, 3e-15]),
    ([0, 20e-12, 40e-12], [-3e-15, -2e-15, -1e-15]),
    ([0, 20e-12, 40e-12], [1e-15, -1e-15, -2e-15]),
    ([0, 20e-12, 40e-12], [-1e-15, float("nan"), 1e-15]),
    ([0, 20e-12], [-1e-15]),
])
def test_balance_error_refuses_readings_without_one_crossing(errors, charges):
    with pytest.raises(fit.FitError):
        fit.balance_error(errors, charges)


class TapRunner:
    vdd = 1.8

    def __init__(self, tap_blocks):
        self.tap_blocks = tap_blocks


def test_tap_capacitors_equal_the_liberty_pin_loads():
    # clock pins of dfrbp_1, dfrtp_1 and dfrtn_1 and the A pin of nand2_1, tt_025C_1v80 Liberty, in fF
    divider = 2 * 1.794 + 2 * 1.788
    switch = 4 * 1.789 + 2.315
    farads = {line.split()[0]: float(line.split()[3].rstrip("f")) for line in fit.TAP_CAPACITORS.splitlines()}
    assert farads["cdivider_clock"] == pytest.approx(divider, abs=0.05)
    assert farads["cswitch_pll"] == pytest.approx(switch, abs=0.05)


def test_the_tap_carries_the_blocks_or_their_capacitance():
    built = fit.vco_body(TapRunner(True), "01", "")
    loaded = fit.vco_body(TapRunner(False), "01", "")
    assert "xdivider tap" in built and "xswitch tap" in built and "cdivider_clock" not in built
    assert "xdivider" not in loaded and "xswitch" not in loaded
    assert fit.TAP_CAPACITORS in loaded
    assert "vband1 band1 0 0" in loaded and "vband0 band0 0 1.8" in loaded


def test_kit_cells_are_written_once_and_only_where_the_netlist_lacks_them(tmp_path):
    have = ".subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y\n.ends\n"
    path = fit.write_kit_cells(tmp_path, "bench_kit_cells.spice", ["sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__mux2_1"],
                               have, "bench")
    text = path.read_text()
    assert path == tmp_path / "bench_kit_cells.spice"
    assert text.startswith("* kit cells used by the bench decks\n")
    assert text.count(".subckt sky130_fd_sc_hd__mux2_1 ") == 1
    assert text.count(".subckt sky130_fd_sc_hd__clkbuf_2 ") == 1
    assert ".subckt sky130_fd_sc_hd__inv_2 " not in text


def test_a_cell_the_kit_lacks_fails(tmp_path):
    with pytest.raises(fit.FitError):
        fit.write_kit_cells(tmp_path, "bench_kit_cells.spice", ["sky130_fd_sc_hd__nokit_1"], "", "bench")
    assert not (tmp_path / "bench_kit_cells.spice").exists()


def test_a_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(netlist, "KIT_CELLS", tmp_path / "no_such_library.spice")
    with pytest.raises(fit.FitError):
        fit.write_kit_cells(tmp_path, "bench_kit_cells.spice", ["sky130_fd_sc_hd__inv_2"], "", "bench")


def test_includes_name_the_header_kit_netlist_and_levels_in_order(tmp_path):
    lines = fit.includes(tmp_path / "header.spice", tmp_path / "kit.spice", "cells.spice").splitlines()
    assert lines[:3] == [f".include {tmp_path / 'header.spice'}", f".include {tmp_path / 'kit.spice'}",
                         f".include {Path('cells.spice').resolve()}"]
    assert lines[3:] == [f".include {level}" for level in netlist.LEVELS]
