# Loop bench helper tests

from pathlib import Path

import numpy as np
import pytest

from lowrail import loop_bench
from lowrail.measure import loop_phase_errors
from lowrail.netlist import NetlistError, count_devices, subcircuits
from lowrail.waveform import WaveformError

CASES = Path(__file__).parent / "cases"


def test_device_count_expands_own_and_kit_subcircuits():
    bodies = subcircuits((CASES / "netlist_good.spice").read_text())
    assert count_devices(bodies, ["leaf", "pair"]) == {"leaf": 2, "pair": 6}


def test_device_count_refuses_an_empty_or_missing_cell():
    bodies = subcircuits((CASES / "netlist_placeholder.spice").read_text())
    with pytest.raises(NetlistError):
        count_devices(bodies, ["pair"])
    with pytest.raises(NetlistError):
        count_devices(bodies, ["pfd"])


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


# state of a finished run
def test_state_reads_every_node():
    state = loop_bench.read_state(CASES / "state_good.txt")
    assert state == {"vdd": 1.8, "xcore.vctrl": 1.04213, "xcore.xvco.ring3": -2.5e-05}


@pytest.mark.parametrize("name", ["state_garbled.txt", "state_nan.txt", "state_empty.txt", "no_such_state.txt"])
def test_state_refuses_bad_input(name):
    with pytest.raises(loop_bench.BenchError):
        loop_bench.read_state(CASES / name)


def test_true_gmin_stepping_fails_the_start():
    with pytest.raises(loop_bench.BenchError):
        loop_bench.check_start((CASES / "gmin_true.log").read_text(), "start")
    loop_bench.check_start((CASES / "gmin_dynamic.log").read_text(), "start")


# detector inputs
def test_detector_reads_the_retimed_fb():
    pfd = (CASES / "pfd_short.spice").read_text()
    ref, fb = loop_bench.detector_nodes((CASES / "core_retimed.spice").read_text(), pfd)
    assert ref == "v(xcore.xpfd.ref_retimed)"
    assert fb == "v(xcore.fb_retimed)"


def test_detector_refuses_the_buffered_port():
    pfd = (CASES / "pfd_short.spice").read_text()
    with pytest.raises(loop_bench.BenchError):
        loop_bench.detector_nodes((CASES / "core_port.spice").read_text(), pfd)


def test_detector_refuses_an_unknown_net_or_a_missing_instance():
    pfd = (CASES / "pfd_short.spice").read_text()
    with pytest.raises(loop_bench.BenchError):
        loop_bench.detector_nodes((CASES / "core_other.spice").read_text(), pfd)
    with pytest.raises(loop_bench.BenchError):
        loop_bench.detector_nodes("* empty core\n.subckt pll_core vdd vss\n.ends\n", pfd)
    with pytest.raises(loop_bench.BenchError):
        loop_bench.detector_nodes((CASES / "core_retimed.spice").read_text(), pfd.replace("ref_retimed", "q"))


def test_the_built_core_wires_a_known_detector_input():
    root = Path(loop_bench.__file__).resolve().parent.parent
    pfd = (root / "spice" / "pfd.spice").read_text()
    _, fb = loop_bench.detector_nodes((root / "spice" / "pll_core.spice").read_text(), pfd)
    assert fb == "v(xcore.fb_retimed)"


# runs that continue one another
def test_joined_runs_drop_the_repeated_point():
    first = {"time": np.array([0.0, 1.0, 2.0]), "v": np.array([0.0, 0.5, 1.0])}
    second = loop_bench.shifted({"time": np.array([0.0, 1.0]), "v": np.array([1.0, 1.5])}, 2.0)
    table = loop_bench.joined([first, second])
    assert list(table["time"]) == [0.0, 1.0, 2.0, 3.0]
    assert list(table["v"]) == [0.0, 0.5, 1.0, 1.5]


# two-run form
FIT = (1e8, 6e8, -2e8)


LOAD = {"current": 2.5e-3, "conductance": 4e-3, "capacitance": 30e-12, "vreg": 1.05}


def test_behavioural_core_replaces_the_oscillator_and_divider():
    root = Path(loop_bench.__file__).resolve().parent.parent
    text = loop_bench.behavioural_core((root / "spice" / "pll_core.spice").read_text(), "fb_retimed", FIT, 1.8, LOAD)
    lines = loop_bench.statement(text)
    names = [line.split()[0].lower() for line in lines if line.split()]
    assert " pll_core_behavioural " in lines[names.index(".subckt")]
    assert not {"xvco", "xdivider", "xswitch"} & set(names)
    assert {"xpfd", "xpump", "xfilter", "bosc_x", "bosc_y", "bdivided", "rdivided"} <= set(names)
    assert "rdivided divided fb_retimed 50" in lines
    assert "bdivided divided vss v=0.9*(1+tanh(v(osc_y)/0.01))" in lines
    assert "rtie_ph0 ph0 vss 1meg" in lines and "rtie_clk_div2 clk_div2 vss 1meg" in lines
    assert "rtie_fb fb vss 1meg" in lines
    assert not any(line.startswith("rtie_fb_retimed ") for line in lines)
    assert "cwire_fb_retimed fb_retimed vss 6f" in lines
    assert any("(-200000000+600000000*v(vreg)+100000000*v(vreg)*v(vreg))" in line for line in lines)


def test_behavioural_core_keeps_the_regulator_on_the_fitted_ring_load():
    root = Path(loop_bench.__file__).resolve().parent.parent
    text = loop_bench.behavioural_core((root / "spice" / "pll_core.spice").read_text(), "fb_retimed", FIT, 1.8, LOAD)
    lines = loop_bench.statement(text)
    assert "xregulator vctrl vreg reg_en vdd vss regulator" in lines
    assert "cring_load vreg vss 3e-11" in lines
    assert not any(line.startswith("rtie_reg_en ") for line in lines)

    # the load draws its mean current at the fitted vreg, 0.625 V below which it draws none
    load = next(line for line in lines if line.startswith("bring_load "))
    assert load == "bring_load vreg vss i=0.004*(v(vreg)-0.425)"
    for line in lines:
        if line.startswith(("bosc_x", "bosc_y")):
            assert "v(vctrl)" not in line


def test_behavioural_core_ties_the_port_fb_when_the_detector_reads_the_retimed_net():
    text = loop_bench.behavioural_core((CASES / "core_retimed.spice").read_text(), "fb_retimed", FIT, 1.8, LOAD)
    assert "rdivided divided fb_retimed 50" in text
    assert "rtie_fb fb vss 1meg" in text


def test_tuning_fit_goes_through_the_points():
    vregs = [0.91, 1.06, 1.21]
    fit = loop_bench.tuning_fit(vregs, np.array([300e6, 420e6, 540e6]))
    assert np.polyval(fit, vregs) == pytest.approx([300e6, 420e6, 540e6], rel=1e-9)
    with pytest.raises(loop_bench.BenchError):
        loop_bench.tuning_fit(vregs, np.array([540e6, 420e6, 300e6]))


def test_tuning_fit_takes_a_ring_that_stops_below_the_window_and_refuses_one_that_stops_inside():
    print("checking tuning lines that reach zero at 0.62 V and at 0.75 V")
    vregs = np.array([0.90, 1.05, 1.20])
    fit = loop_bench.tuning_fit(vregs, 1.16e9 * (vregs - 0.62))
    assert np.polyval(fit, 1.05) == pytest.approx(1.16e9 * 0.43, rel=1e-9)
    with pytest.raises(loop_bench.BenchError):
        loop_bench.tuning_fit(vregs, 1.16e9 * (vregs - 0.75))


def test_lock_move_raises_a_slow_core_and_lowers_a_fast_one():
    fit = np.polyfit([0.9, 1.05, 1.2], [300e6, 420e6, 540e6], 2)
    assert loop_bench.lock_move(399.2e6, fit, 1.02) == pytest.approx(1e-3, rel=1e-6)
    assert loop_bench.lock_move(401.6e6, fit, 1.02) == pytest.approx(-2e-3, rel=1e-6)
    with pytest.raises(loop_bench.BenchError):
        loop_bench.lock_move(float("nan"), fit, 1.02)
    with pytest.raises(loop_bench.BenchError):
        loop_bench.lock_move(399.2e6, -fit, 1.02)


def test_netlist_loses_hash_in_net_names():
    line = "X0 a_27_47# A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u"
    assert loop_bench.without_hash(line) == "X0 a_27_47_h A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u"


def test_placement_check_catches_a_lost_state():
    loop_bench.check_placement(0.42e-9, 0.5e-9)
    with pytest.raises(loop_bench.BenchError):
        loop_bench.check_placement(-7.07e-9, 0.5e-9)
    with pytest.raises(loop_bench.BenchError):
        loop_bench.check_placement(1.8e-9, 0.5e-9)


def test_start_that_left_its_preset_is_refused():
    state = {"xcore.vctrl": 0.9625, "xcore.xvco.vreg": 0.9610}
    loop_bench.check_preset(state, 0.9624, "start_1")
    with pytest.raises(loop_bench.FalseStart):
        loop_bench.check_preset({"xcore.vctrl": 0.1828, "xcore.xvco.vreg": 0.1857}, 0.9624, "start_1")
    with pytest.raises(loop_bench.FalseStart):
        loop_bench.check_preset({"xcore.vctrl": 0.9624, "xcore.xvco.vreg": 1.02}, 0.9624, "start_1")
    with pytest.raises(loop_bench.FalseStart):
        loop_bench.check_preset({"xcore.vctrl": 0.9624, "xcore.xvco.vreg": 0.90}, 0.9624, "start_1")
    with pytest.raises(loop_bench.BenchError):
        loop_bench.check_preset({"xcore.vctrl": 0.9624}, 0.9624, "start_1")


def test_false_start_is_its_own_error():
    with pytest.raises(loop_bench.FalseStart):
        loop_bench.check_start((CASES / "gmin_true.log").read_text(), "start_1")
    assert issubclass(loop_bench.FalseStart, loop_bench.BenchError)


def test_core_deck_sets_the_codes_that_the_model_is_given(monkeypatch):
    runner = loop_bench.Runner("/tmp", "header", "netlist", "kit", 1.8, ("v(xcore.xpfd.ref_retimed)", "v(fb)"))
    decks = []
    monkeypatch.setattr(runner, "run", lambda name, body, stop, saved, options: decks.append(body))
    runner.core("deck", "01", 1e-9, 5e-9, loop_bench.preset(1.0))
    lines = decks[0].splitlines()
    assert "vicp1 icp1 0 0" in lines and "vicp0 icp0 0 1.8" in lines
    assert "vtrim2 trim2 0 1.8" in lines and "vtrim1 trim1 0 0" in lines and "vtrim0 trim0 0 0" in lines
    assert (loop_bench.ICP, loop_bench.TRIM) == ("01", "100")
    assert ".ic v(xcore.vctrl)=1" in lines


class PathRunner:
    vdd = 1.8
    ref_node = "v(ref)"


def test_reference_path_reads_the_known_delay():
    time = np.arange(0, 100e-9, 2e-12)
    table = {"time": time, "v(ref_source)": square(time, 20e-9, 20e-9), "v(ref)": square(time, 20.3e-9, 20e-9)}
    assert loop_bench.reference_path(PathRunner, table, "case") == pytest.approx(0.3e-9, abs=3e-12)


def test_reference_path_skips_a_flop_that_starts_high():
    # the detector input is high from the start and first rises one cycle late, 0.3 ns after the second edge
    time = np.arange(0, 100e-9, 2e-12)
    late = square(time, 40.3e-9, 20e-9)
    late[time < 30e-9] = 1.8
    table = {"time": time, "v(ref_source)": square(time, 20e-9, 20e-9), "v(ref)": late}
    assert loop_bench.reference_path(PathRunner, table, "case") == pytest.approx(0.3e-9, abs=3e-12)


def test_reference_path_fails_without_a_detector_edge_or_on_a_long_delay():
    time = np.arange(0, 100e-9, 2e-12)
    source = square(time, 20e-9, 20e-9)
    with pytest.raises(loop_bench.BenchError):
        loop_bench.reference_path(PathRunner, {"time": time, "v(ref_source)": source, "v(ref)": 0 * time}, "case")
    with pytest.raises(loop_bench.BenchError):
        loop_bench.reference_path(PathRunner, {"time": time, "v(ref_source)": 0 * time, "v(ref)": source}, "case")
    slow = {"time": time, "v(ref_source)": source, "v(ref)": square(time, 26e-9, 20e-9)}
    with pytest.raises(loop_bench.BenchError):
        loop_bench.reference_path(PathRunner, slow, "case")


# ring load of the settling run's regulator
def test_ring_alone_drops_the_regulator_and_takes_vreg_as_a_port():
    root = Path(loop_bench.__file__).resolve().parent.parent
    regulator = (root / "spice" / "regulator.spice").read_text()
    text = loop_bench.ring_alone((root / "spice" / "vco_core.spice").read_text(), regulator)
    lines = loop_bench.statement(text)
    names = [line.split()[0].lower() for line in lines if line.split()]
    assert "xregulator" not in names
    header = lines[names.index(".subckt")].split()
    assert header[1] == "vco_ring" and header[-1] == "vreg"
    assert "cwire_vreg vreg vss 60f" in lines
    assert lines[-1] == ".ends vco_ring"


def test_ring_alone_refuses_a_core_without_its_regulator():
    root = Path(loop_bench.__file__).resolve().parent.parent
    regulator = (root / "spice" / "regulator.spice").read_text()
    with pytest.raises(loop_bench.BenchError):
        loop_bench.ring_alone((CASES / "vco_no_regulator.spice").read_text(), regulator)


# ten transistor cycles in both directions
def test_correction_passes_when_late_raises_vctrl_and_early_lowers_it():
    loop_bench.check_correction("late", 480e-12, 60e-12, 4e-3)
    loop_bench.check_correction("early", -480e-12, -60e-12, -4e-3)
    loop_bench.check_correction("early", -480e-12, 20e-12, -4e-3)


@pytest.mark.parametrize("side, start, end, move", [
    ("late", 480e-12, 60e-12, -4e-3),     # vctrl falls with fb late
    ("early", -480e-12, -60e-12, 4e-3),   # vctrl rises with fb early
    ("late", 480e-12, 500e-12, 4e-3),     # the offset grows
    ("early", -480e-12, -500e-12, -4e-3),
    ("early", -480e-12, 480e-12, -4e-3),  # overshoots to the same size
    ("late", -480e-12, -60e-12, -4e-3),   # started on the other side
    ("early", 480e-12, 60e-12, 4e-3),
    ("late", 200e-12, 60e-12, 4e-3),      # too close to lock to decide
    ("early", -480e-12, -60e-12, 0.0),    # vctrl did not move
    ("late", 480e-12, float("nan"), 4e-3),
])
def test_correction_fails_each_wrong_way(side, start, end, move):
    with pytest.raises(loop_bench.BenchError):
        loop_bench.check_correction(side, start, end, move)


def test_correction_refuses_an_unknown_side():
    with pytest.raises(KeyError):
        loop_bench.check_correction("sideways", 480e-12, 60e-12, 4e-3)


def test_count_check():
    loop_bench.check_count(10, 10, [8] * 9)
    for case in [(9, 10, [8] * 9), (10, 11, [8] * 9), (10, 10, [8] * 8 + [7]), (10, 10, [8] * 8)]:
        with pytest.raises(loop_bench.BenchError):
            loop_bench.check_count(*case)


def test_worse_picks_the_largest_in_either_order():
    assert loop_bench.worse({"step_error_pct_late": 6.5, "step_error_pct_early": 12.0}) == ("step_error_pct_early", 12.0)
    assert loop_bench.worse({"step_error_pct_early": 12.0, "step_error_pct_late": 6.5}) == ("step_error_pct_early", 12.0)
    assert loop_bench.worse({"late": 14.0, "early": 3.0}) == ("late", 14.0)
    assert loop_bench.worse({"early": 3.0, "late": 14.0}) == ("late", 14.0)
    assert loop_bench.worse({"late": -61.0, "early": -45.5}) == ("early", -45.5)
    assert loop_bench.worse({"early": -45.5, "late": -61.0}) == ("early", -45.5)


@pytest.mark.parametrize("values", [{}, {"late": 6.5, "early": float("nan")}, {"late": None, "early": 3.0},
                                    {"late": "6.5"}, {"late": float("inf")}])
def test_worse_refuses_a_missing_or_garbled_figure(values):
    with pytest.raises(loop_bench.BenchError):
        loop_bench.worse(values)


# numerical bound of the locked loop
def test_bound_reads_the_change_of_mean_and_wander():
    original = np.array([10.0, 12.0, 8.0, 10.0]) * 1e-12
    tightened = np.array([13.0, 16.0, 10.0, 13.0]) * 1e-12
    bound = loop_bench.bound_figures(original, tightened)
    assert bound["static"] == pytest.approx(3e-12)
    assert bound["wander"] == pytest.approx(2e-12)
    assert bound["largest"] == pytest.approx(4e-12)
    reverse = loop_bench.bound_figures(tightened, original)
    assert reverse["static"] == pytest.approx(-3e-12)
    assert reverse["wander"] == pytest.approx(-2e-12)
    with pytest.raises(WaveformError):
        loop_bench.bound_figures(original, tightened[:3])
    with pytest.raises(WaveformError):
        loop_bench.bound_figures([], [])


def test_bound_starts_from_the_latest_run_before_the_cycles():
    starts = [(900e-9, {"a": 1.0}), (1220e-9, {"a": 2.0}), (1380e-9, {"a": 3.0})]
    assert loop_bench.run_start(starts, 1300e-9)[1] == {"a": 2.0}
    assert loop_bench.run_start(list(reversed(starts)), 1300e-9)[1] == {"a": 2.0}
    assert loop_bench.run_start(starts, 1220e-9)[1] == {"a": 2.0}
    with pytest.raises(loop_bench.BenchError):
        loop_bench.run_start(starts, 800e-9)


def test_tightened_options_halve_the_step_and_turn_bypass_off():
    tight = loop_bench.MEASURED.tightened()
    assert tight.max_step == pytest.approx(5e-12)
    assert "bypass=0" in tight.line and "klu" in tight.line and "reltol=0.002" in tight.line
    tight = loop_bench.BEHAVIOURAL.tightened()
    assert tight.max_step == pytest.approx(9.85e-12)
    assert "klu" not in tight.line


# the model's own lock point
class FakeModel:
    """A model whose fb drifts 50 ps a cycle for each mV that vctrl lies below its lock point."""

    def __init__(self, lock, gain=50e-12 / 1e-3):
        self.lock, self.gain, self.calls = lock, gain, []

    def step_errors(self, fit_path, band, icp, trim, vctrl, start_error, cycles, folder):
        self.calls.append(vctrl)
        return np.array([start_error, start_error + self.gain * (self.lock - vctrl)])


def test_model_lock_moves_vctrl_up_for_a_slow_model_and_down_for_a_fast_one(monkeypatch, tmp_path):
    from lowrail import model_step

    # 50 ps a cycle is 0.25 % at 400 MHz, so the slope is 1 GHz/V
    for lock in (1.0246, 1.0182):
        fake = FakeModel(lock)
        monkeypatch.setattr(model_step, "step_errors", fake.step_errors)
        found = loop_bench.model_lock(tmp_path / "fit.txt", "01", 1.0214, 1e9, tmp_path)
        assert found == pytest.approx(lock, abs=0.02e-3)
        assert len(fake.calls) <= 3


def test_model_lock_fails_when_the_drift_does_not_close(monkeypatch, tmp_path):
    from lowrail import model_step

    # a model that speeds up as vctrl falls never closes
    fake = FakeModel(1.0246, gain=-50e-12 / 1e-3)
    monkeypatch.setattr(model_step, "step_errors", fake.step_errors)
    with pytest.raises(loop_bench.BenchError):
        loop_bench.model_lock(tmp_path / "fit.txt", "01", 1.0214, 1e9, tmp_path)
    assert len(fake.calls) == loop_bench.MODEL_LOCK_TRIALS
