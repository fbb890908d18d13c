"""Tuning curves of the vco bench"""

import argparse
import re
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

POINT = re.compile(r"^f_b(\d\d)_v(\d{3})_mhz\s*=\s*(\S+)", re.M)


def read_curves(log):
    """{band: [(vctrl, MHz), ...]} from the figures a vco bench run printed."""
    curves = {}
    for band, volts, value in POINT.findall(Path(log).read_text()):
        curves.setdefault(band, []).append((int(volts) / 100, float(value)))
    if not curves:
        raise SystemExit(f"{log}: no tuning figure found")
    return {band: sorted(points) for band, points in curves.items()}


def main():
    parser = argparse.ArgumentParser(description="Plot frequency against vctrl for each band and corner.")
    parser.add_argument("png")
    parser.add_argument("logs", nargs="+", help="run.log of the vco bench, one per corner folder")
    arguments = parser.parse_args()

    # plot each corner and band
    figure, axis = plt.subplots(figsize=(6.4, 4.2))
    styles = {"tt": "-", "ss": "--", "ff": ":"}
    for log in arguments.logs:
        corner = Path(log).parent.name
        print(f"reading {corner}")
        for band, points in read_curves(log).items():
            volts, frequencies = zip(*points)
            axis.plot(volts, frequencies, styles.get(corner[:2], "-"), marker="o", markersize=3,
                      color={"00": "C0", "01": "C1", "11": "C2"}.get(band, "k"), label=f"{corner} band {band}")

    # mark the targets
    for level in (320, 400, 480):
        axis.axhline(level, color="grey", linewidth=0.6)
    axis.set_xlabel("vctrl (V)")
    axis.set_ylabel("frequency (MHz)")
    axis.set_title("Oscillator tuning through the regulator, extracted ring")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=6, ncol=3)
    figure.tight_layout()
    figure.savefig(arguments.png, dpi=80)
    print(f"wrote {arguments.png}")


if __name__ == "__main__":
    main()
