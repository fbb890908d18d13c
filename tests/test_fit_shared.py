# Shared fit cache tests

import json
import threading
from pathlib import Path

import pytest

from lowrail import fit
from lowrail.fit import shared

CASES = Path(__file__).parent / "cases"


def inputs(tmp_path, netlist_text):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 25\n")
    netlist = tmp_path / f"netlist_{abs(hash(netlist_text))}.spice"
    netlist.write_text(netlist_text)
    return header, netlist


def test_key_ignores_comment_lines_and_how_many_run_at_once(tmp_path):
    header, first = inputs(tmp_path, "* The cells of bench model\nr1 a b 1k\n")
    _, second = inputs(tmp_path, "* The cells of bench loop\nr1 a b 1k\n")
    assert fit.fit_key(header, first, 1.8, ["ring_00"], {"workers": 4}) == \
        fit.fit_key(header, second, 1.8, ["ring_00"], {"workers": 1})


def test_key_follows_a_device_vdd_and_options(tmp_path):
    header, netlist = inputs(tmp_path, "r1 a b 1k\n")
    _, other = inputs(tmp_path, "r1 a b 2k\n")
    key = fit.fit_key(header, netlist, 1.8, ["ring_00"], {"tap_blocks": False})
    assert key != fit.fit_key(header, other, 1.8, ["ring_00"], {"tap_blocks": False})
    assert key != fit.fit_key(header, netlist, 1.71, ["ring_00"], {"tap_blocks": False})
    assert key != fit.fit_key(header, netlist, 1.8, ["ring_00"], {"tap_blocks": True})
    assert key != fit.fit_key(header, netlist, 1.8, ["ring_01"], {"tap_blocks": False})


def test_run_cache_is_the_run_folders_spec_folder(tmp_path):
    folder = tmp_path / "pll" / "spec" / "model" / "tt_025C_1v80"
    assert fit.run_cache(folder) == (tmp_path / "pll" / "spec" / "fit_cache").resolve()


def fake_fits(calls, values):
    def run(names, folder, header, netlist, vdd, **options):
        calls.append(str(folder))
        return dict(values)
    return run


def test_second_bench_reads_what_the_first_ran(tmp_path, monkeypatch):
    header, netlist = inputs(tmp_path, "r1 a b 1k\n")
    calls, values = [], {"r1": 1234.5, "c1": 1.25e-10}
    monkeypatch.setattr(shared, "run_fits", fake_fits(calls, values))
    first = fit.shared_fits(tmp_path / "cache", "model", ["filter"], tmp_path / "a", header, netlist, 1.8, workers=4)
    second = fit.shared_fits(tmp_path / "cache", "loop", ["filter"], tmp_path / "b", header, netlist, 1.8, workers=4)
    assert first == second == values
    assert calls == [str(tmp_path / "a")]


def test_another_netlist_runs_its_own_fits(tmp_path, monkeypatch):
    header, netlist = inputs(tmp_path, "r1 a b 1k\n")
    _, patched = inputs(tmp_path, "r1 a b 2k\n")
    calls = []
    monkeypatch.setattr(shared, "run_fits", fake_fits(calls, {"r1": 1000.0}))
    fit.shared_fits(tmp_path / "cache", "model", ["filter"], tmp_path / "a", header, netlist, 1.8)
    fit.shared_fits(tmp_path / "cache", "loop", ["filter"], tmp_path / "b", header, patched, 1.8)
    assert len(calls) == 2


def test_a_waiting_bench_reads_the_values_once_written(tmp_path, monkeypatch):
    header, netlist = inputs(tmp_path, "r1 a b 1k\n")
    started, release, calls = threading.Event(), threading.Event(), []

    def slow(names, folder, header, netlist, vdd, **options):
        calls.append(str(folder))
        started.set()
        release.wait(10)
        return {"r1": 1500.0}

    monkeypatch.setattr(shared, "run_fits", slow)
    found = {}
    first = threading.Thread(target=lambda: found.update(
        a=fit.shared_fits(tmp_path / "cache", "model", ["filter"], tmp_path / "a", header, netlist, 1.8)))
    first.start()
    assert started.wait(10)
    second = threading.Thread(target=lambda: found.update(
        b=fit.shared_fits(tmp_path / "cache", "loop", ["filter"], tmp_path / "b", header, netlist, 1.8)))
    second.start()
    release.set()
    first.join(10)
    second.join(10)
    assert found == {"a": {"r1": 1500.0}, "b": {"r1": 1500.0}}
    assert calls == [str(tmp_path / "a")]


def test_a_failed_first_bench_leaves_the_fits_to_the_next(tmp_path, monkeypatch):
    header, netlist = inputs(tmp_path, "r1 a b 1k\n")

    def broken(*args, **options):
        raise fit.FitError("ngspice failed")

    monkeypatch.setattr(shared, "run_fits", broken)
    with pytest.raises(fit.FitError):
        fit.shared_fits(tmp_path / "cache", "model", ["filter"], tmp_path / "a", header, netlist, 1.8)
    calls = []
    monkeypatch.setattr(shared, "run_fits", fake_fits(calls, {"r1": 1500.0}))
    assert fit.shared_fits(tmp_path / "cache", "loop", ["filter"], tmp_path / "b", header, netlist, 1.8) == \
        {"r1": 1500.0}
    assert calls == [str(tmp_path / "b")]


def test_a_garbled_or_out_of_range_record_fails(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"by": "model", "values": {"r1": ')
    with pytest.raises(fit.FitError):
        shared.read_entry(garbled)
    wide = tmp_path / "wide.json"
    wide.write_text(json.dumps({"by": "model", "folder": "a", "minutes": 1.0, "values": {"r1": 1e9}}))
    with pytest.raises(fit.FitError):
        shared.read_entry(wide)
    missing = tmp_path / "missing.json"
    with pytest.raises(fit.FitError):
        shared.read_entry(missing)
