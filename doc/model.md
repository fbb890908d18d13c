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
