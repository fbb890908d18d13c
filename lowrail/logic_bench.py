"""Logic bench"""

import os
import sys
from pathlib import Path

from lowrail.logic_run import ROOT, TYPICAL_FIT, BenchError, cpu_minutes, run_bench, run_reset_test, say


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    say(f"logic bench on {TYPICAL_FIT.relative_to(ROOT)}")
    figures = run_bench(TYPICAL_FIT, folder, "all", window_ends=True)
    figures.update(run_reset_test(folder))
    figures["cpu_minutes"] = cpu_minutes()
    for name, value in figures.items():
        say(f"{name} = {value:g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
