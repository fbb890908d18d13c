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
| Unstable at ss, -40 C, 1.71 V (crossing run, resistor load): phase margin -23.6 degrees at 0.80 V, unity gain at 98 to 117 MHz | The triode pmos that set the first-stage gain had its body on vdd and its source near 0.85 V, so at that crossing it nearly cut off and the lead zero moved out of the loop's band | The pmos body moved to its source first (unity gain still 85 MHz), then the pmos was replaced by a 4.2 kOhm poly resistor, whose product with the weak-inversion pair's gm stays put: 14 to 42 MHz over the corners and crossings with the fitted ring load |
| Phase margin 57.9 degrees at 1 mA was judged on a resistor of V/I | The ring's incremental conductance is 3 to 9 times I/V, and its switching current was left out | The bench fits the ring's admittance at 10 MHz in its own run and checks the fit at 30 and 70 MHz (within 3.5 %). With that load the margin is 57.0 to 74.0 degrees at the corners |
| Phase margin 39.7 degrees at 0.80 V at ss, -40 C, 1.71 V and 44.7 degrees at ss, 125 C with low passives (crossing runs, fitted ring load), and 54.3 and 47.6 degrees at tt and ss run at -40 C | The ring draws only 0.42 to 0.81 mA there, and the pass gate's pole falls with the pass current | Not mended |
| Margin at 0.80 V, attempt: a 0.4 mA sink on vreg from the tail bias (scratch ac run, fitted ring load) | 55.9 degrees at ss at -40 C, but rejection at 6 MHz, vctrl 1.05 V, fell from 45.2 to 43.2 dB at ss_125C_1v71 | Not kept, because it breaks a met row |
| Margin at 0.80 V, attempt: pass mirror 1 to 6 and a 5.6 kOhm first-stage resistor (scratch ac run, fitted ring load) | 55.2 degrees at ss at -40 C and 44.4 dB at 6 MHz, vctrl 1.05 V, at ss_125C_1v71, but rejection at 6 MHz, vctrl 1.30 V, fell by about 5 dB (28.9 dB at ss at -40 C) | Not kept, because it trades the top of the window for the bottom |
| Rejection at vctrl 1.30 V, first attempt: pass device 1500/0.45 with its mirror 187.5/0.45 (scratch ac run, fitted ring load) | 35.2 dB at 6 MHz at ss_125C_1v71 against 34.5, and the margin at 0.80 V fell to 52.5 degrees at tt | Not kept |
| Rejection at vctrl 1.30 V, second attempt: pass device 1333/0.6 with its mirror 166.7/0.6 (scratch ac run, fitted ring load) | 35.8 dB at 6 MHz at ss_125C_1v71, and the margin at 0.80 V fell to 48.1 degrees at tt | Not kept |
| Rejection at vctrl 1.30 V, third attempt: lag capacitor 8.9 pF instead of 11.8 pF (scratch ac run, fitted ring load) | 43.5 dB at 1 MHz and 34.6 dB at 6 MHz at ss_125C_1v71, margin 55.5 degrees at tt | Not kept. With the ring as load the top of the window reads 41.9, 37.9, 34.5 and 33.7 dB at 1, 2, 6 and 10 MHz at ss_125C_1v71 |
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
| Up against down -2.7 % at icp 11, vctrl 1.30 V, ss_125C_1v71 (scratch run) | The fixed pcas diode carried Icp/8, so pcas fell by 95 mV at icp 11, and the steering pfet dropped 117 mV at 61 uA. The p cascode was left with 43 mV | The pcas diode is split into units switched with icp, and the steering pfets are twice as wide: -1.0 % |
| Up against down +3.4 % at icp 11, vctrl 0.80 V, ff_n40C_1v89 | The first split diode was wider than the first cut's, which raised pcas by 70 mV and left the p units near triode at the fast corner | The units keep the first cut's diode ratio: +1.2 % worst over every code and corner |
| Icp of 60.5 uA at icp 01 at ss, 125 C with low passives, and 28.9 uA at ff, -40 C with high passives (crossing runs) | The beta-multiplier current goes as 1/(mu R^2), and the corners pair slow devices with high resistance, which cancels. The crossings add the two | Not mended. The spread stays within 6 % at the three corners |
| Up against down -2.33 % at icp 11, 1.30 V at ss, 125 C with low passives (crossing run) | Icp reaches 91 uA there, so the p cascode and the steering pfet run out of headroom again | Not mended, follows the Icp spread above |
| Up against down +2.14 % at icp 00, 0.80 V at ff, 125 C, 1.71 V (crossing run) | Up exceeds down by about 0.75 uA at every code there, nearly the same at each control voltage. Off trim switches 0.5 um long (scratch run) gave +1.97 %, so their leakage is a small part | Not mended, cause not found |

## pfd

| Failure | Cause | Fix |
|---|---|---|
| tau_PFD of 406 ps | A mux and an and3 in the reset path | Reset through nand4, nor2 and nor2, with pump_en, the guard and the long delay on a separate slower path |
| Fatal model error at the slow corner | dlygate4sd3_1 holds a pfet_01v8_hvt at w 0.42, l 0.5, a model bin that fails at ss | That cell is not used |
| Detector stuck at the fast corner in the bench | The ref flop powered up with Q high, the first ref edge was lost, dn stayed high and tripped the guard | The bench lets ref fall once before its first rise and holds pump_en low at first, as the controller will |
| t_guard spread of 0.91 to 1.66 ns | Resistor and MIM capacitor both rise at the slow corner | Gate-oxide capacitor, whose thicker oxide at the slow corner partly cancels the resistor |
| t_guard of 1.537 ns at ss, -40 C, 1.71 V (crossing run) | The delay rises at the cold slow end, and the three corners with four crossings span 1.50 times, the whole window | The guard resistor is 13.75 um long, which reads 1.002 ns at ff_n40C_1v89 and 1.498 ns at that crossing |
| tau_PFD of 132 to 143 ps at the three corners, below 150, once the pfd bench loaded each output with the pump as built instead of 5 fF; the pulse reached only 86 % of vdd at ss_125C_1v71 | The pump's switch gates and wire are an estimated 30 fF on each output, so the inv_2 drivers round a reset-width pulse into a triangle. In the loop at ss the 135 ps dn pulse reached 1.49 V and sank almost no charge, which put model_agreement at 42.5 % | inv_4 drivers (inv_1, inv_1, inv_4) kept the up pulse but the upb pulse, pulled up by an inv_1's p device into an inv_4, vanished at ss_125C_1v71. A tapered chain with inv_2 in the middle loaded the latch node up_n and shortened tau_PFD to 95 ps at tt. Two inverters in the short reset path gave 193 to 253 ps at the corners and 319 ps at ss run at -40 C. The reset gate nand4_1 in place of nand4_2 gives 157 to 217 ps at the corners and 157 to 280 ps at the crossings, with a full swing everywhere (row pfd_pulse_swing) |
| t_guard of 0.953 ns at ff_n40C_1v89 with the pump as load | The heavier load delays the up output, from which t_guard is timed, while the guard's own timer starts at the latch | The guard resistor is 15 um long; 14.8 um read 1.014 ns at ff_n40C_1v89 and 1.437 ns at ss_125C_1v71 |
| t_guard of 1.634 ns at ss, -40 C, 1.71 V with high passives (run at the slow corner at -40 C), 1.674 ns since the pump loads the detector in the bench | The same spread with the resistor at its high corner | Not mended. A resistor length cannot meet both ends, and the delay needs less dependence on the poly |

## divider and clock_switch

| Failure | Cause | Fix |
|---|---|---|
| Shortest pulse read as 1.0 ns whatever happened | The minimum started at 1 ns | It starts at 1000 ns, and a failed case or one with fewer than four pulses forces the figure to 0 |
| Latch margin of 0.13 ns at the slow corner (scratch run) | clkdlybuf4s25_1 on the delayed ref was too short for the clear to settle | clkdlybuf4s50_1, 0.40 ns of margin |
| fb delay 14 ps longer than intended | The bench loaded fb with both inputs of a nand2 | One input, as in the detector |
| fb against ref path 0.215 ps/mV at ss, -40 C, 1.71 V (crossing run) | The bench drove the detector's ref flop from a lightly loaded buffer, so its clock edge was faster than the tap clock's | ref is loaded to the tap clock's 22 fF, and the worst difference over the corners and crossings is 0.091 ps/mV. Matching holds only while ref reaches the detector with an edge like the tap clock's |
| The ref-stopped-low case failed on a runt at tt once the switch bench fed ph0's 53 % duty cycle | A clk_out falling edge came at 71.98 ns, so the run's end at 72 ns cut it between the 70 % and 50 % levels, and the level comparison counted a runt | The level comparison leaves out the run's last 0.5 ns. The case also runs to 74.5 ns, because the shorter pll low phase had left it exactly the four pulses a case needs |
| The switch cases took about three quarters of the switch bench's CPU time, 9.0 CPU minutes at tt (signoff sim at 1e7190f) | The idle oscillator core stayed in the deck after the duty cycle runs, and ngspice evaluates every device at every time point whether its supply is on or not. A `.if` around the core does not help, because with a `.if` in the deck ngspice no longer reads the kit's model files, whose parameters (rrdl, cp1f) are defined after their first use | The bench is a command that runs the duty deck on the core and then the cases deck without it. At tt the figures are unchanged and the bench takes 2.7 CPU minutes. At ff the duty reading moved from 50.565 to 50.725 % and min_pulse_ns by -4 ps, within the old deck's step error (both decks read 50.67 % at half the step limit) |

## ring and phase_buffer

| Failure | Cause | Fix |
|---|---|---|
| Ring nearly stalled in the first cut | A standard PMOS at L 0.30 with its body on vdd has a threshold near 1.1 V | Low-Vt devices, with the PMOS bodies on vreg |
| Band step of 18.6 % | The first band capacitors were too large | 46 fF and 40 fF, steps of 12.5 to 16 % |
| Phase buffer duty cycle of 61 % | The cross-coupled PMOS (0.42/0.3) was too weak, so y fell 258 ps late | 0.6/0.15 PMOS, 3 um input pair and an equal-width output inverter, 52 to 54 % |
| Kick device loaded p0 in normal running | Its series order left a conducting channel on p0 | The device touching p0 is the one that is off |
| The start-up kick ended 21 to 55 ns after reg_en, before vreg reached 20 %, and moved the ring by 1.3 mV at most (design review F3) | It was timed from reg_en by a long PMOS charging 100 fF, while vreg waits about 280 ns for the regulator's tail bias | Two pull-downs hold p0 and p15 low while reg_en is high and vreg is below a 0.5 V detector, so the ring powers up in a sixteen-phase snapshot and is released by vreg |
| Every deck holding the ring and its buffers ran five to seven times slower at ff_n40C_1v89 than at tt (model and loop benches) | The phase buffer's matching inverter drove nothing, so yd followed the slow latch node x within femtoseconds, and trap took about 16 Newton iterations a time point there. In a 10 ns run of ring and buffers at ff_n40C_1v89, 8860 iterations against 1162 at tt; removing the inverter gave 2104, so the ring itself was not the cause | yd carries a 22 fF MIM capacitor, as y carries its 20 fF phase load and a buffer input, which also gives x and xb the same Miller charge. The same run then took 2079 iterations; the ring's period moved by less than 0.1 % and the buffer delay by about 1 % (131 to 132 ps at ff, 171 to 173 ps at tt). Trap is again faster than gear at ff, so the fits use trap at every corner |
| The ring bench read no second crossing below about 170 MHz (design review F8) | Two crossings were read after a fixed 10 ns in a fixed 24 ns run | Each window is sized from the period of the slower point before it, and the vco bench extrapolates its periods the same way |
| The startup bench's seeded control run could not fail, and started within 0.1 ns of the main run at every corner (design review G9) | Its 50 mV seed toward the latched state was set at t = 0, but vreg stays near 0 V for about 280 ns after reg_en, so the seed was gone before the ring had a supply | The control run starts in the latched state (ph k equal to ph k+8, ring8 1 mV below ring0) with reg_en high, vreg at vctrl and the kick held off, and lowrail.startup times the leave from the ring's own nodes, failing a run that does not start latched. The ring leaves the state on its own after 1.59, 2.41 and 1.15 ns at tt, ss and ff (startup bench at 1a3f144), so the latched state does not hold at the running supply |
| Worst duty cycle of ph0 to ph15 at 400 MHz of 53.0, 54.3 and 51.9 % at tt, ss and ff against the plan's 50 % within 1 %, listed nowhere, while the switch bench fed the switch a 50 % clock and read 1.24 ns as its shortest pulse (design review G10) | The falling edge of every phase buffer's output comes 80 to 105 ps late (design review), and the buffers have not been sized for duty cycle | Not mended. The vco bench prints the worst duty cycle at 400 MHz in band 01 (vco.duty_pct), the miss stands in the pending list as duty_cycle until the buffers are sized with the phases bench, and the switch bench measures ph0's duty cycle on the core in its own run and gives its clock that high time. Its shortest pulse then reads 1.174, 1.132 and 1.193 ns at tt, ss and ff (vco and switch benches at 1a3f144) |
| The phases bench's first search for the vctrl of 400 MHz ended at 347 to 419 MHz | Every run started with vreg forced to a level by .ic, and the regulator, let go from an operating point with the ring's static load, overshot by 50 mV and was still 12 mV out after 100 ns | vreg is left free at the operating point and only the ring starts in its snapshot. vreg then stays within 2 mV of its final level, the period drifts by about 0.3 ps a cycle, and three 16 ns search runs land within 0.2 % of 400 MHz |
| Phase spacing error at the buffer outputs of 8.65 ps mean and 10.9 ps worst over 20 samples against 6 ps, where the ring nodes gave 1.69 and 2.31 ps (phases bench at tt, 8e7a692) | The buffers' delay sigma was 3.0 ps against the plan's 0.5 ps. The 3/0.15 lvt input pair trips near the top of the ring's swing, where the node moves about 3 mV/ps, so its 8.1 mV threshold sigma gave 2.7 ps, and the 2/0.15 output PMOS 1.2 ps (a 10 mV threshold step on each device of single buffers, no mismatch) | The same step on sixteen sizings of the buffer. A wider input pair trips earlier and matches better, but only down to 0.22 ps/mV; a weaker latch moves the trip point little and slows the falling edge of y (61 to 78 % duty); a longer or standard-Vt input trips later. The 16/0.15 pair with 2/0.15 loads and a 6/4 output inverter gives 1.06 ps and keeps the duty cycle at 53.1 %. Over the 20 samples (make phases-compare at 5e1be84) the buffers' delay sigma is 1.10 ps and the worst spacing 4.98 ps, so the row is met on the schematic, but the plan's 0.5 ps is not. The ring needs 69 mV more vctrl for 400 MHz at tt, and the bench draws 1.56 mA more (next row) |
| Band 11 reached only 474.2 MHz at 1.30 V at ss_125C_1v71 against the 480 MHz of range_high, after the phase buffer's input pair grew to 16 um (vco bench at 5e1be84, 538.1 MHz before) | Every ring node carries two buffer input gates, and the 16 um pair cut the top of band 11 by 12 % | A 12/0.15 pair with 1.4/0.15 loads and the same output inverter (828daab): 493.3 MHz at ss, a predicted delay sigma of 1.20 ps and 1.23 ps over the 20 samples, worst spacing 5.30 ps against 6. The worst duty cycle rose to 54.4 % at tt |
| The shifted-averaging ring showed no gain over the conventional wiring of the same cells: at the ring nodes 1.69 ps mean and 2.31 ps worst against 1.38 and 1.97 ps, with the same 20 seeds (phases bench and its conventional comparison at 8e7a692 and fc14db7) | A cell's own offset lands in full on its own spacing, and the averaging only shares the error of the cells before it. A 10 mV threshold step on one main NMOS moved its spacing by 2.43 ps in the built ring and 2.04 ps in the conventional one, and the next spacing by -0.41 and -0.07 ps, so the precharge path carries a weight of about 0.17. With spacing errors that follow e(i) = d(i) - w e(i-1), independent offsets d give a variance 1/(1 - w^2) times larger, so a stronger precharge can only add to the adjacent error. The built ring also runs at 45 mV less vctrl for 400 MHz, which gives every threshold more weight | Not mended (next two rows). The ring keeps its wiring and sizes, and the averaging claim stands unproven for adjacent spacing |
| Ring attempt 1: precharge PMOS as wide as the main PMOS (28.5 um), to give the i-2 path more weight | As above | Worse: the same 10 mV step moved its spacing by 2.83 ps and the next two by -0.69 and +0.58 ps (weight about 0.24), and 400 MHz needed 0.956 V of vctrl. Not kept (single-step runs without mismatch, buffers of 8e7a692) |
| Ring attempt 2: a full inverter from cell i-2 (28.5 um precharge PMOS and an 18 um NMOS from pre), an even average of both edges | As above | The ring ran too fast for band 01: 671 MHz at 1.05 V of vctrl, and at the 0.75 V that the search then asked for, below the window, it showed fewer than four periods in 12 ns. Not kept |
| Ring attempt 3: a pre-discharge NMOS from cell i-2 on each output (9/0.15 um, half the main NMOS), so both edges take the i-2 path, on the ring with its NMOS at 0.15 um (scratch copy of a02e4d1 with the 12 um buffer, `signoff sim benches/phases_compare.toml phases phases_conventional --schematic`, 20 samples at tt) | As above | Worse: the ring nodes read 3.78 ps mean and 6.03 ps worst against 2.31 and 3.36 ps for the conventional wiring of the same cell, and the largest phase offset 3.54 and 5.64 ps against 2.30 and 3.79 ps. The first search asked for 0.78 V, where the ring stops, so the search started at 0.92 V. Not kept |
| On the drawn ring, extracted, the single-ended buffer of 828daab gave a worst spacing of 7.79 ps over the 20 samples at tt against 6, a pooled delay sigma of 1.93 ps and 1.42 ps with no mismatch (phases bench at d2ed7b4) | Its input trips on the slow top of each node's own swing, so it reads every difference in a node's wiring as delay, on top of the 0.22 ps/mV of its threshold | A buffer that decides at the crossing of a and ab (next rows) |
| Differential buffer, first cut: PMOS pair with an NMOS mirror, y rising as x rises, delay 239 ps, 0.23 ps/mV on each mirror device and 0.28 ps/mV on the first inverter's NMOS | x rises only when the mirror lets go, which waits for the diode node to discharge through itself | The inputs are swapped, so y rises as x falls while the mirror turns on, fed by the pair. Mirror weight 0.14 to 0.19 ps/mV |
| Differential buffer with a 1:1 mirror (2/0.5 on both sides): predicted delay sigma 0.82 ps, 0.19 ps/mV on the mirror's output device | That device's current counts for the whole fall of x | The output device is twice the diode (4/0.5), which gives 0.10 ps/mV. A 1:3 mirror put the duty cycle at 55.5 %, a 1:1.5 mirror gave 0.62 ps. A 1 um mirror, a 0.3 um mirror and a 6/0.3 pair were all worse |
| Output inverter skewed for duty cycle (6/4 um, then with a 2/6 um second inverter): 50.95 % but a predicted 0.81 ps | The output PMOS then sets the rising edge at 0.06 ps/mV, and the slower edges moved the front end's weights up too | Equal output inverter (4/6 um). The duty cycle is left to the tail current |
| The step test read 0.46 ps for the 14 um pair, which rose to 0.68 ps once the devices carried their drain and source areas | The scratch decks had left out ad, as, pd and ps, and the pair's drains load x and the mirror's diode | Every later candidate carries its areas. A 12/0.5 tail in place of 8/0.5 speeds x and gives 0.60 ps over the same devices (0.67 ps over all of them) and 51.2 %. Over the 20 samples its delay sigma is 0.84 ps, so about 0.5 ps in quadrature is not found by the step test (phases bench at c84c7e8) |
| The differential phase buffer (c84c7e8), which met phase_spacing at 5.26 ps on the equalised drawing, took loop.power_mw to 14.12 mW at tt against 14, and the loop bench's free ring showed 1.52 and 2.35 ps rms of numerical cycle-to-cycle error at ss and ff against its 1 ps bound, so neither corner's loop figures were read (CI of 85d0bf9) | Its tail draws about 270 uA in each of sixteen buffers, and its slower internal edge takes more of the simulator's step error into fb | Not kept. The buffer of 828daab stands, and buffer_delay and duty_cycle stay open |
| With the extracted ring in every bench and the ring's NMOS at 0.15 um, the regulator's supply rejection at vctrl 1.30 V missed at ss_125C_1v71 at 0.3 MHz (43.06 dB against 44) and 20 MHz (29.95 dB against 30), both met before (regulator bench with the buffer of 828daab on the equalised drawing) | The shorter NMOS lets the ring draw more current at the top of the window, which the pass device carries with 0.41 V of headroom at 1.71 V. The shorter NMOS also doubled the ring's own random spacing error (phases-compare at 04271ea) | The ring's NMOS went back to 0.30 um and the core's benches back to the schematic ring, so every row met before holds. A cell with 0.2 um NMOS and a lighter cross-coupled pair later kept both rows with the regulator unchanged (next rows) |
| With the extracted ring in every bench and the ring's NMOS at 0.30 um, range_high read 424 to 430 MHz at ss_125C_1v71 against 480 | The drawing puts about 61 fF on each node. The ring's own load in band 11 is about 365 fF a node, so wider devices only approach the schematic's 493 MHz, never pass it | Six cells, each drawn, extracted and run on the vco and regulator benches at ss_125C_1v71 (next rows). Kept: main NMOS at 18/0.2 um and the cross-coupled pair halved (3.4/0.3 and 5.25/0.35 um). Band 11 reads 507.4 MHz at 1.30 V at ss, the regulator's rows read as before (top of the window 46.9 dB at 0.3 MHz and 33.0 dB at 20 MHz), and the vco bench at ff reads 202.9 MHz at the bottom of band 00 |
| Cell attempts with the extracted ring at ss_125C_1v71 (vco and regulator benches, buffer of 828daab) | Cross-coupled pair halved at L 0.30: 438.5 MHz. Main NMOS at 0.15 um, pair as built: 498.3 MHz and 43.7 dB at 0.3 MHz at the top. Main and cross NMOS at 0.15 um: 492.8 MHz. Main NMOS 36/0.15 um: 551.1 MHz at 7.9 mA. Main NMOS 18/0.15 um with the pair halved: 562.6 MHz but 44.8 dB at 0.3 MHz, 0.8 dB over its row, and 9.9 ps of phase spacing on the phases bench | The cell with its main NMOS at 0.2 um and the pair halved (row above) |
| On that cell the single-ended buffer of 828daab missed phase_spacing at 9.03 ps over the 20 samples at tt, with 1.70 ps and no mismatch (phases bench, extracted ring) | Its delay sigma rose to 1.9 ps on the slower edges of the drawn ring, as in the row for d2ed7b4 above | The differential buffer of c84c7e8. With its 12/0.5 tail the row read 6.39 ps (one sample of 20 over), 1.17 ps with no mismatch, and the bench drew 6.97 mA |
| 6.39 ps with the differential buffer's 12/0.5 tail | Its delay sigma is 0.90 ps over the 20 samples, and the worst sample put 2.9 and 2.2 ps of buffer delay error on either side of one spacing. The systematic pattern added 0.76 ps there | A 14/0.5 tail: 5.73 ps worst, 0.88 ps with no mismatch, worst duty cycle 51.1 %, and the bench draws 7.15 mA. Widening the mirror and the first two inverters by 1.5 instead gave 6.79 ps and 1.68 ps with no mismatch |

## ring layout

Figures are from Magic's full DRC, the kit's KLayout deck and netgen on build/layout/ring.gds, run through signoff/ring.toml,
unless the entry says otherwise.

| Failure | Cause | Fix |
|---|---|---|
| The n devices of the main inverters extracted at 4 fingers of 4 um against 18 um in the schematic (netgen on the delay cell) | The finger width was taken as 18 / 4 in Tcl, which divides integers | The width is divided as a double |
| Via1 spacing errors on the out_n gate track (Magic) | The gate stubs of a paired n and p device stood on finger centres of different pitch, 0.295 um apart | Every gate stub stands at its device's centre, so a pair shares one via |
| 27 capm.11 errors between the band capacitors (Magic) | Bottom plates 0.8 um apart leave a MIM capacitor within 1.34 um of its neighbour's metal3 | Plates 1.4 um apart |
| Metal3 under its minimum area at each top-plate via stack (Magic) | The via2 and via3 landings alone cover 0.14 um2 | A metal3 pad of 0.28 um2 at each stack |
| A via1 partly overlapping the delay cell's own via on the upper vss rail (Magic) | The kick devices' body taps dropped their stripe onto the rail where the cell's source stripe lands | No tap beside the kick devices. Their body is the substrate, tied by the delay cells' taps a few um away |
| LU.3, p diffusion more than 15 um from an n tap (Magic) | The 8 um detector load had a well tap at one end only | A second tap at its other end |
| The extracted ring ran at 285.2 MHz against 400.1 MHz on the schematic in band 01 at vreg 1.02 V, tt (ring_band01 deck), with 1676 fF of wiring | Each output crossed the whole cell three times, on the tracks below, between and above the rows, to a metal3 link at the cell's right edge | The link stands under the output's first top plate and every track ends at its last via. Wiring fell to 1507 fF and the ring to 302.6 MHz against 400.1 MHz. The rest is the cell-wide input and output tracks that the folded placement needs |
| The extracted ring still ran at 302.6 MHz, 0.756 of the schematic, at tt | The gate tracks held each phase beside its complement (in_p by in_n, pre_p by pre_n, out_p by out_n), so each coupling counted twice | The tracks are ordered cap_on0, out_p, in_p, pre_p, cap_on1, pre_n, in_n, out_n, so that neighbours are 22.5 degrees apart or a band line. The ring runs at 315.7, 253.1 and 398.8 MHz at tt, ss and ff, 0.79 of the schematic (signoff run signoff/ring.toml at fd09887) |
| With the extracted ring in every bench, range_high read 423.8 MHz at ss_125C_1v71 against 480 (vco bench, ring at fd09887) | The drawing adds 53 to 65 fF on each ring node, and in band 11 the ring's own load is small enough that the ring kept only 0.79 of its schematic frequency | The ring's NMOS, main and cross-coupled, go from L 0.30 to the 0.15 um minimum. The extracted ring reads 536.0 MHz at ss and 679.5 MHz at tt in band 11 at vctrl 1.30 V (vco bench at 7f4ef4c), close to the schematic's 538.1 and 689.3 before the change. Flicker noise of the NMOS rises by about 2 in power, against a jitter limit with ample room in the plan's budget |
| With no mismatch, the phases bench on the extracted ring read an adjacent spacing error of 4.44 ps at the ring nodes and 4.34 ps at the buffer outputs at tt, against a systematic budget of 1.5 ps (phases bench, `--samples 0`, layout of a02e4d1) | The phases carried 53.2 to 64.7 fF of wiring. The jogs after cells 3 and 7 cross between the rows, a pitch of metal3 0.8 um from their complements, so p2, p3, p6, p7, p10, p11, p14 and p15 carried 5 to 7 fF more than the rest. Each p phase also carried about 4 fF more than its complement, because cap_on0 ran beside out_p and the out and pre gate tracks of the two halves differed in length | Attempt 1 (scratch layout): every gap takes the same four jogs, and the jogs after cells 1 and 5 get open metal3 stubs of one pitch, so every phase has exactly one wire of a pitch. 58.6 to 65.5 fF, and 1.52 ps at the ring nodes and 2.54 ps at the buffers at tt (same bench, as are the rows below) |
| 1.52 and 2.54 ps after attempt 1 | The p phases still carried 4.4 fF more, so buffers 0 to 7 ran 0.9 ps slower than buffers 8 to 15. The kick pull-downs added 2.2 fF to p0, through a 13 um riser, and 2.4 fF to p15, partly from the vss strap 1 um from its wrap jog | Attempt 2 (scratch layout): the gate tracks run out_p, in_p, pre_p, cap_on0, cap_on1, pre_n, in_n, out_n, the out_p link stands at the out_n gate stub so that both output gate tracks start together, the pre tracks end together, the p0 kick rises 5 um to the out_p track of cell 0, the p15 kick stands under the wrap, and the straps stand 3 um from the wrap. 59.4 to 63.0 fF, 1.24 and 2.07 ps |
| 1.24 and 2.07 ps after attempt 2, with buffer 0 1.4 ps slow | The band stubs rise from the n row, so they crossed only the p half's gate tracks, about 1.5 fF on each p phase. The kick still left p0 1.5 fF heavier than p1 | Attempt 3 (commit 4de2ff7): the band stubs run on through the n half as open metal1 (1.25 and 1.98 ps alone), and the stub of p0 is 9 um shorter. 60.3 to 61.9 fF, 1.03 and 1.54 ps |
| 1.03 and 1.54 ps after attempt 3 | The first half of the ring alternated by about 0.7 ps and the odd buffers by 0.9 ps. The jogs of phases that switch the same way stood 0.8 um apart, and 1.7 um from the out_p jog of every odd cell stood the in_n jog, a phase that falls 22.5 degrees before out_p rises and slows it | Attempt 4 (commit 9ed70c7): jogs 1.1 um apart, except in the wrap, which kept 0.8 and 1.7 um. 59.5 to 61.9 fF, 0.98 and 1.28 ps at tt, 0.93 and 1.21 ps at ss, 1.02 and 1.33 ps at ff |
| 0.98 and 1.28 ps after attempt 4 | The neighbour of the opposite phase was only farther away | Attempt 5 (scratch layout): the jogs stand in_n, in_p, out_p, out_n at 0.6, 1.45, 3.05 and 3.9 um, so each phase has its complement beside it, whose coupling is the same for both, and the pair that switches the same way stands 1.6 um apart. 0.97 and 1.16 ps. The same order at 0.6, 1.3, 3.2 and 3.9 um gave 0.98 and 1.30 ps |
| 0.97 and 1.16 ps after attempt 5, with buffers 0 to 7 0.8 ps slower than buffers 8 to 15 | In ring_cell alone out_n and pre_n carry 0.4 fF less each than out_p and pre_p, because the n half has fewer taps and crossings | Attempt 6 (scratch layout): out_n's track below the n row runs 3 um past its last via and pre_n's gate track 1.5 um, the stub of p0 is 11 um shorter and that of p8 6 um longer. 0.78 and 0.93 ps. Open ends of 8 and 3 um gave 0.65 and 0.92 ps but a mean of 61.9 fF, 5.3 % above the 58.8 fF of a02e4d1 |
| 0.78 and 0.93 ps after attempt 6, worst at the falling edge of cell 0 and at p14 and p15 | The shorter stub of p0 leaves the end of p8's stub, its complement, alone, and p14 had the lightest jog of the wrap | Attempt 7 (commit 1d751f3): p8's stub 12 um longer and p14's wrap jog 4 um longer. 60.8 to 62.1 fF, mean 61.4 fF (4.4 % above a02e4d1), and 0.73 and 0.78 ps at tt, 0.62 and 0.67 ps at ss, 0.78 and 0.91 ps at ff. The schematic reads 0.60 and 0.95 ps at tt. `signoff run signoff/ring.toml` passed, with ring_band01 at 388.5, 309.7 and 496.5 MHz at tt, ss and ff, and the vco bench reads range_high 530.4 MHz at ss against 480 (536.0 before) |
| Metal1 spacing errors (0.03 um) between the p0 kick pull-down's drain riser and cell 0's first via once the ring's NMOS went back to 0.30 um (Magic and KLayout, commit 85d0bf9 with L 0.30) | The riser stood at a fixed x while the cell's devices moved with the gate length | The riser stands 0.3 um further left |
| LVS left p0's kick pull-down open and Magic found metal2 spacing errors at the riser once the ring's NMOS went to 0.2 um | The riser still stood at a fixed x, and cell 0's first out_p via had moved 0.2 um right with the shorter fingers | The riser stands 0.6 um left of cell 0's first out_p via, read from the cell as drawn, and a metal2 piece joins it to the track |
| The first supply trunks put 3.4 fF more on every phase (mean 63.7 fF against 60.3 fF), and ring_band01 fell to 360.4, 288.5 and 454.6 MHz at tt, ss and ff (commit b471490) | The vreg track was widened to 1.9 um over the p row's drain stripes, and a 2.6 um metal4 bar and the vreg level-2 bar covered the p row too | The vreg track keeps 0.36 um, the cell's metal4 bar is 0.7 um at the top edge of the p row, and vreg's level 2 runs on metal5 over the vss bars (commit 4f82f4b). The trunks then add about 1.2 fF to each phase |
| With the vreg level-3 bars run over both cells of a pair, LVS found vreg and vss shorted | The bar of the left pair reached the vss level-1 trunk on metal5 at the ring's middle | Level 3 stops 2.6 um short of each cell's edge, in every cell alike |
| After the trunks, cells 4, 5 and 6 carried 0.5 to 1.1 fF more than the other cells (`python -m lowrail.ring_balance`) | The level-1 trunks, the vss level-2 bar and the vreg bridge all cross the stub after cell 5 below the lower row, and the upper vss level-2 bar stood 0.45 um from the lower row's top plates | The upper vss bar stands 1.75 um from the top plates and the stub after cell 5 is 5 um shorter (commit ed20387). Every phase then carries 0.9 to 1.6 fF more than at 583cc74 |
| With wire resistance extracted on every net (benches/ring_rc.toml), band 11 at vreg 1.30 V read 428.7 MHz at ss_125C_1v71 against 480, on the first trunks (commit b471490), where the capacitance-only ring reads about 516 MHz | Scaling the supply nets' resistors by 0.001 in the extracted netlist gave 464.7 MHz and scaling the phase nets' resistors gave 465.7 MHz, so each costs about 8 %. After the trunks, the supply nets' resistance lies in the cells, about 70 Ohm from each main-device finger's source terminal to vss in Magic's extraction, and the phase nets' in the gate fingers, 0.8 to 1.1 kOhm from a finger's gate terminal to its driver's pin, each finger's poly fed from one end | Three attempts on the same bench at ss (`signoff sim benches/ring_rc.toml ring_band11` on scratch copies). Attempt 1, wiring: no metal5 of the trunks over the cells, 431.3 MHz. Attempt 2, the band devices in band 11: band switches of 4 um instead of 6 um, which lightens the open bottom plates, 433.5 MHz. Attempt 3, poly: the main NMOS in 6 fingers of 3 um, a third less poly per finger, 434.2 MHz. None is kept, because none comes near 480 MHz and each changes the cell that every bench of the core simulates. The miss stands in the pending list |
| phase_spacing_nominal read 1.578 ps at ff_n40C_1v89 against 1.5 after the trunks (`signoff sim signoff/pll.toml phases --samples 0` on commit 9f2fd60), where the drawing of 583cc74 reads 1.465 ps in the same run setup | The buffer outputs' worst spacing is phase 6 to 7, where buffer 7 is 0.7 ps slower than the mean and the ring nodes add 0.56 ps (0.48 ps before). The spacings scatter by 0.78 ps from cycle to cycle in both runs, so the two figures lie within the run's own error of the mean over 12 cycles (about 0.2 ps) | Not mended. The ring nodes read 0.665 ps against 0.655 ps before, so the layout's share is unchanged. The row's margin at ff was 0.035 ps before the trunks, and the miss stands in the pending list |
| Band 11 with wire resistance still read 432.2 MHz at ss_125C_1v71 after the three attempts above (drawing of 9f2fd60) | Magic gives each source stripe of a main device about 24 Ohm of contact at ss on n diffusion and 49 Ohm on p diffusion, shared by the fingers on both sides, and the drains took the even stripes, so every source stripe was shared. On attempt 4 below, scaling only the resistors at the supply nets' device terminals by 0.001 raised the ring from 447.0 to 479.9 MHz, and by 0.6 to 458.2 MHz. Scaling every supply resistor gave 482.4 MHz, every phase-net resistor 475.8 MHz and every resistor 532.4 MHz (run 1 of the ring_band11 deck in ngspice, on the netlist that `signoff extract benches/ring_rc.toml ring` wrote) | Attempt 4 (c191ba0, kept): with an even finger count the sources take the even stripes, so the end stripes are sources and each ring node loses a drain stripe, 447.0 MHz (`signoff sim benches/ring_rc.toml ring_band11 --corner ss_125C_1v71` on a scratch copy, as are attempts 5 and 6). Attempt 5: attempt 4 with the main NMOS in 6 fingers of 3 um, 445.0 MHz. Attempt 6: attempt 5 with the main NMOS at 21.6 um and the main PMOS at 30 um, 458.1 MHz. Neither is kept. Source contacts 0.6 of attempt 4's, about what a stripe for every finger gives, are worth only 458 MHz, so the cell was re-sized (next row) |
| Band 11 at 447.0 MHz at ss with wire resistance after attempt 4 | The cell's own gate and junction load, several times the wiring in band 11, and the cross-coupled pair, which fights every edge | Run 1 of the ring_band11 deck on scratch drawings with attempt 4, in MHz (mA): main NMOS at 0.18 um 462.4 (3.53), at 0.15 um 488.5 (3.66); the cross-coupled pair halved 476.3 (3.35), with the precharge PMOS at 18 um 499.7 (3.64), with the NMOS at 0.18 um 492.8 (3.43), with both and the precharge at 16 um 507.0 (3.60), with the NMOS at 0.15 um 520.7 (3.56); the pair at 0.35 of its size 485.3 (3.32); the precharge at 10 um 429.4 (3.17), at 20 um with the pair halved 501.5 (3.72); the pair as built with the NMOS at 0.15 um and the precharge at 16 or 18 um 503.5 (3.84) and 514.2 (3.99). The halved pair with the NMOS at 0.18 um and the 16 um precharge (c335f10) read 506.7 MHz in signoff sim, but the phases bench with no mismatch read 1.56 ps at ss, where the even and odd phases drifted apart by about 1.3 ps at the buffer outputs, and 1.02 ps with the pair as built. The pair at 0.7 of its size (2.4/0.3 and 3.7/0.35 um), the main NMOS at 18/0.18 um and the precharge at 18/0.35 um (a7acc92) read 504.3 MHz and 3.78 mA at ss, count 51 at the preset level (`signoff sim benches/ring_rc.toml ring_band11 --corner ss_125C_1v71` at a7acc92), but the phases bench with mismatch then read 7.57 ps on its first sample at tt against 6, 2 of 20 samples over (e08aba4). On the same seed the cell as before read 3.63 ps, the NMOS at 0.18 um alone 4.38 ps and the pair at 0.7 alone 3.77 ps (`signoff sim signoff/pll.toml phases --samples 2` on scratch copies). Kept (fa8058e): that cell with the main NMOS back at 18/0.2 um, 3.65 and 3.72 ps on the first two seeds and 487.6 MHz at ss in the run-1 probe |
| phase_spacing_nominal at 1.578 ps at ff after the trunks (the row on it above) | Weighted by one minus the cosine of the phase difference, cell 7 (p7 and p15) carried about 1.5 fF more than the mean cell, where p7 and p15 run beside each other across the wrap, and cell 6 as much through the 4 um run-on of p14's wrap jog. Cell 7 also carries the p15 kick | The p14 run-on is gone and the wrap's p15 jog stands 0.2 um further out (a7acc92). On the cell of c335f10 the phases bench read 1.37 ps at ff before and 1.14 ps after. Setting the open ends of out_n and pre_n to zero, as the weighted load asks, gave 1.23 ps, and the p15 jog 0.3 um out 1.09 ps at ff but 1.53 ps at ss, so neither is kept (scratch copies, `signoff sim signoff/pll.toml phases --samples 0`) |
| Metal3 and metal1 spacing errors at the p0 kick riser after attempt 4 (Magic and KLayout, a7acc92) | Cell 0's first stripe became a source and runs down to the vss track, and the riser, 0.6 um left of the first out_p via, moved 0.49 um right with it, within 0.29 um of the vss bar | The riser stands 1.05 um left of the first out_p via and its pull-down 0.45 um left of the riser (a53618f) |

## Closed loop

| Failure | Cause | Fix |
|---|---|---|
| The pump never acted: vctrl stayed flat and fb drifted 6.8 ns late over 1.2 us (first loop run) | The guard latch powered up tripped and held the detector in reset, and guard_clr was never pulsed | The loop bench holds guard_clr high until the pump starts, as the controller must from reset |
| The whole core ran 1.8 % slower than the tuning runs had predicted | The regulator settles with a tail of about 100 ns after the ring starts, and 50 ns tuning segments were read before it had settled | 150 ns tuning segments read over their last 50 ns, and a 250 ns free run of the whole core before the pump starts |
| KLU with bypass=1 returned a false operating point at ff_n40C_1v89: logic nodes at mid-rail, vreg sagged to 0.63 V and the free run read 200 MHz (CI of the first cut) | True gmin stepping after dynamic gmin stepping failed | Every run of the loop bench now starts from .ic on every node, taken from a short start run on the default solver with bypass off, and "true gmin stepping" in any log fails the bench |
| KLU with bypass=0 at reltol 2e-3 also fell back to true gmin stepping at ff_n40C_1v89 (scratch start run) | The same convergence trouble, with bypass off alone | The start run uses the default solver, which took dynamic gmin stepping at all three corners |
| The free ring showed 2.6 ps rms of cycle-to-cycle period change with no noise in the run (scratch run at typical, reltol 2e-3, 50 ps step limit) | The step limit cuts through the ring's edges. reltol 1e-3 left 1.0 ps and 5e-4 left 0.3 ps at 1.6 times the cost | The measured cycles and the floor run use a 20 ps step limit, 0.51 ps at tt and 0.41 ps at ss in the floor run |
| The ring ran 0.42 % (tt) and 0.57 % (ss) faster at the 20 ps step limit than at 50 ps | Numerical delay of the ring at the coarser step | At first vctrl, vc1 and vreg moved by the frequency difference at a hand-over to the measured options, which put a jump of 12 to 15 ps inside the closed form's lock figures. Every cycle from the pump's start now runs at the measured options, from vctrl moved by the floor run's own frequency error, and the two-run form's ten cycles do the same |
| The continued closed run at typical started 7.1 ns early instead of 0.5 ns late, and the loop slipped a cycle | wrnodev leaves out every node with '#' in its name, which the kit's standard cells use for their inner nets, so the divider's flops lost their state | The bench writes its own copy of the netlist with '#' replaced, and fails a run whose first phase error lies more than 1 ns from the placed one |
| The settling test at ss_125C_1v71 failed by 3.6 ps after 60 reference cycles (1.2 us) | The phase error locks within 6 cycles and then drifts from -25 ps to -5 ps with a time constant near 0.5 us, as C1 and the regulator settle | The bench extends the run by 8 cycles at a time, at most 4 times, and 6 times since the detector's reset gate became nand4_1, after which ss_125C_1v71 needed 3 extensions and tt_025C_1v80 2 |
| The closed loop on transistors needs more than 30 CPU minutes at every corner: 41 at tt in a recorded run (31 to its first settling test), about 32 at ss to a first settling test that failed, and well over an hour at ff (tuning 10, 200 ns free run 16) | 12 CPU minutes per us at the settling options and 24 at the measured ones at tt, about 2.5 times that at ff | The specification's two-run form stands in at every corner in CI, and the closed form is kept as make lock |
| CI took 46 minutes on 8 cores against its aim (CI run at ac2e945), and the loop bench at ff_n40C_1v89 was the last bench to end | The loop bench ran its settling run only after the free run, and its model comparison's fits one at a time; the fault stage waited on the fast corner's 9.5-minute start fit | The settling run runs beside the start and free runs, the comparison's fits two at a time, and the start fit 16 periods past vreg's approach instead of 48. CI at commit da676a9 took 39 minutes (29 for the benches, 9 for the faults), still above the specification's aim of 30. At commit 9bdcfe1, with the same figures, it took 51 minutes (39 for the benches, 11 for the faults) while the machine ran every bench 1.25 to 1.35 times slower, so the margin against 45 minutes does not hold (open item ci_time) |
| A behavioural oscillator of B sources showed 5.2 ps rms cycle-to-cycle error of fb (scratch run at typical) | With bypass=1 the device currents on vctrl are reused between steps, so vctrl wandered | The behavioural runs use bypass=0. An XSPICE square oscillator gave 0.003 ps but keeps its phase inside the model, so a continued run restarted it and stopped on a time step too small |
| Every start run needed true gmin stepping at ff_n40C_1v89 at vctrl 0.93 V, on the default solver and on KLU, at reltol 1e-3 and 2e-3 | Gmin stepping does not converge on the whole core at the fast, cold corner | The start run solves by source stepping (gminsteps=0), which needs no gmin stepping there, and the other option sets follow it in turn |
| A behavioural run stopped on a time step too small at a reference edge (typical) | At a step limit of exactly 20 ps the reference's breakpoints fell on the step grid | The behavioural runs take a 19.7 ps step limit |
| The two-run form at ss_125C_1v71, and later at ff_n40C_1v89, failed after its ten cycles: power window outside the run | The run's stop time is written with 9 digits, so the last point fell a fraction of a femtosecond short of the computed stop | Power and spur are read up to the run's own last point |
| The two-run form at ff_n40C_1v89 needs more than its 30 CPU minutes | Tuning took 10 CPU minutes and the 200 ns free run 16, about 5 times the typical corner for the same simulated time | Not fixed; ff stays open with its measured figures (see the datasheet) |
| The model answered the typical ten-cycle step 42 % of the step apart from the transistors (check run of lowrail.model_step on model/fit_typical.txt against run ten_cycles at tt) | The transistor loop takes the 452 ps error to 6 ps in 10 reference cycles, the model only to 189 ps | Left to the model. The loop bench's own comparison at tt, on fits made at that corner, read 40.1 % (model 196 ps, transistors 4 ps after 10 cycles) |
| With fb early, the ten cycles read vctrl 3.07 mV higher at their last reference edge than at their first, and the sign check failed (loop bench at tt, first run of both directions) | vctrl read at a reference edge carries the R1 step of whichever pulse is on. With fb early the first edge falls inside a dn pulse and the last, after the overshoot, at the start of an up pulse | The move is read on the C1 node, from a quarter period before the first reference edge to the run's end, where no pulse is on: -0.47 mV with fb early and +0.43 mV with fb late at tt |
| step_error_pct_early read 42.9 % at tt once the ten cycles ran at the 20 ps step limit (loop bench, check of lowrail.model_step on that run's fits) | The ring runs about 0.4 % faster at the 20 ps step limit than at 50 ps (floor run 400.65 MHz, free run 399.10 MHz at tt), while the comparison's ring fit runs at a 50 ps limit. Started at the transistors' vctrl, the model drifted 49.8 ps a reference cycle | The model starts at its own lock point, found in trial runs until fb drifts less than 0.5 ps a cycle (1.0226 V against the transistors' 1.0208 V at tt): 4.5 % late and 6.0 % early |
| With the regulator in the settling run, its first correction was 55 ps where vreg's excursion gave 101 ps, and step_error_pct_settling read 30.8 % at tt (loop bench) | The tuning runs read vreg 1.7 mV above where the regulator settles on the fitted load, so their vctrl for 400 MHz left the behavioural core at 399.07 MHz, 46 ps of drift a cycle | The settling run starts at vctrl moved by the behavioural free run's frequency error (+1.11 mV at tt): 9.1 % |
| The loop bench at ff_n40C_1v89 stopped: the quadratic through the tuning points does not rise over 0.6 to 1.5 V (extracted ring, commit a02e4d1) | With the ring's NMOS at 0.15 um the fast corner's tuning line in band 01 reaches zero near 0.6 V, and the bench's sanity span reached 0.2 V below the control window | The fit must rise over 0.7 to 1.4 V, the window with 0.1 V beyond each end |
| With the differential phase buffers the noiseless free ring showed 1.85 ps rms of cycle-to-cycle error at ss_125C_1v71 at the 20 ps step limit, against the bench's 1 ps bound (loop bench, extracted ring) | The buffers' slower inner node takes more of the step error into ph0 | The measured options take a 10 ps step limit. The same floor run read 0.22 ps at 10 ps, and 1.09 ps at reltol 1e-3 with 20 ps (scratch reruns of the bench's floor deck) |
| The loop bench at ff_n40C_1v89 stopped with "0 edges are too few for a period" in its free run | Source stepping failed in the first start run, and ngspice went on from an operating point with vctrl at 0.18 V where 0.96 V was preset | A start run whose vctrl or vreg lies more than 30 mV from the preset is refused, and the next set of start options is tried |
| The settling run's lock figures came from a loop 5 to 7 degrees better damped than the product, by hand (design review G6) | The behavioural core removed the oscillator whole, regulator included, so vctrl set the frequency with no delay and no one-sided slew | The settling run keeps the transistor regulator, loaded by the ring load that the bench fits in its own ring_load run at that corner, and the behavioural oscillator follows vreg. In the CI run of f9e8748 the settling run locked with a largest error of 23.9, 29.4 and 21.6 ps at tt, ss and ff |
| A weak or dead down path passed the ten transistor cycles (design review G7) | fb always started 0.5 ns late, so only the up switch corrected, and the sign test passed on any rise with any shrinkage | A second ten-cycle run with fb 0.5 ns early runs beside the late one. Each checks the count and a C1 node that moves the right way while the offset shrinks, and each is compared with the model. In the CI run of f9e8748 both held at every corner |
| The ten cycles ran at the 50 ps step options, whose noiseless ring shows about 3 ps rms of cycle-to-cycle error, and the floor beside the spur was the behavioural oscillator's (design review G8) | The two-run form used the settling options for the transistor runs to save time | The floor run and both ten-cycle runs take the measured options (20 ps step limit), and numerical_jitter_ps and spur_floor_dbc come from the transistor floor run: 0.40, 0.21 and 0.52 ps rms in the CI run of f9e8748 |
| The closed form's phase error jumped by 12 to 15 ps about 44 cycles in, inside the cycles that its lock figures read (design review G12) | The run changed from the 50 ps to the 20 ps step options there and moved vctrl by the ring's numerical frequency shift | Every cycle from the pump's start runs at one set of options, with the move to 400 MHz read from the floor run before the pump starts, and the last 16 measured cycles are run again with half the step limit and bypass off. The changes are printed as numerical_bound_static_ps and numerical_bound_wander_ps (at most 1.87 and 1.29 ps in the CI run of f9e8748) |
| The closed form at tt, with every cycle from the pump's start at the measured options, had not settled after 6 extensions (108 reference cycles, about 42 CPU minutes): the means of successive groups of 8 cycles read 10.0, -2.9, 5.7, 2.7, 8.5, 15.0, 12.9 and 16.9 ps, and single cycles moved by up to 15 ps (`signoff sim` with LOOP_FORM=closed on commit 588b328) | Not found. The group means still climb toward the transistors' static phase error of about 20 to 28 ps, as C1 and the regulator settle, and the cycle-to-cycle scatter with the pump on is far above the 0.4 ps that the floor run shows with the pump off. Two ten-cycle runs whose reference placement differed by 0.05 ps also moved apart by up to 10.5 ps at one edge | Not fixed. The closed form stays outside CI, and its numerical bound could not be read because the run stopped before it |
| The loop bench closed band 01 with icp 01 at every corner, where the controller keeps band 11 with icp 00 at ss and band 00 with icp 10 at tt and ff (design review H3) | The bench chose its band from its own tuning runs, the one where 400 MHz falls within 0.90 to 1.20 V, and always took icp 01 | The bench fits the model at its corner with the model bench's fit decks and runs the controller's power-on on it. Every run closes the band, count and icp that the sequencer keeps there: 00, 63 and 10 at tt, 11, 58 and 00 at ss, 00, 87 and 10 at ff, as in the model bench |
| The reference reached the detector about 75 ps late in every transistor run, so the ten-cycle runs started 72 ps short of their placed 0.5 ns, and a run placed at the settled error started 80 ps away from it (loop bench at tt) | The reference source's pulse began its 150 ps edge at the placed time, while the reference path is measured from the edge's midpoint | The source's edge starts half its rise time early, so that it crosses half the supply at the placed time. The ten cycles at tt then started 4.7 ps from their placed errors |
| At ff_n40C_1v89 the locked run's phase error left the settled 22.4 ps by 72.5 ps within four cycles, and the bench stopped | The whole core ran 1.8 % fast (407.3 MHz) at the vctrl that the fit's band 00 table and regulator line give, because that line, fitted at 1.05 V, puts vreg 6 mV low at 0.96 V there. The 6.7 mV move of vctrl made where the transistor cycles start left the regulator settling inside them | The floor run starts with vctrl moved by the free run's frequency error, and its first cycle lets the regulator follow. The transistor cycles then move vctrl only by the measured options' own frequency shift, about 0.2 % |
| With the floor and locked runs cut to four cycles, the spur reader's floor read -58.5, -57.1 and -66.5 dBc at tt, ss and ff, and the spur in lock -68.6 and -61.1 dBc at tt and ss, below the floor | Four reference cycles leave the reader's drift fit too few ring edges against the numerical error, where eight cycles read -71.1 dBc at tt | Both runs read eight cycles after one that is skipped |
| At ff_n40C_1v89, in band 00, the floor run read 1.04 ps rms of cycle-to-cycle error on the noiseless ring against the bench's 1 ps bound (loop bench at b99507b) | With bypass=1 ngspice reuses device currents between time points, which scatters the ring's edges by about a picosecond, and with the pump on it scattered the phase error by up to 15 ps | The measured options take bypass=0. The floor decks of that run, rerun with bypass off, read 0.75, 0.03 and 0.63 ps at tt, ss and ff at the 10 ps step limit. At 15 ps they read 2.13, 0.28 and 0.27 ps, and at 20 ps 2.57 ps at ff, so the error does not fall steadily with the step, and the limit stays at 10 ps |
| make lock at tt on 583cc74 ran 73 CPU minutes and stopped unsettled after 6 extensions, with group means of 0.72, 5.47, 1.89, -4.10, -1.87, 11.61, 7.57 and 4.75 ps, and its plot step then failed with a message that named no cause (design review H16) | bypass=1 on KLU does not hold the charge on the loop filter, with the pump off as well as on. Short runs at tt from one state near lock (12 reference cycles at the 10 ps step limit, scratch decks made from the closed run of the loop bench at 40836e5) showed it. With the pump off, bypass=1 moved the C1 node by up to 10 uV and vctrl against it wandered by up to 200 uV, and fb drifted by 3 to 13 ps a cycle, while bypass=0 moved the C1 node by 0.01 uV and fb's drift fell smoothly from 2.0 to 0.1 ps a cycle. With the pump on, moving the reference by 0.01 ps changed single cycles by up to 10.6 ps with bypass=1 and by 0.01 ps with bypass=0, and half the step limit left bypass=1's scatter in place (second differences of the phase error of 7.9 ps rms at 5 ps, against 5.5 and 8.8 ps at 10 ps), so the pump's short pulses are not the cause. At K_VCO 0.955 GHz/V a 200 uV error on vctrl moves fb by about 10 ps in one reference cycle. It changes the ring's period by only 1.2 ps, and slowly, so the floor run's cycle-to-cycle figure does not show it. The recipe also ignored the bench's exit code | make lock stops with the bench's failure line and draws the plot only after a bench that printed its figures. The measured options take bypass=0 since fcaed4b. With bypass=0 in them, make lock at tt on 40836e5, with the time-out raised, settled after 60 reference cycles with no extension (change 1.91 ps), static phase error 8.2 ps, wander 3.6 ps, numerical bounds -3.72 and +0.79 ps and step_error_pct 3.7 %, in 102.8 CPU minutes and 91.3 wall minutes, longer than the loop bench's 75-minute time-out |
| With a closed-form run of make lock beside it, CI on a fresh clone took 125 minutes, past the 120 in which a landing's CI must end: the logic bench stopped at its 15-minute time-out, the startup bench at ff_n40C_1v89 at its 40, and both logic faults then read as caught by nothing (design review J1) | Every time-out had little more than its bench's run time in a quiet CI run. The logic bench ran its 64 Icarus cases one after another, the loop bench ran the same nine fit decks as the model bench at each corner, and at ff_n40C_1v89 it tried its start runs one after another, four of them refused | The logic bench runs one simulator a case on the cores that the load average leaves free. The loop bench reads the model bench's fits through a cache of the sign-off run, keyed by the netlist, header and sources, and runs its start runs side by side, keeping the first in order that holds the preset. Every bench's time-out is at least twice its longest run in the CI run of 2ca80d1 (README, CI time) |
| make lock at tt beside CI settled after 68 reference cycles and was then stopped by the loop bench's 120-minute time-out in its bound rerun (design review J2) | The closed form at tt, with its 320 ns bound rerun at a 5 ps step, needs about as long as the time-out on a shared machine | make lock runs signoff/closed_loop.toml, the core's configuration with every time-out doubled (patience 2). On a fresh clone of 0ba679b beside a CI run the bench ended in 76.8 wall minutes with its figures |
| That make lock then stopped in its plot step with an ImportError: lowrail.loop_bench has no REF_PERIOD (fresh clone of 0ba679b) | The split of the loop bench into lowrail/loop/ moved its settings to lowrail.loop.common, and no test ran the plot | The plot takes REF_PERIOD from lowrail.loop.common (1384ee4), and tests/test_lock_plot.py runs it on tables with fb late and early |
| With the transistor cycles started from a lead run of three reference cycles, so that the floor run could go beside them, the locked run's spur read -62.0 dBc at ff_n40C_1v89 against -72.9 before (signoff sim signoff/pll.toml loop --corner ff_n40C_1v89 on the working tree before 0ff1b52) | vreg follows the move to 400 MHz with a slow tail, so the ring still slowed by 0.03 to 0.06 MHz a cycle, and the frequency read over the lead's last two cycles put the locked run's vctrl 0.16 MHz slow; the loop was still correcting that in the cycles the spur is read over | The lead run takes five cycles and reads the frequency over its last two, which read -72.84 dBc |
| The quiet CI run of aaab2bd took 57.0 minutes, and that of 0ff1b52 44.5, against 45, with the same work as the 44.4-minute run of ffbf2d6 | The machine's speed is not steady (transistor runs took a quarter to a half more CPU time), and the core's spec stage keeps every core busy until the loop benches end | Each fit is kept in a cache that a planted fault's copy carries (faults stage 8.4 to 3.5 minutes), and the floor run goes beside the transistor cycles; CI still has no margin for a slow machine (open item ci_time) |

## Spur bench

| Failure | Cause | Fix |
|---|---|---|
| At trim 000 the transistor run moved 241 ps from its placed 1458 ps in four cycles, so it was not in lock (spur bench at c28f6d3, tt) | The placement came from the pump's DC currents and the long reset delay. A held-vctrl balance run of the detector and pump read -13 fC a cycle there, and zero charge at 2000 ps | Each code is placed where a balance run reads zero charge, run again about a line's zero when its readings keep one sign. The run at trim 000 then moved 53 ps in four cycles |
| The balanced code read only 9.3 dB (tt) and 3.2 dB (ss) below trim 000 with the long reset (spur bench at 4370254) | vctrl falls 3.4 mV against C1 when both pump switches turn on and returns when they turn off, a doublet of about 9 fC that the 1.45 ns overlap holds apart. At ss the pump runs at icp 00, so the mismatch doublet is smaller beside it | Not mended (pending spur_separation). The expression still holds within 6 dB at every corner |

## Noise runs

| Failure | Cause | Fix |
|---|---|---|
| At ff_n40C_1v89 the kick at 40 fC moved the edges 0.835 times twice the 20 fC kick, so the linearity check failed (model bench at 8372945) | An initial condition on vreg overshot by 70 mV, and the ring's period drifted by up to 15 % through the kick runs | vreg is left to the operating point in the kick runs. The ratio then read 0.959, 0.937 and 1.052 at tt, ss and ff (model bench at 6d90b67) |

## Supply runs

| Failure | Cause | Fix |
|---|---|---|
| The planted fault divider_mux_swapped was not caught in the CI run of 4ecb010: every corner of its model bench exited with an error, so no figure of spec:model_bench moved from pass to fail | The model bench left the supply runs out once an assertion had failed, and counted that as a failure of the bench, so it exited with an error in place of printing assert_failures | The supply runs are left out without failing the bench, and supply_dj_pp_ps is then not printed, so its row has no value |
| Every supply run at ss_125C_1v71 stopped with "timestep too small" at a 20 ps step limit (model bench at abc2759) | A reference edge fell on the step grid | The supply runs take a 10 ps step limit (4364856) |

## Model fits

| Failure | Cause | Fix |
|---|---|---|
| One band's tuning took about 16 CPU minutes at typical (first fit deck, five vctrl points held 150 ns each) | Regulator, ring and buffers simulate at about 1 s of CPU per ns, and each point waited out the regulator's settling tail | vctrl ramps up the window once per band, and every ph0 period gives a frequency against the mean vreg over that period, so the lag does not matter |
| A ramp down and back up did not reach the bottom of the window, and its gain and offset were wrong | The regulator cannot sink current, so vreg falls only as fast as the ring discharges its capacitor (about 4 mV/ns), and the two lags are unequal | Ramps go up only, and the gain and offset come from two held levels in band 01 |
| The ring started only at vctrl 0.93 V in a run that began at 0.40 V | The regulator does not follow vctrl below about 0.75 V, so vreg sat on its capacitor and then slewed through the window's bottom | Every ramp starts with vreg and vctrl at 0.78 V |
| No readings near 0.80 V when vreg started at 0.55 V below a 0.78 V vctrl | vreg overshot to 0.89 V and decayed only through the ring | The same start at 0.78 V, and ring_min_vreg is the lowest vreg over a ring period in any fit run, an upper bound on the ring's own limit |
| The regulator never started in the start run | With uic every node began at 0 V and the regulator's bias stayed in its zero-current state | The run starts from an operating point with only vreg and the ring nodes held at 0 V |
| ring_min_vreg read as 0.1 uV | Crossings of half of vreg were counted while vreg was still near 0 V | A ring edge must swing from below 30 % to above 70 % of vreg, and the first period no longer than twice the next one is taken |
| Too few readings around vreg 0.925 V in band 00 at ss_125C_1v71 (model bench) | The slow band runs near 220 MHz there, so a 7 mV/ns ramp leaves only two periods within 40 mV of the point | The line at each point goes through the readings within 60 mV |
| The regulator deck at ff_n40C_1v89 had not finished its first nanoseconds after 5 CPU minutes (model bench) | Under trap integration each time point there took about 17 Newton iterations (KLU did no better) | Gear integration at the fast process corner alone, three times faster there and 0.4 % lower in ring frequency than trap in a 12 ns comparison. At typical gear ran more than twice as slowly as trap, so the other corners keep trap. Dropped once the cause was found in the phase buffer (ring and phase_buffer above) |
| The fits at ff_n40C_1v89 did not finish in time (model bench, stopped after 12 CPU minutes in the first ring deck) | Even under gear the regulator deck took 8.5 CPU minutes for 70 ns there, about seven times typical, so the set would need about an hour | Fixed later at the cause, the phase buffer's unloaded yd (ring and phase_buffer above) |
| reg_gain of 1.010, which put vreg 0.8 mV low at the loop's vctrl of 1.0214 V at tt (model comparison) | vreg was read 35 ns into the run and 25 ns after the step, inside the regulator's slow tail (at typical 0.4 mV over 150 ns after the start and 0.3 mV over 100 ns after the step) | Holds of 120 ns and 60 ns: 1.0498 V at 1.05 V and 1.0899 V at 1.09 V, a gain of 1.002. The loop bench's comparison holds its fit at the loop's own vctrl; the model bench, which does not need the static line to 0.1 mV, holds 60 and 40 ns to save time |
| The start fit at ss_125C_1v71 failed: the ring was not in its sixteen-phase mode at the end of the run (model bench) | The run ended 120 ns after vreg passed 0.5 V, while vreg was still rising by 5 mV/ns, so the last periods were still shortening | The run goes on until vreg is within 2 % of vctrl, and then 16 expected ring periods more. It first went on 48 periods; cutting the ff_n40C_1v89 record at 16 moved reg_rise by 0.6 % and ring_start by 1.6 % and saves about 80 ns of running ring, the fault stage's longest deck |
| C1 fitted as 57 pF against 122 pF | The linearised filter fit weighted the rows by 1 + s R1 C1, so the points near 100 MHz and up decided it | Each pass reweights the rows by the last pass's 1 / abs(1 + s R1 C1), and the response is read from 1 kHz to 100 MHz |
| The start fit at ff_n40C_1v89 ran on for 430 ns of running ring after vreg passed 0.5 V and took 10.4 CPU minutes in the model bench (CI run of 59dbe1d) | vreg settles 2 % below vctrl there, so the test that ends the run, vreg within 2 % of vctrl, was met only by ripple at 752 ns | The run also ends 160 ns after vreg passes 0.5 V, by when vreg lies within 2 % of its own final level at every corner. At ff the deck took 4.66 CPU minutes, reg_rise read 396.5 against 399.1 ns, and ring_start 452.6 against 469.6 ns, because its test of a running ring compares each period with the last ones, now read 1 % lower on vreg (python -m lowrail.fit run --only start on the CI netlists of 59dbe1d) |

## Real-number model

| Failure | Cause | Fix |
|---|---|---|
| The first phase correction of the step test came out 2.5 ps smaller than the filter, regulator and ring equations give (model step test, hand-made fit) | vctrl was refreshed at a tenth of the slower filter time constant outside preset, and the regulator held the stale value between refreshes | vctrl is refreshed at a tenth of the shortest time constant at all times, which leaves 0.24 ps |
| model_agreement 46.3 % at tt in CI, 39.8 % in a later run: the model's phase error fell from 470 to 181 ps in ten reference cycles, the transistors' to 14 ps (loop bench) | The model's ring ran 0.37 % slow at the transistors' vctrl: straight lines between tuning points read 0.06 % low near 400 MHz, and the regulator's static line put vreg 0.8 mV low | Attempt 1: parabolas blended between tuning points (39.8 %). Attempt 2: regulator holds of 120 and 60 ns, and the comparison run at every corner on the fits the step uses: 26.5 % at tt, 25.9 % at ss |
| model_agreement 26.5 % at tt after attempt 2, the model's ring still 0.13 % slower than the transistors' | The ten cycles started the transistors at the settling run's vctrl, where the behavioural oscillator, a parabola through three tuning runs, ran 0.25 % faster than the transistors, so the transistors were 0.13 % slow and not in lock | Attempt 3: the ten cycles start at the free run's vctrl moved by its own frequency error, and the comparison's regulator fit holds the loop's vctrl: 10.4 % at tt and 10.9 % at ff, but 43.0 % at ss |
| model_agreement 43.0 % at ss after attempt 3: the transistors' first correction is 97 ps, the model's 47 ps | At ss the detector's up pulse ends 63 ps after dn (16.39 against 16.32 ns in a rerun of the ten cycles with up and dn saved), so the first pulse puts about 1.23 times the model's charge on vctrl (7.7 mV peak against 5.7 mV for the pump and filter alone given the ideal pulses). The model's detector has one reset delay for both. The regulator, one pole fitted on a 40 mV step (16.4 MHz), was also slower than on small steps | Attempt 4: the regulator's bandwidth from a 10 mV step (20.2 MHz at ss, 28.2 MHz at tt): 42.5 % at ss, 10.9 % at tt. Not met at ss (next row) |
| model_agreement still 42.5 % at ss after attempt 4 (CI run at ac2e945) | In the loop the first pulse put 99 mV ns of proportional area on vctrl (7.45 mV peak, 13.3 ns decay) against 70 mV ns for the pump and filter alone given ideal pulses, a ratio of 1.42, which is the up pulse's 0.64 ns over the 0.45 ns phase error: the detector's 135 ps dn pulse, which reaches only 1.49 V at the pump, sinks almost no charge, where the model's dn cancels the up pulse's reset tail. The model's step on that corner's fits with the pump current scaled by 1.23, 1.5 and 2 read 33.2, 23.1 and 8.9 % | Mended in the circuit (next row) |
| model_agreement at ss, attempt 5 | As above: the dn pulse did not switch the pump | The pfd bench now loads the detector with the pump as built, which showed tau_PFD below its row at every corner, and the reset gate became nand4_1 (pfd above). With every pulse switching the pump fully, `signoff sim signoff/pll.toml loop` read 3.7 % at tt, 18.0 % at ss and 8.9 % at ff (the tt and ff runs before the guard resistor's last trim, which the loop bench does not enable), and the CI run at commit da676a9 4.1, 18.0 and 16.5 % |
| The first fb high time after reset was three tap cycles instead of four (divider check) | Reset cleared the count to zero, so the first tap edge already counted one | Reset leaves the count one short of a wrap |
| The model locked with fb 0.4 ps early, where the two-run form's settling run (transistor detector and pump) locked 21 to 29 ps late (design review G5) | The model cleared up and dn together, and its fit kept only the later pulse's width | The detector fit places six reference cycles from -20 to 80 ps and reads the phase error at which the pump's net charge on a held vctrl is zero (pfd_offset, 18.8 ps at ss_125C_1v71 and 12.9 ps at ff_n40C_1v89), and the model ends up that long before dn. Pulse widths at half the supply were tried first and put the balance at -15 to -32 ps with dn rising later and at +27 to +55 ps with up rising later at ss, because a short pulse's charge does not follow its width |
| The closed form at the measured options locks with fb 8.1 ps (ss_125C_1v71), 4.5 ps (ff_n40C_1v89) and 1.6 ps (tt_025C_1v80) late, against the model's 19.1, 12.0 and 14.6 ps (make lock at 9b5557a and 145dafa) | bypass=1 with KLU moves the detector and pump's charge balance. The same offset run at ss read -3.8 ps with those options and 18.5 ps with bypass=0 on KLU or with the default solver, each at a 20 ps step limit. The settling run of the two-run form runs with bypass off | Not mended in the model, which keeps the balance found with bypass off. The closed form's static phase error carries about 20 ps of the simulator's error until its runs take bypass=0 |
| model_agreement 98.3 % at ss_125C_1v71, 31.4 % at ff_n40C_1v89 and 45.8 % at tt_025C_1v80 on the closed form at the measured options (make lock at 9b5557a and 145dafa, model at 9b5557a run again on their tables), and in CI's ten cycles at ss the transistors' first corrections 1.4 to 1.6 times the model's (design review G11) | The model's ring ran slow at the transistors' start vctrl. At ss it gave 397.47 MHz where the core ran 400.0 MHz, because the tuning was fitted at a 50 ps step limit and the closed form runs at 20 ps (0.63 %), and the regulator's static line was read 120 ns into its slow tail, 0.6 mV low (0.09 %). A 0.1 % offset moves fb by 20 ps a reference cycle. Short runs at ss cleared the other suspects. On a held vctrl the pump's charge rose 44.1 uA per ps of lead against 42.0 uA of Icp, 3.6 % more charge than Icp times width at a 450 ps step. After a 9 mV kick on vctrl the ring, through the transistor regulator, led by 95.3 ps at 20 ns against the model's 89.8 ps, and by 158.8 against 158.4 ps at 60 ns, with K_VCO 0.5715 GHz/V | The ring decks take a 20 ps step limit and the comparison's regulator holds 400 ns before its first step. At ss the model's lock vctrl moved from 1.1643 to 1.1598 V, where the transistors started at 1.1598 V, and step_error_pct over the whole settling fell to 8.2 % at ss, 5.6 % at ff and 7.9 % at tt. From 457 ps at that fit's lock point the model reads 14.6 % against CI's ten transistor cycles at ss |

## controller

| Failure | Cause | Fix |
|---|---|---|
| cal_fail at ff_n40C_1v89 in the first model bench that finished there: power_on, bypass_states and ref_loss missed, 9 failed assertions | The slowest band counted about 81 at the preset, 27 % fast, against a limit of 16 counts either way. The preset divider follows the supply (1.087 V at 1.89 V), and band 00 runs at 507 MHz there | Counts from 48 to 88 are kept, which the window can pull to 400 MHz at every corner: the model bench at ff_n40C_1v89 then locked in 5.56 us with no failed assertion |
| clk_out pulses of 0.990 ns in the logic bench's phase_step case (model, hand-made test fit) | After a guard trip the loop closes again from any phase, and the pump's first pulse pushed the ring past 500 MHz for a few ns while clk_out followed bypass 0 | select returns to ref while the loop acquires again (close and pull-in), as it does before the first lock |
| The loop fell out of lock a few reference cycles after pfd_long was set in lock (logic bench, registers case, model, hand-made test fit) | The long detector reset of 1.5 ns outlasts t_guard, so the guard tripped on every reference cycle | guard_en is held low while pfd_long is set, and pfd_long reaches the detector only once guard_en is low |
| The pump stayed gated with the reference present at band-search counts above 80, and a loop kept at count 83 hung in pull-in with no cal_fail (the watchdog alone in Icarus, and the logic bench on the typical fit with every ring frequency times 1.42) | The watchdog gated the pump after five quiet clk_div2 cycles, a fixed count made for 200 MHz. Above 250 MHz of clk_div2 a present reference arrives six cycles apart, and nothing limited the time spent in pull-in | The watchdog's limits follow the reference period measured in clk_div2 cycles, and pull-in gives up with cal_fail after 1024 reference cycles |
| The pump was gated 47 to 52 ns after the last reference edge at a count of 48, past the second missing edge at 40 ns, and at 400 MHz only 35 to 40 ns depending on the phase of clk_div2 | Two synchroniser stages, the edge detector, the quiet count and a register all stood between the last edge and the gate, and at 150 MHz of clk_div2 that is more than a period | The gate comes from chains that count clk_div2 edges while ref holds one level, cleared at once by the opposite level, so no synchroniser delay is spent. The gate now falls 12.1 to 34.6 ns after the last edge over counts 48 to 88 and 16 phases (watchdog alone) |
| clk_out pulses of 0.987 ns through recovery after a long loss with the fast-corner ring (logic bench, long_loss, typical fit times 1.38) | After the holdover, preset moved the ring to its band's preset frequency while select stayed on the PLL side, and select followed bypass again in recover | The watchdog parks clk_out low (ref_lost low, select high) four clk_div2 cycles before it raises preset, and the sequencer keeps select high while it holds the preset. long_loss runs in the model bench at every corner |
| A reference lost during the band search or the pull-in changed no output until it returned | ref_lost is gated by the first lock, and the status bit lives in the reference domain | ref_missing, a new output from the clk_div2 domain, rises within 8 periods in every state |
| A second loss moved clk_out to a ring that was not locked (design review H6). With the RTL of 583cc74 under the logic bench of 89867c4 (its select rule written in that RTL's signals), the new cases put clk_out on the preset ring through a second loss in recover and through a loss after the pull-in time-out, at 423.0 MHz on the typical fit, 300.0 MHz at count 48 and 550.0 MHz at count 88 with 0.909 ns pulses (second_loss, timeout_loss), and on the pulling-in ring through a loss two cycles into a re-acquisition (reacquire_loss, 386 to 389 clk_out rises while the stopped reference should have held it low). Each of the three cases failed on each of the three fits | ref_lost was gated only by the synchronised first lock and overrides select in the switch, and in recover select followed bypass whatever the loop had been doing before | The sequencer keeps a usable bit (locked, or in a recovery from lock with the preset open), synchronised into clk_div2. It gates ref_lost, and select is high whenever it is low. The three cases pass on every fit (logic bench at 89867c4) |
| A reference returning near the end of the holdover raced the preset (design review H7). With the RTL of 583cc74 under the same bench, returns 1970 to 1980 ns after the loss flag left a preset pulse that the sequencer missed, and from 1985 ns the preset opened in recover and rose again. At count 88 clk_out on the PLL side ran at up to 35.9 % from 400 MHz with pulses down to 0.919 ns (return_sweep, failed on each of the three fits) | hold_preset rose at holdover count 424 and fell with the loss flag, which could be shorter than the sequencer's two-flop synchroniser, and park fell with it, about 46 ns before the sequencer raised select | park and hold_preset stay high from the end of the holdover until the sequencer's preset_ack, a flop that rises once the sequencer holds both the preset and select, and the watchdog reports the reference absent while park is pending. In return_sweep the preset is now either not raised (returns at 1940 and 1945 ns) or held to the closure (from 1950 ns), with clk_out within 5 % of 400 MHz on the PLL side (logic bench at 89867c4). The planted fault holdover_no_handshake, which releases park without the acknowledgement, fails return_sweep on every fit |
| A reference absent from reset is not flagged (design review H8) | The controller has no clock without the reference: the reference domain leaves reset on reference edges, and the ring that makes clk_div2 starts only once the sequencer raises reg_en | Not mended. The operation guide says so and gives lock as the sign, and the no_reference case checks that the controller holds its reset state with no output unknown and locks once the reference starts |
| Verilator's lint found the level chains indexed with a 4-bit value and bits 7:5 of wdata unused | The chain index was the 4-bit level limit less one, a width that did not follow LEVEL_STAGES, so a limit of 0 would index outside the chain | The index is its own signal of $clog2(LEVEL_STAGES) bits and the limit's width follows LEVEL_STAGES. Bits 7:5 of wdata are reserved in every register, so they carry a waiver with that reason |

## controller flow

| Failure | Cause | Fix |
|---|---|---|
| Setup slack at the slow corner read -3.73 ns in a trial run of the flow (ss_100C_1v60, 5 % derate) | The flow mapped the watchdog's adders to the kit's full adders, which are slow at the slow corner | Synthesis maps the adders to gates, which read about -2.2 ns in trial runs and -1.856 ns in the flow bench at b74af59 |
| Setup slack at the slow corner read -1.856 ns (flow bench at b74af59) | The watchdog set its loss limits from the last two reference periods and compared them with the running count in the same clk_div2 cycle, a 6.4 ns path against 5 ns | Mended by the third attempt below |
| Slow-corner setup, first attempt: level_limit and lost_limit registered from interval and previous (scratch copy of the RTL) | -0.15 ns after the clock tree, before the repair at global routing. The limits followed each new period a clk_div2 cycle late, and a copy registered the same way moved the pump gate by up to one cycle at counts 49 to 54 and 73 to 79 in the watchdog's own testbench (to 21.85 ns after the last edge at count 54, against 23.70 ns) | Not kept. The copy was not committed and not run on the logic bench |
| Slow-corner setup, second attempt: both limits loaded on each reference rise from span, a running count of the last period and the current one, so they change on the same cycle as before (d7c1243) | -0.7354 ns (flow bench at d7c1243). The worst path then ran from lost_since through its compare with since, which synthesis builds as a ripple chain of six maj3 cells (3.6 ns at the slow corner), into 14 endpoints of the watchdog | Kept, with the compare taken out by the third attempt |
| Slow-corner setup, third attempt: the compare replaced by silent, a flag set on the cycle that since reaches lost_since and cleared on each rise (3b7ae21) | 0.3173 ns, met (flow bench at 3a01c8b). The worst path now runs from run through its compare with 8 into park and holdover | Kept |

The second and third attempts change no output of the watchdog. The logic bench passed on both (0 failures of 9624
checks in 65 cases, 0 unknown outputs), and the watchdog's testbench printed the same gate and flag times as before
at every count. A random comparison of the watchdog's six outputs against the RTL of b74af59, run outside the
project over 0.8 million clk_div2 cycles with the reference's period, duty cycle, missing edges and stops varied,
found no difference.
