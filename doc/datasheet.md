# lowrail-clock datasheet

lowrail-clock takes a 50 MHz reference and delivers sixteen 400 MHz phases on a 1.8 V supply. This sheet gives the
figures of the first transistor cut. Every figure here comes from the schematic: the transistor netlists of `spice/`
with estimated wire loads, simulated in ngspice with the PDK's models at the named corner. The one exception is
the loop's settling run, whose oscillator and divider are ngspice behavioural sources. None comes from an
extracted layout or from the real-number model yet. Each table names the bench that made it, run as
`signoff sim signoff/pll.toml BENCH --corner CORNER`.

The corners are tt_025C_1v80 (typical), ss_125C_1v71 (slow, hot, low supply, high R and C) and ff_n40C_1v89 (fast,
cold, high supply, low R and C).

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

## Closed loop (bench loop)

The loop bench finds the band and the vctrl for 400 MHz from three 150 ns tuning segments of the oscillator. It then
finds the whole core's operating point in a 0.1 ns start run with bypass off, solved by source stepping, and starts
every later run from the last point of the one before, with .ic on every node. A run whose log shows true gmin
stepping is refused, because KLU with bypass on handed back a false operating point after it at the fast corner.

In CI the bench runs the specification's two-run form at every corner, because the closed loop on transistors needs
more than its 30 CPU minutes at each of them. The settling run closes the transistor detector, pump and filter around
an ngspice behavioural oscillator and divider, a quadratic through the tuning points with no regulator dynamics, from
a 0.5 ns phase error. Its lock figures are read once the means of the last two groups of 8 reference cycles agree
within 2 ps, and the run is extended by 8 cycles at a time, at most 4 times. Ten reference cycles on the whole
transistor core then start from the settling run's vctrl with fb 0.5 ns late. They must show 8 ring cycles to each
reference cycle and a correction towards the settled error. The spur and power are read over their last 8 cycles,
while the loop is still correcting, so the spur overstates the one in lock.

The closed form still runs with `make lock` (LOOP_FORM=closed). It settles at 50 ps step limit, hands over to a 20 ps
step limit for the last 16 measured cycles and any extensions, and moves vctrl, vc1 and vreg at the hand-over by the
frequency difference between the two that the free runs measured.

The numerical floor is printed beside the figures. numerical_jitter_ps is the cycle-to-cycle period error of the
free-running oscillator with the options of the measured cycles, and must be below 1 ps. spur_floor_dbc is the spur
reader's figure on the free-running core with the pump off, over 8 reference cycles, and a spur is called a bound only
where it lies above it.

| Figure | tt, two-run | ss, two-run | ff, two-run | tt, closed |
|---|---|---|---|---|
| Band and vctrl for 400 MHz | 01, 1.0219 V | 01, 1.1616 V | 01, 0.9263 V | 01, 1.0219 V |
| Largest phase error at the detector (ps) | 9.7 | 6.2 | 9.3 | 10.3 |
| Peak-to-peak phase error (ps) | 3.0 | 2.4 | 3.5 | 17.3 |
| Mean phase error (ps) | 8.3 | 5.2 | 7.6 | 2.9 |
| Settling test change (ps), extensions | 1.6, 0 | 1.2, 0 | 1.8, 0 | -1.2, 2 |
| Numerical cycle-to-cycle error (ps rms) | 0.04 | 0.02 | 0.55 | 0.48 |
| Reference spur at ph0 (dBc) | -46.5 | -57.3 | -47.1 | -70.0 |
| Spur reader floor (dBc) | -64.6 | -56.4 | -57.6 | -71.3 |
| Supply power, every phase loaded by 20 fF (mW) | 6.79 | 7.67 | 6.41 | 6.76 |
| Model against transistors on the step (%) | 40.1 | not run | not run | not run |
| CPU minutes | 31.5 | 17.8 | 51.3 | 41.3 |

The typical two-run column includes the model comparison, whose fits took 13.0 of its 31.5 CPU minutes. The
comparison runs lowrail.model_step on those fits from the ten cycles' vctrl and first phase error, and the
model's error fell to 196 ps where the transistors' fell to 4 ps, so the model_agreement row is missed. It is
not run at ss and ff, where the fits would take the bench to or past its 30 CPU minutes. The fast corner's
bench stopped after all its simulations on a power window that the rounded stop time had passed, which has
since been fixed, and its figures here were read from that run's tables with the fixed code. It needs 51.3
CPU minutes, over the 30, because its transistor runs are about 5 times slower than at typical.

In the two-run columns the phase error figures come from the settling run (behavioural oscillator and divider, every
other block schematic) and the spur and power from the ten cycles on the schematic. The closed column is one recorded
run of the schematic alone. In that run the spur lies only 1.2 dB above the floor, so it says little more than that
the spur is below about -68 dBc.

![Lock transient at the typical corner](plots/lock_typical.png)

The plot is the recorded closed run, drawn by lowrail.lock_plot from its closed.txt. The 2 mV step in vctrl at
0.89 us is the hand-over to the measured options.

## Oscillator (bench ring)

The ring bench drives vreg from a source and loads every phase buffer with 20 fF and a tap-buffer input.

| Figure | tt | ss | ff |
|---|---|---|---|
| Lowest frequency, band 00 at 0.80 V (MHz) | 182.6 | 156.0 | 225.4 |
| Highest frequency, band 11 at 1.30 V (MHz) | 709.7 | 550.3 | 889.6 |
| Band step 00 to 01 / 01 to 11 (%) | 15.0 / 14.3 | 16.0 / 15.6 | 13.4 / 12.5 |
| K_VCO, band 01, 1.00 to 1.10 V (GHz/V) | 0.84 | 0.60 | 1.10 |
| Ring current, band 01 at 1.05 V (mA) | 2.48 | 2.12 | 3.04 |
| Power of the sixteen phase buffers, band 01 at 1.05 V (mW) | 1.30 | 0.96 | 1.77 |
| Duty cycle of ph0 (%) | 54.3 | 54.4 | 52.7 |

![Tuning curves](plots/tuning.png)

The plot is made by `make tuning`.

## Regulator (bench regulator)

The regulator bench loads vreg with a resistor that draws 1, 2.5 or 4 mA at 0.80, 1.05 or 1.30 V, and 2 pF. Supply
rejection is given at vctrl 1.05 V unless a row says otherwise.

| Figure | tt | ss | ff | Target |
|---|---|---|---|---|
| Rejection at 0.3 / 1 / 2 MHz (dB) | 64.6 / 62.3 / 53.4 | 62.3 / 55.6 / 49.1 | 65.4 / 67.0 / 56.8 | 44 |
| Rejection at 6 / 10 / 20 MHz (dB) | 46.1 / 44.2 / 41.8 | 44.2 / 42.5 / 40.5 | 46.3 / 43.6 / 41.1 | 44 / 37 / 30 |
| Rejection at vctrl 1.30 V, 1 / 2 / 6 MHz (dB) | 50.0 / 45.4 / 40.7 | 41.9 / 38.5 / 35.8 | 55.6 / 50.2 / 42.3 | 44 |
| Phase margin at 1 / 2.5 / 4 mA (degrees) | 57.9 / 63.2 / 63.9 | 58.4 / 64.1 / 66.0 | 59.2 / 64.5 / 65.4 | 55 |
| Closed-loop bandwidth at 1 / 2.5 / 4 mA (MHz) | 51.8 / 57.8 / 57.5 | 44.2 / 47.3 / 41.4 | 49.5 / 55.4 / 58.6 | 40 |
| Tracking error at 0.80 / 1.05 / 1.30 V (mV) | 0.98 / -0.06 / -1.38 | 1.38 / 0.17 / -1.65 | 0.81 / -0.13 / -1.20 | |
| Amplifier power at 2.5 mA (mW) | 0.89 | 0.85 | 0.94 | 0.3 |

The phase margin is read from the closed-loop response, T = H/(1 - H), because the feedback node is inside the cell.
The ring's switching current is not part of this load. The regulator settles with a slow tail of about 100 ns after a
load step, from the lag-lead network in its first stage, so the loop bench lets it settle for 250 ns before it
measures the free-running frequency.

## Charge pump and loop filter (bench pump)

| Figure | tt | ss | ff |
|---|---|---|---|
| Up / down current at 1.05 V, icp 01, trim 100 (uA) | 39.89 / 39.82 | 42.00 / 41.96 | 41.18 / 40.99 |
| Mismatch at 0.80 / 1.05 / 1.30 V (%) | 0.56 / 0.17 / -0.23 | 0.19 / 0.10 / -0.85 | 1.05 / 0.46 / -0.09 |
| Down current at icp 00 / 10 / 11 (uA) | 29.9 / 49.7 / 59.7 | 31.5 / 52.4 / 62.9 | 30.8 / 51.2 / 61.4 |
| Up current at trim 000 / 111 (uA) | 19.95 / 54.83 | 21.01 / 57.70 | 20.59 / 56.60 |
| Preset level (V) | 1.048 | 1.006 | 1.087 |
| Preset settling to 5 mV from 0 V / from vdd (ns) | 228 / 243 | 335 / 340 | 152 / 167 |
| Preset divider current while preset is high (mA) | 1.89 | 1.50 | 2.39 |

The preset divider is stiff, about 230 Ohm, because its output resistance adds to the preset switch in the C1 time
constant. It draws current only while preset is high.

## Phase detector (bench pfd)

| Figure | tt | ss | ff |
|---|---|---|---|
| Reset delay tau_PFD (ps) | 181.8 | 202.8 | 161.5 |
| Long reset delay, pfd_long high (ps) | 1470 | 1901 | 1162 |
| Up / down delay from the detector inputs (ps) | 371.8 / 371.2 | 514.3 / 512.4 | 289.6 / 289.4 |
| Reference flop stage delay (ps) | 199.5 | 278.9 | 149.6 |
| Guard trip time t_guard (ns) | 1.24 | 1.48 | 1.02 |

The long reset pulses outlast t_guard, so guard_en must be low whenever pfd_long is high.

## Divider and clock switch (benches divider and switch)

| Figure | tt | ss | ff |
|---|---|---|---|
| fb duty cycle (%) | 50.04 | 50.10 | 49.96 |
| Clock to fb delay (ps) | 233.8 | 330.3 | 182.2 |
| fb delay against supply, divider path alone (ps/mV) | 0.27 | 0.36 | 0.27 |
| Divides by 8 at 600 MHz | yes | yes | yes |
| Shortest clk_out pulse over every switch case (ns) | 1.24 | 1.24 | 1.24 |

clk_out is held low while rst_n is low. ref_lost moves clk_out to the PLL clock even with select still high. A
returning reference pulse is either passed whole or blocked, because ref_lost reaches the reference enable through a
latch that is open only while ref is low.
