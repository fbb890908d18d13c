oscillator start-up testbench

.include spice/vco_core.spice

.param vc=1.05 rnokick=1e12 en_start=0 vreg_start=0 latch_high=0 latch_offset=0

* feed the regulator, ring, buffers and divider from one supply
vsupply vdd 0 {vdd}

* hold vctrl as the preset does, through about 500 Ohm with C2
vpreset vpreset 0 {vc}
rpreset vpreset vctrl 500
cfilter vctrl 0 2.5p

* select band 01, and release the divider's reset before reg_en
vband1 band1 0 0
vband0 band0 0 {vdd}
vrst rst_n 0 pwl(0 0 2n 0 2.2n {vdd})

* raise reg_en with a 200 ps edge through 200 Ohm, or hold it high from the start
ven en_src 0 pwl(0 {en_start} 10n {en_start} 10.2n {vdd})
ren en_src reg_en 200

xvco vctrl band1 band0 reg_en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15
+ tap vdd 0 vco_core
xdivider tap rst_n fb_retimed fb clk_div2 vdd 0 divider

* load the phases, and the switch, detector and controller inputs by estimate
cload0 ph0 0 20f
cload1 ph1 0 20f
cload2 ph2 0 20f
cload3 ph3 0 20f
cload4 ph4 0 20f
cload5 ph5 0 20f
cload6 ph6 0 20f
cload7 ph7 0 20f
cload8 ph8 0 20f
cload9 ph9 0 20f
cload10 ph10 0 20f
cload11 ph11 0 20f
cload12 ph12 0 20f
cload13 ph13 0 20f
cload14 ph14 0 20f
cload15 ph15 0 20f
ctap_switch tap 0 4f
cfb_retimed fb_retimed 0 6f
cfb fb 0 20f
cdiv2 clk_div2 0 20f

* Hold the ring's vreg detector node low in the run without the kick, so the
* hold devices stay off. The resistor is 1 TOhm in the other runs.
rnokick xvco.xring.vreg_low 0 {rnokick}

* Every ring node and vreg start at 0 V in the main and nokick runs. The latched
* run starts with vreg at vctrl and the ring in the state in which ph k equals
* ph k+8 (even nodes high, odd nodes low), with ring8 1 mV below ring0.
.ic v(xvco.vreg)={vreg_start} v(xvco.ring0)={latch_high} v(xvco.ring1)=0 v(xvco.ring2)={latch_high} v(xvco.ring3)=0
+ v(xvco.ring4)={latch_high} v(xvco.ring5)=0 v(xvco.ring6)={latch_high} v(xvco.ring7)=0 v(xvco.ring8)={latch_high - latch_offset}
+ v(xvco.ring9)=0 v(xvco.ring10)={latch_high} v(xvco.ring11)=0 v(xvco.ring12)={latch_high} v(xvco.ring13)=0
+ v(xvco.ring14)={latch_high} v(xvco.ring15)=0

.control
set num_threads=1
option method=trap
set wr_singlescale
set wr_vecnames

* Run each start from reg_en until vreg is within 2 % of vctrl, then 30 ns more
* for the nokick run and 150 ns for the main run, whose last two fb periods
* give the running current once vreg has recovered from its overshoot. The
* nokick run needs only its start, 16 good cycles and two whole fb periods
* after it, and 30 ns leaves three periods at ss_125C_1v71. A run whose vreg
* stops short goes on to 1.5 us.
let v_near = 0.98 * @vpreset[dc]
set v_near = "$&v_near"
set names = ( main nokick )
set holds = ( 1e12 10 )
set tails = ( 150n 30n )
foreach index 1 2
  set run = $names[$index]
  alterparam rnokick = $holds[$index]
  reset
  echo "startup: $run"
  delete all
  stop when v(xvco.vreg) > $v_near
  tran 20p 1.5u 0 200p
  let t_end = time[length(time) - 1] + $tails[$index]
  delete all
  stop when time > $&t_end
  resume
  wrdata startup_{$run}.txt v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(ph10) v(ph11) v(ph12) v(ph13) v(ph14) v(ph15) v(fb) v(reg_en) i(vsupply) v(xvco.vreg)
end

* Start the latched run with reg_en already high, so the regulator's operating
* point is its running one, and with the kick held off. A ring that leaves the
* state as late as 150 ns still runs 16 cycles of the slowest corner before the
* end. The run takes the main run's 200 ps step limit, because a latched ring
* is still and a running one sets its own steps by their local error.
let vdd_level = @vsupply[dc]
set vdd_level = "$&vdd_level"
let vc_level = @vpreset[dc]
set vc_level = "$&vc_level"
alterparam rnokick = 10
alterparam en_start = $vdd_level
alterparam vreg_start = $vc_level
alterparam latch_high = $vc_level
alterparam latch_offset = 1m
reset
delete all
echo "startup: latched"
tran 20p 200n 0 200p
wrdata startup_latched.txt v(xvco.ring0) v(xvco.ring1) v(xvco.ring2) v(xvco.ring3) v(xvco.ring4) v(xvco.ring5) v(xvco.ring6) v(xvco.ring7) v(xvco.ring8) v(xvco.ring9) v(xvco.ring10) v(xvco.ring11) v(xvco.ring12) v(xvco.ring13) v(xvco.ring14) v(xvco.ring15) v(xvco.vreg) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(ph10) v(ph11) v(ph12) v(ph13) v(ph14) v(ph15)
.endc
.end
