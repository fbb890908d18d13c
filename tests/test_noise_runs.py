# Noise run readings

import math
from pathlib import Path

import numpy as np
import pytest

from lowrail import noise_runs as nr
from lowrail.waveform import WaveformError

CASES = Path(__file__).parent / "cases"
PERIOD = 2.5e-9


def edge_train(step, at, drift=0.0, count=40):
    """Rising edges of sixteen phases, 1/16 of a period apart with a fixed offset each, the period drifting by drift
    per period, and every edge after at moved by step."""
    edges = []
    for phase in range(16):
        offset = phase * PERIOD / 16 + 0.3e-12 * (phase % 3)
        times = np.array([offset + n * PERIOD + drift * n * n / 2 for n in range(count)])
        times[times > at] += step
        edges.append(times)
    return edges


def test_a_known_step_is_read_back_with_its_sign():
    at = 20.3 * PERIOD
    windows = (2 * PERIOD, (1 * PERIOD, 3 * PERIOD))
    for step in (3e-12, -3e-12, 0.5e-12):
        found, period = nr.step_fit(edge_train(step, at), at, *windows)
        print(f"step {step * 1e12:+.2f} ps read as {found * 1e12:+.4f} ps")
        assert found == pytest.approx(step, abs=0.01e-12)
        assert period == pytest.approx(PERIOD, rel=1e-6)


def test_a_drifting_period_does_not_read_as_a_step():
    at = 20.3 * PERIOD
    found, _ = nr.step_fit(edge_train(2e-12, at, drift=0.4e-12), at, 2 * PERIOD, (1 * PERIOD, 3 * PERIOD))
    assert found == pytest.approx(2e-12, abs=0.02e-12)


def test_too_few_edges_fail():
    edges = edge_train(1e-12, 20.3 * PERIOD, count=21)
    with pytest.raises(WaveformError):
        nr.step_fit(edges, 20.3 * PERIOD, 2 * PERIOD, (1 * PERIOD, 3 * PERIOD))


def test_a_later_edge_is_a_negative_phase_per_charge():
    # 1 ps on a 2.5 ns period is 2 pi / 2500 rad, here from 10 fC
    assert nr.sensitivity(1e-12, PERIOD, 10e-15) == pytest.approx(-2 * math.pi / 2500 / 10e-15, rel=1e-12)
    assert nr.sensitivity(-2e-12, PERIOD, 10e-15) == pytest.approx(2 * 2 * math.pi / 2500 / 10e-15, rel=1e-12)


def test_charge_swing_of_a_fixed_capacitor_is_c_times_the_swing():
    phases = (np.arange(32) + 0.5) / 32
    volts = 0.5 + 0.5 * np.cos(2 * math.pi * phases)
    swing = nr.charge_swing(volts, np.full(32, 200e-15))
    assert swing == pytest.approx(200e-15 * (volts.max() - volts.min()), rel=0.01)
    with pytest.raises(nr.NoiseError):
        nr.charge_swing(volts, np.zeros(32))


def test_isf_rms_and_dc_of_a_known_function():
    phases = np.sort(np.random.default_rng(7).uniform(0, 1, 200))
    rms, dc = nr.isf_figures(phases, np.cos(2 * math.pi * phases))
    assert rms == pytest.approx(1 / math.sqrt(2), rel=0.01)
    assert dc == pytest.approx(0, abs=0.01)
    rms, dc = nr.isf_figures(phases, 0.5 + np.cos(2 * math.pi * phases))
    assert dc == pytest.approx(0.5, rel=0.01)
    assert rms == pytest.approx(math.sqrt(0.25 + 0.5), rel=0.01)


def test_gamma_is_the_sensitivity_times_the_charge_swing():
    # a 5 ps delay from 20 fC on a 2.5 ns period, node swinging 1 V on 200 fF, is a phase of -2 pi / 500 per 1/10
    # of the swing
    gamma = nr.sensitivity(5e-12, PERIOD, 20e-15) * nr.charge_swing([0, 1, 1, 0], [200e-15] * 4)
    assert gamma == pytest.approx(-2 * math.pi / 500 * 10, rel=1e-9)


def test_periodic_interpolation_wraps_the_cycle():
    value = nr.periodic_interp([0.1, 0.5, 0.9], [1.0, 3.0, 2.0], [0.0, 0.3, 0.95])
    assert value == pytest.approx([1.5, 2.0, 1.75])
    with pytest.raises(nr.NoiseError):
        nr.periodic_interp([0.1, 0.1, 0.5], [1.0, 2.0, 3.0], [0.2])


def test_the_largest_shift_is_found_in_either_order():
    steps = [1e-12, -4e-12, 3e-12]
    assert nr.largest_shift(steps) == 1
    assert nr.largest_shift(steps[::-1]) == 1
    assert nr.largest_shift([4e-12, -1e-12]) == 0
    assert nr.largest_shift([-1e-12, 4e-12]) == 1


def test_white_noise_adds_over_sixteen_nodes():
    table = nr.read_density(CASES / "noise_hold_known.txt",
                            ["onoise_spectrum", "onoise.m.xring.xn.msky130_fd_pr__nfet_01v8.1overf",
                             "onoise.m.xring.xp.msky130_fd_pr__pfet_01v8.1overf"])
    devices = ["m.xring.xn.msky130_fd_pr__nfet_01v8", "m.xring.xp.msky130_fd_pr__pfet_01v8"]
    white, flicker = nr.ring_noise([table, table], devices, [2e12, 2e12])
    node_white = 3e-12 ** 2 - 3e-13 ** 2
    assert white == pytest.approx(16 * 4e24 * node_white, rel=1e-9)
    assert flicker == pytest.approx(16 * 4e24 * 3e-11 ** 2 * 1e6, rel=1e-9)


def test_flicker_of_one_device_cancels_where_the_sensitivity_changes_sign():
    names = ["onoise_spectrum", "onoise.m.xring.xn.msky130_fd_pr__nfet_01v8.1overf",
             "onoise.m.xring.xp.msky130_fd_pr__pfet_01v8.1overf"]
    table = nr.read_density(CASES / "noise_hold_known.txt", names)
    devices = ["m.xring.xn.msky130_fd_pr__nfet_01v8", "m.xring.xp.msky130_fd_pr__pfet_01v8"]
    white, flicker = nr.ring_noise([table, table], devices, [2e12, -2e12])
    assert flicker == pytest.approx(0, abs=1e-30)
    assert white > 0


def test_garbled_missing_and_short_noise_tables_fail():
    names = ["onoise_spectrum", "onoise.m.xring.xp.msky130_fd_pr__pfet_01v8.1overf"]
    with pytest.raises(nr.NoiseError):
        nr.read_density(CASES / "noise_hold_garbled.txt", names)
    with pytest.raises(nr.NoiseError):
        nr.read_density(CASES / "noise_hold_no_device.txt", names)
    with pytest.raises(nr.NoiseError):
        nr.read_density(CASES / "noise_hold_absent.txt", names)
    table = nr.read_density(CASES / "noise_hold_no_device.txt", ["onoise_spectrum"])
    with pytest.raises(nr.NoiseError):
        nr.row_at(table, 1e5)


def test_printed_values_must_all_be_there():
    text = (CASES / "noise_log_good.log").read_text()
    assert nr.printed(text, ["hold_cap_1", "hold_cap_0"]) == pytest.approx([2.48222e-13, 2.24436e-13])
    with pytest.raises(nr.NoiseError):
        nr.printed((CASES / "noise_log_missing.log").read_text(), ["hold_cap_0", "hold_cap_1"])


def test_devices_on_the_node_are_walked_down_the_cells():
    devices = nr.node_devices((CASES / "noise_ring_small.spice").read_text())
    assert sorted(devices) == ["m.xring.xcell0.xmn.msky130_fd_pr__nfet_01v8_lvt",
                               "m.xring.xcell0.xmp.msky130_fd_pr__pfet_01v8_lvt",
                               "m.xring.xcell1.xmg.msky130_fd_pr__nfet_01v8"]
    with pytest.raises(nr.NoiseError):
        nr.node_devices((CASES / "noise_ring_small.spice").read_text(), node="p7")


def test_the_kicked_core_exposes_ring_node_0_and_reads_the_ring_current():
    text = nr.kicked_core(nr.LEVELS[0].read_text())
    first = text.splitlines()[0].split()
    assert first[1] == "vco_core_kicked" and first[-1] == "ring0"
    assert "vring_sense vreg vreg_ring 0" in text
    assert any(line.startswith("xring") and " vreg_ring vdd vss ring" in line for line in text.splitlines())
    with pytest.raises(nr.NoiseError):
        nr.kicked_core((CASES / "noise_core_no_ring.spice").read_text())
    with pytest.raises(nr.NoiseError):
        nr.kicked_core((CASES / "noise_ring_small.spice").read_text())


def test_the_header_gives_the_temperature():
    assert nr.header_kelvin(CASES / "noise_header_known.spice") == pytest.approx(233.15)
    with pytest.raises(nr.NoiseError):
        nr.header_kelvin(CASES / "noise_header_no_temp.spice")


def test_a_flat_jitter_floor_in_dbc():
    # 30 fs per edge at 400 MHz: (2 pi 400e6 30e-15)^2 / 400e6
    assert nr.floor_dbc(30e-15, 400e6) == pytest.approx(10 * math.log10((2 * math.pi * 400e6 * 30e-15) ** 2 / 400e6))
    assert nr.floor_dbc(60e-15, 400e6) - nr.floor_dbc(30e-15, 400e6) == pytest.approx(6.02, abs=0.01)


def test_a_cached_record_must_be_finite_numbers():
    assert nr.checked_record({"a": 1.0, "b": [1.0, 2.0]})
    with pytest.raises(ValueError):
        nr.checked_record({"a": float("nan")})
    with pytest.raises(ValueError):
        nr.checked_record({"a": ["x"]})


def test_pump_flicker_is_gated_by_the_square_of_the_share():
    # white floor 1e-22, flicker 100 times it at the lowest frequency; a 1 % share leaves the floor and 1 % of the rest
    gated = nr.gated_pump([1e-20, 2e-22, 1e-22], 0.01)
    assert gated == pytest.approx([1e-22 + 0.01 * 99e-22, 1e-22 + 0.01 * 1e-22, 1e-22])
    with pytest.raises(nr.NoiseError):
        nr.gated_pump([1e-22, 1e-22], 0.0)


def test_kicks_that_are_not_linear_or_lost_in_the_floor_fail():
    steps = [1e-12, -5e-12, 3e-12]
    nr.check_kicks(steps, [0.1e-12, 0.2e-12, -0.1e-12], 1.02)
    nr.check_kicks(steps[::-1], [0.1e-12, 0.2e-12, -0.1e-12], 0.95)
    with pytest.raises(nr.NoiseError):
        nr.check_kicks(steps, [0.1e-12, 0.2e-12, -0.1e-12], 1.2)
    with pytest.raises(nr.NoiseError):
        nr.check_kicks(steps, [0.1e-12, 0.2e-12, -0.1e-12], 0.5)
    with pytest.raises(nr.NoiseError):
        nr.check_kicks(steps, [2e-12, -2e-12, 2e-12], 1.0)
    with pytest.raises(nr.NoiseError):
        nr.check_kicks(steps, [float("nan")] * 3, 1.0)
