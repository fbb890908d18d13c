# Loop measurement tests

import math
from pathlib import Path

import numpy as np
import pytest

from lowrail.measure import (admittance, cycle_to_cycle, lock_figures, phase_errors, settling, spur_dbc,
                             step_error, supply_power, time_mean)
from lowrail.waveform import WaveformError, crossings, period, read_table

CASES = Path(__file__).parent / "cases"
REF_PERIOD = 20e-9
VCO_PERIOD = 2.5e-9


def modulated_edges(spur, count=128, drift=0.0, phase=0.3):
    """Rising edges of a 400 MHz clock with a sinusoidal phase modulation at 50 MHz."""
    beta = 2 * 10 ** (spur / 20)
    index = np.arange(count)
    ideal = index * VCO_PERIOD
    return ideal + beta / (2 * math.pi) * VCO_PERIOD * np.sin(2 * math.pi * ideal / REF_PERIOD + phase) + drift * index**2


def modulated_waveform(spur, stop=320e-9, step=7e-12):
    """A sampled 1.8 V clock carrying the same modulation, on a slightly uneven time grid."""
    beta = 2 * 10 ** (spur / 20)
    generator = np.random.default_rng(7)
    time = np.cumsum(step * (0.5 + generator.random(int(stop / step))))
    phase = 2 * math.pi * time / VCO_PERIOD + beta * np.sin(2 * math.pi * time / REF_PERIOD + 0.3)
    return time, 0.9 * (1 + np.tanh(4 * np.sin(phase)))


# reading
def test_read_table_gives_columns():
    table = read_table(CASES / "wave_good.txt", ["v(ph0)", "i(vvdd)"])
    assert list(table["v(ph0)"]) == [0.0, 1.8, 0.0]
    assert table["time"][-1] == pytest.approx(2e-9)


@pytest.mark.parametrize("name", ["wave_garbled.txt", "wave_short_row.txt", "wave_no_current.txt",
                                  "wave_backwards.txt", "wave_empty.txt", "no_such_file.txt"])
def test_read_table_refuses_bad_input(name):
    with pytest.raises(WaveformError):
        read_table(CASES / name, ["v(ph0)", "i(vvdd)"])


# edges
def test_crossings_find_rising_and_falling_edges():
    time = np.linspace(0, 10e-9, 10001)
    value = 0.9 * (1 + np.sin(2 * math.pi * time / 4e-9))
    rises = crossings(time, value, 0.9, "rise")
    falls = crossings(time, value, 0.9, "fall")
    assert rises == pytest.approx([4e-9, 8e-9], abs=1e-14)
    assert falls == pytest.approx([2e-9, 6e-9, 10e-9][: len(falls)], abs=1e-14)
    assert len(falls) == 2


def test_period_of_edges():
    assert period(np.arange(10) * 2.5e-9 + 1e-9) == pytest.approx(2.5e-9)
    with pytest.raises(WaveformError):
        period([1e-9, 2e-9])


# phase error
def test_phase_error_sign_and_size():
    ref = np.arange(16) * REF_PERIOD
    late = phase_errors(ref, ref + 0.3e-9, REF_PERIOD)
    early = phase_errors(ref, ref - 0.3e-9, REF_PERIOD)
    assert late == pytest.approx(np.full(16, 0.3e-9))
    assert early == pytest.approx(np.full(16, -0.3e-9))


def test_phase_error_fails_on_a_missing_edge():
    ref = np.arange(16) * REF_PERIOD
    fb = np.delete(ref + 0.1e-9, 5)
    with pytest.raises(WaveformError):
        phase_errors(ref, fb, REF_PERIOD)
    with pytest.raises(WaveformError):
        phase_errors(ref, [], REF_PERIOD)


@pytest.mark.parametrize("errors", [[10e-12, -30e-12, 20e-12], [20e-12, -30e-12, 10e-12], [-30e-12, 20e-12, 10e-12]])
def test_lock_figures_in_any_order(errors):
    figures = lock_figures(errors)
    assert figures["error"] == pytest.approx(30e-12)
    assert figures["wander"] == pytest.approx(50e-12)
    assert figures["mean"] == pytest.approx(0.0, abs=1e-18)


def test_lock_figures_keep_the_sign_of_the_mean():
    assert lock_figures([40e-12, 60e-12])["mean"] == pytest.approx(50e-12)
    assert lock_figures([-40e-12, -60e-12])["mean"] == pytest.approx(-50e-12)
    with pytest.raises(WaveformError):
        lock_figures([])


# power
def test_supply_power_known_answer():
    time = np.linspace(0, 100e-9, 1001)
    current = np.where(time < 50e-9, -2e-3, -4e-3)
    assert supply_power(time, current, 1.8, 0, 50e-9) == pytest.approx(3.6e-3, rel=1e-2)
    assert supply_power(time, current, 1.8, 50e-9, 100e-9) == pytest.approx(7.2e-3, rel=1e-2)
    assert supply_power(time, current, 1.8, 25e-9, 75e-9) == pytest.approx(5.4e-3, rel=1e-2)


def test_supply_power_refuses_wrong_sign_and_window():
    time = np.linspace(0, 100e-9, 101)
    with pytest.raises(WaveformError):
        supply_power(time, np.full(101, 2e-3), 1.8, 0, 50e-9)
    with pytest.raises(WaveformError):
        supply_power(time, np.full(101, -2e-3), 1.8, 50e-9, 150e-9)


# spur
@pytest.mark.parametrize("spur", [-40.0, -80.0])
def test_spur_from_edges(spur):
    assert spur_dbc(modulated_edges(spur), 1 / REF_PERIOD) == pytest.approx(spur, abs=0.1)


def test_spur_ignores_drift():
    edges = modulated_edges(-40.0, drift=2e-15)
    assert spur_dbc(edges, 1 / REF_PERIOD) == pytest.approx(-40.0, abs=0.2)


@pytest.mark.parametrize("spur", [-40.0, -80.0])
def test_spur_from_a_sampled_waveform(spur):
    time, value = modulated_waveform(spur)
    edges = crossings(time, value, 0.9, "rise")
    assert spur_dbc(edges, 1 / REF_PERIOD) == pytest.approx(spur, abs=1.0)


def test_spur_floor_of_a_clean_sampled_clock():
    time, value = modulated_waveform(-400.0)
    edges = crossings(time, value, 0.9, "rise")
    assert spur_dbc(edges, 1 / REF_PERIOD) < -100


def test_spur_refuses_too_few_or_unordered_edges():
    with pytest.raises(WaveformError):
        spur_dbc(modulated_edges(-40.0, count=10), 1 / REF_PERIOD)
    edges = modulated_edges(-40.0)
    edges[[3, 4]] = edges[[4, 3]]
    with pytest.raises(WaveformError):
        spur_dbc(edges, 1 / REF_PERIOD)


# settling
def test_settling_known_answer():
    errors = np.concatenate([np.full(8, 40e-12), np.full(8, 10e-12), np.full(8, 13e-12)])
    test = settling(errors)
    assert test["earlier"] == pytest.approx(10e-12)
    assert test["later"] == pytest.approx(13e-12)
    assert test["change"] == pytest.approx(3e-12)
    assert not test["settled"]
    assert settling(errors[:-1].tolist() + [11e-12])["settled"] is False
    errors[-8:] = 11.5e-12
    assert settling(errors)["settled"]


@pytest.mark.parametrize("first, second", [(0.0, 2.5e-12), (2.5e-12, 0.0), (-1e-12, 1.5e-12), (1.5e-12, -1e-12)])
def test_settling_in_both_orders(first, second):
    test = settling(np.concatenate([np.full(8, first), np.full(8, second)]))
    assert test["change"] == pytest.approx(second - first)
    assert test["settled"] == (abs(second - first) <= 2e-12)


def test_settling_reads_only_the_last_sixteen():
    errors = np.concatenate([np.full(30, 500e-12), np.full(16, 20e-12)])
    assert settling(errors)["settled"]


def test_settling_refuses_short_or_garbled_input():
    with pytest.raises(WaveformError):
        settling(np.zeros(15))
    errors = np.zeros(16)
    errors[3] = np.nan
    with pytest.raises(WaveformError):
        settling(errors)


# numerical cycle-to-cycle error
def test_cycle_to_cycle_known_answer():
    periods = VCO_PERIOD + 0.4e-12 * (-1) ** np.arange(64)
    edges = np.concatenate([[0.0], np.cumsum(periods)])
    assert cycle_to_cycle(edges) == pytest.approx(0.8e-12, rel=1e-6)
    assert cycle_to_cycle(np.arange(64) * VCO_PERIOD) == pytest.approx(0.0, abs=1e-18)


def test_cycle_to_cycle_ignores_a_steady_drift():
    index = np.arange(64)
    assert cycle_to_cycle(index * VCO_PERIOD + 1e-15 * index**2) == pytest.approx(2e-15, rel=1e-3)


def test_cycle_to_cycle_refuses_bad_edges():
    with pytest.raises(WaveformError):
        cycle_to_cycle([0.0, 2.5e-9, 5e-9])
    with pytest.raises(WaveformError):
        cycle_to_cycle([0.0, 2.5e-9, 2.4e-9, 7.5e-9, 10e-9])
    with pytest.raises(WaveformError):
        cycle_to_cycle([0.0, 2.5e-9, np.nan, 7.5e-9, 10e-9])


# model against transistors
def test_step_error_known_answer():
    transistors = np.array([500e-12, 300e-12, 150e-12, 60e-12])
    model = np.array([480e-12, 340e-12, 140e-12, 60e-12])
    assert step_error(model, transistors, 0.5e-9) == pytest.approx(0.08)


@pytest.mark.parametrize("shift", [+1, -1])
def test_step_error_picks_the_worst_edge_in_both_orders(shift):
    transistors = np.zeros(6)
    model = np.array([10e-12, -30e-12, 0, 0, 20e-12, 0]) * shift
    assert step_error(model, transistors, 0.5e-9) == pytest.approx(0.06)
    assert step_error(model[::-1], transistors, 0.5e-9) == pytest.approx(0.06)
    assert step_error(transistors, model, 0.5e-9) == pytest.approx(0.06)


def test_step_error_refuses_unequal_or_garbled_runs():
    with pytest.raises(WaveformError):
        step_error(np.zeros(5), np.zeros(6), 0.5e-9)
    with pytest.raises(WaveformError):
        step_error([], [], 0.5e-9)
    with pytest.raises(WaveformError):
        step_error([0.0, np.nan], [0.0, 0.0], 0.5e-9)
    with pytest.raises(WaveformError):
        step_error([0.0], [0.0], 0.0)


# supply tones of the ring load reading, and the least amplitude read
LOAD_TONES = [10e6, 30e6, 70e6]
LEAST_AMPLITUDE = 1e-3


def tones(time, amplitudes=(10e-3, 10e-3, 10e-3)):
    """A 1.05 V supply with tones at 10, 30 and 70 MHz, and its slope."""
    volts = 1.05 + sum(amplitude * np.sin(2 * np.pi * tone * time)
                       for amplitude, tone in zip(amplitudes, LOAD_TONES))
    slope = sum(amplitude * 2 * np.pi * tone * np.cos(2 * np.pi * tone * time)
                for amplitude, tone in zip(amplitudes, LOAD_TONES))
    return volts, slope


def test_admittance_reads_a_known_load():
    time = np.linspace(0, 110e-9, 22001)
    volts, slope = tones(time)
    current = 2.5e-3 + 4e-3 * (volts - 1.05) + 30e-12 * slope
    for tone in LOAD_TONES:
        conductance, capacitance = admittance(time, volts, current, tone, 10e-9, 110e-9, LEAST_AMPLITUDE)
        assert conductance == pytest.approx(4e-3, rel=0.01)
        assert capacitance == pytest.approx(30e-12, rel=0.01)

    # a source that feeds the supply reads as a negative conductance
    conductance, _ = admittance(time, volts, -current, 10e6, 10e-9, 110e-9, LEAST_AMPLITUDE)
    assert conductance == pytest.approx(-4e-3, rel=0.01)


def test_admittance_tells_capacitance_from_inductance():
    time = np.linspace(0, 110e-9, 22001)
    volts, slope = tones(time)
    _, capacitance = admittance(time, volts, 2.5e-3 - 30e-12 * slope, 10e6, 10e-9, 110e-9, LEAST_AMPLITUDE)
    assert capacitance == pytest.approx(-30e-12, rel=0.01)


def test_admittance_refuses_a_bad_window_or_input():
    time = np.linspace(0, 110e-9, 22001)
    volts, slope = tones(time)
    current = 2.5e-3 + 4e-3 * (volts - 1.05)
    with pytest.raises(WaveformError):
        admittance(time, volts, current, 10e6, 10e-9, 105e-9, LEAST_AMPLITUDE)
    with pytest.raises(WaveformError):
        admittance(time, volts, current, 10e6, 10e-9, 210e-9, LEAST_AMPLITUDE)
    flat, _ = tones(time, (0, 0, 0))
    with pytest.raises(WaveformError):
        admittance(time, flat, current, 10e6, 10e-9, 110e-9, LEAST_AMPLITUDE)
    broken = current.copy()
    broken[5000] = np.nan
    with pytest.raises(WaveformError):
        admittance(time, volts, broken, 10e6, 10e-9, 110e-9, LEAST_AMPLITUDE)
    with pytest.raises(WaveformError):
        admittance(time, volts, current[:-1], 10e6, 10e-9, 110e-9, LEAST_AMPLITUDE)


def test_time_mean_weights_by_time():
    # 1 V for 1 ns on two points, then 3 V for 3 ns on many
    time = np.concatenate(([0.0, 1e-9], np.linspace(1.001e-9, 4e-9, 300)))
    value = np.concatenate(([1.0, 1.0], np.full(300, 3.0)))
    assert time_mean(time, value, 0, 4e-9) == pytest.approx(2.5, rel=1e-3)
    with pytest.raises(WaveformError):
        time_mean(time, value, 0, 5e-9)
    with pytest.raises(WaveformError):
        time_mean(time, value, 2e-9, 1e-9)
