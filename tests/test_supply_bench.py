# Supply bench tests

import math
from pathlib import Path

import numpy as np
import pytest

from lowrail import supply_bench as sb
from lowrail.waveform import WaveformError, read_table

CASES = Path(__file__).resolve().parent / "cases"
F0 = 400e6
VOLTS = 5e-3


def ring_edges(static_hz=0.0, tone=None, swing_hz=0.0, stop=560e-9):
    """Rising edges of a ring at F0 plus static_hz, its frequency swung by swing_hz sin(2 pi tone t)."""
    frequency = F0 + static_hz
    edges, count = [], 0
    while True:
        # solve frequency t + swing / (2 pi tone) (1 - cos(2 pi tone t)) = count by a few Newton steps
        t = count / frequency
        for _ in range(6):
            if tone:
                phase = frequency * t + swing_hz / (2 * math.pi * tone) * (1 - math.cos(2 * math.pi * tone * t))
                rate = frequency + swing_hz * math.sin(2 * math.pi * tone * t)
            else:
                phase, rate = frequency * t, frequency
            t -= (phase - count) / rate
        if t > stop:
            return np.array(edges)
        edges.append(t)
        count += 1


def path_run(delay, tone=None, swing=0.0, start=4e-9, stop=560e-9):
    """Cycle times and a delay that swings by swing sin(2 pi tone t)."""
    times = np.arange(start, stop, sb.REF_PERIOD)
    delays = delay + (swing * np.sin(2 * math.pi * tone * times) if tone else np.zeros(len(times)))
    return times, delays


def run(static_hz=0.0, tone=None, swing_hz=0.0, fb=300e-12, ref=270e-12, fb_swing=0.0, ref_swing=0.0):
    ph0 = ring_edges(static_hz, tone, swing_hz)
    fb_time, fb_delay = path_run(fb, tone, fb_swing, start=11.7e-9)
    ref_time, ref_delay = path_run(ref, tone, ref_swing, start=4.3e-9)
    window = (sb.LEAD, sb.LEAD + sb.READ)

    def inside(times):
        return (times >= window[0]) & (times <= window[1])

    return {"ph0": ph0[inside(ph0)], "fb_time": fb_time[inside(fb_time)], "fb_delay": fb_delay[inside(fb_time)],
            "flop_delay": fb_delay[inside(fb_time)] - 100e-12, "ref_time": ref_time[inside(ref_time)],
            "ref_delay": ref_delay[inside(ref_time)]}


def test_frequency_swing_of_a_known_modulation_comes_back_with_its_sign():
    # 1 MHz/V at 10 MHz: 5 kHz of frequency swing on the ripple run alone
    for gain in (1e6, -1e6, 2e8):
        print(f"ring swing of {gain / 1e6:g} MHz/V at 10 MHz")
        runs = {"minus": run(), "plus": run(), "ripple": run(tone=10e6, swing_hz=gain * VOLTS)}
        values = sb.readings(runs, tones=sb.TONES, volts=VOLTS)
        assert values["supply_10mhz_ring_hz_per_v"] == pytest.approx(abs(gain), rel=0.01)
        assert math.cos(math.radians(values["supply_10mhz_ring_deg"])) == pytest.approx(math.copysign(1, gain), abs=1e-3)
        for other in (2e6, 4e6, 6e6, 20e6):
            assert values[f"supply_{other / 1e6:g}mhz_ring_hz_per_v"] < 0.01 * abs(gain)


def test_each_tone_is_told_apart_at_2_and_20_mhz():
    for tone in (2e6, 20e6):
        print(f"ring swing of 50 MHz/V at {tone / 1e6:g} MHz")
        runs = {"minus": run(), "plus": run(), "ripple": run(tone=tone, swing_hz=50e6 * VOLTS)}
        values = sb.readings(runs, tones=sb.TONES, volts=VOLTS)
        assert values[f"supply_{tone / 1e6:g}mhz_ring_hz_per_v"] == pytest.approx(50e6, rel=0.01)


def test_static_ring_frequency_from_plus_and_minus():
    # 20 MHz/V over 10 mV is 200 kHz between the runs
    runs = {"minus": run(static_hz=-100e3), "plus": run(static_hz=100e3), "ripple": run(static_hz=100e3)}
    values = sb.readings(runs, tones=sb.TONES, volts=VOLTS)
    assert values["supply_ring_static_hz_per_v"] == pytest.approx(20e6, rel=0.01)
    swapped = {"minus": run(static_hz=100e3), "plus": run(static_hz=-100e3), "ripple": run(static_hz=-100e3)}
    assert sb.readings(swapped, tones=sb.TONES, volts=VOLTS)["supply_ring_static_hz_per_v"] == pytest.approx(
        -20e6, rel=0.01)


def test_static_path_difference_in_both_orders():
    # fb 1.0 ps/mV and ref 0.4 ps/mV give +0.6 ps/mV, and swapped -0.6 ps/mV
    for fb, ref, path in ((1.0e-9, 0.4e-9, 0.6e-9), (0.4e-9, 1.0e-9, -0.6e-9)):
        print(f"fb {fb * 1e9:g} ps/mV, ref {ref * 1e9:g} ps/mV")
        runs = {"minus": run(fb=300e-12 - fb * 5e-3, ref=270e-12 - ref * 5e-3),
                "plus": run(fb=300e-12 + fb * 5e-3, ref=270e-12 + ref * 5e-3),
                "ripple": run(fb=300e-12 + fb * 5e-3, ref=270e-12 + ref * 5e-3)}
        values = sb.readings(runs, tones=sb.TONES, volts=VOLTS)
        assert values["supply_fb_static_s_per_v"] == pytest.approx(fb, rel=1e-6)
        assert values["supply_ref_static_s_per_v"] == pytest.approx(ref, rel=1e-6)
        assert values["supply_path_static_s_per_v"] == pytest.approx(path, rel=1e-6)


def test_path_swing_is_fb_less_ref_in_both_orders():
    # 3 ps and 1 ps of swing at 4 MHz, in phase: 2 ps over 5 mV is 0.4 ps/mV
    for fb, ref in ((3e-12, 1e-12), (1e-12, 3e-12)):
        runs = {"minus": run(), "plus": run(), "ripple": run(tone=4e6, fb_swing=fb, ref_swing=ref)}
        values = sb.readings(runs, tones=sb.TONES, volts=VOLTS)
        assert values["supply_4mhz_path_s_per_v"] == pytest.approx(0.4e-9, rel=1e-6)
        assert math.cos(math.radians(values["supply_4mhz_path_deg"])) == pytest.approx(1 if fb > ref else -1, abs=1e-6)
        assert values["supply_4mhz_fb_s_per_v"] == pytest.approx(fb / VOLTS, rel=1e-6)


def test_reading_within_its_floor_gives_the_floor():
    assert sb.bounded(-3.0, 1.0) == (3.0, False)
    assert sb.bounded(0.5, 1.0) == (1.0, True)
    assert sb.bounded(-0.5, 1.0) == (1.0, True)
    with pytest.raises(sb.SupplyBenchError):
        sb.bounded(0.0, 0.0)
    with pytest.raises(sb.SupplyBenchError):
        sb.bounded(float("nan"), 1.0)


def test_delays_take_the_latest_source_edge():
    assert list(sb.delays_after([0.0, 1.0, 2.0], [1.3, 2.2], 0.5)) == pytest.approx([0.3, 0.2])
    with pytest.raises(sb.SupplyBenchError):
        sb.delays_after([1.0, 2.0], [0.5], 1.0)
    with pytest.raises(sb.SupplyBenchError):
        sb.delays_after([0.0], [0.9], 0.5)


def test_edges_with_no_partner_fail():
    with pytest.raises(sb.SupplyBenchError):
        sb.paired(np.array([1.0, 2.0, 3.0]), np.array([1.0, 2.0, 3.6]), 0.25)


def test_run_outputs_that_are_missing_or_garbled_fail():
    for name in ("supply_run_garbled.txt", "supply_run_no_ref.txt", "supply_run_absent.txt"):
        print(f"reading {name}")
        with pytest.raises(WaveformError):
            read_table(CASES / name, sb.SAVED)


def test_a_run_that_stops_early_or_has_no_edges_fails():
    table = read_table(CASES / "supply_run_short.txt", sb.SAVED)
    with pytest.raises(sb.SupplyBenchError):
        sb.run_edges(table, 1.8)
    with pytest.raises(sb.SupplyBenchError):
        sb.run_edges(table, 1.8, start=0.0, stop=2e-9)


def test_too_few_readings_fail():
    with pytest.raises(sb.SupplyBenchError):
        sb.shift_fit(np.arange(10) * 2.5e-9, np.zeros(10), sb.TONES)


# cached readings
def test_cached_readings_keep_their_values():
    record = {"supply_ring_hz": 400e6, "supply_2mhz_ring_deg": -170.0, "supply_fb_static_s_per_v": -2.3e-10,
              "supply_runs_cpu_seconds": 3150.0}
    assert sb.checked_readings(record) == pytest.approx(record)


@pytest.mark.parametrize("record", [{"supply_ring_hz": 4e9}, {"supply_2mhz_ring_deg": "garbled"},
                                    {"ring_hz": 400e6}, {"supply_ring_volts": 1.0}])
def test_cached_readings_refuse_a_bad_record(record):
    with pytest.raises(sb.FitError):
        sb.checked_readings(record)
