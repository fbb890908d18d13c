# Crossings of the ranges

The three corners that signoff judges pair slow devices with high passives, a hot die and a low supply
(ss_125C_1v71), and fast devices with low passives, a cold die and a high supply (ff_n40C_1v89). The specification's
ranges allow other pairings, and a block can fail at one of them while every corner passes. The block benches are
therefore run once more at four crossings of the ranges. Every figure on this page comes from the schematic (the
netlists of `spice/` with estimated wire loads) simulated in ngspice, and none from a model or an extracted layout.
These runs predate commit 5a8de22, which put the drawn ring, extracted, into the core's benches with its NMOS at 0.2 um,
a lighter cross-coupled pair and differential phase buffers. The ring, vco, regulator and switch figures below are
therefore those of the schematic ring and the single-ended buffers, and have not been run again.

| Crossing | Process | Temperature | Supply | Resistors and capacitors |
|---|---|---|---|---|
| ss_n40C_1v71 | ss | -40 C | 1.71 V | typical |
| ff_125C_1v71 | ff | 125 C | 1.71 V | typical |
| ss_125C_1v71_rclow | ss | 125 C | 1.71 V | low |
| ff_n40C_1v89_rchigh | ff | -40 C | 1.89 V | high |

## Running the crossings

`benches/crossings.toml` includes `signoff/pll.toml` and adds the four crossings as corners. It lives outside
`signoff/`, so CI never runs it. To rerun every crossing, use:

```
make crossings
```

The target runs the pump, pfd, divider, switch and regulator benches with `signoff sim` at the four crossings, two
at a time, and leaves each bench's tables and logs in `build/signoff/crossings/BENCH/spec/`. It fails while any
crossing misses a row. You can run fewer benches with `make crossings CROSSING_BENCHES="pump pfd"`. The whole run
takes about 50 minutes of CPU, most of it in the regulator bench.

The pump and divider figures below come from `make crossings` before the detector's reset gate became nand4_1. The
pump bench holds no detector, and the divider bench holds it idle in reset, where that gate is on none of the
retimed paths. The pfd and regulator figures come from the same `signoff sim` command run on its own. The switch figures come from a run before the detector,
divider, pump and regulator changes that the tables reflect, none of which the switch bench instantiates.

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

## Phase detector (bench pfd)

The pfd bench loads each of up, upb, dn and dnb with a charge pump as built and the core's 4 fF wire. These figures
come from `signoff sim benches/crossings.toml pfd --corner CROSSING` run on its own, after the reset gate became
nand4_1 and the guard resistor 15 um long.

| Figure | ss_n40C_1v71 | ff_125C_1v71 | ss_125C_1v71_rclow | ff_n40C_1v89_rchigh | Row |
|---|---|---|---|---|---|
| Reset delay tau_PFD (ps) | 280.0 | 156.9 | 216.3 | 157.6 | 150 to 300 |
| Smallest pulse swing at the pump's gates (share of vdd) | 1.012 | 0.995 | 1.005 | 0.991 | at least 0.95 |
| Guard trip time t_guard (ns) | 1.523 (missed) | 1.144 | 1.204 | 1.284 | 1.0 to 1.5 |
| Long reset delay, pfd_long high (ps) | 1691 | 1652 | 1596 | 1396 |  |
| Reference flop stage delay (ps) | 360.9 | 241.3 | 353.8 | 204.6 |  |
| Up / down delay from the detector inputs (ps) | 561.3 / 555.4 | 431.2 / 427.9 | 574.9 / 565.7 | 314.3 / 313.0 |  |

t_guard misses at ss_n40C_1v71, and the row pfd_guard_time_cold misses at ss_125C_1v71 run at -40 C (1.674 ns),
where the resistors are high as well. Over the corners and crossings t_guard spans 1.02 to 1.67 ns, wider than the
window, so one resistor length cannot meet both ends (open items pfd_guard_time_cold and crossing_guard_time).

## Divider (bench divider)

Both retiming paths are timed from their flop's clock pin to the detector input. The bench drives the detector's
reference flop through the same buffer and load as the tap clock, so both flops see the same clock edge. The match
holds only while ref reaches the detector with such an edge. A faster ref edge, from the same buffer with no route
load, gave 0.215 ps/mV at ss_n40C_1v71.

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

| Figure | ss_n40C_1v71 | ff_125C_1v71 | ss_125C_1v71_rclow | ff_n40C_1v89_rchigh | Row |
|---|---|---|---|---|---|
| Shortest clk_out pulse over every switch case (ns) | 1.238 | 1.237 | 1.238 | 1.238 | at least 1.0 |

These figures come from a 50 % pll clock. The switch bench now drives pll with ph0's duty cycle, which it measures on
the core in its own run, and at commit 1a3f144 that shortened the shortest pulse by 70, 106 and 45 ps at tt, ss and
ff (datasheet, Divider and clock switch). The bench has not been rerun at the crossings since.

## Regulator (bench regulator)

The bench loads vreg with a conductance and capacitance fitted to the ring's admittance, which a copy of the ring
(band 11, with its phase buffers and 20 fF on each phase) gives at 10 MHz on a supply at the same vreg. The ring's
conductance is three to nine times its mean current over vreg. The fit gap is the largest change of the ring's
conductance between 10 MHz and 30 or 70 MHz. The datasheet compares the fitted load with the ring as built at the
three corners, where the two agree within 0.9 dB at 6 MHz. That comparison was not run at the crossings.

| Figure | ss_n40C_1v71 | ff_125C_1v71 | ss_125C_1v71_rclow | ff_n40C_1v89_rchigh | Row |
|---|---|---|---|---|---|
| Ring current at 0.80 / 1.05 / 1.30 V (mA) | 0.42 / 1.92 / 4.35 | 1.41 / 3.16 / 5.54 | 0.81 / 2.14 / 4.03 | 0.99 / 3.09 / 6.15 |  |
| Fitted ring conductance at 0.80 / 1.05 / 1.30 V (mS) | 3.87 / 8.05 / 11.38 | 5.77 / 8.29 / 10.64 | 4.17 / 6.48 / 8.55 | 6.26 / 10.38 / 13.92 |  |
| Fit gap at 0.80 / 1.05 / 1.30 V (%) | 2.2 / 0.9 / 0.6 | 0.7 / 0.6 / 0.4 | 1.5 / 1.1 / 1.1 | 0.2 / 0.2 / 0.3 |  |
| Phase margin at 0.80 / 1.05 / 1.30 V (degrees) | 39.7 / 61.4 / 69.2 | 69.6 / 74.0 / 79.7 | 44.7 / 57.8 / 66.2 | 68.6 / 73.6 / 79.7 | at least 55 |
| Unity-gain frequency at 0.80 / 1.05 / 1.30 V (MHz) | 33.6 / 40.9 / 35.8 | 19.6 / 21.1 / 14.5 | 33.2 / 37.7 / 34.8 | 22.7 / 25.8 / 15.3 |  |
| Rejection at 1.05 V, 0.1 / 0.3 / 1 / 2 MHz (dB) | 65.3 / 66.4 / 71.9 / 58.0 | 57.8 / 55.4 / 48.6 / 44.6 | 68.3 / 70.5 / 64.4 / 52.7 | 59.9 / 59.4 / 54.1 / 48.8 | 30 / 44 / 44 / 44 |
| Rejection at 1.05 V, 6 / 10 / 20 MHz (dB) | 49.5 / 47.3 / 44.7 | 40.4 / 38.9 / 37.7 | 44.5 / 42.8 / 40.9 | 43.99 / 42.4 / 40.8 | 44 / 37 / 30 |
| Rejection at 1.30 V, 0.1 / 0.3 / 1 / 2 MHz (dB) | 44.6 / 44.5 / 43.2 / 40.6 | 42.9 / 40.9 / 34.4 / 30.6 | 51.1 / 50.9 / 47.6 / 42.1 | 46.4 / 44.3 / 37.6 / 33.9 | 30 / 44 / 44 / 44 |
| Rejection at 1.30 V, 6 / 10 / 20 MHz (dB) | 36.7 / 35.3 / 33.5 | 27.1 / 26.2 / 26.3 | 36.0 / 34.7 / 33.6 | 30.1 / 28.6 / 27.7 | 44 / 37 / 30 |
| Tracking error at 0.80 / 1.30 V (mV) | 0.75 / -2.09 | 2.19 / -4.41 | 1.58 / -0.13 | 0.47 / -4.79 |  |
| Amplifier power at 1.05 V (mW) | 0.71 | 1.01 | 0.89 | 1.02 |  |
| Largest output noise, 1 to 20 MHz (nV/rtHz) | 11.5 | 18.6 | 15.8 | 13.2 |  |

## Cases kept as rows

| Row | Case | Figure |
|---|---|---|
| pfd_guard_time_cold | The pfd bench at -40 C at every corner | 1.316 ns at tt, 1.674 ns at ss with high passives (missed), 1.020 ns at ff |

## Cases not mended

| Case | Figure | Reason |
|---|---|---|
| Pump mismatch at icp 00, ff_125C_1v71 | +2.14 % at 0.80 V, +2.08 % at 1.05 V | Up exceeds down by about 0.75 uA at every code there, nearly the same at each control voltage. Lengthening the two off trim switches to 0.5 um moved icp 00 at 0.80 V only to +1.97 %, so their leakage is a small part, and the cause is not found |
| Guard time at ss_n40C_1v71 | 1.523 ns against 1.5 | Timed from the up output with the pump as load, t_guard spans 1.02 to 1.67 ns over the corners and crossings, wider than its window; the resistor is trimmed to hold the three corners |
| Pump mismatch at icp 11, 1.30 V, ss_125C_1v71_rclow | -2.33 % | Icp is 90.6 uA there, so the p cascode and the steering pfet run out of headroom |
| Icp spread | 28.9 to 60.5 uA at icp 01 against 40 uA (-28 % to +51 %) | The beta multiplier's current goes as 1/(mu R^2). The corners pair slow devices with high resistance, which cancels, and the passive crossings add the two |
| Regulator margin at 0.80 V | 39.7 degrees at ss_n40C_1v71, 44.7 degrees at ss_125C_1v71_rclow, and 54.3 and 47.6 degrees when tt and ss_125C_1v71 are run at -40 C | The ring draws only 0.42 to 0.81 mA there, and the pass gate's pole falls with the pass current. A fixed sink on vreg restored the margin but cost the 6 MHz rejection row |
| Regulator rejection at 1.05 V, 6 MHz | 40.4 dB at ff_125C_1v71, 43.99 dB at ff_n40C_1v89_rchigh | The unity-gain frequency falls to 21 MHz at ff_125C_1v71 |
| Regulator rejection at 1.30 V | 26.2 to 51.1 dB over the crossings (for example 27.1 dB at 6 MHz and 40.9 dB at 0.3 MHz at ff_125C_1v71) | The pass device has 0.41 V of headroom at 1.71 V and carries up to 6.1 mA of ring current |
| pfd_guard_time_cold at ss with high passives | 1.674 ns | t_guard spans 1.02 to 1.67 ns over the corners and crossings, more than the 1.0 to 1.5 ns window |

## Ring, oscillator and start-up

The ring, vco and startup benches were run once at four crossings of the specification's ranges, outside CI, with
`signoff sim` on `benches/crossings.toml`, which adds the corners below to `signoff/pll.toml`. Every figure comes from the
schematic. The limits are those of the specification's rows range_low, range_high, band_overlap and ring_startup,
and of the project's row startup_current.

These runs predate the 22 fF load on the phase buffer's matching output (yd). In a 10 ns run of ring and buffers
that load moved the ring's period by less than 0.1 % and the buffer delay by about 1 %, and it adds to the vco_core
supply current; the crossings have not been rerun since.

| Crossing | Process | Supply (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| ss_n40C_1v71 | ss | 1.71 | -40 | typical |
| ff_125C_1v71 | ff | 1.71 | 125 | typical |
| ss_125C_1v71_rclow | ss | 1.71 | 125 | low |
| ff_n40C_1v89_rchigh | ff | 1.89 | -40 | high |

| Figure | ss_n40C_1v71 | ff_125C_1v71 | ss_125C_1v71_rclow | ff_n40C_1v89_rchigh |
|---|---|---|---|---|
| Ring bench, band 00 at vreg 0.80 V (MHz) | 100.4 | 227.7 | 169.5 | 205.4 |
| Ring bench, band 11 at vreg 1.30 V (MHz) | 704.1 | 649.6 | 549.7 | 888.5 |
| Ring bench, K_VCO band 01 (GHz/V) | 1.03 | 0.65 | 0.62 | 1.06 |
| Lowest frequency, band 00 at 0.80 V (MHz) | 102.8 | 239.6 | 173.8 | 211.6 |
| Highest frequency, band 11 at 1.30 V (MHz) | 701.4 | 627.8 | 545.6 | 840.5 |
| Smaller band overlap (%) | 299.9 | 86.7 | 125.3 | 141.8 |
| K_VCO band 11 (GHz/V) | 1.11 | 0.68 | 0.69 | 1.14 |
| Band 01 at 1.05 V (MHz) | 366.8 | 423.1 | 353.2 | 498.3 |
| vco_core supply current, band 11 at 1.30 V (mA) | 7.17 | 6.35 | 5.83 | 5.91 |
| Start time from reg_en (ns) | 304 | 337 (main run only) | 242 | not run |
| Peak supply current (mA) | 5.33 | 8.42 (main run only) | 7.06 | not run |
| Running supply current (mA) | 2.97 | not run | 3.35 | not run |
| Peak over running supply current | 1.80 | not run | 2.10 | not run |
| Control run, kick held off: start time (ns) | 328 | not run | 246 | not run |
| Control run, ring seeded toward ph k = ph k+8: start time (ns) | 304 | not run | 242 | not run |

The ring and vco benches meet range_low, range_high and band_overlap at every crossing. The slowest point is band 00
at 0.80 V at ss_n40C_1v71, 102.8 MHz through the regulator and 100.4 MHz with vreg from a source, and both benches
read it in a window sized from the expected period. K_VCO exceeds the plan's 1.0 GHz/V in band 11 at ss_n40C_1v71 and
ff_n40C_1v89_rchigh, as it does at ff_n40C_1v89.

The ring starts in its sixteen-phase mode at every crossing that was run, within 340 ns of reg_en. The start-up
current misses the project's bound of twice the running current at ss_125C_1v71_rclow (2.10). The soft start's limit
is a current set by the resistor-based bias, which rises with low resistors, while the running current is lowest at
the slow, hot corner. At ff_125C_1v71 the limit is too low instead. vreg stays 23 mV short of vctrl until the soft start
ends at about 1.35 us, and then overshoots to more than 1.2 V as the saturated amplifier is released. The run ended
during that overshoot, so its running current (7.6 mA) is not a settled figure, and its peak of 8.4 mA is 1.8 times
the 4.6 mA drawn before the release. Its figures were read from the main run's waveform with lowrail.startup,
and its two control runs were stopped unfinished. The startup bench at ff_n40C_1v89_rchigh was stopped unfinished
after 15 minutes of CPU, before its main run had brought vreg within 2 % of vctrl, so it gives no figure. Its
waveform was not read.

The three start-up cases stand as open items and are not kept as rows with an `at` key. Two of them cross the
resistors and capacitors, which `at` cannot express, and the fix they need is a change of the soft start, not a
row.

Each ring and vco run took 2 to 4.5 minutes of CPU, and each startup run of three starts 5.5 to 8 minutes where it
finished.
