oscillator tuning testbench

.include spice/vco_core.spice

.param vc=1.05 b1=0 b0=0

* supply, and vctrl through the preset's resistance with C2
vsupply vdd 0 {vdd}
vforce vforce 0 {vc}
rforce vforce vctrl 500
cfilter vctrl 0 2.5p

* set the band and enable
vband1 band1 0 {b1}
vband0 band0 0 {b0}
ven reg_en 0 {vdd}

* regulator, ring, phase buffers, tap and dummies as built
xvco vctrl band1 band0 reg_en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15
+ tap vdd 0 vco_core

* load the phases, and the tap by the divider and switch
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
ctap_load tap 0 10f

* Start every point running, vreg at vctrl and the ring in a sixteen-phase
* snapshot, so a point settles within a cycle or two.
.ic v(xvco.vreg)={vc} v(xvco.ring0)={vc} v(xvco.ring1)={vc} v(xvco.ring2)={vc} v(xvco.ring3)={vc}
+ v(xvco.ring4)={vc} v(xvco.ring5)={vc} v(xvco.ring6)={vc} v(xvco.ring7)={vc} v(xvco.ring8)=0
+ v(xvco.ring9)=0 v(xvco.ring10)=0 v(xvco.ring11)=0 v(xvco.ring12)=0 v(xvco.ring13)=0
+ v(xvco.ring14)=0 v(xvco.ring15)=0

.control
set num_threads=1
option method=trap
let vdd_level = @vsupply[dc]
set vdd_level = "$&vdd_level"

* Sweep each band from the top of the window down. The first point's
* frequency is guessed at 320 MHz, and a band's top at 0.8 of the band above.
* Later points are extrapolated from the points before, and each window is
* lengthened by a third, so a slow ring still shows its periods after settling.
* Values that must outlive a run are kept in variables, since every run makes
* a new plot.
set f_top = 400e6
foreach band 11 01 00
  let code = $band
  let bit1 = floor(code / 10)
  let bit0 = code - 10 * bit1
  let b1v = bit1 * $vdd_level
  let b0v = bit0 * $vdd_level
  set b1v = "$&b1v"
  set b0v = "$&b0v"
  set f_prev = 0
  set f_prevprev = 0
  foreach tag 130 105 080
    let vcv = $tag / 100

    * estimate the frequency
    if $f_prev = 0
      let f_expect = 0.8 * $f_top
    else
      if $f_prevprev = 0
        let f_expect = 0.6 * $f_prev
      else
        let f_expect = 2 * $f_prev - $f_prevprev
        if f_expect < 0.35 * $f_prev
          let f_expect = 0.35 * $f_prev
        end
      end
    end
    let t_expect = 4 / (3 * f_expect)
    let settle = 1.5 * t_expect
    let stop = 6 * t_expect
    let max_step = t_expect / 50
    if max_step > 50e-12
      let max_step = 50e-12
    end

    * run and read three periods after the settling time
    echo "vco: band $band, vctrl $&vcv V, window $&stop s"
    alterparam vc = $&vcv
    alterparam b1 = $b1v
    alterparam b0 = $b0v
    reset
    tran 10p $&stop 0 $&max_step
    let vd = v(ph0) - v(ph8)
    meas tran ta when vd=0 rise=1 td=$&settle
    meas tran tb when vd=0 rise=4 td=$&settle
    meas tran isupply avg i(vsupply) from=ta to=tb
    let f = 3 / (tb - ta)
    let f_mhz = f / 1e6
    let i_ma = -1e3 * isupply
    echo "f_b{$band}_v{$tag}_mhz = $&f_mhz"
    echo "i_b{$band}_v{$tag}_ma = $&i_ma"
    set f_b{$band}_v{$tag} = "$&f_mhz"
    set f_v{$tag} = "$&f_mhz"
    set f_prevprev = "$f_prev"
    set f_prev = "$&f"
  end
  let f_top = $f_v130 * 1e6
  set f_top = "$&f_top"

  * take the gain from the steeper half of the window
  let gain_low = ($f_v105 - $f_v080) / 250
  let gain_high = ($f_v130 - $f_v105) / 250
  let kvco = gain_low
  if gain_high > gain_low
    let kvco = gain_high
  end
  echo "kvco_b{$band}_ghz_per_v = $&kvco"
end

* Duty cycle near 400 MHz in band 01, where the loop locks at every corner.
* Its vctrl comes from the quadratic through the band's three points.
let f_080 = $f_b01_v080
let f_105 = $f_b01_v105
let f_130 = $f_b01_v130
let vc_400 = 0.80 * (400 - f_105) * (400 - f_130) / ((f_080 - f_105) * (f_080 - f_130))
let vc_400 = vc_400 + 1.05 * (400 - f_080) * (400 - f_130) / ((f_105 - f_080) * (f_105 - f_130))
let vc_400 = vc_400 + 1.30 * (400 - f_080) * (400 - f_105) / ((f_130 - f_080) * (f_130 - f_105))
let mid = $vdd_level / 2
set mid = "$&mid"
set vc_400 = "$&vc_400"

* Settle for four periods and read three, with a step limit of a hundredth of a period.
echo "vco: duty cycle, vctrl $vc_400 V"
alterparam vc = $vc_400
alterparam b1 = 0
alterparam b0 = $vdd_level
reset
tran 10p 30n 0 25p
let vd = v(ph0) - v(ph8)
meas tran ta when vd=0 rise=1 td=10n
meas tran tb when vd=0 rise=4 td=10n
let duty_mhz = 3e-6 / (tb - ta)
let duty_vctrl = $vc_400

* high time over three whole cycles of each phase
let duty_pct = 50
let duty_phase = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran r1 when v(ph$k)=$mid rise=1 td=10n > /dev/null
  meas tran r2 when v(ph$k)=$mid rise=2 td=10n > /dev/null
  meas tran r3 when v(ph$k)=$mid rise=3 td=10n > /dev/null
  meas tran r4 when v(ph$k)=$mid rise=4 td=10n > /dev/null
  meas tran f1 when v(ph$k)=$mid fall=1 td=$&r1 > /dev/null
  meas tran f2 when v(ph$k)=$mid fall=2 td=$&r1 > /dev/null
  meas tran f3 when v(ph$k)=$mid fall=3 td=$&r1 > /dev/null
  let duty = 100 * (f1 + f2 + f3 - r1 - r2 - r3) / (r4 - r1)
  echo "duty_ph{$k}_pct = $&duty"
  if abs(duty - 50) > abs(duty_pct - 50)
    let duty_pct = duty
    let duty_phase = $k
  end
end
print duty_pct duty_phase duty_mhz duty_vctrl

* Coverage and overlap. A band pair overlaps by the share that the lower band's
* top (1.30 V) lies above the upper band's bottom (0.80 V), in percent.
let cover_low_mhz = $f_b00_v080
let cover_high_mhz = $f_b11_v130
let overlap_00_01_pct = 100 * ($f_b00_v130 / $f_b01_v080 - 1)
let overlap_01_11_pct = 100 * ($f_b01_v130 / $f_b11_v080 - 1)
let overlap_min_pct = overlap_00_01_pct
if overlap_01_11_pct < overlap_min_pct
  let overlap_min_pct = overlap_01_11_pct
end
print cover_low_mhz cover_high_mhz overlap_00_01_pct overlap_01_11_pct overlap_min_pct
.endc

.end
