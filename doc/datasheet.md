# lowrail-clock datasheet

lowrail-clock takes a 50 MHz reference and delivers sixteen 400 MHz phases on a 1.8 V supply. This sheet gives the
figures of the first transistor cut. Every figure here comes from the schematic: the transistor netlists of `spice/`
with estimated wire loads, simulated in ngspice with the PDK's models at the named corner. None comes from an
extracted layout or from a model yet. Each table names the bench that made it, run as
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

The loop bench tunes the ring to 400 MHz with the pump off, then starts the pump with the reference 0.5 ns ahead of
fb at the detector and runs 1.2 us. Figures are taken over the last 16 reference cycles.

| Figure | tt | ss |
|---|---|---|
| Band and vctrl for 400 MHz | 01, 1.0225 V | 01, 1.1632 V |
| Largest phase error at the detector (ps) | 13.8 | 14.4 |
| Peak-to-peak phase error (ps) | 14.3 | 7.6 |
| Mean phase error (ps) | -5.4 | -9.7 |
| Supply power, every phase loaded by 20 fF (mW) | 6.79 | 7.68 |
| Reference spur at ph0 (dBc, an upper bound) | -68.1 | -72.8 |

The fast corner is not measured yet, because its transistor loop runs past the bench's time limit.

![Lock transient at the typical corner](plots/lock_typical.png)

## Oscillator (bench vco)

The vco bench runs the regulator, the ring, the sixteen phase buffers with 20 fF each, the tap buffer and its
dummies as they are wired in vco_core. vctrl comes from a source through 500 Ohm and 2.5 pF, as the preset holds it.
Each band is swept at 1.30, 1.05 and 0.80 V. Every point starts running, with vreg at vctrl, and its frequency is read
over three periods after a settling time, both sized from a period extrapolated from the points before it. Two
adjacent bands overlap by the share by which the lower band at 1.30 V runs faster than the upper band at 0.80 V.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Lowest frequency, band 00 at 0.80 V (MHz) | 189.7 | 162.6 | 234.4 | at most 320 |
| Highest frequency, band 11 at 1.30 V (MHz) | 688.9 | 538.7 | 855.2 | at least 480 |
| Overlap of bands 00 and 01 / 01 and 11 (%) | 142.7 / 137.1 | 115.2 / 110.6 | 154.1 / 149.9 | at least 5 |
| K_VCO, steeper half of the window, band 00 / 01 / 11 (GHz/V) | 0.72 / 0.81 / 0.91 | 0.52 / 0.59 / 0.66 | 0.94 / 1.04 / 1.15 | |
| Supply current of vco_core, band 01 at 1.05 V (mA) | 3.78 | 3.23 | 4.55 | |

K_VCO exceeds the plan's 1.0 GHz/V in bands 01 and 11 at ff_n40C_1v89.

![Tuning curves](plots/tuning.png)

The plot is made by `make tuning` from the vco bench at the three corners.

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

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Start time from reg_en (ns) | 400 | 400 | 352 | at most 1000 |
| Peak supply current (mA) | 5.52 | 5.20 | 5.71 | |
| Running supply current (mA) | 3.98 | 3.35 | 4.98 | |
| Peak over running supply current | 1.39 | 1.55 | 1.15 | at most 2 (the project's row) |
| ph0 frequency at the end of the run (MHz) | 435 | 347 | 542 | |
| Control run, kick held off: start time (ns) | 397 | 402 | 360 | |
| Control run, ring seeded toward ph k = ph k+8: start time (ns) | 400 | 400 | 352 | |

vreg overshoots vctrl by about 20 mV at tt as the amplifier comes out of the limit, and is still 13 mV above it at the end
of the run, so the running figures are read slightly above the settled point. Each corner took 8 to 20 minutes of
CPU for the three runs, most of it in the ring's running cycles.

With the kick held off, the ring still starts at each corner, within 8 ns of the start with the kick. It grows out of
its common-mode state on some asymmetry of the netlist, which was not traced, so this control run does not show
that the kick is needed. It shows that the kick does not delay the start. The seeded run starts within 0.1 ns of the main
run, so the seed does not change the start. A scratch run at tt_025C_1v80 that started the ring at
vreg 1.05 V in the latched state, with ph k equal to ph k+8, left that state within 2 ns, so that state does not hold
at the running supply.

## Regulator (bench regulator)

A soft start of about 1.2 us follows en. While it lasts, an lvt replica of the stage 3 cascode holds casc_n low, so the
pass device carries about 6 mA at most. Its effect on the supply current is given under the startup bench.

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
