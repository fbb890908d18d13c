"""Phase noise by source"""

import argparse
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_table(path):
    """Run line, source names and L(f) columns of a phase noise table that the model bench wrote."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise SystemExit(f"cannot read {path}: {error.strerror}") from None
    comments = [line[1:].strip() for line in lines if line.startswith("#")]
    rows = [line.split() for line in lines if line.strip() and not line.startswith("#")]
    if len(comments) < 2 or len(rows) < 3 or rows[0][0] != "frequency_hz":
        raise SystemExit(f"{path} is not a phase noise table")
    names = rows[0][1:]
    try:
        data = np.array([[float(word) for word in row] for row in rows[1:]])
    except ValueError:
        raise SystemExit(f"{path} holds a value that is not a number") from None
    if data.shape[1] != len(names) + 1 or not np.all(np.isfinite(data)):
        raise SystemExit(f"{path} has a short or garbled row")
    return comments[1], names, data


def main():
    parser = argparse.ArgumentParser(description="Plot the output phase noise by source from the model bench.")
    parser.add_argument("table")
    parser.add_argument("png")
    arguments = parser.parse_args()
    run, names, data = read_table(arguments.table)
    print(f"read {len(data)} frequencies of {', '.join(names)}")

    # plot each source and the total
    figure, axis = plt.subplots(figsize=(6.4, 4.2))
    for column, name in enumerate(names, start=1):
        total = name == "total"
        axis.semilogx(data[:, 0], data[:, column], color="k" if total else None, linewidth=1.6 if total else 0.9,
                      label=name)
    axis.set_ylim(max(data[:, 1:].min(), data[:, -1].max() - 80), data[:, 1:].max() + 5)
    axis.set_xlabel("offset from 400 MHz (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_title("Output phase noise by source, estimate from ISF and .noise", fontsize=10)
    axis.text(0.01, 0.01, run, transform=axis.transAxes, fontsize=6)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, ncol=4, loc="lower left", bbox_to_anchor=(0.0, 0.05))
    figure.tight_layout()
    figure.savefig(arguments.png, dpi=80)
    print(f"wrote {arguments.png}")


if __name__ == "__main__":
    main()
