# Design failures

Each entry is a failure met while the first cut was designed, with its cause and its fix. Figures are from schematic
runs of the block's own bench unless the entry says otherwise.

## regulator

| Failure | Cause | Fix |
|---|---|---|
| 17.7 dB of supply rejection at 6 MHz with a two-stage Miller OTA (scratch run at typical) | The Miller capacitor ties the pass gate to vreg, so the gate cannot follow vdd and rejection falls as f/GBW | The output pole on vreg is made dominant, and the pass gate is driven from a PMOS diode that mirrors the pass device, so the gate follows vdd |
| Input pair pushed into triode | Standard PMOS has a threshold near 1 V at L of 0.35 um or more, which left the first stage no headroom | Low-Vt PMOS for the mirror and stage 2 |
| Rejection flat near 30 dB | A resistor bias from vdd and plain current sources let vdd move the driver currents, which the chain gains up by 80 | Beta-multiplier bias, an RC-filtered copy for the tail, and cascodes in stages 2 and 3 |
| Start-up of 1.1 us | The bias filter capacitor loaded the bias core | A separate lightly loaded copy branch, a stronger start-up device and no filter capacitor on the core |
| 16 uA drawn with en low | The start-up node floated and fought the clamp | A clamp on that node |
| Phase margin and bandwidth short at a 1 mA load | The gate pole and the loop gain both scale with load current | Mirror ratio of 8 and a fixed 48 uA sink in stage 2 |
| Loop bandwidth spread of 25 to 36 MHz across corners | gm of the input pair falls with temperature | A triode PMOS sets the first-stage gain, and its resistance rises where gm falls |
| 27.8 dB at 6 MHz at the slow corner, 1.30 V and 4 mA | The stage 3 cascode left saturation | Wider stage 3 devices with a lower gate bias (35.8 dB, still short of the mask) |
| 13.9 mA of supply current at start-up, averaged over 10 ns, against 4.1 mA running (startup bench at tt before the soft start, design review F3) | Nothing limited the pass current once the tail bias had charged, so vreg rose from 20 % to 90 % in about 40 ns | A soft start of about 0.6 us pulls casc_n down to an lvt replica of the stage 3 cascode, which caps the pass current near 4 mA (4.7 mA peak against 4.2 mA running at tt) |
| 13.6 mA peak against 5.2 mA running at ff_n40C_1v89 with that soft start | Its timer, a long PMOS charging 1 pF, ended at ff before vreg was charged, and the pass current was released into a 0.15 V step | A 2 pF timer, about 1.2 us at tt (5.2 mA peak against 4.9 mA at ff) |
| vreg held 17 mV short of vctrl at ff_n40C_1v89 until the soft start ended | The 4 mA limit was barely above what the ring draws there at 1.05 V | A replica of 1/160 of the cascode, a limit near 6 mA |
| Start-up current 2.10 times the running current at the ss_125C_1v71_rclow crossing, against at most 2 (third attempt at the soft start, unmet there) | The limit is a fixed current from the resistor-set bias, which rises with low resistors, while the running current is lowest at the slow, hot corner | Not fixed. A soft start that bounds the slope of vreg rather than the pass current would hold the ratio at every corner |
| vreg held 23 mV short of vctrl at the ff_125C_1v71 crossing until the soft start ended at about 1.35 us, then an overshoot to more than 1.2 V | The 6 mA limit is too low for the hot, fast ring, and the end of the soft start releases a saturated amplifier at once | Not fixed. The same change of the soft start to a bounded slope of vreg would remove both the stall and the release |

## charge_pump and loop_filter

| Failure | Cause | Fix |
|---|---|---|
| Bias node pinned at vdd, Icp 32 uA | Standard PMOS needs 1.04 to 1.27 V of gate drive at these currents | Low-Vt PMOS mirrors |
| Icp spread of 46 % across corners | A gate-voltage-over-resistor reference followed the resistor's corner swing | Beta-multiplier reference, 5.5 % spread |
| Up current drooped 4.5 % over the window | The PMOS mirror sat at the edge of saturation | Wider and longer mirror and cascode devices, cascode gate lowered, 1.05 % worst mismatch |
| Model check aborted at the slow corner | A 0.42 by 20 um start-up PMOS falls in a model bin that fails there | Two 4 um devices in series |
| 4.8 fC of extra charge per up pulse at 0.80 V | About 15 mV of amplifier offset times the up node's capacitance | Longer amplifier devices, offset 5 mV or less |
| Preset switch of 470 Ohm | Standard-Vt transmission gate at 1.05 V | Low-Vt transmission gates, 230 Ohm |

## pfd

| Failure | Cause | Fix |
|---|---|---|
| tau_PFD of 406 ps | A mux and an and3 in the reset path | Reset through nand4, nor2 and nor2, with pump_en, the guard and the long delay on a separate slower path |
| Fatal model error at the slow corner | dlygate4sd3_1 holds a pfet_01v8_hvt at w 0.42, l 0.5, a model bin that fails at ss | That cell is not used |
| Detector stuck at the fast corner in the bench | The ref flop powered up with Q high, the first ref edge was lost, dn stayed high and tripped the guard | The bench lets ref fall once before its first rise and holds pump_en low at first, as the controller will |
| t_guard spread of 0.91 to 1.66 ns | Resistor and MIM capacitor both rise at the slow corner | Gate-oxide capacitor, whose thicker oxide at the slow corner partly cancels the resistor |

## divider and clock_switch

| Failure | Cause | Fix |
|---|---|---|
| Shortest pulse read as 1.0 ns whatever happened | The minimum started at 1 ns | It starts at 1000 ns, and a failed case or one with fewer than four pulses forces the figure to 0 |
| Latch margin of 0.13 ns at the slow corner (scratch run) | clkdlybuf4s25_1 on the delayed ref was too short for the clear to settle | clkdlybuf4s50_1, 0.40 ns of margin |
| fb delay 14 ps longer than intended | The bench loaded fb with both inputs of a nand2 | One input, as in the detector |

## ring and phase_buffer

| Failure | Cause | Fix |
|---|---|---|
| Ring nearly stalled in the first cut | A standard PMOS at L 0.30 with its body on vdd has a threshold near 1.1 V | Low-Vt devices, with the PMOS bodies on vreg |
| Band step of 18.6 % | The first band capacitors were too large | 46 fF and 40 fF, steps of 12.5 to 16 % |
| Phase buffer duty cycle of 61 % | The cross-coupled PMOS (0.42/0.3) was too weak, so y fell 258 ps late | 0.6/0.15 PMOS, 3 um input pair and an equal-width output inverter, 52 to 54 % |
| Kick device loaded p0 in normal running | Its series order left a conducting channel on p0 | The device touching p0 is the one that is off |
| The start-up kick ended 21 to 55 ns after reg_en, before vreg reached 20 %, and moved the ring by 1.3 mV at most (design review F3) | It was timed from reg_en by a long PMOS charging 100 fF, while vreg waits about 280 ns for the regulator's tail bias | Two pull-downs hold p0 and p15 low while reg_en is high and vreg is below a 0.5 V detector, so the ring powers up in a sixteen-phase snapshot and is released by vreg |
| The ring bench read no second crossing below about 170 MHz (design review F8) | Two crossings were read after a fixed 10 ns in a fixed 24 ns run | Each window is sized from the period of the slower point before it, and the vco bench extrapolates its periods the same way |

## Closed loop

| Failure | Cause | Fix |
|---|---|---|
| The pump never acted: vctrl stayed flat and fb drifted 6.8 ns late over 1.2 us (first loop run) | The guard latch powered up tripped and held the detector in reset, and guard_clr was never pulsed | The loop bench holds guard_clr high until the pump starts, as the controller must from reset |
| The whole core ran 1.8 % slower than the tuning runs had predicted | The regulator settles with a tail of about 100 ns after the ring starts, and 50 ns tuning segments were read before it had settled | 150 ns tuning segments read over their last 50 ns, and a 250 ns free run of the whole core before the pump starts |
