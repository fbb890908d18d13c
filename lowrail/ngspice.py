"""ngspice runs"""

import os
import re
import subprocess


def run(deck, log, cwd):
    """Run one deck in batch mode, its output into log; its exit code, its own CPU seconds and its error lines.

    wait4 gives this run's own CPU time, also while other runs go on beside it in the same bench.
    """
    with open(log, "w") as handle:
        child = subprocess.Popen(["ngspice", "-b", str(deck)], stdout=handle, stderr=subprocess.STDOUT, cwd=cwd)
        _, status, usage = os.wait4(child.pid, 0)
        child.returncode = os.waitstatus_to_exitcode(status)
    with open(log, errors="replace") as handle:
        text = handle.read()
    errors = [line.strip() for line in text.splitlines() if re.match(r"\s*(error|fatal)", line, re.I)]
    return child.returncode, usage.ru_utime + usage.ru_stime, errors
