"""Supply current density of the ring's trunks"""

import argparse
import math
import re
import sys
from pathlib import Path

CELLS = 8

# Average current limits at Tj = 90 C, from DCCURRENTDENSITY AVERAGE in the kit's
# technology LEF (libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef):
# mA per um of width for metal, mA per cut for vias
METAL_LIMITS = {"m1": 2.8, "m2": 2.8, "m3": 6.8, "m4": 6.8, "m5": 10.17}
VIA_LIMITS = {"mcon": 0.36, "via1": 0.29, "via2": 0.48, "via3": 0.48, "via4": 2.49}

CURRENT = re.compile(r"^\s*i_ma\s*=\s*(\S+)\s*$")


class DensityError(Exception):
    pass


def read_segments(path):
    """Segments and joints of the layout script's file, as (kind, name, layer, size, cells)."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DensityError(f"cannot read {path}: {error.strerror}") from None
    entries = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            if words[0] == "segment" and len(words) == 6:
                layer, width, length, cells = words[2], float(words[3]), float(words[4]), int(words[5])
                if layer not in METAL_LIMITS:
                    raise ValueError
                if not (width > 0 and length > 0 and cells > 0):
                    raise ValueError
                entries.append(("segment", words[1], layer, width, cells))
            elif words[0] == "joint" and len(words) == 5:
                layer, cuts, cells = words[2], int(words[3]), int(words[4])
                if layer not in VIA_LIMITS or cuts <= 0 or cells <= 0:
                    raise ValueError
                entries.append(("joint", words[1], layer, cuts, cells))
            else:
                raise ValueError
        except ValueError:
            raise DensityError(f"{path}:{number}: cannot read {line!r}") from None
    if not entries:
        raise DensityError(f"{path} lists no segment")
    return entries


def read_current(path):
    """The ring current in mA that a bench printed as i_ma."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DensityError(f"cannot read {path}: {error.strerror}") from None
    values = []
    for line in lines:
        match = CURRENT.match(line)
        if match:
            try:
                values.append(float(match.group(1)))
            except ValueError:
                raise DensityError(f"{path}: {line!r} is not a number") from None
    if len(values) != 1:
        raise DensityError(f"{path}: {len(values)} i_ma lines, 1 needed")
    if not (math.isfinite(values[0]) and values[0] > 0):
        raise DensityError(f"{path}: ring current {values[0]} mA is not a positive number")
    return values[0]


def densities(entries, current_ma):
    """Each entry's current, its density and its share of the limit."""
    if not (math.isfinite(current_ma) and current_ma > 0):
        raise DensityError(f"ring current {current_ma} mA is not a positive number")
    rows = []
    for kind, name, layer, size, cells in entries:
        current = current_ma * cells / CELLS
        if kind == "segment":
            limit, unit = METAL_LIMITS[layer], "mA/um"
        else:
            limit, unit = VIA_LIMITS[layer], "mA/cut"
        density = current / size
        rows.append({"name": name, "layer": layer, "current_ma": current, "density": density,
                     "limit": limit, "unit": unit, "share": density / limit})
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lowrail.supply_density")
    parser.add_argument("segments", help="build/layout/supply_segments.txt")
    parser.add_argument("logs", nargs="*", help="bench logs that print the ring current as i_ma")
    parser.add_argument("--current-ma", type=float, help="a measured ring current in place of the logs")
    parser.add_argument("--run", help="the run that measured --current-ma")
    args = parser.parse_args(argv)

    try:
        entries = read_segments(args.segments)
        if args.current_ma is not None:
            if args.logs or not args.run:
                raise DensityError("--current-ma needs --run naming its run, and no logs")
            current, source = args.current_ma, args.run
        elif args.logs:
            # the largest current of the logs, normally the fast corner's
            currents = [(read_current(path), path) for path in args.logs]
            current, source = max(currents)
        else:
            raise DensityError("no ring current given")
        rows = densities(entries, current)
    except DensityError as error:
        sys.exit(f"supply_density: {error}")

    print(f"supply_density: ring current {current:.3f} mA from {source}, {CELLS} cells")
    print(f"{'segment':<24} {'layer':<6} {'mA':>7} {'density':>9} {'limit':>7}  unit")
    for row in rows:
        print(f"{row['name']:<24} {row['layer']:<6} {row['current_ma']:7.3f} {row['density']:9.3f} "
              f"{row['limit']:7.2f}  {row['unit']}")
    over = [row["name"] for row in rows if row["share"] > 1]
    worst = max(rows, key=lambda row: row["share"])
    print(f"supply_density: worst {worst['name']} at {100 * worst['share']:.1f} % of its limit")
    if over:
        sys.exit(f"supply_density: over the limit: {', '.join(over)}")


if __name__ == "__main__":
    main()
