# Operation

This page describes how pll_ctrl, the controller, sequences the analog macro. The controller is not built yet, so
the rules below are its requirements. Each rule that came from a failing case found by reading the plan is marked,
and the case stands in signoff/pending until a logic or model bench shows it.

## Normal start-up

| Step | What happens |
|---|---|
| Reset | reg_en, pump_en and guard_en are low, preset is high, clk_out is on ref, and guard_clr is held high. |
| Soft start | reg_en rises. The preset settles vctrl in about 0.3 us and vreg follows it. The sequencer waits a counted settle time. |
| Band search | clk_div2 is counted over 16 reference cycles in each band at the preset vctrl, and the band whose count is nearest 64 is kept. icp is then set for that band. A count off by more than 25 % in every band sets cal_fail and the loop is not closed. |
| Closure | The PFD is reset, preset opens, guard_clr is released and pump_en rises. |
| Lock | Four 16-cycle windows with equal fb and reference counts raise lock. guard_en is then set, and clk_out follows the bypass register from the first lock on. |

guard_clr must stay asserted from reset until the first closure. The guard latch has no reset of its own and can power
up tripped, which would hold the pump off through the first closure (case guard_powerup).

## Guard trips

A trip lowers guard_en, pump_en and lock. After a trip the pump stays off for at least 2 us, and the loop closes again
only when the last 8 reference cycles were all present, with a PFD reset and a guard_clr pulse and no new band
search. guard_en returns after four matching windows. Closing as soon as edges reappear would let a stuttering
reference pull vreg down by about 100 mV while clk_out is on the PLL (case stutter_holdover).

## Reference loss

The watchdog runs on clk_div2. It gates the pump no later than the second missing reference edge, freezes the band,
raises ref_lost and flags the loss within 8 reference periods. The ring then holds its frequency on C1 and C2, and
clk_out stays on the PLL or leaves a stopped ref through ref_lost.

When a loss outlasts the 2 us holdover, the controller raises preset from the clk_div2 domain so that vctrl cannot
leak away and stop the ring, which would also stop the watchdog's own clock. preset opens again when the loop closes
on the returned reference (case long_loss).

If the reference is lost before the first lock, the sequence restarts from the band search when the reference
returns, because the frozen band may be one that cannot reach 400 MHz (case loss_in_search).

## Clock switch

clk_out is held low while rst_n is low. After reset the side that select names takes over on its own second falling
edge. ref_lost moves clk_out to the PLL clock even while select is still high. ref_lost reaches the reference side's
enable through a latch that is open only while ref is low, so a returning ref pulse is either passed whole or
blocked. A ref that stopped high is released from the pll side after two pll falling edges. The switch bench sweeps
the reference's return time across the moment that ref_lost clears the enable.
