"""Netlist helpers"""

import os
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LEVELS = [ROOT / "spice" / "vco_core.spice", ROOT / "spice" / "pll_core.spice"]
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
CELLS = ["pfd", "charge_pump", "loop_filter", "regulator", "ring", "phase_buffer", "divider", "clock_switch"]
PHASES = " ".join(f"ph{k}" for k in range(16))
PHASE_LOADS = "\n".join(f"cload{k} ph{k} 0 20f" for k in range(16))


class NetlistError(RuntimeError):
    """A netlist or kit library that cannot serve a deck."""


def subcircuits(text):
    """{name: lines} of every .subckt in a netlist."""
    bodies, name = {}, None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            name = words[1]
            bodies[name] = [line]
        elif name:
            bodies[name].append(line)
            if words and words[0].lower().startswith(".ends"):
                name = None
    return bodies


def statements(lines):
    """Lines with continuation lines joined."""
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def cell_closure(text, cells):
    """The part of a netlist that the named cells need: every definition of each of them and of the subcircuits that
    they instantiate, in the netlist's own order, and every line outside a subcircuit. A name that the netlist does
    not define (a kit device or standard cell from another file) is left to the deck's other includes, but at least
    one of cells must be defined."""
    blocks, outside, current = [], [], None
    for line in text.splitlines():
        words = line.split()
        if current is None and words and words[0].lower() == ".subckt":
            current = (words[1], [line])
        elif current is not None:
            current[1].append(line)
            if words and words[0].lower().startswith(".ends"):
                blocks.append(current)
                current = None
        elif words and not line.lstrip().startswith("*"):
            outside.append(line)
    if current is not None:
        raise NetlistError(f"subcircuit {current[0]} has no .ends")
    defined = {}
    for name, lines in blocks:
        defined.setdefault(name, []).append(lines)
    if not any(cell in defined for cell in cells):
        raise NetlistError(f"the netlist defines none of {', '.join(cells)}")

    # walk the instances down from the named cells
    wanted, waiting = set(), list(cells)
    while waiting:
        name = waiting.pop()
        if name in wanted or name not in defined:
            continue
        wanted.add(name)
        for lines in defined[name]:
            for line in statements(lines[1:]):
                words = line.split()
                if words and words[0][0].lower() == "x":
                    waiting.append(next(word for word in reversed(words) if "=" not in word))
    kept = [line for name, lines in blocks if name in wanted for line in lines]
    return "\n".join(outside + kept)


def count_devices(bodies, cells):
    """Kit devices in each of cells, with its own and the kit's subcircuits expanded."""

    def children(cell):
        names = []
        for line in bodies[cell][1:]:
            words = line.split()
            if words and words[0][0].lower() == "x":
                names.append(next(word for word in reversed(words) if "=" not in word))
        return names

    def expand(cell, depth=0):
        if depth > 10:
            raise NetlistError(f"subcircuit {cell} nests too deep")
        return sum(expand(child, depth + 1) if child in bodies else 1 for child in children(cell))

    counts = {}
    for cell in cells:
        if cell not in bodies:
            raise NetlistError(f"the netlist has no subcircuit {cell}")
        counts[cell] = expand(cell)
        if counts[cell] == 0:
            raise NetlistError(f"subcircuit {cell} holds no device")
    return counts


def kit_cell_text(extra, have):
    """Subcircuits of the kit standard cells that the upper levels and extra use, less those in have."""
    wanted = set(extra)
    for level in LEVELS:
        wanted |= set(re.findall(r"\b(sky130_fd_sc_hd__\w+)", level.read_text()))
    wanted -= set(have)
    try:
        library = subcircuits(KIT_CELLS.read_text())
    except OSError as error:
        raise NetlistError(f"cannot read the kit's standard cells: {error}") from None
    missing = wanted - set(library)
    if missing:
        raise NetlistError(f"the kit lacks {', '.join(sorted(missing))}")
    return "\n".join("\n".join(library[name]) for name in sorted(wanted))


def ring_start(ring, volts):
    """Initial conditions for a ring instance: nodes 0 to 7 high, 8 to 15 low."""
    return " ".join(f"v({ring}.ring{k})={volts if k < 8 else 0}" for k in range(16))
