"""Closed-loop bench"""

import copy
import math
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from time import monotonic

import numpy as np

from lowrail import ngspice
from lowrail.measure import (admittance, cycle_to_cycle, lock_figures, loop_phase_errors, settling, spur_dbc,
                             step_error, supply_power, time_mean)
from lowrail.netlist import (CELLS, LEVELS, PHASE_LOADS, PHASES, ROOT, NetlistError, count_devices, kit_cell_text,
                             ring_start, subcircuits)
from lowrail.waveform import WaveformError, crossings, period, read_table, window

TARGET_HZ = 400e6
REF_HZ = 50e6
REF_PERIOD = 1 / REF_HZ
START_ERROR = 0.5e-9
ICP = "01"
TRIM = "100"
BANDS = ["00", "01", "11"]
TUNING_POINTS = [0.90, 1.05, 1.20]
SEGMENT = 150e-9
TUNING_TOLERANCE = 5e-4
SANE_ERROR = 0.05
SANE_OFFSET = 0.03

# timeline, absolute from the start run
START_RUN = 0.1e-9
FIRST_REF = 5e-9
RESET_RELEASE = 2e-9
FREE_RUN = 200e-9
FLOOR_SKIP_CYCLES = 1
FLOOR_CYCLES = 8
FB_LEAD = 8e-9
PUMP_LEAD = 5e-9
SETTLING_CYCLES = 44
MEASURED_CYCLES = 16
EXTENSION_CYCLES = 8
MAX_EXTENSIONS = 6

# two-run form
BEHAVIOURAL_FREE_CYCLES = 16
TEN_CYCLES = 10
TEN_OFFSET = START_ERROR
DIRECTIONS = {"late": 1, "early": -1}
MODEL_STEP_CYCLES = 80
MODEL_LOCK_TRIALS = 4
MODEL_LOCK_DRIFT = 0.5e-12

# ring load of the settling run's regulator, read on tones as the regulator bench reads it
LOAD_TONES = [10e6, 30e6, 70e6]
LOAD_AMPLITUDE = 10e-3
LOAD_SKIP = 10e-9
LOAD_RUN = 110e-9

# settling and numerical limits
PLACEMENT_LIMIT = 1e-9
SETTLE_GROUP = 8
SETTLE_LIMIT = 2e-12
NUMERICAL_LIMIT = 1e-12


class Options:
    """Simulator options of one kind of run."""

    def __init__(self, name, reltol, max_step, bypass=1, solver="klu", method="trap", extra=""):
        self.name, self.reltol, self.max_step = name, reltol, max_step
        self.bypass, self.solver, self.method, self.extra = bypass, solver, method, extra
        self.line = " ".join(f"method={method} bypass={bypass} reltol={reltol:g} {solver} {extra}".split())

    def tightened(self):
        """The same options with half the step limit and bypass off, for a bound on their numerical error."""
        return Options(f"{self.name}, tightened", self.reltol, self.max_step / 2, bypass=0, solver=self.solver,
                       method=self.method, extra=self.extra)

    def __str__(self):
        return f"{self.line}, step limit {self.max_step * 1e12:g} ps"


# Every cycle with the pump on and the floor run take a 10 ps step limit. A noiseless free ring showed 2.6 to 3.1 ps
# rms of cycle-to-cycle error at 50 ps, and with the differential phase buffers 1.85 ps at 20 ps (0.22 ps at 10 ps,
# ss_125C_1v71). Only the free run, which the floor run continues, keeps 50 ps.
SETTLING = Options("settling", 2e-3, 50e-12)
MEASURED = Options("measured", 2e-3, 10e-12)

# start runs, tried in turn until one needs no true gmin stepping
# Source stepping comes first, because gmin stepping ended in true gmin stepping at ff_n40C_1v89 on either solver.
STARTS = [Options("start", 1e-3, 50e-12, bypass=0, solver="", extra="gminsteps=0"),
          Options("start", 1e-3, 50e-12, bypass=0, solver=""),
          Options("start", 1e-3, 50e-12, bypass=0),
          Options("start", 2e-3, 50e-12, bypass=0, solver=""),
          Options("start", 1e-3, 50e-12, bypass=0, extra="gminsteps=0")]

# The behavioural runs keep bypass off, because with it on vctrl wandered by about 0.1 mV a cycle and moved the
# oscillator's edges by 5 ps. Their step limit sits off the 20 ps grid, because at exactly 20 ps a reference edge
# breakpoint stopped a run on a time step too small.
BEHAVIOURAL = Options("behavioural", 2e-3, 19.7e-12, bypass=0, solver="")
LOAD = Options("load", 2e-3, 20e-12, bypass=0)

# Corners where the closed loop on transistors needs more than its 30 CPU minutes, so the specification's two-run
# form stands in. The closed form still runs there with LOOP_FORM=closed (make lock).
TWO_RUN = {
    "tt_025C_1v80": "the closed form at the measured options took 44.0 CPU minutes in one recorded run, and another "
                    "had not settled after 108 reference cycles",
    "ss_125C_1v71": "the closed form at the measured options took 31.7 CPU minutes and settled after 92 reference "
                    "cycles, with comparison fits lighter than the bench's own",
    "ff_n40C_1v89": "the closed form at the measured options took 30.5 CPU minutes and settled after 60 reference "
                    "cycles, with comparison fits lighter than the bench's own",
}

# The comparison's fits: those whose figures the step run uses, with the tuning of the loop's own band. The step
# starts with the ring running and the regulator on, so the other bands' tables, ring_start, ring_min_vreg and
# reg_rise do not act in it; they are taken from the committed typical fit to complete the file.
STEP_FITS = ["detector", "pump", "filter", "regulator"]
# two fit decks at a time, longest first, so that the fits end before the ten cycles do
COMPARISON_WORKERS = 2
TYPICAL_FIT = ROOT / "model" / "fit_typical.txt"

# detector inputs, where the phase error is judged
DETECTOR_REF = "xpfd.ref_retimed"
DETECTOR_FB = "fb_retimed"
FILTER_NODE = "v(xcore.xfilter.vc1)"


class BenchError(RuntimeError):
    """A run that failed or a figure that could not be measured."""


class FalseStart(BenchError):
    """A run whose operating point came from true gmin stepping or left its preset."""


def preset(vctrl):
    """Preset node voltages of the core: filter and vreg at vctrl, the ring started."""
    nodes = {"xcore.vctrl": vctrl, "xcore.xfilter.vc1": vctrl, "xcore.xvco.vreg": vctrl}
    nodes.update({f"xcore.xvco.ring{k}": vctrl if k < 8 else 0.0 for k in range(16)})
    return nodes


def cpu_minutes():
    """CPU time of the bench's finished simulations."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def say(text):
    sys.stdout.write(text + "\n")
    sys.stdout.flush()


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


def statement(text):
    """Lines of a netlist with continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def ports(text, name):
    """Port names of a subcircuit."""
    for line in statement(text):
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
    for line in statement(core_text):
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
    def __init__(self, folder, header, netlist, kit, vdd, nodes):
        self.folder = Path(folder)
        self.vdd = vdd
        self.names = []
        self.ref_node, self.fb_node = nodes
        self.saved = ["v(ref_source)", self.ref_node, self.fb_node, "v(ph0)", "i(vsupply)", "v(xcore.vctrl)",
                      "v(xcore.xvco.vreg)", "v(pump_en)", FILTER_NODE]
        self.preamble = "\n".join(f".include {path}" for path in [header, kit, netlist, *LEVELS])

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

    def tuning(self, band, points):
        """Oscillator, buffers and tap with vctrl stepped through the points, one segment each."""
        steps = []
        for index, volts in enumerate(points):
            begin = index * SEGMENT
            steps += [f"{begin + 1e-10:.6g} {volts}", f"{begin + SEGMENT:.6g} {volts}"]
        body = f"""
* control voltage from the bench, stepped
vforce vforce 0 pwl(0 {points[0]} {" ".join(steps)})
rforce vforce vctrl 100
{self.controls(band)}

* oscillator, every phase loaded by 20 fF, tap loaded by an estimate of the divider and switch inputs
xvco vctrl band1 band0 reg_en {PHASES} tap vdd 0 vco_core
{PHASE_LOADS}
ctap_load tap 0 10f

.ic v(xvco.vreg)={points[0]} {ring_start("xvco", points[0])}
"""
        table, _ = self.run(f"tune_{band}", body, SEGMENT * len(points), ["v(ph0)", "v(vctrl)", "v(xvco.vreg)"])
        edges = crossings(table["time"], table["v(ph0)"], self.vdd / 2)
        frequencies, vregs = [], []
        for index, volts in enumerate(points):
            start, stop = (index + 1) * SEGMENT - 50e-9, (index + 1) * SEGMENT
            frequencies.append(1 / period(window(edges, start, stop)))
            vregs.append(time_mean(table["time"], table["v(xvco.vreg)"], start, stop))
            say(f"  band {band} vctrl {volts:.3f} V: {frequencies[-1] / 1e6:.2f} MHz, vreg {vregs[-1]:.4f} V")
        return np.array(frequencies), np.array(vregs)

    def core(self, name, band, stop, ref_delay, state, pump="off", reset="high", options=SETTLING, core="pll_core"):
        """The whole core from node voltages, either preset ones or the last point of an earlier run.

        pump is "off", "on" or the time at which pump_en rises; reset is "low", "high" or the time at which rst_n
        is released.
        """
        high, low = f"{self.vdd}", "0"
        level = {"1": high, "0": low}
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
vref ref_source 0 pulse(0 {self.vdd} {ref_delay:.9g} 150p 150p {REF_PERIOD / 2 - 150e-12:.9g} {REF_PERIOD:.9g})
rref ref_source ref_pad 50
xreceiver ref_pad 0 0 vdriver vdriver ref sky130_fd_sc_hd__clkbuf_2

* controls
{self.controls(band)}
vpreset preset 0 {low}
vpump_en pump_en 0 {pump_en}
vguard_en guard_en 0 {low}
vguard_clr guard_clr 0 {guard_clr}
vpfd_long pfd_long 0 {low}
vicp1 icp1 0 {level[ICP[0]]}
vicp0 icp0 0 {level[ICP[1]]}
vtrim2 trim2 0 {level[TRIM[0]]}
vtrim1 trim1 0 {level[TRIM[1]]}
vtrim0 trim0 0 {level[TRIM[2]]}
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


def tune(runner):
    """Find the band and the control voltage for 400 MHz, with the tuning and the mean vreg at each point."""
    band, seen = "01", set()
    while band not in seen:
        seen.add(band)
        frequencies, vregs = runner.tuning(band, TUNING_POINTS)
        if np.any(np.diff(frequencies) <= 0):
            raise BenchError(f"band {band} does not tune upwards with vctrl")
        if TARGET_HZ < frequencies[0]:
            step = -1
        elif TARGET_HZ > frequencies[-1]:
            step = 1
        else:
            vctrl = float(np.interp(TARGET_HZ, frequencies, TUNING_POINTS))
            index = min(np.searchsorted(frequencies, TARGET_HZ), len(TUNING_POINTS) - 1)
            slope = (frequencies[index] - frequencies[index - 1]) / (TUNING_POINTS[index] - TUNING_POINTS[index - 1])
            return band, vctrl, slope, frequencies, vregs
        position = BANDS.index(band) + step
        if not 0 <= position < len(BANDS):
            break
        band = BANDS[position]
    raise BenchError("400 MHz lies outside every band over the tuning points")


def shifted(table, offset):
    """A table with its time moved to the bench's absolute time."""
    moved = dict(table)
    moved["time"] = table["time"] + offset
    return moved


def joined(tables):
    """Tables of runs that continue one another, as one; each run's first point repeats the last one's end."""
    names = list(tables[0])
    return {name: np.concatenate([tables[0][name]] + [table[name][1:] for table in tables[1:]]) for name in names}


def start_point(runner, band, vctrl):
    """Operating point of the whole core with bypass off.

    KLU with bypass on settled on a false operating point at ff_n40C_1v89, so the later runs start from this one.
    Each start run that needs true gmin stepping or leaves the preset is refused, and the next set of options is
    tried.
    """
    for attempt, options in enumerate(STARTS, start=1):
        try:
            _, state = runner.core(f"start_{attempt}", band, START_RUN, FIRST_REF, preset(vctrl), reset="low",
                                   options=options)
            check_preset(state, vctrl, f"start_{attempt}")
        except FalseStart as error:
            say(f"  {error}")
            continue
        say(f"  operating point from run start_{attempt}: {len(state)} nodes")
        return state
    raise BenchError(f"every one of the {len(STARTS)} start runs needed true gmin stepping or left the preset")


def ring_frequency(table, level, start, stop):
    """Frequency of ph0 and its rising edges between start and stop."""
    edges = window(crossings(table["time"], table["v(ph0)"], level), start, stop)
    return 1 / period(edges), edges


def reference_path(runner, table, name):
    """Delay from the reference source to the detector's ref input: from the first detector edge after a source
    edge to the source edge before it, so that a flop that starts high is not read as a long path."""
    level = runner.vdd / 2
    source_edges = crossings(table["time"], table["v(ref_source)"], level)
    ref_edges = crossings(table["time"], table[runner.ref_node], level)
    if len(source_edges) > 0:
        ref_edges = ref_edges[ref_edges > source_edges[0]]
    if len(source_edges) == 0 or len(ref_edges) == 0:
        raise BenchError(f"the reference did not reach the detector in run {name}")
    ref_path = ref_edges[0] - source_edges[source_edges < ref_edges[0]][-1]
    if not 0 < ref_path < 5e-9:
        raise BenchError(f"a reference path delay of {ref_path * 1e9:.2f} ns is implausible")
    return ref_path


def free_run(runner, band, vctrl, state):
    """Whole core with the pump off, then a floor run that continues it at the measured options."""
    level = runner.vdd / 2
    table, state = runner.core("free", band, FREE_RUN - START_RUN, FIRST_REF - START_RUN, state,
                               reset=RESET_RELEASE - START_RUN)
    table = shifted(table, START_RUN)

    # check the core against the tuning
    settled, _ = ring_frequency(table, level, FREE_RUN - 50e-9, FREE_RUN)
    vreg = table["v(xcore.xvco.vreg)"][-1]
    say(f"  whole core at vctrl {vctrl:.4f} V: {settled / 1e6:.3f} MHz, vreg {vreg:.4f} V")
    if abs(settled / TARGET_HZ - 1) > SANE_ERROR or abs(vreg - vctrl) > SANE_OFFSET:
        raise BenchError(f"the whole core disagrees with the tuning run ({settled / 1e6:.1f} MHz, vreg {vreg:.3f} V "
                         f"at vctrl {vctrl:.3f} V); see the operating point in start.log")

    ref_path = reference_path(runner, table, "free")

    # numerical floor of the free ring, with the options of the measured cycles
    floor_options = MEASURED
    cycles = FLOOR_SKIP_CYCLES + FLOOR_CYCLES
    table, state = runner.core("floor", band, cycles * REF_PERIOD, (FIRST_REF - FREE_RUN) % REF_PERIOD, state,
                               options=floor_options)
    table = shifted(table, FREE_RUN)
    stop = FREE_RUN + cycles * REF_PERIOD
    measured, edges = ring_frequency(table, level, stop - FLOOR_CYCLES * REF_PERIOD, stop)
    jitter = cycle_to_cycle(edges)
    floor = spur_dbc(edges, REF_HZ)
    say(f"  free ring over {len(edges)} edges with the {floor_options.name} options: {measured / 1e6:.3f} MHz, "
        f"cycle-to-cycle error {jitter * 1e12:.3f} ps rms, spur reader floor {floor:.1f} dBc")
    fb_edges = window(crossings(table["time"], table[runner.fb_node], level), stop - FLOOR_CYCLES * REF_PERIOD, stop)
    return {"state": state, "stop": stop, "settled": settled, "measured": measured, "ref_path": ref_path,
            "fb_edges": fb_edges, "jitter": jitter, "floor": floor, "options": floor_options}


def check_placement(error, placed):
    """Refuse a run whose first phase error is far from where the reference was placed.

    A continued run that lost a flop's state shows up here as fb moved by ring cycles.
    """
    if abs(error - placed) > PLACEMENT_LIMIT:
        raise BenchError(f"the first phase error is {error * 1e12:.0f} ps where {placed * 1e12:.0f} ps was placed; "
                         "the run did not carry on from the state it was given")


def check_numerical(jitter, options):
    """Refuse measured cycles whose options leave 1 ps or more of cycle-to-cycle error on a noiseless ring."""
    if jitter >= NUMERICAL_LIMIT:
        raise BenchError(f"the noiseless free ring shows {jitter * 1e12:.2f} ps rms of cycle-to-cycle error, "
                         f"not below {NUMERICAL_LIMIT * 1e12:.0f} ps; tighten the {options.name} options")


def move_control(state, volts):
    """Move vctrl, the C1 node and vreg of a state together."""
    for node in ("xcore.vctrl", "xcore.xfilter.vc1", "xcore.xvco.vreg"):
        state[node] += volts


def place(begin, free, frequency, error):
    """The first fb edge at least FB_LEAD after begin, with the reference edge and pump start that go with it.

    The fb edges of the floor run are carried on at the frequency that the ring will run at after begin.
    """
    measured_period = period(free["fb_edges"])
    new_period = measured_period * free["measured"] / frequency
    elapsed = (begin - free["fb_edges"][-1]) / measured_period
    first_fb = begin + (1 - elapsed) * new_period
    first_fb += math.ceil((begin + FB_LEAD - first_fb) / new_period) * new_period
    first_ref = first_fb - error - free["ref_path"]
    say(f"  reference path {free['ref_path'] * 1e12:.0f} ps, first fb edge {first_fb * 1e9:.3f} ns, "
        f"reference placed {error * 1e12:.0f} ps ahead of it")
    return first_ref, first_fb - PUMP_LEAD


def settle(runner, band, begin, first_ref, pump_on, state, options, core="pll_core", prefix=""):
    """Close the loop from a state and go on until the settling test holds, every run at the same options."""
    level = runner.vdd / 2
    start_vctrl = state["xcore.vctrl"]

    # settle, ending each run a quarter period before a reference edge, where the reference is low
    stop = first_ref + SETTLING_CYCLES * REF_PERIOD - REF_PERIOD / 4
    names = [f"{prefix}closed"]
    table, state = runner.core(names[-1], band, stop - begin, first_ref - begin, state, pump=pump_on - begin,
                               options=options, core=core)
    tables = [shifted(table, begin)]

    # carry on by one extension's cycles, keeping where each run starts for the numerical bound
    starts = []

    def carry_on(name):
        nonlocal stop, state
        names.append(name)
        starts.append((stop, dict(state)))
        table, state = runner.core(name, band, EXTENSION_CYCLES * REF_PERIOD, REF_PERIOD / 4, state, pump="on",
                                   options=options, core=core)
        tables.append(shifted(table, stop))
        stop += EXTENSION_CYCLES * REF_PERIOD

    # run the measured cycles in parts as long as an extension, so that the last 16 cycles always start a run
    for part in range(1, MEASURED_CYCLES // EXTENSION_CYCLES + 1):
        carry_on(f"{prefix}measured_{part}")

    # go on until the settling test holds
    for extension in range(MAX_EXTENSIONS + 1):
        combined = joined(tables)
        edges, errors = loop_phase_errors(combined, runner.ref_node, runner.fb_node, level, REF_PERIOD,
                                          first_ref - REF_PERIOD / 4, stop)
        test = settling(errors, SETTLE_GROUP, SETTLE_LIMIT)
        count = len(errors)
        say(f"  settling test after {count} reference cycles: mean of cycles {count - 15} to {count - 8} "
            f"{test['earlier'] * 1e12:.2f} ps, of cycles {count - 7} to {count} {test['later'] * 1e12:.2f} ps, "
            f"change {test['change'] * 1e12:+.2f} ps against {SETTLE_LIMIT * 1e12:.0f} ps: "
            f"{'holds' if test['settled'] else 'fails'}")
        if test["settled"]:
            break
        if extension == MAX_EXTENSIONS:
            raise BenchError(f"the loop had not settled after {MAX_EXTENSIONS} extensions of {EXTENSION_CYCLES} "
                             "reference cycles")
        carry_on(f"{prefix}extension_{extension + 1}")
    say(f"  phase error at the first reference edge with the pump on: {errors[0] * 1e12:.0f} ps")
    check_placement(errors[0], START_ERROR)
    say(f"  every run from the pump's start at the {options.name} options ({options}), so no change of options "
        "falls inside the cycles that the lock figures read")
    return {"table": combined, "edges": edges, "errors": errors, "stop": stop, "begin": begin,
            "vctrl": float(combined["v(xcore.vctrl)"][-1]), "start_vctrl": start_vctrl, "extensions": extension,
            "change": test["change"], "runs": names, "starts": starts, "options": options, "core": core,
            "prefix": prefix}


def run_start(starts, time):
    """The latest of the runs' (start, state) pairs that starts no later than time."""
    earlier = [pair for pair in starts if pair[0] <= time * (1 + 1e-12)]
    if not earlier:
        raise BenchError(f"no run starts by {time * 1e9:.3f} ns")
    return max(earlier, key=lambda pair: pair[0])


def bound_figures(original, tightened):
    """Change of the static phase error and the wander from one run of phase errors to another of the same cycles."""
    if len(original) != len(tightened):
        raise WaveformError(f"{len(original)} phase errors against {len(tightened)} in the tightened run")
    first, second = lock_figures(original), lock_figures(tightened)
    difference = np.asarray(tightened, dtype=float) - np.asarray(original, dtype=float)
    return {"static": second["mean"] - first["mean"], "wander": second["wander"] - first["wander"],
            "largest": float(np.max(np.abs(difference)))}


def numerical_bound(runner, band, closed):
    """Rerun the cycles that the lock figures read from the same state, with half the step limit and bypass off."""
    level = runner.vdd / 2
    stop = closed["stop"]
    begin, state = run_start(closed["starts"], stop - MEASURED_CYCLES * REF_PERIOD)
    options = closed["options"].tightened()
    table, _ = runner.core(f"{closed['prefix']}bound", band, stop - begin, REF_PERIOD / 4, state, pump="on",
                           options=options, core=closed["core"])
    table = shifted(table, begin)
    _, errors = loop_phase_errors(table, runner.ref_node, runner.fb_node, level, REF_PERIOD, begin, stop)
    original = closed["errors"][-MEASURED_CYCLES:]
    bound = bound_figures(original, errors[-MEASURED_CYCLES:])
    say(f"  last {MEASURED_CYCLES} cycles rerun from {begin * 1e9:.1f} ns at the {options.name} options ({options}): "
        f"static phase error {bound['static'] * 1e12:+.2f} ps, wander {bound['wander'] * 1e12:+.2f} ps, "
        f"largest change at one edge {bound['largest'] * 1e12:.2f} ps")
    return bound


def closed_loop(runner, band, slope, free):
    """Continue the floor run with the reference 0.5 ns ahead of fb and the pump on, at the measured options."""
    state = dict(free["state"])
    begin = free["stop"]

    # move vctrl by the tuning slope where the core misses 400 MHz
    # Every cycle from the pump's start runs at the measured options, so the move is read from the floor run, which
    # has them, and no change of options falls inside the cycles that the lock figures read.
    frequency = free["measured"]
    if abs(frequency / TARGET_HZ - 1) > TUNING_TOLERANCE:
        move_control(state, (TARGET_HZ - frequency) / slope)
        say(f"  moved vctrl by {(TARGET_HZ - frequency) / slope * 1e3:+.2f} mV for 400 MHz at the "
            f"{free['options'].name} options")
        frequency = TARGET_HZ
    first_ref, pump_on = place(begin, free, frequency, START_ERROR)
    return settle(runner, band, begin, first_ref, pump_on, state, free["options"])


def behavioural_core(core_text, fb_net, fit, vdd, load):
    """pll_core with the ring, buffers and divider replaced by ngspice behavioural sources, and the regulator kept.

    The regulator drives the ring load fitted at this corner, and the oscillator runs from its vreg at an eighth of the
    fitted tuning curve, so it stands for the ring and the divider. Its phase is a quadrature pair of nodes whose
    amplitude is held near 1, so a continued run carries it over. Outputs of the removed blocks are tied low through
    1 MOhm.
    """
    removed = {"xvco", "xdivider", "xswitch"}
    kept, used = [], set()
    for line in statement(core_text):
        words = line.split()
        if not words or words[0].startswith("*") or words[0].lower() in removed:
            continue
        if words[0].lower() == ".subckt":
            line = line.replace(" pll_core ", " pll_core_behavioural ", 1)
        elif words[0][0].lower() == "x":
            used.update(words[1:-1])
        kept.append(line)
    if kept[-1].split()[0].lower() != ".ends":
        raise BenchError("pll_core does not end with .ends")
    core_ports = ports(core_text, "pll_core")
    lines = [line for line in kept[:-1] if not (line[:1].lower() == "c" and line.split()[1] not in used | {fb_net})]

    # regulator and the ring's load on it
    offset = load["vreg"] - load["current"] / load["conductance"]
    lines += ["",
              "* regulator as built, loaded by the ring load fitted at this corner",
              "xregulator vctrl vreg reg_en vdd vss regulator",
              f"bring_load vreg vss i={load['conductance']:.9g}*(v(vreg)-{offset:.9g})",
              f"cring_load vreg vss {load['capacitance']:.9g}"]
    used |= {"vctrl", "reg_en", "vdd", "vss"}

    # oscillator divided by 8
    square, linear, constant = fit
    omega = f"({2 * math.pi / 8:.9g}*({constant:.9g}+{linear:.9g}*v(vreg)+{square:.9g}*v(vreg)*v(vreg)))"
    radius = "(1-v(osc_x)*v(osc_x)-v(osc_y)*v(osc_y))"
    lines += ["",
              "* behavioural oscillator and divider, fitted to the tuning runs against vreg",
              "cosc_x osc_x vss 1p",
              "cosc_y osc_y vss 1p",
              f"bosc_x vss osc_x i=1p*(-{omega}*v(osc_y)+1e8*v(osc_x)*{radius})",
              f"bosc_y vss osc_y i=1p*({omega}*v(osc_x)+1e8*v(osc_y)*{radius})",
              f"bdivided divided vss v={vdd / 2:g}*(1+tanh(v(osc_y)/0.01))",
              f"rdivided divided {fb_net} 50",
              "",
              "* outputs of the removed blocks"]
    lines += [f"rtie_{port} {port} vss 1meg" for port in core_ports if port not in used and port != fb_net]
    return "\n".join(lines + [".ends pll_core_behavioural", ""])


def ring_alone(vco_text, regulator_text):
    """vco_core without its regulator, as vco_ring, with the regulator's output net as its last port."""
    output_port = ports(regulator_text, "regulator").index("vreg")
    lines, supply = [], None
    for line in statement(vco_text):
        words = line.split()
        if words and words[0].lower() == "xregulator":
            supply = words[1 + output_port]
            continue
        if words and words[0].lower() == ".subckt" and words[1] == "vco_core":
            line = " ".join([".subckt vco_ring", *words[2:]])
        if words and words[0].lower() == ".ends":
            line = ".ends vco_ring"
        lines.append(line)
    if supply is None:
        raise BenchError("vco_core has no regulator instance xregulator")
    lines[[line.split()[:1] for line in lines].index([".subckt"])] += f" {supply}"
    return "\n".join(lines) + "\n"


def ring_load(runner, band, vreg):
    """Mean current, conductance and capacitance of the ring, buffers and tap on a supply at vreg, in the loop's band.

    The supply carries three small tones. 10 MHz sets the conductance and capacitance, and 30 and 70 MHz check them.
    """
    runner = runner.branch()
    path = runner.folder / "ring_alone.spice"
    path.write_text("* oscillator without its regulator\n"
                    + ring_alone(LEVELS[0].read_text(), runner.regulator_text))
    runner.preamble += f"\n.include {path}"
    amplitude = f"{LOAD_AMPLITUDE:g}"
    body = f"""
* ring supply at the loop's vreg, with three tones
vtone1 tone1 0 dc {vreg:.6g} sin({vreg:.6g} {amplitude} {LOAD_TONES[0]:g} 0)
vtone2 tone2 tone1 dc 0 sin(0 {amplitude} {LOAD_TONES[1]:g} 0)
vtone3 ring_supply tone2 dc 0 sin(0 {amplitude} {LOAD_TONES[2]:g} 0)
{runner.controls(band)}

* oscillator without its regulator, every phase loaded by 20 fF, tap loaded by an estimate of the divider and switch
xring 0 band1 band0 reg_en {PHASES} tap vdd 0 ring_supply vco_ring
{PHASE_LOADS}
ctap_load tap 0 10f

.ic {ring_start("xring", vreg)}
"""
    table, _ = runner.run("ring_load", body, LOAD_RUN, ["i(vtone3)", "v(ring_supply)", "v(ph0)"], options=LOAD)
    time = table["time"]
    frequency, _ = ring_frequency(table, runner.vdd / 2, LOAD_SKIP, LOAD_RUN)
    current = -table["i(vtone3)"]
    mean = time_mean(time, current, LOAD_SKIP, LOAD_RUN)
    tones = {tone: admittance(time, table["v(ring_supply)"], current, tone, LOAD_SKIP, LOAD_RUN, LOAD_AMPLITUDE / 10)
             for tone in LOAD_TONES}
    for tone, (conductance, capacitance) in tones.items():
        say(f"  ring load at {tone / 1e6:g} MHz: {conductance * 1e3:.3f} mS, {capacitance * 1e12:.2f} pF")
    conductance, capacitance = tones[LOAD_TONES[0]]
    gap = max(abs(tones[tone][0] / conductance - 1) for tone in LOAD_TONES[1:])
    say(f"  ring at vreg {vreg:.4f} V in band {band}: {frequency / 1e6:.2f} MHz, {mean * 1e3:.3f} mA; "
        f"the conductance at 30 and 70 MHz lies within {gap * 100:.1f} % of the 10 MHz one")
    if not (mean > 0 and conductance > 0 and capacitance > 0):
        raise BenchError(f"the ring load is not a load: {mean * 1e3:.3f} mA, {conductance * 1e3:.3f} mS, "
                         f"{capacitance * 1e12:.2f} pF")
    return {"current": mean, "conductance": conductance, "capacitance": capacitance, "vreg": vreg}


def lock_move(frequency, fit, vreg):
    """Change of vctrl that takes an oscillator on the fitted tuning from frequency to 400 MHz, the regulator's gain
    taken as 1."""
    slope = float(np.polyval(np.polyder(fit), vreg))
    if not (math.isfinite(frequency) and frequency > 0 and slope > 0):
        raise BenchError(f"no vctrl move from {frequency / 1e6:.3f} MHz on a tuning slope of {slope / 1e9:.3f} GHz/V")
    return (TARGET_HZ - frequency) / slope


def tuning_fit(points, tuning):
    """Quadratic through the tuning points, refused unless it rises over the control window.

    The window is 0.80 to 1.30 V, and 0.1 V beyond each end leaves room for vreg's excursions in the settling run.
    The fast corner's ring stops near 0.6 V, so a wider span would refuse a sound fit.
    """
    fit = np.polyfit(points, tuning, 2)
    frequencies = np.polyval(fit, np.arange(0.7, 1.4001, 0.05))
    if np.any(np.diff(frequencies) <= 0) or np.any(frequencies <= 0):
        raise BenchError("the quadratic through the tuning points does not rise over 0.7 to 1.4 V")
    return fit


def behavioural_run(runner, band, tuning, vregs):
    """Settling run of the two-run form: behavioural oscillator and divider, every other block transistors.

    It needs only the tuning, so it runs beside the transistor core's start and free runs, on a branch of the
    runner. Its reference path delay comes from its own free run, through the same transistor detector.
    """
    runner = runner.branch()
    level = runner.vdd / 2
    vctrl = float(np.interp(TARGET_HZ, tuning, TUNING_POINTS))
    vreg = float(np.interp(TARGET_HZ, tuning, vregs))

    # fit the ring load on the regulator and the tuning against vreg
    load = ring_load(runner, band, vreg)
    fit = tuning_fit(vregs, tuning)
    say(f"  behavioural oscillator: {', '.join(f'{f / 1e6:.2f}' for f in tuning)} MHz at vreg "
        f"{', '.join(f'{v:.4f}' for v in vregs)} V, a quadratic through them, driven by the regulator's vreg")

    # write the core and show its regulator
    fb_net = runner.fb_node[2:-1].removeprefix("xcore.")
    path = runner.folder / "behavioural_core.spice"
    text = behavioural_core(LEVELS[1].read_text(), fb_net, fit, runner.vdd, load)
    path.write_text("* core with a behavioural oscillator and divider\n" + text)
    runner.preamble += f"\n.include {path}"
    say(f"  settling core {path.name}, regulator and its load:")
    for line in text.splitlines():
        if line.split()[:1] and line.split()[0].lower() in ("xregulator", "bring_load", "cring_load"):
            say(f"    {line}")

    # numerical floor of the oscillator with the pump off, and of the reference path beside it
    first_fb = 25e-9
    angle = -2 * math.pi * TARGET_HZ / 8 * first_fb
    state = {"xcore.vctrl": vctrl, "xcore.xfilter.vc1": vctrl, "xcore.osc_x": math.cos(angle),
             "xcore.osc_y": math.sin(angle)}
    options = BEHAVIOURAL
    # The reference sits a quarter period from fb here, because edges of the two that fell together stopped
    # the run on a time step too small.
    result, _ = runner.core("behavioural_free", band, BEHAVIOURAL_FREE_CYCLES * REF_PERIOD,
                            first_fb - REF_PERIOD / 4, state, options=options, core="pll_core_behavioural")
    errors = {}
    for node in (runner.fb_node, runner.ref_node):
        edges = window(crossings(result["time"], result[node], level), 2 * REF_PERIOD, result["time"][-1])
        errors[node] = cycle_to_cycle(edges)
        say(f"  {node} over {len(edges)} edges with the {options.name} options: "
            f"cycle-to-cycle error {errors[node] * 1e12:.3f} ps rms")
    check_numerical(errors[runner.fb_node], options)
    ref_path = reference_path(runner, result, "behavioural_free")
    say(f"  reference path {ref_path * 1e12:.0f} ps in the behavioural core")

    # move vctrl by the tuning slope where the free run misses 400 MHz
    # The tuning runs read vreg 1 to 2 mV above where the regulator settles on the fitted load, so their vctrl
    # for 400 MHz starts this core a few tenths of a percent slow.
    fb_edges = window(crossings(result["time"], result[runner.fb_node], level), 2 * REF_PERIOD, result["time"][-1])
    frequency = 8 / period(fb_edges)
    vreg_end = float(result["v(xcore.vreg)"][-1])
    move = lock_move(frequency, fit, vreg_end)
    state = dict(state, **{node: state[node] + move for node in ("xcore.vctrl", "xcore.xfilter.vc1")})
    say(f"  behavioural core at {frequency / 1e6:.3f} MHz, vreg {vreg_end:.4f} V; vctrl moved by {move * 1e3:+.2f} mV "
        "for 400 MHz")

    # settle from a fresh start, first fb edge 25 ns in and the reference 0.5 ns ahead of it
    first_ref = first_fb - START_ERROR - ref_path
    settled = settle(runner, band, 0.0, first_ref, first_fb - PUMP_LEAD, state, options,
                     core="pll_core_behavioural", prefix="behavioural_")
    settled["bound"] = numerical_bound(runner, band, settled)
    return settled


def ten_cycles(runner, band, slope, free, settled, side):
    """Transistors alone, started in lock from the floor run, with fb 0.5 ns late or early."""
    runner = runner.branch()
    level = runner.vdd / 2
    direction = DIRECTIONS[side]
    state = dict(free["state"])
    begin = free["stop"]

    # The transistors' own lock point: the floor run's vctrl moved by its frequency error. The settling run locks
    # its behavioural oscillator, whose tuning differs from the transistors' by a few tenths of a percent, so its
    # vctrl would start the transistors off frequency.
    free_vctrl = state["xcore.vctrl"]
    vctrl = free_vctrl + (TARGET_HZ - free["measured"]) / slope
    move_control(state, vctrl - free_vctrl)
    static = float(np.mean(settled["errors"][-MEASURED_CYCLES:]))
    say(f"  {side}: transistors from vctrl {vctrl:.4f} V, the floor run's {free_vctrl:.4f} V moved by its frequency "
        f"error ({free['measured'] / 1e6:.3f} MHz); the settling run locked at {settled['vctrl']:.4f} V")
    placed = static + direction * TEN_OFFSET
    first_ref, pump_on = place(begin, free, TARGET_HZ, placed)
    stop = first_ref + TEN_CYCLES * REF_PERIOD - REF_PERIOD / 4
    name = f"ten_cycles_{side}"
    table, _ = runner.core(name, band, stop - begin, first_ref - begin, state, pump=pump_on - begin,
                           options=free["options"])
    table = shifted(table, begin)
    edges, errors = loop_phase_errors(table, runner.ref_node, runner.fb_node, level, REF_PERIOD,
                                      first_ref - REF_PERIOD / 4, stop)
    say(f"  {side}: phase error at each reference edge: " + " ".join(f"{error * 1e12:.1f}" for error in errors)
        + " ps")
    check_placement(errors[0], placed)

    # count one fb edge to each reference edge and 8 ring cycles to each fb cycle
    fb_edges = window(crossings(table["time"], table[runner.fb_node], level), first_ref - REF_PERIOD / 4, stop)
    ph0 = crossings(table["time"], table["v(ph0)"], level)
    counts = [len(window(ph0, start, end)) for start, end in zip(fb_edges, fb_edges[1:])]
    say(f"  {side}: {len(edges)} reference edges, {len(fb_edges)} fb edges, ph0 cycles in each fb cycle: {counts}")
    check_count(len(edges), len(fb_edges), counts)

    # check that the pump moves fb back towards the settled error
    # The move is read on the C1 node between quiet points, because vctrl read at a reference edge carries the
    # R1 step of whichever pulse is on at that moment.
    start_offset = errors[0] - static
    end_offset = errors[-1] - static
    move = float(table[FILTER_NODE][-1] - np.interp(first_ref - REF_PERIOD / 4, table["time"], table[FILTER_NODE]))
    say(f"  {side}: offset from the settled error {start_offset * 1e12:+.1f} ps at the first edge, "
        f"{end_offset * 1e12:+.1f} ps at the last; the C1 node moved {move * 1e3:+.3f} mV")
    check_correction(side, start_offset, end_offset, move)
    return {"table": table, "stop": stop, "errors": errors, "start_vctrl": vctrl, "name": name}


def check_count(ref_count, fb_count, ring_counts):
    """Refuse ten cycles without one fb edge to each reference edge and 8 ring cycles to each fb cycle."""
    if ref_count != TEN_CYCLES or fb_count != TEN_CYCLES or len(ring_counts) != TEN_CYCLES - 1 \
            or any(count != 8 for count in ring_counts):
        raise BenchError(f"the transistor core does not count 8 ring cycles to each reference cycle ({ref_count} "
                         f"reference edges, {fb_count} fb edges, ring cycles {list(ring_counts)})")


def check_correction(side, start_offset, end_offset, control_move):
    """Refuse ten cycles that did not start on their own side of lock, or whose correction has the wrong sign.

    With fb late the pump must raise vctrl, and with fb early lower it, and either way the offset must shrink.
    """
    direction = DIRECTIONS[side]
    values = (start_offset, end_offset, control_move)
    if not all(math.isfinite(value) for value in values):
        raise BenchError(f"with fb {side}, an offset or the vctrl move is not finite")
    if direction * start_offset < TEN_OFFSET / 2:
        raise BenchError(f"with fb {side}, the ten cycles started {start_offset * 1e12:+.0f} ps from the settled "
                         "error, so the correction's sign is undecided")
    if direction * control_move <= 0:
        raise BenchError(f"with fb {side}, the control voltage moved {control_move * 1e3:+.3f} mV; it must "
                         f"{'rise' if direction > 0 else 'fall'}, so the correction has the wrong sign")
    if abs(end_offset) >= abs(start_offset):
        raise BenchError(f"with fb {side}, the offset went from {start_offset * 1e12:+.1f} to "
                         f"{end_offset * 1e12:+.1f} ps and did not shrink")


def worse(values):
    """Name and value of the largest of several figures."""
    if not values:
        raise BenchError("no figure to choose from")
    for name, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BenchError(f"figure {name} is {value!r}, not a finite number")
    name = max(values, key=values.get)
    return name, values[name]


def figures(runner, closed, free, tens=None):
    """The bench's figures, each from its run, with the numerical floor and bounds beside them."""
    vdd = runner.vdd
    errors = closed["errors"][-MEASURED_CYCLES:]
    lock = lock_figures(errors)
    bound = closed["bound"]
    say(f"figures lock_error_ps, lock_wander_ps and static_phase_error_ps from runs {', '.join(closed['runs'])}, "
        f"over the last {MEASURED_CYCLES} reference cycles; numerical_bound_static_ps and numerical_bound_wander_ps "
        f"from run {closed['prefix']}bound, the same cycles at half the step limit with bypass off")
    results = {
        "lock_error_ps": lock["error"] * 1e12,
        "lock_wander_ps": lock["wander"] * 1e12,
        "static_phase_error_ps": lock["mean"] * 1e12,
        "numerical_bound_static_ps": bound["static"] * 1e12,
        "numerical_bound_wander_ps": bound["wander"] * 1e12,
        "settle_change_ps": closed["change"] * 1e12,
        "extensions": closed["extensions"],
    }

    # spur and power from the runs that the form gives
    if tens is None:
        runs = {"closed": (closed["table"], closed["stop"], MEASURED_CYCLES)}
        source = "the same runs"
    else:
        runs = {ten["name"]: (ten["table"], ten["stop"], FLOOR_CYCLES) for ten in tens.values()}
        source = ("runs " + " and ".join(runs) + ", the worse of the two, on transistors alone while the loop "
                  "corrects its 0.5 ns step, so the spur overstates the one in lock")
    spurs, powers = {}, {}
    for name, (table, stop, cycles) in runs.items():
        stop = min(stop, float(table["time"][-1]))
        start = stop - cycles * REF_PERIOD
        powers[name] = supply_power(table["time"], table["i(vsupply)"], vdd, start, stop) * 1e3
        ph0 = window(crossings(table["time"], table["v(ph0)"], vdd / 2), start, stop)
        spurs[name] = spur_dbc(ph0, REF_HZ)
        say(f"  {name}: spur {spurs[name]:.1f} dBc and power {powers[name]:.3f} mW over the last {cycles} "
            "reference cycles")
    _, spur = worse(spurs)
    _, power = worse(powers)
    say(f"figures ref_spur_dbc and power_mw from {source}; numerical_jitter_ps and spur_floor_dbc from run floor, "
        f"the transistor ring with the pump off over {FLOOR_CYCLES} reference cycles at the {free['options'].name} "
        f"options ({free['options']})")
    if spur > free["floor"]:
        say(f"  the spur lies {spur - free['floor']:.1f} dB above the numerical floor, so it bounds the reference spur")
    else:
        say(f"  the spur lies at or below the numerical floor ({free['floor']:.1f} dBc), so it is no bound: "
            "the reference spur is hidden by the simulator's own error")
    results.update({
        "numerical_jitter_ps": free["jitter"] * 1e12,
        "power_mw": power,
        "ref_spur_dbc": spur,
        "spur_floor_dbc": free["floor"],
    })
    return results


def comparison_fits(runner, corner, header, netlist, band, vctrl):
    """The fits that the model's step run uses, at this corner, into the bench's own folder; the fit file's path.

    It runs beside the loop's own runs, from the moment the band and vctrl are known. The regulator's static line
    is read at the loop's vctrl and 40 mV above it, where the step runs.
    """
    from lowrail import fit

    folder = runner.folder / "model"
    wanted = STEP_FITS + [f"ring_{band}"]
    names = [name for name in fit.FITS if name in wanted]
    values = fit.run_fits(names, folder, header, netlist, runner.vdd, workers=COMPARISON_WORKERS, regulator_at=vctrl)
    typical = fit.read_fit(TYPICAL_FIT)
    borrowed = [name for name in fit.NAMES if name not in values]
    values.update({name: typical[name] for name in borrowed})
    say(f"  comparison fits at {corner} written; not used by the step and taken from model/fit_typical.txt: "
        f"{', '.join(borrowed)}")
    fit_path = folder / "fit.txt"
    fit.write_fit(fit_path, values, corner, by="lowrail.loop_bench",
                  note=f"{', '.join(borrowed)} from model/fit_typical.txt, not used by the step run")
    return fit_path


def model_lock(fit_path, band, vctrl, slope, folder):
    """The control voltage at which the model's fb period equals the reference period, found from vctrl.

    Each trial starts the model in lock, fb on the reference, and reads the drift of fb over one reference cycle,
    since the pump sinks or sources next to nothing at a zero error.
    """
    from lowrail import model_step

    for trial in range(1, MODEL_LOCK_TRIALS + 1):
        errors = model_step.step_errors(fit_path, band, ICP, TRIM, vctrl, 0.0, 2, folder / f"lock_{trial}")
        drift = float(errors[1] - errors[0])
        say(f"  model at vctrl {vctrl:.5f} V: fb drifts {drift * 1e12:+.2f} ps in one reference cycle")
        if abs(drift) < MODEL_LOCK_DRIFT:
            return vctrl
        vctrl += drift / REF_PERIOD * TARGET_HZ / slope
    raise BenchError(f"the model's fb still drifts {drift * 1e12:+.2f} ps a cycle after {MODEL_LOCK_TRIALS} trials")


def model_comparison(fit_path, band, vctrl, errors, name, cycles=None):
    """Largest difference between the model's and a run's phase error on the same step, in percent, and the model's
    phase errors.

    The model starts at vctrl with the run's first phase error, and runs for cycles reference edges (the run's own
    count if none is given), of which the run's count is compared.
    """
    from lowrail import model_step

    cycles = cycles or len(errors)
    model = model_step.step_errors(fit_path, band, ICP, TRIM, vctrl, float(errors[0]), cycles,
                                   fit_path.parent / f"step_{name}")
    say(f"  model against {name}, phase error at each reference edge: "
        + " ".join(f"{error * 1e12:.1f}" for error in model) + " ps")
    return step_error(model[:len(errors)], errors, START_ERROR) * 100, model


def write_closed(path, runner, closed):
    """The closed run's waveforms, with the detector's inputs under fixed names, for the lock plot."""
    table = closed["table"]
    columns = {"time": table["time"] - closed["begin"], "ref": table[runner.ref_node], "fb": table[runner.fb_node],
               "vctrl": table["v(xcore.vctrl)"], "pump_en": table["v(pump_en)"]}
    rows = np.column_stack(list(columns.values()))
    np.savetxt(path, rows, header=" ".join(columns), comments="", fmt="%.9e")


def main():
    began = monotonic()
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "")
    say(f"loop bench at {corner}, vdd {vdd} V")

    # show that every cell is transistors
    text = netlist.read_text()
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

    # tune, find the operating point and run free
    copy = folder / "netlist.spice"
    copy.write_text(without_hash(text))
    runner = Runner(folder, os.environ["SIGNOFF_HEADER"], copy, kit, vdd, nodes)
    runner.regulator_text = "\n".join(bodies["regulator"])
    band, vctrl, slope, tuning, vregs = tune(runner)
    say(f"band {band}, vctrl {vctrl:.4f} V, slope {slope / 1e9:.3f} GHz/V")

    # the model comparison's fits and the two-run form's settling run, beside the transistor core's runs
    form = os.environ.get("LOOP_FORM") or ("two-run" if corner in TWO_RUN else "closed")
    if form not in ("closed", "two-run"):
        raise BenchError(f"LOOP_FORM must be closed or two-run, not {form}")
    beside = ThreadPoolExecutor(max_workers=2)
    comparison = beside.submit(comparison_fits, runner, corner, os.environ["SIGNOFF_HEADER"], netlist, band, vctrl)
    if form == "two-run":
        say(f"two-run form at {corner}: {TWO_RUN.get(corner, 'asked for by LOOP_FORM')}")
        settling_run = beside.submit(behavioural_run, runner, band, tuning, vregs)
    state = start_point(runner, band, vctrl)
    free = free_run(runner, band, vctrl, state)
    check_numerical(free["jitter"], free["options"])

    # close the loop on transistors, or use the two-run form where that takes too long
    if form == "two-run":
        closed = settling_run.result()
        with ThreadPoolExecutor(max_workers=len(DIRECTIONS)) as pair:
            runs = {side: pair.submit(ten_cycles, runner, band, slope, free, closed, side) for side in DIRECTIONS}
            tens = {side: run.result() for side, run in runs.items()}
    else:
        closed = closed_loop(runner, band, slope, free)
        closed["bound"] = numerical_bound(runner, band, closed)
        tens = None
    write_closed(folder / "closed.txt", runner, closed)

    # report
    results = figures(runner, closed, free, tens)

    # model against transistors on the same 0.5 ns step, each direction in the two-run form
    # The model starts at its own lock point rather than the transistors' vctrl. Its ring was fitted at other
    # options, and a tuning a few tenths of a percent apart would add a drift of tens of ps a cycle to the step.
    fit_path = comparison.result()
    beside.shutdown()
    model_vctrl = model_lock(fit_path, band, vctrl, slope, fit_path.parent)
    say(f"  the model locks at vctrl {model_vctrl:.5f} V, the tuning run at {vctrl:.5f} V")
    settling_cycles = max(MODEL_STEP_CYCLES, len(closed["errors"]))
    settling_error, model = model_comparison(fit_path, band, model_vctrl, closed["errors"], "settling",
                                             settling_cycles)
    if tens is None:
        say(f"  the closed run started at vctrl {closed['start_vctrl']:.5f} V")
        results["step_error_pct"] = settling_error
        say(f"figure step_error_pct against runs {', '.join(closed['runs'])}, over {len(closed['errors'])} "
            "reference edges")
    else:
        for side, ten in tens.items():
            say(f"  {ten['name']} started at vctrl {ten['start_vctrl']:.5f} V")
            results[f"step_error_pct_{side}"], _ = model_comparison(fit_path, band, model_vctrl, ten["errors"],
                                                                    ten["name"])
        worst, results["step_error_pct"] = worse({f"step_error_pct_{side}": results[f"step_error_pct_{side}"]
                                                  for side in tens})
        say(f"figure step_error_pct is {worst}, against run{'s' if len(tens) > 1 else ''} "
            f"{', '.join(ten['name'] for ten in tens.values())}, over {TEN_CYCLES} reference edges each")

    # model against the whole settling run, and the model's own static phase error
    results["step_error_pct_settling"] = settling_error
    results["static_phase_error_model_ps"] = float(np.mean(model[-MEASURED_CYCLES:])) * 1e12
    say(f"figures step_error_pct_settling against runs {', '.join(closed['runs'])} over {len(closed['errors'])} "
        f"reference edges, and static_phase_error_model_ps over the last {MEASURED_CYCLES} of a {settling_cycles}-cycle "
        "model step; both are printed only")

    results["cpu_minutes"] = cpu_minutes()
    results["wall_minutes"] = (monotonic() - began) / 60
    say(f"{len(runner.names)} ngspice runs")
    for name, value in results.items():
        say(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, WaveformError, KeyError, RuntimeError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
