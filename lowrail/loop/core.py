"""Transistor core decks"""

import copy
import math
import os
import re
from pathlib import Path

from lowrail import ngspice
from lowrail.loop.common import (DETECTOR_FB, DETECTOR_REF, FILTER_NODE, REF_EDGE, REF_PERIOD, SANE_OFFSET, SETTLING,
                                 TRIM, BenchError, FalseStart, say)
from lowrail.netlist import (CELLS, LEVELS, PHASE_LOADS, NetlistError, count_devices, kit_cell_text, statements,
                             subcircuits)
from lowrail.waveform import read_table


def preset(vctrl):
    """Preset node voltages of the core: filter and vreg at vctrl, the ring started."""
    nodes = {"xcore.vctrl": vctrl, "xcore.xfilter.vc1": vctrl, "xcore.xvco.vreg": vctrl}
    nodes.update({f"xcore.xvco.ring{k}": vctrl if k < 8 else 0.0 for k in range(16)})
    return nodes


def kit_cells(folder, netlist_cells):
    """Write the kit standard cells that the upper levels use and the netlist lacks."""
    try:
        text = kit_cell_text(["sky130_fd_sc_hd__clkbuf_2"], netlist_cells)
    except NetlistError as error:
        raise BenchError(str(error)) from None
    path = Path(folder) / "kit_cells.spice"
    path.write_text("* kit cells used by the upper levels\n" + without_hash(text) + "\n")
    return path


def without_hash(text):
    """A netlist with '#' in net names replaced.

    The kit's standard cells name inner nets like a_27_47#, and wrnodev leaves out every node with '#' in its name,
    so a continued run would start the flops' inner nodes from a fresh operating point and could flip them.
    """
    return text.replace("#", "_h")


def read_state(path):
    """{node: volts} from a wrnodev file of .ic lines."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read the state {path}: {error.strerror}") from None
    state = {}
    for number, line in enumerate(lines, start=1):
        if not line.strip() or line.startswith("*"):
            continue
        match = re.fullmatch(r"\.ic v\(([^()\s]+)\)\s*=\s*(\S+)", line.strip())
        if not match:
            raise BenchError(f"{path} line {number} is not an .ic line")
        try:
            volts = float(match.group(2))
        except ValueError:
            raise BenchError(f"{path} line {number}: not a number") from None
        if not math.isfinite(volts):
            raise BenchError(f"{path} line {number}: the voltage is not finite")
        state[match.group(1).lower()] = volts
    if not state:
        raise BenchError(f"{path} holds no node voltage")
    return state


def check_start(log_text, name):
    """Refuse a run whose operating point came from true gmin stepping."""
    if re.search(r"true gmin stepping", log_text, re.I):
        raise FalseStart(f"{name} started from true gmin stepping, which gave a false operating point on KLU "
                         "at ff_n40C_1v89; see its log")


def check_preset(state, vctrl, name):
    """Refuse an operating point whose control voltage or vreg left the preset.

    At ff_n40C_1v89 source stepping failed in a start run, which then went on from vctrl 0.18 V where 0.96 V was set.
    """
    for node in ("xcore.vctrl", "xcore.xvco.vreg"):
        if node not in state:
            raise BenchError(f"the operating point of {name} holds no {node}")
        if abs(state[node] - vctrl) > SANE_OFFSET:
            raise FalseStart(f"{name} put {node} at {state[node]:.3f} V where {vctrl:.3f} V was preset")


def ports(text, name):
    """Port names of a subcircuit."""
    for line in statements(text.splitlines()):
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == name:
            return [word for word in words[2:] if "=" not in word]
    raise BenchError(f"no subcircuit {name}")


def detector_nodes(core_text, pfd_text):
    """Saved vectors of the detector's ref and fb inputs inside the core instance xcore."""
    ref_net = DETECTOR_REF.split(".")[-1]
    if ref_net not in pfd_text.split():
        raise BenchError(f"the detector has no net {ref_net}")
    pins = ports(pfd_text, "pfd")
    for line in statements(core_text.splitlines()):
        words = line.split()
        if words and words[0].lower() == "xpfd" and words[-1] == "pfd":
            nodes = words[1:-1]
            break
    else:
        raise BenchError("pll_core has no detector instance xpfd")
    if len(nodes) != len(pins):
        raise BenchError(f"xpfd has {len(nodes)} nodes and the detector {len(pins)} ports")
    fb_net = nodes[pins.index("fb")]
    if fb_net != DETECTOR_FB:
        raise BenchError(f"the detector's fb input is net {fb_net}, not {DETECTOR_FB}")
    return f"v(xcore.{DETECTOR_REF})", f"v(xcore.{DETECTOR_FB})"


class Runner:
    def __init__(self, folder, header, netlist, kit, vdd, nodes, icp="01"):
        self.folder = Path(folder)
        self.vdd = vdd
        self.icp = icp
        self.trim = TRIM
        self.pfd_long = False
        self.names = []
        self.ref_node, self.fb_node = nodes
        self.saved = ["v(ref_source)", self.ref_node, self.fb_node, "v(ph0)", "i(vsupply)", "v(xcore.vctrl)",
                      "v(xcore.xvco.vreg)", "v(pump_en)", FILTER_NODE]
        self.deck_inputs = [header, kit, netlist, *LEVELS]
        self.preamble = "\n".join(f".include {path}" for path in self.deck_inputs)

        core_ports = ports(LEVELS[1].read_text(), "pll_core")
        self.core_nodes = " ".join("0" if port == "vss" else port for port in core_ports)

    def run(self, name, body, stop, saved, options=SETTLING):
        """Run one transient deck and read back the saved vectors and the final state."""
        self.names.append(name)
        deck = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        table = self.folder / f"{name}.txt"
        state = self.folder / f"{name}.state"
        state.unlink(missing_ok=True)
        deck.write_text(f"""* lowrail-clock loop bench, {name}
{self.preamble}

* supplies
vsupply vdd 0 {self.vdd}
vdriver vdriver 0 {self.vdd}
{body}
.save {" ".join(saved)}
.options {options.line}
.tran 5p {stop:.9g} 0 {options.max_step:g}

.control
set num_threads=1
run
wrnodev {state.name}
set wr_singlescale
set wr_vecnames
wrdata {table} {" ".join(saved)}
quit 0
.endc
.end
""")
        say(f"  running {name}, {stop * 1e9:.1f} ns, {options.name} options ({options})")
        code, cpu, text = ngspice.run(deck, log, self.folder)
        say(f"  {name} took {cpu / 60:.2f} CPU minutes")
        if problem := ngspice.failure(code, text):
            raise BenchError(f"ngspice failed in {name}: {problem}")
        check_start(text, name)
        result = read_table(table, saved)
        if result["time"][-1] < stop * (1 - 1e-6):
            raise BenchError(f"{name} stopped at {result['time'][-1] * 1e9:.3f} ns of {stop * 1e9:.3f} ns")
        return result, read_state(state)

    def branch(self):
        """A runner for runs beside this one's, with a preamble of its own; both list their runs in one place."""
        return copy.copy(self)

    def controls(self, band):
        high, low = f"{self.vdd}", "0"
        return "\n".join([f"vband1 band1 0 {high if band[0] == '1' else low}",
                          f"vband0 band0 0 {high if band[1] == '1' else low}",
                          f"vreg_en reg_en 0 {high}"])

    def core(self, name, band, stop, ref_delay, state, pump="off", reset="high", options=SETTLING, core="pll_core"):
        """The whole core from node voltages, either preset ones or the last point of an earlier run.

        pump is "off", "on" or the time at which pump_en rises; reset is "low", "high" or the time at which rst_n
        is released.
        """
        high, low = f"{self.vdd}", "0"
        level = {"1": high, "0": low}

        # start the reference's first edge so that it crosses half the supply at ref_delay, where the reference
        # path is measured from
        rise = ref_delay - REF_EDGE / 2
        if rise < 0:
            raise BenchError(f"run {name} places its first reference edge {ref_delay * 1e12:.0f} ps in, before its "
                             "own rise time")
        if pump == "off":
            pump_en, guard_clr = low, high
        elif pump == "on":
            pump_en, guard_clr = high, low
        else:
            pump_en = f"pwl(0 0 {pump:.9g} 0 {pump + 100e-12:.9g} {high})"
            guard_clr = f"pwl(0 {high} {pump - 1e-9:.9g} {high} {pump - 0.9e-9:.9g} 0)"
        if reset in ("low", "high"):
            rst_n = high if reset == "high" else low
        else:
            rst_n = f"pwl(0 0 {reset:.9g} 0 {reset + 100e-12:.9g} {high})"
        body = f"""
* reference from a 50 Ohm source with 150 ps edges, through a pad receiver
vref ref_source 0 pulse(0 {self.vdd} {rise:.9g} {REF_EDGE:g} {REF_EDGE:g} {REF_PERIOD / 2 - REF_EDGE:.9g} {REF_PERIOD:.9g})
rref ref_source ref_pad 50
xreceiver ref_pad 0 0 vdriver vdriver ref sky130_fd_sc_hd__clkbuf_2

* controls
{self.controls(band)}
vpreset preset 0 {low}
vpump_en pump_en 0 {pump_en}
vguard_en guard_en 0 {low}
vguard_clr guard_clr 0 {guard_clr}
vpfd_long pfd_long 0 {high if self.pfd_long else low}
vicp1 icp1 0 {level[self.icp[0]]}
vicp0 icp0 0 {level[self.icp[1]]}
vtrim2 trim2 0 {level[self.trim[0]]}
vtrim1 trim1 0 {level[self.trim[1]]}
vtrim0 trim0 0 {level[self.trim[2]]}
vselect select 0 {low}
vref_lost ref_lost 0 {low}
vrst_n rst_n 0 {rst_n}

* core, every phase loaded by 20 fF
xcore {self.core_nodes} {core}
{PHASE_LOADS}
"""
        # start every given node, except those that the bench's own sources drive
        driven = {"vdd", "vdriver"} | {line.split()[1].lower() for line in body.splitlines()
                                       if line[:1].lower() == "v" and len(line.split()) > 2}
        body += "\n* initial node voltages\n"
        body += "\n".join(f".ic v({node})={volts:.9g}" for node, volts in state.items() if node not in driven)
        body += "\n"
        saved = self.saved if core == "pll_core" else [name.replace(".xvco.", ".") for name in self.saved]
        return self.run(name, body, stop, saved, options)


def bench_inputs(bench):
    """Run folder, netlist, header, vdd and corner that signoff gives a command bench."""
    inputs = {"folder": Path(os.environ["SIGNOFF_DIR"]), "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
              "header": os.environ["SIGNOFF_HEADER"], "vdd": float(os.environ["SIGNOFF_VDD"]),
              "corner": os.environ.get("SIGNOFF_CORNER", "")}
    say(f"{bench} bench at {inputs['corner']}, vdd {inputs['vdd']} V")
    return inputs


def transistor_core(folder, netlist):
    """The netlist's text and cells, each shown to be transistors, the kit cells that the upper levels add, and the
    detector's input vectors."""
    text = Path(netlist).read_text()
    bodies = subcircuits(text)
    try:
        counts = count_devices(bodies, CELLS)
    except NetlistError as error:
        raise BenchError(str(error)) from None
    for cell, count in counts.items():
        say(f"  {cell}: {count} kit devices")
    kit = kit_cells(folder, bodies)
    nodes = detector_nodes(LEVELS[1].read_text(), "\n".join(bodies["pfd"]))
    say(f"  detector inputs {nodes[0]} and {nodes[1]}")
    return text, bodies, kit, nodes
