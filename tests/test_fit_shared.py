# Fit cache tests

import json
import threading
from pathlib import Path

import pytest

from lowrail import fit, netlist
from lowrail.fit import deck, run, shared

NETLIST = """* cells of bench model
.subckt inner a b
r1 a b 1k
.ends
.subckt pump a b
x1 a b inner
.ends
.subckt divider a b
c1 a b 1f
.ends
.subckt top a b
x1 a
+ b pump
x2 a b divider
.ends
"""


def inputs(tmp_path, text, name="netlist.spice"):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 25\n")
    path = tmp_path / name
    path.write_text(text)
    return header, path


# keys

def test_key_ignores_comment_lines_and_how_many_run_at_once(tmp_path):
    header, first = inputs(tmp_path, "* The cells of bench model\nr1 a b 1k\n", "first.spice")
    _, second = inputs(tmp_path, "* The cells of bench loop\nr1 a b 1k\n", "second.spice")
    assert fit.fit_key("pump", [header, first], 1.8, {"workers": 4}) == \
        fit.fit_key("pump", [header, second], 1.8, {"workers": 1})


def test_key_follows_a_device_the_name_vdd_and_options(tmp_path):
    header, netlist_path = inputs(tmp_path, "r1 a b 1k\n", "first.spice")
    _, other = inputs(tmp_path, "r1 a b 2k\n", "second.spice")
    key = fit.fit_key("ring_00", [header, netlist_path], 1.8, {"tap_blocks": False})
    assert key != fit.fit_key("ring_00", [header, other], 1.8, {"tap_blocks": False})
    assert key != fit.fit_key("ring_00", [header, netlist_path], 1.71, {"tap_blocks": False})
    assert key != fit.fit_key("ring_00", [header, netlist_path], 1.8, {"tap_blocks": True})
    assert key != fit.fit_key("ring_01", [header, netlist_path], 1.8, {"tap_blocks": False})


def test_key_without_the_simulator_fails(tmp_path, monkeypatch):
    header, netlist_path = inputs(tmp_path, "r1 a b 1k\n")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(fit.FitError):
        fit.fit_key("pump", [header, netlist_path], 1.8, {})


# cells of one fit

def test_closure_keeps_a_cell_and_what_it_instantiates():
    text = netlist.cell_closure(NETLIST, ["pump"])
    assert ".subckt pump a b" in text and ".subckt inner a b" in text
    assert "divider" not in text and "top" not in text


def test_closure_follows_continuation_lines_and_keeps_the_order():
    text = netlist.cell_closure(NETLIST, ["top"])
    names = [line.split()[1] for line in text.splitlines() if line.startswith(".subckt")]
    assert names == ["inner", "pump", "divider", "top"]


def test_closure_keeps_every_definition_and_the_lines_outside():
    text = netlist.cell_closure(".param w=1\n" + NETLIST + ".subckt inner a b\nr2 a b 2k\n.ends\n", ["pump"])
    assert text.count(".subckt inner") == 2 and "r2 a b 2k" in text
    assert text.splitlines()[0] == ".param w=1"


def test_closure_of_an_unknown_cell_or_a_cut_netlist_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.cell_closure(NETLIST, ["nothing"])
    with pytest.raises(netlist.NetlistError):
        netlist.cell_closure(".subckt pump a b\nr1 a b 1k\n", ["pump"])


def test_each_fit_names_the_cells_its_decks_place():
    assert "divider" in fit.fit_cells("detector", False)
    assert "divider" not in fit.fit_cells("regulator", False)
    assert "divider" in fit.fit_cells("regulator", True)
    assert "loop_filter" in fit.fit_cells("start", False)
    assert fit.fit_cells("pump", False)[0] == "charge_pump"


# cache

def counting(calls, values, folder):
    def compute():
        calls.append(str(folder))
        return dict(values)
    return compute


def test_second_bench_reads_what_the_first_ran(tmp_path):
    calls, values = [], {"r1": 1234.5, "c1": 1.25e-10}
    first = fit.cached_fit(tmp_path / "cache", "k1", "model", tmp_path / "a", counting(calls, values, "a"))
    second = fit.cached_fit(tmp_path / "cache", "k1", "loop", tmp_path / "b", counting(calls, values, "b"))
    assert first == second == values
    assert calls == ["a"]


def test_another_key_runs_its_own_fit(tmp_path):
    calls = []
    fit.cached_fit(tmp_path / "cache", "k1", "model", tmp_path / "a", counting(calls, {"r1": 1000.0}, "a"))
    fit.cached_fit(tmp_path / "cache", "k2", "loop", tmp_path / "b", counting(calls, {"r1": 2000.0}, "b"))
    assert calls == ["a", "b"]


def test_a_waiting_bench_reads_the_values_once_written(tmp_path):
    started, release, calls, found = threading.Event(), threading.Event(), [], {}

    def slow():
        calls.append("a")
        started.set()
        release.wait(10)
        return {"r1": 1500.0}

    first = threading.Thread(target=lambda: found.update(
        a=fit.cached_fit(tmp_path / "cache", "k1", "model", tmp_path / "a", slow)))
    first.start()
    assert started.wait(10)
    second = threading.Thread(target=lambda: found.update(
        b=fit.cached_fit(tmp_path / "cache", "k1", "loop", tmp_path / "b", counting(calls, {"r1": 1.0}, "b"))))
    second.start()
    release.set()
    first.join(10)
    second.join(10)
    assert found == {"a": {"r1": 1500.0}, "b": {"r1": 1500.0}}
    assert calls == ["a"]


def test_a_failed_first_bench_leaves_the_fit_to_the_next(tmp_path):
    def broken():
        raise fit.FitError("ngspice failed")

    with pytest.raises(fit.FitError):
        fit.cached_fit(tmp_path / "cache", "k1", "model", tmp_path / "a", broken)
    calls = []
    assert fit.cached_fit(tmp_path / "cache", "k1", "loop", tmp_path / "b", counting(calls, {"r1": 1500.0}, "b")) == \
        {"r1": 1500.0}
    assert calls == ["b"]


def test_a_garbled_or_out_of_range_record_fails(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"by": "model", "values": {"r1": ')
    with pytest.raises(fit.FitError):
        shared.read_entry(garbled)
    wide = tmp_path / "wide.json"
    wide.write_text(json.dumps({"by": "model", "folder": "a", "minutes": 1.0, "values": {"r1": 1e9}}))
    with pytest.raises(fit.FitError):
        shared.read_entry(wide)
    lowest = tmp_path / "lowest.json"
    lowest.write_text(json.dumps({"by": "model", "folder": "a", "minutes": 1.0,
                                  "values": {deck.LOWEST: "low"}}))
    with pytest.raises(fit.FitError):
        shared.read_entry(lowest)
    with pytest.raises(fit.FitError):
        shared.read_entry(tmp_path / "missing.json")


# a change to one cell

class FakeRunner:
    """Runner without the kit: writes each fit's cells as the real one does, and runs no deck."""

    def __init__(self, folder, header, netlist_path, vdd, tap_blocks=True):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.header = Path(header)
        self.kit = self.folder / "kit.spice"
        self.kit.write_text("* no kit cells\n")
        self.netlist_text = Path(netlist_path).read_text()
        self.counts = {"runs": 0, "cpu_seconds": 0.0}

    runs = deck.Runner.runs
    cpu_seconds = deck.Runner.cpu_seconds
    for_cells = deck.Runner.for_cells


def test_a_changed_divider_reruns_only_the_fits_that_place_it(tmp_path, monkeypatch):
    monkeypatch.setattr(run, "Runner", FakeRunner)
    monkeypatch.setattr(deck, "LEVELS", [])
    ran = []

    def fake_fit(runner, name, *args):
        ran.append(name)
        return {"pump": {"trim_step": 0.1}, "detector": {"tau_pfd": 100e-12}}[name]

    monkeypatch.setattr(run, "run_fit", fake_fit)
    cells = """.subckt charge_pump a
r1 a 0 1k
.ends
.subckt pfd a
r1 a 0 1k
.ends
.subckt loop_filter a
r1 a 0 1k
.ends
.subckt clock_switch a
r1 a 0 1k
.ends
"""
    header, built = inputs(tmp_path, cells + ".subckt divider a\nr1 a 0 1k\n.ends\n", "built.spice")
    _, slipped = inputs(tmp_path, cells + ".subckt divider a\nr1 a 0 2k\n.ends\n", "slipped.spice")
    cache = tmp_path / "cache"
    first = fit.run_fits(["pump", "detector"], tmp_path / "a", header, built, 1.8, cache=cache, by="spec")
    second = fit.run_fits(["pump", "detector"], tmp_path / "b", header, slipped, 1.8, cache=cache, by="fault")
    assert first == second
    assert ran == ["pump", "detector", "detector"]
