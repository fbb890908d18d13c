lowrail-clock regulator and ring supply tone testbench
.include spice/vco_core.spice
.param vc0=1.30 tone=5m

* supplies and controls, 5 mV at 6 MHz on vdd
vsup vdd 0 dc {vdd} sin({vdd} {tone} 6meg 0)
ven en 0 dc {vdd}
vin vctrl 0 dc {vc0}
vb1 band1 0 {vdd}
vb0 band0 0 {vdd}

* regulator, ring and phase buffers as built
xvco vctrl band1 band0 en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 tap vdd 0 vco_core
* phase loads
c0 ph0 0 20f
c1 ph1 0 20f
c2 ph2 0 20f
c3 ph3 0 20f
c4 ph4 0 20f
c5 ph5 0 20f
c6 ph6 0 20f
c7 ph7 0 20f
c8 ph8 0 20f
c9 ph9 0 20f
c10 ph10 0 20f
c11 ph11 0 20f
c12 ph12 0 20f
c13 ph13 0 20f
c14 ph14 0 20f
c15 ph15 0 20f

* start from a snapshot of the running ring
.ic v(xvco.ring0)=1 v(xvco.ring1)=1 v(xvco.ring2)=1 v(xvco.ring3)=1 v(xvco.ring13)=1 v(xvco.ring14)=1 v(xvco.ring15)=1
+ v(xvco.ring5)=0 v(xvco.ring6)=0 v(xvco.ring7)=0 v(xvco.ring8)=0 v(xvco.ring9)=0 v(xvco.ring10)=0 v(xvco.ring11)=0
.control
set num_threads=1
option method=trap
option klu

* run with and without the tone
* The second run repeats the first one's settling, so the difference holds the tone's response alone.
echo "regulator tone: with the tone"
tran 50p 533.4n 0 50p
linearize v(xvco.vreg) v(vdd)
set with_tone = $curplot
alterparam tone = 0
reset
echo "regulator tone: without the tone"
tran 50p 533.4n 0 50p
linearize v(xvco.vreg) v(vdd)
set no_tone = $curplot

* read 6 MHz over the last two whole cycles
let dv = {$with_tone}.v(xvco.vreg) - {$no_tone}.v(xvco.vreg)
let ds = {$with_tone}.v(vdd) - {$no_tone}.v(vdd)
let t = {$with_tone}.time
let ph = 2*pi*6e6*t
let w = t ge 200e-9
let rc = mean(dv*cos(ph)*w)
let rs = mean(dv*sin(ph)*w)
let sc = mean(ds*cos(ph)*w)
let ss = mean(ds*sin(ph)*w)
let tone_rejection_6m_db = 10*log10((sc^2+ss^2)/(rc^2+rs^2))
print tone_rejection_6m_db
.endc
.end
