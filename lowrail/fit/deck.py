"""Fit deck pieces and runs"""

import copy
import threading
from pathlib import Path

from lowrail import ngspice
from lowrail.netlist import LEVELS, PHASE_LOADS, PHASES, NetlistError, cell_closure, kit_cell_text, subcircuits
from lowrail.waveform import read_table

KIT_CELLS = ["sky130_fd_sc_hd__clkbuf_2", "sky130_fd_sc_hd__inv_2"]
REF_PERIOD = 20e-9
TAP_PERIOD = 2.5e-9
EDGE = 150e-12
SOURCE_OHMS = 50
OPTIONS = "method=trap reltol=2e-3"

# oscillator runs
EXPECTED_PERIOD = 2.5e-9
SKIP = 6e-9
READ_PERIODS = 6
MIN_EDGES = 8
LOWEST = "lowest_running_vreg"

# The model bench's oscillator decks load the tap with the Liberty pin capacitance of the divider (four flop clocks)
# and of the clock switch (four flop clocks and one nand2 input) in place of the two blocks, which take about a third of
# those decks' devices. The loop bench keeps the blocks, because its comparison runs them on transistors.
TAP_CAPACITORS = """cdivider_clock tap 0 7.2f
cswitch_pll tap 0 9.5f"""


class FitError(RuntimeError):
    """A run that failed, or a figure that is missing, garbled or out of range."""


def say(text):
    print(text, flush=True)


# netlists

def write_kit_cells(folder, name, cells, netlist_text, decks):
    """Write the kit standard cells that the levels and the named decks use and the netlist lacks."""
    try:
        text = kit_cell_text(cells, subcircuits(netlist_text))
    except NetlistError as error:
        raise FitError(str(error)) from None
    path = Path(folder) / name
    path.write_text(f"* kit cells used by the {decks} decks\n" + text + "\n")
    return path


def includes(header, kit, netlist):
    """The include lines of a deck: corner header, kit cells, netlist and the upper levels."""
    return "\n".join(f".include {Path(path).resolve()}" for path in [header, kit, netlist, *LEVELS])


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def clock(name, node, vdd, delay, period_s, start_high=False):
    """A clock source with real edges behind a source resistance."""
    low, high = (vdd, 0) if start_high else (0, vdd)
    return (f"v{name} {name}_source 0 pulse({low} {high} {delay:.6g} {EDGE:.6g} {EDGE:.6g} "
            f"{period_s / 2 - EDGE:.6g} {period_s:.6g})\nr{name} {name}_source {node} {SOURCE_OHMS}")


def forced(source):
    return f"""
* control voltage from the bench through 100 Ohm
vforce vforce 0 {source}
rforce vforce vctrl 100
"""


def vco_body(runner, band, drive):
    """Regulator, ring, buffers and tap from a vctrl drive, the tap loaded by the divider and switch as built, or by
    their pin capacitance where the runner says so."""
    vdd = runner.vdd
    if runner.tap_blocks:
        tap = """xdivider tap rst_n fb_retimed fb clk_div2 vdd 0 divider
cwire_fb_retimed fb_retimed 0 6f
xswitch tap zero zero zero rst_n clk_out vdd 0 clock_switch
cclk_out clk_out 0 20f"""
        load = "the divider and switch"
    else:
        tap = TAP_CAPACITORS
        load = "the pin capacitance of the divider and switch"
    return f"""{drive}
* controls
vband1 band1 0 {vdd if band[0] == '1' else 0}
vband0 band0 0 {vdd if band[1] == '1' else 0}
vrst_n rst_n 0 {vdd}
vzero zero 0 0

* oscillator, every phase loaded by 20 fF, tap loaded by {load}
xvco vctrl band1 band0 reg_en {PHASES} tap vdd 0 vco_core
{PHASE_LOADS}
{tap}
"""


# runs

class Runner:
    def __init__(self, folder, header, netlist, vdd, tap_blocks=True):
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.vdd = vdd
        self.tap_blocks = tap_blocks
        self.header = Path(header).resolve()
        self.netlist_text = Path(netlist).read_text()
        self.kit = write_kit_cells(self.folder, "fit_kit_cells.spice", KIT_CELLS, self.netlist_text, "fit")
        self.preamble = includes(header, self.kit, netlist)
        self.counts = {"runs": 0, "cpu_seconds": 0.0}
        self.lock = threading.Lock()

    @property
    def runs(self):
        return self.counts["runs"]

    @property
    def cpu_seconds(self):
        return self.counts["cpu_seconds"]

    def for_cells(self, name, cells):
        """A runner whose decks include only the named cells and what they instantiate, from the netlist and the
        upper levels, written for fit name. Its deck_inputs are then all that its decks read, beside the kit's model
        files; a deck that uses another cell fails in ngspice."""
        levels = "\n".join(path.read_text() for path in LEVELS)
        try:
            text = cell_closure(self.netlist_text + "\n" + levels, cells)
        except NetlistError as error:
            raise FitError(str(error)) from None
        path = self.folder / f"fit_cells_{name}.spice"
        path.write_text(f"* cells of the {name} fit\n" + text + "\n")
        runner = copy.copy(self)
        runner.deck_inputs = [self.header, self.kit, path]
        runner.preamble = "\n".join(f".include {item}" for item in runner.deck_inputs)
        return runner

    def run(self, name, body, control):
        """Run one deck in the folder and return its log text; fits running side by side share the counts."""
        deck = self.folder / f"fit_{name}.sp"
        log = self.folder / f"fit_{name}.log"
        deck.write_text(f"""* lowrail-clock fit, {name}
{self.preamble}

vsupply vdd 0 {self.vdd}
{body}
.options {OPTIONS}

.control
set num_threads=1
{control}
quit 0
.endc
.end
""")
        say(f"  running fit deck {name}")
        code, cpu, text = ngspice.run(deck, log, self.folder)
        with self.lock:
            self.counts["runs"] += 1
            self.counts["cpu_seconds"] += cpu
        say(f"  fit deck {name} took {cpu / 60:.2f} CPU minutes")
        if problem := ngspice.failure(code, text):
            raise FitError(f"ngspice failed in {name}: {problem}")
        return text

    def table(self, name, body, stop, step, saved):
        """Run one transient deck and read back the saved vectors."""
        path = self.folder / f"fit_{name}.txt"
        path.unlink(missing_ok=True)
        control = f"""tran 5p {stop:.6g} 0 {step:.6g}
set wr_singlescale
set wr_vecnames
wrdata {path} {" ".join(saved)}"""
        self.run(name, f"{body}\n.save {' '.join(saved)}", control)
        return read_table(path, saved)
