import re
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
GUIDE = ROOT / "doc" / "layout.md"
CELL = ROOT / "spice" / "ring_cell.spice"
SCRIPT = ROOT / "layout" / "ring.tcl"


def size_table(text):
    """Rows of the guide's device table as (names, width, length, fingers)."""
    lines = text.splitlines()
    start = next(n for n, line in enumerate(lines) if line.startswith("| Device | Schematic size"))
    rows = []
    for line in lines[start + 2:]:
        if not line.startswith("|"):
            break
        device, size, fingers = [cell.strip() for cell in line.strip("|").split("|")]
        names = re.findall(r"\bx\w+", device)
        width, length = size.split("/")
        rows.append((names, float(width), float(length), int(fingers)))
    if not rows:
        raise ValueError("the device table is empty")
    return rows


def cell_sizes(text):
    sizes = {}
    for line in text.splitlines():
        match = re.match(r"^(x\S+)\s.*\s(sky130_fd_pr__\S+)\s+(.*)$", line)
        if match:
            params = dict(re.findall(r"(\w+)=([0-9.]+)", match.group(3)))
            sizes[match.group(1)] = (float(params["w"]), float(params["l"]))
    return sizes


def script_fingers(text):
    block = re.search(r"set fingers \{(.*?)\}", text, re.S).group(1).split()
    return {name: int(count) for name, count in zip(block[::2], block[1::2])}


def test_guide_table_matches_the_cell():
    sizes = cell_sizes(CELL.read_text())
    fingers = script_fingers(SCRIPT.read_text())
    listed = set()
    for names, width, length, count in size_table(GUIDE.read_text()):
        assert names, "a row names no device"
        for name in names:
            assert sizes[name] == pytest.approx((width, length)), name
            assert fingers.get(name, 1) == count, name
            listed.add(name)
    assert listed == set(sizes), "the table and the cell list different devices"


def test_a_stale_table_is_caught():
    stale = GUIDE.read_text().replace("| 18/0.2 |", "| 18/0.30 |")
    sizes = cell_sizes(CELL.read_text())
    rows = size_table(stale)
    assert any(sizes[name] != pytest.approx((width, length)) for names, width, length, _ in rows for name in names)
