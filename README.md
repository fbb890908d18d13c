# lowrail-clock

lowrail-clock is a 400 MHz, sixteen-phase clock PLL IP on SKY130 at 1.8 V for the transmit side of a die-to-die link.
It multiplies a 50 MHz reference by 8 and delivers sixteen phases 22.5 degrees apart to a 16:1 serializer and the
forwarded-clock lane. The oscillator is an eight-cell shifted-averaging ring whose supply is the output of a
regulator, so the regulator's input is the loop's control voltage. Three switched-capacitor bands set the coarse
frequency. Every analog block is a hand-written SPICE subcircuit on the PDK's devices under `spice/`.

```
 ref ─► ref flop ─► pfd ─► charge_pump ─► loop_filter ─► regulator ─► ring ─► phase_buffer x16 ─► ph[15:0]
                     ▲ fb_retimed  up/dn      vctrl          vreg       ▲ band    │ ph0
                     │                                                  │         ▼
                     └──── divider (/8, retimed) ◄──────────────────────┼──── tap buffer ─► clock_switch ─► clk_out
                                │ fb, clk_div2 (buffered)               │                      ▲ ref, select
                                ▼                                       │
                           pll_ctrl: sequencer, band search, lock detector, watchdog, registers
```

pll_ctrl, the controller under `rtl/`, starts the regulator, picks the band, closes the loop and watches the
reference. Its rules and registers are in `doc/operation.md`. Real-number models of every analog block under
`model/` carry power-on, calibration and long runs, with values fitted to the transistor benches at each corner
(`doc/model.md` and `doc/model_fit.md`).

## Results

Each figure names the run that made it. "Schematic" means the transistor netlists of `spice/` with estimated wire
loads, simulated in ngspice. "Model" means the real-number models in Icarus Verilog with values fitted at that
corner. Nothing is drawn or extracted yet. The figures come from the CI runs (`.ci/run` on fresh clones) of commit
da676a9 and of commit 9bdcfe1, made on the same netlists as this commit, which gave the same figures. The switch
bench has changed since (below the table).
Both ended SIGNOFF OPEN with both planted faults caught, the first in 39 minutes on 8 cores and the second in 51, on
a machine that ran the same benches 1.25 to 1.35 times slower (`signoff run signoff/pll.toml`, whose table is
`build/signoff/pll/spec/table.md`).

| Row | Limit | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | View | Bench |
|---|---|---|---|---|---|---|
| range_low | at most 320 MHz | 189.4 | 163.1 | 232.1 | schematic | vco |
| range_high | at least 480 MHz | 689.3 | 538.1 | 858.3 | schematic | vco |
| band_overlap | at least 5 % | 137.7 | 109.7 | 153.1 | schematic | vco |
| ring_startup | at most 1000 ns | 387.4 | 390.3 | 333.4 | schematic | startup |
| switch_pulse | at least 1.0 ns | 1.244 | 1.238 | 1.238 | schematic | switch |
| lock_typical_error, lock_corners_error | at most 250 ps | 24.0 | 29.6 | 21.6 | schematic, behavioural oscillator | loop, settling run |
| lock_typical_wander, lock_corners_wander | at most 20 ps | 3.6 | 2.6 | 1.2 | schematic, behavioural oscillator | loop, settling run |
| ref_spur | at most -33 dBc | -52.4 | -66.5 | -54.6 | schematic | loop, ten cycles |
| power | at most 14 mW | 7.30 | | | schematic | loop, ten cycles |
| static_phase_error (stretch) | within 100 ps | 22.5 | 28.5 | 21.3 | schematic, behavioural oscillator | loop, settling run |
| model_agreement | at most 20 % | 4.1 | 18.0 | 16.5 | model against schematic | loop, ten cycles |
| lock_time | at most 10 us | 4.28 | 4.28 | 4.92 | model | model |
| model_bench | 0 failed assertions | 0 | 0 | 0 | model | model |
| peaking (stretch) | at most 1 dB | 1.29 | 1.28 | 1.36 | model | model |
| logic_bench, logic_cases, logic_reset | 0 failures, 7 cases, 0 unknown | 0, 15, 0 | | | model | logic (no corners) |
| jitter, supply_dj, spur_expression, phase_spacing | | not built (pending) | | | | |
| flow rows | | not built (pending) | | | | |

The switch bench now drives the switch with ph0's duty cycle, which it measures on the core in its own run, in
place of a 50 % clock. At commit 1a3f144 (`signoff sim`, schematic) switch_pulse reads 1.174, 1.132 and
1.193 ns at the three corners, and the startup and vco benches give the same row figures as the table.

The project's own block rows in `signoff/pll.toml` hold the regulator's supply rejection and phase margin with a
load fitted to the ring, the pump's up against down current at every icp code over the window, the detector's reset
delay, its pulse swing at the pump's gates and its guard time, the divider at 600 MHz, the fb path against the reference path per mV of supply, and the
start-up current against the running current. All are met at the three corners except the regulator's rejection at
vctrl 1.30 V from 2 to 10 MHz (34.5 dB at 6 MHz at ss_125C_1v71, against 44) and at 1 MHz at ss_125C_1v71, and the
guard time at ss_125C_1v71 run at -40 C (1.674 ns against 1.5). The crossings of the ranges, run outside CI, are in
`doc/crossings.md`.

The loop bench runs the specification's two-run form at every corner, because the closed loop on transistors alone
needs more than 30 CPU minutes at each of them. The settling run has the transistor detector, pump and filter
around a behavioural oscillator and divider fitted to that corner's tuning runs, with no regulator dynamics, and the
lock figures come from it. It runs beside the transistor core's start and free runs. Ten reference cycles on transistors alone, started at the transistors' own lock point with fb 0.5 ns
late, give the power, the spur and the check of the count and the correction's sign. The spur is read while the
loop is still correcting, so it overstates the spur in lock. The loop bench prints the numerical cycle-to-cycle
error of the settling run's options and the spur reader's floor beside these figures. `make lock` runs the closed
form at one corner outside CI. Its recorded run at tt_025C_1v80, on the netlists before the fb retiming moved to
fb_retimed and before the phase buffer's matching output was loaded, gave a lock error of 10.3 ps, a wander of
17.3 ps, a static phase error of 2.9 ps and 6.76 mW in 41.3 CPU minutes. In the CI run the loop bench took 24.7,
22.3 and 33.3 CPU minutes at tt_025C_1v80, ss_125C_1v71 and ff_n40C_1v89, of which the model comparison's fits,
running beside the loop's own runs, took 8.4, 6.8 and 13.2 (31.0, 27.7 and 44.6 in the slower CI run). The numerical cycle-to-cycle error was 0.35, 0.03 and
0.42 ps, and the spur reader's floor -70.3, -73.9 and -56.0 dBc. At ff_n40C_1v89 the spur lies only 1.4 dB above
that floor.

The model comparison (model_agreement) runs the model's step on fits made at that corner from the ten cycles' vctrl
and first phase error. At ss_125C_1v71 it was missed (42.5 %) while the detector's 135 ps dn pulse reached only 1.49 V
at the pump and sank almost no charge. The pfd bench now loads the detector with the pump as built, and the reset
gate is nand4_1, so every pulse switches the pump fully; the CI run then read 4.1, 18.0 and 16.5 % (doc/failures.md).

The logic runs in Icarus Verilog 13, for the reset test, the logic bench and the model bench alike. No random
jitter is given yet: ngspice's devices are silent in transient, and the noise budget is not built yet.

Rows of the specification that are not met or not built yet stand in `signoff/pending`, which CI prints.

## Running it

You need ngspice, the sky130A PDK under `$PDK_ROOT`, GNU make, Python 3 with venv, and `signoff`, the project's
sign-off command. signoff runs every bench at the typical, slow and fast corners and judges each figure against the
specification's limits in `signoff/pll.limits.toml`. Only a verdict of SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is on the pending list.

The test command, which CI runs, is:

```
make check
```

It runs the unit tests of the project's own measurements and then `signoff run signoff/pll.toml` over every bench
and corner. `.ci/run` installs the Python packages into `build/venv` first.

To run the closed loop on transistors at the typical corner and redraw `doc/plots/lock_typical.png`, use:

```
make lock
```

`make check` and `make lock` make the venv in `build/venv` themselves. Other targets:

| Target | What it does |
|---|---|
| `make bench BENCH=pump CORNER=ss_125C_1v71` | one bench at one corner |
| `make tuning` | the vco bench at every corner, with `doc/plots/tuning.png` |
| `make fit-typical` | the model bench's fits at the typical corner, written to `model/fit_typical.txt` |
| `make crossings` | the block benches at four crossings of the ranges, outside CI (`doc/crossings.md`) |
| `make synth-check` | pll_ctrl through Yosys, to show that it synthesises |
| `make behavioural` | the behavioural loop that set the loop values |

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | One subcircuit a file for the eight leaf cells, and `vco_core.spice` and `pll_core.spice`, which wire them |
| `rtl/` | pll_ctrl, one module a file |
| `model/` | Real-number models of the analog blocks, `pll_model.sv`, and the committed typical fit |
| `tb/` | The logic's self-checking testbench and its reset test |
| `benches/` | ngspice decks of the block benches, the crossing corners, and `dev/behavioural_loop.sp` |
| `lowrail/` | The loop, model and logic benches, the fits, the loop model and the measurements |
| `tests/` | Unit tests, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | The configuration, the locked limits and the pending list |
| `doc/` | Datasheet, design review, operation of the controller, model, crossings, design failures and plots |
