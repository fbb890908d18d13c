"""Logic runs in Icarus Verilog"""

import os
import re
import resource
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from lowrail import fit

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCES = [ROOT / line.strip() for line in (ROOT / "model" / "sources.f").read_text().split()]
RTL_SOURCES = sorted((ROOT / "rtl").glob("*.sv"))
LOGIC_TESTBENCH = ROOT / "tb" / "pll_logic_tb.sv"
RESET_TESTBENCH = ROOT / "tb" / "pll_ctrl_reset_tb.sv"
WATCHDOG_TESTBENCH = ROOT / "tb" / "ref_watchdog_tb.sv"
TYPICAL_FIT = ROOT / "model" / "fit_typical.txt"

CASES = [
    "power_on", "cal_fail", "ref_loss", "ref_loss_bypass", "loss_of_lock", "bypass_states", "reset_mid",
    "registers", "missing_edge", "phase_step", "drift_return", "guard_powerup", "loss_in_search", "stutter",
    "long_loss", "pull_in_loss", "pull_in_timeout", "second_loss", "timeout_loss", "reacquire_loss", "return_sweep",
    "no_reference",
]
MODEL_CASES = ["power_on", "bypass_states", "ref_loss", "long_loss"]
WATCHDOG_CASE = "watchdog_window"

# counts at both ends of the band search's window, each reached by a fit with every ring frequency scaled
WINDOW_COUNTS = (48, 88)

# cal_fail runs on a ring slowed to this share of the fit, so that no band reaches 400 MHz at any vctrl
SLOW_RING_CASES = {"cal_fail"}
SLOW_RING_SCALE = 0.5

RESULT_LINE = re.compile(r"result (\S+) checks (\d+) failures (\d+)$")
FIGURE_LINE = re.compile(r"figure (\S+) (\S+)$")
RESET_LINE = re.compile(r"reset trials (\d+) outputs checked (\d+) unknown (\d+)$")
PULL_IN_LINE = re.compile(r"step \S+ pull_in band ([01]{2}) icp ([01]{2}) ")
KEPT_LINE = re.compile(r"note kept count (\d+),")


class BenchError(RuntimeError):
    """A testbench that did not build, run or report."""


def say(text):
    print(text, flush=True)


def compile_sources(sources, image):
    """Compile SystemVerilog sources into an Icarus image."""
    missing = [str(path) for path in sources if not Path(path).is_file()]
    if missing:
        raise BenchError(f"missing sources: {', '.join(missing)}")
    command = ["iverilog", "-g2012", "-o", str(image), *map(str, sources)]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("iverilog is not installed") from None
    if result.returncode != 0:
        raise BenchError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return image


def simulate(image, arguments, log):
    """Run an Icarus image and keep its output in log."""
    try:
        result = subprocess.run(["vvp", "-n", str(image), *arguments], capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("vvp is not installed") from None
    text = result.stdout + result.stderr
    Path(log).write_text(text)
    if result.returncode != 0:
        raise BenchError(f"vvp exited with {result.returncode}, see {log}")
    return text


def slow_ring_fit(fit_path, folder):
    """A copy of a fit with every ring frequency scaled by SLOW_RING_SCALE, written into folder."""
    path = Path(folder) / "fit_slow_ring.txt"
    try:
        fit.scaled_fit(fit_path, path, SLOW_RING_SCALE, "so that no band reaches 400 MHz, for the cal_fail case")
    except fit.FitError as error:
        raise BenchError(str(error)) from None
    return path


def read_case(text, name):
    """Checks, failures, figures, steps and failure lines of one case's output."""
    results = [RESULT_LINE.match(line) for line in text.splitlines() if line.startswith("result ")]
    if len(results) != 1 or results[0] is None:
        raise BenchError(f"case {name} printed no single readable result line")
    if results[0].group(1) != name:
        raise BenchError(f"case {name} reported the result of {results[0].group(1)}")
    report = {
        "checks": int(results[0].group(2)),
        "failures": int(results[0].group(3)),
        "figures": {},
        "steps": [line for line in text.splitlines() if line.startswith("step ")],
        "notes": [line for line in text.splitlines() if line.startswith(("note ", "timing "))],
        "misses": [line for line in text.splitlines() if line.startswith("fail ")],
    }
    if report["checks"] == 0:
        raise BenchError(f"case {name} made no check")
    if report["failures"] > report["checks"]:
        raise BenchError(f"case {name} reports more failures than checks")
    for line in text.splitlines():
        if line.startswith("figure "):
            match = FIGURE_LINE.match(line)
            try:
                report["figures"][match.group(1)] = float(match.group(2))
            except (AttributeError, ValueError):
                raise BenchError(f"case {name} printed a garbled figure: {line!r}") from None
    return report


def read_reset(text):
    """Trials, outputs checked and unknown outputs of the reset test's output."""
    matches = [RESET_LINE.match(line) for line in text.splitlines() if line.startswith("reset ")]
    if len(matches) != 1 or matches[0] is None:
        raise BenchError("the reset test printed no single readable result line")
    trials, checked, unknown = (int(value) for value in matches[0].groups())
    if trials == 0 or checked == 0:
        raise BenchError("the reset test ran no trial")
    return {"trials": trials, "checked": checked, "unknown": unknown}


def read_settings(text):
    """Band, icp and kept count with which power-on first pulls in, from the power_on case's output."""
    pulls = [PULL_IN_LINE.match(line) for line in text.splitlines() if line.startswith("step ") and " pull_in " in line]
    kept = [KEPT_LINE.match(line) for line in text.splitlines() if line.startswith("note kept count")]
    if not pulls or pulls[0] is None:
        raise BenchError("power_on printed no readable pull_in step")
    if not kept or kept[0] is None:
        raise BenchError("power_on printed no readable kept count")
    return {"band": pulls[0].group(1), "icp": pulls[0].group(2), "count": int(kept[0].group(1))}


def controller_settings(fit_path, folder):
    """Band, icp and count that the controller keeps at power-on, on the model with the given fit."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = compile_sources([*MODEL_SOURCES, *RTL_SOURCES, LOGIC_TESTBENCH], folder / "logic.vvp")
    text = simulate(image, [f"+fit={Path(fit_path).resolve()}", "+case=power_on"], folder / "power_on.log")
    report = read_case(text, "power_on")
    if report["failures"]:
        raise BenchError(f"power_on failed {report['failures']} of its checks, see {folder / 'power_on.log'}")
    return read_settings(text)


def run_bench(fit_path, folder, cases="all", window_ends=False):
    """Run the controller around the model on a fit, and return the figures.

    cases is "all" (every logic case and the watchdog over the window: failures and cases), "model" (the cases the
    model bench needs at a corner: lock_time_us and assert_failures) or a list of case names. With window_ends,
    every case but the slowed-ring ones runs again on two copies of the fit scaled to the ends of the band search's
    window, each checking that the band search keeps its count. cases counts every run. lock_time_us comes from
    power_on on fit_path and is left out when power-on never locks. A case that runs but fails its checks counts in
    the failures. A case that does not build, run or report raises BenchError once every case has been tried.
    """
    fit_path = Path(fit_path)
    if not fit_path.is_file():
        raise BenchError(f"no fit file at {fit_path}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    names = CASES if cases == "all" else MODEL_CASES if cases == "model" else list(cases)
    unknown = [name for name in names if name not in CASES]
    if unknown or not names:
        raise BenchError(f"no such logic case: {', '.join(unknown) or 'none given'}")

    # build once, with the slowed ring for the calibration failure and the fits at the window's ends
    image = compile_sources([*MODEL_SOURCES, *RTL_SOURCES, LOGIC_TESTBENCH], folder / "logic.vvp")
    slow_fit = slow_ring_fit(fit_path, folder) if SLOW_RING_CASES & set(names) else None
    runs = [(name, slow_fit if name in SLOW_RING_CASES else fit_path, []) for name in names]
    if window_ends:
        for count in WINDOW_COUNTS:
            window_path = folder / f"fit_count_{count}.txt"
            try:
                scale = fit.window_fit(fit_path, window_path, count)
            except fit.FitError as error:
                raise BenchError(f"no fit for count {count}: {error}") from None
            say(f"{window_path.name}: ring frequencies times {scale:.4f}")
            runs += [(name, window_path, [f"+kept={count}"]) for name in names if name not in SLOW_RING_CASES]

    # run every case, one simulator a case on the cores that are free, and report them in order
    def run_case(run):
        name, case_fit, extra = run
        try:
            text = simulate(image, [f"+fit={case_fit.resolve()}", f"+case={name}", *extra],
                            folder / f"{name}.{case_fit.stem}.log")
            return read_case(text, name), None
        except BenchError as error:
            return None, error

    workers = free_cores()
    say(f"{len(runs)} cases on {workers} simulators at once")
    with ThreadPoolExecutor(max_workers=workers) as pool:
        outcomes = list(pool.map(run_case, runs))
    failures, checks, broken, missed, lock_time = 0, 0, [], [], None
    for (name, case_fit, extra), (report, error) in zip(runs, outcomes):
        label = f"{name} on {case_fit.name}"
        say(f"case {label}")
        if error is not None:
            say(f"  could not run: {error}")
            broken.append(label)
            continue
        for line in report["steps"] + report["notes"] + report["misses"]:
            say(f"  {line}")
        checks += report["checks"]
        failures += report["failures"]
        if case_fit == fit_path and "lock_time_us" in report["figures"]:
            lock_time = report["figures"]["lock_time_us"]
        say(f"  {report['checks']} checks, {report['failures']} failed")
        if report["failures"]:
            missed.append(f"{label} ({report['failures']})")

    # the watchdog alone over every count of the window
    count = len(runs)
    if cases == "all":
        count += 1
        say(f"case {WATCHDOG_CASE}")
        try:
            watchdog = compile_sources([*RTL_SOURCES, WATCHDOG_TESTBENCH], folder / "watchdog.vvp")
            text = simulate(watchdog, [], folder / f"{WATCHDOG_CASE}.log")
            report = read_case(text, WATCHDOG_CASE)
        except BenchError as error:
            say(f"  could not run: {error}")
            broken.append(WATCHDOG_CASE)
        else:
            for line in text.splitlines():
                if line.startswith(("count", "fail ")):
                    say(f"  {line}")
            checks += report["checks"]
            failures += report["failures"]
            say(f"  {report['checks']} checks, {report['failures']} failed")
            if report["failures"]:
                missed.append(f"{WATCHDOG_CASE} ({report['failures']})")
    say(f"missed cases: {', '.join(missed) or 'none'}")
    if broken:
        raise BenchError(f"cases that did not run: {', '.join(broken)}")

    results = {"failures": failures, "cases": count, "checks": checks}
    if lock_time is not None:
        results["lock_time_us"] = lock_time
    if cases == "model":
        results["assert_failures"] = failures
    return results


def run_reset_test(folder):
    """Reset the controller with random inputs and count the outputs left unknown."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = compile_sources([*RTL_SOURCES, RESET_TESTBENCH], folder / "reset.vvp")
    report = read_reset(simulate(image, [], folder / "reset.log"))
    say(f"reset test: {report['trials']} trials, {report['checked']} outputs checked, {report['unknown']} unknown")
    return {"unknown_outputs": report["unknown"]}


def free_cores(cores=None, load=None):
    """Simulators to run at once: the cores of this process less the load average's busy ones, at least one."""
    cores = len(os.sched_getaffinity(0)) if cores is None else cores
    load = os.getloadavg()[0] if load is None else load
    return max(1, min(cores, cores - round(load)))


def cpu_minutes():
    """CPU time of the bench itself and of its finished simulations."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + children.ru_utime) / 60
