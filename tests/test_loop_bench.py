# Loop bench helper tests

from pathlib import Path

import numpy as np
import pytest

from lowrail.loop import band, behavioural, common, comparison, core, cycles, figures, free, settle
from lowrail.measure import loop_phase_errors
from lowrail.netlist import ROOT, NetlistError, count_devices, statements, subcircuits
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
    state = core.read_state(CASES / "state_good.txt")
    assert state == {"vdd": 1.8, "xcore.vctrl": 1.04213, "xcore.xvco.ring3": -2.5e-05}


@pytest.mark.parametrize("name", ["state_garbled.txt", "state_nan.txt", "state_empty.txt", "no_such_state.txt"])
def test_state_refuses_bad_input(name):
    with pytest.raises(common.BenchError):
        core.read_state(CASES / name)


def test_true_gmin_stepping_fails_the_start():
    with pytest.raises(common.BenchError):
        core.check_start((CASES / "gmin_true.log").read_text(), "start")
    core.check_start((CASES / "gmin_dynamic.log").read_text(), "start")


# detector inputs
def test_detector_reads_the_retimed_fb():
    pfd = (CASES / "pfd_short.spice").read_text()
    ref, fb = core.detector_nodes((CASES / "core_retimed.spice").read_text(), pfd)
    assert ref == "v(xcore.xpfd.ref_retimed)"
    assert fb == "v(xcore.fb_retimed)"


def test_detector_refuses_the_buffered_port():
    pfd = (CASES / "pfd_short.spice").read_text()
    with pytest.raises(common.BenchError):
        core.detector_nodes((CASES / "core_port.spice").read_text(), pfd)


def test_detector_refuses_an_unknown_net_or_a_missing_instance():
    pfd = (CASES / "pfd_short.spice").read_text()
    with pytest.raises(common.BenchError):
        core.detector_nodes((CASES / "core_other.spice").read_text(), pfd)
    with pytest.raises(common.BenchError):
        core.detector_nodes("* empty core\n.subckt pll_core vdd vss\n.ends\n", pfd)
    with pytest.raises(common.BenchError):
        core.detector_nodes((CASES / "core_retimed.spice").read_text(), pfd.replace("ref_retimed", "q"))


def test_the_built_core_wires_a_known_detector_input():
    root = ROOT
    pfd = (root / "spice" / "pfd.spice").read_text()
    _, fb = core.detector_nodes((root / "spice" / "pll_core.spice").read_text(), pfd)
    assert fb == "v(xcore.fb_retimed)"


# runs that continue one another
def test_joined_runs_drop_the_repeated_point():
    first = {"time": np.array([0.0, 1.0, 2.0]), "v": np.array([0.0, 0.5, 1.0])}
    second = common.shifted({"time": np.array([0.0, 1.0]), "v": np.array([1.0, 1.5])}, 2.0)
    table = common.joined([first, second])
    assert list(table["time"]) == [0.0, 1.0, 2.0, 3.0]
    assert list(table["v"]) == [0.0, 0.5, 1.0, 1.5]


# two-run form
FIT = (1e8, 6e8, -2e8)


LOAD = {"current": 2.5e-3, "conductance": 4e-3, "capacitance": 30e-12, "vreg": 1.05}


def test_behavioural_core_replaces_the_oscillator_and_divider():
    root = ROOT
    text = behavioural.behavioural_core((root / "spice" / "pll_core.spice").read_text(), "fb_retimed", FIT, 1.8, LOAD)
    lines = statements(text.splitlines())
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
    root = ROOT
    text = behavioural.behavioural_core((root / "spice" / "pll_core.spice").read_text(), "fb_retimed", FIT, 1.8, LOAD)
    lines = statements(text.splitlines())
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
    text = behavioural.behavioural_core((CASES / "core_retimed.spice").read_text(), "fb_retimed", FIT, 1.8, LOAD)
    assert "rdivided divided fb_retimed 50" in text
    assert "rtie_fb fb vss 1meg" in text


def test_tuning_fit_goes_through_the_points():
    vregs = [0.91, 1.06, 1.21]
    fit = behavioural.tuning_fit(vregs, np.array([300e6, 420e6, 540e6]))
    assert np.polyval(fit, vregs) == pytest.approx([300e6, 420e6, 540e6], rel=1e-9)
    with pytest.raises(common.BenchError):
        behavioural.tuning_fit(vregs, np.array([540e6, 420e6, 300e6]))


def test_tuning_fit_takes_a_ring_that_stops_below_the_window_and_refuses_one_that_stops_inside():
    print("checking tuning lines that reach zero at 0.62 V and at 0.75 V")
    vregs = np.array([0.90, 1.05, 1.20])
    fit = behavioural.tuning_fit(vregs, 1.16e9 * (vregs - 0.62))
    assert np.polyval(fit, 1.05) == pytest.approx(1.16e9 * 0.43, rel=1e-9)
    with pytest.raises(common.BenchError):
        behavioural.tuning_fit(vregs, 1.16e9 * (vregs - 0.75))


def test_lock_move_raises_a_slow_core_and_lowers_a_fast_one():
    fit = np.polyfit([0.9, 1.05, 1.2], [300e6, 420e6, 540e6], 2)
    assert behavioural.lock_move(399.2e6, fit, 1.02) == pytest.approx(1e-3, rel=1e-6)
    assert behavioural.lock_move(401.6e6, fit, 1.02) == pytest.approx(-2e-3, rel=1e-6)
    with pytest.raises(common.BenchError):
        behavioural.lock_move(float("nan"), fit, 1.02)
    with pytest.raises(common.BenchError):
        behavioural.lock_move(399.2e6, -fit, 1.02)


def test_netlist_loses_hash_in_net_names():
    line = "X0 a_27_47# A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u"
    assert core.without_hash(line) == "X0 a_27_47_h A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u"


def test_placement_check_catches_a_lost_state():
    settle.check_placement(0.42e-9, 0.5e-9)
    with pytest.raises(common.BenchError):
        settle.check_placement(-7.07e-9, 0.5e-9)
    with pytest.raises(common.BenchError):
        settle.check_placement(1.8e-9, 0.5e-9)


def test_start_that_left_its_preset_is_refused():
    state = {"xcore.vctrl": 0.9625, "xcore.xvco.vreg": 0.9610}
    core.check_preset(state, 0.9624, "start_1")
    with pytest.raises(common.FalseStart):
        core.check_preset({"xcore.vctrl": 0.1828, "xcore.xvco.vreg": 0.1857}, 0.9624, "start_1")
    with pytest.raises(common.FalseStart):
        core.check_preset({"xcore.vctrl": 0.9624, "xcore.xvco.vreg": 1.02}, 0.9624, "start_1")
    with pytest.raises(common.FalseStart):
        core.check_preset({"xcore.vctrl": 0.9624, "xcore.xvco.vreg": 0.90}, 0.9624, "start_1")
    with pytest.raises(common.BenchError):
        core.check_preset({"xcore.vctrl": 0.9624}, 0.9624, "start_1")


def test_false_start_is_its_own_error():
    with pytest.raises(common.FalseStart):
        core.check_start((CASES / "gmin_true.log").read_text(), "start_1")
    assert issubclass(common.FalseStart, common.BenchError)


def test_core_deck_sets_the_codes_that_the_model_is_given(monkeypatch):
    for icp, icp1, icp0 in [("10", "1.8", "0"), ("01", "0", "1.8")]:
        runner = core.Runner("/tmp", "header", "netlist", "kit", 1.8, ("v(xcore.xpfd.ref_retimed)", "v(fb)"), icp)
        decks = []
        monkeypatch.setattr(runner, "run", lambda name, body, stop, saved, options: decks.append(body))
        runner.core("deck", "01", 1e-9, 5e-9, core.preset(1.0))
        lines = decks[0].splitlines()
        assert f"vicp1 icp1 0 {icp1}" in lines and f"vicp0 icp0 0 {icp0}" in lines
        assert "vtrim2 trim2 0 1.8" in lines and "vtrim1 trim1 0 0" in lines and "vtrim0 trim0 0 0" in lines
        assert common.TRIM == "100"
        assert ".ic v(xcore.vctrl)=1" in lines


class PathRunner:
    vdd = 1.8
    ref_node = "v(ref)"


def test_reference_path_reads_the_known_delay():
    time = np.arange(0, 100e-9, 2e-12)
    table = {"time": time, "v(ref_source)": square(time, 20e-9, 20e-9), "v(ref)": square(time, 20.3e-9, 20e-9)}
    assert free.reference_path(PathRunner, table, "case") == pytest.approx(0.3e-9, abs=3e-12)


def test_reference_path_skips_a_flop_that_starts_high():
    # the detector input is high from the start and first rises one cycle late, 0.3 ns after the second edge
    time = np.arange(0, 100e-9, 2e-12)
    late = square(time, 40.3e-9, 20e-9)
    late[time < 30e-9] = 1.8
    table = {"time": time, "v(ref_source)": square(time, 20e-9, 20e-9), "v(ref)": late}
    assert free.reference_path(PathRunner, table, "case") == pytest.approx(0.3e-9, abs=3e-12)


def test_reference_path_fails_without_a_detector_edge_or_on_a_long_delay():
    time = np.arange(0, 100e-9, 2e-12)
    source = square(time, 20e-9, 20e-9)
    with pytest.raises(common.BenchError):
        free.reference_path(PathRunner, {"time": time, "v(ref_source)": source, "v(ref)": 0 * time}, "case")
    with pytest.raises(common.BenchError):
        free.reference_path(PathRunner, {"time": time, "v(ref_source)": 0 * time, "v(ref)": source}, "case")
    slow = {"time": time, "v(ref_source)": source, "v(ref)": square(time, 26e-9, 20e-9)}
    with pytest.raises(common.BenchError):
        free.reference_path(PathRunner, slow, "case")


# ring load of the settling run's regulator
def test_ring_alone_drops_the_regulator_and_takes_vreg_as_a_port():
    root = ROOT
    regulator = (root / "spice" / "regulator.spice").read_text()
    text = behavioural.ring_alone((root / "spice" / "vco_core.spice").read_text(), regulator)
    lines = statements(text.splitlines())
    names = [line.split()[0].lower() for line in lines if line.split()]
    assert "xregulator" not in names
    header = lines[names.index(".subckt")].split()
    assert header[1] == "vco_ring" and header[-1] == "vreg"
    assert "cwire_vreg vreg vss 60f" in lines
    assert lines[-1] == ".ends vco_ring"


def test_ring_alone_refuses_a_core_without_its_regulator():
    root = ROOT
    regulator = (root / "spice" / "regulator.spice").read_text()
    with pytest.raises(common.BenchError):
        behavioural.ring_alone((CASES / "vco_no_regulator.spice").read_text(), regulator)


# ten transistor cycles in both directions
def test_correction_passes_when_late_raises_vctrl_and_early_lowers_it():
    cycles.check_correction("late", 480e-12, 60e-12, 4e-3)
    cycles.check_correction("early", -480e-12, -60e-12, -4e-3)
    cycles.check_correction("early", -480e-12, 20e-12, -4e-3)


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
    with pytest.raises(common.BenchError):
        cycles.check_correction(side, start, end, move)


def test_correction_refuses_an_unknown_side():
    with pytest.raises(KeyError):
        cycles.check_correction("sideways", 480e-12, 60e-12, 4e-3)


def test_count_check():
    cycles.check_count(10, 10, 10, [8] * 9)
    cycles.check_count(5, 5, 5, [8] * 4)
    for case in [(9, 10, [8] * 9), (10, 11, [8] * 9), (10, 10, [8] * 8 + [7]), (10, 10, [8] * 8)]:
        with pytest.raises(common.BenchError):
            cycles.check_count(10, *case)
    with pytest.raises(common.BenchError):
        cycles.check_count(5, 10, 10, [8] * 9)


def test_worse_picks_the_largest_in_either_order():
    assert figures.worse({"step_error_pct_late": 6.5, "step_error_pct_early": 12.0}) == ("step_error_pct_early", 12.0)
    assert figures.worse({"step_error_pct_early": 12.0, "step_error_pct_late": 6.5}) == ("step_error_pct_early", 12.0)
    assert figures.worse({"late": 14.0, "early": 3.0}) == ("late", 14.0)
    assert figures.worse({"early": 3.0, "late": 14.0}) == ("late", 14.0)
    assert figures.worse({"late": -61.0, "early": -45.5}) == ("early", -45.5)
    assert figures.worse({"early": -45.5, "late": -61.0}) == ("early", -45.5)


@pytest.mark.parametrize("values", [{}, {"late": 6.5, "early": float("nan")}, {"late": None, "early": 3.0},
                                    {"late": "6.5"}, {"late": float("inf")}])
def test_worse_refuses_a_missing_or_garbled_figure(values):
    with pytest.raises(common.BenchError):
        figures.worse(values)


# numerical bound of the locked loop
def test_bound_reads_the_change_of_mean_and_wander():
    original = np.array([10.0, 12.0, 8.0, 10.0]) * 1e-12
    tightened = np.array([13.0, 16.0, 10.0, 13.0]) * 1e-12
    bound = settle.bound_figures(original, tightened)
    assert bound["static"] == pytest.approx(3e-12)
    assert bound["wander"] == pytest.approx(2e-12)
    assert bound["largest"] == pytest.approx(4e-12)
    reverse = settle.bound_figures(tightened, original)
    assert reverse["static"] == pytest.approx(-3e-12)
    assert reverse["wander"] == pytest.approx(-2e-12)
    with pytest.raises(WaveformError):
        settle.bound_figures(original, tightened[:3])
    with pytest.raises(WaveformError):
        settle.bound_figures([], [])


def test_bound_starts_from_the_latest_run_before_the_cycles():
    starts = [(900e-9, {"a": 1.0}), (1220e-9, {"a": 2.0}), (1380e-9, {"a": 3.0})]
    assert settle.run_start(starts, 1300e-9)[1] == {"a": 2.0}
    assert settle.run_start(list(reversed(starts)), 1300e-9)[1] == {"a": 2.0}
    assert settle.run_start(starts, 1220e-9)[1] == {"a": 2.0}
    with pytest.raises(common.BenchError):
        settle.run_start(starts, 800e-9)


def test_tightened_options_halve_the_step_and_turn_bypass_off():
    tight = common.MEASURED.tightened()
    assert tight.max_step == pytest.approx(5e-12)
    assert "bypass=0" in tight.line and "klu" in tight.line and "reltol=0.002" in tight.line
    tight = common.BEHAVIOURAL.tightened()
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
        found = comparison.model_lock(tmp_path / "fit.txt", "01", "01", 1.0214, 1e9, tmp_path)
        assert found == pytest.approx(lock, abs=0.02e-3)
        assert len(fake.calls) <= 3


def test_model_lock_fails_when_the_drift_does_not_close(monkeypatch, tmp_path):
    from lowrail import model_step

    # a model that speeds up as vctrl falls never closes
    fake = FakeModel(1.0246, gain=-50e-12 / 1e-3)
    monkeypatch.setattr(model_step, "step_errors", fake.step_errors)
    with pytest.raises(common.BenchError):
        comparison.model_lock(tmp_path / "fit.txt", "01", "01", 1.0214, 1e9, tmp_path)
    assert len(fake.calls) == comparison.MODEL_LOCK_TRIALS


# the band's tuning from a fit
def tuning_values(frequencies, gain=1.0, offset=0.0):
    values = {f"ring_vreg_{k}": volts for k, volts in enumerate([0.80, 0.925, 1.05, 1.175, 1.30])}
    values.update({f"ring_11_{k}": hertz for k, hertz in enumerate(frequencies)})
    values.update({"reg_gain": gain, "reg_offset": offset})
    return values


def test_fitted_tuning_finds_400_mhz_through_the_regulators_line():
    # 1 GHz/V against vreg, 400 MHz at vreg 1.00 V; vreg = 0.98 vctrl + 0.02 puts vctrl at 1.0 V too
    values = tuning_values([200e6, 325e6, 450e6, 575e6, 700e6], gain=0.98, offset=0.02)
    tuning = band.fitted_tuning(values, "11")
    assert tuning["vreg"] == pytest.approx(1.0, abs=1e-9)
    assert tuning["vctrl"] == pytest.approx(1.0, abs=1e-9)
    assert tuning["slope"] == pytest.approx(0.98e9, rel=1e-9)


def test_fitted_tuning_reads_the_segment_that_holds_400_mhz():
    values = tuning_values([200e6, 300e6, 500e6, 575e6, 700e6])
    tuning = band.fitted_tuning(values, "11")
    assert tuning["vreg"] == pytest.approx(0.925 + 0.125 / 2, abs=1e-9)
    assert tuning["slope"] == pytest.approx(1.6e9, rel=1e-9)


def test_fitted_tuning_at_the_first_point_reads_the_first_segment():
    values = tuning_values([400e6, 500e6, 650e6, 800e6, 950e6])
    tuning = band.fitted_tuning(values, "11")
    assert tuning["vreg"] == pytest.approx(0.80, abs=1e-9)
    assert tuning["slope"] == pytest.approx(0.8e9, rel=1e-9)


@pytest.mark.parametrize("frequencies", [[420e6, 500e6, 600e6, 700e6, 800e6], [100e6, 150e6, 200e6, 250e6, 300e6],
                                         [700e6, 575e6, 450e6, 325e6, 200e6]])
def test_fitted_tuning_refuses_a_band_that_misses_400_mhz_or_falls(frequencies):
    with pytest.raises(common.BenchError):
        band.fitted_tuning(tuning_values(frequencies), "11")


def test_fitted_tuning_refuses_a_fit_without_the_band():
    with pytest.raises(KeyError):
        band.fitted_tuning(tuning_values([200e6, 325e6, 450e6, 575e6, 700e6]), "00")


# bounds against the rows' margins
def test_row_limits_come_from_the_limits_file():
    assert figures.row_limits("lock_wander_ps") == (None, 20)
    assert figures.row_limits("static_phase_error_ps") == (-100, 100)
    assert figures.row_limits("ref_spur_dbc") == (None, -33)
    assert figures.row_limits("step_error_pct") == (None, 20)


def test_row_limits_take_the_tightest_row(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "a"\nfigure = "loop.x"\nmax = 30\n\n'
                    '[[spec]]\nname = "b"\nfigure = "loop.x"\nmax = 20\nmin = -5\n')
    assert figures.row_limits("x", path) == (-5, 20)


def test_row_limits_refuse_an_unknown_figure_a_missing_file_or_a_garbled_one(tmp_path):
    with pytest.raises(common.BenchError):
        figures.row_limits("no_such_figure")
    with pytest.raises(common.BenchError):
        figures.row_limits("x", tmp_path / "missing.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[spec]\nfigure = loop.x\n")
    with pytest.raises(common.BenchError):
        figures.row_limits("x", garbled)


def test_margin_is_the_distance_to_the_nearer_limit():
    assert figures.margin(2.5, None, 20) == pytest.approx(17.5)
    assert figures.margin(-53.6, None, -33) == pytest.approx(20.6)
    assert figures.margin(80, -100, 100) == pytest.approx(20)
    assert figures.margin(-80, -100, 100) == pytest.approx(20)
    assert figures.margin(25, None, 20) == pytest.approx(-5)


def test_gate_holds_a_bound_within_half_the_margin_and_fails_beyond():
    figures.gate("lock_wander_ps", 2.6, 8.6, (None, 20))
    figures.gate("lock_wander_ps", 2.6, -8.6, (None, 20))
    with pytest.raises(common.BenchError):
        figures.gate("lock_wander_ps", 2.6, 8.8, (None, 20))
    with pytest.raises(common.BenchError):
        figures.gate("lock_wander_ps", 2.6, -8.8, (None, 20))
    with pytest.raises(common.BenchError):
        figures.gate("static_phase_error_ps", -90, 5.1, (-100, 100))


def test_gate_leaves_a_missed_row_to_the_row_and_refuses_no_number():
    figures.gate("lock_wander_ps", 25, 30, (None, 20))
    with pytest.raises(common.BenchError):
        figures.gate("lock_wander_ps", float("nan"), 1, (None, 20))
    with pytest.raises(common.BenchError):
        figures.gate("lock_wander_ps", 2, float("inf"), (None, 20))


def test_spur_bound_from_the_floor():
    # a floor 20 dB down can add a tenth of the spur's amplitude
    assert figures.spur_bound(-40, -60) == pytest.approx(20 * np.log10(1.1), abs=1e-9)
    assert figures.spur_bound(-60, -40) == pytest.approx(20 * np.log10(11), abs=1e-9)
    with pytest.raises(common.BenchError):
        figures.spur_bound(float("-inf"), -60)


def test_step_bound_known_answer():
    # twice sqrt(80) times 0.5 ps on a 0.5 ns step
    assert figures.step_bound(0.5e-12, 80, 0.5e-9) == pytest.approx(2 * np.sqrt(80) * 0.1, rel=1e-9)
    assert figures.step_bound(1e-12, 80, 0.5e-9) == pytest.approx(2 * figures.step_bound(0.5e-12, 80, 0.5e-9))
    with pytest.raises(common.BenchError):
        figures.step_bound(float("nan"), 80, 0.5e-9)


def settled_run(errors, tightened):
    bound = settle.bound_figures(errors, tightened)
    return {"errors": np.array(errors), "bound": bound, "runs": ["closed"], "prefix": "", "change": 0.0,
            "extensions": 0}


def test_lock_results_keep_the_worse_of_the_run_and_its_rerun_in_either_order():
    calm = [20e-12] * 8 + [21e-12, 19e-12] * 4
    rough = [24e-12] * 8 + [26e-12, 22e-12] * 4
    for first, second in [(calm, rough), (rough, calm)]:
        results = figures.lock_results(settled_run(first, second))
        assert results["lock_error_ps"] == pytest.approx(26.0)
        assert results["lock_wander_ps"] == pytest.approx(4.0)
        assert results["static_phase_error_ps"] == pytest.approx(np.mean(rough) * 1e12)


def test_lock_results_fail_where_the_rerun_moves_the_wander_past_half_its_margin():
    steady = [20e-12] * 16
    scattered = [20e-12, 30e-12] * 8
    with pytest.raises(common.BenchError):
        figures.lock_results(settled_run(steady, scattered))


# a locked run holds the settled error
def test_hold_passes_near_the_settled_error_and_fails_away_from_it():
    cycles.check_hold([22e-12, 30e-12, 15e-12, 60e-12], 20e-12)
    cycles.check_hold([-20e-12, 20e-12], 20e-12)
    with pytest.raises(common.BenchError):
        cycles.check_hold([22e-12, 71e-12], 20e-12)
    with pytest.raises(common.BenchError):
        cycles.check_hold([22e-12, -31e-12], 20e-12)
    with pytest.raises(common.BenchError):
        cycles.check_hold([], 20e-12)
    with pytest.raises(common.BenchError):
        cycles.check_hold([float("nan")], 20e-12)


# the model's own settling
class SettlingModel:
    """A model whose phase error decays toward a static error by a share each cycle."""

    def __init__(self, static, share):
        self.static, self.share, self.calls = static, share, []

    def step_errors(self, fit_path, band, icp, trim, vctrl, start_error, cycles, folder):
        self.calls.append(cycles)
        return self.static + (start_error - self.static) * (1 - self.share) ** np.arange(cycles)


def test_model_settling_doubles_until_the_test_holds(monkeypatch, tmp_path):
    from lowrail import model_step

    # 1 % a cycle leaves about 5 ps of change between the last two groups at 200 cycles, 0.7 ps at 400
    fake = SettlingModel(14e-12, 0.01)
    monkeypatch.setattr(model_step, "step_errors", fake.step_errors)
    model = comparison.model_settling(tmp_path / "fit.txt", "01", "01", 1.0, 0.5e-9, 60, tmp_path)
    assert fake.calls == [200, 400]
    assert len(model) == 400


class SwingingModel(SettlingModel):
    """A model whose phase error swings by 10 ps over 16 cycles and never settles."""

    def __init__(self):
        super().__init__(14e-12, 0.0)

    def step_errors(self, fit_path, band, icp, trim, vctrl, start_error, cycles, folder):
        self.calls.append(cycles)
        return self.static + 10e-12 * np.sin(2 * np.pi * np.arange(cycles) / 16)


def test_model_settling_fails_on_a_model_that_keeps_swinging(monkeypatch, tmp_path):
    from lowrail import model_step

    fake = SwingingModel()
    monkeypatch.setattr(model_step, "step_errors", fake.step_errors)
    with pytest.raises(common.BenchError):
        comparison.model_settling(tmp_path / "fit.txt", "01", "01", 1.0, 0.5e-9, 60, tmp_path)
    assert fake.calls[-1] == comparison.MODEL_MAX_CYCLES


def test_core_deck_puts_the_reference_crossing_at_its_delay(monkeypatch):
    runner = core.Runner("/tmp", "header", "netlist", "kit", 1.8, ("v(xcore.xpfd.ref_retimed)", "v(fb)"))
    decks = []
    monkeypatch.setattr(runner, "run", lambda name, body, stop, saved, options: decks.append(body))
    runner.core("deck", "01", 30e-9, 5e-9, core.preset(1.0))
    source = [line for line in decks[0].splitlines() if line.startswith("vref ")]
    assert source == ["vref ref_source 0 pulse(0 1.8 4.925e-09 1.5e-10 1.5e-10 9.85e-09 2e-08)"]
    with pytest.raises(common.BenchError):
        runner.core("deck", "01", 30e-9, 50e-12, core.preset(1.0))


class StartRunner:
    """Stands in for the core runner in the start runs: each named run gives a state or raises."""

    def __init__(self, outcomes):
        self.outcomes = outcomes

    def branch(self):
        return self

    def core(self, name, *args, **options):
        outcome = self.outcomes[name]
        if isinstance(outcome, Exception):
            raise outcome
        return None, outcome


def good_state(vctrl):
    return {"xcore.vctrl": vctrl, "xcore.xvco.vreg": vctrl - 0.002}


def test_start_point_takes_the_first_run_that_holds_the_preset():
    outcomes = {f"start_{k}": common.FalseStart(f"start_{k} refused") for k in range(1, 5)}
    outcomes["start_5"] = good_state(0.963)
    assert free.start_point(StartRunner(outcomes), "00", 0.963) == good_state(0.963)


def test_start_point_refuses_a_state_off_the_preset():
    outcomes = {f"start_{k}": good_state(0.963) for k in range(1, 6)}
    outcomes["start_1"] = {"xcore.vctrl": 0.183, "xcore.xvco.vreg": 0.18}
    outcomes["start_2"] = good_state(0.950)
    assert free.start_point(StartRunner(outcomes), "00", 0.963) == good_state(0.950)


def test_start_point_keeps_the_order_whatever_fails_later():
    outcomes = {f"start_{k}": common.BenchError("ngspice failed") for k in range(1, 6)}
    outcomes["start_1"] = good_state(1.05)
    assert free.start_point(StartRunner(outcomes), "00", 1.05) == good_state(1.05)


def test_start_point_fails_on_a_broken_run_before_any_good_one():
    outcomes = {f"start_{k}": good_state(1.05) for k in range(1, 6)}
    outcomes["start_1"] = common.FalseStart("start_1 refused")
    outcomes["start_2"] = common.BenchError("ngspice failed in start_2")
    with pytest.raises(common.BenchError, match="start_2"):
        free.start_point(StartRunner(outcomes), "00", 1.05)


def test_start_point_fails_when_every_run_is_refused():
    outcomes = {f"start_{k}": common.FalseStart("refused") for k in range(1, 6)}
    with pytest.raises(common.BenchError, match="every one"):
        free.start_point(StartRunner(outcomes), "00", 1.05)


# placing the reference after the lead run

def lead(last_fb, measured):
    return {"fb_edges": np.array([last_fb - 20e-9, last_fb]), "measured": measured, "ref_path": 0.3e-9}


def test_place_carries_the_last_fb_edge_on():
    first_ref, pump_on = settle.place(110e-9, lead(100e-9, 400e6), 400e6, 0.5e-9)
    assert first_ref == pytest.approx(120e-9 - 0.5e-9 - 0.3e-9, abs=1e-15)
    assert pump_on == pytest.approx(120e-9 - common.PUMP_LEAD, abs=1e-15)


def test_place_follows_the_frequency_after_the_move():
    # 10 ns is 0.50125 of an fb period at 401 MHz, and the rest goes at 400 MHz
    first_ref, _ = settle.place(110e-9, lead(100e-9, 401e6), 400e6, 0.0)
    assert first_ref + 0.3e-9 == pytest.approx(110e-9 + (1 - 10e-9 * 401e6 / 8) * 20e-9, abs=1e-15)
    early, _ = settle.place(110e-9, lead(100e-9, 401e6), 400e6, 0.5e-9)
    assert early == pytest.approx(first_ref - 0.5e-9, abs=1e-15)


def test_place_keeps_the_fb_lead_and_needs_an_fb_edge():
    first_ref, _ = settle.place(118e-9, lead(100e-9, 400e6), 400e6, 0.0)
    assert first_ref + 0.3e-9 == pytest.approx(140e-9, abs=1e-15)
    with pytest.raises(common.BenchError):
        settle.place(110e-9, dict(lead(100e-9, 400e6), fb_edges=np.array([])), 400e6, 0.0)
