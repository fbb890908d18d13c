# Ring start-up measurement tests

from pathlib import Path

import numpy as np
import pytest

from lowrail.startup import (FB, PHASES, REGULATED, RING, divide_ratio, latch_leave, measure_latched, measure_run,
                             sixteen_phase_start, supply_current)
from lowrail.waveform import WaveformError, crossings

CASES = Path(__file__).parent / "cases"
PERIOD = 2.5e-9
STEP = 10e-12


def square(time, delay, period=PERIOD, start=0.0, vdd=1.8):
    """A clock of 50 % duty with its first rising edge at start + delay, low before start."""
    phase = ((time - start - delay) / period) % 1.0
    wave = np.where(phase < 0.5, vdd, 0.0)
    return np.where(time >= start + delay, wave, 0.0)


def ring_phases(time, start, order=range(16), common=False):
    """Sixteen phases that begin to run at start; common=True puts ph k+8 in phase with ph k.

    ph8 first falls one period after start, so the first good cycle begins at start + PERIOD.
    """
    phases = []
    for k in order:
        slot = k % 8 if common else k
        phases.append(square(time, slot * PERIOD / 16, start=start))
    return phases


def write_run(path, time, phases, fb, enable, supply):
    names = ["time", *PHASES, FB, "v(reg_en)", "i(vsupply)"]
    columns = [time, *phases, fb, enable, supply]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.9g}" for value in row) + "\n")


# start of the sixteen-phase mode
def test_start_is_the_first_good_cycle():
    print("checking a ring that starts at 100 ns")
    time = np.arange(0, 200e-9, STEP)
    start = sixteen_phase_start(time, ring_phases(time, 100e-9), 0.9)
    assert start == pytest.approx(100e-9 + PERIOD, abs=2 * STEP)


def test_late_start_is_not_read_early():
    time = np.arange(0, 200e-9, STEP)
    start = sixteen_phase_start(time, ring_phases(time, 150e-9), 0.9)
    assert start == pytest.approx(150e-9 + PERIOD, abs=2 * STEP)


def test_swapped_phases_never_start():
    print("checking ph3 and ph4 swapped")
    time = np.arange(0, 120e-9, STEP)
    order = [0, 1, 2, 4, 3, *range(5, 16)]
    assert sixteen_phase_start(time, ring_phases(time, 20e-9, order=order), 0.9) is None


def test_common_mode_never_starts():
    print("checking ph k in phase with ph k+8")
    time = np.arange(0, 120e-9, STEP)
    assert sixteen_phase_start(time, ring_phases(time, 20e-9, common=True), 0.9) is None


def test_too_few_cycles_is_no_start():
    time = np.arange(0, 60e-9, STEP)
    assert sixteen_phase_start(time, ring_phases(time, 40e-9), 0.9) is None


def test_wrong_phase_count_fails():
    time = np.arange(0, 60e-9, STEP)
    with pytest.raises(WaveformError):
        sixteen_phase_start(time, ring_phases(time, 10e-9)[:15], 0.9)


# divider rate
def test_divide_by_eight_counts_eight():
    time = np.arange(0, 200e-9, STEP)
    ph0 = crossings(time, square(time, 0), 0.9)
    fb = crossings(time, square(time, 0, period=8 * PERIOD), 0.9)
    assert set(divide_ratio(ph0, fb, 0.0)) == {8}


def test_divide_by_four_is_seen():
    time = np.arange(0, 200e-9, STEP)
    ph0 = crossings(time, square(time, 0), 0.9)
    fb = crossings(time, square(time, 0, period=4 * PERIOD), 0.9)
    assert set(divide_ratio(ph0, fb, 0.0)) == {4}


def test_fb_without_periods_fails():
    with pytest.raises(WaveformError):
        divide_ratio(np.arange(0, 100e-9, PERIOD), [50e-9, 70e-9], 10e-9)


# supply current
def supply_wave(time, bumps):
    """A source current of -4 mA with square bumps (start, width, extra amps), as ngspice signs it."""
    current = np.full_like(time, -4e-3)
    for begin, width, extra in bumps:
        current[(time >= begin) & (time < begin + width)] -= extra
    return current


def test_peak_and_running_current():
    time = np.arange(0, 400e-9, STEP)
    current = supply_wave(time, [(50e-9, 40e-9, 6e-3)])
    peak, running = supply_current(time, current, 10e-9, 300e-9, 380e-9)
    assert peak == pytest.approx(10e-3, rel=1e-3)
    assert running == pytest.approx(4e-3, rel=1e-3)


@pytest.mark.parametrize("bumps", [[(50e-9, 40e-9, 6e-3), (150e-9, 40e-9, 2e-3)],
                                   [(50e-9, 40e-9, 2e-3), (150e-9, 40e-9, 6e-3)]])
def test_peak_takes_the_larger_bump_in_either_order(bumps):
    time = np.arange(0, 400e-9, STEP)
    peak, _ = supply_current(time, supply_wave(time, bumps), 10e-9, 300e-9, 380e-9)
    assert peak == pytest.approx(10e-3, rel=1e-3)


def test_peak_is_averaged_over_ten_nanoseconds():
    time = np.arange(0, 400e-9, STEP)
    peak, _ = supply_current(time, supply_wave(time, [(50e-9, 5e-9, 6e-3)]), 10e-9, 300e-9, 380e-9)
    assert peak == pytest.approx(7e-3, rel=1e-2)


def test_supply_of_wrong_sign_fails():
    time = np.arange(0, 400e-9, STEP)
    with pytest.raises(WaveformError):
        supply_current(time, -supply_wave(time, []), 10e-9, 300e-9, 380e-9)


# whole runs from files
def test_run_gives_start_after_enable(tmp_path):
    print("measuring a synthetic run with reg_en at 10 ns and a start at 300 ns")
    time = np.arange(0, 500e-9, STEP)
    phases = ring_phases(time, 300e-9)
    fb = square(time, 0, period=8 * PERIOD, start=300e-9)
    enable = np.where(time > 10e-9, 1.8, 0.0)
    write_run(tmp_path / "run.txt", time, phases, fb, enable, supply_wave(time, [(100e-9, 50e-9, 3e-3)]))
    figures = measure_run(tmp_path / "run.txt", 1.8)
    assert figures["start"] - figures["enable"] == pytest.approx(290e-9 + PERIOD, abs=3 * STEP)
    assert figures["peak"] == pytest.approx(7e-3, rel=1e-2)
    assert figures["running"] == pytest.approx(4e-3, rel=1e-2)
    assert figures["frequency"] == pytest.approx(1 / PERIOD, rel=1e-3)


def test_run_with_fb_at_half_rate_fails(tmp_path):
    time = np.arange(0, 500e-9, STEP)
    fb = square(time, 0, period=16 * PERIOD, start=100e-9)
    enable = np.where(time > 10e-9, 1.8, 0.0)
    write_run(tmp_path / "run.txt", time, ring_phases(time, 100e-9), fb, enable, supply_wave(time, []))
    with pytest.raises(WaveformError):
        measure_run(tmp_path / "run.txt", 1.8)


def test_run_that_never_starts_has_no_start(tmp_path):
    time = np.arange(0, 300e-9, STEP)
    enable = np.where(time > 10e-9, 1.8, 0.0)
    phases = ring_phases(time, 50e-9, common=True)
    write_run(tmp_path / "run.txt", time, phases, np.zeros_like(time), enable, supply_wave(time, []))
    assert measure_run(tmp_path / "run.txt", 1.8)["start"] is None


@pytest.mark.parametrize("name", ["startup_garbled.txt", "startup_no_fb.txt", "startup_absent.txt"])
def test_bad_files_fail(name):
    with pytest.raises(WaveformError):
        measure_run(CASES / name, 1.8)


# leaving the latched state
VREG = 1.05


def latched_nodes(time, spans=(), vreg=VREG):
    """Ring nodes held in the latched state (even high, odd low, ring8 1 mV under ring0) outside the spans.

    Inside each (begin, end) span the nodes run as a sixteen-phase ring of swing vreg.
    """
    nodes = []
    for k in range(16):
        latched = np.full_like(time, 0.8 if k % 2 == 0 else 0.1)
        if k == 8:
            latched -= 1e-3
        running = square(time, k * PERIOD / 16, vdd=vreg)
        inside = np.zeros_like(time, dtype=bool)
        for begin, end in spans:
            inside |= (time >= begin) & (time < end)
        nodes.append(np.where(inside, running, latched))
    return nodes


def test_ring_that_stays_latched_reads_none():
    print("checking a ring that stays latched for 200 ns")
    time = np.arange(0, 200e-9, STEP)
    assert latch_leave(time, latched_nodes(time), np.full_like(time, VREG)) is None


@pytest.mark.parametrize("leave", [30e-9, 60e-9])
def test_leave_time_is_read(leave):
    print(f"checking a ring that leaves at {leave * 1e9:.0f} ns")
    time = np.arange(0, 200e-9, STEP)
    nodes = latched_nodes(time, [(leave, 1.0)])
    assert latch_leave(time, nodes, np.full_like(time, VREG)) == pytest.approx(leave, abs=2 * STEP)


def test_growing_split_is_timed_at_half_vreg():
    print("checking a pair split that grows from 1 mV with a 2 ns time constant")
    time = np.arange(0, 100e-9, STEP)
    growth = np.minimum(1e-3 * np.exp(time / 2e-9), VREG)
    nodes = latched_nodes(time)
    nodes[0] = 0.8 + growth / 2
    nodes[8] = 0.8 - growth / 2
    expected = 2e-9 * np.log(VREG / 2 / 1e-3)
    assert latch_leave(time, nodes, np.full_like(time, VREG)) == pytest.approx(expected, abs=2 * STEP)


def test_split_is_judged_against_the_vreg_of_its_sample():
    time = np.arange(0, 100e-9, STEP)
    growth = np.minimum(1e-3 * np.exp(time / 2e-9), 0.6)
    nodes = latched_nodes(time)
    nodes[0] = 0.8 + growth / 2
    nodes[8] = 0.8 - growth / 2
    vreg = np.where(time < 50e-9, 1.3, 1.05)
    assert latch_leave(time, nodes, vreg) == pytest.approx(50e-9, abs=2 * STEP)


def test_ring_that_falls_back_reads_none():
    print("checking a ring that leaves at 40 ns and is latched again from 60 ns")
    time = np.arange(0, 200e-9, STEP)
    nodes = latched_nodes(time, [(40e-9, 60e-9)])
    assert latch_leave(time, nodes, np.full_like(time, VREG)) is None


@pytest.mark.parametrize("spans", [[(40e-9, 60e-9), (100e-9, 1.0)], [(100e-9, 1.0), (40e-9, 60e-9)]])
def test_last_leave_counts(spans):
    time = np.arange(0, 200e-9, STEP)
    nodes = latched_nodes(time, spans)
    assert latch_leave(time, nodes, np.full_like(time, VREG)) == pytest.approx(100e-9, abs=2 * STEP)


def test_run_that_starts_running_fails():
    time = np.arange(0, 100e-9, STEP)
    with pytest.raises(WaveformError):
        latch_leave(time, latched_nodes(time, [(0.0, 1.0)]), np.full_like(time, VREG))


def test_leave_at_the_end_fails():
    time = np.arange(0, 100e-9, STEP)
    with pytest.raises(WaveformError):
        latch_leave(time, latched_nodes(time, [(95e-9, 1.0)]), np.full_like(time, VREG))


def test_run_without_vreg_fails():
    time = np.arange(0, 100e-9, STEP)
    with pytest.raises(WaveformError):
        latch_leave(time, latched_nodes(time), np.zeros_like(time))


def test_wrong_node_count_fails():
    time = np.arange(0, 100e-9, STEP)
    with pytest.raises(WaveformError):
        latch_leave(time, latched_nodes(time)[:15], np.full_like(time, VREG))


def write_latched_run(path, time, nodes, phases):
    names = ["time", *RING, REGULATED, *PHASES]
    columns = [time, *nodes, np.full_like(time, VREG), *phases]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.9g}" for value in row) + "\n")


def test_latched_run_from_file(tmp_path):
    print("measuring a synthetic latched run that leaves at 40 ns")
    time = np.arange(0, 200e-9, STEP)
    write_latched_run(tmp_path / "run.txt", time, latched_nodes(time, [(40e-9, 1.0)]), ring_phases(time, 40e-9))
    figures = measure_latched(tmp_path / "run.txt", 1.8)
    assert figures["leave"] == pytest.approx(40e-9, abs=2 * STEP)
    assert figures["sixteen_phase"]


def test_latched_run_that_stays_from_file(tmp_path):
    time = np.arange(0, 200e-9, STEP)
    write_latched_run(tmp_path / "run.txt", time, latched_nodes(time), ring_phases(time, 20e-9, common=True))
    figures = measure_latched(tmp_path / "run.txt", 1.8)
    assert figures["leave"] is None
    assert not figures["sixteen_phase"]


@pytest.mark.parametrize("name", ["latched_garbled.txt", "latched_no_vreg.txt", "latched_absent.txt"])
def test_bad_latched_files_fail(name):
    with pytest.raises(WaveformError):
        measure_latched(CASES / name, 1.8)
