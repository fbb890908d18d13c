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

## Closed loop

| Failure | Cause | Fix |
|---|---|---|
| The pump never acted: vctrl stayed flat and fb drifted 6.8 ns late over 1.2 us (first loop run) | The guard latch powered up tripped and held the detector in reset, and guard_clr was never pulsed | The loop bench holds guard_clr high until the pump starts, as the controller must from reset |
| The whole core ran 1.8 % slower than the tuning runs had predicted | The regulator settles with a tail of about 100 ns after the ring starts, and 50 ns tuning segments were read before it had settled | 150 ns tuning segments read over their last 50 ns, and a 250 ns free run of the whole core before the pump starts |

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
| The regulator deck at ff_n40C_1v89 had not finished its first nanoseconds after 5 CPU minutes (model bench) | Under trap integration each time point there took about 17 Newton iterations (KLU did no better) | Gear integration at the fast process corner alone, three times faster there and 0.4 % lower in ring frequency than trap in a 12 ns comparison. At typical gear ran more than twice as slowly as trap, so the other corners keep trap |
| The fits at ff_n40C_1v89 did not finish in time (model bench, stopped after 12 CPU minutes in the first ring deck) | Even under gear the regulator deck took 8.5 CPU minutes for 70 ns there, about seven times typical, so the set would need about an hour | Not fixed. The model bench is not measured at the fast corner |
| C1 fitted as 57 pF against 122 pF | The linearised filter fit weighted the rows by 1 + s R1 C1, so the points near 100 MHz and up decided it | Each pass reweights the rows by the last pass's 1 / abs(1 + s R1 C1), and the response is read from 1 kHz to 100 MHz |

## Real-number model

| Failure | Cause | Fix |
|---|---|---|
| The first phase correction of the step test came out 2.5 ps smaller than the filter, regulator and ring equations give (model step test, hand-made fit) | vctrl was refreshed at a tenth of the slower filter time constant outside preset, and the regulator held the stale value between refreshes | vctrl is refreshed at a tenth of the shortest time constant at all times, which leaves 0.24 ps |
| The first fb high time after reset was three tap cycles instead of four (divider check) | Reset cleared the count to zero, so the first tap edge already counted one | Reset leaves the count one short of a wrap |

## controller

| Failure | Cause | Fix |
|---|---|---|
| clk_out pulses of 0.990 ns in the logic bench's phase_step case (model, hand-made test fit) | After a guard trip the loop closes again from any phase, and the pump's first pulse pushed the ring past 500 MHz for a few ns while clk_out followed bypass 0 | select returns to ref while the loop acquires again (close and pull-in), as it does before the first lock |
| The loop fell out of lock a few reference cycles after pfd_long was set in lock (logic bench, registers case, model, hand-made test fit) | The long detector reset of 1.5 ns outlasts t_guard, so the guard tripped on every reference cycle | guard_en is held low while pfd_long is set, and pfd_long reaches the detector only once guard_en is low |
