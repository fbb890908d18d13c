"""Settling run with a behavioural oscillator"""

import math

import numpy as np

from lowrail.loop.common import (BEHAVIOURAL, LOAD, PUMP_LEAD, REF_PERIOD, START_ERROR, TARGET_HZ, BenchError,
                                 say)
from lowrail.loop.core import ports
from lowrail.loop.free import check_numerical, reference_path, ring_frequency
from lowrail.loop.settle import numerical_bound, settle
from lowrail.measure import admittance, cycle_to_cycle, time_mean
from lowrail.netlist import LEVELS, PHASE_LOADS, PHASES, ring_start, statements
from lowrail.waveform import crossings, period, window

BEHAVIOURAL_FREE_CYCLES = 16

# ring load of the settling run's regulator, read on tones as the regulator bench reads it
LOAD_TONES = [10e6, 30e6, 70e6]
LOAD_AMPLITUDE = 10e-3
LOAD_SKIP = 10e-9
LOAD_RUN = 110e-9


def behavioural_core(core_text, fb_net, fit, vdd, load):
    """pll_core with the ring, buffers and divider replaced by ngspice behavioural sources, and the regulator kept.

    The regulator drives the ring load fitted at this corner, and the oscillator runs from its vreg at an eighth of the
    fitted tuning curve, so it stands for the ring and the divider. Its phase is a quadrature pair of nodes whose
    amplitude is held near 1, so a continued run carries it over. Outputs of the removed blocks are tied low through
    1 MOhm.
    """
    removed = {"xvco", "xdivider", "xswitch"}
    kept, used = [], set()
    for line in statements(core_text.splitlines()):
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
    for line in statements(vco_text.splitlines()):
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


def behavioural_run(runner, band, tuning):
    """Settling run of the two-run form: behavioural oscillator and divider, every other block transistors.

    It needs only the fit's tuning, so it runs beside the transistor core's start and free runs, on a branch of the
    runner. Its reference path delay comes from its own free run, through the same transistor detector.
    """
    runner = runner.branch()
    level = runner.vdd / 2
    vctrl = tuning["vctrl"]

    # fit the ring load on the regulator and the tuning against vreg
    load = ring_load(runner, band, tuning["vreg"])
    fit = tuning_fit(tuning["vregs"], tuning["frequencies"])
    say(f"  behavioural oscillator: a quadratic fitted to the band's ring table against vreg, driven by the "
        "regulator's vreg")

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
