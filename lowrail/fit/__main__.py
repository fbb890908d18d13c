"""Fit command line"""

import argparse
import sys

from lowrail.fit.deck import FitError, say
from lowrail.fit.file import read_fit, write_fit
from lowrail.fit.run import FITS, run_fits
from lowrail.waveform import WaveformError


def main():
    parser = argparse.ArgumentParser(prog="python -m lowrail.fit",
                                     description="Fit the model's parameters at one corner, or copy a fit file")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("run", help="run fit decks on a corner header and netlist as signoff writes them")
    run.add_argument("header")
    run.add_argument("netlist")
    run.add_argument("folder", help="run folder")
    run.add_argument("--vdd", type=float, required=True)
    run.add_argument("--corner", required=True)
    run.add_argument("--only", nargs="+", choices=FITS, help="run only these fits")
    run.add_argument("--output", help="fit file to write, after every fit")
    copy = commands.add_parser("copy", help="check a fit file and copy it with its own first line")
    copy.add_argument("source")
    copy.add_argument("destination")
    copy.add_argument("--corner", required=True)
    args = parser.parse_args()

    if args.command == "copy":
        write_fit(args.destination, read_fit(args.source), args.corner, "lowrail.fit (make fit-typical)")
        say(f"wrote {args.destination}")
        return
    values = run_fits(args.only or FITS, args.folder, args.header, args.netlist, args.vdd)
    for name, value in values.items():
        say(f"{name} {value:.6g}")
    if args.output:
        write_fit(args.output, values, args.corner)
        say(f"wrote {args.output}")


if __name__ == "__main__":
    try:
        main()
    except (FitError, WaveformError) as error:
        print(f"fit failed: {error}", file=sys.stderr)
        sys.exit(1)
