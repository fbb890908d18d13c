# lowrail-clock datasheet

lowrail-clock takes a 50 MHz reference and delivers sixteen 400 MHz phases on a 1.8 V supply. This sheet gives the
block figures of the transistor design. The figures come from the transistor netlists of `spice/` with estimated wire
loads, simulated in ngspice with the PDK's models at the named corner. The loop's settling run is the exception, whose
oscillator and divider are ngspice behavioural sources. The real-number model's
figures are in `doc/model.md` and the controller's in `doc/operation.md`. From commit 5a8de22 the ring in every
bench of the core is the drawn one, extracted (capacitance only), and the section on the drawn ring in the core
gives its figures. Tables that name an earlier commit come from the schematic ring.
Each table names the bench that made it, run as `signoff sim signoff/pll.toml BENCH --corner CORNER` while that
block was designed. A later change to another block can move a figure slightly, and the CI run's table
(`build/signoff/pll/spec/table.md`) gives every row's figure for each commit.

The corners are tt_025C_1v80 (typical), ss_125C_1v71 (slow, hot, low supply, high R and C) and ff_n40C_1v89 (fast,
cold, high supply, low R and C). The block benches' figures at four crossings of these ranges are on the page
Crossings of the ranges.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.8 V, 5 % either way |
| ref | input | 50 MHz reference, 1.8 V CMOS |
| ph[15:0] | output | sixteen phases, 1.8 V, each loaded by 20 fF |
| clk_out | output | ph0 or ref, from clock_switch |
| fb, clk_div2 | output | divided clocks to the controller (50 MHz and 200 MHz) |
| reg_en, preset, pump_en | input | regulator enable, vctrl preset, pump enable |
| guard_en, guard_clr, guard | input, input, output | fast pump guard in lock |
| pfd_long | input | long PFD reset delay, for spur characterisation with the guard off |
| band[1:0] | input | thermometer band code (00 slowest, 11 fastest) |
| icp[1:0], trim[2:0] | input | pump current and up-current trim, defaults 01 and 100 |
| select, ref_lost, rst_n | input | clk_out takes ref when select is high, ref_lost frees the switch from a stopped ref, reset of divider and switch |

The guard latch has no reset of its own and powers up tripped at the typical and fast corners. You must hold
guard_clr high until the loop is first closed.

## Operating conditions

| Condition | Range |
|---|---|
| Supply vdd | 1.71 to 1.89 V |
| Temperature | -40 to 125 C |
| Reference | 50 MHz, 1.8 V CMOS |
| Output | 400 MHz, the reference times 8, on sixteen phases 22.5 degrees apart |
| Load on each phase | 20 fF |
| Tuning | three bands of the ring's switched capacitors, then vctrl from 0.80 to 1.30 V through the regulator |

The controller, pll_ctrl, is described on the page Operation, whose section Registers gives its register map.

## Specification

Every row of the specification, with its value at each corner in the quiet CI run of commit 0ff1b52 (`.ci/run` on a
fresh clone, `signoff run signoff/pll.toml`). "Extracted ring" means the ring extracted from its drawing (capacitance
only), with every other block schematic. Rows that hold at the typical corner alone give one value. The jitter row
is an estimate from the ring's impulse sensitivity and .noise (page Real-number model, section Random jitter). The
jitter, supply_dj and spur_expression rows come from the CI run of 4ecb010, which printed the same figure as the run
of 0ff1b52 for every other row. The controller's
flow rows come from the flow bench run alone, and the page Operation, section Physical implementation, describes the
flow.

| Row | Limit | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | View | Bench |
|---|---|---|---|---|---|---|
| range_low | at most 320 MHz | 187.7 | 160.8 | 231.9 | extracted ring | vco |
| range_high | at least 480 MHz | 723.6 | 571.3 | 892.7 | extracted ring | vco |
| band_overlap | at least 5 % | 178.0 | 147.5 | 190.4 | extracted ring | vco |
| ring_startup | at most 1000 ns | 378.7 | 377.7 | 338.4 | extracted ring | startup |
| lock_time | at most 10 us | 4.28 | 4.28 | 4.60 | model | model |
| switch_pulse | at least 1.0 ns | 1.225 | 1.222 | 1.220 | extracted ring | switch |
| jitter | at most 12 ps rms | 5.05 | 6.91 | 4.96 | model, estimate from the impulse sensitivity and .noise | model, CI run of 4ecb010 |
| supply_dj | at most 20 ps peak-to-peak | 19.55 | 33.28 | 7.00 | model, fed by the supply bench | model, CI run of 4ecb010 |
| ref_spur | at most -33 dBc | -70.1 | -66.6 | -72.8 | extracted ring | loop, locked run |
| power | at most 14 mW | 13.71 | | | extracted ring; pll_core's vdd alone, pll_ctrl not included, not measured | loop, locked run |
| lock_typical_error | at most 250 ps | 20.9 | | | schematic, behavioural oscillator | loop, settling run |
| lock_typical_wander | at most 20 ps | 3.9 | | | schematic, behavioural oscillator | loop, settling run |
| lock_corners_error | at most 250 ps | 20.9 | 27.2 | 23.5 | schematic, behavioural oscillator | loop, settling run |
| lock_corners_wander | at most 20 ps | 3.9 | 2.8 | 4.2 | schematic, behavioural oscillator | loop, settling run |
| spur_expression | within 6 dB | 2.82 | 5.62 | 1.84 | extracted ring | spur, CI run of 4ecb010 |
| model_agreement | at most 20 % | 3.9 | 13.3 | 5.3 | model against extracted ring | loop, ten cycles both ways |
| phase_spacing | at most 6 ps, 20 samples | 5.13 (worst of 20) | | | extracted ring, schematic buffers, mismatch | phases |
| model_bench | 0 failed assertions | 0 | 0 | 0 | model | model |
| logic_bench, logic_cases, logic_reset | 0 failures, at least 7 cases, 0 unknown outputs | 0, 65, 0 | | | RTL around the model | logic |
| flow_setup_slow, flow_hold_slow, flow_setup_fast, flow_hold_fast, flow_route | no negative slack, no violation | 0.317, 0.330, 2.706, 0.116 ns, 0 violations | | | routed logic at ss_100C_1v60 and ff_n40C_1v95, 5 % derate | flow, `signoff sim signoff/pll.toml flow` at 3a01c8b |
| static_phase_error (stretch) | within 100 ps | 19.5 | 25.8 | 22.4 | schematic, behavioural oscillator | loop, settling run |
| peaking (stretch) | at most 1 dB | 1.11 | 1.15 | 1.29 | model | model |

## Closed loop (bench loop)

The loop bench closes the loop that the controller closes at its corner. It fits the model there with the model
bench's own fit decks, runs the controller's power-on on that model, and takes the band that the band search keeps and
the icp that the sequencer loads for it. The band's ring table and the regulator's static line from the fit give the
vctrl for 400 MHz. The bench then finds the whole core's operating point in a 0.1 ns start run with bypass off, solved
by source stepping, and starts every later run from the last point of the one before, with .ic on every node. A run
whose log shows true gmin stepping is refused, because KLU with bypass on handed back a false operating point after it
at the fast corner. So is a start run whose vctrl or vreg ends more than 30 mV from the preset, and the next set of
start options is tried.

In CI the bench runs the specification's two-run form at every corner. The settling run closes the transistor
detector, pump, filter and regulator around an ngspice behavioural oscillator and divider, from a 0.5 ns phase error.
The regulator drives a linear model of the ring load (mean current, and conductance and capacitance at 10 MHz)
measured by the bench in its own ring_load run, and the oscillator follows vreg through a quadratic fitted to the
band's ring table. Its lock figures are read once the means of the last two groups of 8 reference cycles agree within
2 ps, and the run is extended by 8 cycles at a time, at most 6 times. The last 16 cycles are then run again from the
same state with half the step limit and bypass off, and each lock figure is the worse of the two.

The transistor core runs free for 120 ns at the settling options, moves vctrl by its frequency error, and continues in
a lead run of five cycles at the measured options (10 ps step limit, bypass off), whose last two give the ring's
frequency. Four runs
then continue side by side from the lead run's state. The floor run keeps the pump off for eight reference cycles.
The other three start at the transistors' own lock point, the lead run's vctrl moved by its frequency error. Two start with fb
0.5 ns late and 0.5 ns early, and each must show 8 ring cycles to each of its ten reference cycles, a C1 node that
rises with fb late and falls with fb early, and a shrinking offset. The third starts at the settled phase error and
must stay within 50 ps of it, and the spur and power are read over its last eight cycles.

Every figure with a numerical part carries its bound, and the bench fails where a bound takes more than half of its
figure's margin to the tightest row in `signoff/pll.limits.toml`. numerical_jitter_ps is the cycle-to-cycle period
error of the free-running transistor core in the floor run, with the pump off and the options of the measured cycles,
and must be below 1 ps. spur_floor_dbc is the spur reader's figure on the same run, and spur_bound_db is how far that
floor could move the spur. The numerical_bound figures are the rerun's changes of the lock figures, and step_bound_pct
is twice the phase that the floor's cycle-to-cycle error builds up over a ten-cycle run's 80 ring periods, as a share
of the 0.5 ns step.

| Figure | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| Band, count and icp of the controller | 00, 63, 10 | 11, 58, 00 | 00, 87, 10 |
| Largest phase error at the detector (ps) | 20.9 | 27.2 | 23.5 |
| Peak-to-peak phase error (ps) | 3.9 | 2.8 | 4.2 |
| Mean phase error (ps) | 19.5 | 25.8 | 22.4 |
| Mean phase error of the model, settled (ps) | 14.2 | 17.1 | 15.4 |
| Change of mean and peak-to-peak error at half the step limit, bypass off (ps) | 0.59, -1.16 | 0.42, -0.59 | -2.59, -1.22 |
| Numerical cycle-to-cycle error of the transistor core (ps rms) | 0.77 | 0.03 | 0.89 |
| Reference spur at ph0 in lock (dBc) | -70.1 | -66.6 | -72.8 |
| Spur reader floor (dBc) | -89.8 | -79.9 | -84.4 |
| Supply power in lock, every phase loaded by 20 fF: pll_core's vdd alone, pll_ctrl not included, not measured (mW) | 13.71 | 11.15 | 16.62 |
| Model against transistors, fb late and fb early (%) | 2.6, 3.9 | 1.8, 13.3 | 4.9, 5.3 |
| Model against the whole settling run (%) | 6.2 | 9.3 | 5.7 |
| CPU minutes, wall minutes | 51.7, 29.0 | 47.9, 28.8 | 54.7, 30.5 |

The columns come from the loop bench in the quiet CI run of commit 0ff1b52, beside every other bench of the core.
The phase error figures come from the settling run (behavioural oscillator and divider, every other block
schematic), and the spur and power from the locked run on the extracted ring. The floor run now reads the ring
four reference cycles later than before 0ff1b52, when the floor read -74.9, -74.3 and -72.0 dBc, so at ff the spur
no longer lies at the floor. Power at tt is 0.65 mW above the figure read earlier in band 01, because band 00 runs
the ring at about 50 mV more vreg.

`make lock` runs the closed form (LOOP_FORM=closed) at one corner, with every cycle from the pump's start at the
measured options and the move to 400 MHz read from the lead run.

![Lock transient at the typical corner](plots/lock_typical.png)

The plot is the recorded closed run, drawn by lowrail.lock_plot from its closed.txt. The 2 mV step in vctrl at
0.89 us is the hand-over to the measured options.

## Closed loop on transistors

These are schematic runs of the loop bench's closed form (`make lock`, LOOP_FORM=closed), made by hand outside CI.
They were made in band 01 with icp 01 and with bypass=1, before the bench took the controller's band and icp and
bypass off.
Every cycle from the pump's start runs at the measured options (20 ps step limit, bypass=1 on KLU), and the lock
figures are read over the last 16 reference cycles once the settling test holds. The model is compared over every
settling cycle, from the run's start vctrl and first phase error. The model before the fix is the model at 9b5557a on
the comparison fit that the run wrote. The model after the fix is the model at 145dafa on a refit at that corner of
the detector, the band 01 tuning and the regulator at the loop's vctrl, which at tt are the run's own comparison
decks. At tt the model before the fix runs on fits made with the fit code of 9b5557a at that corner. The model's
static phase error is the mean of its last 16 of 300 reference cycles.

| Corner | Commit | Lock error (ps) | Wander (ps) | Static phase error, transistors (ps) | Static phase error, model before and after (ps) | Power (mW) | step_error_pct, model before and after (%) | CPU minutes |
|---|---|---|---|---|---|---|---|---|
| ss_125C_1v71 | 9b5557a | 21.1 | 22.1 | 8.1 | 0.2, 19.1 | 8.17 | 98.3, 8.2 | 31.7 |
| ff_n40C_1v89 | 9b5557a | 16.0 | 22.9 | 4.5 | -0.9, 12.0 | 6.91 | 31.4, 5.6 | 30.5 |
| tt_025C_1v80 | 145dafa | 10.4 | 14.9 | 1.6 | -0.4, 14.6 | 7.27 | 45.8, 7.9 | 44.0 |
| ss_125C_1v71 | 97b9db1 | 21.1 | 22.1 | 8.1 | 19.1 after | 8.17 | 7.8 after | 44.2 |

The ss run settled after 92 reference cycles (four extensions), the ff run after 60 and the tt run after 68 (one
extension). The second ss run, at 97b9db1, finished with its own figures. Its transistor figures equal the first
run's, and its step_error_pct comes from the bench's own comparison fits (11.6 of its CPU minutes). The runs at
9b5557a and 145dafa stopped at their model comparison, at ss and ff because the model gained pfd_offset while they
ran, and at tt because model/fit_typical.txt at 145dafa still lacked it. Their figures were read from the runs' saved
tables with the measurement code of 9b5557a. The CPU minutes include the comparison fits (4.5 at ss, 7.0 at ff and
13.3 at tt, where the fits held the regulator 400 ns and ran the detector offset deck). The transistors' static phase
error carries about 20 ps of the simulator's own error, because bypass=1 moves the detector and pump's charge balance
(Design failures, Real-number model), so the model keeps the balance found with bypass off.

model_agreement holds for ten cycles too. From 457 ps at the lock point of the ss refit, the model after the fix reads
457, 394, 306, 225, 159, 108, 68, 39, 17 and 1 ps against the transistors' 457, 378, 278, 184, 100, 44, -2, -34, -44
and -50 ps in CI's ten cycles at ss_125C_1v71 (Review of the controller, the model and the two-run loop, finding G11),
14.6 % of the step. The model before the fix reads 11.3 % from its own lock point, and read 18.0 % in CI from the
transistors' vctrl, where its ring ran about 0.09 % slow (398.06 against 398.40 MHz at 1.1609 V in the ss run's free
run at the 50 ps step limit). A two-run loop bench at ss at 97b9db1 gave the same ten transistor cycles to within 0.7
ps. Against them the model from the transistors' vctrl (1.1640 V) reads 10.4 % when the band's tuning is fitted at the
ten cycles' own 50 ps step limit, and 78.5 % (the bench's own figure) with the tuning fitted at 20 ps, where the model
runs about 0.5 % fast. The comparison's tuning must therefore take the step limit of the cycles it is compared with.

## Jitter and supply ripple (bench model)

The random jitter is an estimate, because ngspice has no periodic noise analysis and its devices are silent in a
transient. The model bench takes the ring's impulse sensitivity from 24 charge kicks of 20 fC in transients of the
extracted ring, the device noise from .noise at 32 points of the ring's cycle and of the pump and regulator, and adds
R1, the reference (a 50 MHz source with a floor of -150 dBc/Hz) and stated estimates for the buffers and divider
through the fitted loop's transfer functions, integrated from 10 kHz to 25 MHz. The page Real-number model, section
Random jitter, gives the method and every source.

| Figure | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| free ring at 1 MHz offset (estimate) | -116.8 dBc/Hz | -115.1 dBc/Hz | -116.4 dBc/Hz |
| regulator's share | 4.30 ps | 6.05 ps | 4.19 ps |
| R1's share | 2.27 ps | 2.89 ps | 2.31 ps |
| jitter_rms_ps (estimate, row: at most 12) | 5.05 | 6.90 | 4.96 |
| supply_dj_pp_ps (row: at most 20) | 19.56 | 33.25 | 7.00 |

The jitter figures come from `signoff sim signoff/pll.toml model` at 6d90b67 and the supply figures from the same
bench at 4364856, on the schematic blocks with the extracted ring. The regulator's output noise (10 to 18 nV/rtHz at
1 MHz) sets about three quarters of the jitter. For supply ripple of 5 mV peak, the ring slows by 10 to 15 MHz/V of
vdd at tt and ss from DC to 20 MHz, and the loop's error transfer turns that into most of the figure, so supply_dj
misses at ss (pending). The page Real-number model, section Supply ripple jitter, gives the supply bench.

![Phase noise by source at the typical corner, an estimate](plots/phase_noise.png)

## Mismatch spur (bench spur)

The spur bench checks the published expression for the reference spur that a pump's current mismatch makes, with the
detector's long reset (pfd_long high, guard off) and trim 000, where the up source carries half the down current.
It closes the loop the controller closes at each corner (its band and icp), starts from the loop bench's lead run,
and runs the transistors for five reference cycles at trim 000 and at the balanced code 100, reading the spur from
ph0's edges over the last four. Each run starts at the phase error where a balance run of the detector and pump,
with vctrl held at the lock point, puts no net charge on vctrl. The estimate from the pump's DC currents and the
reset delay alone placed trim 000 35 to 51 % too early, and the loop then moved by 240 ps in four cycles.

The expression (lowrail/spur.py) gives the peak phase deviation as published, with alpha equal to pi tau_PFD
f_ref, and the bench converts it to a single sideband by subtracting 6.02 dB. It takes the current of the source that
conducts alone after the reset overlap and the magnitude of the difference, both from operating points of the pump
at the lock point, tau_PFD from the detector fit at the long setting, the loop filter's impedance at 50 MHz from its
fit, and K_VCO as the ring's slope against vreg times the regulator's gain at 50 MHz, which the bench reads in the
trim 000 run as the ratio of the vreg and vctrl tones there.

| Figure | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| band, icp | 00, 10 | 11, 00 | 00, 10 |
| tau_PFD at the long setting | 1449 ps | 1897 ps | 1131 ps |
| up and down current at trim 000 | 24.9, 49.7 uA | 15.8, 31.5 uA | 25.8, 51.2 uA |
| settled error at trim 000 (balance run) | 2000 ps | 2873 ps | 1524 ps |
| regulator gain at 50 MHz | 0.722 | 0.533 | 0.888 |
| K_VCO at 50 MHz | 0.630 GHz/V | 0.412 GHz/V | 1.005 GHz/V |
| spur from the expression (single sideband) | -38.79 dBc | -42.62 dBc | -38.18 dBc |
| spur read at trim 000 | -41.60 dBc | -48.24 dBc | -40.03 dBc |
| spur_expression_error_db (row: at most 6) | 2.81 | 5.62 | 1.86 |
| spur read at the balanced code | -50.88 dBc | -51.46 dBc | -52.44 dBc |
| separation_db (row of the project's own: at least 10) | 9.28 | 3.22 | 12.40 |
| spur reader floor, lead run, same options | -80.6 dBc | -86.8 dBc | -78.0 dBc |

The figures come from `signoff sim signoff/pll.toml spur` at 4370254 on the extracted ring with every other block
schematic. The expression holds within 6 dB at every corner. The balanced code does not read 10 dB below trim 000 at
tt and ss, so the spur there is not set by the current mismatch alone. At the balanced code vctrl falls by 3.4 mV
against C1 as both pump switches turn on and returns as they turn off (tt), a doublet of about 9 fC on C2 that the
long reset holds apart by 1.45 ns. It is the pump's own charge injection, and it stands on the pending list as
spur_separation. The product's loop runs with the short reset, where the loop bench reads ref_spur at -66 to -73 dBc.

## Oscillator (bench vco)

The vco bench runs the regulator, the ring, the sixteen phase buffers with 20 fF each, the tap buffer and its
dummies as they are wired in vco_core. vctrl comes from a source through 500 Ohm and 2.5 pF, as the preset holds it.
Each band is swept at 1.30, 1.05 and 0.80 V. Every point starts running, with vreg at vctrl, and its frequency is read
over three periods after a settling time, both sized from a period extrapolated from the points before it. Two
adjacent bands overlap by the share by which the lower band at 1.30 V runs faster than the upper band at 0.80 V.

The bench then runs band 01, in which the loop locks at every corner, at the vctrl for 400 MHz from the quadratic
through the band's three points. After four periods it reads the duty cycle of every phase over three cycles, at
half of vdd, and prints the worst of ph0 to ph15.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Lowest frequency, band 00 at 0.80 V (MHz) | 189.4 | 163.1 | 232.1 | at most 320 |
| Highest frequency, band 11 at 1.30 V (MHz) | 689.3 | 538.1 | 858.3 | at least 480 |
| Overlap of bands 00 and 01 / 01 and 11 (%) | 143.0 / 137.7 | 114.4 / 109.7 | 157.6 / 153.1 | at least 5 |
| K_VCO, steeper half of the window, band 00 / 01 / 11 (GHz/V) | 0.72 / 0.81 / 0.91 | 0.52 / 0.59 / 0.66 | 0.95 / 1.06 / 1.17 | |
| Supply current of vco_core, band 01 at 1.05 V (mA) | 4.08 | 3.52 | 4.95 | |
| Frequency and vctrl of the duty-cycle run, band 01 (MHz, V) | 399.9, 1.020 | 401.1, 1.164 | 398.6, 0.923 | |
| Worst duty cycle of ph0 to ph15 (%) | 53.0 (ph7) | 54.3 (ph7) | 51.9 (ph7) | |
| Duty cycle of ph0 (%) | 52.95 | 54.23 | 51.87 | |

K_VCO exceeds the plan's 1.0 GHz/V in bands 01 and 11 at ff_n40C_1v89. The duty cycle misses the plan's 50 % within
1 % at every corner (open item duty_cycle), and every phase lies within 0.1 % of the worst one.

The table comes from `signoff sim signoff/pll.toml vco` at commit 1a3f144, on the schematic. The ring's table below
comes from runs made before the phase buffer's matching output (yd) was loaded with 22 fF. That load moved the ring's
period by less than 0.1 % in a 10 ns run of ring and buffers, and it adds to the buffers' power.

![Tuning curves](plots/tuning.png)

The plot is made by `make tuning` from the vco bench at the three corners, on the extracted ring (drawn from the vco
runs at 5a8de22).

### Highest frequency on the drawn ring

range_high is judged in CI on the ring extracted with capacitance only. The same drawing extracted with the
resistance of every net as well runs only in `make ring-rc`, outside CI, and there band 11 has far less to spare at
ss. Both views of the drawing and cell of fa8058e, which no later commit has changed:

| Figure | View | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | Run |
|---|---|---|---|---|---|
| range_high, band 11 at vctrl 1.30 V through the regulator (MHz) | extracted ring, capacitance only | 723.6 | 571.3 | 892.7 | vco bench, CI runs of 1f03b33 and ffbf2d6 |
| Band 11 at vreg 1.30 V (MHz) | extracted ring with wire resistance | 597.6 | 487.6 | 711.6 | ring_band11 of `make ring-rc` (`signoff run benches/ring_rc.toml`), eb1ea89 |
| Band 11 count at the preset level | extracted ring with wire resistance | 65 | 50 | 84 | the same run |

At ss band 11 with wire resistance lies 1.6 % above the 480 MHz of range_high, short of the plan's 5 % (504 MHz,
open item range_high_margin), and the band search keeps count 50 there, two above the lowest it accepts. The
resistance costs about 15 % at ss, most of it in the diffusion contacts of the devices' source stripes (page Ring
layout). Any change of the ring's load, the phase buffers' input among them, moves this figure, so such a change is
run through `make ring-rc` before it lands.

## Ring (bench ring)

The ring bench drives vreg from a source and loads every phase buffer with 20 fF and a tap-buffer input.

| Figure | tt | ss | ff |
|---|---|---|---|
| Lowest frequency, band 00 at 0.80 V (MHz) | 182.5 | 155.9 | 225.3 |
| Highest frequency, band 11 at 1.30 V (MHz) | 707.9 | 549.3 | 888.5 |
| Band step 00 to 01 / 01 to 11 (%) | 14.9 / 14.4 | 15.9 / 15.6 | 13.3 / 12.6 |
| K_VCO, band 01, 1.00 to 1.10 V (GHz/V) | 0.84 | 0.60 | 1.09 |
| Ring current, band 01 at 1.05 V (mA) | 2.48 | 2.12 | 3.04 |
| Power of the sixteen phase buffers, band 01 at 1.05 V (mW) | 1.29 | 0.96 | 1.78 |
| Duty cycle of ph0 (%) | 53.2 | 54.2 | 53.1 |

## Phase spacing (bench phases)

The phases bench runs the regulator, the ring and the sixteen phase buffers as vco_core wires them, with 20 fF, a
tap-buffer input and the core's wire estimates on every phase, in band 01. The deck finds the vctrl for 400 MHz in
three 16 ns runs by secant steps, then runs 18 expected periods at a step limit of 1/200 of the period and keeps the
last 14. `lowrail.phases` reads every phase's rising edge at half of vdd and takes its delay after ph0 as a share of
its own cycle, over at least ten whole cycles, so the slow drift of the regulator does not tilt the late phases. It
prints the following figures.

| Figure | Meaning |
|---|---|
| spacing_error_ps | Worst adjacent spacing of ph0 to ph15 (and ph15 to the next ph0) against a sixteenth of the period |
| ring_spacing_error_ps | The same at the ring nodes, from the crossings of node k with node k+8 (rising for phase k, falling for phase k+8) |
| buffer_delay_sigma_ps | Sigma over the sixteen buffers of the delay from the ring crossing to the rising edge of y |
| duty_worst_pct | Duty cycle itself of the phase farthest from 50 % |
| spacing_scatter_ps | Largest cycle-to-cycle sigma of one spacing, which is the simulator's own error in a run with no noise |

The phase_spacing row runs 20 mismatch samples at tt_025C_1v80 alone. Each sample's deck sets the kit's
MC_MM_SWITCH to 1 and `.option seed` to the sample number, so every device draws its own threshold shift. The
phase_spacing_nominal row runs the same deck with no mismatch at every corner against the plan's 1.5 ps systematic
share, and it also holds the numerical floor.

### Averaging against a conventional wiring

`make phases-compare` runs the same deck body on spice/ring_conventional.spice, the same cells in the same instance
order with each cell's precharge taken from cell i-1, on the same 20 seeds. In the runs at 828daab one ring device's
and one buffer device's threshold shift were printed and were equal in both wirings in every sample. The deck now
prints the buffer device's alone (buffer_delvto_mv), because the drawn ring is flat. All figures are schematic, at
tt_025C_1v80.

| Figure | Built ring, first buffers | Conventional, first buffers | Built ring, matched buffers | Conventional, matched buffers |
|---|---|---|---|---|
| Spacing error at the buffers, mean / sigma / worst (ps) | 8.65 / 1.69 / 10.9 | 7.12 / 1.40 / 8.89 | 3.85 / 0.74 / 5.30 | 3.28 / 0.73 / 4.53 |
| Spacing error at the ring nodes, mean / sigma / worst (ps) | 1.69 / 0.38 / 2.31 | 1.38 / 0.33 / 1.97 | 1.60 / 0.37 / 2.17 | 1.32 / 0.31 / 1.84 |
| No mismatch, buffers / ring nodes (ps) | 0.70 / 0.43 | 0.63 / 0.37 | 0.56 / 0.38 | 0.50 / 0.33 |
| Buffer delay sigma, rms over the samples (ps) | 3.01 | 2.46 | 1.23 | 1.06 |
| Worst duty cycle, mean / worst over the samples (%) | 53.5 / 54.0 | 53.4 / 53.9 | 54.1 / 54.4 | 54.1 / 54.3 |
| vctrl for 400 MHz, no mismatch (V) | 1.020 | 1.065 | 1.067 | 1.115 |
| Supply current of the bench, no mismatch (mA) | 3.76 | 3.63 | 4.91 | 4.77 |
| CPU seconds per sample, mean | 37 | 41 | 41 | 41 |

The first buffers are those of commit 8e7a692 and the matched buffers those of 828daab. At 8e7a692 the built ring's
column comes from `signoff sim benches/phases_compare.toml phases --corner tt_025C_1v80`, and the conventional
column from the same command for phases_conventional at fc14db7, which changed only the comparison's configuration.
At 828daab the two columns come from `signoff sim signoff/pll.toml phases --corner tt_025C_1v80` and `signoff sim
benches/phases_compare.toml phases_conventional --corner tt_025C_1v80`, the two halves of `make phases-compare`.

After the ring's NMOS went to 0.15 um, `make phases-compare` was run again on the schematic with the buffers of 828daab (commit 04271ea, which added the phase offset figure). It prints offset_error_ps and ring_offset_error_ps beside the spacing: the largest offset of any phase from k/16 of the period, once the common shift of all sixteen is removed, which is the accumulated error that averaging is meant to spread.

| Figure, mean / sigma / worst over 20 samples (ps) | Built ring | Conventional |
|---|---|---|
| Spacing error at the ring nodes | 2.65 / 0.63 / 3.89 | 2.29 / 0.58 / 3.26 |
| Phase offset error at the ring nodes | 2.78 / 0.68 / 3.98 | 2.45 / 0.59 / 3.44 |
| Spacing error at the buffers | 5.52 / 0.98 / 6.87 | 4.78 / 0.88 / 6.08 |
| No mismatch, buffers / ring nodes | 0.74 / 0.52 | 0.69 / 0.48 |

The conventional wiring is better on the offsets too, so the averaging gives no gain on either figure. A third ring attempt, a pre-discharge NMOS from cell i-2, was worse still (Design failures).

`make phases-compare` was run again at 5a8de22, with the ring's NMOS at 0.2 um, the lighter cross-coupled pair and
the differential buffers, on the schematic (no wiring on the ring nodes).

| Figure, mean / sigma / worst over 20 samples (ps) | Built ring | Conventional |
|---|---|---|
| Spacing error at the buffers | 3.80 / 1.01 / 5.61 | 3.28 / 0.92 / 5.28 |
| Spacing error at the ring nodes | 2.22 / 0.54 / 2.96 | 1.82 / 0.46 / 2.68 |
| Phase offset error at the ring nodes | 2.35 / 0.59 / 3.40 | 2.01 / 0.48 / 2.72 |
| No mismatch, buffers / ring nodes | 0.68 / 0.53 | 0.58 / 0.46 |
| Buffer delay sigma, pooled | 0.83 | 0.78 |
| Worst duty cycle, mean / worst (%) | 51.1 / 51.2 | 51.0 / 51.1 |
| vctrl for 400 MHz, no mismatch (V) | 0.952 | 0.992 |

The shifted averaging gives no gain in adjacent spacing. The conventional wiring is better by about 18 % at the ring
nodes with every buffer and cell tried. A cell's own threshold offset lands in full on its own spacing, and the averaging only
shares the errors of the cells before it. With no mismatch and a 10 mV threshold step on one main NMOS, the step's
spacing moved by 2.43 ps in the built ring and 2.04 ps in the conventional one, and the next spacing by -0.41 and
-0.07 ps, so the precharge path carries a weight of about 0.17. Spacing errors that follow e(i) = d(i) - w e(i-1)
have 1/(1 - w^2) times the variance of the offsets d, so more weight on the i-2 path can only add to the error. A
precharge PMOS as wide as the main one (weight about 0.24) moved the step's spacing by 2.83 ps. The built ring also
runs at 45 to 48 mV less vctrl for 400 MHz, where every threshold counts for more. The page Design failures lists
both ring attempts.

The numerical floor is small beside these figures. A no-mismatch run of the built ring with the buffers of 5e1be84
read 0.508 ps at the buffers and 0.354 ps at the ring nodes with the step limit at 1/200 of the period, and 0.520
and 0.355 ps at 1/400. The no-mismatch figure is therefore systematic. Its worst spacing is ph14 to ph15, where the
start-up kick loads p15. spacing_scatter_ps is 0.02 to 0.2 ps, so a spacing averaged over twelve cycles carries less
than 0.06 ps of it. With the matched buffers the phase_spacing_nominal row reads 0.56, 0.51 and 0.55 ps at tt, ss
and ff at 828daab (tt from the 20-sample run, ss and ff from `signoff sim signoff/pll.toml phases --corner
ss_125C_1v71,ff_n40C_1v89 --samples 0`), and the worst duty cycle with no mismatch is 53.9, 54.9 and 53.0 %.

### Buffers' share

The first buffers had a delay sigma of 3.0 ps against the plan's 0.5 ps, and they made most of the spacing error.
A 10 mV threshold step on each device of single buffers, with no mismatch, gave each device's weight. The input
pair trips near the top of the ring's swing, where the node moves about 3 mV/ps, so the 3/0.15 lvt pair's 8.1 mV
sigma gave 2.7 ps, and the output PMOS gave 1.2 ps. A wider pair trips earlier and matches better. A 16/0.15 pair
with 2/0.15 loads and a 6/4 um output inverter gave 1.10 ps over the 20 samples and 4.98 ps at worst (5e1be84), but
its load cut band 11 at ss to 474 MHz, below range_high. The matched buffer of 828daab has a 12/0.15 pair, 1.4/0.15
loads and the same inverter. Its predicted sigma of 1.20 ps agrees with the 1.23 ps of the samples, and the row is
met on the schematic with 5.30 ps at worst, 0.7 ps from its limit.

The plan's 0.5 ps is not reached. A wider pair goes no lower than 0.22 ps/mV, so the pair alone would need about
60 um per side on every ring node for 0.4 ps, and the output PMOS still gives 0.58 ps. The duty cycle stays near
54 %, because the falling edge of y waits for the latch's PMOS to pull xb up. A weaker latch moved the trip point
little and put the duty cycle at 61 to 78 %.

The matched buffer loads each ring node with two 12 um input gates in place of two 3 um ones. The ring needs 47 to 50 mV
more vctrl for 400 MHz at tt and 63 mV more at ss, and vco_core draws 0.59 mA more at tt in band 01 at 1.05 V. The
vco bench before (8e7a692) and after (828daab) the change gave the following figures.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| Lowest frequency, band 00 at 0.80 V (MHz) | 189.4 | 172.3 | 163.1 | 150.5 | 232.1 | 208.1 |
| Highest frequency, band 11 at 1.30 V (MHz) | 689.3 | 626.8 | 538.1 | 493.3 | 858.3 | 776.6 |
| Overlap of bands 00 and 01 / 01 and 11 (%) | 143.0 / 137.7 | 150.3 / 145.8 | 114.4 / 109.7 | 119.1 / 115.7 | 157.6 / 153.1 | 167.9 / 164.2 |
| K_VCO, band 00 / 01 / 11 (GHz/V) | 0.72 / 0.81 / 0.91 | 0.67 / 0.75 / 0.83 | 0.52 / 0.59 / 0.66 | 0.48 / 0.54 / 0.61 | 0.95 / 1.06 / 1.17 | 0.88 / 0.98 / 1.07 |
| Supply current of vco_core, band 01 at 1.05 V (mA) | 4.08 | 4.67 | 3.52 | 4.00 | 4.95 | 5.72 |
| vctrl of the duty-cycle run, band 01 (V) | 1.020 | 1.070 | 1.164 | 1.227 | 0.923 | 0.965 |
| Worst duty cycle of ph0 to ph15 (%) | 53.04 | 53.86 | 54.3 | 54.91 | 51.9 | 52.99 |

range_high keeps 2.8 % of margin at ss, and K_VCO falls by 7 to 9 %, which brings band 01 at ff_n40C_1v89 under
the plan's 1.0 GHz/V. The before columns of ss and ff are those of the oscillator table above (commit 1a3f144, the
same buffers as 8e7a692), and the after columns come from `signoff sim signoff/pll.toml vco` at each corner. The
switch bench at ss_125C_1v71, fed ph0's duty cycle of 54.8 %, reads 1.118 ns as its shortest pulse after the change
(1.132 ns before).

### Differential buffer

The single-ended buffer trips on the slow top of each ring node's own swing. On the drawn ring, extracted, it reads
every node's wiring as delay as well as its own threshold. Its delay sigma over the sixteen buffers is 1.42 ps with no
mismatch, and the phase_spacing row misses at 7.79 ps (phases bench at d2ed7b4, the buffer of 828daab). The
differential buffer below decides at the crossing of a and ab, where their difference moves at about 11.6 mV/ps at tt.
It was first tried and not kept, because of its power and of the loop bench's numerical floor, and it is the buffer
of the core from commit 5a8de22 with a 14/0.5 tail (end of this section).

| Device | Type | W/L (um) | Role and reason |
|---|---|---|---|
| xmt | pfet_01v8 | 12/0.5 (14/0.5 from 5a8de22) | Tail with its gate on vss. It carries about 270 uA at tt while the diode side conducts and almost none while x's side does, because x then has no path to vss. A wider tail speeds x, which lowers every later device's weight |
| xmp_a, xmp_b | pfet_01v8 | 14/0.15 | Input pair, bodies on the tail. A PMOS pair has headroom at the ring's common mode of 0.4 to 0.65 V |
| xmn_d, xmn_x | nfet_01v8 | 2/0.5, 4/0.5 | Mirror. The output device is twice the diode, so x falls faster and the output device counts half as much |
| xmi1_n, xmi1_p | nfet, pfet_01v8 | 3/0.15, 6/0.15 | First inverter. Its PMOS sets the rising edge of y from the falling x |
| xmi2_n, xmi2_p | nfet, pfet_01v8 | 3/0.15, 5/0.15 | Second inverter |
| xmo_n, xmo_p | nfet, pfet_01v8 | 4/0.15, 6/0.15 | Output inverter for 20 fF and a tap buffer input |

y rises as x falls, that is, while the mirror turns on, fed by the pair. The opposite edge waits for the mirror to
let go, so it sets only the falling edge of y and the duty cycle. Note that the tail current follows the corner. It
moves the edges' speed and the power, but not the point at which the pair changes sides.

Each candidate was judged first by a 10 mV threshold step on each device of buffer 0, with no mismatch, on the drawn
ring at tt with vctrl held at 1.07 V (scratch runs of the phases deck at 14 periods). The step gives each device's
weight, and the predicted delay sigma is the root sum of each weight times its device's threshold sigma from the
kit's matching constants. The ring's frequency at that vctrl measures the buffers' load on the ring.

| Buffer | Frequency at 1.07 V (MHz) | Delay (ps) | Predicted delay sigma (ps) | Worst duty (%) | Bench supply (mA) |
|---|---|---|---|---|---|
| Single-ended, 828daab | 401.1 | 133.9 | 1.20 | 54.0 | 5.41 |
| Pair 12/0.15, 1:1 mirror 2/0.5, tail 8/0.5 | 407.3 | 165.8 | 0.82 | 49.0 | 6.63 |
| As above, 1:2 mirror | 406.6 | 135.7 | 0.55 | 52.3 | 6.83 |
| Pair 14/0.15, 1:2 mirror, tail 8/0.5 | 400.2 | 162.4 | 0.68 | 52.2 | 7.08 |
| Pair 14/0.15, 1:2 mirror, tail 12/0.5 (last candidate) | 399.8 | 155.9 | 0.60 | 51.2 | 7.56 |

The single-ended buffer's prediction is the schematic step test of 828daab. The others count the pair, the mirror,
both devices of the first inverter and the second inverter's PMOS. The second and third rows were run without drain
and source areas, which lowers their predictions by about 0.2 ps. In the present buffer the weights are 0.045 and
0.085 ps/mV on the pair, 0.050 and 0.129 ps/mV on the mirror and 0.048 ps/mV on the first inverter's PMOS. The
second inverter's NMOS and the output PMOS add 0.037 and 0.038 ps/mV and bring the prediction to 0.67 ps, and the
tail and the other devices weigh less than 0.012 ps/mV. Each weight carries about 0.015 ps/mV of the simulator's
error, because the spacing scatter of 0.5 ps leaves about 0.15 ps on a delay averaged over twelve cycles. A wider
second inverter NMOS (5 um) and output PMOS (8 um) predicted 0.64 ps at 52.1 %, too small a gain to keep. The page
Design failures lists the other attempts.

Each ring node carries two pair gates, as it carried two input gates before. A ramp of 1.1 V in 200 ps on a node,
with its complement falling, draws 34.7 fF from the node into both buffers against 37.9 fF for the single-ended
buffer (scratch run at tt). In the ring the new buffers run 0.3 % slower at the same vctrl.

The phases bench gave the following figures for both buffers on the drawn ring, extracted, with schematic buffers.
The samples are the row's 20 at tt_025C_1v80, and the no-mismatch figures at ss and ff come from `--samples 0`.

| Figure | Single-ended (d2ed7b4) | Differential (c84c7e8) | Differential, equalised drawing (7c755f6) |
|---|---|---|---|
| Spacing error at the buffers, mean / sigma / worst over the samples (ps) | 5.86 / 1.09 / 7.79 | 5.97 / 0.94 / 7.15 | 3.52 / 0.81 / 5.26 |
| Spacing error at the ring nodes, mean / sigma / worst (ps) | 4.59 / 0.61 / 6.14 | 4.53 / 0.59 / 5.94 | 2.07 / 0.50 / 3.05 |
| Buffer delay sigma, rms over the samples / no mismatch (ps) | 1.93 / 1.42 | 0.84 / 0.13 | 0.83 / 0.09 |
| Worst duty cycle, mean / worst over the samples (%) | 54.2 / 54.4 | 51.3 / 51.5 | 51.3 / 51.4 |
| No mismatch at tt, buffers / ring nodes (ps) | 3.76 / 4.07 | 4.36 / 4.08 | 0.89 / 0.66 |
| No mismatch at ss / ff, buffers (ps) | | 4.23 / 3.99 | 0.77 / 1.88 |
| spacing_scatter_ps, over the samples (ps) | 0.15 to 0.22 | 0.47 to 0.62 | 0.02 to 0.67 |
| vctrl for 400 MHz, no mismatch (V) | 1.070 | 1.071 | 1.073 |
| Supply current of the bench, no mismatch (mA) | 5.41 | 7.58 | 7.60 |

The differential buffer cuts the delay sigma to 0.84 ps, of which 0.13 ps is systematic, against 0.67 ps predicted.
The plan's 0.5 ps is not reached (open item buffer_delay). On the first drawing the spacing at the buffers hardly
moved, because that drawing's nodes carried about 4.1 ps of systematic error. With every node given the same wiring
(page Ring layout) the same buffer meets the phase_spacing row at 5.26 ps at worst over the 20 samples, and the
ring nodes read 0.66 ps with no mismatch. The last column comes from `signoff sim signoff/pll.toml phases --corner
tt_025C_1v80 --samples 20` at 7c755f6 and, for ss and ff, from `--samples 0`, and CI at 85d0bf9 gave the same
figures. At ff the buffers alone spread by 0.61 ps sigma
with no mismatch, which puts the nominal row at 1.88 ps against its 1.5 (open item phase_spacing_nominal). The new
buffer's edges carry more of the simulator's cycle-to-cycle error, 0.47 to 0.62 ps, and 1.18 ps at ff with no
mismatch, so a spacing averaged over twelve cycles holds up to about 0.18 ps of it at tt and 0.34 ps at ff.

The bench draws 2.2 mA more than with the single-ended buffer, about 140 uA for each buffer at tt. The vco bench
(c84c7e8, extracted ring) reads range_high as 498.4 MHz at ss_125C_1v71, 3.8 % over the 480 MHz limit, and 627.6 MHz
at tt. At ff_n40C_1v89 it reads 782.0 MHz, and K_VCO is 0.923, 0.996 and 1.067 GHz/V in bands 00, 01 and 11. The
worst duty cycle at 400 MHz in band 01 is 51.19, 50.92 and 50.98 % at tt, ss and ff. The switch bench at
ss_125C_1v71, fed ph0's duty cycle of 50.86 %, reads 1.216 ns as its shortest pulse.

The differential buffer was not kept at first. In the CI run of 85d0bf9, with the drawn ring, extracted, in every
bench, loop.power_mw read 14.12 mW at tt against the 14 mW limit, and the loop bench stopped at ss and ff because the
noiseless free ring showed 1.52 and 2.35 ps rms of cycle-to-cycle error with the measured options, against the
bench's own bound of 1 ps.

### The drawn ring in the core

From commit 5a8de22 every bench of the core simulates the drawn ring, extracted, with this differential buffer and a
14/0.5 tail. The ring's main NMOS is 0.2 um long, and its cross-coupled pair was then halved, which kept band 11 above
480 MHz at ss on the drawing's 60 fF a node (page Design failures). Since fa8058e the
precharge PMOS is 18 um wide and the cross-coupled pair 2.4/0.3 and 3.7/0.35 um, which keep band 11 above 480 MHz at
ss with wire resistance extracted as well (page Ring layout). The figures below predate that change. The loop bench's measured cycles run at a 10 ps
step limit, where its free ring shows 0.89, 0.21 and 0.98 ps rms of numerical cycle-to-cycle error at tt, ss and ff.
The phases bench gives the following figures, from `signoff sim signoff/pll.toml phases --corner tt_025C_1v80`
(the row's 20 samples) and, for ss and ff, `--samples 0`, all at 5a8de22.

| Figure | tt | ss | ff |
|---|---|---|---|
| Spacing error at the buffers, mean / sigma / worst over the samples (ps) | 3.89 / 1.14 / 5.73 | | |
| Spacing error at the ring nodes, mean / sigma / worst (ps) | 1.99 / 0.47 / 3.15 | | |
| Buffer delay sigma, rms over the samples (ps) | 0.93 | | |
| Worst duty cycle, mean / worst over the samples (%) | 51.0 / 51.1 | | |
| No mismatch, buffers (ps) | 0.88 | 0.97 | 1.47 |

The row is met at 5.73 ps, 0.27 ps inside its limit. The buffers' delay sigma of 0.93 ps misses the plan's 0.5 ps
(open item buffer_delay), and the worst duty cycle of 51.1 % lies just outside the plan's 50 % within 1 % (open item
duty_cycle). With no mismatch the vco bench reads the worst duty cycle at 400 MHz in band 01 as 50.9, 50.6 and
50.8 % at tt, ss and ff.

The tail of 14 um against 12 um took the no-mismatch spacing at tt from 1.17 to 0.88 ps and the worst duty cycle over
the samples from 51.3 to 51.1 %, while the delay sigma stayed at 0.90 ps (scratch runs of the same bench). The loop
bench reads the power at tt as 13.37 mW with these buffers.

## Start-up (bench startup)

The startup bench runs the regulator, ring, phase buffers, tap buffer and divider from reg_en, with vreg and every
ring node at 0 V, band 01 and vctrl held at 1.05 V. After reg_en rises, vreg stays near 0 V for about 280 ns while the
regulator's tail bias charges. It then rises in a ramp, because the soft start caps the pass current near 6 mA for
about 1.2 us. The ring's kick holds p0 and p15 low until vreg passes about 0.5 V, so the ring leaves its power-up
state as a sixteen-phase wave.

The ring counts as started at the first ph0 cycle from which every cycle to the end of the run, and at least 16 of
them, has ph0 to ph15 rising in order and ph k+8 falling within an eighth of a cycle of each rise of ph k. fb must
then count exactly eight ph0 cycles in each of its periods. The supply current is averaged over 10 ns before its peak
is taken, and its running value is the mean over the last two fb periods of a run that ends 150 ns after vreg comes
within 2 % of vctrl.

Two control runs follow the main run. The nokick run is the main run with the kick held off. The latched run starts
with reg_en already high, so the regulator is at its running operating point, with vreg at vctrl and the kick held
off. The ring starts in the state in which ph k equals ph k+8 (even ring nodes high, odd ones low), with ring8 1 mV
below ring0. The ring is out of that state while some pair of ring nodes k and k+8 differs by half of vreg or more.
Its leave time is the start of the last stretch out of the state, which must reach the end of the 200 ns run and
last at least 10 ns. A run that does not start in the latched state, or leaves it too late to tell, fails the bench.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Start time from reg_en (ns) | 387.4 | 390.3 | 333.4 | at most 1000 |
| Peak supply current (mA) | 5.54 | 5.26 | 5.98 | |
| Running supply current (mA) | 4.49 | 3.84 | 5.66 | |
| Peak over running supply current | 1.23 | 1.37 | 1.06 | at most 2 (the project's row) |
| ph0 frequency at the end of the run (MHz) | 460 | 367 | 562 | |
| Control run, kick held off: start time from reg_en (ns) | 382.6 | 392.5 | 341.4 | |
| Control run from the latched state: leave time (ns) | 1.59 | 2.41 | 1.15 | |
| Control run from the latched state: runs in sixteen phases by the end | yes | yes | yes | |

The table comes from `signoff sim signoff/pll.toml startup` at commit 1a3f144, on the schematic. The three runs took
4.7, 3.2 and 6.9 minutes of CPU at tt, ss and ff while other runs shared the machine, most of it in the ring's running
cycles.

In these runs vreg overshoots vctrl by 60, 76 and 25 mV at tt, ss and ff as the amplifier comes out of the limit,
and is still 39, 47 and 21 mV above it at the end of the run, so the running figures are read above the settled
point.

With the kick held off, the ring still starts at each corner, within 8 ns of the start with the kick. It grows out of
its common-mode state on some asymmetry of the netlist, which was not traced, so this control run does not show
that the kick is needed. It shows that the kick does not delay the start. Started in the latched state at the
running vreg, the ring leaves it on its own within 2.5 ns at every corner. At tt the 1 mV split grows by about a
factor of e every 0.2 ns. That state does not hold at the running supply, so this control run does not show that the
kick is needed either (open item startup_control).

## Regulator (bench regulator)

A soft start of about 1.2 us follows en. While it lasts, an lvt replica of the stage 3 cascode holds casc_n low, so the
pass device carries about 6 mA at most. Its effect on the supply current is given under the startup bench.

The regulator bench loads vreg with a conductance and capacitance fitted to the ring's admittance at the same vreg.
A copy of the ring in band 11, with its phase buffers and 20 fF on every phase, is run on a supply that carries
tones at 10, 30 and 70 MHz. The 10 MHz point sets the fit, and the other two check it. The ring's conductance is
three to six times its mean current over vreg at these corners, so a resistor of V/I would understate the load.

| Figure | tt | ss | ff | Row |
|---|---|---|---|---|
| Ring current at 0.80 / 1.05 / 1.30 V (mA) | 0.85 / 2.52 / 4.95 | 0.81 / 2.14 / 4.03 | 0.99 / 3.09 / 6.14 |  |
| Fitted ring conductance at 0.80 / 1.05 / 1.30 V (mS) | 5.01 / 8.24 / 11.51 | 4.16 / 6.48 / 8.56 | 6.27 / 10.38 / 13.84 |  |
| Fit gap at 0.80 / 1.05 / 1.30 V (%) | 1.0 / 0.3 / 3.5 | 1.4 / 0.9 / 0.9 | 0.3 / 0.3 / 0.3 |  |
| Phase margin at 0.80 / 1.05 / 1.30 V (degrees) | 57.0 / 67.0 / 71.6 | 59.2 / 68.8 / 74.0 | 57.0 / 65.6 / 69.2 | at least 55 |
| Unity-gain frequency at 0.80 / 1.05 / 1.30 V (MHz) | 28.5 / 32.0 / 27.5 | 21.7 / 23.5 / 20.2 | 36.2 / 42.3 / 35.9 |  |
| Rejection at 1.05 V, 0.1 / 0.3 / 1 / 2 MHz (dB) | 63.9 / 64.7 / 63.4 / 54.2 | 64.9 / 66.3 / 59.0 / 50.9 | 62.9 / 63.2 / 63.4 / 56.0 | 30 / 44 / 44 / 44 |
| Rejection at 1.05 V, 6 / 10 / 20 MHz (dB) | 47.0 / 45.1 / 43.1 | 45.2 / 43.5 / 41.9 | 47.8 / 45.7 / 43.5 | 44 / 37 / 30 |
| Rejection at 1.30 V, 0.1 / 0.3 / 1 / 2 MHz (dB) | 50.6 / 50.0 / 45.9 / 41.6 | 48.2 / 47.1 / 41.9 / 37.9 | 52.0 / 51.5 / 48.0 / 43.6 | 30 / 44 / 44 / 44 |
| Rejection at 1.30 V, 6 / 10 / 20 MHz (dB) | 37.1 / 35.7 / 34.1 | 34.5 / 33.7 / 33.2 | 38.0 / 36.3 / 34.2 | 44 / 37 / 30 |
| Tracking error at 0.80 / 1.30 V (mV) | 1.11 / -2.25 | 1.57 / -1.69 | 0.82 / -2.75 |  |
| Amplifier power at 1.05 V (mW) | 0.89 | 0.76 | 1.10 |  |
| Largest output noise, 1 to 20 MHz (nV/rtHz) | 14.2 | 19.0 | 11.0 |  |

The fit is checked against the ring as built by the regulator_tone bench, which runs the regulator, ring and phase
buffers of vco_core in transient with 5 mV at 6 MHz on vdd, once with the tone and once without. It takes 10 to 20
minutes of CPU a run, so it runs outside CI, as `signoff sim benches/crossings.toml regulator_tone --corner CORNER`.

| Rejection at 6 MHz (dB) | tt, vctrl 1.05 V | ss, vctrl 1.30 V | ff, vctrl 1.30 V |
|---|---|---|---|
| Ring as built, transient | 47.22 | 34.50 | 38.89 |
| Fitted ring load, ac | 46.99 | 34.55 | 38.01 |

The phase margin is read from the closed-loop response, T = H/(1 - H), because the feedback node is inside the cell.
The noise is that of the regulator alone, since the fitted branch is noiseless. The rows of the top of the window
(vctrl 1.30 V) from 1 to 10 MHz are not met. The regulator settles with a slow tail of about 100 ns after a load
step, from the lag-lead network in its first stage, so the loop bench lets it settle for 250 ns before it measures
the free-running frequency.

## Charge pump and loop filter (bench pump)

| Figure | tt | ss | ff |
|---|---|---|---|
| Up / down current at 1.05 V, icp 01, trim 100 (uA) | 39.89 / 39.82 | 42.03 / 41.97 | 41.15 / 40.99 |
| Down current at icp 00 / 01 / 10 / 11, 1.05 V (uA) | 29.9 / 39.8 / 49.7 / 59.7 | 31.5 / 42.0 / 52.4 / 62.9 | 30.8 / 41.0 / 51.2 / 61.4 |
| Mismatch at icp 00, 0.80 / 1.05 / 1.30 V (%) | 0.30 / 0.14 / -0.15 | 0.04 / 0.14 / -0.33 | 0.71 / 0.33 / -0.03 |
| Mismatch at icp 01, 0.80 / 1.05 / 1.30 V (%) | 0.47 / 0.18 / -0.16 | 0.17 / 0.14 / -0.45 | 0.88 / 0.39 / -0.04 |
| Mismatch at icp 10, 0.80 / 1.05 / 1.30 V (%) | 0.60 / 0.21 / -0.20 | 0.31 / 0.16 / -0.62 | 1.03 / 0.45 / -0.07 |
| Mismatch at icp 11, 0.80 / 1.05 / 1.30 V (%) | 0.71 / 0.23 / -0.26 | 0.43 / 0.17 / -0.86 | 1.18 / 0.50 / -0.13 |
| Up current at trim 000 / 111 (uA) | 19.95 / 54.85 | 21.02 / 57.76 | 20.58 / 56.58 |
| Preset level (V) | 1.048 | 1.006 | 1.087 |
| Preset settling to 5 mV from 0 V / from vdd (ns) | 228 / 243 | 335 / 340 | 152 / 167 |
| Preset divider current while preset is high (mA) | 1.89 | 1.50 | 2.39 |

The p cascode bias is switched with icp, so the split of headroom between the p units and their cascodes stays the
same at every code.

The preset divider is stiff, about 230 Ohm, because its output resistance adds to the preset switch in the C1 time
constant. It draws current only while preset is high.

## Phase detector (bench pfd)

The bench loads each of up, upb, dn and dnb with a charge pump as built and the core's 4 fF wire. Figures from
`signoff sim signoff/pll.toml pfd` at each corner, on the schematic.

| Figure | tt | ss | ff |
|---|---|---|---|
| Reset delay tau_PFD (ps) | 188.0 | 217.4 | 157.3 |
| Smallest pulse swing at the pump's gates (share of vdd) | 1.009 | 1.006 | 0.991 |
| Long reset delay, pfd_long high (ps) | 1464 | 1900 | 1154 |
| Up / down delay from the detector inputs (ps) | 413.6 / 410.1 | 573.9 / 566.9 | 314.6 / 312.7 |
| Largest skew of upb against up and dnb against dn (ps) | 46.5 | 60.5 | 36.5 |
| Reference flop stage delay (ps) | 259.3 | 353.8 | 204.6 |
| Guard trip time t_guard (ns) | 1.235 | 1.451 | 1.020 |

The long reset pulses outlast t_guard, so guard_en must be low whenever pfd_long is high.

## Divider and clock switch (benches divider and switch)

| Figure | tt | ss | ff |
|---|---|---|---|
| fb duty cycle (%) | 49.95 | 50.03 | 49.85 |
| Clock to fb_retimed delay (ps) | 279.6 | 387.7 | 224.1 |
| ref to ref_retimed delay, detector flop (ps) | 281.1 | 388.1 | 222.2 |
| fb / ref path delay against supply (ps/mV) | 0.293 / 0.295 | 0.406 / 0.439 | 0.181 / 0.165 |
| fb path less ref path (ps/mV) | -0.002 | -0.033 | 0.016 |
| fb_retimed to the buffered fb (ps) | 257.3 | 322.9 | 223.2 |
| Divides by 8 at 600 MHz | yes | yes | yes |

The retiming flop's Q (fb_retimed) drives only the detector and a clkbuf_1, whose output is the fb port to the
controller, and the detector's ref_retimed carries a dummy of that buffer and the same wire. The divider bench drives
the detector's reference flop with the same edge as the tap clock. The two paths match only while ref reaches the
detector with an edge like the tap clock's (a clkbuf_2 into about 22 fF).

clk_out is held low while rst_n is low. ref_lost moves clk_out to the PLL clock even with select still high. A
returning reference pulse is either passed whole or blocked, because ref_lost reaches the reference enable through a
latch that is open only while ref is low.

The switch bench first runs the oscillator core as built in band 01, with its phases loaded as in the vco bench. It
finds the vctrl for 400 MHz in three runs (1.05 V, then a step for an assumed 0.8 GHz/V, then a secant step) and
reads ph0's duty cycle over three cycles of the last run. The switch cases then run in a second deck without the
core, which drives pll at 400 MHz from a source with 60 ps edges through 200 Ohm and a clkbuf_2 tap buffer. The
source's high time gives it ph0's duty cycle at half of vdd. The bench is a command (`lowrail.switch_bench`) that runs
the two decks in turn, because ngspice's `.if` does not read the kit's model files and the idle core had tripled the
cost of the cases.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| ph0 duty cycle in the bench's core run (%) | 52.95 | 54.21 | 51.89 | |
| Frequency and vctrl of that run (MHz, V) | 400.0, 1.020 | 399.8, 1.162 | 400.5, 0.924 | |
| Duty cycle at the core's tap buffer / at the bench's pll (%) | 52.24 / 52.73 | 53.66 / 54.25 | 51.17 / 51.55 | |
| Shortest clk_out pulse over every switch case (ns) | 1.174 | 1.132 | 1.193 | at least 1.0 |
| Failed cases, runt pulses | 0, 0 | 0, 0 | 0, 0 | |
| ref return delay from ref_lost at which the pulse stops passing (ps) | 203 | 203 | 109 | |
| Latch margin on a blocked return (ps) | 420 | 255 | 315 | |
| pll / ref to clk_out delay (ps) | 230 / 645 | 316 / 847 | 174 / 504 | |
| CPU time (minutes) | 6.7 | 5.1 | 6.3 | |

The table comes from `signoff sim signoff/pll.toml switch` at commit 1a3f144, on the schematic, with the CPU time
measured while other runs shared the machine. The shortest pulse is now a low phase of pll, where the 50 % clock of
the earlier runs gave 1.24 ns at every corner. The bench's pll is high a little longer than the core's own tap, so
its low pulses are slightly shorter than the product's.

## Layout

The ring is the one drawn block. Every other block is a schematic with estimated wire loads, and the controller is
placed and routed by the kit's stock OpenROAD flow (page Operation, section Physical implementation). The page Ring
layout describes the drawing, its sign-off (`signoff run signoff/ring.toml`: zero DRC errors and an LVS match) and the
supply trunks.

![Ring layout](plots/ring_layout.png)
