# Clock switch bench tests

from pathlib import Path

import pytest

from lowrail import switch_bench
from lowrail.switch_bench import BenchError

CASES = Path(__file__).parent / "cases"


def test_high_time_puts_the_flat_top_and_one_edge_above_half():
    assert switch_bench.high_time(50.0) == pytest.approx(1.19e-9, abs=1e-15)
    assert switch_bench.high_time(60.0) == pytest.approx(1.44e-9, abs=1e-15)


def test_high_time_refuses_a_duty_cycle_given_as_a_fraction():
    with pytest.raises(BenchError):
        switch_bench.high_time(0.5085)
    with pytest.raises(BenchError):
        switch_bench.high_time(95.0)


def test_the_cases_deck_gets_the_high_time():
    deck = switch_bench.CASES_DECK.read_text()
    text = switch_bench.with_high_time(deck, 1.2315e-9)
    assert ".param pll_high=1.231500e-09" in text
    assert ".param pll_high=1.19n" not in text
    assert text.splitlines()[0] == deck.splitlines()[0]


def test_a_deck_without_one_high_time_fails():
    with pytest.raises(BenchError):
        switch_bench.with_high_time("title\nv1 a 0 1\n.end\n", 1.2e-9)
    with pytest.raises(BenchError):
        switch_bench.with_high_time((CASES / "switch_cases_two_highs.sp").read_text(), 1.2e-9)


def test_compose_keeps_the_title_line_first():
    text = switch_bench.compose("t", ".include kit.spice", "switch testbench\nv1 a 0 1\n.end\n")
    assert text.splitlines()[:3] == ["switch testbench", ".include kit.spice", "v1 a 0 1"]
    with pytest.raises(BenchError):
        switch_bench.compose("t", ".include kit.spice", "")


def test_a_duty_run_gives_its_printed_figures(tmp_path):
    text = (CASES / "switch_duty_known.sp").read_text()
    figures = switch_bench.run_deck(tmp_path, "duty", text, switch_bench.DUTY_FIGURES)
    assert figures["ph0_duty_pct"] == pytest.approx(60.0, rel=1e-5)
    assert figures["tap_duty_pct"] == pytest.approx(48.5, rel=1e-5)
    assert figures["duty_mhz"] == pytest.approx(400.0, rel=1e-5)
    assert figures["duty_vctrl"] == pytest.approx(0.9, rel=1e-5)


def test_a_duty_run_that_misses_a_figure_fails(tmp_path):
    text = (CASES / "switch_duty_missing.sp").read_text()
    with pytest.raises(BenchError, match="tap_duty_pct"):
        switch_bench.run_deck(tmp_path, "duty", text, switch_bench.DUTY_FIGURES)


def test_a_deck_that_ngspice_rejects_fails(tmp_path):
    text = (CASES / "ngspice_unknown_cell.sp").read_text()
    with pytest.raises(BenchError, match="ngspice failed"):
        switch_bench.run_deck(tmp_path, "duty", text, switch_bench.DUTY_FIGURES)


def test_a_garbled_duty_figure_fails(tmp_path):
    text = (CASES / "switch_duty_garbled.sp").read_text()
    with pytest.raises(BenchError, match="not a number"):
        switch_bench.run_deck(tmp_path, "duty", text, switch_bench.DUTY_FIGURES)
    with pytest.raises(BenchError):
        switch_bench.high_time(float("nan"))
