"""Closed-loop bench"""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from lowrail.measure import lock_figures, loop_phase_errors, spur_dbc, supply_power
from lowrail.waveform import WaveformError, crossings, period, read_table, window

ROOT = Path(__file__).resolve().parent.parent
LEVELS = [ROOT / "spice" / "vco_core.spice", ROOT / "spice" / "pll_core.spice"]
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
CELLS = ["pfd", "charge_pump", "loop_filter", "regulator", "ring", "phase_buffer", "divider", "clock_switch"]
PHASES = " ".join(f"ph{k}" for k in range(16))
PHASE_LOADS = "\n".join(f"cload{k} ph{k} 0 20f" for k in range(16))

TARGET_HZ = 400e6
REF_HZ = 50e6
REF_PERIOD = 1 / REF_HZ
START_ERROR = 0.5e-9
BANDS = ["00", "01", "11"]
TUNING_POINTS = [0.90, 1.05, 1.20]
SEGMENT = 150e-9
FREE_RUN = 250e-9
FREE_FROM = 200e-9
PUMP_ON_AFTER = 220e-9
CLOSED_RUN = 1.2e-6
TUNING_TOLERANCE = 5e-4
SANE_ERROR = 0.05
SANE_OFFSET = 0.03
OPTIONS = "method=trap bypass=1 reltol=2e-3"
FAST_SOLVER = "klu"

# detector inputs, where the phase error is judged
REF_NODE = "v(xcore.xpfd.ref_retimed)"
FB_NODE = "v(fb)"
SAVED = ["v(ref_source)", REF_NODE, FB_NODE, "v(ph0)", "i(vsupply)", "v(xcore.vctrl)", "v(xcore.xvco.vreg)", "v(pump_en)"]


class BenchError(RuntimeError):
    """A run that failed or a figure that could not be measured."""


def ring_start(ring, volts):
    """Initial conditions for a ring instance: nodes 0 to 7 high, 8 to 15 low."""
    return " ".join(f"v({ring}.ring{k})={volts if k < 8 else 0}" for k in range(16))


def say(text):
    print(text, flush=True)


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


def count_devices(bodies):
    """Kit devices in each listed cell, with its own and the kit's subcircuits expanded."""

    def children(cell):
        names = []
        for line in bodies[cell][1:]:
            words = line.split()
            if words and words[0][0].lower() == "x":
                names.append(next(word for word in reversed(words) if "=" not in word))
        return names

    def expand(cell, depth=0):
        if depth > 10:
            raise BenchError(f"subcircuit {cell} nests too deep")
        return sum(expand(child, depth + 1) if child in bodies else 1 for child in children(cell))

    counts = {}
    for cell in CELLS:
        if cell not in bodies:
            raise BenchError(f"the netlist has no subcircuit {cell}")
        counts[cell] = expand(cell)
        if counts[cell] == 0:
            raise BenchError(f"subcircuit {cell} holds no device")
    return counts


def kit_cells(folder, netlist_cells):
    """Write the kit standard cells that the upper levels use and the netlist lacks."""
    wanted = set()
    for level in LEVELS:
        wanted |= set(re.findall(r"\b(sky130_fd_sc_hd__\w+)", level.read_text()))
    wanted.add("sky130_fd_sc_hd__clkbuf_2")
    wanted -= set(netlist_cells)
    try:
        library = subcircuits(KIT_CELLS.read_text())
    except OSError as error:
        raise BenchError(f"cannot read the kit's standard cells: {error}") from None
    missing = wanted - set(library)
    if missing:
        raise BenchError(f"the kit lacks {', '.join(sorted(missing))}")
    path = Path(folder) / "kit_cells.spice"
    path.write_text("* kit cells used by the upper levels\n" + "\n".join("\n".join(library[name]) for name in sorted(wanted)) + "\n")
    return path


class Runner:
    def __init__(self, folder, header, netlist, kit, vdd):
        self.folder = Path(folder)
        self.vdd = vdd
        self.runs = 0
        self.solver = FAST_SOLVER
        self.preamble = "\n".join(f".include {path}" for path in [header, kit, netlist, *LEVELS])

    def run(self, name, body, stop, saved):
        """Run one transient deck and read back the saved vectors."""
        self.runs += 1
        deck = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        table = self.folder / f"{name}.txt"
        deck.write_text(f"""* lowrail-clock loop bench, {name}
{self.preamble}

* supplies
vsupply vdd 0 {self.vdd}
vdriver vdriver 0 {self.vdd}
{body}
.save {" ".join(saved)}
.options {OPTIONS} {self.solver}
.tran 5p {stop:.6g} 0 50p

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata {table} {" ".join(saved)}
quit 0
.endc
.end
""")
        say(f"  running {name} ({stop * 1e9:.0f} ns)")
        with open(log, "w") as handle:
            done = subprocess.run(["ngspice", "-b", str(deck)], stdout=handle, stderr=subprocess.STDOUT, cwd=self.folder)
        text = log.read_text(errors="replace")
        errors = [line for line in text.splitlines() if re.match(r"\s*(error|fatal)", line, re.I)]
        if done.returncode != 0 or errors:
            raise BenchError(f"ngspice failed in {name}: {(errors or ['exit ' + str(done.returncode)])[0].strip()}")
        return read_table(table, saved)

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
        table = self.run(f"tune_{band}", body, SEGMENT * len(points), ["v(ph0)", "v(vctrl)"])
        edges = crossings(table["time"], table["v(ph0)"], self.vdd / 2)
        frequencies = []
        for index, volts in enumerate(points):
            segment = window(edges, (index + 1) * SEGMENT - 50e-9, (index + 1) * SEGMENT)
            frequencies.append(1 / period(segment))
            say(f"  band {band} vctrl {volts:.3f} V: {frequencies[-1] / 1e6:.2f} MHz")
        return np.array(frequencies)

    def core(self, name, band, vctrl, ref_delay, pump_on, stop):
        """The whole transistor core from a chosen control voltage."""
        high, low = f"{self.vdd}", "0"
        body = f"""
* reference from a 50 Ohm source with 150 ps edges, through a pad receiver
vref ref_source 0 pulse(0 {self.vdd} {ref_delay:.6g} 150p 150p {REF_PERIOD / 2 - 150e-12:.6g} {REF_PERIOD:.6g})
rref ref_source ref_pad 50
xreceiver ref_pad 0 0 vdriver vdriver ref sky130_fd_sc_hd__clkbuf_2

* controls
{self.controls(band)}
vpreset preset 0 {low}
vpump_en pump_en 0 pwl(0 0 {pump_on:.6g} 0 {pump_on + 100e-12:.6g} {high})
vguard_en guard_en 0 {low}
vguard_clr guard_clr 0 pwl(0 {high} {pump_on - 1e-9:.6g} {high} {pump_on - 0.9e-9:.6g} 0)
vpfd_long pfd_long 0 {low}
vicp1 icp1 0 {low}
vicp0 icp0 0 {high}
vtrim2 trim2 0 {high}
vtrim1 trim1 0 {low}
vtrim0 trim0 0 {low}
vselect select 0 {low}
vref_lost ref_lost 0 {low}
vrst_n rst_n 0 pwl(0 0 2n 0 2.1n {high})

* core, every phase loaded by 20 fF
xcore vdd 0 ref {PHASES} clk_out fb clk_div2 reg_en preset pump_en guard_en guard_clr guard pfd_long
+ band1 band0 icp1 icp0 trim2 trim1 trim0 select ref_lost rst_n pll_core
{PHASE_LOADS}

* start from the chosen control voltage
.ic v(xcore.vctrl)={vctrl:.6g} v(xcore.xfilter.vc1)={vctrl:.6g} v(xcore.xvco.vreg)={vctrl:.6g}
.ic {ring_start("xcore.xvco", vctrl)}
"""
        return self.run(name, body, stop, SAVED)


def tune(runner):
    """Find the band and the control voltage for 400 MHz."""
    band, seen = "01", set()
    while band not in seen:
        seen.add(band)
        frequencies = runner.tuning(band, TUNING_POINTS)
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
            return band, vctrl, slope
        position = BANDS.index(band) + step
        if not 0 <= position < len(BANDS):
            break
        band = BANDS[position]
    raise BenchError("400 MHz lies outside every band over the tuning points")


def free_run(runner, band, vctrl, slope):
    """Whole core with the pump off, long enough for the regulator to settle.

    The closed run repeats this run, on the solver left in the runner, until the pump starts, so its fb edges
    place the reference. Where the frequency misses 400 MHz, vctrl moves by the tuning slope and the fb edges are
    scaled to the new frequency.
    """
    for solver in (FAST_SOLVER, ""):
        runner.solver = solver
        name = "free" if solver else "free_default_solver"
        table = runner.core(name, band, vctrl, ref_delay=5e-9, pump_on=2 * FREE_RUN, stop=FREE_RUN)
        edges = window(crossings(table["time"], table["v(ph0)"], runner.vdd / 2), FREE_FROM, FREE_RUN)
        frequency = 1 / period(edges)
        vreg = table["v(xcore.xvco.vreg)"][-1]
        say(f"  whole core at vctrl {vctrl:.4f} V: {frequency / 1e6:.3f} MHz, vreg {vreg:.4f} V")
        if abs(frequency / TARGET_HZ - 1) < SANE_ERROR and abs(vreg - vctrl) < SANE_OFFSET:
            break

        # KLU at this reltol converged to a false operating point at ff_n40C_1v89, with inverters at mid-rail
        if solver:
            say("  the whole core disagrees with the tuning run; rerunning with the default solver")
    else:
        raise BenchError(f"the whole core disagrees with the tuning run ({frequency / 1e6:.1f} MHz, vreg {vreg:.3f} V "
                         f"at vctrl {vctrl:.3f} V); see the operating points in free.log and free_default_solver.log")
    fb_edges = crossings(table["time"], table[FB_NODE], runner.vdd / 2)
    if abs(frequency / TARGET_HZ - 1) > TUNING_TOLERANCE:
        vctrl += (TARGET_HZ - frequency) / slope
        fb_edges = fb_edges * frequency / TARGET_HZ
        say(f"  moved vctrl to {vctrl:.4f} V for 400 MHz")
    return vctrl, table, fb_edges


def closed_loop(runner, band, vctrl, table, fb_edges):
    """Place the reference 0.5 ns ahead of fb at the detector, switch the pump on, and run the loop."""
    time, level = table["time"], runner.vdd / 2
    source_edges = crossings(time, table["v(ref_source)"], level)
    ref_edges = crossings(time, table[REF_NODE], level)
    if len(source_edges) == 0 or len(ref_edges) == 0:
        raise BenchError("the reference did not reach the detector in the free-running run")
    ref_path = ref_edges[0] - source_edges[0]
    if not 0 < ref_path < 5e-9:
        raise BenchError(f"a reference path delay of {ref_path * 1e9:.2f} ns is implausible")
    later = fb_edges[fb_edges > PUMP_ON_AFTER]
    if len(later) == 0:
        raise BenchError("fb has no edge after the pump should start")
    first_fb = later[0]
    pump_on = first_fb - 5e-9
    ref_delay = (first_fb - START_ERROR - ref_path) % REF_PERIOD
    say(f"  reference path {ref_path * 1e12:.0f} ps, first fb edge {first_fb * 1e9:.3f} ns, pump on {pump_on * 1e9:.2f} ns")
    table = runner.core("closed", band, vctrl, ref_delay, pump_on, pump_on + CLOSED_RUN)
    edges, errors = loop_phase_errors(table, REF_NODE, FB_NODE, level, REF_PERIOD, pump_on, pump_on + REF_PERIOD)
    say(f"  phase error at the first reference edge with the pump on: {errors[0] * 1e12:.0f} ps")
    return table, pump_on, table["time"][-1]


def figures(table, vdd, stop):
    """The bench's figures from the last 16 reference cycles."""
    start = stop - 16 * REF_PERIOD
    edges, errors = loop_phase_errors(table, REF_NODE, FB_NODE, vdd / 2, REF_PERIOD, start, stop)
    if len(edges) != 16:
        raise BenchError(f"{len(edges)} reference edges in the last 16 periods")
    lock = lock_figures(errors)
    power = supply_power(table["time"], table["i(vsupply)"], vdd, start, stop)
    ph0 = window(crossings(table["time"], table["v(ph0)"], vdd / 2), start, stop)
    return {
        "lock_error_ps": lock["error"] * 1e12,
        "lock_wander_ps": lock["wander"] * 1e12,
        "static_phase_error_ps": lock["mean"] * 1e12,
        "power_mw": power * 1e3,
        "ref_spur_dbc": spur_dbc(ph0, REF_HZ),
    }


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    say(f"loop bench at {os.environ.get('SIGNOFF_CORNER', '?')}, vdd {vdd} V")

    # show that every cell is transistors
    bodies = subcircuits(netlist.read_text())
    for cell, count in count_devices(bodies).items():
        say(f"  {cell}: {count} kit devices")
    kit = kit_cells(folder, bodies)

    # tune, then close the loop
    runner = Runner(folder, os.environ["SIGNOFF_HEADER"], netlist, kit, vdd)
    band, vctrl, slope = tune(runner)
    say(f"band {band}, vctrl {vctrl:.4f} V, slope {slope / 1e9:.3f} GHz/V")
    vctrl, table, fb_edges = free_run(runner, band, vctrl, slope)
    table, pump_on, stop = closed_loop(runner, band, vctrl, table, fb_edges)

    # report
    results = figures(table, vdd, stop)
    results["cpu_minutes"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60
    say(f"{runner.runs} ngspice runs")
    for name, value in results.items():
        say(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, WaveformError, KeyError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
