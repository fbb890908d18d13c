# ngspice run tests

from pathlib import Path

import pytest

from lowrail import ngspice

CASES = Path(__file__).parent / "cases"


def test_a_good_deck_runs_with_its_answer(tmp_path):
    code, cpu, errors = ngspice.run(CASES / "ngspice_divider.sp", tmp_path / "run.log", tmp_path)
    assert (code, errors) == (0, [])
    assert cpu >= 0
    values = [line.split("=")[1] for line in (tmp_path / "run.log").read_text().splitlines() if "v(b)" in line]
    assert float(values[0]) == pytest.approx(1.2, rel=1e-6)


def test_a_deck_with_an_error_reports_it(tmp_path):
    code, _, errors = ngspice.run(CASES / "ngspice_unknown_cell.sp", tmp_path / "run.log", tmp_path)
    assert code != 0
    assert any("nosuchcell" in line for line in errors)


def test_a_missing_deck_fails(tmp_path):
    code, _, _ = ngspice.run(tmp_path / "missing.sp", tmp_path / "run.log", tmp_path)
    assert code != 0
