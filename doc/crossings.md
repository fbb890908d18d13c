## Ring, oscillator and start-up

The ring, vco and startup benches were run once at four crossings of the specification's ranges, outside CI, with
`signoff sim` on a configuration that adds the corners below to `signoff/pll.toml`. Every figure comes from the
schematic. The limits are those of the specification's rows range_low, range_high, band_overlap and ring_startup,
and of the project's row startup_current.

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
