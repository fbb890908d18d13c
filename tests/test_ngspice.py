# ngspice run tests

from pathlib import Path

import pytest

from lowrail import ngspice

CASES = Path(__file__).parent / "cases"


def test_a_good_deck_runs_with_its_answer(tmp_path):
    code, cpu, text = ngspice.run(CASES / "ngspice_divider.sp", tmp_path / "run.log", tmp_path)
    assert (code, ngspice.failure(code, text)) == (0, None)
    assert cpu >= 0
    assert text == (tmp_path / "run.log").read_text()
    values = [line.split("=")[1] for line in text.splitlines() if "v(b)" in line]
    assert float(values[0]) == pytest.approx(1.2, rel=1e-6)


def test_a_deck_with_an_error_reports_it(tmp_path):
    code, _, text = ngspice.run(CASES / "ngspice_unknown_cell.sp", tmp_path / "run.log", tmp_path)
    assert code != 0
    assert "nosuchcell" in ngspice.failure(code, text)


def test_a_missing_deck_fails(tmp_path):
    code, _, text = ngspice.run(tmp_path / "missing.sp", tmp_path / "run.log", tmp_path)
    assert code != 0
    assert ngspice.failure(code, text) is not None


def test_an_error_line_fails_a_run_that_exits_cleanly():
    assert ngspice.failure(0, "some output\nError: no such vector\n") == "Error: no such vector"
    assert ngspice.failure(0, "fine\n") is None
