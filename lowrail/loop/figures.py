"""Loop bench figures and their bounds"""

import math
import tomllib
from pathlib import Path

from lowrail.loop.common import MEASURED_CYCLES, REF_HZ, REF_PERIOD, BenchError, say
from lowrail.measure import lock_figures, spur_dbc, supply_power
from lowrail.netlist import ROOT
from lowrail.waveform import crossings, window

LIMITS = ROOT / "signoff" / "pll.limits.toml"

# A numerical bound may take at most this share of the margin between its figure and the row's limit.
BOUND_SHARE = 0.5


def worse(values):
    """Name and value of the largest of several figures."""
    if not values:
        raise BenchError("no figure to choose from")
    for name, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BenchError(f"figure {name} is {value!r}, not a finite number")
    name = max(values, key=values.get)
    return name, values[name]


def row_limits(figure, path=LIMITS):
    """Tightest lower and upper limit of the rows that judge loop.figure, None where no row sets one."""
    try:
        rows = tomllib.loads(Path(path).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"cannot read the limits in {path}: {error}") from None
    rows = [row for row in rows if row.get("figure") == f"loop.{figure}"]
    if not rows:
        raise BenchError(f"no row in {path} judges loop.{figure}")
    lows = [row["min"] for row in rows if "min" in row]
    highs = [row["max"] for row in rows if "max" in row]
    return (max(lows) if lows else None), (min(highs) if highs else None)


def margin(value, low, high):
    """Distance from a figure to the nearer of its limits; negative where it misses one."""
    distances = [high - value] if high is not None else []
    distances += [value - low] if low is not None else []
    if not distances:
        raise BenchError("a row with neither limit has no margin")
    return min(distances)


def gate(figure, value, bound, limits=None):
    """Fail where a numerical bound takes more than BOUND_SHARE of its figure's margin to its row's limit.

    A figure that misses its row is left to the row, since no bound can mend it.
    """
    if not (math.isfinite(value) and math.isfinite(bound)):
        raise BenchError(f"{figure} is {value!r} with a bound of {bound!r}")
    low, high = limits if limits is not None else row_limits(figure)
    room = margin(value, low, high)
    if room <= 0:
        say(f"  {figure} {value:.4g} misses its row, so its bound of {abs(bound):.3g} is not judged")
        return
    say(f"  {figure} {value:.4g}: numerical bound {abs(bound):.3g} against {BOUND_SHARE:g} of its margin "
        f"{room:.4g}, {'holds' if abs(bound) <= BOUND_SHARE * room else 'fails'}")
    if abs(bound) > BOUND_SHARE * room:
        raise BenchError(f"{figure} is {value:.4g} with a numerical bound of {abs(bound):.3g}, more than "
                         f"{BOUND_SHARE:g} of its margin of {room:.4g} to its row")


def spur_bound(spur, floor):
    """Largest change in dB that a floor at floor dBc can make to a spur read at spur dBc."""
    if not (math.isfinite(spur) and math.isfinite(floor)):
        raise BenchError(f"a spur of {spur!r} dBc on a floor of {floor!r} dBc has no bound")
    return 20 * math.log10(1 + 10 ** ((floor - spur) / 20))


def lock_results(closed):
    """Lock figures of the settling run, each the worse of its own and its tightened rerun's."""
    original = lock_figures(closed["errors"][-MEASURED_CYCLES:])
    bound = closed["bound"]
    tightened = bound["tightened"]
    static = max((original["mean"], tightened["mean"]), key=abs)
    results = {
        "lock_error_ps": max(original["error"], tightened["error"]) * 1e12,
        "lock_wander_ps": max(original["wander"], tightened["wander"]) * 1e12,
        "static_phase_error_ps": static * 1e12,
        "numerical_bound_error_ps": bound["error"] * 1e12,
        "numerical_bound_static_ps": bound["static"] * 1e12,
        "numerical_bound_wander_ps": bound["wander"] * 1e12,
        "settle_change_ps": closed["change"] * 1e12,
        "extensions": closed["extensions"],
    }
    say(f"figures lock_error_ps, lock_wander_ps and static_phase_error_ps from runs {', '.join(closed['runs'])} and "
        f"their rerun {closed['prefix']}bound at half the step limit with bypass off, over the last {MEASURED_CYCLES} "
        "reference cycles, each the worse of the two; the numerical_bound figures are the rerun's changes")
    gate("lock_error_ps", results["lock_error_ps"], results["numerical_bound_error_ps"])
    gate("lock_wander_ps", results["lock_wander_ps"], results["numerical_bound_wander_ps"])
    gate("static_phase_error_ps", results["static_phase_error_ps"], results["numerical_bound_static_ps"])
    return results


def lock_readings(runner, run, free):
    """Spur and power in lock over a run's last cycles, beside the floor run's spur reader floor."""
    vdd = runner.vdd
    table, cycles = run["table"], run["cycles"]
    stop = min(run["stop"], float(table["time"][-1]))
    start = stop - cycles * REF_PERIOD
    power = supply_power(table["time"], table["i(vsupply)"], vdd, start, stop) * 1e3
    ph0 = window(crossings(table["time"], table["v(ph0)"], vdd / 2), start, stop)
    spur = spur_dbc(ph0, REF_HZ)
    bound = spur_bound(spur, free["floor"])
    say(f"figures ref_spur_dbc and power_mw from run {run['name']} over its last {cycles} reference cycles, in lock; "
        f"numerical_jitter_ps and spur_floor_dbc from run floor, the transistor ring with the pump off over "
        f"{len(free['edges'])} edges at the same {free['options'].name} options ({free['options']})")
    say(f"  spur {spur:.1f} dBc on a floor of {free['floor']:.1f} dBc, so the floor moves it by at most "
        f"{bound:.2f} dB")
    gate("ref_spur_dbc", spur, bound)
    return {"numerical_jitter_ps": free["jitter"] * 1e12, "power_mw": power, "ref_spur_dbc": spur,
            "spur_floor_dbc": free["floor"], "spur_bound_db": bound}


def step_bound(jitter, periods, step):
    """Bound on step_error_pct from the numerical error of a run of ring periods: twice the phase that the floor's
    cycle-to-cycle error builds up over them, as a share of the step."""
    if not (jitter >= 0 and periods > 0 and step > 0):
        raise BenchError(f"no step bound from a jitter of {jitter!r} over {periods!r} periods on a {step!r} s step")
    return 2 * math.sqrt(periods) * jitter / step * 100

