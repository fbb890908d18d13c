clock switch testbench

.param pll_high=1.19n

* feed the supplies
vsupply vdd 0 {vdd}
vground vss 0 0

* drive pll through the tap buffer
* The bench command sets pll_high from ph0's duty cycle, which the duty deck
* measures on the oscillator core as built.
vpll pll_source 0 pulse(0 {vdd} 0.3n 60p 60p {pll_high} 2.5n)
rpll pll_source pll_in 200
xtap pll_in vss vss vdd vdd pll sky130_fd_sc_hd__clkbuf_2
cdivider pll vss 7.2f  ; divider clock pins, from Liberty
cpllwire pll vss 5f  ; est. wire

* drive ref through a stop mux
* ref_source starts high so that its first falling edge comes soon after reset. The mux holds ref at
* ref_level while stop is high.
vref ref_source 0 pulse({vdd} 0 13n 200p 200p 9.8n 20n)
rref ref_source ref_raw 200
vlevel ref_level 0 0
vstop stop_source 0 pwl(0 0 1 0)
rstop stop_source stop 1k
xrefmux ref_raw ref_level stop vss vss vdd vdd ref sky130_fd_sc_hd__mux2_1
crefwire ref vss 5f  ; est. wire

* drive the controller inputs
vreset reset_source 0 pwl(0 0 1.5n 0 1.6n {vdd})
rreset reset_source rst_n 1k
vselect select_source 0 pwl(0 0 1 0)
rselect select_source select 1k
vlost lost_source 0 pwl(0 0 1 0)
rlost lost_source ref_lost 1k

* load the switch
xdut pll ref select ref_lost rst_n clk_out vdd vss clock_switch
cload clk_out vss 20f  ; est. serializer clock input and wire

.option method=trap

.control
set num_threads=1
let vnominal = @vsupply[dc]
set vnominal = $&vnominal
let level = vnominal/2
set mid = $&level
let level = 0.3*vnominal
set low = $&level
let level = 0.7*vnominal
set high = $&level

* list the cases
* Kind 1 switches select both ways at a ref offset, kind 2 stops ref low, kind 3 stops ref high, and
* kind 4 returns ref with a rising edge at delta from ref_lost. After the coarse deltas, the last sweep
* cases bisect the delta at which the returning ref pulse stops passing.
set kinds = ( 1 1 1 1 2 3 4 4 4 4 4 4 )
set offsets = ( 0 0.625n 1.25n 1.875n )
set deltas = ( -0.5n 1n )
set case_count = 12
set shortest = 1000
set pulses = 0
set runts = 0
set failures = 0
set passed_delta = -0.5n
set blocked_delta = 1n
set margin = 1000
set case = 1

while $case le $case_count
  set kind = $kinds[$case]

  * set up sources
  alter vlevel dc = 0
  alter @vstop[pwl] = [ 0 0 1 0 ]
  alter @vlost[pwl] = [ 0 0 1 0 ]
  if $kind eq 1
    set offset = $offsets[$case]
    let delay = 13n + $offset
    alter @vref[pulse] = [ $vnominal 0 $&delay 200p 200p 9.8n 20n ]
    alter @vselect[pwl] = [ 0 0 6n 0 6.1n $vnominal 45n $vnominal 45.1n 0 ]
    set start = 6n
    set stop_time = 86n
    echo "switch: case $case, select both ways, ref offset $offset"
  end
  if $kind eq 2
    alter @vref[pulse] = [ $vnominal 0 3n 200p 200p 9.8n 20n ]
    alter @vselect[pwl] = [ 0 $vnominal 1 $vnominal ]
    alter @vstop[pwl] = [ 0 0 48n 0 48.1n $vnominal ]
    alter @vlost[pwl] = [ 0 0 58.8n 0 58.9n $vnominal ]
    set start = 58.8n

    * Run one pll period past 72 ns, where ph0's measured duty cycle left exactly the four pulses a case needs.
    set stop_time = 74.5n
    echo "switch: case $case, ref stopped low, ref_lost at 58.8 ns"
  end
  if $kind eq 3
    alter vlevel dc = $vnominal
    alter @vref[pulse] = [ $vnominal 0 3n 200p 200p 9.8n 20n ]
    alter @vselect[pwl] = [ 0 $vnominal 1 $vnominal ]
    alter @vstop[pwl] = [ 0 0 38n 0 38.1n $vnominal ]
    alter @vlost[pwl] = [ 0 0 50.8n 0 50.9n $vnominal ]
    set start = 50.8n
    set stop_time = 68n
    echo "switch: case $case, ref stopped high, ref_lost at 50.8 ns"
  end

  * The ref enable is taken up at about 24 ns, while ref is low, and ref then rises at 33.85 ns plus delta
  * as ref_lost rises at 33.85 ns. The synchroniser has no ref edge in that low phase, so this equals a
  * ref that stopped low and returns. The window opens at 30 ns so that a return pulse that starts before
  * ref_lost is counted.
  if $kind eq 4
    if $case le 8
      let sweep = $case - 6
      set sweep = $&sweep
      set delta = $deltas[$sweep]
    else
      let delta = ($passed_delta + $blocked_delta)/2
      set delta = $&delta
    end
    let delay = 3.75n + $delta
    alter @vref[pulse] = [ $vnominal 0 $&delay 200p 200p 9.8n 20n ]
    alter @vselect[pwl] = [ 0 $vnominal 1 $vnominal ]
    alter @vlost[pwl] = [ 0 0 33.8n 0 33.9n $vnominal ]
    set start = 30n
    set stop_time = 51n
    echo "switch: case $case, ref returns $delta s after ref_lost"
  end

  tran 10p $stop_time 0 50p

  * count crossings in the window
  * A pulse counts only when both its edges fall after the window start, which is the case's first command
  * (select or ref_lost) or earlier. Pulses that follow reset are left out this way.
  let n = length(time)
  let last = n - 1
  let before = n - 2
  let late = time[1,$&last] gt $start
  let tail = time[1,$&last] gt ($stop_time - 5n)
  let above = v(clk_out) gt $mid
  let edges = abs(above[1,$&last] - above[0,$&before])
  let total = floor(mean(edges)*length(edges) + 0.5)
  let inside = floor(mean(edges*late)*length(edges) + 0.5)
  let tail_edges = floor(mean(edges*tail)*length(edges) + 0.5)

  * An edge that the run's end cuts between the 30 % and 70 % levels is not a runt, so the last 0.5 ns is
  * left out of the level comparison.
  let judged = late * (time[1,$&last] lt ($stop_time - 0.5n))
  let inside_mid = floor(mean(edges*judged)*length(edges) + 0.5)
  let above = v(clk_out) gt $low
  let edges = abs(above[1,$&last] - above[0,$&before])
  let inside_low = floor(mean(edges*judged)*length(edges) + 0.5)
  let above = v(clk_out) gt $high
  let edges = abs(above[1,$&last] - above[0,$&before])
  let inside_high = floor(mean(edges*judged)*length(edges) + 0.5)
  let runt = abs(inside_low - inside_mid) + abs(inside_high - inside_mid)

  * measure pulses with both edges in the window
  let first = total - inside + 1
  let k = first
  let previous = 0
  let first_crossing = 0
  let case_short = 1
  let case_long_high = 0
  let case_pulses = 0
  while k le total
    meas tran crossing when v(clk_out)=$mid cross=$&k > /dev/null
    if k eq first
      let first_crossing = crossing
    else
      let width = crossing - previous
      let middle = (crossing + previous)/2
      meas tran middle_level find v(clk_out) at=$&middle > /dev/null
      if middle_level gt $mid
        let case_long_high = max(case_long_high, width)
      end
      let case_short = min(case_short, width)
      let case_pulses = case_pulses + 1
    end
    let previous = crossing
    let k = k + 1
  end

  * measure path delays once
  if $case eq 1
    meas tran ref_edge when v(ref)=$mid rise=1 td=40n > /dev/null
    meas tran out_edge when v(clk_out)=$mid rise=1 td=$&ref_edge > /dev/null
    let delay = (out_edge - ref_edge)*1e12
    set ref_delay = $&delay
    meas tran pll_edge when v(pll)=$mid rise=1 td=82n > /dev/null
    meas tran out_edge when v(clk_out)=$mid rise=1 td=$&pll_edge > /dev/null
    let delay = (out_edge - pll_edge)*1e12
    set pll_delay = $&delay
    meas tran t1 when v(pll)=$mid rise=1 td=2n > /dev/null
    meas tran t2 when v(pll)=$mid rise=2 td=2n > /dev/null
    meas tran t3 when v(pll)=$mid rise=3 td=2n > /dev/null
    meas tran t4 when v(pll)=$mid rise=4 td=2n > /dev/null
    meas tran g1 when v(pll)=$mid fall=1 td=$&t1 > /dev/null
    meas tran g2 when v(pll)=$mid fall=2 td=$&t1 > /dev/null
    meas tran g3 when v(pll)=$mid fall=3 td=$&t1 > /dev/null
    let duty = 100 * (g1 + g2 + g3 - t1 - t2 - t3) / (t4 - t1)
    set pll_duty = $&duty
  end

  * judge the case
  * Every case must end on pll (three or more edges in its last 5 ns), and a select case must have
  * carried a ref high pulse of 8 ns or more.
  let bad = (case_pulses lt 4) | (tail_edges lt 3) | (runt gt 0)
  if $kind eq 1
    let bad = bad | (case_long_high lt 8n)
  end
  if $kind eq 4
    let returned = (inside gt 0) & (first_crossing lt (33.85n + $delta + 1.5n))
    if returned
      if $delta > $passed_delta
        set passed_delta = $delta
      end
    else
      if $delta < $blocked_delta
        set blocked_delta = $delta
      end
    end
    echo "switch: return pulse passed $&returned"

    * measure the latch margin on a blocked return
    * The margin runs from ref_on falling to ref_late rising at the gate, the time left for a latch that
    * took the clear late to settle.
    if returned eq 0
      meas tran enable_fall when v(xdut.ref_on)=$mid fall=1 td=30n > /dev/null
      meas tran late_rise when v(xdut.ref_late)=$mid rise=1 td=30n > /dev/null
      let case_margin = (late_rise - enable_fall)*1e12
      let least = min($margin, case_margin)
      set margin = $&least
    end
  end
  let short_ns = case_short*1e9
  echo "switch: case $case, $&case_pulses pulses, shortest $&short_ns ns, runts $&runt, failed $&bad"
  let total_short = min($shortest, short_ns)
  set shortest = $&total_short
  let total_pulses = $pulses + case_pulses
  set pulses = $&total_pulses
  let total_runts = $runts + runt
  set runts = $&total_runts
  let total_failures = $failures + bad
  set failures = $&total_failures

  let next = $case + 1
  set case = $&next
end

* report
* A case that fails its own checks sets min_pulse_ns to zero, so a hung or silent switch cannot pass.
let min_pulse_ns = $shortest
if $failures > 0
  let min_pulse_ns = 0
end
let switch_cases = $case_count
let switch_failures = $failures
let runt_pulses = $runts
let counted_pulses = $pulses
let race_delta_ps = ($passed_delta + $blocked_delta)/2*1e12
let latch_margin_ps = $margin
let pll_to_out_ps = $pll_delay
let ref_to_out_ps = $ref_delay
let pll_duty_pct = $pll_duty
print min_pulse_ns switch_cases switch_failures runt_pulses counted_pulses race_delta_ps
print latch_margin_ps pll_to_out_ps ref_to_out_ps pll_duty_pct
.endc

.end
