"""Flow bench"""

import os
import signal
import subprocess
import sys
import time
from pathlib import Path

from lowrail.flow_reports import FlowReportError, constraint_gaps, corner_slacks, route_violations
from lowrail.netlist import ROOT

SCRIPT = ROOT / "flow" / "run_flow.sh"
REPORTS = Path("reports/sky130hd/pll_ctrl/base")
LOGS = Path("logs/sky130hd/pll_ctrl/base")

# Stop the flow before signoff's own time-out (signoff/pll.toml), so that the bench can say why it failed.
TIME_LIMIT_MINUTES = 18


class BenchError(RuntimeError):
    """A flow that did not run to its final report."""


def say(text):
    print(text, flush=True)


def stop(process):
    """End the flow script and every tool that it started."""
    os.killpg(process.pid, signal.SIGTERM)
    try:
        process.wait(timeout=30)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        process.wait()


def run_flow(work):
    """Run the flow script into a work folder and return its wall time in minutes."""
    environment = dict(os.environ, FLOW_WORK=str(work))
    start = time.monotonic()
    try:
        process = subprocess.Popen(["bash", str(SCRIPT)], cwd=ROOT, env=environment, start_new_session=True)
    except OSError as error:
        raise BenchError(f"cannot start {SCRIPT}: {error}") from None
    try:
        status = process.wait(timeout=TIME_LIMIT_MINUTES * 60)
    except subprocess.TimeoutExpired:
        stop(process)
        raise BenchError(f"the flow did not finish within {TIME_LIMIT_MINUTES} minutes") from None
    if status != 0:
        raise BenchError(f"the flow exited with status {status}")
    return (time.monotonic() - start) / 60


def read_report(path):
    try:
        return path.read_text()
    except OSError as error:
        raise BenchError(f"cannot read the flow's report {path}: {error}") from None


def main():
    work = Path(os.environ["SIGNOFF_DIR"]) / "flow" if "SIGNOFF_DIR" in os.environ else ROOT / "build" / "flow"

    # run the flow
    say(f"flow bench: pll_ctrl through {os.path.relpath(SCRIPT, ROOT)} in {work}")
    minutes = run_flow(work)
    say(f"flow bench: the flow took {minutes:.1f} wall minutes")

    # read the corner report and the router's metrics
    corner_report = read_report(work / REPORTS / "6_corners.rpt")
    gaps = constraint_gaps(corner_report)
    if gaps:
        raise BenchError("check_setup found gaps in the constraints: " + "; ".join(gaps[:5]))
    slacks = corner_slacks(corner_report)
    violations = route_violations(read_report(work / LOGS / "5_2_route.json"))

    # print the figures
    say(f"setup_slack_slow_ns = {slacks['slow', 'setup']:g}")
    say(f"hold_slack_slow_ns = {slacks['slow', 'hold']:g}")
    say(f"setup_slack_fast_ns = {slacks['fast', 'setup']:g}")
    say(f"hold_slack_fast_ns = {slacks['fast', 'hold']:g}")
    say(f"route_violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, FlowReportError, OSError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
