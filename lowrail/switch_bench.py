"""Clock switch bench"""

import os
import re
import sys
from pathlib import Path

from lowrail import ngspice
from lowrail.fit import FitError, includes, printed_values, write_kit_cells
from lowrail.netlist import ROOT

DUTY_DECK = ROOT / "benches" / "switch_duty.sp"
CASES_DECK = ROOT / "benches" / "switch.sp"
KIT_CELLS = ["sky130_fd_sc_hd__clkbuf_2", "sky130_fd_sc_hd__mux2_1"]
PERIOD = 2.5e-9
EDGE = 60e-12
HIGH_PARAM = re.compile(r"^\.param pll_high=\S+$", re.M)

DUTY_FIGURES = ["ph0_duty_pct", "tap_duty_pct", "duty_mhz", "duty_vctrl"]
CASE_FIGURES = ["min_pulse_ns", "switch_cases", "switch_failures", "runt_pulses", "counted_pulses", "race_delta_ps",
                "latch_margin_ps", "pll_to_out_ps", "ref_to_out_ps", "pll_duty_pct"]


class BenchError(RuntimeError):
    """A part of the switch bench that failed."""


def say(text):
    print(text, flush=True)


def high_time(duty_pct):
    """pll source's high time for ph0's duty cycle: its flat top and one edge lie above the 50 % level."""
    if not 10 < duty_pct < 90:
        raise BenchError(f"ph0 is high for {duty_pct:g} % of the period, outside 10 to 90 %")
    return duty_pct / 100 * PERIOD - EDGE


def with_high_time(deck, high):
    """The cases deck with pll_high set; the deck must hold exactly one .param pll_high line."""
    found = HIGH_PARAM.findall(deck)
    if len(found) != 1:
        raise BenchError(f"the cases deck holds {len(found)} .param pll_high lines, 1 expected")
    return HIGH_PARAM.sub(f".param pll_high={high:.6e}", deck)


def compose(title, preamble, deck):
    """A runnable deck: the deck's title line, then the kit, the cells and the levels, then its body."""
    lines = deck.split("\n", 1)
    if len(lines) < 2 or not lines[0].strip():
        raise BenchError(f"{title}: the deck has no title line and body")
    return f"{lines[0]}\n{preamble}\n{lines[1]}"


def run_deck(folder, name, text, figures):
    """Run one deck in folder and return its printed figures."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    code, cpu, log = ngspice.run(deck, folder / f"{name}.log", folder)
    say(f"  {name} took {cpu / 60:.2f} CPU minutes")
    if problem := ngspice.failure(code, log):
        raise BenchError(f"ngspice failed in {name}: {problem}")
    try:
        return printed_values(log, figures)
    except FitError as error:
        raise BenchError(f"{name}: {error}") from None


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    say(f"switch bench at {os.environ.get('SIGNOFF_CORNER', '?')}")

    # write the kit cells that the netlist lacks
    kit = write_kit_cells(folder, "switch_kit_cells.spice", KIT_CELLS, netlist.read_text(), "switch")
    preamble = includes(header, kit, netlist)

    # measure ph0's duty cycle on the core
    say("running the duty deck")
    duty = run_deck(folder, "switch_duty", compose("duty", preamble, DUTY_DECK.read_text()), DUTY_FIGURES)
    high = high_time(duty["ph0_duty_pct"])
    say(f"ph0 high for {duty['ph0_duty_pct']:.4f} %, pll source high for {high * 1e9:.4f} ns")

    # run the switch cases from a source with that duty cycle
    say("running the switch cases")
    cases = with_high_time(compose("cases", preamble, CASES_DECK.read_text()), high)
    results = run_deck(folder, "switch_cases", cases, CASE_FIGURES)

    # report
    for name, value in {**duty, **results}.items():
        say(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, FitError, OSError, KeyError) as error:
        print(f"switch bench failed: {error}", file=sys.stderr)
        sys.exit(1)
