"""Charge pump fit"""

from lowrail.fit.deck import FitError
from lowrail.fit.file import ICP_CODES, PUMP_VOLTS
from lowrail.fit.measures import line_fit, printed_values

TRIM_CODES = [f"{code:03b}" for code in range(8)]


def pump_tag(side, code, volts):
    return f"icp_{side}_{code}_{volts:.2f}".replace(".", "v")


def pump_deck(vdd):
    """The pump between ideal supplies on vctrl, its switches driven through kit inverters, with up_on, dn_on, the icp
    code and the trim as parameters for alterparam."""
    return f"""
.param up_on=1 dn_on=0 icp1_set=0 icp0_set=1 trim2_set=1 trim1_set=0 trim0_set=0

* switch drive through kit inverters
vup_in up_in 0 {{{vdd}*(1-up_on)}}
vupb_in upb_in 0 {{{vdd}*up_on}}
vdn_in dn_in 0 {{{vdd}*(1-dn_on)}}
vdnb_in dnb_in 0 {{{vdd}*dn_on}}
vdriver vdriver 0 {vdd}
xdrive_up up_in 0 0 vdriver vdriver up sky130_fd_sc_hd__inv_2
xdrive_upb upb_in 0 0 vdriver vdriver upb sky130_fd_sc_hd__inv_2
xdrive_dn dn_in 0 0 vdriver vdriver dn sky130_fd_sc_hd__inv_2
xdrive_dnb dnb_in 0 0 vdriver vdriver dnb sky130_fd_sc_hd__inv_2

* settings
vicp1 icp1 0 {{{vdd}*icp1_set}}
vicp0 icp0 0 {{{vdd}*icp0_set}}
vtrim2 trim2 0 {{{vdd}*trim2_set}}
vtrim1 trim1 0 {{{vdd}*trim1_set}}
vtrim0 trim0 0 {{{vdd}*trim0_set}}

* vctrl held by the bench, so its current is the pump's
vctrl vctrl 0 1.05
xpump up upb dn dnb vctrl icp1 icp0 trim2 trim1 trim0 vdd 0 charge_pump
"""


def fit_pump(runner):
    """Up and down currents at every icp code over the window, and the trim step, as operating points."""
    body = pump_deck(runner.vdd)
    lines = []
    names = []

    # icp codes, each side, over the window
    for code in ICP_CODES:
        for side, up_on, dn_on in (("up", 1, 0), ("dn", 0, 1)):
            lines += [f"alterparam icp1_set={code[0]}", f"alterparam icp0_set={code[1]}",
                      f"alterparam up_on={up_on}", f"alterparam dn_on={dn_on}", "reset"]
            for volts in PUMP_VOLTS:
                tag = pump_tag(side, code, volts)
                names.append(tag)
                lines += [f"alter vctrl dc={volts}", "op", f"let {tag} = i(vctrl)", f"print {tag}"]

    # trim codes, up side at icp 01 and 1.05 V
    lines += ["alterparam icp1_set=0", "alterparam icp0_set=1", "alterparam up_on=1", "alterparam dn_on=0",
              "alter vctrl dc=1.05"]
    for code in TRIM_CODES:
        tag = f"trim_up_{code}"
        names.append(tag)
        lines += [f"alterparam trim2_set={code[0]}", f"alterparam trim1_set={code[1]}", f"alterparam trim0_set={code[2]}",
                  "reset", "alter vctrl dc=1.05", "op", f"let {tag} = i(vctrl)", f"print {tag}"]
    values = printed_values(runner.run("pump", body, "\n".join(lines)), names)
    return pump_figures(values)


def pump_figures(values):
    """Fit names from the signed pump currents: up must source into vctrl and dn sink from it."""
    results = {}
    for code in ICP_CODES:
        for volts in PUMP_VOLTS:
            up, dn = values[pump_tag("up", code, volts)], values[pump_tag("dn", code, volts)]
            if up <= 0 or dn >= 0:
                raise FitError(f"icp {code} at {volts} V: up {up * 1e6:.2f} uA and dn {dn * 1e6:.2f} uA have the wrong sign")
            results[pump_tag("up", code, volts)] = up
            results[pump_tag("dn", code, volts)] = -dn
    trims = [values[f"trim_up_{code}"] for code in TRIM_CODES]
    slope, _ = line_fit(range(len(TRIM_CODES)), trims)
    results["trim_step"] = slope / values["trim_up_100"]
    return results
