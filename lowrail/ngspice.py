"""ngspice runs"""

import os
import re
import subprocess


def run(deck, log, cwd):
    """Run one deck in batch mode, its output into log; its exit code, its own CPU seconds and its log text.

    wait4 gives this run's own CPU time, also while other runs go on beside it in the same bench.
    """
    with open(log, "w") as handle:
        child = subprocess.Popen(["ngspice", "-b", str(deck)], stdout=handle, stderr=subprocess.STDOUT, cwd=cwd)
        _, status, usage = os.wait4(child.pid, 0)
    with open(log, errors="replace") as handle:
        text = handle.read()
    return os.waitstatus_to_exitcode(status), usage.ru_utime + usage.ru_stime, text


def failure(code, text):
    """The first error line of a run's log, or its exit code if it has none but failed; None for a clean run."""
    errors = [line.strip() for line in text.splitlines() if re.match(r"\s*(error|fatal)", line, re.I)]
    if errors:
        return errors[0]
    return f"exit {code}" if code != 0 else None
