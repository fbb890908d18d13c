# Phase spacing measurement tests

from pathlib import Path

import numpy as np
import pytest

from lowrail import phases
from lowrail.phases import (PHASES, RING, SUPPLY, buffer_delays, duty_cycles, measure, offset_errors, phase_offsets,
                            ring_edges, spacing_errors, worst_duty)
from lowrail.waveform import WaveformError, crossings

CASES = Path(__file__).parent / "cases"
PERIOD = 2.5e-9
STEP = 2e-12
RAMP = 60e-12
VDD = 1.8


def clock(time, delay, duty=0.5, low=0.0, high=VDD):
    """A clock with linear ramps, rising through its middle at delay plus whole periods."""
    phase = ((time - delay) / PERIOD + RAMP / PERIOD / 2) % 1.0
    rise = RAMP / PERIOD
    fall_start = duty
    level = np.clip(phase / rise, 0, 1)
    level = np.where(phase >= fall_start, np.clip(1 - (phase - fall_start) / rise, 0, 1), level)
    return low + (high - low) * level


def sixteen(time, shifts=None, duties=None, start=0.0):
    """Sixteen phases, phase k rising at k/16 of a period plus its shift."""
    shifts = shifts or {}
    duties = duties or {}
    return [clock(time, start + k * PERIOD / 16 + shifts.get(k, 0.0), duties.get(k, 0.5)) for k in range(16)]


def ring_nodes(time, shifts=None):
    """Ring nodes k and k+8 as complements with a 0.3 to 1.05 V swing, node k rising at k/16 of a period."""
    shifts = shifts or {}
    nodes = [clock(time, k * PERIOD / 16 + shifts.get(k, 0.0), low=0.3, high=1.05) for k in range(8)]
    return nodes + [1.35 - node for node in nodes]


def write_run(path, time, ring, buffered):
    names = ["time", *RING, *PHASES, SUPPLY]
    columns = [time, *ring, *buffered, np.full_like(time, -3e-3)]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.12g}" for value in row) + "\n")


def rising(waves, level=VDD / 2):
    time = np.arange(0, 14 * PERIOD, STEP)
    return [crossings(time, wave, level, "rise") for wave in waves(time)]


# spacing of the buffered phases
def test_one_late_phase_gives_its_delay_twice_with_opposite_signs():
    print("checking phase 3 late by 4 ps")
    time = np.arange(0, 14 * PERIOD, STEP)
    edges = [crossings(time, wave, VDD / 2, "rise") for wave in sixteen(time, {3: 4e-12})]
    offsets, cycle = phase_offsets(edges)
    errors = spacing_errors(offsets, cycle)
    assert cycle == pytest.approx(PERIOD, rel=1e-6)
    assert errors[2] == pytest.approx(4e-12, abs=0.05e-12)
    assert errors[3] == pytest.approx(-4e-12, abs=0.05e-12)
    assert np.max(np.abs(np.delete(errors, [2, 3]))) < 0.05e-12


def test_one_late_phase_gives_its_offset_less_the_common_shift():
    print("checking the phase offset error of phase 3 late by 4 ps")
    time = np.arange(0, 14 * PERIOD, STEP)
    edges = [crossings(time, wave, VDD / 2, "rise") for wave in sixteen(time, {3: 4e-12})]
    errors = offset_errors(*phase_offsets(edges))
    assert errors[3] == pytest.approx(4e-12 * 15 / 16, abs=0.05e-12)
    assert errors[0] == pytest.approx(-4e-12 / 16, abs=0.05e-12)
    assert np.sum(errors) == pytest.approx(0, abs=1e-15)


def test_spread_error_gives_a_larger_offset_than_spacing():
    print("checking four phases late by 2 ps together, and the worst offset in either order")
    time = np.arange(0, 14 * PERIOD, STEP)
    shifts = {k: 2e-12 for k in range(4, 8)}
    edges = [crossings(time, wave, VDD / 2, "rise") for wave in sixteen(time, shifts)]
    offsets, cycle = phase_offsets(edges)
    assert np.max(np.abs(spacing_errors(offsets, cycle))) == pytest.approx(2e-12, abs=0.05e-12)
    assert np.max(np.abs(offset_errors(offsets, cycle))) == pytest.approx(1.5e-12, abs=0.05e-12)
    for first, second in ((1e-12, 3e-12), (3e-12, 1e-12)):
        edges = [crossings(time, wave, VDD / 2, "rise") for wave in sixteen(time, {2: first, 9: -second})]
        errors = offset_errors(*phase_offsets(edges))
        assert np.max(np.abs(errors)) == pytest.approx(2.875e-12, abs=0.05e-12)


def test_wrap_spacing_is_read_from_phase_15_to_the_next_phase_0():
    time = np.arange(0, 14 * PERIOD, STEP)
    edges = [crossings(time, wave, VDD / 2, "rise") for wave in sixteen(time, {15: -3e-12})]
    errors = spacing_errors(*phase_offsets(edges))
    assert errors[14] == pytest.approx(-3e-12, abs=0.05e-12)
    assert errors[15] == pytest.approx(3e-12, abs=0.05e-12)


def test_larger_error_wins_in_either_order():
    print("checking the worst spacing with unequal errors in both orders")
    for first, second in ((2e-12, 5e-12), (5e-12, 2e-12)):
        time = np.arange(0, 14 * PERIOD, STEP)
        edges = [crossings(time, wave, VDD / 2, "rise") for wave in sixteen(time, {4: first, 11: second})]
        errors = spacing_errors(*phase_offsets(edges))
        assert np.max(np.abs(errors)) == pytest.approx(5e-12, abs=0.05e-12)


def test_slow_drift_does_not_tilt_the_late_phases():
    print("checking a ring whose period shrinks by 0.25 ps a cycle")
    lengths = PERIOD - 0.25e-12 * np.arange(14)
    starts = np.concatenate(([0.0], np.cumsum(lengths[:-1])))
    edges = [starts + k / 16 * lengths for k in range(16)]
    errors = spacing_errors(*phase_offsets(edges))
    assert np.max(np.abs(errors)) < 0.01e-12


def test_swapped_phases_are_an_error():
    time = np.arange(0, 14 * PERIOD, STEP)
    waves = sixteen(time)
    waves[3], waves[4] = waves[4], waves[3]
    edges = [crossings(time, wave, VDD / 2, "rise") for wave in waves]
    with pytest.raises(WaveformError, match="slot"):
        phase_offsets(edges)


def test_too_few_cycles_are_an_error():
    time = np.arange(0, 6 * PERIOD, STEP)
    edges = [crossings(time, wave, VDD / 2, "rise") for wave in sixteen(time)]
    with pytest.raises(WaveformError, match="whole cycles"):
        phase_offsets(edges)


# ring nodes, differential crossings
def test_ring_node_shift_moves_phases_k_and_k_plus_8():
    print("checking ring node 2 late by 3 ps")
    time = np.arange(0, 14 * PERIOD, STEP)
    table = {"time": time}
    for name, wave in zip(RING, ring_nodes(time, {2: 3e-12})):
        table[name] = wave
    errors = spacing_errors(*phase_offsets(ring_edges(table)))
    assert errors[1] == pytest.approx(3e-12, abs=0.05e-12)
    assert errors[2] == pytest.approx(-3e-12, abs=0.05e-12)
    assert errors[9] == pytest.approx(3e-12, abs=0.05e-12)
    assert errors[10] == pytest.approx(-3e-12, abs=0.05e-12)


# buffer delay and duty cycle
def test_buffer_delay_is_read_from_its_own_ring_phase():
    time = np.arange(0, 14 * PERIOD, STEP)
    inputs = [crossings(time, wave, VDD / 2, "rise") for wave in sixteen(time)]
    outputs = [crossings(time, wave, VDD / 2, "rise")
               for wave in sixteen(time, {k: 180e-12 + (5e-12 if k == 6 else 0.0) for k in range(16)})]
    delays = buffer_delays(inputs, outputs, PERIOD)
    assert delays[0] == pytest.approx(180e-12, abs=0.05e-12)
    assert delays[6] == pytest.approx(185e-12, abs=0.05e-12)


def test_duty_cycle_and_its_worst_in_either_order():
    print("checking duty cycles of 53 % and 48 %")
    time = np.arange(0, 14 * PERIOD, STEP)
    for duties, worst, phase in (({2: 0.53, 9: 0.48}, 53, 2), ({2: 0.48, 9: 0.53}, 53, 9)):
        waves = sixteen(time, duties=duties)
        rises = [crossings(time, wave, VDD / 2, "rise") for wave in waves]
        falls = [crossings(time, wave, VDD / 2, "fall") for wave in waves]
        result = duty_cycles(rises, falls)
        assert result[0] == pytest.approx(50, abs=0.01)
        assert worst_duty(result)[0] == pytest.approx(worst, abs=0.01)
        assert worst_duty(result)[1] == phase


# whole files
def test_measure_reads_a_written_run(tmp_path):
    print("checking a whole run file")
    time = np.arange(0, 14 * PERIOD, STEP)
    ring = ring_nodes(time)
    buffered = sixteen(time, {k: 170e-12 for k in range(16)} | {5: 173e-12}, {7: 0.52})
    path = tmp_path / "phases.txt"
    write_run(path, time, ring, buffered)
    figures = measure(path, VDD)
    assert figures["spacing_error_ps"] == pytest.approx(3, abs=0.05)
    assert figures["ring_spacing_error_ps"] < 0.05
    assert figures["offset_error_ps"] == pytest.approx(3 * 15 / 16, abs=0.05)
    assert figures["ring_offset_error_ps"] < 0.05
    assert figures["buffer_delay_ps"] == pytest.approx(170 + 3 / 16, abs=0.05)
    assert figures["duty_worst_pct"] == pytest.approx(52, abs=0.02)


def test_missing_run_fails():
    with pytest.raises(WaveformError, match="cannot read"):
        measure(CASES / "phases_absent.txt", VDD)


def test_garbled_run_fails():
    with pytest.raises(WaveformError, match="not a number"):
        measure(CASES / "phases_garbled.txt", VDD)


def test_run_without_ring_nodes_fails():
    with pytest.raises(WaveformError, match="lacks"):
        measure(CASES / "phases_no_ring.txt", VDD)


def test_main_needs_the_supply(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(SystemExit):
        phases.main()


# summary over the samples
def write_sample(folder, spacing, ring, sigma, duty):
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(f"spacing_error_ps = {spacing}\nring_spacing_error_ps = {ring}\n"
                                     f"offset_error_ps = {spacing / 2}\nring_offset_error_ps = {ring / 2}\n"
                                     f"buffer_delay_sigma_ps = {sigma}\nduty_worst_pct = {duty}\n")


def test_summary_of_three_samples(tmp_path):
    print("checking the summary of three samples")
    bench = tmp_path / "phases"
    write_sample(bench / "tt_sample_1", 4.0, 1.0, 3.0, 53.0)
    write_sample(bench / "tt_sample_2", 6.0, 2.0, 4.0, 48.0)
    write_sample(bench / "tt_sample_3", 8.0, 3.0, 0.0, 52.0)
    write_sample(bench / "tt", 0.5, 0.2, 0.1, 50.5)
    result = phases.summarise(tmp_path)["phases"]
    assert result["samples"] == 3
    assert result["spacing_error_ps"]["mean"] == pytest.approx(6.0)
    assert result["spacing_error_ps"]["sigma"] == pytest.approx(2.0)
    assert result["spacing_error_ps"]["worst"] == pytest.approx(8.0)
    assert result["buffer_delay_sigma_ps"]["pooled"] == pytest.approx(np.sqrt(25 / 3))
    assert result["duty_worst_pct"]["worst"] == pytest.approx(53.0)
    assert result["floor"]["spacing_error_ps"] == pytest.approx(0.5)


def test_summary_worst_spacing_in_either_order(tmp_path):
    write_sample(tmp_path / "phases" / "tt_sample_1", 7.0, 1.0, 3.0, 53.0)
    write_sample(tmp_path / "phases" / "tt_sample_2", 3.0, 2.5, 3.0, 53.0)
    write_sample(tmp_path / "other" / "tt_sample_1", 3.0, 2.5, 3.0, 53.0)
    write_sample(tmp_path / "other" / "tt_sample_2", 7.0, 1.0, 3.0, 53.0)
    for bench in ("phases", "other"):
        result = phases.summarise(tmp_path)[bench]
        assert result["spacing_error_ps"]["worst"] == pytest.approx(7.0)
        assert result["ring_spacing_error_ps"]["worst"] == pytest.approx(2.5)


def test_summary_worst_duty_in_either_order(tmp_path):
    write_sample(tmp_path / "phases" / "tt_sample_1", 4.0, 1.0, 3.0, 46.0)
    write_sample(tmp_path / "phases" / "tt_sample_2", 4.0, 1.0, 3.0, 53.0)
    assert phases.summarise(tmp_path)["phases"]["duty_worst_pct"]["worst"] == pytest.approx(46.0)
    write_sample(tmp_path / "other" / "tt_sample_1", 4.0, 1.0, 3.0, 53.0)
    write_sample(tmp_path / "other" / "tt_sample_2", 4.0, 1.0, 3.0, 46.0)
    assert phases.summarise(tmp_path)["other"]["duty_worst_pct"]["worst"] == pytest.approx(46.0)


def test_summary_of_a_sample_without_a_figure_fails(tmp_path):
    write_sample(tmp_path / "phases" / "tt_sample_1", 4.0, 1.0, 3.0, 53.0)
    folder = tmp_path / "phases" / "tt_sample_2"
    folder.mkdir()
    (folder / "post.log").write_text("spacing_error_ps = 4\n")
    with pytest.raises(WaveformError, match="printed no"):
        phases.summarise(tmp_path)


def test_summary_of_a_garbled_or_missing_log_fails(tmp_path):
    write_sample(tmp_path / "phases" / "tt_sample_1", 4.0, 1.0, 3.0, 53.0)
    folder = tmp_path / "phases" / "tt_sample_2"
    folder.mkdir()
    with pytest.raises(WaveformError, match="cannot read"):
        phases.summarise(tmp_path)
    (folder / "post.log").write_text("spacing_error_ps = 4 ps\n")
    with pytest.raises(WaveformError, match="not a number"):
        phases.summarise(tmp_path)


def test_summary_of_an_empty_folder_fails(tmp_path):
    with pytest.raises(WaveformError, match="no bench runs"):
        phases.summarise(tmp_path)
