"""Detector fit"""

import math

import numpy as np

from lowrail.fit.deck import EDGE, REF_PERIOD, SOURCE_OHMS, TAP_PERIOD, FitError, clock, pwl, say
from lowrail.fit.measures import edge_delays, pulse_widths
from lowrail.waveform import WaveformError, crossings, period, window

# detector inputs, named once so that a move of the fb retiming is one line here
DETECTOR_REF = "xpfd.ref_retimed"
DETECTOR_FB = "fb_retimed"

# wire estimates on the detector, pump and divider nets, as in the core
CORE_WIRES = """cwire_up up 0 4f
cwire_upb upb 0 4f
cwire_dn dn 0 4f
cwire_dnb dnb 0 4f
cwire_fb_retimed fb_retimed 0 6f
cwire_fb fb 0 20f
cclk_out clk_out 0 20f
cdiv2 clk_div2 0 20f"""

# detector offset run
# After a cycle placed at zero, one reference cycle is placed at each of these phase errors (fb late), around the
# 21 to 29 ps at which the two-run form's settling run locks at the three corners. The first cycle is left out,
# because at ss_125C_1v71 it carried 0.13 fC more than the same lead later. vctrl is held at the window's middle.
OFFSET_ERRORS = [-20e-12, 0.0, 20e-12, 40e-12, 60e-12, 80e-12]
OFFSET_VCTRL = 1.05
OFFSET_ICP = "01"
# At ss_125C_1v71 a 20 ps step limit read the balance 0.4 ps from a 10 ps one, at half the cost.
OFFSET_STEP = 20e-12
FIRST_CYCLE = 10e-9


def reset_delay(time, up, dn, level, start, stop):
    """Mean width of the later-rising of each up pulse and the dn pulse that overlaps it, which is the reset delay.

    A dn pulse with no up pulse over it (fb faster than the reference) is passed over.
    """
    ups = pulse_widths(time, up, level, start, stop)
    dns = pulse_widths(time, dn, level, start - REF_PERIOD, stop)
    if not ups:
        raise WaveformError(f"no up pulse between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    widths = []
    for up_rise, up_width in ups:
        overlapping = [(rise, width) for rise, width in dns if rise < up_rise + up_width and rise + width > up_rise]
        if len(overlapping) != 1:
            raise WaveformError(f"{len(overlapping)} dn pulses overlap the up pulse at {up_rise * 1e9:.3f} ns")
        dn_rise, dn_width = overlapping[0]
        widths.append(dn_width if dn_rise > up_rise else up_width)
    return float(np.mean(widths))


def balance_error(errors, charges):
    """Phase error at which the net charge is zero, by a line between the two readings that bracket it."""
    errors, charges = np.asarray(errors, dtype=float), np.asarray(charges, dtype=float)
    if len(errors) < 2 or len(errors) != len(charges):
        raise FitError("the charge balance needs two readings or more, each with an error and a charge")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges))):
        raise FitError("a charge or phase error is not finite")
    order = np.argsort(errors)
    errors, charges = errors[order], charges[order]
    if np.any(np.diff(charges) <= 0):
        raise FitError("the net charge does not rise with the phase error")
    if not charges[0] < 0 < charges[-1]:
        raise FitError(f"the net charge keeps one sign from {errors[0] * 1e12:.0f} to {errors[-1] * 1e12:.0f} ps")
    return float(np.interp(0.0, charges, errors))


def core_codes(vdd, icp, trim="100"):
    """Sources of the pump code, the trim and the clock switch's idle controls."""
    return f"""vicp1 icp1 0 {vdd if icp[0] == "1" else 0}
vicp0 icp0 0 {vdd if icp[1] == "1" else 0}
vtrim2 trim2 0 {vdd if trim[0] == "1" else 0}
vtrim1 trim1 0 {vdd if trim[1] == "1" else 0}
vtrim0 trim0 0 {vdd if trim[2] == "1" else 0}
vselect select 0 0
vref_lost ref_lost 0 0"""


def fit_detector(runner, offset_at=OFFSET_VCTRL, offset_icp=OFFSET_ICP):
    """Detector, pump, filter, divider and switch from a tap clock and a reference. The charge balance is found with
    vctrl held at offset_at and the pump at code offset_icp."""
    figures, timing = detector_probe(runner)
    figures["pfd_offset"] = detector_offset(runner, *timing, offset_at, offset_icp)
    return figures


def detector_probe(runner):
    """Reset delays, guard time, path delays and ratios, with the divider's timing that a balance run needs: the
    first fb edge, the fb period and the reference's lag from its source to the detector."""
    vdd, level = runner.vdd, runner.vdd / 2
    high = f"{vdd}"

    # Two reference cycles at the short reset and one at the long, then the divider is held in reset, fb stops and
    # the held up pulse trips the guard. The reference leads fb at the detector by about 0.4 ns. pump_en drops and
    # guard_clr pulses just before the guard is enabled, so that a dn pulse left over from a fast fb cannot trip it.
    long_on, guard_on, stop = 42.5e-9, 62.5e-9, 76e-9
    body = f"""
* tap from a 50 Ohm source through a kit buffer, loaded by the divider and switch
{clock("tap", "tap_pad", vdd, 0, TAP_PERIOD)}
xtap_buffer tap_pad 0 0 vdd vdd tap sky130_fd_sc_hd__clkbuf_2
ctap_wire tap 0 8f

* reference from a 50 Ohm source through a pad receiver, falling once before its first rise
vref ref_source 0 pwl(0 {high} 1n {high} {1e-9 + EDGE:.6g} 0 {12.4e-9 - EDGE / 2:.6g} 0 {12.4e-9 + EDGE / 2:.6g} {high}
+ {22.4e-9 - EDGE / 2:.6g} {high} {22.4e-9 + EDGE / 2:.6g} 0 {32.4e-9 - EDGE / 2:.6g} 0 r={12.4e-9 - EDGE / 2:.6g})
rref ref_source ref_pad {SOURCE_OHMS}
xreceiver ref_pad 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_2

* controls
vrst_n rst_n 0 {pwl([(0, 0), (2e-9, 0), (2.1e-9, vdd), (guard_on, vdd), (guard_on + 0.1e-9, 0)])}
vswitch_rst_n switch_rst_n 0 {pwl([(0, 0), (2e-9, 0), (2.1e-9, vdd)])}
vpump_en pump_en 0 {pwl([(0, 0), (3e-9, 0), (3.1e-9, vdd), (guard_on - 3e-9, vdd), (guard_on - 2.9e-9, 0),
                           (guard_on - 1e-9, 0), (guard_on - 0.9e-9, vdd)])}
vguard_clr guard_clr 0 {pwl([(0, vdd), (2e-9, vdd), (2.1e-9, 0), (guard_on - 2e-9, 0), (guard_on - 1.9e-9, vdd),
                             (guard_on - 1.5e-9, vdd), (guard_on - 1.4e-9, 0)])}
vguard_en guard_en 0 {pwl([(0, 0), (guard_on, 0), (guard_on + 0.1e-9, vdd)])}
vpfd_long pfd_long 0 {pwl([(0, 0), (long_on, 0), (long_on + 0.1e-9, vdd), (guard_on, vdd), (guard_on + 0.1e-9, 0)])}
vpreset preset 0 {high}
{core_codes(vdd, "01")}

* blocks as wired in the core, the filter held at its preset
xpfd ref fb_retimed pump_en pfd_long guard_en guard_clr up upb dn dnb guard vdd 0 pfd
xpump up upb dn dnb vctrl icp1 icp0 trim2 trim1 trim0 vdd 0 charge_pump
xfilter vctrl preset vdd 0 loop_filter
xdivider tap rst_n fb_retimed fb clk_div2 vdd 0 divider
xswitch tap ref select ref_lost switch_rst_n clk_out vdd 0 clock_switch
{CORE_WIRES}
.ic v(vctrl)=1.05 v(xfilter.vc1)=1.05
"""
    saved = ["v(tap)", "v(ref_source)", "v(ref)", f"v({DETECTOR_REF})", f"v({DETECTOR_FB})", "v(up)", "v(dn)",
             "v(guard)", "v(clk_out)", "v(clk_div2)"]
    table = runner.table("detector", body, stop, 20e-12, saved)
    time = table["time"]
    up, dn = table["v(up)"], table["v(dn)"]

    # reset delays, skipping the first cycle
    tau = reset_delay(time, up, dn, level, 25e-9, long_on)
    tau_long = reset_delay(time, up, dn, level, long_on + 5e-9, guard_on)

    # guard trip from the held up pulse
    held = pulse_widths(time, up, level, guard_on, stop)
    trips = window(crossings(time, table["v(guard)"], level), guard_on, stop)
    if len(held) != 1 or len(trips) != 1:
        raise WaveformError(f"{len(held)} held up pulses and {len(trips)} guard trips after the divider stops")
    t_guard = trips[0] - held[0][0]

    # path delays
    ref_delay = edge_delays(time, table["v(ref)"], table[f"v({DETECTOR_REF})"], level, level, 25e-9, guard_on)
    fb_delay = edge_delays(time, table["v(tap)"], table[f"v({DETECTOR_FB})"], level, level, 25e-9, guard_on)
    switch_delay = edge_delays(time, table["v(tap)"], table["v(clk_out)"], level, level, 25e-9, guard_on)

    # ratios
    tap_period = period(window(crossings(time, table["v(tap)"], level), 25e-9, guard_on))
    fb_period = period(window(crossings(time, table[f"v({DETECTOR_FB})"], level), 5e-9, guard_on))
    div2_period = period(window(crossings(time, table["v(clk_div2)"], level), 25e-9, guard_on))

    # charge balance on the same divider timing, from the reference source to the detector
    first_fb = window(crossings(time, table[f"v({DETECTOR_FB})"], level), 5e-9, guard_on)[0]
    ref_lag = edge_delays(time, table["v(ref_source)"], table[f"v({DETECTOR_REF})"], level, level, 25e-9, guard_on)
    figures = {
        "tau_pfd": tau, "tau_pfd_long": tau_long, "t_guard": t_guard, "ref_delay": ref_delay, "fb_delay": fb_delay,
        "div_ratio": fb_period / tap_period, "div2_ratio": div2_period / tap_period, "switch_delay": switch_delay,
    }
    return figures, (first_fb, fb_period, ref_lag)


def detector_offset(runner, first_fb, fb_period, ref_lag, vctrl, icp, trim="100", long_reset=False,
                    errors=OFFSET_ERRORS, name="detector_offset"):
    """Phase error, fb late, at which the detector and pump put no net charge on a held vctrl, with the pump at code
    icp and trim, and the short or the long reset."""
    return balance_error(*balance_readings(runner, first_fb, fb_period, ref_lag, vctrl, icp, trim, long_reset, errors,
                                           name))


def balance_readings(runner, first_fb, fb_period, ref_lag, vctrl, icp, trim, long_reset, errors, name):
    """Phase error and net charge of each placed cycle of a balance run, the warm-up cycle left out.

    The run shares the detector deck's tap, divider and reset, so fb reaches the detector at the same times, and
    each reference edge is placed ref_lag ahead of the detector input at its planned error.
    """
    vdd, level = runner.vdd, runner.vdd / 2
    planned = [0.0] + list(errors)
    first = first_fb + math.ceil((FIRST_CYCLE - first_fb) / fb_period) * fb_period
    fb_edges = first + fb_period * np.arange(len(planned))

    # reference falling once before its first rise, then one rise for each planned error
    points = [(0, vdd), (1e-9, vdd), (1e-9 + EDGE, 0)]
    for fb_edge, error in zip(fb_edges, planned):
        rise = fb_edge - error - ref_lag
        points += [(rise - EDGE / 2, 0), (rise + EDGE / 2, vdd), (rise + fb_period / 2 - EDGE / 2, vdd),
                   (rise + fb_period / 2 + EDGE / 2, 0)]
    stop = fb_edges[-1] + fb_period / 2
    body = f"""
* tap from a 50 Ohm source through a kit buffer, loaded by the divider and switch
{clock("tap", "tap_pad", vdd, 0, TAP_PERIOD)}
xtap_buffer tap_pad 0 0 vdd vdd tap sky130_fd_sc_hd__clkbuf_2
ctap_wire tap 0 8f

* reference from a 50 Ohm source through a pad receiver
vref ref_source 0 {pwl(points)}
rref ref_source ref_pad {SOURCE_OHMS}
xreceiver ref_pad 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_2

* controls
vrst_n rst_n 0 {pwl([(0, 0), (2e-9, 0), (2.1e-9, vdd)])}
vpump_en pump_en 0 {pwl([(0, 0), (3e-9, 0), (3.1e-9, vdd)])}
vguard_clr guard_clr 0 {pwl([(0, vdd), (2e-9, vdd), (2.1e-9, 0)])}
vguard_en guard_en 0 0
vpfd_long pfd_long 0 {vdd if long_reset else 0}
{core_codes(vdd, icp, trim)}

* blocks as wired in the core, vctrl held by the bench so that its current is the pump's
xpfd ref fb_retimed pump_en pfd_long guard_en guard_clr up upb dn dnb guard vdd 0 pfd
xpump up upb dn dnb vctrl icp1 icp0 trim2 trim1 trim0 vdd 0 charge_pump
vhold vctrl 0 {vctrl:.6g}
xdivider tap rst_n fb_retimed fb clk_div2 vdd 0 divider
xswitch tap ref select ref_lost rst_n clk_out vdd 0 clock_switch
{CORE_WIRES}
"""
    saved = [f"v({DETECTOR_REF})", f"v({DETECTOR_FB})", "i(vhold)"]
    table = runner.table(name, body, stop, OFFSET_STEP, saved)
    time, current = table["time"], table["i(vhold)"]
    ref_edges = crossings(time, table[f"v({DETECTOR_REF})"], level)
    fb_found = crossings(time, table[f"v({DETECTOR_FB})"], level)

    # phase error and net charge of each placed cycle, the warm-up cycle left out
    errors, charges = [], []
    for fb_edge in fb_edges[1:]:
        near_ref = window(ref_edges, fb_edge - fb_period / 4, fb_edge + fb_period / 4)
        near_fb = window(fb_found, fb_edge - fb_period / 4, fb_edge + fb_period / 4)
        if len(near_ref) != 1 or len(near_fb) != 1:
            raise WaveformError(f"{len(near_ref)} reference and {len(near_fb)} fb edges at the detector near "
                                f"{fb_edge * 1e9:.2f} ns, one of each expected")
        inside = (time >= fb_edge - fb_period / 4) & (time <= fb_edge + 3 * fb_period / 4)
        errors.append(near_fb[0] - near_ref[0])
        charges.append(np.trapezoid(current[inside], time[inside]))
    say(f"  {name} run: " + ", ".join(f"{error * 1e12:.1f} ps {charge * 1e15:+.2f} fC"
                                              for error, charge in zip(errors, charges)))
    return errors, charges
