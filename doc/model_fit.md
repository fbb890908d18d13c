# Model fits

The real-number model takes every parameter from a fit file, and the fit file is measured on the transistor netlist
at the corner in question. The package lowrail/fit writes short ngspice decks for this, runs them (each ngspice run
on one thread, the model bench four at a time), and reads the results back from the decks' waveform tables and
printed values. Each deck includes the corner header, the kit's standard cells that the decks and the upper levels
use, and a netlist of the fit's own cells: the cells that its decks place, taken from the netlist that signoff
writes and from spice/vco_core.spice, with every subcircuit that they instantiate (fit_cells_NAME.spice in the fit
folder).

## Decks

| Deck | Circuit | Fit names |
|---|---|---|
| detector | pfd, charge_pump, loop_filter at its preset, divider and clock_switch, wired as in pll_core, with a 400 MHz tap and a 50 MHz reference from 50 Ohm sources through kit buffers | tau_pfd, tau_pfd_long, t_guard, ref_delay, fb_delay, div_ratio, div2_ratio, switch_delay |
| detector_offset | The same blocks and sources with vctrl held at 1.05 V and the pump at icp 01 (in the loop bench's comparison, at the loop's vctrl and icp), and one reference cycle placed at each phase error from -20 to 80 ps in 20 ps steps after a cycle at zero | pfd_offset |
| pump | charge_pump, switches driven through kit inverters, vctrl held by the bench, operating points | icp_up_CODE_VOLTS, icp_dn_CODE_VOLTS, trim_step |
| filter | loop_filter with the idle pump on vctrl, AC admittance from 1 kHz to 100 MHz, and a second copy settling at its preset from 0.80 V | r1, c1, c2, v_preset, r_preset |
| regulator | vco_core in band 01 with its phase and tap loads, vctrl held at 1.05 V for 60 ns, stepped by 10 mV for 40 ns and then to 1.09 V for 40 ns | reg_gain, reg_offset, reg_bandwidth, buffer_delay |
| ring_00, ring_01, ring_11 | vco_core in that band, vctrl ramped from 0.78 V to 1.37 V at 7 mV/ns | ring_vreg_K, ring_BAND_K |
| start | vco_core with vreg and every ring node at 0 V, vctrl from the loop filter at its preset, reg_en rising; the run goes on until vreg is within 2 % of vctrl, or for 160 ns after vreg passes 0.5 V, and then 16 expected ring periods more | reg_rise, ring_start, ring_min_vreg |

Every phase of a vco_core deck carries 20 fF. In the model bench and the loop bench the tap drives the divider's and
the clock switch's Liberty pin capacitance (7.2 fF for the divider's
four flop clocks, 9.5 fF for the switch's four flop clocks and one nand2 input), because the two blocks held about a
third of each deck's devices. At tt_025C_1v80 that moved the ring tables by 0.006 % at most, reg_gain by 0.012 %,
reg_offset by 0.13 mV and buffer_delay by 0.85 ps, and left lock_time_us, peaking_db and assert_failures unchanged,
while the model bench went from 19.6 to 12.0 CPU minutes (signoff sim signoff/pll.toml model, on 72f7067 and with
the change). Those moves are numerical: the regulator deck run again at half its step limit reads buffer_delay 170.40
and 170.30 ps and reg_offset -1.841 and -1.838 mV with the blocks and with the capacitance, about 3.7 ps and 0.1 to
0.2 mV from the readings at the normal limit. At ff_n40C_1v89 the ring tables moved by 0.008 % at most and ring_start
by 2.0 ns (0.44 %), less than the start deck's own scatter: the unchanged deck read 453.2 ns in the CI run of d6b68b8,
454.6 ns when run again alone and 456.7 ns at half its step limit. The ramp decks take one reading per ph0 period (the frequency, and vreg averaged over that period) and fit a line through
the readings within 60 mV of each vreg point, so the regulator's lag on the ramp does not enter the table. A ramp
starts at the bottom of the window and only rises, because the regulator cannot pull vreg down.

A few names need a note on how they are read:

- tau_pfd is the width of the later of the up and dn pulses in a cycle, whichever comes first.
- pfd_offset is the phase error at the detector's inputs, fb late, at which the pump puts no net charge on vctrl
  over a reference cycle. It is read on a line between the two placed cycles whose charges bracket zero, and
  detector_offset runs on the divider timing that the detector deck measured. The pulse widths at half the supply
  do not give it, because the pump's charge does not follow the width of a short pulse. At ss_125C_1v71 the widths
  put the balance at -15 to -32 ps while dn rises later and at +27 to +55 ps while up rises later, where the charge
  balances at 19 ps. Within about 40 ps of the balance the charge rises by 65 to 67 uA per ps of lead there, 1.6
  times Icp, which the model leaves out.
- t_guard runs from the rise of an up pulse that is held because the divider is kept in reset.
- r_preset is the preset's time constant divided by the fitted C1 plus C2, so it includes the divider's own
  resistance.
- reg_gain and reg_offset come from vreg averaged over the last six ring periods before the first step and before the
  end.
  The regulator settles with a slow tail (at typical about 0.4 mV over 150 ns after the run starts, at ss_125C_1v71
  about 1 mV over 120 ns, and 0.3 mV over 100 ns after the step). 1 mV of vreg moves the ring by 0.15 to 0.2 %,
  which the loop's step feels. At ss_125C_1v71 a 120 ns hold read vreg 0.6 mV low against a 400 ns hold. Both the
  model bench and the loop bench hold shorter, because the loop bench's comparison starts the model at its own lock
  point, found in trial runs, so the line's offset does not reach the step.
- reg_bandwidth is 1 / (2 pi tau), where tau is the time to 63 % of the 10 mV step in vreg averaged over each ring
  period. The loop moves vreg by a few mV, and the 40 mV step reads about 20 % lower (16.4 against 20.2 MHz at
  ss_125C_1v71), so the model's regulator is faster than the real one on large steps.
- ring_min_vreg is the lowest vreg, averaged over one ring period, at which any of the ring and start decks saw the
  ring running. The regulator does not hold vreg below about 0.75 V, so this is an upper bound on the ring's own
  limit, and at every corner run so far it is set by the bottom of the tuning ramps.
- switch_delay is the tap to clk_out delay with select low.

The decks use trap integration at every corner, with reltol 2e-3. The ring decks take a 20 ps step limit, as the
loop bench's measured cycles do, because at 50 ps the ring ran 0.4 to 0.6 % slow.

A measurement that is missing, garbled or outside its plausible range stops the fit with an error, and no fit file is
written.

## Running the fits

The model bench (`signoff sim signoff/pll.toml model --corner NAME`) runs every fit at that corner, writes fit.txt in
its run folder, and then computes the loop figures and runs the self-checking bench on that file. To run only some
fits on a header and netlist that signoff has written, use:

```
build/venv/bin/python -m lowrail.fit run HEADER NETLIST FOLDER --vdd 1.8 --corner tt_025C_1v80 --only pump filter
```

From Python, `lowrail.fit.run_fits(names, folder, header, netlist, vdd, workers=1)` returns the checked figures of
the named fits (regulator, start, ring_00, ring_01, ring_11, detector, pump, filter), running up to workers of them at
once. With cache=lowrail.fit.CACHE (build/fit_cache), as the model bench and the loop bench call it, each fit is read
from the cache where any bench has run it on the same inputs, and run and written there otherwise. Its key is a hash
of every file that its decks include, without comment lines, and of vdd, the fits' options, the project's Python
sources and the ngspice that PATH gives. The kit's model files are taken as fixed. A bench that asks for a fit that
another is running waits for it. Because each fit includes only its own cells, a change to one cell runs again only
the fits that place it: with the divider changed, the detector fit runs again and the other seven are read. The
cache lies outside signoff's run folders, so a planted fault's copy of the project holds the fits of the sign-off
run that made it, and `make clean` empties it. Its ring_step (20 ps unless given) must be the step limit of the transistor runs that the model is compared
with. Against cycles run at 50 ps, a tuning fitted at 20 ps puts the model about 0.5 % fast: at ss_125C_1v71 the
ten cycles of the two-run form at 50 ps read step_error_pct 78.5 % at 97b9db1, and the model's step on the same
fit with the band's tuning from the 50 ps ramp reads 10.4 % against those cycles.

model/fit_typical.txt is the typical fit that the logic bench uses. Regenerate it with `make fit-typical`, which runs
the model bench at tt_025C_1v80 and copies its fit file after checking it, and commit it together with any circuit
change that moves it.

## Source files

Each fit is written, run and read in a file of its own under lowrail/fit, and the pieces that several fits use are
kept apart from them.

| File | Contents |
|---|---|
| detector.py | detector and detector_offset decks, reset delay and charge balance |
| pump.py | pump deck and its currents |
| loop_filter.py | filter deck, its AC response and the R1, C1 and C2 fit |
| regulator.py | regulator deck and its step bandwidth |
| ring.py | ring_00, ring_01 and ring_11 decks and their tuning lines |
| start.py | start deck, the ring's running start and the lowest vreg of a sustained oscillation |
| deck.py | sources, the oscillator body and its tap loads, kit cells, include lines and the runner that runs a deck |
| measures.py | pulse widths, edge delays, period means and the other measurements that fits share |
| file.py | fit names and plausible ranges, reading and writing a fit file, and scaled copies of it |
| run.py | run_fit and run_fits, which dispatch to the fits |
| `__main__.py` | the command line (`python -m lowrail.fit run` and `python -m lowrail.fit copy`) |

The switch bench writes its kit cells and include lines with the same functions as the fit decks.
