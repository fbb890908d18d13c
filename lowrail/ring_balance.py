"""Weighted wiring load of the ring's phases"""

import math
import re
import sys
from pathlib import Path

PHASES = 16
PHASE = re.compile(r"^p(\d+)$")
PIECE = re.compile(r"__\d+$")
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*$", re.IGNORECASE)


class BalanceError(Exception):
    pass


def spice_number(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(text)
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def net_name(node):
    """The net of a node, with the piece number that a resistance extraction adds taken off."""
    return PIECE.sub("", node.lower())


def phase_of(net):
    match = PHASE.match(net)
    if match and int(match.group(1)) < PHASES:
        return int(match.group(1))
    return None


def read_capacitors(path):
    """Every capacitor of the netlist as (net, net, farads)."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BalanceError(f"cannot read {path}: {error.strerror}") from None
    capacitors = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or not words[0][0] in "cC":
            continue
        if len(words) < 4:
            raise BalanceError(f"{path}:{number}: cannot read {line!r}")
        try:
            value = spice_number(words[3])
        except ValueError:
            raise BalanceError(f"{path}:{number}: {words[3]!r} is not a capacitance") from None
        capacitors.append((net_name(words[1]), net_name(words[2]), value))
    return capacitors


def weighted_loads(capacitors):
    """Plain and weighted wiring load of each phase node, in farads.

    Coupling between phases j and k counts 1 - cos(2 pi (j - k) / 16) at the crossing, so twice its value to
    the complement and almost nothing to a neighbour; a capacitor to any other net counts once.
    """
    plain = [0.0] * PHASES
    weighted = [0.0] * PHASES
    for first, second, value in capacitors:
        for node, other in ((first, second), (second, first)):
            k = phase_of(node)
            if k is None or node == other:
                continue
            j = phase_of(other)
            weight = 1.0 if j is None else 1.0 - math.cos(2 * math.pi * (j - k) / PHASES)
            plain[k] += value
            weighted[k] += weight * value
    missing = [f"p{k}" for k in range(PHASES) if plain[k] == 0.0]
    if missing:
        raise BalanceError(f"no capacitance on {', '.join(missing)}")
    return plain, weighted


def spread(loads):
    """Heaviest and lightest node, as (index, value) pairs."""
    heaviest = max(range(len(loads)), key=lambda k: loads[k])
    lightest = min(range(len(loads)), key=lambda k: loads[k])
    return (heaviest, loads[heaviest]), (lightest, loads[lightest])


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        sys.exit("usage: python -m lowrail.ring_balance build/extracted/ring.spice")
    try:
        plain, weighted = weighted_loads(read_capacitors(argv[0]))
    except BalanceError as error:
        sys.exit(f"ring_balance: {error}")

    print(f"ring_balance: {argv[0]}")
    print("node   plain_fF  weighted_fF")
    for k in range(PHASES):
        print(f"p{k:<4} {1e15 * plain[k]:9.2f} {1e15 * weighted[k]:12.2f}")
    for name, loads in (("plain", plain), ("weighted", weighted)):
        (high, high_value), (low, low_value) = spread(loads)
        mean = sum(loads) / PHASES
        print(f"{name}: mean {1e15 * mean:.2f} fF, p{low} {1e15 * low_value:.2f} to p{high} "
              f"{1e15 * high_value:.2f} fF, spread {1e15 * (high_value - low_value):.2f} fF")


if __name__ == "__main__":
    main()
