lowrail-clock regulator testbench

.param vc0=1.05 iload=2.5e-3

* supplies and control input
vsup vdd 0 dc {vdd} ac 0
* en is high for op, ac and noise, and rises at 100 ns in tran
ven en 0 dc {vdd} pulse(0 {vdd} 100n 1n 1n 10u 20u)
vin vctrl 0 dc {vc0} ac 0

xdut vctrl vreg en vdd 0 regulator

* Model the ring as a resistor that draws its current at this vreg (1 mA at
* 0.80 V, 2.5 mA at 1.05 V, 4 mA at 1.30 V) and 2 pF of switched node
* capacitance. The real ring's switching current is left out.
rring vreg 0 {vc0/iload}
cring vreg 0 2p

.control
set num_threads=1

* Sweep the control window with the matching ring load.
* The pair's sense input is inside the cell, so the loop cannot be broken
* here. Loop gain is read as T = H/(1 - H) from the closed-loop response H,
* which holds while both inputs of the pair see the same gain. At 1 mA, tt
* and ff, an LC break in a copy of the cell with its own sense input gave a
* unity-gain frequency within 2 % and a phase margin 1.3 degrees lower.
foreach tag 080 105 130
  let vc = $tag/100
  let il = 1e-3 + (vc - 0.8)*6e-3
  alterparam vc0 = $&vc
  alterparam iload = $&il
  reset
  echo "regulator: vctrl $&vc V, load $&il A"

  * tracking and amplifier current
  op
  let track = (v(vreg) - v(vctrl))*1e3
  let amp = (-i(vsup) - v(vreg)/@rring[resistance])*1e6
  let power = amp*v(vdd)*1e-3
  echo "track_{$tag}_mv = $&track"
  echo "amp_{$tag}_ua = $&amp"
  echo "amp_{$tag}_mw = $&power"

  * closed loop and loop gain
  alter vin ac = 1
  ac dec 20 1e4 1e9
  let h = v(vreg)
  let hdb = db(h)
  let t = h/(1 - h)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac ugf_hz_$tag when tdb=0
  meas ac tph_deg_$tag find tph when tdb=0
  meas ac bw_hz_$tag when hdb=-3 fall=1
  meas ac peak_db_$tag max hdb
  let ugf = ugf_hz_$tag/1e6
  let pm = 180 + tph_deg_$tag
  let bw = bw_hz_$tag/1e6
  echo "ugf_{$tag}_mhz = $&ugf"
  echo "pm_{$tag}_deg = $&pm"
  echo "bw_{$tag}_mhz = $&bw"
end

* Read supply rejection mid-window and at the top of the window.
foreach tag 105 130
  let vc = $tag/100
  let il = 1e-3 + (vc - 0.8)*6e-3
  alterparam vc0 = $&vc
  alterparam iload = $&il
  if vc < 1.2
    set pre = psrr
  else
    set pre = psrr_top
  end
  reset
  echo "regulator: supply rejection, $pre"
  alter vsup ac = 1
  ac lin 1 1e5 1e5
  let x = -db(v(vreg))
  echo "{$pre}_0m1_db = $&x"
  ac lin 1 3e5 3e5
  let x = -db(v(vreg))
  echo "{$pre}_0m3_db = $&x"
  ac lin 1 1e6 1e6
  let x = -db(v(vreg))
  echo "{$pre}_1m_db = $&x"
  ac lin 1 2e6 2e6
  let x = -db(v(vreg))
  echo "{$pre}_2m_db = $&x"
  ac lin 1 6e6 6e6
  let x = -db(v(vreg))
  echo "{$pre}_6m_db = $&x"
  ac lin 1 1e7 1e7
  let x = -db(v(vreg))
  echo "{$pre}_10m_db = $&x"
  ac lin 1 2e7 2e7
  let x = -db(v(vreg))
  echo "{$pre}_20m_db = $&x"
end

* Read output noise mid-window, 1 to 20 MHz.
alterparam vc0 = 1.05
alterparam iload = 2.5e-3
reset
echo "regulator: output noise"
noise v(vreg) vin dec 10 1e5 1e8
setplot previous
let density = onoise_spectrum*1e9
let band = density[10,23]
let worst = vecmax(band)
let at5m = density[17]
echo "noise_max_nv = $&worst"
echo "noise_5m_nv = $&at5m"

* Time the start from en at mid-window.
reset
echo "regulator: start-up"
tran 1n 1.5u 0 1n
meas tran t_rise when v(vreg)=0.945 rise=1
meas tran vreg_peak max v(vreg) from=100n to=1.5u
let start = (t_rise - 100e-9)*1e9
let overshoot = (vreg_peak - 1.05)*1e3
echo "start_90pct_ns = $&start"
echo "overshoot_mv = $&overshoot"

* Check the disabled state.
reset
echo "regulator: en low"
alter ven dc = 0
op
let off = v(vreg)*1e3
let leak = -i(vsup)*1e6
echo "vreg_off_mv = $&off"
echo "off_ua = $&leak"
.endc

.end
