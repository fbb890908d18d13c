"""Closed-loop jitter transfer of the fitted loop"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

TARGET_HZ = 400e6
REF_HZ = 50e6
BANDS = ["00", "01", "11"]
PUMP_VOLTS = [0.80, 1.05, 1.30]
PUMP_NAMES = ["0v80", "1v05", "1v30"]

# icp code set by the sequencer for each band found
# The slower bands have the lower K_VCO at 400 MHz, so they get the larger pump current.
SEQUENCER_ICP = {"00": "10", "01": "01", "11": "00"}

# frequency grid, Hz
GRID_FROM = 1e3
GRID_TO = 1e9
GRID_PER_DECADE = 400


class LoopError(ValueError):
    """A fit that is missing, garbled, or gives a loop that cannot be judged."""


@dataclass
class Loop:
    icp: float
    r1: float
    c1: float
    c2: float
    kvco: float
    ratio: float
    ref_hz: float
    reg_bandwidth: float = math.inf
    delay: float = 0.0


def read_fit(path):
    """Names and values of a fit file, each line 'name value' with # comments."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise LoopError(f"cannot read the fit file {path}: {error.strerror}") from None
    values = {}
    for number, line in enumerate(lines, start=1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 2:
            raise LoopError(f"{path} line {number} is not 'name value': {line!r}")
        try:
            value = float(words[1])
        except ValueError:
            raise LoopError(f"{path} line {number}: {words[1]!r} is not a number") from None
        if not math.isfinite(value):
            raise LoopError(f"{path} line {number}: {words[1]!r} is not finite")
        if words[0] in values:
            raise LoopError(f"{path} gives {words[0]} twice")
        values[words[0]] = value
    return values


def need(fit, name):
    if name not in fit:
        raise LoopError(f"the fit file has no {name}")
    return fit[name]


def tuning(fit, band):
    """The band's tuning table as vreg points and ph0 frequencies."""
    vreg = np.array([need(fit, f"ring_vreg_{k}") for k in range(5)])
    freq = np.array([need(fit, f"ring_{band}_{k}") for k in range(5)])
    if np.any(np.diff(vreg) <= 0):
        raise LoopError("the tuning table's vreg points do not increase")
    return vreg, freq


def parabola(vreg, freq, c, v):
    """The parabola through table points c - 1, c and c + 1, at v."""
    x, y = vreg[c - 1:c + 2], freq[c - 1:c + 2]
    return (y[0] * (v - x[1]) * (v - x[2]) / ((x[0] - x[1]) * (x[0] - x[2]))
            + y[1] * (v - x[0]) * (v - x[2]) / ((x[1] - x[0]) * (x[1] - x[2]))
            + y[2] * (v - x[0]) * (v - x[1]) / ((x[2] - x[0]) * (x[2] - x[1])))


def frequency_at(vreg, freq, v):
    """The ring model's tuning curve: inside the table, the two parabolas around v blended by position (one parabola
    in the end segments); outside, the end segments extended as lines."""
    last = len(vreg) - 2
    k = int(np.clip(np.searchsorted(vreg, v) - 1, 0, last))
    w = (v - vreg[k]) / (vreg[k + 1] - vreg[k])
    if w < 0 or w > 1:
        return freq[k] + (freq[k + 1] - freq[k]) * w
    if k == 0:
        return parabola(vreg, freq, 1, v)
    if k == last:
        return parabola(vreg, freq, last, v)
    return (1 - w) * parabola(vreg, freq, k, v) + w * parabola(vreg, freq, k + 1, v)


def search_band(fit):
    """The band whose frequency at the preset vctrl is nearest the target, as the band search keeps it."""
    vreg = need(fit, "reg_gain") * need(fit, "v_preset") + need(fit, "reg_offset")
    distance = {band: abs(frequency_at(*tuning(fit, band), vreg) - TARGET_HZ) for band in BANDS}
    return min(BANDS, key=distance.get)


def lock_point(fit, band):
    """vreg at the target frequency in a band, and the slope of the table there in Hz/V."""
    vreg, freq = tuning(fit, band)
    if np.any(np.diff(freq) <= 0):
        raise LoopError(f"band {band} does not tune upwards with vreg, so the loop's sign is wrong")
    if not freq[0] <= TARGET_HZ <= freq[-1]:
        raise LoopError(f"{TARGET_HZ / 1e6:.0f} MHz lies outside band {band} over its table")
    # bisection on the rising curve, then its slope there
    low, high = vreg[0], vreg[-1]
    for _ in range(60):
        middle = (low + high) / 2
        if frequency_at(vreg, freq, middle) < TARGET_HZ:
            low = middle
        else:
            high = middle
    point = (low + high) / 2
    step = 1e-4
    slope = (frequency_at(vreg, freq, point + step) - frequency_at(vreg, freq, point - step)) / (2 * step)
    if slope <= 0:
        raise LoopError(f"band {band} does not tune upwards at {point:.3f} V")
    return point, slope


def pump_current(fit, icp, vctrl):
    """Mean of the up and down currents of a code at vctrl, trim 100."""
    up = [need(fit, f"icp_up_{icp}_{name}") for name in PUMP_NAMES]
    down = [need(fit, f"icp_dn_{icp}_{name}") for name in PUMP_NAMES]
    clipped = min(max(vctrl, PUMP_VOLTS[0]), PUMP_VOLTS[-1])
    return (np.interp(clipped, PUMP_VOLTS, up) + np.interp(clipped, PUMP_VOLTS, down)) / 2


def divide_ratio(fit):
    """The divider's ratio, a whole number that the fit measures from edge counts."""
    measured = need(fit, "div_ratio")
    if abs(measured - round(measured)) > 0.01 or round(measured) < 1:
        raise LoopError(f"div_ratio {measured} is not a whole number")
    return round(measured)


def fitted_loop(fit, band=None, icp=None):
    """The loop at the band and icp the sequencer would choose, with its regulator pole and sampling delay."""
    band = band or search_band(fit)
    icp = icp or SEQUENCER_ICP[band]
    vreg, slope = lock_point(fit, band)
    gain = need(fit, "reg_gain")
    vctrl = (vreg - need(fit, "reg_offset")) / gain
    loop = Loop(
        icp=pump_current(fit, icp, vctrl),
        r1=need(fit, "r1"),
        c1=need(fit, "c1"),
        c2=need(fit, "c2"),
        kvco=slope * gain,
        ratio=divide_ratio(fit),
        ref_hz=REF_HZ,
        reg_bandwidth=need(fit, "reg_bandwidth"),
        delay=0.5 / REF_HZ,
    )
    return loop, {"band": band, "icp": icp, "vctrl": vctrl}


def lock_vctrl(fit_path, band=None):
    """The band and the vctrl at which the fitted model runs at 400 MHz."""
    fit = read_fit(fit_path)
    band = band or search_band(fit)
    vreg, _ = lock_point(fit, band)
    return band, (vreg - need(fit, "reg_offset")) / need(fit, "reg_gain")


def open_loop(loop, f):
    """Open-loop gain at f: detector and pump, filter impedance, regulator, oscillator and divider."""
    if loop.icp <= 0 or loop.kvco <= 0 or loop.r1 <= 0 or loop.c1 <= 0 or loop.c2 < 0 or loop.ratio <= 0:
        raise LoopError(f"the loop's gains must be positive: {loop}")
    s = 2j * math.pi * np.asarray(f, dtype=float)
    series = loop.c1 * loop.c2 / (loop.c1 + loop.c2)
    filter_impedance = (1 + s * loop.r1 * loop.c1) / (s * (loop.c1 + loop.c2) * (1 + s * loop.r1 * series))
    regulator = 1 / (1 + s / (2 * math.pi * loop.reg_bandwidth))
    oscillator = 2 * math.pi * loop.kvco / s
    return loop.icp / (2 * math.pi) * filter_impedance * regulator * oscillator / loop.ratio * np.exp(-s * loop.delay)


def jitter_transfer(loop, f):
    """Output phase over reference phase, divided by the ratio so that it is 1 at low frequency."""
    gain = open_loop(loop, f)
    return gain / (1 + gain)


def error_transfer(loop, f):
    """Phase error at the detector over reference phase, 1 - jitter_transfer."""
    return 1 / (1 + open_loop(loop, f))


def open_loop_phase_deg(loop, f):
    """Phase of the open-loop gain, summed by parts so that it never wraps."""
    w = 2 * math.pi * np.asarray(f, dtype=float)
    series = loop.c1 * loop.c2 / (loop.c1 + loop.c2)
    radians = (-math.pi + np.arctan(w * loop.r1 * loop.c1) - np.arctan(w * loop.r1 * series)
               - np.arctan(w / (2 * math.pi * loop.reg_bandwidth)) - w * loop.delay)
    return np.degrees(radians)


def bisect_log(function, low, high, count=80):
    """The frequency between low and high where function changes sign, by bisection on a log scale."""
    if np.sign(function(low)) == np.sign(function(high)):
        raise LoopError(f"no crossing between {low:.3g} and {high:.3g} Hz")
    for _ in range(count):
        middle = math.sqrt(low * high)
        if np.sign(function(middle)) == np.sign(function(low)):
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def figures(loop):
    """Peaking, -3 dB bandwidth, unity-gain frequency and phase margin of a loop."""
    grid = np.logspace(math.log10(GRID_FROM), math.log10(GRID_TO), int(GRID_PER_DECADE * math.log10(GRID_TO / GRID_FROM)) + 1)

    # crossover and margin
    crossover = bisect_log(lambda f: abs(open_loop(loop, f)) - 1, GRID_FROM, GRID_TO)
    margin = 180 + float(open_loop_phase_deg(loop, crossover))
    if margin <= 0:
        raise LoopError(f"the loop is unstable, phase margin {margin:.1f} degrees")

    # peak of the jitter transfer, refined on a finer grid around the coarse peak
    magnitude = np.abs(jitter_transfer(loop, grid))
    index = int(np.argmax(magnitude))
    fine = np.logspace(math.log10(grid[max(index - 1, 0)]), math.log10(grid[min(index + 1, len(grid) - 1)]), 2001)
    fine_magnitude = np.abs(jitter_transfer(loop, fine))
    peak_at = fine[int(np.argmax(fine_magnitude))]
    peaking = 20 * math.log10(float(np.max(fine_magnitude)))

    # -3 dB point above the peak
    bandwidth = bisect_log(lambda f: abs(jitter_transfer(loop, f)) - 1 / math.sqrt(2), max(peak_at, GRID_FROM), GRID_TO)
    return {
        "peaking_db": peaking,
        "peak_hz": peak_at,
        "bandwidth_hz": bandwidth,
        "crossover_hz": crossover,
        "phase_margin_deg": margin,
    }


def loop_figures(fit_path, band=None, icp=None):
    """Figures of the fitted loop at the sequencer's band and icp, with the settings used."""
    fit = read_fit(fit_path)
    loop, setting = fitted_loop(fit, band, icp)
    results = figures(loop)
    results.update(setting)
    results["icp_amps"] = loop.icp
    results["kvco_hz_per_v"] = loop.kvco
    return results


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("fit", help="fit file")
    parser.add_argument("--band", choices=BANDS, help="band instead of the sequencer's")
    parser.add_argument("--icp", choices=["00", "01", "10", "11"], help="icp code instead of the sequencer's")
    arguments = parser.parse_args()
    results = loop_figures(arguments.fit, arguments.band, arguments.icp)
    print(f"band {results['band']}, icp {results['icp']} ({results['icp_amps'] * 1e6:.2f} uA), "
          f"K_VCO {results['kvco_hz_per_v'] / 1e9:.3f} GHz/V, vctrl {results['vctrl']:.4f} V")
    print(f"peaking_db = {results['peaking_db']:.4g}")
    print(f"phase_margin_deg = {results['phase_margin_deg']:.4g}")
    print(f"bandwidth_mhz = {results['bandwidth_hz'] / 1e6:.4g}")
    print(f"crossover_mhz = {results['crossover_hz'] / 1e6:.4g}")


if __name__ == "__main__":
    try:
        main()
    except LoopError as error:
        print(f"loop model failed: {error}", file=sys.stderr)
        sys.exit(1)
