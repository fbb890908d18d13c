# Flow bench tests

from pathlib import Path

import pytest

from lowrail import flow_bench, flow_reports

CASES = Path(__file__).parent / "cases"
KNOWN = {
    ("slow", "setup"): -2.1852,
    ("slow", "hold"): 0.3106,
    ("fast", "setup"): 2.6080,
    ("fast", "hold"): 0.1071,
}


def read(name):
    return (CASES / name).read_text()


def test_corner_report_gives_the_worst_slack_of_each_corner_and_check():
    assert flow_reports.corner_slacks(read("flow_corners_known.rpt")) == pytest.approx(KNOWN, abs=1e-6)


def test_worst_slack_is_found_wherever_its_group_is_listed():
    # The reordered report lists every section's groups last to first, so the worst group moves from third to
    # second at setup and from first to last at hold.
    assert flow_reports.corner_slacks(read("flow_corners_reordered.rpt")) == pytest.approx(KNOWN, abs=1e-6)


def test_worse_of_two_groups_is_kept_in_both_orders():
    # With clk_div2 at 0.9 ns, the path delay group at 0.4756 ns is the worst at slow setup, listed before
    # clk_div2 in one report and after it in the other.
    for name in ("flow_corners_known.rpt", "flow_corners_reordered.rpt"):
        text = read(name).replace("-2.1852 (VIOLATED)", "0.9000 (MET)")
        assert flow_reports.corner_slacks(text)["slow", "setup"] == pytest.approx(0.4756)


def test_missing_corner_section_fails():
    with pytest.raises(flow_reports.FlowReportError, match="corner fast hold"):
        flow_reports.corner_slacks(read("flow_corners_no_fast_hold.rpt"))
    with pytest.raises(flow_reports.FlowReportError, match="corner typical setup"):
        flow_reports.corner_slacks(read("flow_corners_known.rpt"), corners=("slow", "typical"))


def test_garbled_slack_fails():
    with pytest.raises(flow_reports.FlowReportError, match="unparsed line"):
        flow_reports.corner_slacks(read("flow_corners_garbled.rpt"))


def test_slack_whose_verdict_disagrees_fails():
    text = read("flow_corners_known.rpt").replace("-2.1852 (VIOLATED)", "2.1852 (VIOLATED)")
    with pytest.raises(flow_reports.FlowReportError, match="disagree"):
        flow_reports.corner_slacks(text)


def test_missing_clock_group_fails():
    text = read("flow_corners_known.rpt").replace("min_delay/hold group clk_div2", "min_delay/hold group other")
    with pytest.raises(flow_reports.FlowReportError, match="clk_div2"):
        flow_reports.corner_slacks(text)


def test_empty_report_fails():
    with pytest.raises(flow_reports.FlowReportError):
        flow_reports.corner_slacks("")
    with pytest.raises(flow_reports.FlowReportError):
        flow_reports.constraint_gaps("")


def test_check_setup_lists_gaps_only_when_there_are_some():
    assert flow_reports.constraint_gaps(read("flow_corners_known.rpt")) == []
    assert flow_reports.constraint_gaps(read("flow_corners_gap.rpt")) == [
        "Warning: There is 1 input port missing set_input_delay.", "  guard"]


def test_route_metrics_give_the_final_count():
    assert flow_reports.route_violations(read("flow_route_known.json")) == 3
    text = read("flow_route_known.json").replace('"detailedroute__route__drc_errors": 3', '"detailedroute__route__drc_errors": 0')
    assert flow_reports.route_violations(text) == 0


@pytest.mark.parametrize("name", ["flow_route_no_count.json", "flow_route_garbled.json"])
def test_route_metrics_that_are_cut_or_garbled_fail(name):
    with pytest.raises(flow_reports.FlowReportError):
        flow_reports.route_violations(read(name))


@pytest.mark.parametrize("value", ['"0"', "-1", "0.5", "true", "null"])
def test_route_count_that_is_not_a_count_fails(value):
    text = read("flow_route_known.json").replace('"detailedroute__route__drc_errors": 3', f'"detailedroute__route__drc_errors": {value}')
    with pytest.raises(flow_reports.FlowReportError):
        flow_reports.route_violations(text)


def fake_script(tmp_path, monkeypatch, body):
    script = tmp_path / "run_flow.sh"
    script.write_text(body)
    monkeypatch.setattr(flow_bench, "SCRIPT", script)


def test_flow_that_exits_non_zero_fails(tmp_path, monkeypatch):
    fake_script(tmp_path, monkeypatch, "exit 3\n")
    with pytest.raises(flow_bench.BenchError, match="status 3"):
        flow_bench.run_flow(tmp_path / "work")


def test_flow_that_runs_too_long_is_stopped(tmp_path, monkeypatch):
    fake_script(tmp_path, monkeypatch, "sleep 30\n")
    monkeypatch.setattr(flow_bench, "TIME_LIMIT_MINUTES", 0.02)
    with pytest.raises(flow_bench.BenchError, match="did not finish"):
        flow_bench.run_flow(tmp_path / "work")


def test_bench_without_reports_fails(tmp_path, monkeypatch, capsys):
    fake_script(tmp_path, monkeypatch, "exit 0\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(flow_bench.BenchError, match="6_corners.rpt"):
        flow_bench.main()
    assert " = " not in capsys.readouterr().out
