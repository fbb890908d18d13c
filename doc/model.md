# Real-number model

The real-number model stands in for the analog macro wherever a run is too long for transistors: power-on and
lock, the controller's sequences, holdover and the loop's phase step. Each analog block has its own SystemVerilog
module under `model/`, and `model/pll_model.sv` wires them with the ports of `pll_core`. Every file uses
`timescale 1ns/1fs` and runs in Icarus Verilog 13 (`iverilog -g2012`). `model/sources.f` lists the files in
compile order, with paths from the repository's root.

No block holds a fitted constant of its own. Each reads its values from a fit file, whose path you pass as
`+fit=PATH`. The fit file has one `name value` line for each value, in SI units, with `#` comments. A missing
file, a missing or repeated name, or a line that does not read as a name and a number stops the simulation with
an error. `model/fit_typical.txt` is the typical fit written by the fit code. `tests/cases/fit_handmade.txt` is a
hand-made file for the model's own tests and is not fitted to any bench.

## Blocks

| Module | Behaviour | Fit values |
|---|---|---|
| `pfd` | The reference reaches the detector ref_delay after the pin. A rising ref or fb sets up or dn. dn clears tau_pfd after the later one (tau_pfd_long with pfd_long high), and up clears pfd_offset before dn, so the pulses balance with fb pfd_offset late as in the transistor detector and pump. pump_en low holds both clear. A pulse held for t_guard with guard_en high sets the guard latch, which holds both clear until guard_clr. The latch starts unknown, as the transistor latch can power up either way, and the detector treats unknown as tripped. | tau_pfd, tau_pfd_long, pfd_offset, t_guard, ref_delay |
| `charge_pump` | Sources the up current and sinks the down current of the icp code, interpolated over vctrl between 0.80, 1.05 and 1.30 V and held at the end values outside. trim scales the up current by trim_step for each step from 100. The current is set at each switch edge. | icp_up_CODE_VOLTS, icp_dn_CODE_VOLTS, trim_step |
| `loop_filter` | R1 in series with C1, and C2 on vctrl, solved exactly for the pump current held between edges. preset ties vctrl and the C1 node each to v_preset through r_preset. vctrl is refreshed at a tenth of the shortest time constant. | r1, c1, c2, r_preset, v_preset |
| `regulator` | vreg follows reg_gain times vctrl plus reg_offset through one pole at reg_bandwidth, solved exactly for vctrl moving linearly between updates. A rising en starts a soft start, a pole that reaches 90 % at reg_rise, which ends once vreg is within 10 % of its final value. en low pulls vreg to 0 V through the reg_bandwidth pole. | reg_gain, reg_offset, reg_bandwidth, reg_rise |
| `ring` | The frequency comes from the tuning table of the present band at the present vreg. Between points it blends the two parabolas through the points around vreg by position (one parabola in the end segments), so the curve passes through every point and keeps the tuning's bend; outside the table the end segments are extended as lines. Straight lines between points read the typical band 01 0.06 % low near 400 MHz, enough to move the phase by 12 ps a reference cycle. Band 10 runs as 01. The phase is integrated across every change of vreg or band, so no cycle is cut. The ring runs from ring_start after reg_en rises, and stops while vreg is below ring_min_vreg. ph0 follows the ring node after buffer_delay. | ring_vreg_K, ring_BAND_K, ring_start, ring_min_vreg, buffer_delay |
| `divider` | Divides ph0 by div_ratio into fb and by div2_ratio into clk_div2, each delayed by fb_delay from the tap edge. rst_n low clears both. | div_ratio, div2_ratio, fb_delay |
| `clock_switch` | Each side has a two-flop synchroniser on its own falling edge. ref_lost clears the reference side and overrides select. The reference enable passes through a latch that is open only while ref is low, and a reference that stopped high is released after two falling edges of the PLL clock. clk_out is low in reset and follows its source after switch_delay. | switch_delay |

The tap buffer between ph0 and the divider is not a block of its own, so its delay is part of fb_delay and
switch_delay as the fit measures them. clk_div2 has no fit value of its own and takes fb_delay, because it leaves a
flop and a buffer of the same speed.

A testbench can read `vctrl`, `vreg` and `freq_hz` (the ring's present frequency, 0 when stopped) inside
`pll_model`, for example `dut.vctrl`.

## Phase step

`lowrail.model_step.step_errors(fit_path, band, icp, trim, vctrl, start_error, cycles, folder)` runs
`model/step_bench.sv` around `pll_model` alone. The run starts with C1 and C2 at vctrl, vreg settled, the ring
running and guard_en low. The reference is placed start_error seconds ahead of fb at the detector, and the pump is
turned on 5 ns before that fb edge. The function returns the phase error at the detector at each of cycles
reference edges, fb minus reference, positive when fb is late. It raises `ModelError` when the run fails, when fb
never arrives, or when the run prints too few edges. The compiled image and `step.log` are left in folder.

## Loop figures

`lowrail.loop_model.loop_figures(fit_path)` gives the peaking of the closed-loop jitter transfer, its -3 dB
bandwidth, the unity-gain frequency and the phase margin of the fitted loop. The band is the one whose frequency
at the preset vctrl is nearest 400 MHz, as the band search keeps it, and icp is the code that the sequencer sets
for that band (10 for band 00, 01 for band 01, 00 for band 11). Icp is the mean of the up and down currents at the
lock vctrl, and K_VCO is the slope of the tuning table at 400 MHz times reg_gain. The open-loop gain includes the
regulator's pole and a sampling delay of half a reference period. You can run it on its own:

```
build/venv/bin/python -m lowrail.loop_model model/fit_typical.txt
```

## Random jitter

ngspice has no periodic noise analysis, and its devices are silent in a transient, so jitter_rms_ps is an estimate
from simulated sensitivities and device noise, never the jitter of a noisy run. The model bench finds it after the
loop figures, with `lowrail.noise_runs.noise_sources`, and integrates each source's output phase noise through the
fitted loop's transfer functions from 10 kHz to 25 MHz with `lowrail.noise_budget.budget`. The decks are the
schematic blocks with the extracted ring, at the band, icp and lock vctrl that `fitted_loop` gives for the corner's
own fit. The runs' figures are cached under `build/fit_cache` like the fits, and the bench writes the output phase
noise by source to `phase_noise.txt` in its run folder. `make noise-plot` draws that table from a typical run into
`doc/plots/phase_noise.png`, which shows the typical run in the table below.

The ring's phase noise comes from its impulse sensitivity function (ISF) and the noise current into one ring node.

1. Two transients of vco_core as built, vctrl held at the lock vctrl and every phase loaded by 20 fF, each inject
   twelve 20 fC kicks into ring node 0, three periods apart and a further 1/24 of a period on, so that the 24 kicks
   cover the cycle. A third run with no kick, at the same options, is read at the same instants, and its reading is
   taken off each kick's, which removes the reading's own bias from the regulator's slow settling.
2. Each kick's edge step comes from a least-squares fit to the rising edges of all sixteen phases over two periods
   before it and from one to three periods after it, with one line per phase, a shared period, a term for a drifting
   period and a shared step. Its phase is read from the last rise of node 0 through vreg/2 before it.
3. A fourth run repeats the kick of the largest step at 40 fC. The bench fails unless its step is twice the 20 fC
   step within 10 %, and unless the no-kick run's own reading stays below a quarter of the largest step in rms.
4. The ring alone, with every node held by a source at its voltage in the no-kick run, is run at 32 points of one
   cycle (op, then .noise on the default solver, since KLU breaks .noise). Each point gives the node's capacitance,
   its white noise current and the flicker part of each transistor on the node.
5. The ISF is the phase per unit charge times the node's charge swing (its capacitance integrated over one rise).
   The white part gives the 1/f^2 phase noise from the ISF squared times the noise at each point. The flicker part
   is taken as fully correlated over the cycle within one transistor, so the ISF weighted by each transistor's
   noise is averaged over the cycle first, and the transistors then add in power. All sixteen nodes are taken as
   equal, so the sum is sixteen times node 0.

The other sources are found as follows.

| Source | Found from |
|---|---|
| R1 | 4kTR1 at the temperature of the corner's header |
| Regulator | .noise of vreg with the regulator as built at the lock vctrl, loaded by a noiseless line through the ring's mean current in the no-kick run, with the slope I (1/vreg + K/f) for a ring whose charge per cycle follows vreg |
| Pump | .noise of the output current with up and down both on, at the controller's icp and trim 100, output held at the lock vctrl. The white part counts for the share of each reference period that the pulses are on (tau_pfd), and the flicker part for the square of that share |
| Reference | a 50 MHz source at -150 dBc/Hz |
| Divider and detector | a stated estimate of 100 fs rms per reference edge, -167 dBc/Hz at 50 MHz, not simulated |
| Phase buffers | a stated estimate of 30 fs rms per edge, -168.5 dBc/Hz at 400 MHz, not simulated |

The estimate below comes from the model bench, `signoff sim signoff/pll.toml model --corner CORNER`, at 6d90b67,
one corner at a time on a shared machine. Its fits were read from the cache, which the same fit decks had filled just
before with three at a time. Every figure is an estimate on the schematic blocks with the extracted ring. The free
ring is the ring alone in open loop, and each source's jitter is its share of the output after the loop.

| Figure | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| Band, icp and lock vctrl | 00, 10, 1.0575 V | 11, 00, 1.0603 V | 00, 10, 0.9632 V |
| Largest edge step from 20 fC | 4.91 ps | 6.39 ps | 5.98 ps |
| No-kick reading, rms | 0.074 ps | 0.088 ps | 0.171 ps |
| Step at 40 fC over twice that at 20 fC | 0.959 | 0.937 | 1.052 |
| Charge swing of ring node 0 | 330.4 fC | 274.1 fC | 282.5 fC |
| ISF rms | 0.0985 | 0.0961 | 0.0986 |
| ISF dc part | +0.0028 | +0.0010 | +0.0024 |
| Free ring at 1 MHz | -116.8 dBc/Hz (-117.8 white) | -115.1 dBc/Hz (-115.8 white) | -116.4 dBc/Hz (-117.4 white) |
| Ring flicker corner | 266.8 kHz | 188.1 kHz | 245.7 kHz |
| vreg noise at 1 MHz | 13.21 nV/rtHz | 18.03 nV/rtHz | 10.42 nV/rtHz |
| Pump noise at 1 MHz, pulse on | 18.16 pA/rtHz | 13.05 pA/rtHz | 19.82 pA/rtHz |
| Regulator jitter | 4.295 ps | 6.051 ps | 4.190 ps |
| R1 jitter | 2.267 ps | 2.888 ps | 2.314 ps |
| Pump jitter | 1.116 ps | 1.188 ps | 1.013 ps |
| Ring jitter | 0.718 ps | 1.074 ps | 0.690 ps |
| Reference jitter | 0.372 ps | 0.288 ps | 0.411 ps |
| Divider and detector jitter | 0.052 ps | 0.040 ps | 0.058 ps |
| Phase buffers jitter | 0.011 ps | 0.011 ps | 0.011 ps |
| jitter_rms_ps | **5.049 ps** | **6.899 ps** | **4.958 ps** |
| Noise runs, CPU and wall minutes | 5.67 and 2.64 | 6.52 and 3.25 | 6.70 and 3.12 |

The regulator's output noise sets about three quarters of the jitter at every corner, and it is higher than the
plan's 8 nV/rtHz (open item regulator_budget). The ISF's dc part is near zero, so the ring's flicker noise reaches
the phase mainly through the part of the cycle in which each transistor is on, which is what the per-transistor
weighting above takes in.

## Results on the typical fit

The figures below come from the model on `model/fit_typical.txt` (the fit at tt_025C_1v80), not from transistors.
The loop figures are from `python -m lowrail.loop_model model/fit_typical.txt`, and the step is from
`step_errors` at band 01, icp 01, trim 100 and the lock vctrl, with the reference 0.5 ns ahead.

| Figure | Value |
|---|---|
| Band and icp chosen | 01 and 01 (39.83 uA) |
| K_VCO from vctrl at 400 MHz | 0.844 GHz/V |
| Lock vctrl | 1.0211 V |
| Jitter transfer peaking | 1.28 dB |
| Phase margin | 60.7 degrees |
| Unity-gain frequency | 2.18 MHz |
| Jitter transfer -3 dB bandwidth | 3.83 MHz |
| Phase error after the first cycle | 397.0 ps |
| Largest undershoot | -46.5 ps, 13 reference cycles after the step |
| Phase error after 60 cycles | 10.5 ps |
| Static phase error, mean of cycles 285 to 300 | 14.6 ps |

The model settles with fb late by pfd_offset (15.0 ps), less 0.4 ps because the pump's up current is 0.25 % larger than
its down current at the lock vctrl. The s-domain loop with its half-period delay, started from that static error,
gives an undershoot of -55.3 ps on the same step, larger than the time-domain model's, so the peaking above errs on
the high side of the model's own step.

## Supply ripple jitter

The supply_dj row asks for at most 20 ps peak-to-peak of output time error with 5 mV peak of ripple on vdd, swept
from 100 kHz to 20 MHz. The figure is computed by `lowrail.supply_jitter` from sensitivities that the supply bench
(`lowrail/supply_bench.py`) measures on transistors inside the model bench, at every corner. The model bench prints
it as `supply_dj_pp_ps`, with the ripple frequency where it peaks, and prints `supply_dj_floor_ps` beside it.

### Supply bench

Each deck of the supply bench contains the blocks that sit between vdd and the output phases' timing:

- the regulator, the extracted ring, the sixteen differential phase buffers (each phase loaded by 20 fF), the tap
  buffer and its dummies (`vco_core`), with the tap also loaded by the clock switch's pin capacitance;
- the divider on the tap, whose fb_retimed drives the detector's fb input;
- the detector, whose reference input is a 50 MHz source with 150 ps edges behind 50 Ohm, so that its reference
  retiming flop (`xpfd.ref_retimed`) runs;
- the charge pump as the detector's load, with trim 100 and the icp code that the controller sets.

vctrl is held through 100 Ohm at the lock vctrl of the band that the controller keeps at the corner, as
`fitted_loop` gives it from the model bench's own fit. Every block and control level sits on one rail that carries
the stimulus, while the reference source stays at the nominal vdd because it comes from off the macro. pump_en is
held low, so the pump does not disturb the held vctrl while the free-running ring and the reference drift apart.

Three runs are made side by side, each 534 ns long with trap integration, reltol 2e-3 and a 10 ps step limit, and
each started from the same `.ic` on vreg and the ring nodes:

| Run | Rail |
|---|---|
| plus | vdd + 5 mV |
| minus | vdd - 5 mV |
| ripple | vdd + 5 mV, plus 5 mV peak at each of 2, 4, 6, 10 and 20 MHz |

After the start the regulator settles with a tail of about 60 ns that moves the ring by 1 % at typical, about a
hundred times the static reading, so no reading is taken from one run alone. Every reading is the difference of two
runs, edge by edge and cycle by cycle, over the 500 ns after a 30 ns lead, where the tail cancels. The five tones
are whole numbers of cycles in that window and are told apart by one least-squares fit.

| Reading | How it is found |
|---|---|
| Ring frequency swing | ph0 edges of one run less those of the other, fitted with a line and a sine and cosine at each tone. The line gives the static frequency change, and each tone's phase deviation gives the frequency swing per volt. |
| fb path delay | From a ph0 edge through the tap buffer and the divider's retiming flop to fb_retimed, read once a reference cycle. The tap buffer is counted because it sits on the rail between the output phases and the detector. |
| Reference path delay | From the source crossing half the nominal vdd to `xpfd.ref_retimed`, once a reference cycle. |
| Path delay | fb path less reference path, with the mean (static) and each tone (ripple) fitted as for the ring. |

The static figures come from plus less minus and serve below 2 MHz. The tone figures come from ripple less plus,
and the loop model interpolates between them on a log scale above 2 MHz. The ring's swing reaches the output
high-passed by the loop's error transfer, the path's low-passed by its jitter transfer, and the two are added as
magnitudes at 20 points a decade.

### Floors

Every reading has a numerical floor, found from the same runs with the same options:

- the static ring figure, from the spread of the frequency difference between the four quarters of the window;
- the static path figure, from the spread of the quarter means of each path's delay difference, fb and reference
  added;
- each tone, from the same tone fit on plus less minus, where neither run carries ripple.

Where a reading lies within its floor, the floor is used in its place as an upper bound, and the bench's log says
so. `supply_dj_floor_ps` is the figure that the floors alone give.

The readings and the CPU and wall time of the runs are kept in the fit cache (`build/fit_cache`) under a key of the
decks' inputs, the lock setting and the Python sources, so a rerun on the same inputs reads them back. The supply
runs are not started once the loop model or the self-checking bench has failed, because they take about half an
hour of CPU, and the bench then fails for want of them.

### Results

The figures below come from the schematic blocks with the extracted ring (capacitance only), at the band and icp
that the controller keeps at each corner. Each was made by `signoff sim signoff/pll.toml model --corner CORNER` at
commit 4364856. Its fits were read from the fit cache, where `fit.run_fits` had written them beforehand with the
model bench's own arguments on the same header and netlist, and the supply runs were made by the bench itself.

| Corner | Band, icp | Static ring (floor) | Static path (floor) | supply_dj_pp_ps | Worst at | supply_dj_floor_ps | Supply runs |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 00, 10 | -10.34 MHz/V (1.72) | -0.230 ps/mV (0.006) | 19.56 | 2.24 MHz | 2.73 | 52.5 CPU, 18.3 wall minutes |
| ss_125C_1v71 | 11, 00 | -12.54 MHz/V (1.77) | -0.314 ps/mV (0.004) | 33.25 | 0.89 MHz | 4.24 | 45.8 CPU, 16.0 wall minutes |
| ff_n40C_1v89 | 00, 10 | -0.13 MHz/V (1.44), floor used | -0.152 ps/mV (0.010) | 7.00 | 5.02 MHz | 2.07 | 58.2 CPU, 19.6 wall minutes |

The static path is the fb path (-0.419, -0.612 and -0.270 ps/mV at tt, ss and ff, of which the retiming flop's own
share is -0.282, -0.421 and -0.183 ps/mV) less the reference path (-0.189, -0.298 and -0.119 ps/mV). The tones read as follows, each as the
swing per volt of ripple amplitude with its floor in parentheses:

| Tone | Ring at tt (MHz/V) | Path at tt (ps/mV) | Ring at ss (MHz/V) | Path at ss (ps/mV) | Ring at ff (MHz/V) | Path at ff (ps/mV) |
|---|---|---|---|---|---|---|
| 2 MHz | 11.30 (1.64) | 0.222 (0.003) | 12.91 (1.63) | 0.295 (0.002) | 2.23 (1.27) | 0.150 (0.003) |
| 4 MHz | 10.93 (1.09) | 0.216 (0.005) | 11.99 (0.99) | 0.309 (0.009) | 4.14 (1.00) | 0.158 (0.009) |
| 6 MHz | 10.56 (0.74) | 0.221 (0.007) | 11.64 (0.68) | 0.315 (0.005) | 5.97 (0.74) | 0.150 (0.006) |
| 10 MHz | 11.00 (0.47) | 0.218 (0.003) | 11.96 (0.41) | 0.312 (0.005) | 8.22 (0.55) | 0.141 (0.006) |
| 20 MHz | 13.00 (1.18) | 0.220 (0.003) | 14.92 (0.28) | 0.295 (0.008) | 10.76 (0.55) | 0.143 (0.006) |

At tt and ss the ring slows as vdd rises, by about the same amount from DC to 20 MHz, with a phase lag that grows to
about 70 degrees at 20 MHz. That swing, high-passed by the loop, sets most of the figure (17.2 of 19.56 ps at tt and
29.7 of 33.25 ps at ss). At ff the ring's static change lies within its floor, so the floor stands in its place, and
the swing rises with frequency from 2.2 to 10.8 MHz/V. The row is met at tt and ff and missed at ss, where the
loop's lower bandwidth moves the worst point below 2 MHz.

### One tone against five

The five tones share one run because the response is linear at these levels. To check it, a run with the 2 MHz tone
alone was compared with the five-tone run, both read against the same plus run at tt_025C_1v80 (commit 4364856, the
model bench's run folder kept after `signoff sim signoff/pll.toml model --corner tt_025C_1v80`):

```
build/venv/bin/python -m lowrail.supply_bench RUN_FOLDER --vdd 1.8 --tone 2e6
```

| Run | Ring at 2 MHz | Path at 2 MHz |
|---|---|---|
| five tones | 11.29 MHz/V at +166.6 degrees | 0.2216 ps/mV at +178.7 degrees |
| 2 MHz alone | 10.98 MHz/V at +165.2 degrees | 0.2243 ps/mV at +179.9 degrees |

The ring readings differ by 0.31 MHz/V, within the tone's floor of 1.64 MHz/V, and the path readings by
0.003 ps/mV, about the floor. The single run took 14.8 CPU minutes. The command needs the supply runs' waveforms in
the run folder, so it fails when the model bench read its readings from the cache.
