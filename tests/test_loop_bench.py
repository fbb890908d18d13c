# Loop bench helper tests

from pathlib import Path

import numpy as np
import pytest

from lowrail import loop_bench
from lowrail.measure import loop_phase_errors
from lowrail.waveform import WaveformError

CASES = Path(__file__).parent / "cases"


def test_device_count_expands_own_and_kit_subcircuits(monkeypatch):
    monkeypatch.setattr(loop_bench, "CELLS", ["leaf", "pair"])
    bodies = loop_bench.subcircuits((CASES / "netlist_good.spice").read_text())
    assert loop_bench.count_devices(bodies) == {"leaf": 2, "pair": 6}


def test_device_count_refuses_an_empty_or_missing_cell(monkeypatch):
    monkeypatch.setattr(loop_bench, "CELLS", ["pair"])
    bodies = loop_bench.subcircuits((CASES / "netlist_placeholder.spice").read_text())
    with pytest.raises(loop_bench.BenchError):
        loop_bench.count_devices(bodies)
    monkeypatch.setattr(loop_bench, "CELLS", ["pfd"])
    with pytest.raises(loop_bench.BenchError):
        loop_bench.count_devices(bodies)


def square(time, start, period, level=1.8):
    """A square wave with 10 ps edges, rising at start."""
    phase = np.mod(time - start, period)
    return np.clip(phase / 10e-12, 0, 1) * level * (phase < period / 2) + \
        np.clip((period / 2 + 10e-12 - phase) / 10e-12, 0, 1) * level * (phase >= period / 2)


def test_loop_phase_errors_from_waveforms():
    time = np.arange(0, 400e-9, 2e-12)
    table = {"time": time, "ref": square(time, 1e-9, 20e-9), "fb": square(time, 1.25e-9, 20e-9)}
    edges, errors = loop_phase_errors(table, "ref", "fb", 0.9, 20e-9, 100e-9, 400e-9)
    assert len(edges) == 15
    assert errors == pytest.approx(np.full(15, 0.25e-9), abs=1e-12)
    table["fb"] = square(time, 0.75e-9, 20e-9)
    _, errors = loop_phase_errors(table, "ref", "fb", 0.9, 20e-9, 100e-9, 400e-9)
    assert errors == pytest.approx(np.full(15, -0.25e-9), abs=1e-12)


def test_loop_phase_errors_fail_without_feedback():
    time = np.arange(0, 100e-9, 2e-12)
    table = {"time": time, "ref": square(time, 1e-9, 20e-9), "fb": np.zeros_like(time)}
    with pytest.raises(WaveformError):
        loop_phase_errors(table, "ref", "fb", 0.9, 20e-9, 0, 100e-9)
