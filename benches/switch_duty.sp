switch duty cycle testbench

.param vc=1.05

* feed the supplies
vsupply vdd 0 {vdd}
vground vss 0 0

* run the oscillator core as built, in band 01 with vctrl through the preset's
* resistance and C2
vforce vforce 0 {vc}
rforce vforce vctrl 500
cfilter vctrl 0 2.5p
vband1 band1 0 0
vband0 band0 0 {vdd}
ven reg_en 0 {vdd}
xvco vctrl band1 band0 reg_en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15
+ vco_tap vdd vss vco_core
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
.ic v(xvco.vreg)={vc} v(xvco.ring0)={vc} v(xvco.ring1)={vc} v(xvco.ring2)={vc}
+ v(xvco.ring3)={vc} v(xvco.ring4)={vc} v(xvco.ring5)={vc} v(xvco.ring6)={vc}
+ v(xvco.ring7)={vc} v(xvco.ring8)=0
+ v(xvco.ring9)=0 v(xvco.ring10)=0 v(xvco.ring11)=0 v(xvco.ring12)=0 v(xvco.ring13)=0
+ v(xvco.ring14)=0 v(xvco.ring15)=0

.option method=trap

.control
set num_threads=1
let vnominal = @vsupply[dc]
set vnominal = $&vnominal
let level = vnominal/2
set mid = $&level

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

.endc

.end
