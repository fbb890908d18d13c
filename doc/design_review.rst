Design review
=============

The plan was reviewed by reading it against the specification and its limits, before any circuit was drawn. Each
finding below was worked through as a concrete case, and the plan was corrected for it without easing a limit. A
second reading of the corrected plan added the cases in the second table. The last column names the test or run
that covers each case today, or says plainly that its bench is not built yet.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - 5 mV of supply ripple near 1 MHz or 4 MHz, where only 30 dB of rejection was asked, gives 53 to 56 ps
       peak-to-peak of output error against the 20 ps limit.
     - high
     - Rejection from vdd to vreg, with the ring as load, of 44 dB from 0.3 to 6 MHz, 37 dB from 0.2 to 10 MHz and
       30 dB elsewhere from 100 kHz to 20 MHz. The ring path gets 14 ps of the 20.
     - Rows regulator_rejection_* hold the mask at vctrl 1.05 V and 1.30 V at every corner. The mid-window rows are
       met, and four rows at 1.30 V are not (pending). lowrail/supply_jitter.py turns the ring's and the paths'
       swings into peak-to-peak jitter through the loop's transfer functions at 20 points a decade
       (tests/test_supply_jitter.py). The supply bench inside the model bench feeds it (lowrail/supply_bench.py),
       and model.supply_dj_pp_ps reads 19.56 ps at tt and 33.25 ps at ss (signoff sim signoff/pll.toml model at
       4364856), and 7.00 ps at ff, so row supply_dj stands open (pending).
   * - R2
     - Three ripple flip-flops on raw vdd put 1 to 3.4 ps/mV into the feedback path, 19 to 40 ps peak-to-peak from
       5 mV of ripple.
     - high
     - Synchronous divider whose fb is retimed by one dfrtp_1 on the tap clock, and the same cell on the reference
       path ahead of the detector, so their clock-to-Q shifts cancel.
     - Built in the divider and pfd cells. Row divider_supply_match holds the fb path against the reference path
       within 0.2 ps/mV at every corner on the divider bench. The supply bench feeds the fb and reference paths'
       swing into model.supply_dj_pp_ps, timed from ph0 so that the tap buffer counts: -0.23 ps/mV at tt and
       -0.31 ps/mV at ss (signoff sim signoff/pll.toml model at 4364856).
   * - R3
     - No bench fed supply_dj, so the figure could only come from budget numbers.
     - medium
     - A supply bench of regulator, ring, buffers, divider and the reference flop at every corner.
     - The supply bench runs inside the model bench at every corner (lowrail/supply_bench.py, with
       tests/test_supply_bench.py), and the model turns its readings into model.supply_dj_pp_ps. Its CPU time is
       over its target (open item supply_bench).
   * - R4
     - The mismatch-spur comparison could not be run at the real trim codes, and the expression's peak phase
       deviation differs from a read sideband by 6.02 dB.
     - high
     - The spur code converts the published peak deviation to a single sideband. The comparison runs with the long
       reset delay and trim 000, and the balanced code must read 10 dB lower.
     - pfd_long and trim[2:0] are built. The spur reader's unit tests use synthetic clocks with -40 and -80 dBc
       spurs and a clean clock below -100 dBc. The expression is lowrail/spur.py, converted to a single sideband
       and tested against the Fourier series at both signs (tests/test_spur.py). The spur bench
       (lowrail/spur_bench.py, tests/test_spur_bench.py) runs the transistors in lock at trim 000 and 100 with the
       long reset, and feeds the expression the pump's currents at the lock point and K_VCO with the regulator's gain
       at 50 MHz read in the run. Row spur_expression holds at every corner (2.81, 5.62 and 1.86 dB at tt, ss and ff,
       `signoff sim signoff/pll.toml spur` at 4370254). The balanced code reads 9.28, 3.22 and 12.40 dB lower, so row
       spur_separation misses at tt and ss (pending), because of the pump's switching charge.
   * - R5
     - One missing reference edge trips the guard, the watchdog never fires, and lock stays high on an open loop.
     - high
     - pll_ctrl watches guard, drops lock and pump_en on a trip, and closes again without a band search.
     - pll_ctrl watches guard. The logic bench's cases missing_edge, phase_step and drift_return pass on the typical
       fit, and row pfd_guard_time holds t_guard between 1.0 and 1.5 ns at every corner.
   * - R6
     - From every node at 0 V the ring can latch with ph k equal to ph k+8, or run in a common-mode mode.
     - medium
     - A start-up provision in the ring breaks the symmetry on reg_en.
     - The startup bench starts regulator, ring, buffers and divider from reg_en with every node at 0 V at every
       corner (row ring_startup). Its control run with the kick held off still starts, and started in the latched
       state at the running vreg with the kick held off, the ring leaves that state within 2.5 ns at every corner, so
       the bench does not show that the kick is needed (open item startup_control).
   * - R7
     - During band search the fast band's 0.9 ns pulses reach clk_out.
     - medium
     - pll_ctrl holds clk_out on ref until the first lock, and again while the loop acquires after a guard trip.
     - The logic bench checks every clk_out pulse in every case, and its bypass_states case switches bypass both
       ways in every sequencer state. model.assert_failures counts the same checks at each corner's fit.
   * - R8
     - With bypass high and the reference stopped, the switch hangs at ref's last level.
     - medium
     - ref_lost clears the reference side's enable, and the controller then selects the PLL clock.
     - ref_lost is built into clock_switch. The switch bench runs a stopped reference both low and high, and the
       logic bench's ref_loss_bypass case runs the loss with bypass high around the model.
   * - R9
     - A preset through R1 alone needs 2.8 us to settle, so band search sees a wrong vctrl and the lock time
       budget is nearly spent.
     - medium
     - The preset ties both the C1 node and vctrl to the divider through about 500 Ohm.
     - Built in loop_filter. The pump bench prints the preset settling time, and model.lock_time_us prints the
       sequence's steps at each corner.
   * - R10
     - The transistor loop took 35 minutes a corner, and a 1 ns starting error tripped the guard.
     - medium
     - The loop bench starts at the measured vctrl for 400 MHz with a 0.5 ns phase error and guard_en low, and runs
       1.2 us.
     - The loop bench prints cpu_minutes at every corner. The closed form needs more than 30 CPU minutes at every
       corner, so CI runs the specification's two-run form (open item loop_cpu).
   * - R11
     - With C2 of 5.1 pF and a high K_VCO the margin falls to 44 degrees and peaking to 2.6 dB.
     - medium
     - C2 of 2.5 pF and icp[1:0] set from the band found.
     - C2 and icp[1:0] are built, and the sequencer sets icp from the band. The model bench prints
       model.peaking_db (stretch row, missed at 1.30 dB at tt) and the phase margin.
   * - R12
     - An interleaved ring placement leaves the i-2 wires 1 to 4 pitches long.
     - medium
     - Fold the ring as 0 1 2 3 over 7 6 5 4 with equal pitches.
     - layout/ring.tcl folds the cells at 36 um both ways, and every gap carries the same jogs, so each of the
       sixteen ring nodes carries 60.8 to 62.1 fF of wiring (signoff extract at 1d751f3, doc/layout.md). The
       phases bench with the extracted ring in a working copy read 0.73 ps at the ring nodes and 0.78 ps at the
       buffers with no mismatch at tt, against 4.44 and 4.34 ps for the first drawing. signoff/ring.toml holds
       DRC, LVS, the ring's own row and the layout fault in CI. Every bench of the core that holds the ring
       (vco, startup, phases, regulator, switch, model fits and loop) simulates it extracted, and the drawing's
       60 fF on each node is met by the ring's NMOS at 0.2 um and a lighter cross-coupled pair (range_high
       510.2 MHz at ss, commit 5a8de22).

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - guard_powerup
     - The guard latch powers up tripped, and the first closure never clears it.
     - high
     - guard_clr is held from reset until the first closure.
     - The pfd bench shows the latch's operating point tripped at the typical and fast corners. The loop bench
       holds guard_clr high until the pump starts. pll_ctrl holds guard_clr from reset, and the logic bench's
       guard_powerup case starts the model's latch tripped.
   * - long_loss
     - A 100 ms reference loss at 125 C leaks vctrl down until the ring stops, and with it the watchdog's clock.
     - high
     - Raise preset from the clk_div2 domain once a loss outlasts the holdover.
     - The logic bench's long_loss case.
   * - regulator_psrr
     - A Miller-compensated regulator's rejection falls as f/GBW, about 26 dB at 2 MHz against 44 dB.
     - high
     - Make the pass gate follow vdd at high frequency.
     - A scratch run of a Miller version gave 17.7 dB at 6 MHz, so the case held. The regulator now drives the pass
       gate from a PMOS diode that mirrors the pass device. Rows regulator_rejection_*, read with a load fitted to
       the ring, are met at vctrl 1.05 V and missed at 1.30 V between 1 and 10 MHz (pending).
   * - loss_in_search
     - A reference loss during band search freezes a band that cannot reach 400 MHz.
     - high
     - Restart from the band search when the reference returns before the first lock.
     - The logic bench's loss_in_search case.
   * - stutter_holdover
     - A stuttering reference loss after a guard trip pulls vreg down by about 100 mV.
     - medium
     - Keep the pump off for 2 us after a trip and close only after 8 present cycles.
     - The logic bench's stutter case.
   * - ref_lost_pulse
     - ref_lost clears the reference enable just after ref returns, cutting a pulse to 0.3 ns.
     - medium
     - Arbitrate ref_lost against ref's level.
     - ref_lost reaches the reference enable through a latch that is open only while ref is low, and a stopped-high
       ref is cleared from the pll side after two falling edges. The switch bench sweeps the return time across the
       clear, and row switch_pulse holds its shortest pulse.

First transistor cut
--------------------

The first transistor cut was reviewed by reading its netlists, benches and loop waveforms and by short runs of
single blocks.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - At ff_n40C_1v89 KLU with bypass=1 hands back a false operating point, and the loop bench reads 200 MHz.
     - high
     - Each run starts from a short bypass-off operating point (source stepping first), a log with true gmin
       stepping is refused, and every later run carries on from the last one's state with .ic on every node.
     - The loop bench at every corner. It runs the two-run form there (open item loop_cpu).
   * - F2
     - The wander at typical read the simulator's error, before the loop had settled.
     - high
     - Lock is read once the means of the last two groups of eight cycles agree within 2 ps, and the measured cycles
       run at options whose cycle-to-cycle error is below 1 ps.
     - The loop bench prints the settling test and loop.numerical_jitter_ps at every corner.
   * - F3
     - The kick ended before vreg existed, and vreg started with about 10 mA of inrush.
     - high
     - The kick holds the ring in a sixteen-phase state until a detector sees vreg, and a soft start bounds the pass
       current.
     - The startup bench at every corner, with row startup_current. The kick-removed control still starts
       (open item startup_control), and the soft start misses at two crossings (crossing_startup).
   * - F4
     - fb drove the controller from the retiming flop, adding delay and supply sensitivity that the reference
       path lacks.
     - medium
     - The divider buffers fb for the controller, the detector reads fb_retimed, and ref_retimed carries the same
       load.
     - The divider bench with the core's loads, and row divider_supply_match. The supply bench is not built yet.
   * - F5
     - Pump mismatch was judged only at icp 01, and icp 11 read -2.6 % at 1.30 V at ss.
     - medium
     - The p cascode bias is switched with the icp code.
     - Twelve rows pump_mismatch_icp* at every corner. Two crossings still miss (crossing_pump_mismatch).
   * - F6
     - The regulator's margin and rejection were judged on a resistor.
     - high
     - The regulator bench fits a load to the ring's admittance in its own run and checks it against the ring.
     - Rows regulator_rejection_* and regulator_margin_* at every corner, and the crossing runs on the page
       Crossings of the ranges. The top of the window and the 0.80 V margin at cold crossings stay open.
   * - F7
     - The spur figure was called a bound with no measured floor.
     - medium
     - The floor is measured on the free-running core with the same options.
     - The loop bench prints loop.spur_floor_dbc beside loop.ref_spur_dbc, and calls the spur a bound only above
       it.
   * - F8
     - The ring bench's fixed window failed on a slow ring.
     - medium
     - Windows are sized from the expected period.
     - The ring and vco benches, and their runs at the ss_n40C_1v71 crossing (100.4 MHz in band 00).
   * - F9
     - The shifted averaging and the buffers' share of phase spacing are not measured.
     - high
     - The phases bench prints the spacing at the ring nodes and at the buffers apart, with the buffers' delay
       sigma, and make phases-compare runs the same deck on a conventional wiring of the same cells on the same
       seeds. The buffers were sized for matching (828daab), and then replaced by a differential buffer that
       decides at the crossing of ring node k and k+8, because the single-ended one read 9.03 ps on the drawn ring.
     - Row phase_spacing, 20 samples at tt, on the extracted ring with schematic differential buffers: 5.73
       ps at worst (phases bench at 5a8de22). The buffers' delay sigma is 0.93 ps against the plan's 0.5
       (open item buffer_delay). make phases-compare shows no gain from the averaging on adjacent spacing
       (2.22 ps mean at the ring nodes against 1.82 ps for the conventional wiring at 5a8de22), and three recorded ring attempts did not change that (open item ring_averaging, datasheet
       and doc/failures.md).
   * - F10
     - CI took 50 minutes, 20 of them a time-out.
     - medium
     - The two-run form where the closed loop passes 30 CPU minutes.
     - The loop bench's cpu_minutes. The fast corner's slowness came from the phase buffer's unloaded matching
       output, now loaded (doc/failures.md). The settling run now runs beside the transistor core's free run. In
       the CI run at commit da676a9 the loop bench took 24.7, 22.3 and 33.3 CPU minutes at tt, ss and ff, 8.4, 6.8
       and 13.2 of them in the model comparison's fits, and CI took 39 minutes with no time-out. The CI run at
       commit 9bdcfe1 gave the same figures in 51 minutes, with every bench 1.25 to 1.35 times slower (open items
       loop_cpu and ci_time).

Found while building
--------------------

Cases found while tracing a figure of the loop bench, with the same columns.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - pfd_load
     - The pfd bench loaded the detector's outputs with 5 fF, where the pump's switch gates and wire are an
       estimated 30 fF. With the pump as load, tau_PFD was 132 to 143 ps at the corners, below 150, and a
       reset-width pulse reached 86 % of vdd at ss_125C_1v71. In the loop there the dn pulse sank almost no charge,
       a dead zone that put model_agreement at 42.5 %.
     - high
     - The pfd bench loads each output with a charge pump as built and the core's wire, and the reset gate is
       nand4_1, which widens the pulse until it switches the pump fully.
     - Rows pfd_reset_delay and pfd_pulse_swing at every corner, the pfd runs at the crossings (doc/crossings.md),
       and row model_agreement on the loop bench (4.1, 18.0 and 16.5 % at tt, ss and ff in the CI run at commit
       da676a9).

Controller, model and two-run loop
----------------------------------

The controller, the real-number models and their fits, the two-run loop bench and the start-up bench were reviewed by
reading them, by the watchdog alone in Icarus over counts 48 to 88, by the logic bench on scaled fits, by the model's
step on varied fits, and by short ngspice runs of the ring from the latched state.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - Above a band-search count of 80 the watchdog gated a present reference, so a band kept at 83 to 88 entered
       pull-in with the pump gated for good and raised no cal_fail.
     - high
     - The watchdog's limits follow the reference period measured in clk_div2 cycles over the last two periods,
       and pull-in gives up with cal_fail after 1024 reference cycles.
     - The logic bench's case watchdog_window (the watchdog alone at counts 48 to 88, 16 phases each, gap low with
       the reference present), every case on the fits scaled to counts 48 and 88, and pull_in_timeout. The logic
       bench passed with 0 failures in 50 cases (commit 99f3e38, model).
   * - G2
     - The pump was gated 35 to 52 ns after the last reference edge, past the second missing edge at a count of 48
       and at some phases at 400 MHz.
     - medium
     - The gate comes from two chains that count clk_div2 edges while ref holds one level, cleared at once by the
       opposite level, so no synchroniser delay is spent before it.
     - ref_loss at 8 phases of clk_div2 against ref and pull_in_loss at 8 phases, each on the typical fit and at
       counts 48 and 88, checking the gate before the second missing edge and the loss flag within 8 periods. The
       gate fell 22.2 to 31.6 ns after the last edge (doc/operation.md, Results). The planted bug watchdog_late
       moves the gate one missing edge late and is caught by the logic bench.
   * - G3
     - After a loss that outlasted the holdover, clk_out carried the preset ring, 0.987 ns pulses at the fast
       corner's ring.
     - medium
     - The watchdog parks clk_out low four clk_div2 cycles before it raises preset, and select stays on ref while
       the sequencer holds the preset.
     - long_loss in the logic bench on three fits and in the model bench at every corner (0 failed assertions at
       tt_025C_1v80, ss_125C_1v71 and ff_n40C_1v89, commit 14e7956, model).
   * - G4
     - A reference lost before the first lock was flagged nowhere until it returned.
     - low
     - A new output, ref_missing, from the clk_div2 domain, in every state. The reference-lost status bit is set
       from it once the reference returns.
     - loss_in_search and pull_in_loss check ref_missing within 8 periods and the status bit after the return.
   * - G5
     - The model had no detector offset, and locked 0.4 ps early where the transistors lock 21 to 29 ps late,
       which spent about a third of the agreement limit at ss_125C_1v71.
     - medium
     - The detector fit reads the phase error at which the pump's net charge on a held vctrl is zero
       (pfd_offset), and the model ends up that long before dn.
     - The loop bench prints static_phase_error_model_ps beside static_phase_error_ps at every corner, and row
       model_agreement. The fit's balance reader has unit tests on known lines in either order. In the CI run of
       commit f9e8748 the model's 80-cycle step read 12.6, 13.4 and 9.5 ps against the settling run's 23.1, 27.7
       and 20.2 ps at tt, ss and ff, and over 300 cycles the model settled 14.6, 19.1 and 12.0 ps late.
   * - G6
     - The settling run dropped the regulator, so every corner's lock came from a loop 5 to 7 degrees better damped
       than the product.
     - medium
     - The settling run keeps the transistor regulator, loaded by a ring load that the loop bench fits at that
       corner in its own ring_load run, and the behavioural oscillator follows vreg.
     - The loop bench's settling run at every corner, whose netlist and log show the regulator and the fitted
       load, and rows lock_corners_error and lock_corners_wander (29.4 ps and 3.7 ps at worst in the CI run of
       commit f9e8748, schematic with the behavioural oscillator).
   * - G7
     - The ten transistor cycles checked one direction, and any correction passed.
     - medium
     - A second ten-cycle run with fb 0.5 ns early, side by side with the late one. Each must count 8 ring cycles to
       a reference cycle, and its C1 node must rise when fb is late and fall when fb is early while the offset
       shrinks.
     - loop.step_error_pct_late and loop.step_error_pct_early at every corner, the worse in model_agreement. The
       sign check has unit tests that fail in each direction. In the CI run of commit f9e8748 both directions
       counted 8 ring cycles a reference cycle with the right sign at every corner, and read 5.5 and 2.7, 8.3 and
       1.8, and 5.0 and 11.5 % at tt, ss and ff.
   * - G8
     - The ten cycles ran at the 50 ps step options, whose noiseless ring error is about 3 ps, and the printed floor
       was the behavioural oscillator's.
     - medium
     - Both ten-cycle runs and the floor run take the measured options (20 ps step limit), and numerical_jitter_ps
       and spur_floor_dbc come from the transistor ring's floor run.
     - The loop bench's figures numerical_jitter_ps (refused at 1 ps or more) and spur_floor_dbc beside ref_spur_dbc
       and power_mw at every corner: 0.40, 0.21 and 0.52 ps rms and floors of -69.1, -74.6 and -67.4 dBc in the CI
       run of commit f9e8748. The scatter between ten-cycle runs came from bypass=1 and went with bypass off, and
       step_bound_pct now bounds step_error_pct (H10).
   * - G9
     - The seeded start-up control could not fail, because its seed was gone before vreg existed.
     - low
     - The control run starts in the latched state (ph k equal to ph k+8, 1 mV apart) at the running vreg with the
       kick held off, and the bench times its leave from the ring's own nodes.
     - The startup bench's control_left_latch and control_leave_ns at every corner. The ring leaves the state on its
       own in 1.2 to 2.4 ns (commit 1a3f144, schematic), so neither control shows the kick is needed (open item
       startup_control).
   * - G10
     - The phase buffers' duty cycle was 53 to 54 %, listed nowhere, and the switch bench fed a 50 % clock.
     - low
     - Not mended in the buffers yet. The vco bench prints the worst duty cycle at 400 MHz, and the switch bench
       measures ph0's duty cycle on the core in its own run and feeds its clock that high time.
     - vco.duty_pct at every corner (open item duty_cycle) and row switch_pulse, 1.132 to 1.193 ns with the measured
       duty cycle (commit 1a3f144, schematic). The phases bench prints duty_worst_pct, 54.4 % at worst over 20
       samples at tt after the buffers were sized for matching (commit 828daab).
   * - G11
     - At ss_125C_1v71 the transistors' first corrections were 1.4 to 1.6 times the model's, hidden by a ten-cycle
       window.
     - high
     - The cause was a slow model ring at the transistors' start vctrl (397.5 MHz against 400.0), from tuning fitted
       at a 50 ps step and a regulator line read in its slow tail. The ring fits take the 20 ps step and the
       comparison's regulator holds 400 ns. Pump charge, K_VCO and the regulator's pole were measured and cleared.
     - Row model_agreement at every corner on both ten-cycle directions (5.5, 8.3 and 11.5 % at tt, ss and ff in
       the CI run of commit f9e8748), step_error_pct_settling on the whole settling run (6.9, 8.6 and 7.3 %), and
       the closed form at three corners compared with the model over its whole settling, 7.9, 8.2 and 5.6 % after
       the fix against 45.8, 98.3 and 31.4 % before (doc/datasheet.md, Closed loop on transistors).
   * - G12
     - The closed form changed simulator options about 44 cycles in, which moved the phase error by 12 to 15 ps
       inside the cycles that the lock figures read, and the floor left the pump out.
     - medium
     - Every cycle from the pump's start runs at one set of options, and the last 16 measured cycles are run again
       from the same state with half the step limit and bypass off.
     - numerical_bound_static_ps and numerical_bound_wander_ps beside the lock figures at every corner (at most 1.87
       and 1.29 ps in the CI run of commit f9e8748). Runs of the detector's balance showed that bypass=1 moves the
       closed form's static phase error by about 20 ps (doc/failures.md), and one of the two closed runs at tt did not
       settle within 108 cycles, until the measured options took bypass off (H16).

Drawn ring, phases and repaired controller
------------------------------------------

The drawn ring and its extraction, the ring cell, the differential phase buffer, the phases bench and its
comparison, the repaired watchdog and sequencer and the two-run loop bench were reviewed at commit 583cc74 by
reading them and by runs outside the project: the ring with the resistance of its supply rails, the controller with
a second loss and a return swept across the end of the holdover, and the loop bench's pieces timed apart. A later
reading of the plan's changes added H19 to H22.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - The ring's vreg and vss reached the eight cells on 0.36 um metal2 rails fed from the left end, so the far
       cell sat about 45 Ohm from the strap. With that resistance, band 01 at tt ran at 301 MHz instead of 365 MHz
       with 18.2 ps of spacing error, and band 11 at 1.30 V at ss fell below 480 MHz.
     - high
     - vss and vreg reach every cell through a tree of equal resistance fed near the middle of the ring, on metal4
       and metal5 with via arrays, into supply bars in each cell (layout/ring.tcl). A second configuration,
       benches/ring_rc.toml, extracts resistance on every net of the drawn ring. It runs outside CI by make ring-rc
       (open item ring_rc_ci).
     - benches/ring_rc.toml at every corner: ring_band01 and ring_band11 (351.5, 289.2 and 428.0 MHz in band 01,
       597.6, 487.6 and 711.6 MHz in band 11 at 1.30 V at tt, ss and ff, signoff sim of benches/ring_rc.toml bench
       by bench on the drawing and cell of commit fa8058e). ring_spacing_nominal reads 0.86, 1.00 and 0.77 ps
       (signoff run benches/ring_rc.toml at commit eb1ea89, SIGNOFF PASS). With the trunks the eight cells'
       supplies lie within 0.06 mV of each other at ss in band 11 on that view.
   * - H2
     - The same rails carried the ring's current at 8 to 17 mA/um, 10 to 25 times an ordinary aluminium limit,
       with single vias at the joints.
     - high
     - The trunks and their via arrays are sized for the ring's largest current. The layout script writes every
       supply segment and via array to build/layout/supply_segments.txt.
     - lowrail.supply_density in make check, at the ring current that the regulator bench measured at ff in band
       11 at 1.30 V (6.65 mA on the cell of commit fa8058e), which fails on any segment above the limits of the kit's technology LEF. The layout
       guide gives the table (at 6.13 mA, the capacitance-only ring's current at ff in band 11, the worst segment is a cell's own vreg track at 76 % of its limit and the worst trunk joint the junction via4 pairs at 62 %).
   * - H3
     - The loop bench closed band 01 with icp 01 at every corner, where the band search keeps band 11 with icp 00
       at ss and band 00 with icp 10 at ff.
     - high
     - The loop bench fits the model at its corner with the model bench's fit decks and runs the controller's
       power-on on it. Every run (settling, transistor cycles, model comparison) closes the band that the band search
       keeps with the icp that the sequencer loads for it, and the band's ring table and the regulator's line give
       the vctrl for 400 MHz.
     - The loop bench's log and its figures band, count and icp: 00, 63 and 10 at tt, 11, 58 and 00 at ss, 00, 87
       and 10 at ff, equal to the model bench's power-on at each corner (signoff sim signoff/pll.toml loop at commit
       fcaed4b, and the CI run in the README).
   * - H4
     - Each differential phase buffer's tail is always on, so the sixteen buffers take about 7.6 of the 13.37 mW
       at tt.
     - high
     - Not mended yet. The plan now asks for a buffer with no static current.
     - Open item buffer_power. Row power is met at 13.37 mW (CI run of commit f93758b).
   * - H5
     - With reg_en low the buffers still draw about 14 mW, because their inputs sit at 0 V with no enable.
     - medium
     - Not mended yet.
     - Open item power_down.
   * - H6
     - A second loss in recover, a loss after the pull-in time-out or a loss during re-acquisition moved clk_out to
       a ring that was not locked, with pulses down to 0.909 ns at count 88.
     - high
     - The sequencer keeps a usable bit (locked, or recovering from lock with the preset open), synchronised into
       the clk_div2 domain. It gates ref_lost, and select stays on ref whenever it is low.
     - Logic cases second_loss, timeout_loss and reacquire_loss on the typical fit and the fits at counts 48 and 88,
       with the 1.0 ns pulse check and the 5 % frequency check. They pass (logic bench at commit 89867c4, model) and
       fail on the RTL of commit 583cc74 (doc/failures.md).
   * - H7
     - A reference returning 1970 to 1995 ns after the loss flag raced the holdover preset, which left clk_out on
       the PLL side at up to 35.9 % from 400 MHz or passed 0.92 ns pulses.
     - medium
     - park and hold_preset stay high until the sequencer acknowledges the preset (preset_ack, synchronised back into
       clk_div2), and the watchdog reports the reference absent while park is pending.
     - Logic case return_sweep, returns from 1940 to 2020 ns in 5 ns steps on the three fits, and the planted fault
       holdover_no_handshake, which fails it.
   * - H8
     - A reference absent from power-up is flagged nowhere.
     - low
     - Not mended. Without a reference the controller has no running clock, and doc/operation.md says so and names
       lock as the sign to watch.
     - Logic case no_reference: the reset state holds with no unknown output for 20 us, and the loop locks once the
       reference starts.
   * - H9
     - loop.ref_spur_dbc and loop.power_mw are read while the loop corrects a 0.5 ns step.
     - medium
     - A locked run on transistors starts at the settled phase error beside the two ten-cycle runs, and must hold
       within 50 ps of it. ref_spur_dbc and power_mw come from its last eight cycles, beside the floor run's spur
       floor over as many cycles at the same options. The ten-cycle runs keep the count, the sign and the model.
     - loop.ref_spur_dbc -70.0, -65.0 and -72.9 dBc on floors of -74.9, -74.3 and -72.0 dBc, and loop.power_mw
       13.71, 11.15 and 16.62 mW at tt, ss and ff, from the locked runs (signoff sim at commit fcaed4b).
   * - H10
     - The loop bench's numerical bounds gate nothing, and the ten-cycle runs carry none.
     - medium
     - Each lock figure is the worse of the settling run and its rerun at half the step limit with bypass off.
       The bench fails where a numerical bound takes more than half of its figure's margin to the tightest row in
       signoff/pll.limits.toml: the rerun's changes for the lock figures, spur_bound_db (how far the floor can move
       the spur) for ref_spur_dbc, and step_bound_pct (twice the phase that the floor's cycle-to-cycle error builds up
       over 80 ring periods) for step_error_pct. The measured options take bypass=0, which removed the scatter
       between runs of the same cycles.
     - The bench's gate lines at every corner, all holding at commit fcaed4b (step_bound_pct 2.7, 0.14 and
       2.7 % against step_error_pct 4.1, 13.4 and 5.2 %), and unit tests of the gate, the margin and
       both bounds.
   * - H11
     - static_phase_error_model_ps is read from an 80-cycle step that has not settled, with the detector's offset
       fitted at 1.05 V.
     - medium
     - The model's step runs for at least 200 cycles and must hold the same settling test as the transistors, and
       the detector's charge balance is fitted again at the loop's vctrl and icp.
     - static_phase_error_model_ps 14.2, 17.1 and 15.4 ps beside static_phase_error_ps 19.5, 25.8 and
       22.4 ps at tt, ss and ff (signoff sim at commit fcaed4b).
   * - H12
     - The loop bench takes 54 to 68 CPU minutes a corner, a quarter of it in holds and taps that move no reading.
     - medium
     - The comparison takes the model bench's own fit (short regulator holds, the tap loaded by the divider's and
       switch's pin capacitance) with only the detector refitted, the fit's band table replaces the tuning runs, the
       free run is 120 ns, and the transistor cycles start 3 ns into their runs. The start fit ends 160 ns after vreg
       passes 0.5 V, where at ff it ran on for 430 ns. Earlier, the switch, startup and model benches were cut (README,
       CI time).
     - The loop bench's cpu_minutes: 42.6, 38.9 and 53.8 at tt, ss and ff (signoff sim at commit fcaed4b,
       three corners side by side), against 52.5, 46.3 and 58.5 in the CI run of 59dbe1d. In the CI run of 1f03b33
       it read 57.3, 52.6 and 67.9, with its fits, the locked run and bypass off added, and CI took 57.7 minutes
       (open items loop_cpu and ci_time).
   * - H13
     - The shifted averaging gives no gain in adjacent spacing, as an edge-timing analysis predicts for any causal
       wiring.
     - medium
     - The plan compares the built, the conventional and a symmetric two-source wiring on the same seeds. Not built
       yet.
     - Open item ring_averaging.
   * - H14
     - The layout guide balanced the plain sum of each node's capacitance, the band devices were not mirrored
       between the halves, and its size table gave old lengths.
     - low
     - Partly mended. lowrail.ring_balance prints each phase's load weighted by one minus the cosine of the phase
       difference, and a unit test holds the layout guide's size table to the cell. The wrap's jogs are trimmed
       so that the eight cells' pairs carry the same weighted load within 0.88 fF. The n half still carries
       1.64 fF more than the p half, and the band devices are not yet mirrored between the halves.
     - python -m lowrail.ring_balance on the drawing of commit fa8058e (open items ring_weighted_balance and
       ring_band_mirror). Row phase_spacing_nominal reads 1.26, 1.05 and 1.17 ps at tt, ss and ff (signoff sim
       signoff/pll.toml phases --samples 0 at commit fa8058e).
   * - H15
     - The regulator's rows judge a fitted load in place of the ring.
     - low
     - The supply bench will read the rejection with the drawn ring as load. Not built yet.
     - Open item supply_bench.
   * - H16
     - make lock on a fresh clone ran 73 CPU minutes and stopped unsettled, and its plot step then failed with a
       message that named no cause.
     - high
     - The cause is bypass=1, which does not hold the loop filter's charge with the pump on or off (doc/failures.md).
       The measured options take bypass=0, and make lock stops with the bench's own failure line and draws its plot
       only after a bench that printed its figures.
     - make lock at tt on commit 40836e5 with bypass=0 settled after 60 cycles in 102.8 CPU minutes (README). It has
       not been run on a fresh clone since the bench took the controller's band and icp (open item make_lock).
   * - H17
     - The regulator bench's ring window needed eleven ring rises in 100 ns, which a cold slow ring at 0.80 V does
       not make, so every regulator row was void at ss_n40C_1v71.
     - low
     - The bench counts the whole ring periods that fit its window from the first period, with one to spare.
     - The regulator bench at the four crossings on commit 59dbe1d (doc/crossings.md) times ten periods at every
       crossing. The margin at 0.80 V at ss_n40C_1v71 reads 38.2 degrees against 55 (open item
       crossing_regulator_margin_080).
   * - H18
     - The phases row, run with mismatch at tt alone, reads 6.08 ps at ss with 2 of 20 samples over 6 ps.
     - high
     - Not mended yet.
     - Open item phases_corners.
   * - H19
     - In_p and in_n from different cells split this pseudo-differential cell's ring into two five-stage loops.
     - high
     - The product keeps the built wiring. A candidate wiring enters the comparison only after a run with no
       mismatch shows the sixteen-phase mode at every corner.
     - Open item ring_averaging, with make phases-compare.
   * - H20
     - At ss band 11 at 1.30 V has about 2 % to spare over 480 MHz before the ring's wiring resistance and heavier
       buffers.
     - high
     - The resistance-extracted ring is judged in benches/ring_rc.toml, and its band 11 bench prints the count that
       the band search keeps at the preset level. The diffusion contacts' resistance cost the most, so the
       devices' sources moved to the outer stripes, and the cross-coupled pair went to 0.7 of its size with an
       18 um precharge PMOS (doc/failures.md, ring layout).
     - Row ring_band11 reads 487.6 MHz at ss with count 50 (signoff sim benches/ring_rc.toml ring_band11 at commit
       fa8058e), above 480 but short of the plan's 504 MHz (open item range_high_margin).
   * - H21
     - With reg_en low the loop filter's preset divider still draws about 2 mA, because preset is high in OFF.
     - medium
     - Not mended yet.
     - Open items preset_current and power_down.
   * - H22
     - Redrawing the rails before the buffers and wiring are settled can cost a second drawing.
     - medium
     - The rails were drawn first, as a tree that a later wiring can keep. The benches of both ring configurations
       read the ring as drawn.
     - signoff/ring.toml and benches/ring_rc.toml after every change of the cell or wiring.

Fifth review
------------

Clean clones of main at e57a9d6, with an empty HOME, were run and read, with `make lock` beside CI. H1, H3, H6, H7
and H9 to H11 hold as repaired. Four faults were shown.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - J1
     - With `make lock` beside it, CI took 125 minutes: the logic bench and the startup bench at ff_n40C_1v89 hit
       their time-outs, and both logic faults then read as caught by nothing.
     - high
     - The logic bench runs its cases side by side on the cores that the load average leaves free. Each fit of the
       model is kept in a cache of its own cells under build/fit_cache, which the loop bench reads and a planted
       fault's copy carries, so the divider fault runs only its detector fit again. The loop bench runs its start
       runs side by side, and its floor run beside its transistor cycles, from a five-cycle lead run. Every bench's
       time-out is at least twice its longest run in the CI run of 2ca80d1, named beside its key.
     - `.ci/run` on fresh clones: ffbf2d6 took 44.4 minutes on a quiet machine (57.0 in a later quiet run of aaab2bd)
       and 77.8 minutes with two `yes` processes and `make lock` beside it. 0ff1b52 took 44.5 minutes on a quiet but
       slower machine, with its faults stage at 3.5 minutes against 8.4, and 61.8 minutes with two `yes` processes
       and the controller's flow on one thread beside it. Every run passed, with
       the same verdicts and all faults caught (README, CI time, and open item ci_time).
   * - J2
     - `make lock` cannot finish within its own time-out: beside CI the closed form settled after 68 cycles and was
       stopped by the loop bench's 120 minutes in its bound rerun.
     - high
     - make lock runs signoff/closed_loop.toml, the core's configuration with every time-out doubled. Its first run
       on a fresh clone (0ba679b) ended the bench in 76.8 wall minutes with its figures and then failed in the plot
       step on an import that the bench's split had broken; the plot's import is mended and tested.
     - `make lock` on a fresh clone of ffbf2d6 beside the loaded CI run: ended with its figures and redrawn plot, 91.5 CPU and 83.5 wall minutes for the bench (README).
   * - J3
     - The published spur expression, fed the nominal pump current, reads 12 dB low at trim 000.
     - medium
     - lowrail/spur.py feeds the published expression the current of the source that conducts alone after the
       reset overlap and the magnitude of the difference, and converts the peak phase deviation to a single
       sideband. With up at half of 50 uA, tau_PFD 1.45 ns, K_VCO 739 MHz/V and 1.1 kOhm at f_ref it reads
       -37.55 dBc against -37.59 dBc from the Fourier series, where the nominal current reads -40.0 dBc. The spur
       bench feeds it the currents of the controller's icp at trim 000 at the lock point.
     - tests/test_spur.py (both signs at 20 % and 50 % mismatch against the Fourier series, within 0.05 dB), and
       the spur bench at every corner (row spur_expression, 1.86 to 5.62 dB, `signoff sim signoff/pll.toml spur` at
       4370254).
   * - J4
     - range_high on the ring extracted with wire resistance has 1.6 % to spare at ss, and the documents gave only
       the capacitance-only figure.
     - medium
     - The README's table and the datasheet's oscillator section give band 11 at vreg 1.30 V with wire resistance
       (597.6, 487.6 and 711.6 MHz, count 50 at ss) beside range_high on the capacitance-only ring (723.6, 571.3 and
       892.7 MHz), each with its run. A change of the ring's load runs `make ring-rc` before it lands.
     - ring_band11 of `signoff run benches/ring_rc.toml` at eb1ea89, whose ring and buffers no later commit has
       changed, and the vco bench in the quiet CI run of ffbf2d6 (open item range_high_margin).
