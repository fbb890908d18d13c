# Crossings of the ranges

The three corners that signoff judges pair slow devices with high passives, a hot die and a low supply
(ss_125C_1v71), and fast devices with low passives, a cold die and a high supply (ff_n40C_1v89). The specification's
ranges allow other pairings, and a block can fail at one of them while every corner passes. The block benches are
therefore run once more at four crossings of the ranges.

| Crossing | Process | Temperature | Supply | Resistors and capacitors |
|---|---|---|---|---|
| ss_n40C_1v71 | ss | -40 C | 1.71 V | typical |
| ff_125C_1v71 | ff | 125 C | 1.71 V | typical |
| ss_125C_1v71_rclow | ss | 125 C | 1.71 V | low |
| ff_n40C_1v89_rchigh | ff | -40 C | 1.89 V | high |

The regulator, ring, vco and switch figures on this page come from the crossings' `signoff sim` runs on commit
59dbe1d, the re-sized ring cell of fa8058e with its supply trunks and the switch bench in its two-deck form. The
pump, pfd and divider figures come from `make crossings` on the tree of commit 8628bdf, whose cells and decks for
those three benches are those of 59dbe1d. All were simulated in ngspice from the schematic blocks (the netlists of
`spice/` with estimated wire loads), with the ring extracted from the drawing by Magic with capacitance only. No figure comes from a model or from a
resistance-extracted ring. The ring is in the switch, regulator, ring and vco benches. `signoff sim` still marks
their rows "on the schematic", and its list of schematic cells for them leaves the ring out.

The loop, model and startup benches have not been run at the crossings, nor have the phases bench and the
regulator_tone bench. This page therefore gives no figure of the closed loop, the model, the start-up or the phase
spacing at a crossing.

## Running the crossings

`benches/crossings.toml` includes `signoff/pll.toml` and adds the four crossings as corners. It lives outside
`signoff/`, so CI never runs it. To rerun every crossing, use:

```
make crossings
```

The target draws the ring first, then runs the pump, pfd, divider, switch, regulator, ring and vco benches with
`signoff sim` at the four crossings, two runs at a time. It leaves each bench's tables and logs in
`build/signoff/crossings/BENCH/spec/`, with each run's log in `spec/BENCH/CROSSING/run.log`. It fails while any
crossing misses a row, so at present it always ends with an error. You can run fewer benches or more runs at a time,
for example `make crossings CROSSING_BENCHES="pump pfd" CROSSING_JOBS=3`.

The figures below come from two such runs:

| Benches | Command | Tree |
|---|---|---|
| pump, pfd, divider | `make crossings CROSSING_JOBS=1 CROSSING_BENCHES="pump pfd divider"` | commit 8628bdf |
| regulator, ring, vco, switch | `signoff sim benches/crossings.toml BENCH --corner` with the four crossings, the same runs as `make crossings CROSSING_BENCHES="regulator ring vco switch"` | commit 59dbe1d |

The first run was made before the drawing of 06c8cfe was merged. The ring is in none of the pump, pfd and divider
benches, and none of their cells or decks has changed since.

## Charge pump and loop filter (bench pump)

Mismatch is up against down current at trim 100. The rows pump_mismatch_icpNN_0v80, _1v05 and _1v30 hold each code
and control voltage to 2 % either way.

| Figure | ss_n40C_1v71 | ff_125C_1v71 | ss_125C_1v71_rclow | ff_n40C_1v89_rchigh | Row |
|---|---|---|---|---|---|
| Mismatch at icp 00, 0.80 / 1.05 / 1.30 V (%) | -0.05 / -0.18 / -0.59 | 2.14 / 2.08 / 1.55 | 0.19 / 0.13 / -0.86 | 0.80 / 0.47 / -0.02 | -2 to 2 |
| Mismatch at icp 01, 0.80 / 1.05 / 1.30 V (%) | 0.10 / -0.18 / -0.65 | 1.71 / 1.54 / 0.81 | 0.27 / 0.10 / -1.20 | 1.08 / 0.58 / -0.00 | -2 to 2 |
| Mismatch at icp 10, 0.80 / 1.05 / 1.30 V (%) | 0.17 / -0.21 / -0.76 | 1.59 / 1.29 / 0.27 | 0.32 / 0.08 / -1.67 | 1.37 / 0.68 / -0.02 | -2 to 2 |
| Mismatch at icp 11, 0.80 / 1.05 / 1.30 V (%) | 0.19 / -0.27 / -0.91 | 1.59 / 1.16 / -0.23 | 0.36 / 0.05 / -2.33 | 1.65 / 0.79 / -0.05 | -2 to 2 |
| Icp at icp 00 / 01 / 10 / 11, 1.05 V (uA) | 24.7 / 32.9 / 41.1 / 49.3 | 36.7 / 48.8 / 60.9 / 73.0 | 45.4 / 60.5 / 75.5 / 90.6 | 21.7 / 28.9 / 36.1 / 43.3 | |
| Up current step at trim 000 / 111, icp 01 (%) | -50.1 / 37.2 | -49.0 / 39.4 | -50.0 / 37.6 | -49.7 / 38.3 | |
| Preset level (V) | 0.971 | 1.013 | 0.986 | 1.111 | |
| Preset settling to 5 mV from 0 V (ns) | 293 | 238 | 227 | 236 | |
| Preset divider current (uA) | 1825 | 1680 | 1899 | 1860 | |

Three rows miss: icp 00 at 0.80 and 1.05 V at ff_125C_1v71, and icp 11 at 1.30 V at ss_125C_1v71_rclow.

## Phase detector (bench pfd)

The pfd bench loads each of up, upb, dn and dnb with a charge pump as built and the core's 4 fF wire.

| Figure | ss_n40C_1v71 | ff_125C_1v71 | ss_125C_1v71_rclow | ff_n40C_1v89_rchigh | Row |
|---|---|---|---|---|---|
| Reset delay tau_PFD (ps) | 280.0 | 156.9 | 216.3 | 157.6 | 150 to 300 |
| Smallest pulse swing at the pump's gates (share of vdd) | 1.012 | 0.995 | 1.005 | 0.991 | at least 0.95 |
| Guard trip time t_guard (ns) | 1.523 (missed) | 1.144 | 1.204 | 1.284 | 1.0 to 1.5 |
| Guard trip time with the crossing run at -40 C (ns) | 1.523 (missed) | 1.244 | 1.365 | 1.284 | 1.0 to 1.5 |
| Long reset delay, pfd_long high (ps) | 1691 | 1652 | 1596 | 1396 |  |
| Reference flop stage delay (ps) | 360.9 | 241.3 | 353.8 | 204.6 |  |
| Up / down delay from the detector inputs (ps) | 561.3 / 555.4 | 431.2 / 427.9 | 574.9 / 565.7 | 314.3 / 313.0 |  |

t_guard misses at ss_n40C_1v71 in both rows, pfd_guard_time and pfd_guard_time_cold, because that crossing is
already at -40 C. The cold row is met at the other three crossings. At the three corners the cold row misses at
ss_125C_1v71 run at -40 C, where the resistors are high as well (open item pfd_guard_time_cold). Over the corners and
crossings t_guard spans 1.02 to 1.67 ns, wider than the window, so one resistor length cannot meet both ends.

## Divider (bench divider)

Both retiming paths are timed from their flop's clock pin to the detector input. The bench drives the detector's
reference flop through the same buffer and load as the tap clock, so both flops see the same clock edge. The match
holds only while ref reaches the detector with such an edge. An earlier crossing run, in which ref came from the same
buffer with no route load, gave 0.215 ps/mV at ss_n40C_1v71 (Design failures, divider and clock_switch).

| Figure | ss_n40C_1v71 | ff_125C_1v71 | ss_125C_1v71_rclow | ff_n40C_1v89_rchigh | Row |
|---|---|---|---|---|---|
| fb retiming path, clock to fb_retimed (ps) | 410.9 | 268.9 | 387.7 | 224.1 |  |
| Reference path, ref to ref_retimed (ps) | 406.0 | 254.3 | 388.1 | 222.2 |  |
| fb / reference path against supply (ps/mV) | 0.710 / 0.751 | 0.125 / 0.216 | 0.406 / 0.439 | 0.181 / 0.165 |  |
| fb path less reference path (ps/mV) | -0.041 | -0.091 | -0.033 | 0.015 | -0.2 to 0.2 |
| fb buffer to the controller (ps) | 408.6 | 244.1 | 322.9 | 223.2 |  |
| fb duty cycle at 400 MHz (%) | 49.92 | 49.92 | 50.03 | 49.85 |  |
| Divides by 8 at 600 MHz (1 for yes) | 1 | 1 | 1 | 1 | 1 |

## Clock switch (bench switch)

The switch bench first runs the oscillator core with the extracted ring in band 01 at the vctrl for 400 MHz and reads
ph0's duty cycle (benches/switch_duty.sp). It then runs the twelve switch cases without the core, and drives pll from
a source with that duty cycle through the tap buffer (benches/switch.sp).

| Figure | ss_n40C_1v71 | ff_125C_1v71 | ss_125C_1v71_rclow | ff_n40C_1v89_rchigh | Row |
|---|---|---|---|---|---|
| ph0 duty cycle in the bench's core run (%) | 49.36 | 50.51 | 50.70 | 50.82 | |
| Frequency and vctrl of that run (MHz, V) | 400.0, 1.087 | 399.9, 0.955 | 400.0, 1.093 | 400.0, 0.943 | |
| Duty cycle at the bench's pll (%) | 48.60 | 50.25 | 50.74 | 50.47 | |
| Shortest clk_out pulse over every switch case (ns) | 1.222 | 1.231 | 1.223 | 1.220 | at least 1.0 |
| Failed cases of 12, runt pulses | 0, 0 | 0, 0 | 0, 0 | 0, 0 | |
| Latch margin on a blocked return (ps) | 501 | 346 | 382 | 311 | |
| pll / ref to clk_out delay (ps) | 316 / 893 | 218 / 616 | 316 / 845 | 174 / 504 | |

The row switch_pulse is met at every crossing, with 220 ps to spare at the least.

## Regulator (bench regulator)

The bench loads vreg with a conductance and capacitance fitted to the ring's admittance. A copy of the extracted ring
in band 11, with its phase buffers and 20 fF on each phase, is run on a supply at the same vreg that carries tones at
10, 30 and 70 MHz. The 10 MHz point sets the fit, and the fit gap is the largest change of the ring's conductance
between 10 MHz and 30 or 70 MHz. At the crossings the ring's conductance is 2.6 to 7.7 times its mean current over
vreg. The datasheet's section Regulator (bench regulator) compares the fitted load with the ring as built at the three
corners, where the two agree within 0.9 dB at 6 MHz. That comparison was not run at the crossings.

Since commit 73ab894 the bench times the ring copy over as many whole periods as fit its 100 ns window after the
first period, less one spare period, up to ten. On the drawing of 06c8cfe the copy ran at 102.8 MHz at ss_n40C_1v71
and 0.80 V, and the bench timed nine periods. The earlier bench always timed ten, which that ring does not complete
in the window, so the crossing gave no figure. The re-sized ring is faster there and completes ten.

| Figure | ss_n40C_1v71 | ff_125C_1v71 | ss_125C_1v71_rclow | ff_n40C_1v89_rchigh | Row |
|---|---|---|---|---|---|
| Ring current at 0.80 / 1.05 / 1.30 V (mA) | 0.39 / 1.96 / 4.56 | 1.49 / 3.48 / 6.17 | 0.79 / 2.26 / 4.34 | 1.02 / 3.31 / 6.66 |  |
| Ring periods timed at 0.80 V | 10 | 10 | 10 | 10 |  |
| Fitted ring conductance at 0.80 / 1.05 / 1.30 V (mS) | 3.87 / 8.80 / 11.95 | 6.53 / 9.36 / 12.07 | 4.58 / 7.07 / 9.41 | 7.01 / 11.34 / 15.25 |  |
| Fit gap at 0.80 / 1.05 / 1.30 V (%) | 3.5 / 0.4 / 0.9 | 0.9 / 0.9 / 0.7 | 2.2 / 1.5 / 1.3 | 0.6 / 0.9 / 1.1 |  |
| Phase margin at 0.80 / 1.05 / 1.30 V (degrees) | 38.2 / 61.9 / 69.9 | 70.6 / 75.0 / 84.2 | 44.6 / 58.7 / 67.4 | 69.3 / 74.2 / 83.0 | at least 55 |
| Unity-gain frequency at 0.80 / 1.05 / 1.30 V (MHz) | 33.2 / 41.0 / 34.9 | 19.7 / 20.9 / 11.8 | 33.1 / 37.7 / 34.1 | 22.8 / 25.6 / 13.3 |  |
| Rejection at 1.05 V, 0.1 / 0.3 / 1 / 2 MHz (dB) | 65.0 / 66.0 / 71.0 / 57.8 | 56.5 / 54.2 / 47.4 / 43.5 | 66.8 / 68.9 / 64.9 / 52.4 | 59.2 / 58.5 / 53.0 / 47.9 | 30 / 44 / 44 / 44 |
| Rejection at 1.05 V, 6 / 10 / 20 MHz (dB) | 49.4 / 47.2 / 44.7 | 39.4 / 37.9 / 36.8 | 44.2 / 42.5 / 40.7 | 43.3 / 41.7 / 40.0 | 44 / 37 / 30 |
| Rejection at 1.30 V, 0.1 / 0.3 / 1 / 2 MHz (dB) | 43.6 / 43.4 / 42.1 / 39.5 | 39.5 / 37.4 / 30.9 / 27.1 | 48.9 / 48.6 / 45.4 / 40.4 | 44.4 / 42.1 / 35.4 / 31.8 | 30 / 44 / 44 / 44 |
| Rejection at 1.30 V, 6 / 10 / 20 MHz (dB) | 35.6 / 34.3 / 32.4 | 23.9 / 23.1 / 24.0 | 34.6 / 33.5 / 32.4 | 28.2 / 26.7 / 26.3 | 44 / 37 / 30 |
| Tracking error at 0.80 / 1.30 V (mV) | 0.77 / -2.29 | 2.04 / -5.73 | 1.59 / -0.45 | 0.44 / -5.59 |  |
| Amplifier power at 1.05 V (mW) | 0.72 | 1.08 | 0.92 | 1.08 |  |
| Largest output noise, 1 to 20 MHz (nV/rtHz) | 11.5 | 18.3 | 15.7 | 13.1 |  |
| Start from en to 90 % of 1.05 V (ns) | 169 | 338 | 208 | 500 |  |
| Highest vreg within 1.5 us of en, above 1.05 V (mV) | -0.8 | 96.8 | 0.9 | 369.4 |  |

The margin at 0.80 V misses at ss_n40C_1v71 and ss_125C_1v71_rclow, where the ring draws least. Rejection at 1.05 V
misses at 6 MHz at both fast crossings and at 2 MHz at ff_125C_1v71 (43.5 dB), where the re-sized ring draws more
than the ring of 06c8cfe (44.3 dB there). At the top of the window rejection misses at 0.3 MHz and above at two to
four crossings each.

The last two rows come from the bench's own start with the fitted load, and no row judges them. At
ff_n40C_1v89_rchigh vreg rises 369 mV above vctrl, and on the drawing of 06c8cfe it reached 1.44 V at 1.22 us, about
when the soft start ends. At ff_125C_1v71 it rises 97 mV above vctrl (111 mV on 06c8cfe), and on 06c8cfe it was
still at its highest when the 1.5 us run ended. At the two slow crossings vreg is also at
its highest when the run ends, within 1.1 mV of vctrl.

## Ring (bench ring)

The ring bench drives vreg from a source through 1 Ohm and loads every phase buffer with 20 fF and a tap-buffer input.
Each point is read over one period after a settling time, both sized from the period of the slower point before it.
The bench judges no row.

| Figure | ss_n40C_1v71 | ff_125C_1v71 | ss_125C_1v71_rclow | ff_n40C_1v89_rchigh |
|---|---|---|---|---|
| Band 00 at 0.80 V (MHz) | 91.3 | 244.0 | 162.4 | 205.3 |
| Band 01 at 1.05 V (MHz) | 358.9 | 470.9 | 360.7 | 530.4 |
| Band 11 at 1.30 V (MHz) | 708.4 | 722.7 | 581.9 | 920.9 |
| Overlap of bands 00 and 01 / 01 and 11 (%) | 443.5 / 434.9 | 124.7 / 124.5 | 177.1 / 176.0 | 208.4 / 203.0 |
| Band step 00 to 01 / 01 to 11 at 1.05 V (%) | 12.9 / 12.5 | 9.8 / 9.3 | 9.1 / 8.5 | 13.4 / 13.0 |
| K_VCO, band 01, 1.00 to 1.10 V (GHz/V) | 1.12 | 0.79 | 0.72 | 1.18 |
| Ring current, band 01 at 1.05 V / band 11 at 1.30 V (mA) | 1.94 / 4.50 | 3.44 / 6.09 | 2.24 / 4.30 | 3.26 / 6.56 |
| Power of the sixteen phase buffers, band 01 at 1.05 V (mW) | 5.14 | 8.27 | 5.66 | 10.46 |
| Phase buffer delay, p0 to y0, band 01 at 1.05 V (ps) | 233.6 | 188.5 | 232.9 | 126.7 |

The ring draws up to 6.6 mA in band 11 at 1.30 V at ff_n40C_1v89_rchigh, beyond the 1 to 4 mA that the regulator was
sized for (open item ring_current).

## Oscillator (bench vco)

The vco bench runs vco_core as built (regulator, extracted ring, phase buffers, tap buffer and dummies) with 20 fF on
every phase and vctrl from a source through 500 Ohm and 2.5 pF. Each band is swept at 1.30, 1.05 and 0.80 V. It then
runs band 01 at the vctrl for 400 MHz and reads every phase's duty cycle over three cycles at half of vdd.

| Figure | ss_n40C_1v71 | ff_125C_1v71 | ss_125C_1v71_rclow | ff_n40C_1v89_rchigh | Row |
|---|---|---|---|---|---|
| Lowest frequency, band 00 at 0.80 V (MHz) | 95.3 | 256.6 | 171.5 | 211.2 | at most 320 (range_low) |
| Highest frequency, band 11 at 1.30 V (MHz) | 692.5 | 700.0 | 581.5 | 875.5 | at least 480 (range_high) |
| Overlap of bands 00 and 01 / 01 and 11 (%) | 408.0 / 399.4 | 107.9 / 108.4 | 162.5 / 161.0 | 187.6 / 183.8 | at least 5 (band_overlap) |
| Band 01 at 1.05 V (MHz) | 360.5 | 469.1 | 371.3 | 518.0 |  |
| K_VCO, steeper half of the window, band 00 / 01 / 11 (GHz/V) | 0.94 / 1.04 / 1.15 | 0.68 / 0.75 / 0.81 | 0.67 / 0.73 / 0.79 | 0.98 / 1.10 / 1.23 |  |
| Supply current of vco_core, band 01 at 1.05 V / band 11 at 1.30 V (mA) | 5.45 / 9.37 | 8.82 / 10.50 | 6.09 / 9.02 | 8.92 / 11.76 |  |
| Frequency and vctrl of the duty-cycle run, band 01 (MHz, V) | 401.9, 1.088 | 400.3, 0.956 | 399.0, 1.091 | 399.7, 0.942 |  |
| Worst duty cycle of ph0 to ph15 (%) | 49.27 (ph7) | 50.55 (ph1) | 50.84 (ph6) | 50.79 (ph14) |  |

The vco bench meets range_low, range_high and band_overlap at every crossing. range_high comes closest at
ss_125C_1v71_rclow (581.5 MHz against 480) and range_low at ff_125C_1v71 (256.6 MHz against 320). The slowest point,
band 00 at 0.80 V at ss_n40C_1v71, runs at 95.3 MHz through the regulator and at 91.3 MHz in the ring bench. K_VCO
exceeds the plan's 1.0 GHz/V in bands 01 and 11 at ss_n40C_1v71 and ff_n40C_1v89_rchigh (open item ring_kvco). With no
mismatch every phase's duty cycle lies within 0.8 % of 50 %.

## Cases kept as rows

| Row | Case | Figure at the crossings |
|---|---|---|
| pfd_guard_time_cold | The pfd bench at -40 C at every corner and crossing | 1.523 ns at ss_n40C_1v71 (missed), 1.244 ns at ff_125C_1v71, 1.365 ns at ss_125C_1v71_rclow and 1.284 ns at ff_n40C_1v89_rchigh |

## Cases not mended

| Case | Figure | Reason |
|---|---|---|
| Pump mismatch at icp 00, ff_125C_1v71 | +2.14 % at 0.80 V, +2.08 % at 1.05 V | Up exceeds down by 0.76 to 0.85 uA at every code at 1.05 V there. Lengthening the two off trim switches to 0.5 um moved icp 00 at 0.80 V only to +1.97 %, so their leakage is a small part, and the cause is not found |
| Pump mismatch at icp 11, 1.30 V, ss_125C_1v71_rclow | -2.33 % | Icp is 90.6 uA there, so the p cascode and the steering pfet run out of headroom |
| Icp spread | 28.9 to 60.5 uA at icp 01 against 40 uA (-28 % to +51 %) | The beta multiplier's current goes as 1/(mu R^2). The corners pair slow devices with high resistance, which cancels, and the passive crossings add the two |
| Guard time at ss_n40C_1v71 (rows pfd_guard_time and pfd_guard_time_cold) | 1.523 ns against 1.5 | Timed from the up output with the pump as load, t_guard spans 1.02 to 1.67 ns over the corners and crossings, wider than its window. The resistor is trimmed to hold the three corners |
| Regulator margin at 0.80 V | 38.2 degrees at ss_n40C_1v71, 44.6 degrees at ss_125C_1v71_rclow | The ring draws only 0.39 to 0.79 mA there, and the pass gate's pole falls with the pass current. A fixed sink on vreg restored the margin but cost the 6 MHz rejection row (Design failures, regulator) |
| Regulator rejection at 1.05 V, 2 and 6 MHz | 43.5 dB at 2 MHz at ff_125C_1v71, and 39.4 dB at ff_125C_1v71 and 43.3 dB at ff_n40C_1v89_rchigh at 6 MHz | The unity-gain frequency falls to 21 MHz at ff_125C_1v71 |
| Regulator rejection at 1.30 V | 23.1 to 48.9 dB over the crossings, missed from 0.3 to 20 MHz (for example 37.4 dB at 0.3 MHz and 23.9 dB at 6 MHz at ff_125C_1v71) | The pass device has 0.41 V of headroom at 1.71 V and carries up to 6.2 mA of ring current there (6.7 mA at ff_n40C_1v89_rchigh) |
