# Operation

pll_ctrl, the controller, sequences the analog macro from reset to lock, watches the reference and the pump guard,
and holds the registers. Its RTL is under `rtl/` (top `rtl/pll_ctrl.sv`). It runs on two clocks: ref (50 MHz) and
clk_div2 (200 MHz, from the divider). The sequencer, band search, lock detector and registers run on ref. The
reference watchdog runs on clk_div2, so it keeps working while the reference is absent. Each rule below that came
from a failing case found by reading the plan is marked with its case name.

## Ports

| Port | Direction | Description |
|---|---|---|
| ref_clk | input | 50 MHz reference (the macro's ref) |
| clk_div2, fb | input | divided clocks from the macro (200 MHz and 50 MHz) |
| guard | input | guard latch output of the macro |
| rst_n | input | asynchronous reset, active low, shared with the macro's rst_n |
| addr[3:0], wdata[7:0], we, rdata[7:0] | input, input, input, output | register port on ref; rdata is valid one cycle after addr |
| reg_en, preset, pump_en, guard_en, guard_clr, pfd_long | output | macro controls |
| band[1:0], icp[1:0], trim[2:0] | output | band, pump current and up-current trim |
| select, ref_lost | output | clock switch controls |
| ref_missing | output | reference loss flag from the clk_div2 domain, raised in every state |
| lock | output | lock flag |

## Normal start-up

| Step | State | What happens |
|---|---|---|
| Reset | off | reg_en, pump_en and guard_en are low, preset is high, select is high (clk_out on ref), and guard_clr is held high. |
| Soft start | soft_start | reg_en rises. The preset settles vctrl in about 0.3 us and vreg follows it. The sequencer waits 64 reference cycles (1.28 us). |
| Band search | band_search | For each band from 00 to 11, the sequencer waits 4 reference cycles and then counts clk_div2 over 16 reference cycles at the preset vctrl. The band whose count is nearest 64 is kept. icp is then loaded for that band. If the kept count lies below 48 or above 88, cal_fail is set and the loop is never closed. Over the window a band tunes from about half its preset frequency to about 1.4 times it, so a count of 48 needs 33 % more frequency and 88 needs 27 % less, both within reach. At ff_n40C_1v89 the slowest band counts about 81 at the preset, because the preset follows the supply and the ring is fast. |
| Closure | close | Three reference cycles with the pump off, which holds the PFD in reset. preset opens on entry, guard_clr stays high for two cycles and then falls. |
| Pull-in | pull_in | pump_en rises. The lock detector compares fb edges with reference cycles over 16-cycle windows. If the loop has not locked after 1024 reference cycles (20.5 us), cal_fail is set and the loop is opened with the preset closed. The slowest pull-in in the model, from count 48, takes 2.6 us. |
| Lock | locked | Four windows in a row with exactly 16 fb edges raise lock and guard_en. clk_out then follows the bypass register. |

The band search loads icp from the band found, so that Icp times K_VCO stays near its nominal value:

| Band | icp | Icp |
|---|---|---|
| 00 | 10 | 50 uA |
| 01 | 01 | 40 uA |
| 11 | 00 | 30 uA |

You can skip the band search by enabling the band override before the soft start ends. The override band and its
icp are then used. The override is read only there (and in wait_ref, after a loss before the first lock). If you
write it in lock, it takes effect at the next start, because a band change in lock would move the ring by a whole
band step while clk_out is on the PLL.

The fb count is taken on clk_div2, two to three clk_div2 cycles after each fb edge, and is read on ref through
Gray code. In lock, fb edges line up with reference edges, so the count is never changing when ref samples it and a
coincident edge cannot move a count by one.

guard_clr must stay asserted from reset until the first closure. The guard latch has no reset of its own and can
power up tripped, which would hold the pump off through the first closure (case guard_powerup).

## Clock output

clk_out carries the ring only while the loop is usable, which the sequencer flags with its usable bit:

| State | usable |
|---|---|
| off, soft_start, band_search, wait_ref, cal_fail | low |
| close, pull_in (first acquisition, and every acquisition after a trip, a loss or a missed lock window) | low |
| locked | high |
| recover entered from locked, while the preset stays open | high (the pump is off and the filter holds the ring) |
| recover with the preset held, or entered from close or pull_in | low |

While usable is high, select follows the bypass register. While it is low, select is high and clk_out stays on
ref, whatever the bypass register holds. The first pump pulse after a re-closure starts from any phase and can push
the ring above 500 MHz for a few nanoseconds, a loop that lost its reference in pull-in may still be far from
400 MHz, and the preset ring runs at the band's own preset frequency, which is up to 550 MHz at a count of 88. Each
of these would give clk_out pulses under 1.0 ns or more than 5 % from 400 MHz.

ref_lost, which moves clk_out to the PLL side of a stopped reference, is gated by the same bit, taken into the
clk_div2 domain through two flops. A loss while the loop is not usable leaves clk_out on the stopped reference, so
clk_out stays low until the reference returns (cases second_loss, timeout_loss and reacquire_loss, design review
H6).

## Lock and loss of lock

In lock, a window with a count other than 16 lowers lock and guard_en and returns to pull_in with the pump still
running. Lock returns after four matching windows. Each fall of lock sets the sticky loss-of-lock status bit.

The long detector reset (pfd_long, for spur characterisation) lasts longer than t_guard, so the guard would trip
on every reference cycle. guard_en is therefore low while you hold the pfd_long register bit set. pfd_long reaches the
detector only once guard_en is low, and guard_en returns one cycle after pfd_long clears.

## Guard trips

A trip (guard high while the loop is closed) lowers guard_en, pump_en and lock and enters recover. The pump stays
off for at least 110 reference cycles. The cycles are counted on ref, so only cycles in which the reference was
present count, and the time is never shorter than 2 us even for a reference 5 % fast. The loop then closes again
with a PFD reset and a guard_clr pulse (state close) and no new band search. The pump restarts only when the
watchdog has seen 8 reference edges in a row. guard_en returns with lock, after four matching windows. Closing as
soon as edges reappear would let a stuttering reference pull vreg down by about 100 mV while clk_out is on the PLL
(case stutter_holdover).

## Reference loss

The watchdog runs on clk_div2 and times the reference in units of its own period. It counts the clk_div2 cycles
between the last three synchronised rising edges of ref (two periods, 6 at a count of 48 and 11 at 88) and sets
both of its limits from that count, so it works at every count the band search keeps and follows the ring through
pull-in.

The pump gate does not wait for the synchroniser, which would take two to three cycles and leave too little time at
a count of 48. Two chains of eight flops count clk_div2 edges while ref stays low and while it stays high, and the
opposite level of ref clears each chain at once. The pump is gated when ref holds one level for a little under a
whole period instead of half of one. This leaves room for a reference duty cycle up to 60 %, and for the ring
slowing while dn runs unchecked in pull-in.

| Condition | Meaning | Action |
|---|---|---|
| ref holds one level for k + 1 clk_div2 edges, where k is a third of the two-period count plus two, rounded down (2 to 8) | one edge missing | The pump is gated (pump_en low). It stays gated until 8 edges in a row have been seen again. |
| no rising edge for the two-period count plus a quarter of it (about 2.5 periods) | two edges missing | The loss is flagged. ref_missing rises in every state. lock falls, ref_lost rises while the loop is usable, and the holdover timer starts. |
| 420 clk_div2 cycles after the flag, with the loss still flagged | the loss outlasts the 2.1 us holdover | park rises: ref_lost falls and select rises, so the switch parks clk_out low. |
| 4 clk_div2 cycles later | | The watchdog's preset request (hold_preset) rises, and preset with it. |
| preset_ack, synchronised, with the loss cleared | the sequencer holds the preset and select itself | park and hold_preset fall. |

In the logic bench the pump is gated between the first and second missing edge at every count from 48 to 88 and at
each of 16 phases of clk_div2 against ref, and the loss is flagged within 8 reference periods (Results). The band and the rest of the sequencer sit
still, because they run on ref. The ring holds its frequency on C1 and C2, and clk_out stays on the PLL, or leaves a
stopped ref through ref_lost. The flags clear once 8 reference edges in a row have returned. The sequencer sees the
loss when the reference returns, sets the sticky reference-lost status bit, and recovers as after a guard trip.

A single missing edge gates the pump but is not flagged as a loss. In lock it trips the guard, and the controller
handles it as a trip.

When a loss outlasts the holdover, preset rises from the clk_div2 domain so that vctrl cannot leak away and stop the
ring, which would also stop the watchdog's own clock. The preset ring can run far from 400 MHz, so clk_out is
parked first. ref_lost falls and select rises, the switch turns the PLL side off on the ring's falling edges, and
the reference side stays off while ref is stopped, so clk_out stays low. Four clk_div2 cycles (eight ring cycles)
later, preset rises. A stuttering reference that never gives 8 edges in a row keeps the loss flagged, so it raises
preset after the same holdover.

The hand-over of the preset to the sequencer is a request and an acknowledgement across the two domains. Once park
has risen, hold_preset follows it four cycles later even if the reference has returned in between, and both stay
high until the watchdog sees preset_ack. The sequencer takes hold_preset in recover and holds the preset until the
loop closes again. preset_ack is a flop on ref that rises once the sequencer holds both the preset and select, so
select and preset stay high without a gap from park to the closure. While park is pending the watchdog reports the
reference as absent, so the sequencer cannot close the loop before it has taken the preset. A reference that returns
near the end of the holdover therefore either clears the loss before park rises, and the loop recovers without the
preset with clk_out on the PLL, or the preset is taken and held to the closure with clk_out on ref (cases long_loss
and return_sweep, design review H7). When the reference returns, clk_out takes it.

If the reference is lost before the first lock, ref_missing rises within 8 periods as in lock, and the
reference-lost status bit can be read once the reference is back. The sequencer waits in wait_ref with the preset
closed until the reference has been back for 8 edges, and then restarts the band search from band 00, because the
frozen band may be one that cannot reach 400 MHz (case loss_in_search). Before the first lock ref_lost stays low, so
clk_out stays on the stopped reference rather than taking the uncalibrated ring.

## Reference absent from reset

A reference that is absent from reset is not flagged, and cannot be. The controller has no clock of its own. The
reference domain leaves reset on reference edges, and clk_div2 comes from the ring, which runs only once the
sequencer on ref raises reg_en. With no reference the controller therefore holds its reset state: reg_en, pump_en,
guard_en and lock low, preset and select high, clk_out low, and ref_missing low. The register port runs on ref, so it
cannot be read either. A timer of the watchdog's own would need the ring, and starting the ring before the
reference would spend its power with nothing to lock to.

You can detect the case from lock. lock rises within 10 us of the release of reset when the reference is present, so
a lock still low after that time means that the reference or the ring is missing. Once the reference starts, the
controller runs the normal start-up from the soft start (case no_reference).

## Registers

| Address | Name | Access | Bits | Reset |
|---|---|---|---|---|
| 0 | CONTROL | read, write | [0] bypass, [1] pfd_long | 0x00 |
| 1 | BAND | read, write | [1:0] override band, [2] override enable | 0x00 |
| 2 | PUMP | read, write | [1:0] icp, [4:2] trim | 0x11 (icp 01, trim 100) |
| 3 | STATUS | read, write 1 to clear | [0] lock, [1] loss of lock (sticky), [2] reference lost (sticky, set in every state), [3] cal_fail (band out of reach or pull-in time-out) | 0x00 |
| 4 | STATE | read only | [3:0] sequencer state, [5:4] band | 0x00 |

Other addresses read 0 and ignore writes. The sequencer writes icp when the band search ends, and you can change it
afterwards with a write to PUMP. You clear a sticky status bit by writing 1 to it. A sticky bit that is set in the
same cycle as it is cleared stays set.

| State | Code |
|---|---|
| off | 0 |
| soft_start | 1 |
| band_search | 2 |
| close | 3 |
| pull_in | 4 |
| locked | 5 |
| recover | 6 |
| wait_ref | 7 |
| cal_fail | 8 |

## Clock crossings

Every signal that crosses between ref and clk_div2 goes through a two-flop synchroniser (`rtl/sync_bits.sv`), and
each domain releases its reset through its own synchroniser (`rtl/reset_sync.sv`).

| From | To | Signals | Scheme |
|---|---|---|---|
| clk_div2 | ref | clk_div2 cycle count, fb count (8 bits each) | Gray code, two flops per bit. The skew across each bus must stay under one clk_div2 period. |
| clk_div2 | ref | loss flag, holdover preset request (hold_preset), reference present | two flops each |
| guard (asynchronous) | ref | guard | two flops |
| ref | clk_div2 | ref itself, usable, preset_ack | two flops each |
| ref (level) | clk_div2 | the watchdog's level chains | cleared at once by ref, as in a reset synchroniser |
| fb | clk_div2 | fb | two flops |

Each level chain is a reset synchroniser whose reset is one level of ref. Its first stage takes a constant 1, so
only the release of the clear can leave it undecided, and the second stage samples it a whole cycle later. The pump
gate flop takes the chain's end as data, which can change under it only when a reference edge comes a whole period
late. That flop drives only the pump gate, where either value is safe, and the rest of the watchdog reads the chain
through a flop of its own, a cycle later.

hold_preset and preset_ack form a four-phase handshake. hold_preset stays high until preset_ack has been seen, and
preset_ack stays high until the loop closes, which the sequencer does only after the watchdog has lowered
hold_preset and reported the reference present.

Four outputs combine a flop of each domain in one gate: pump_en (pump on, and not gated by the watchdog), lock
(locked, and no loss flagged), preset (the sequencer's preset, or the holdover request) and select (the sequencer's
select, or the park before the holdover preset). The watchdog must act while ref is stopped, so these gates are where
its flags reach the macro. ref_missing comes straight from the watchdog's flop.

## Clock switch

clk_out is held low while rst_n is low. After reset the side that select names takes over on its own second falling
edge. ref_lost moves clk_out to the PLL clock even while select is still high, which the controller allows only while
the loop is usable (Clock output). ref_lost reaches the reference side's enable through a latch that is open only
while ref is low, so a returning ref pulse is either passed whole or blocked. A ref that stopped high is released
from the pll side after two pll falling edges. The switch bench sweeps the reference's return time across the moment
that ref_lost clears the enable.

## Verification

The logic bench (`signoff sim signoff/pll.toml logic`) closes pll_ctrl around the real-number model of `model/` and
runs each case below in Icarus Verilog, on the committed typical fit and on two copies of it made by
`fit.window_fit`. In those copies every ring frequency is scaled (by 0.6207 and 1.4926) so that the band search keeps
count 48 and count 88, the two ends of its window, and power_on checks that it does. cal_fail runs once, on its own
slowed fit. Each case on each fit counts as one case in logic.cases. Every case also checks, over its whole run,
that no clk_out pulse is shorter than 1.0 ns, that every clk_out period lies within 5 % of 400 MHz while the switch
passes the PLL side and the reference runs at 50 MHz, that select is high until the first lock and follows the rules
above afterwards, that preset opens only as the loop closes, that the pump is never on with the preset closed, that
lock is high only in the locked state, that the pump closes only after 8 present reference cycles and stays off for
2 us after a trip, and that the band does not move while the reference is absent. A case that fails is counted in
logic.failures and listed by the bench.

| Case | What it does |
|---|---|
| power_on | Reset to lock, with the steps in order, the settle time, the band nearest 64 counts, its icp and the lock time |
| cal_fail | A fit whose ring runs at half the typical frequency: cal_fail set, loop never closed, clk_out kept on ref |
| ref_loss | Reference stopped in lock, once at each of 8 phases of clk_div2 against ref (the controller's clk_div2 delayed by eighths of its period): pump gated between the first and second missing edge, ref_missing, ref_lost and lock low within 8 periods, band frozen, lock again with no band search. The first loss lasts 2 us with clk_out within 5 % of 400 MHz |
| ref_loss_bypass | The same with bypass high and ref stopped high: clk_out moves to the PLL and back |
| loss_of_lock | A 4 % reference frequency step in lock, which trips the guard: lock falls and returns, and the sticky bit is set and cleared. Then, with pump_en held low at the model so that the guard cannot trip, a step from 52 to 56 MHz: the lock detector alone drops lock and the loop locks again from pull_in |
| bypass_states | bypass written both ways on entry to every state from power-on through a trip and back to lock |
| reset_mid | Reset in the band search and in the pull-in, then a full start |
| registers | Reset values, read and write, read-only and unused addresses, icp loaded from the band, pfd_long in lock with the guard off, the band override ignored in lock and used at the next start |
| missing_edge | One missing reference edge in lock: a guard trip, no reference loss, lock again |
| phase_step | A 2 ns reference phase step in lock: a guard trip and lock again |
| drift_return | Reference back after 2 us at 5 % higher frequency: lock again at 420 MHz with no band search |
| guard_powerup | The guard latch tripped at power-up: cleared before the first closure |
| loss_in_search | Reference lost during the band search: ref_missing within 8 periods, clk_out kept on ref, wait_ref, band search restarted from band 00, lock, reference-lost status bit set |
| stutter | A reference that stops for about 50 ns after every three cycles, 40 times, after a trip: the pump stays off, and vreg moves under 20 mV until the holdover ends and preset rises |
| long_loss | Reference lost for 6 us: clk_out parked before preset rises after the holdover, clk_out held low until the reference returns, ring still running at its preset frequency, preset opened on closure |
| pull_in_loss | Reference stopped two cycles into the pull-in, while the ring is still near its preset frequency, once at each of 8 clk_div2 phases: pump gated between the first and second missing edge, ref_missing within 8 periods, ref_lost low and clk_out on ref, band frozen, then wait_ref and a new band search. Lock after the last loss, with the reference-lost status bit set |
| pull_in_timeout | pump_en held low at the model, so that the loop cannot lock: cal_fail after 1024 reference cycles of pull-in, loop opened, clk_out kept on ref |
| second_loss | A loss past the holdover, then a second loss of 2.5 us starting 600 ns into the recovery with the preset held: ref_lost low, select high and clk_out held low through the second loss, lock again with no band search |
| timeout_loss | After lock, pump_en held low at the model and the reference stepped to 56 MHz: pull-in, cal_fail after 1024 cycles, then a loss of 3 us: ref_lost low, select high and clk_out held low, cal_fail kept after the return |
| reacquire_loss | A guard trip from a 2 ns phase step, then a loss of 1 us two cycles into the pull-in that follows: ref_lost low and clk_out held low during the loss, clk_out on ref through the recovery that follows, lock again with no band search |
| return_sweep | The reference lost in lock and returned 1940 to 2020 ns after the loss flag in 5 ns steps (17 returns), across the rise of park 2100 ns after the flag: the preset is either not raised or held to the closure, preset rises at most once, lock again with no band search |
| no_reference | No reference for 20 us from reset: reset state held with no output unknown, ring and clk_out stopped, ref_missing low, then lock within 10 us of the reference's start |

The watchdog is also run alone (`tb/ref_watchdog_tb.sv`, case watchdog_window) on ideal clocks at every count from
48 to 88 and 16 phases of clk_div2 against ref. It checks that gap and the loss flag stay low with the reference
present, that the gate falls between the first and second missing edge when ref stops low and before the second
when it stops high, that the loss is flagged after 2 and within 8 periods, and that one missing edge gates the pump
without a loss. At counts from 28 to 160, as the band search may see, a present reference raises no loss flag.

The model bench runs power_on, bypass_states, ref_loss and long_loss on each corner's own fit, and counts their
failed checks in model.assert_failures.

`make lint`, the first step of `make check`, runs Verilator's lint (`verilator --lint-only -Wall`) over `rtl/` with
pll_ctrl on top and fails on any warning. A warning may be waived only by a `verilator lint_off` comment in the RTL
with a comment line above it that gives the reason, and the target fails on a waiver without one. The only waiver is
for bits 7:5 of wdata, which are reserved in every register.

The reset test (`tb/pll_ctrl_reset_tb.sv`, in the same bench) resets 16 copies of pll_ctrl 8 times each with every
input moving at random from fixed seeds, including runs in which clk_div2 never toggles, and counts the outputs that
hold an x or z bit during and after reset (logic.unknown_outputs).

### Results

These figures come from `signoff sim signoff/pll.toml logic --corner tt_025C_1v80` at commit 89867c4, so they are
model figures. The fits are the typical fit made at tt_025C_1v80 by `make fit-typical` and its two copies scaled to
counts 48 and 88. Every case passed: logic.failures 0 of 9624 checks, logic.cases 65 (21 cases on each of the three
fits, cal_fail and watchdog_window), logic.unknown_outputs 0. The bench took 5.92 CPU minutes and 6.4 minutes of
wall time on one core. At commit 3a01c8b, whose watchdog loads its limits on each rising edge of ref (Physical
implementation), the same bench gave the same figures and the same gate and flag times in 5.2 minutes of wall time on
one core.

| Figure | Typical | Count 48 | Count 88 |
|---|---|---|---|
| Count kept by the band search (power_on) | 68 | 48 | 88 |
| Reset release to lock (power_on) | 4.28 us | 5.24 us | 4.60 us |
| Pull-in, entry to lock (power_on) | 1.62 us | 2.58 us | 1.94 us |
| Reference start to lock with no reference from reset (no_reference) | 4.28 us | 5.24 us | 4.60 us |
| Last reference edge to ref_missing in the band search (loss_in_search) | 65.7 ns | 64.3 ns | 53.9 ns |
| Pull-in entry to cal_fail with the pump held off (pull_in_timeout) | 20.48 us | 20.48 us | 20.48 us |
| Worst clk_out period on the PLL side, from 400 MHz (return_sweep) | 1.74 % | 0.85 % | 2.86 % |
| Returns in return_sweep with the preset not raised, and held to the closure | 1940 and 1945 ns, 1950 to 2020 ns | the same | the same |

In second_loss, timeout_loss and reacquire_loss clk_out made no rising edge while the reference was stopped, on
every fit. The worst clk_out period on the PLL side over those three cases was 1.71, 0.84 and 2.78 % from 400 MHz
on the three fits, and no case gave a clk_out pulse under 1.0 ns. Over every case the worst was 3.99, 4.00 and
4.75 %, each in loss_of_lock, whose reference steps by 12 % and back to 50 MHz before the loop locks again.

The lock time is set by the sequence itself (1.28 us of settling, three band measurements of 21 cycles, three cycles
of closure and five 16-cycle lock windows) when the model's loop matches the counts in the first window, as it does on
the typical fit. From count 48 the pull-in takes three windows more.

The next two tables give the time from the last reference edge to the pump gate (pump_en low) and to ref_missing, in
ns, at each phase of clk_div2 against ref. The second missing edge comes at 40 ns, and 8 periods end at 160 ns. In lock
the ring runs at 400 MHz on every fit, so the three columns differ only by the fit's delays. In pull-in the ring is
still near its preset frequency, and dn runs unchecked until the gate falls.

Reference stopped in lock (ref_loss):

| Phase | Gate, typical | Gate, count 48 | Gate, count 88 | Flag, typical | Flag, count 48 | Flag, count 88 |
|---|---|---|---|---|---|---|
| 0/8 | 25.3 | 25.3 | 25.3 | 60.6 | 60.4 | 60.8 |
| 1/8 | 25.9 | 25.9 | 26.0 | 61.2 | 61.1 | 61.5 |
| 2/8 | 26.5 | 26.6 | 26.6 | 61.9 | 61.7 | 62.1 |
| 3/8 | 27.2 | 27.2 | 27.2 | 62.5 | 62.3 | 62.7 |
| 4/8 | 27.8 | 27.8 | 27.8 | 63.1 | 63.0 | 63.3 |
| 5/8 | 28.4 | 28.4 | 28.4 | 63.7 | 63.6 | 64.0 |
| 6/8 | 29.0 | 29.1 | 29.1 | 64.3 | 64.2 | 64.6 |
| 7/8 | 29.7 | 29.7 | 29.7 | 65.0 | 64.8 | 65.2 |

Reference stopped two cycles into the pull-in (pull_in_loss):

| Phase | Gate, typical | Gate, count 48 | Gate, count 88 | Flag, typical | Flag, count 48 | Flag, count 88 |
|---|---|---|---|---|---|---|
| 0/8 | 28.5 | 33.0 | 31.7 | 68.5 | 73.3 | 72.8 |
| 1/8 | 24.7 | 24.7 | 31.8 | 59.0 | 55.9 | 69.6 |
| 2/8 | 24.6 | 27.3 | 27.4 | 59.2 | 60.0 | 68.6 |
| 3/8 | 25.3 | 23.8 | 32.5 | 60.0 | 53.9 | 70.8 |
| 4/8 | 26.0 | 30.2 | 28.5 | 65.6 | 75.9 | 73.5 |
| 5/8 | 26.7 | 26.0 | 28.4 | 66.4 | 56.1 | 70.3 |
| 6/8 | 27.4 | 25.8 | 29.1 | 67.2 | 58.0 | 74.7 |
| 7/8 | 28.0 | 27.7 | 29.4 | 68.0 | 70.7 | 75.3 |

The watchdog alone (watchdog_window, ideal clocks, counts 48 to 88 at 16 phases each) gates the pump 22.8 to 34.6 ns
after the last edge when ref stops low and 12.1 to 25.7 ns when it stops high, and flags the loss 51.7 to 78.4 ns
after it. The reset test checked 5376 outputs over 128 trials and found none unknown.

The model bench ran power_on, bypass_states, ref_loss and long_loss on the fit that it made at tt_025C_1v80 from the
extracted ring and the other blocks' schematics (`signoff sim signoff/pll.toml model --corner tt_025C_1v80` at
commit 4d89083, whose RTL is that of 89867c4, model figures). No check of the 194 failed (model.assert_failures 0),
lock_time_us was 4.28, and the band search kept count 63. It was not run again at ss_125C_1v71 or ff_n40C_1v89 with
this RTL. With the RTL of 14e7956 it had no failed check at the three corners, with lock_time_us 4.28 at each.

## Physical implementation

pll_ctrl goes through the stock OpenROAD flow (OpenROAD-flow-scripts in `$FLOW_HOME`) on sky130hd by one script,
`flow/run_flow.sh`. Yosys reads the RTL with its built-in slang front end, and the flow then places the cells,
builds the two clock trees, routes, extracts the parasitics and times the block at two corners. The design's
settings are in `flow/pll_ctrl/config.mk` and its constraints in `flow/pll_ctrl/constraint.sdc`. The flow runs on
one thread and stops after its final report, so no GDS is streamed.

You can run the flow in two ways:
- `make flow` runs the script alone, with every output under `build/flow`.
- `signoff sim signoff/pll.toml flow` runs the flow bench (`lowrail/flow_bench.py`), which runs the same script in
  its own run folder, reads the flow's reports and prints the five figures below.

The bench fails, and prints no figure, when the script exits non-zero or runs past 18 minutes, when a report or a
corner is missing or a line of it cannot be read, or when `check_setup` finds an endpoint or port without a
constraint.

### Corners and constraints

The flow repairs and times both corners in one session, each on its own Liberty file from the kit. The kit has no
library at 125 C or at 1.71 V, so each corner lies beyond the supply window.

| Corner | Liberty | Supply | Temperature |
|---|---|---|---|
| slow | sky130_fd_sc_hd__ss_100C_1v60 | 1.60 V | 100 C |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 | 1.95 V | -40 C |

Every cell and net delay is derated by 5 % either way (`set_timing_derate -early 0.95` and `-late 1.05`). Timing
repair works to margins of 0.1 ns for setup and hold (SETUP_SLACK_MARGIN and HOLD_SLACK_MARGIN). Synthesis maps the
watchdog's adders to gates rather than to the kit's full adders, which are slow at the slow corner.

| Clock | Port | Period | Uncertainty (setup, hold) |
|---|---|---|---|
| ref_clk | ref_clk | 20 ns | 0.2 ns, 0.05 ns |
| clk_div2 | clk_div2 | 5 ns | 0.2 ns, 0.05 ns |

Every input is driven by a sky130_fd_sc_hd__buf_2 and every output carries 20 fF. A port timed against clk_div2,
or against both clocks, has a budget of a fifth of the clk_div2 period.

| Ports | Clock | Maximum delay | Minimum delay |
|---|---|---|---|
| addr, wdata, we, guard (inputs) | ref_clk | 4.0 ns | 0 |
| fb (input) | clk_div2 | 1.0 ns | 0 |
| rst_n (input) | ref_clk and clk_div2 | 1.0 ns | 0 |
| rdata, reg_en, guard_en, guard_clr, pfd_long, band, icp, trim (outputs) | ref_clk | 4.0 ns | 0 |
| ref_lost, ref_missing (outputs) | clk_div2 | 1.0 ns | 0 |
| pump_en, lock, preset, select (outputs) | ref_clk and clk_div2 | 1.0 ns | 0 |

Every path between flops of ref_clk and clk_div2 ends on a synchroniser of the RTL (Clock crossings), so each
direction is held to 5 ns with the clock latency ignored (`set_max_delay -ignore_clock_latency`) and has no hold
check. The bound keeps the bits of each Gray count within one clk_div2 period of each other, and it also covers
rst_n and the four mixed outputs where they are timed against the other clock. guard and fb are asynchronous, and
their input delays only bound the wire to the first synchroniser stage.

### Results

The bench reads the worst setup and hold slack of each path group at each corner from `6_corners.rpt`, which
`flow/pll_ctrl/corner_report.tcl` writes in the flow's final report step on the extracted parasitics, and keeps
the worst. The flow's own final report gives only one slack over both corners. The violation count is the detailed
router's own, from its metrics file `5_2_route.json`.

These figures come from `signoff sim signoff/pll.toml flow` at commit 3a01c8b. The flow took 4.8 wall minutes on
one thread, on a machine shared with other runs. The die is 156.7 um square at 50 % utilisation, with 1554 cells
(250 flops, 94 timing repair buffers, 66 clock tree cells and 313 tap cells among them).

| Figure | Value | Row |
|---|---|---|
| setup_slack_slow_ns | 0.3173 | at least 0, met |
| hold_slack_slow_ns | 0.3297 | at least 0, met |
| setup_slack_fast_ns | 2.7061 | at least 0, met |
| hold_slack_fast_ns | 0.1162 | at least 0, met |
| route_violations | 0 | at most 0, met |

Every slack row is met. The worst setup path at the slow corner lies in the watchdog, from run through its compare
with 8 into park and holdover. The watchdog loads both of its limits on each rising edge of ref from span, a running
count of the last period and the current one, and sets silent on the cycle that since reaches the loss limit. No sum
or magnitude compare then lies before the loss flag. With the limits computed from the last two periods and compared
with since in the same cycle, that path took 6.4 ns against the 5 ns period, and setup at the slow corner read
-1.856 ns (the same bench at b74af59).

The layout has not been checked for DRC or LVS outside the router, because the flow's `make lvs` fails as installed
on sky130hd, and signoff times no layout of the controller.
