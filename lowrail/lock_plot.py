"""Lock transient plot"""

import argparse

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from lowrail.loop.common import REF_PERIOD  # noqa: E402
from lowrail.measure import lock_figures, loop_phase_errors  # noqa: E402
from lowrail.waveform import crossings, read_table  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Plot phase error and vctrl of a closed-loop run.")
    parser.add_argument("table", help="wrdata file with time, ref, fb and vctrl columns")
    parser.add_argument("png")
    parser.add_argument("--ref", default="v(ref)")
    parser.add_argument("--fb", default="v(fb)")
    parser.add_argument("--vctrl", default="v(vctrl)")
    parser.add_argument("--level", type=float, default=0.5, help="edge threshold in V")
    parser.add_argument("--enable", help="column of the pump enable, marked on the plot")
    parser.add_argument("--title", default="Closed loop")
    arguments = parser.parse_args()

    # measure
    names = [arguments.ref, arguments.fb, arguments.vctrl] + ([arguments.enable] if arguments.enable else [])
    table = read_table(arguments.table, names)
    time = table["time"]
    edges, errors = loop_phase_errors(table, arguments.ref, arguments.fb, arguments.level, REF_PERIOD,
                                      time[0] + REF_PERIOD, time[-1])
    last = lock_figures(errors[-16:])
    print(f"last 16 cycles: error {last['error'] * 1e12:.1f} ps, wander {last['wander'] * 1e12:.1f} ps, "
          f"mean {last['mean'] * 1e12:.1f} ps")

    # plot
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8))
    upper.plot(edges * 1e6, errors * 1e12, ".-", markersize=3)
    upper.set_ylabel("phase error (ps)")
    upper.grid(True)
    upper.set_title(arguments.title)
    lower.plot(time * 1e6, table[arguments.vctrl], linewidth=0.8)
    if arguments.enable:
        start = crossings(time, table[arguments.enable], arguments.level, "rise")
        for axis in (upper, lower):
            for moment in start:
                axis.axvline(moment * 1e6, color="grey", linestyle="--", linewidth=0.8)
    lower.set_ylabel("vctrl (V)")
    lower.set_xlabel("time (us)")
    lower.grid(True)
    figure.tight_layout()
    figure.savefig(arguments.png, dpi=80)
    print(f"wrote {arguments.png}")


if __name__ == "__main__":
    main()
