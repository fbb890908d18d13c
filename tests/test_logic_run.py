# Logic bench tests

from pathlib import Path

import pytest

from lowrail import fit, logic_run

CASES = Path(__file__).parent / "cases"
FIT = CASES / "fit_handmade.txt"


def test_case_log_gives_its_figures():
    report = logic_run.read_case((CASES / "logic_power_on.log").read_text(), "power_on")
    assert report["checks"] == 18
    assert report["failures"] == 0
    assert report["figures"] == {"lock_time_us": pytest.approx(4.28)}
    assert [line.split()[2] for line in report["steps"]] == [
        "off", "soft_start", "band_search", "close", "pull_in", "locked"]
    assert report["misses"] == []


def test_case_log_keeps_its_misses():
    report = logic_run.read_case((CASES / "logic_missed.log").read_text(), "power_on")
    assert report["failures"] == 2
    assert len(report["misses"]) == 2
    assert "lock held" in report["misses"][1]


@pytest.mark.parametrize("log", ["logic_truncated.log", "logic_garbled.log", "logic_other_case.log"])
def test_case_log_that_is_cut_garbled_or_for_another_case_fails(log):
    with pytest.raises(logic_run.BenchError):
        logic_run.read_case((CASES / log).read_text(), "power_on")


def test_case_log_refuses_an_empty_text_and_a_bad_figure():
    with pytest.raises(logic_run.BenchError):
        logic_run.read_case("", "power_on")
    text = (CASES / "logic_power_on.log").read_text().replace("lock_time_us 4.2800", "lock_time_us soon")
    with pytest.raises(logic_run.BenchError):
        logic_run.read_case(text, "power_on")


def test_reset_log_gives_its_counts():
    assert logic_run.read_reset((CASES / "logic_reset.log").read_text()) == {
        "trials": 128, "checked": 4992, "unknown": 0}
    text = (CASES / "logic_reset.log").read_text().replace("unknown 0", "unknown 7")
    assert logic_run.read_reset(text)["unknown"] == 7


def test_reset_log_that_is_missing_or_garbled_fails():
    with pytest.raises(logic_run.BenchError):
        logic_run.read_reset((CASES / "logic_reset_garbled.log").read_text())
    with pytest.raises(logic_run.BenchError):
        logic_run.read_reset("")
    with pytest.raises(logic_run.BenchError):
        logic_run.read_reset("reset trials 0 outputs checked 0 unknown 0\n")


def test_slow_ring_fit_halves_every_ring_frequency_and_nothing_else(tmp_path):
    slow = logic_run.slow_ring_fit(FIT, tmp_path)

    def values(path):
        return {words[0]: float(words[1]) for words in (line.split() for line in path.read_text().splitlines())
                if len(words) == 2 and not words[0].startswith("#")}

    before, after = values(FIT), values(slow)
    assert before.keys() == after.keys()
    for name in before:
        scale = logic_run.SLOW_RING_SCALE if fit.RING_FREQUENCY.fullmatch(name) else 1.0
        assert after[name] == pytest.approx(before[name] * scale, rel=1e-5), name
    assert after["ring_11_4"] < 400e6


def test_slow_ring_fit_refuses_a_fit_without_its_table(tmp_path):
    fit = tmp_path / "short.txt"
    fit.write_text("\n".join(line for line in FIT.read_text().splitlines() if not line.startswith("ring_01")))
    with pytest.raises(logic_run.BenchError):
        logic_run.slow_ring_fit(fit, tmp_path)


def test_bench_refuses_a_missing_fit_and_an_unknown_case(tmp_path):
    with pytest.raises(logic_run.BenchError):
        logic_run.run_bench(tmp_path / "nothing.txt", tmp_path, "all")
    with pytest.raises(logic_run.BenchError):
        logic_run.run_bench(FIT, tmp_path, ["no_such_case"])


def test_registers_case_runs_clean(tmp_path):
    figures = logic_run.run_bench(FIT, tmp_path, ["registers"])
    assert figures["cases"] == 1
    assert figures["failures"] == 0
    assert figures["checks"] > 20


def test_case_log_keeps_its_timing_notes():
    text = (CASES / "logic_power_on.log").read_text().replace(
        "result power_on", "timing lock phase 3 gate 27.15 ns flag 62.45 ns limit 3 of 8 cycles\nresult power_on")
    report = logic_run.read_case(text, "power_on")
    assert report["notes"][-1].startswith("timing lock phase 3 gate 27.15")
    assert report["failures"] == 0


def test_bench_refuses_a_fit_it_cannot_scale_to_the_window(tmp_path):
    fit = tmp_path / "short.txt"
    fit.write_text("\n".join(line for line in FIT.read_text().splitlines() if not line.startswith("ring_11")))
    with pytest.raises(logic_run.BenchError):
        logic_run.run_bench(fit, tmp_path, ["registers"], window_ends=True)


def test_bench_counts_a_case_once_on_each_fit(tmp_path):
    figures = logic_run.run_bench(FIT, tmp_path, ["registers"], window_ends=True)
    assert figures["cases"] == 3
    assert figures["failures"] == 0
    assert {path.name for path in tmp_path.glob("registers.*.log")} == {
        "registers.fit_handmade.log", "registers.fit_count_48.log", "registers.fit_count_88.log"}


def test_power_on_log_gives_the_kept_band_icp_and_count():
    settings = logic_run.read_settings((CASES / "power_on_ss.log").read_text())
    assert settings == {"band": "11", "icp": "00", "count": 58}


def test_power_on_log_takes_the_first_pull_in():
    text = (CASES / "power_on_ss.log").read_text()
    later = "step 9.000 pull_in band 00 icp 10 preset 0 pump_en 1 guard_clr 0 guard_en 0 lock 0 select 1\n"
    assert logic_run.read_settings(text + later)["band"] == "11"


@pytest.mark.parametrize("cut", ["pull_in band 11 icp 00", "note kept count 58"])
def test_power_on_log_without_its_pull_in_or_count_fails(cut):
    text = "\n".join(line for line in (CASES / "power_on_ss.log").read_text().splitlines() if cut not in line)
    with pytest.raises(logic_run.BenchError):
        logic_run.read_settings(text)


def test_power_on_log_with_a_garbled_band_fails():
    text = (CASES / "power_on_ss.log").read_text().replace("pull_in band 11", "pull_in band 1x")
    with pytest.raises(logic_run.BenchError):
        logic_run.read_settings(text)


def test_free_cores_takes_the_busy_ones_off():
    assert logic_run.free_cores(8, 0.0) == 8
    assert logic_run.free_cores(8, 2.4) == 6
    assert logic_run.free_cores(8, 5.6) == 2


def test_free_cores_keeps_one_simulator():
    assert logic_run.free_cores(8, 20.0) == 1
    assert logic_run.free_cores(1, 0.0) == 1
