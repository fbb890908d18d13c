clock switch testbench

.include spice/vco_core.spice

.param core=1 vc=1.05 pll_high=1.19n

* feed the supplies
vsupply vdd 0 {vdd}
vground vss 0 0

* drive pll through the tap buffer
* The high time is set from the duty cycle of the core's ph0, measured first.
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

* Run the oscillator core as built, in band 01 with vctrl through the preset's
* resistance and C2, for the duty cycle alone. Its supply, vctrl and reg_en
* are at 0 V in the switch cases, so it stays still there.
vcore vdd_core 0 {core * vdd}
vforce vforce 0 {core * vc}
rforce vforce vctrl 500
cfilter vctrl 0 2.5p
vband1 band1 0 0
vband0 band0 0 {core * vdd}
ven reg_en 0 {core * vdd}
xvco vctrl band1 band0 reg_en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15
+ vco_tap vdd_core vss vco_core
cphase0 ph0 vss 20f
cphase1 ph1 vss 20f
cphase2 ph2 vss 20f
cphase3 ph3 vss 20f
cphase4 ph4 vss 20f
cphase5 ph5 vss 20f
cphase6 ph6 vss 20f
cphase7 ph7 vss 20f
cphase8 ph8 vss 20f
cphase9 ph9 vss 20f
cphase10 ph10 vss 20f
cphase11 ph11 vss 20f
cphase12 ph12 vss 20f
cphase13 ph13 vss 20f
cphase14 ph14 vss 20f
cphase15 ph15 vss 20f
ctap_load vco_tap vss 10f  ; divider and switch, as in the vco bench

* start running, vreg at vctrl and the ring in a sixteen-phase snapshot
.ic v(xvco.vreg)={core * vc} v(xvco.ring0)={core * vc} v(xvco.ring1)={core * vc} v(xvco.ring2)={core * vc}
+ v(xvco.ring3)={core * vc} v(xvco.ring4)={core * vc} v(xvco.ring5)={core * vc} v(xvco.ring6)={core * vc}
+ v(xvco.ring7)={core * vc} v(xvco.ring8)=0
+ v(xvco.ring9)=0 v(xvco.ring10)=0 v(xvco.ring11)=0 v(xvco.ring12)=0 v(xvco.ring13)=0
+ v(xvco.ring14)=0 v(xvco.ring15)=0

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

* Find the vctrl for 400 MHz in band 01, first with a gain of 0.8 GHz/V and
* then by secant, and read ph0's duty cycle over three cycles of the last run.
* Each run settles for four periods of the run before it, 2.5 ns at first.
* Values that must outlive a run are kept in variables, since every run makes
* a new plot.
set vc_now = 1.05
set f_now = 400e6
set vc_before = 0
set f_before = 0
foreach search 1 2 3
  if $search = 2
    let vc_next = $vc_now + (400e6 - $f_now) / 0.8e9
  end
  if $search = 3
    let slope = ($f_now - $f_before) / ($vc_now - $vc_before)
    let vc_next = $vc_now + (400e6 - $f_now) / slope
  end
  if $search > 1
    set vc_before = $vc_now
    set f_before = $f_now
    set vc_now = "$&vc_next"
  end
  let period = 1 / $f_now
  let settle = 4 * period
  let stop = 10 * period
  let max_step = period / 100
  echo "switch: oscillator at vctrl $vc_now V"
  alterparam vc = $vc_now
  reset
  tran 10p $&stop 0 $&max_step

  * ph0 over three cycles
  meas tran r1 when v(ph0)=$mid rise=1 td=$&settle > /dev/null
  meas tran r2 when v(ph0)=$mid rise=2 td=$&settle > /dev/null
  meas tran r3 when v(ph0)=$mid rise=3 td=$&settle > /dev/null
  meas tran r4 when v(ph0)=$mid rise=4 td=$&settle > /dev/null
  meas tran f1 when v(ph0)=$mid fall=1 td=$&r1 > /dev/null
  meas tran f2 when v(ph0)=$mid fall=2 td=$&r1 > /dev/null
  meas tran f3 when v(ph0)=$mid fall=3 td=$&r1 > /dev/null
  let frequency = 3 / (r4 - r1)
  let duty = (f1 + f2 + f3 - r1 - r2 - r3) / (r4 - r1)
  set f_now = "$&frequency"
  set duty = "$&duty"

  * the core's tap buffer over the same cycles
  meas tran t1 when v(vco_tap)=$mid rise=1 td=$&settle > /dev/null
  meas tran t2 when v(vco_tap)=$mid rise=2 td=$&settle > /dev/null
  meas tran t3 when v(vco_tap)=$mid rise=3 td=$&settle > /dev/null
  meas tran t4 when v(vco_tap)=$mid rise=4 td=$&settle > /dev/null
  meas tran g1 when v(vco_tap)=$mid fall=1 td=$&t1 > /dev/null
  meas tran g2 when v(vco_tap)=$mid fall=2 td=$&t1 > /dev/null
  meas tran g3 when v(vco_tap)=$mid fall=3 td=$&t1 > /dev/null
  let tap_duty = (g1 + g2 + g3 - t1 - t2 - t3) / (t4 - t1)
  set tap_duty = "$&tap_duty"
  echo "switch: $&frequency Hz, ph0 high for $&duty of the period"
end
let ph0_duty_pct = 100 * $duty
let tap_duty_pct = 100 * $tap_duty
let duty_mhz = $f_now / 1e6
let duty_vctrl = $vc_now
print ph0_duty_pct tap_duty_pct duty_mhz duty_vctrl

* Stop the core, and give the source ph0's high time at the 50 % level, which
* is its flat top and one 60 ps edge.
let high_time = $duty * 2.5n - 60p
alterparam core = 0
alterparam pll_high = $&high_time
reset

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
