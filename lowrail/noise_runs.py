"""Noise sources of the loop"""

import math
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from time import monotonic

import numpy as np

from lowrail import loop_model
from lowrail.fit.deck import KIT_CELLS, REF_PERIOD, Runner, say
from lowrail.fit.shared import CACHE, cached_fit, fit_key
from lowrail.netlist import LEVELS, statements, subcircuits
from lowrail.noise_budget import INTEGRATE_FROM, INTEGRATE_TO, Sources, frequencies
from lowrail.waveform import WaveformError, crossings

PHASE_COUNT = 16
RING_NODES = 16

# charge kicks into ring node 0
# 20 fC moves the edges by up to about 5 ps at typical, against 0.1 to 0.2 ps of difference between runs
# with and without kicks at the same options, and 40 fC gave twice the shift within a few percent.
KICK_CHARGE = 20e-15
KICK_RISE = 10e-12
KICKS_PER_RUN = 12
START_PERIODS = 4
SPACING_PERIODS = 3
SETTLE_PERIODS = 1.0
BEFORE_PERIODS = 2.0
STEP_SHARE = 200
LINEAR_FACTOR = 2
LINEAR_TOLERANCE = 0.1
FLOOR_SHARE = 0.25

# ring held at points of the cycle
HOLD_POINTS = 32
NOISE_FROM = 1e3
NOISE_TO = 1e8
FLICKER_AT = 1e6
CAP_AT = 1e8
RING_OFFSET = 1e6

# pump and regulator spectra
TABLE_FROM = 1e3
TABLE_TO = 1e8
TABLE_PER_DECADE = 10

# Buffers and divider are not simulated for noise. Their floors are taken from an rms jitter per edge: 30 fs at each
# phase output and 100 fs at each divider edge through the retiming flop and the detector.
BUFFER_JITTER = 30e-15
DIVIDER_JITTER = 100e-15

WORKERS = 3
NOMINAL = 1 / loop_model.TARGET_HZ


class NoiseError(RuntimeError):
    """A noise run that failed, or a reading that is missing, garbled or out of range."""


# decks

def kicked_core(text):
    """vco_core as built, renamed vco_core_kicked, with ring node 0 as an extra port and a 0 V source in the ring's
    supply so that its current can be read."""
    lines, inside, found = [], False, False
    for line in statements(text.splitlines()):
        words = line.split()
        if words and words[0].lower() == ".subckt" and words[1] == "vco_core":
            inside = found = True
            lines.append(" ".join([".subckt", "vco_core_kicked", *words[2:], "ring0"]))
            lines.append("vring_sense vreg vreg_ring 0")
            continue
        if not inside:
            continue
        if words and words[0].lower() == "xring":
            if words[-4:] != ["vreg", "vdd", "vss", "ring"]:
                raise NoiseError("the ring instance in vco_core does not end in vreg vdd vss ring")
            words[-4] = "vreg_ring"
            line = " ".join(words)
        if words and words[0].lower().startswith(".ends"):
            lines.append(".ends vco_core_kicked")
            break
        lines.append(line)
    if not found:
        raise NoiseError("no vco_core subcircuit to kick")
    return "\n".join(lines)


def kick_source(kicks):
    """A current source into the kicked node: one triangle of the given charge at each (time, charge)."""
    points = [(0.0, 0.0)]
    for time, charge in sorted(kicks):
        points += [(time - KICK_RISE, 0.0), (time, charge / KICK_RISE), (time + KICK_RISE, 0.0)]
    text = " ".join(f"{time:.9g} {value:.6g}" for time, value in points)
    return f"ikick 0 kick pwl({text})"


def isf_body(vdd, band, vctrl, vreg, kicks):
    """Regulator, ring and buffers as built at a held vctrl, phases loaded by 20 fF, kicks into ring node 0."""
    phases = " ".join(f"ph{k}" for k in range(PHASE_COUNT))
    loads = "\n".join(f"cload{k} ph{k} 0 20f" for k in range(PHASE_COUNT))
    start = " ".join(f"v(xvco.ring{k})={vreg if k < 8 else 0:.6g}" for k in range(1, RING_NODES))
    return f"""{kicked_core(LEVELS[0].read_text())}

* control voltage and band
vctrl vctrl 0 {vctrl:.6g}
vband1 band1 0 {vdd if band[0] == '1' else 0}
vband0 band0 0 {vdd if band[1] == '1' else 0}
vreg_en reg_en 0 {vdd}

* oscillator, every phase loaded by 20 fF, the tap by the pin capacitance of the divider and switch
xvco vctrl band1 band0 reg_en {phases} tap vdd 0 kick vco_core_kicked
{loads}
cdivider_clock tap 0 7.2f
cswitch_pll tap 0 9.5f

* charge kicks into ring node 0
{kick_source(kicks) if kicks else "ikick 0 kick 0"}

* The ring starts from a snapshot, and vreg is left to the operating point. Held by .ic as well, vreg overshot by
* 70 mV at ff_n40C_1v89 and took over 100 ns to settle, since only the ring discharges it.
.ic v(kick)={vreg:.6g} {start}
"""


def isf_vectors():
    return ([f"v(ph{k})" for k in range(PHASE_COUNT)] + ["v(kick)"]
            + [f"v(xvco.ring{k})" for k in range(1, RING_NODES)] + ["v(xvco.vreg)", "v.xvco.vring_sense#branch"])


def slot_times(period, offset):
    """Kick times of one run: a kick every SPACING_PERIODS and a further 1/KICKS_PER_RUN of a period, shifted by offset
    of that step, so that two runs with offsets 0 and 0.5 interleave their phases."""
    return [period * (START_PERIODS + SPACING_PERIODS * (slot + 1) + (slot + offset) / KICKS_PER_RUN)
            for slot in range(KICKS_PER_RUN)]


# edge readings

def phase_edges(table, vdd):
    """Rising edge times of every phase output."""
    edges = [crossings(table["time"], table[f"v(ph{k})"], vdd / 2) for k in range(PHASE_COUNT)]
    if min(len(times) for times in edges) < 4:
        raise WaveformError("a phase output has fewer than four rising edges")
    return edges


def step_fit(edges, at, before, after):
    """Time step of a train of edges at one instant, with its period.

    Every phase's edges in [at - before, at) and (at + after[0], at + after[1]] are fitted at once by one line per
    phase with a shared period and a shared step after the instant. The step is positive where the edges come later.
    """
    rows, times = [], []
    count = len(edges)
    for index, train in enumerate(edges):
        train = np.asarray(train, dtype=float)
        early = train[(train >= at - before) & (train < at)]
        late = train[(train > at + after[0]) & (train <= at + after[1])]
        for time, shifted in [(time, 0.0) for time in early] + [(time, 1.0) for time in late]:
            row = np.zeros(count + 2)
            row[index] = 1.0
            rows.append(row)
            times.append((time, shifted))
    if not rows:
        raise WaveformError(f"no edges around {at:.4g} s")
    design = np.array(rows)
    observed = np.array([time for time, _ in times])
    shifted = np.array([flag for _, flag in times])
    if shifted.sum() < count or (1 - shifted).sum() < count:
        raise WaveformError(f"too few edges either side of {at:.4g} s")

    # count whole periods from each phase's first edge, seeded from the median spacing
    spacing = np.median(np.concatenate([np.diff(np.sort(np.asarray(train, dtype=float))) for train in edges
                                        if len(train) > 1]))
    first = {}
    cycles = np.zeros(len(observed))
    for number, row in enumerate(design):
        index = int(np.argmax(row[:count]))
        first.setdefault(index, observed[number])
        cycles[number] = round((observed[number] - first[index]) / spacing)
    middle = (cycles.max() + cycles.min()) / 2
    design[:, count] = cycles
    design[:, count + 1] = shifted
    used = np.any(design[:, :count] != 0, axis=0)
    design = np.hstack([design[:, :count][:, used], (cycles - middle)[:, None] ** 2, design[:, count:]])
    solution, *_ = np.linalg.lstsq(design, observed, rcond=None)
    return float(solution[-1]), float(solution[-2])




def kick_phase(time, node, level, at, period):
    """Phase of an instant in cycles, from the last rising crossing of node through level before the kick began."""
    rising = crossings(time, node, level)
    rising = rising[rising < at - KICK_RISE]
    if len(rising) == 0:
        raise WaveformError(f"ring node 0 does not rise through {level:.3g} V before {at:.4g} s")
    return float(((at - rising[-1]) / period) % 1.0)


def kick_readings(kicked, floor, times, vdd, level):
    """Per kick: its phase in cycles, the edge step with the floor run's reading at the same instant taken off, that
    reading, and the period."""
    kicked_edges, floor_edges = phase_edges(kicked, vdd), phase_edges(floor, vdd)
    rows = []
    for at in times:
        _, period = step_fit(floor_edges, at, BEFORE_PERIODS * NOMINAL,
                             (SETTLE_PERIODS * NOMINAL, SPACING_PERIODS * NOMINAL))
        before, after = BEFORE_PERIODS * period, (SETTLE_PERIODS * period, SPACING_PERIODS * period)
        step, _ = step_fit(kicked_edges, at, before, after)
        base, _ = step_fit(floor_edges, at, before, after)
        rows.append((kick_phase(kicked["time"], kicked["v(kick)"], level, at, period), step - base, base, period))
    return rows


def largest_shift(steps):
    """Index of the step of the largest size, either sign."""
    return int(np.argmax(np.abs(np.asarray(steps, dtype=float))))


def check_kicks(steps, floor, linearity):
    """Fail where the kicks are too large to be linear, or where the floor run's own reading is not small beside
    the largest step."""
    if abs(linearity - 1) > LINEAR_TOLERANCE:
        raise NoiseError(f"twice the charge moved the edges {linearity:.3f} times twice as far, so the kicks are not "
                         "linear")
    largest = float(np.max(np.abs(steps)))
    spread = math.sqrt(float(np.mean(np.square(floor))))
    if not spread <= FLOOR_SHARE * largest:
        raise NoiseError(f"the no-kick reading is {spread * 1e12:.3f} ps rms against a largest step of "
                         f"{largest * 1e12:.3f} ps")


def sensitivity(step, period, charge):
    """Phase per unit charge in rad/C of an edge step: a later edge is a negative phase."""
    return -2 * math.pi * step / (period * charge)


# impulse sensitivity over the cycle

def periodic(phases, values):
    """Points sorted by phase in cycles, with the first repeated one cycle on."""
    phases = np.asarray(phases, dtype=float) % 1.0
    values = np.asarray(values, dtype=float)
    if len(phases) < 3 or phases.shape != values.shape:
        raise NoiseError("the impulse sensitivity needs three or more readings of its own phases")
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    if np.any(np.diff(phases) <= 0):
        raise NoiseError("two kicks fell at the same phase")
    return np.append(phases, phases[0] + 1), np.append(values, values[0])


def periodic_interp(phases, values, at):
    closed_phases, closed_values = periodic(phases, values)
    at = np.asarray(at, dtype=float) % 1.0
    at = np.where(at < closed_phases[0], at + 1, at)
    return np.interp(at, closed_phases, closed_values)


def cycle_mean(phases, values):
    """Mean over one cycle of values read at the given phases, by the trapezoid rule on the closed cycle."""
    closed_phases, closed_values = periodic(phases, values)
    return float(np.trapezoid(closed_values, closed_phases))


def isf_figures(phases, gamma):
    """rms and dc part of a normalised impulse sensitivity read at the given phases."""
    gamma = np.asarray(gamma, dtype=float)
    return math.sqrt(cycle_mean(phases, gamma ** 2)), cycle_mean(phases, gamma)


def charge_swing(voltages, capacitances):
    """Charge that moves onto the node over its rise, from its voltage and capacitance at points round one cycle."""
    voltages = np.asarray(voltages, dtype=float)
    capacitances = np.asarray(capacitances, dtype=float)
    if len(voltages) < 3 or voltages.shape != capacitances.shape or np.any(capacitances <= 0):
        raise NoiseError("the charge swing needs three or more points with a positive capacitance")
    mean = (capacitances + np.roll(capacitances, -1)) / 2
    return float(np.sum(mean * np.abs(np.roll(voltages, -1) - voltages)) / 2)


# devices on the kicked node

def node_devices(text, top="ring", node="p0", prefix="xring"):
    """ngspice names of the kit transistors whose drain or source is on node of subcircuit top, walked down through
    the subcircuits that text defines, as they appear under the instance prefix."""
    bodies = {name: statements(lines) for name, lines in subcircuits(text).items()}
    if top not in bodies:
        raise NoiseError(f"the netlist has no subcircuit {top}")
    found = []

    def walk(cell, nets, path, depth):
        if depth > 10:
            raise NoiseError(f"subcircuit {cell} nests too deep")
        mapping = dict(zip(bodies[cell][0].split()[2:], nets))
        for line in bodies[cell][1:]:
            words = [word for word in line.split() if "=" not in word]
            if not words or words[0][0].lower() != "x":
                continue
            model = words[-1]
            pins = [mapping.get(word, f"{'.'.join(path)}.{word}") for word in words[1:-1]]
            if model in bodies:
                walk(model, pins, path + [words[0].lower()], depth + 1)
            elif re.fullmatch(r"sky130_fd_pr__[np]fet_\w+", model) and node in (pins[0], pins[2]):
                found.append("m." + ".".join(path + [words[0].lower()]) + ".m" + model.lower())

    walk(top, bodies[top][0].split()[2:], [prefix], 0)
    if not found:
        raise NoiseError(f"no transistor of {top} has a drain or source on {node}")
    return found


# ring held at points of the cycle

def hold_body(vdd, band):
    """The ring alone with every node held by a source, node 0 through a sense source read as a voltage."""
    holds = "\n".join(f"vhold{k} r{k} 0 dc 0" for k in range(1, RING_NODES))
    nodes = " ".join(f"r{k}" for k in range(RING_NODES))
    return f"""
* ring as built, every node held, node 0 through a sense source
xring {nodes} band1 band0 reg_en vreg vdd 0 ring
vsense r0 h0 0
vhold0 h0 0 dc 0 ac 1
{holds}
vvreg vreg 0 dc 1
vband1 band1 0 {vdd if band[0] == '1' else 0}
vband0 band0 0 {vdd if band[1] == '1' else 0}
vreg_en reg_en 0 {vdd}

* sense current as a voltage, 1 V per A
hsense sensed 0 vsense 1
"""


def hold_control(points, devices, folder):
    """Per point: operating point, node capacitance at CAP_AT, and the noise density into node 0 with each device's
    flicker part, written to hold_N.txt."""
    lines = ["set wr_singlescale", "set wr_vecnames"]
    for number, point in enumerate(points):
        lines += [f"alter vhold{k} dc = {volts:.6g}" for k, volts in enumerate(point["ring"])]
        lines += [f"alter vvreg dc = {point['vreg']:.6g}", "op",
                  f"ac lin 1 {CAP_AT:g} {CAP_AT:g}",
                  f"let cap = abs(imag(i(vsense)))/(2*pi*{CAP_AT:g})",
                  f'echo "hold_cap_{number} = $&cap"',
                  f"noise v(sensed) vhold0 dec 1 {NOISE_FROM:g} {NOISE_TO:g} 1",
                  "setplot previous",
                  f"wrdata {Path(folder) / f'hold_{number}.txt'} onoise_spectrum "
                  + " ".join(f"onoise.{device}.1overf" for device in devices),
                  "destroy all"]
    return "\n".join(lines)


def read_density(path, names):
    """Columns of an ngspice wrdata file over frequency, each a finite density that is not negative."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < 3:
        raise NoiseError(f"{path} holds fewer than two frequencies")
    header = [word.lower() for word in lines[0].split()]
    if not header or header[0] != "frequency":
        raise NoiseError(f"{path} has no 'frequency' header")
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise NoiseError(f"{path} lacks {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise NoiseError(f"{path} line {number}: not a number") from None
        if len(row) != len(header):
            raise NoiseError(f"{path} line {number}: {len(row)} columns, expected {len(header)}")
        rows.append(row)
    data = np.array(rows)
    if not np.all(np.isfinite(data)) or np.any(data < 0):
        raise NoiseError(f"{path} holds a density that is negative or not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise NoiseError(f"{path}: frequency does not rise")
    table = {"frequency": data[:, 0]}
    for name in names:
        table[name] = data[:, header.index(name.lower())]
    return table


def row_at(table, frequency):
    """Index of the row at a frequency, which the table must hold."""
    index = int(np.argmin(np.abs(np.log(table["frequency"] / frequency))))
    if abs(table["frequency"][index] / frequency - 1) > 1e-3:
        raise NoiseError(f"no noise reading at {frequency:g} Hz")
    return index


def ring_noise(point_tables, devices, sense):
    """White level (A^2/Hz) into the node at each point, and each device's flicker coefficient (A^2) at each point,
    from the point tables of hold_control; sense is the sensitivity in rad/C at the points. Returns the white and
    flicker coefficients of the ring's phase: S_phi(f) = (white + flicker / f) / (2 pi f)^2, summed over every node."""
    white, flicker = [], []
    for table in point_tables:
        top, middle = row_at(table, NOISE_TO), row_at(table, FLICKER_AT)
        parts = [f"onoise.{device}.1overf" for device in devices]
        white.append(table["onoise_spectrum"][top] ** 2 - sum(table[name][top] ** 2 for name in parts))
        flicker.append([table[name][middle] ** 2 * FLICKER_AT for name in parts])
    white = np.array(white)
    flicker = np.array(flicker)
    sense = np.asarray(sense, dtype=float)
    if np.any(white <= 0):
        raise NoiseError("the node's white noise is not positive at every point")
    white_coefficient = RING_NODES * float(np.mean(sense ** 2 * white))
    flicker_coefficient = RING_NODES * float(np.sum(np.mean(sense[:, None] * np.sqrt(flicker), axis=0) ** 2))
    return white_coefficient, flicker_coefficient


# pump and regulator

def pump_body(vdd, vctrl, icp):
    """The pump as built with up and down both on, at trim 100, its output held at vctrl through a sense source."""
    return f"""
* switch drive through kit inverters, up and down both on
vdriver vdriver 0 {vdd}
vzero zero 0 0
xdrive_up zero 0 0 vdriver vdriver up sky130_fd_sc_hd__inv_2
xdrive_upb vdriver 0 0 vdriver vdriver upb sky130_fd_sc_hd__inv_2
xdrive_dn zero 0 0 vdriver vdriver dn sky130_fd_sc_hd__inv_2
xdrive_dnb vdriver 0 0 vdriver vdriver dnb sky130_fd_sc_hd__inv_2

* settings
vicp1 icp1 0 {vdd if icp[0] == '1' else 0}
vicp0 icp0 0 {vdd if icp[1] == '1' else 0}
vtrim2 trim2 0 {vdd}
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* output held at vctrl, its current read as a voltage
xpump up upb dn dnb vctrl icp1 icp0 trim2 trim1 trim0 vdd 0 charge_pump
vsense vctrl held 0
vhold held 0 dc {vctrl:.6g} ac 1
hsense sensed 0 vsense 1
"""


def regulator_body(vdd, vctrl, vreg, current, conductance):
    """The regulator as built at vctrl, loaded by a noiseless line through the ring's mean current at vreg."""
    return f"""
vin vctrl 0 dc {vctrl:.6g} ac 1
ven en 0 {vdd}
xregulator vctrl vreg en vdd 0 regulator

* ring load, its current at vreg and its conductance, and the wire load of vco_core
vfit fit_offset 0 dc {vreg - current / conductance:.6g}
rfit vreg fit_offset {1 / conductance:.6g} noisy=0
cwire_vreg vreg 0 60f
"""


def spectrum_control(output, source, path, printed):
    return f"""set wr_singlescale
set wr_vecnames
op
{printed}
noise {output} {source} dec {TABLE_PER_DECADE} {TABLE_FROM:g} {TABLE_TO:g}
setplot previous
wrdata {path} onoise_spectrum"""


def positive_spectrum(table):
    density = table["onoise_spectrum"] ** 2
    if np.any(density <= 0):
        raise NoiseError("a noise spectrum holds a density that is not positive")
    return [float(value) for value in table["frequency"]], [float(value) for value in density]


def gated_pump(density, share):
    """The pump's density as the budget takes it, which multiplies it by the share of time that a pulse is on.

    Gating by the pulses passes the white part in that share of the time, but the flicker part, which holds over many
    reference periods, passes in the square of the share. Its excess over the white floor (the lowest reading) is
    therefore scaled by the share once more.
    """
    density = np.asarray(density, dtype=float)
    if not 0 < share < 1:
        raise NoiseError(f"a pump pulse share of {share!r} is not a fraction")
    white = density.min()
    return [float(value) for value in white + share * (density - white)]


# runs at one corner

def header_kelvin(header):
    """The temperature that a corner header sets with .temp, in kelvin."""
    for line in Path(header).read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".temp":
            try:
                return float(words[1]) + 273.15
            except ValueError:
                break
    raise NoiseError(f"{header} sets no temperature")


def lock_state(fit_path):
    """The controller's band and icp, the lock vctrl and vreg, and the ring's gain in Hz per volt of vreg."""
    values = loop_model.read_fit(fit_path)
    loop, lock = loop_model.fitted_loop(values)
    vreg = lock["vctrl"] * values["reg_gain"] + values["reg_offset"]
    return {"band": lock["band"], "icp": lock["icp"], "vctrl": float(lock["vctrl"]), "vreg": float(vreg),
            "ring_gain": float(loop.kvco / values["reg_gain"]), "pulse_share": float(values["tau_pfd"] / REF_PERIOD)}


def hold_points(floor, level):
    """Ring node voltages and vreg at HOLD_POINTS instants spread over one cycle of the floor run, from a rising
    crossing of node 0 past the middle of the run."""
    time = floor["time"]
    rising = crossings(time, floor["v(kick)"], level)
    rising = rising[rising > time[-1] / 2]
    if len(rising) < 2:
        raise WaveformError("ring node 0 rises fewer than twice in the second half of the floor run")
    start, period = rising[0], rising[1] - rising[0]
    nodes = ["v(kick)"] + [f"v(xvco.ring{k})" for k in range(1, RING_NODES)]
    points = []
    for number in range(HOLD_POINTS):
        at = start + (number + 0.5) / HOLD_POINTS * period
        points.append({"phase": (number + 0.5) / HOLD_POINTS,
                       "ring": [float(np.interp(at, time, floor[name])) for name in nodes],
                       "vreg": float(np.interp(at, time, floor["v(xvco.vreg)"]))})
    return points


def run_noise(runner, state):
    """Every noise run at one corner, side by side, and the figures read from them."""
    vdd, band = runner.vdd, state["band"]
    level = state["vreg"] / 2
    offsets = {"kicks_even": 0.0, "kicks_odd": 0.5}
    times = {name: slot_times(NOMINAL, offset) for name, offset in offsets.items()}
    stop = times["kicks_odd"][-1] + (SPACING_PERIODS + 0.5) * NOMINAL
    step = NOMINAL / STEP_SHARE
    vectors = isf_vectors()

    def transient(name, kicks):
        return runner.table(name, isf_body(vdd, band, state["vctrl"], state["vreg"], kicks), stop, step, vectors)

    # floor run, then the ring held at points of its cycle, the regulator and the pump
    def floor_and_more():
        floor = transient("isf_floor", [])
        points = hold_points(floor, level)
        devices = node_devices(Path(runner.deck_inputs[-1]).read_text())
        text = runner.run("hold", hold_body(vdd, band), hold_control(points, devices, runner.folder))
        capacitances = printed(text, [f"hold_cap_{number}" for number in range(len(points))])
        tables = [read_density(runner.folder / f"hold_{number}.txt",
                               ["onoise_spectrum"] + [f"onoise.{device}.1overf" for device in devices])
                  for number in range(len(points))]

        # regulator at the ring's own current and conductance
        half = floor["time"] > floor["time"][-1] / 2
        current = float(np.mean(floor["v.xvco.vring_sense#branch"][half]))
        if current <= 0:
            raise NoiseError(f"the ring draws {current * 1e3:.3g} mA from vreg")
        conductance = current * (1 / state["vreg"] + state["ring_gain"] * NOMINAL)
        path = runner.folder / "regulator_noise.txt"
        text = runner.run("regulator_noise", regulator_body(vdd, state["vctrl"], state["vreg"], current, conductance),
                          spectrum_control("v(vreg)", "vin", path, 'let vreg_op = v(vreg)\necho "vreg_op = $&vreg_op"'))
        vreg_op = printed(text, ["vreg_op"])[0]
        if abs(vreg_op - state["vreg"]) > 0.05:
            raise NoiseError(f"the regulator holds vreg at {vreg_op:.3f} V against {state['vreg']:.3f} V")
        regulator = positive_spectrum(read_density(path, ["onoise_spectrum"]))

        # pump with a pulse on
        path = runner.folder / "pump_noise.txt"
        text = runner.run("pump_noise", pump_body(vdd, state["vctrl"], state["icp"]),
                          spectrum_control("v(sensed)", "vhold", path,
                                           'let pump_net = i(vsense)\necho "pump_net = $&pump_net"'))
        pump = positive_spectrum(read_density(path, ["onoise_spectrum"]))
        return {"floor": floor, "points": points, "capacitances": capacitances, "devices": devices,
                "tables": tables, "current": current, "conductance": conductance, "regulator": regulator,
                "pump": pump, "pump_net": printed(text, ["pump_net"])[0]}

    # start both kicked runs beside the floor run
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        even = pool.submit(transient, "isf_kicks_even", [(at, KICK_CHARGE) for at in times["kicks_even"]])
        odd = pool.submit(transient, "isf_kicks_odd", [(at, KICK_CHARGE) for at in times["kicks_odd"]])
        rest = pool.submit(floor_and_more)
        even, odd, rest = even.result(), odd.result(), rest.result()

    # readings of every kick against the floor run
    rows = kick_readings(even, rest["floor"], times["kicks_even"], vdd, level)
    rows += kick_readings(odd, rest["floor"], times["kicks_odd"], vdd, level)
    phases = [row[0] for row in rows]
    sense = [sensitivity(row[1], row[3], KICK_CHARGE) for row in rows]

    # linearity, twice the charge at the kick of the largest shift
    largest = largest_shift([row[1] for row in rows[:KICKS_PER_RUN]])
    at = times["kicks_even"][largest]
    double = runner.table("isf_double", isf_body(vdd, band, state["vctrl"], state["vreg"],
                                                 [(at, LINEAR_FACTOR * KICK_CHARGE)]),
                          at + (SPACING_PERIODS + 0.5) * NOMINAL, step, vectors)
    double_step = kick_readings(double, rest["floor"], [at], vdd, level)[0][1]
    linearity = double_step / (LINEAR_FACTOR * rows[largest][1])
    check_kicks([row[1] for row in rows], [row[2] for row in rows], linearity)

    # normalised sensitivity and the ring's phase noise
    ring0 = [point["ring"][0] for point in rest["points"]]
    swing = charge_swing(ring0, rest["capacitances"])
    gamma = [value * swing for value in sense]
    isf_rms, isf_dc = isf_figures(phases, gamma)
    at_points = periodic_interp(phases, sense, [point["phase"] for point in rest["points"]])
    white, flicker = ring_noise(rest["tables"], rest["devices"], at_points)
    return {
        "kick_phases": phases, "kick_steps": [row[1] for row in rows], "floor_steps": [row[2] for row in rows],
        "period": float(np.mean([row[3] for row in rows])), "sensitivity": sense, "charge_swing": swing,
        "isf_rms": isf_rms, "isf_dc": isf_dc, "linearity": linearity, "double_step": double_step,
        "ring_white": white, "ring_flicker": flicker, "ring_current": rest["current"],
        "ring_conductance": rest["conductance"], "node_cap_min": float(min(rest["capacitances"])),
        "node_cap_max": float(max(rest["capacitances"])), "pump_net": rest["pump_net"],
        "pump_frequencies": rest["pump"][0], "pump_density": rest["pump"][1],
        "regulator_frequencies": rest["regulator"][0], "regulator_density": rest["regulator"][1],
    }


def printed(text, names):
    """Values of lines 'name = value' in a log, in the order of names; each must appear once as a number."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$", line, re.I)
        if match and match.group(1).lower() in names:
            if match.group(1).lower() in found:
                raise NoiseError(f"{match.group(1)} is printed twice")
            try:
                found[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise NoiseError(f"{match.group(1)}: {match.group(2)!r} is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise NoiseError(f"the run printed no {', '.join(missing[:3])}")
    return [found[name] for name in names]


def checked_record(values):
    """A cached noise record: every value a finite number or a list of them."""
    if not isinstance(values, dict) or not values:
        raise ValueError("the record holds no figures")
    for name, value in values.items():
        numbers = value if isinstance(value, list) else [value]
        if not all(isinstance(number, (int, float)) and math.isfinite(number) for number in numbers):
            raise ValueError(f"{name} is not a finite number or list of them")
    return values


def floor_dbc(jitter, carrier):
    """Flat phase noise in dBc/Hz of white jitter of the given rms per edge, one edge per carrier period."""
    return 10 * math.log10((2 * math.pi * carrier * jitter) ** 2 / carrier)


def noise_sources(folder, header, netlist, vdd, fit_path, cache=CACHE, by=""):
    """The filled noise sources of the budget at one corner, the ring's gain in Hz per volt of vreg, and the figures
    read on the way, from the noise runs or from the cache where a bench has run them on the same inputs."""
    state = lock_state(fit_path)
    kelvin = header_kelvin(header)
    runner = Runner(folder, header, netlist, vdd, tap_blocks=False)
    own = runner.for_cells("noise", ["vco_core", "charge_pump", "regulator", "ring", *KIT_CELLS])
    options = {"state": {name: round(value, 9) if isinstance(value, float) else value for name, value in state.items()},
               "kick_charge": KICK_CHARGE, "kicks": KICKS_PER_RUN, "spacing": SPACING_PERIODS,
               "points": HOLD_POINTS, "step_share": STEP_SHARE}
    say(f"noise runs in band {state['band']} at icp {state['icp']}, vctrl {state['vctrl']:.4f} V, "
        f"vreg {state['vreg']:.4f} V")
    started = monotonic()
    figures = cached_fit(cache, fit_key("noise", own.deck_inputs, vdd, options), by, folder,
                         lambda: {**run_noise(own, state), "cpu_minutes": own.cpu_seconds / 60,
                                  "wall_minutes": (monotonic() - started) / 60},
                         "noise runs", checked_record)

    white = figures["ring_white"]
    sources = Sources(
        ring_dbc=10 * math.log10(white / (2 * math.pi * RING_OFFSET) ** 2 / 2),
        ring_offset_hz=RING_OFFSET,
        ring_corner_hz=figures["ring_flicker"] / white,
        r1_kelvin=kelvin,
        pump_a2=float(np.interp(math.log(RING_OFFSET), np.log(figures["pump_frequencies"]), figures["pump_density"])),
        pulse_share=state["pulse_share"],
        regulator_v2=float(np.interp(math.log(RING_OFFSET), np.log(figures["regulator_frequencies"]),
                                     figures["regulator_density"])),
        divider_dbc=floor_dbc(DIVIDER_JITTER, loop_model.REF_HZ),
        buffer_dbc=floor_dbc(BUFFER_JITTER, loop_model.TARGET_HZ),
        pump_table=(figures["pump_frequencies"], gated_pump(figures["pump_density"], state["pulse_share"])),
        regulator_table=(figures["regulator_frequencies"], figures["regulator_density"]),
    )
    describe(figures, sources)
    return sources, state["ring_gain"], figures


def describe(figures, sources):
    steps = np.abs(figures["kick_steps"])
    floor = np.sqrt(np.mean(np.square(figures["floor_steps"])))
    say(f"  ring node 0: {len(steps)} kicks of {KICK_CHARGE * 1e15:.0f} fC, edge shift up to "
        f"{steps.max() * 1e12:.2f} ps, "
        f"period {figures['period'] * 1e12:.1f} ps")
    say(f"  numerical floor: the same reading with no kick is {floor * 1e12:.3f} ps rms (at most "
        f"{np.max(np.abs(figures['floor_steps'])) * 1e12:.3f} ps) and is taken off each kick's reading")
    say(f"  linearity: {LINEAR_FACTOR * KICK_CHARGE * 1e15:.0f} fC at the largest shift moved the edges "
        f"{figures['linearity']:.3f} times as far as twice {KICK_CHARGE * 1e15:.0f} fC")
    say(f"  charge swing {figures['charge_swing'] * 1e15:.1f} fC, node capacitance "
        f"{figures['node_cap_min'] * 1e15:.0f} "
        f"to {figures['node_cap_max'] * 1e15:.0f} fF")
    say(f"  impulse sensitivity: rms {figures['isf_rms']:.4f}, dc {figures['isf_dc']:+.4f}")
    say(f"  free ring (estimate): {sources.ring_dbc:.1f} dBc/Hz at 1 MHz from white sources, flicker corner "
        f"{sources.ring_corner_hz / 1e3:.1f} kHz")
    say(f"  ring current {figures['ring_current'] * 1e3:.3f} mA, load conductance "
        f"{figures['ring_conductance'] * 1e3:.2f} mS;"
        f" vreg noise {math.sqrt(sources.regulator_v2) * 1e9:.2f} nV/rtHz at 1 MHz")
    say(f"  pump with a pulse on: {math.sqrt(sources.pump_a2) * 1e12:.2f} pA/rtHz at 1 MHz, net "
        f"{figures['pump_net'] * 1e6:+.3f} uA, on for {sources.pulse_share * 100:.2f} % of each reference period")
    say(f"  R1 at {sources.r1_kelvin:.1f} K, reference {sources.reference_dbc:.0f} dBc/Hz, divider and detector "
        f"{sources.divider_dbc:.1f} dBc/Hz and buffers {sources.buffer_dbc:.1f} dBc/Hz (stated estimates)")
    say(f"  noise runs: {figures['cpu_minutes']:.2f} CPU minutes and {figures['wall_minutes']:.2f} wall minutes in the "
        f"run that made them")


def run_name(corner):
    """The command and commit of a model bench run, for the phase noise table."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                                cwd=LEVELS[0].parent, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        commit = "an unknown commit"
    return f"signoff sim signoff/pll.toml model --corner {corner} at {commit}"


def report(path, jitter, parts, corner):
    """Print each source's jitter and share, and write the output phase noise by source as L(f) in dBc/Hz."""
    f = frequencies()
    run = run_name(corner)
    total = jitter["total"]
    say(f"jitter estimate from the ring's impulse sensitivity and .noise, not from a noisy transient "
        f"({INTEGRATE_FROM / 1e3:.0f} kHz to {INTEGRATE_TO / 1e6:.0f} MHz)")
    for name, value in sorted(((name, value) for name, value in jitter.items() if name != "total"),
                              key=lambda item: -item[1]):
        say(f"  {name}: {value * 1e12:.3f} ps rms, {100 * (value / total) ** 2:.1f} % of the power")
    names = list(parts)
    rows = ["# output phase noise by source, L(f) in dBc/Hz, estimate from the ring's impulse sensitivity and .noise",
            f"# {run}",
            "frequency_hz " + " ".join(names) + " total"]
    summed = sum(parts.values())
    for index, frequency in enumerate(f):
        values = [parts[name][index] for name in names] + [summed[index]]
        levels = [10 * math.log10(max(value / 2, 1e-300)) for value in values]
        rows.append(f"{frequency:.6g} " + " ".join(f"{level:.2f}" for level in levels))
    Path(path).write_text("\n".join(rows) + "\n")
    say(f"phase noise by source written to {path}")
