# lowrail-clock

lowrail-clock is a 400 MHz, sixteen-phase clock PLL IP on SKY130 at 1.8 V for the transmit side of a die-to-die link.
It multiplies a 50 MHz reference by 8 and delivers sixteen phases 22.5 degrees apart to a 16:1 serializer and the
forwarded-clock lane. The oscillator is an eight-cell shifted-averaging ring whose supply is the output of a
regulator, so the regulator's input is the loop's control voltage. Three switched-capacitor bands set the coarse
frequency. Every analog block is a hand-written SPICE subcircuit on the PDK's devices under `spice/`.

```
 ref ─► ref flop ─► pfd ─► charge_pump ─► loop_filter ─► regulator ─► ring ─► phase_buffer x16 ─► ph[15:0]
                     ▲ fb     up/dn           vctrl          vreg       ▲ band    │ ph0
                     │                                                  │         ▼
                     └──── divider (/8, retimed) ◄──────────────────────┼──── tap buffer ─► clock_switch ─► clk_out
                                │ fb, clk_div2                          │                      ▲ ref, select
                                ▼                                       │
                           pll_ctrl (not built yet)
```

## Results

Each figure names the run that made it. "Schematic" means the transistor netlists of `spice/` with estimated wire
loads, simulated in ngspice. Nothing is drawn or extracted yet, and no figure comes from a model yet.

| Row | Limit | Value | View | Run |
|---|---|---|---|---|
| lock_typical_error | at most 250 ps | 13.8 ps | schematic | loop bench, tt_025C_1v80 |
| lock_typical_wander | at most 20 ps | 14.3 ps | schematic | loop bench, tt_025C_1v80 |
| power | at most 14 mW | 6.79 mW | schematic | loop bench, tt_025C_1v80 |
| ref_spur | at most -33 dBc | -68.1 dBc at tt, -72.8 dBc at ss, ff not measured | schematic | loop bench, tt_025C_1v80 and ss_125C_1v71 |
| lock_corners_error | at most 250 ps | 13.8 ps at tt, 14.4 ps at ss, ff not measured | schematic | loop bench, tt_025C_1v80 and ss_125C_1v71 |
| lock_corners_wander | at most 20 ps | 14.3 ps at tt, 7.6 ps at ss, ff not measured | schematic | loop bench, tt_025C_1v80 and ss_125C_1v71 |
| static_phase_error (stretch) | at most 100 ps | -5.4 ps at tt, -9.7 ps at ss | schematic | loop bench, tt_025C_1v80 and ss_125C_1v71 |
| switch_pulse | at least 1.0 ns | 1.24 ns (worst of three corners) | schematic | switch bench, every corner |
| range_low, range_high, band_overlap | 320 MHz, 480 MHz, 5 % | not built (pending) | | |
| ring_startup, phase_spacing, spur_expression | | not built (pending) | | |
| lock_time, jitter (estimate), supply_dj, model_bench, model_agreement, peaking | | not built (pending) | | |
| logic and flow rows | | not built (pending) | | |

The loop bench took 24.4 and 24.7 minutes of CPU in two runs at tt_025C_1v80, and 21.1 at ss_125C_1v71. At ff_n40C_1v89 the transistor
loop runs past the bench's 50-minute limit, so its rows are not measured there. The figures above come from
`signoff sim signoff/pll.toml loop --corner CORNER` on the netlists of this commit, and CI repeats them.

The ring bench shows every band and corner together covering 156 to 890 MHz with band steps of 12.5 to 16 %, but
it drives vreg from a source, so it does not stand in for the vco bench (`make tuning`, plot in
`doc/plots/tuning.png`). The project's own block rows, in `signoff/pll.toml`, hold the regulator's supply
rejection and phase margin, the pump's up/down mismatch, the detector's reset delay and guard time, and the
divider at 600 MHz at every corner. All are met except the regulator's rejection at vctrl 1.30 V between 1 and
10 MHz (35.8 dB at 6 MHz at ss_125C_1v71, against 44 dB).

The noiseless runs show a cycle-to-cycle scatter of about 3 ps in the free-running period, which is numerical
error at the loop bench's reltol of 2e-3, so part of the wander figure is numerical. The spur reader's own floor is
below -100 dBc on a sampled synthetic clock (unit tests). The run's numerical error sets a higher floor that has
not been measured, so the spur figures bound the spur from above. No random jitter is given: ngspice's devices are
silent in transient, and the noise budget is not built yet.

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

Other targets: `make bench BENCH=pump CORNER=ss_125C_1v71` runs one bench at one corner, and `make behavioural` runs
the behavioural loop that set the loop values.

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | One subcircuit a file for the eight leaf cells, and `vco_core.spice` and `pll_core.spice`, which wire them |
| `benches/` | ngspice decks of the block benches, and `dev/behavioural_loop.sp` |
| `lowrail/` | The loop bench and its measurements (edges, phase error, power, spur) |
| `tests/` | Unit tests of the measurements, with their inputs in `tests/cases/` |
| `signoff/` | The configuration, the locked limits and the pending list |
| `doc/` | Design review, operation of the controller, design failures and plots |
