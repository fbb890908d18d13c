"""Loop filter fit"""

import math
from pathlib import Path

import numpy as np

from lowrail.fit.deck import FitError
from lowrail.fit.measures import exponential_tau, printed_values
from lowrail.waveform import read_table

FILTER_FREQUENCIES = (1e3, 100e6, 10)
FIT_PASSES = 6
PRESET_START = 0.80
PRESET_RUN = 600e-9


def read_response(path):
    """(frequency, complex value) from an ngspice wrdata file of an AC run with one real and one imaginary column."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise FitError(f"cannot read {path}: {error.strerror}") from None
    if not lines or lines[0].split()[:1] != ["frequency"] or len(lines[0].split()) != 3:
        raise FitError(f"{path} has no frequency, real and imaginary header")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise FitError(f"{path} line {number}: not a number") from None
        if len(words) != 3:
            raise FitError(f"{path} line {number}: {len(words)} columns, expected 3")
    data = np.array(rows)
    if len(rows) < 3 or not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise FitError(f"{path} holds no usable response")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def filter_fit(frequency, admittance):
    """(r1, c1, c2) of R1 in series with C1, with C2 across, from the admittance at vctrl.

    Y (1 + s R1 C1) = s (C1 + C2) + s^2 R1 C1 C2 is linear in a = R1 C1, b = C1 + C2 and c = R1 C1 C2. Each pass
    weights the rows by the last pass's 1 / |1 + s a|, so that the fit minimises the error in Y itself.
    """
    omega = 2 * math.pi * np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if len(omega) < 3 or len(omega) != len(admittance) or not np.all(np.isfinite(admittance)):
        raise FitError("the filter response needs three finite points or more")
    s = 1j * omega
    columns = np.stack([-s * admittance, s, s * s], axis=1)
    weight = 1 / np.abs(admittance)
    for _ in range(FIT_PASSES):
        weighted = columns * weight[:, None]
        rows = np.concatenate([weighted.real, weighted.imag])
        target = np.concatenate([(admittance * weight).real, (admittance * weight).imag])
        norms = np.linalg.norm(rows, axis=0)
        solution, *_ = np.linalg.lstsq(rows / norms, target, rcond=None)
        a, b, c = solution / norms
        if a <= 0 or b <= 0 or c <= 0:
            raise FitError("the filter response does not fit R1, C1 and C2")
        weight = 1 / (np.abs(admittance) * np.abs(1 + s * a))
    c2 = c / a
    c1 = b - c2
    if c1 <= 0:
        raise FitError("the filter response gives no C1")
    return a / c1, c1, c2


def fit_filter(runner):
    """R1, C1 and C2 from the admittance at vctrl, and the preset level and time constant."""
    vdd = runner.vdd
    low, high, per_decade = FILTER_FREQUENCIES
    path = runner.folder / "fit_filter_ac.txt"
    preset_path = runner.folder / "fit_filter_preset.txt"
    path.unlink(missing_ok=True)
    preset_path.unlink(missing_ok=True)
    body = f"""
* response: vctrl driven by the bench, preset low, idle pump on the node
vac vctrl 0 dc 1.05 ac 1
vpreset_off preset_off 0 0
xfilter vctrl preset_off vdd 0 loop_filter
vidle_off idle_off 0 0
vidle_on idle_on 0 {vdd}
vicp0 icp0 0 {vdd}
vtrim2 trim2 0 {vdd}
xpump idle_off idle_on idle_off idle_on vctrl idle_off icp0 trim2 idle_off idle_off vdd 0 charge_pump
cwire vctrl 0 20f

* preset: a second filter, loaded the same way, settling from the bottom of the window
vpreset_on preset_on 0 {vdd}
xpreset held preset_on vdd 0 loop_filter
xpump_held idle_off idle_on idle_off idle_on held idle_off icp0 trim2 idle_off idle_off vdd 0 charge_pump
cwire_held held 0 20f
.ic v(held)={PRESET_START} v(xpreset.vc1)={PRESET_START}
"""
    control = f"""op
let v_preset_op = v(held)
print v_preset_op
ac dec {per_decade} {low:g} {high:g}
let admittance = -i(vac)
set wr_singlescale
set wr_vecnames
wrdata {path} real(admittance) imag(admittance)
tran 1n {PRESET_RUN:.6g} 0 2n
wrdata {preset_path} v(held)"""
    text = runner.run("filter", body, control)
    printed_values(text, ["v_preset_op"])
    r1, c1, c2 = filter_fit(*read_response(path))

    # preset time constant of the filter's capacitance
    preset = read_table(preset_path, ["v(held)"])
    final = float(np.mean(preset["v(held)"][preset["time"] > 0.9 * PRESET_RUN]))
    tau = exponential_tau(preset["time"], preset["v(held)"], 0, final)
    return {"r1": r1, "c1": c1, "c2": c2, "r_preset": tau / (c1 + c2), "v_preset": final}
