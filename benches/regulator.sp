lowrail-clock regulator testbench

.param vc0=1.05 v_ring=1.05 ring_on=1 amp=10m g_load=10m c_load=2p i_load=2.5m

* supplies and control input
* vsup feeds the regulator alone, and the ring copy has its own supply.
vsup vdd 0 dc {vdd} ac 0
vground vss 0 0
* en is high for op, ac and noise, and rises at 100 ns in tran
ven en 0 dc {vdd} pulse(0 {vdd} 100n 1n 1n 10u 20u)
vin vctrl 0 dc {vc0} ac 0

xdut vctrl vreg en vdd vss regulator

* Load vreg with a linear fit to the ring's admittance at this vreg. The ring is measured below in its
* own copy, fed from a source, because an oscillating load has no small-signal operating point. The
* offset source makes the fitted branch draw the ring's mean current, and the branch is noiseless so
* .noise reads the regulator alone.
vfit fit_offset vss dc {v_ring - i_load/g_load}
rfit vreg fit_offset {1/g_load} noisy=0
cfit vreg vss {c_load}

* ring copy on a supply with three tones, 10, 30 and 70 MHz
* No second-order product of the tones lands on another tone.
vtone1 tone1 vss dc {v_ring*ring_on} sin({v_ring*ring_on} {amp*ring_on} 10meg 0)
vtone2 tone2 tone1 dc 0 sin(0 {amp*ring_on} 30meg 0)
vtone3 ring_supply tone2 dc 0 sin(0 {amp*ring_on} 70meg 0)
vcopy vdd_copy 0 {vdd}
vring_en ring_en 0 {vdd}
vband1 band1 0 {vdd}
vband0 band0 0 {vdd}
xring ring0 ring1 ring2 ring3 ring4 ring5 ring6 ring7 ring8 ring9 ring10 ring11 ring12 ring13 ring14 ring15
+ band1 band0 ring_en ring_supply vdd_copy vss ring

* phase buffers and tap as in vco_core
xbuffer0 ring0 ring8 ph0 vdd_copy vss phase_buffer
xbuffer1 ring1 ring9 ph1 vdd_copy vss phase_buffer
xbuffer2 ring2 ring10 ph2 vdd_copy vss phase_buffer
xbuffer3 ring3 ring11 ph3 vdd_copy vss phase_buffer
xbuffer4 ring4 ring12 ph4 vdd_copy vss phase_buffer
xbuffer5 ring5 ring13 ph5 vdd_copy vss phase_buffer
xbuffer6 ring6 ring14 ph6 vdd_copy vss phase_buffer
xbuffer7 ring7 ring15 ph7 vdd_copy vss phase_buffer
xbuffer8 ring8 ring0 ph8 vdd_copy vss phase_buffer
xbuffer9 ring9 ring1 ph9 vdd_copy vss phase_buffer
xbuffer10 ring10 ring2 ph10 vdd_copy vss phase_buffer
xbuffer11 ring11 ring3 ph11 vdd_copy vss phase_buffer
xbuffer12 ring12 ring4 ph12 vdd_copy vss phase_buffer
xbuffer13 ring13 ring5 ph13 vdd_copy vss phase_buffer
xbuffer14 ring14 ring6 ph14 vdd_copy vss phase_buffer
xbuffer15 ring15 ring7 ph15 vdd_copy vss phase_buffer

* tap buffer on ph0, dummies on the other phases
xtap ph0 vss vss vdd_copy vdd_copy tap sky130_fd_sc_hd__clkbuf_2
xdummy1 ph1 vss vss vdd_copy vdd_copy dummy1 sky130_fd_sc_hd__clkbuf_2
xdummy2 ph2 vss vss vdd_copy vdd_copy dummy2 sky130_fd_sc_hd__clkbuf_2
xdummy3 ph3 vss vss vdd_copy vdd_copy dummy3 sky130_fd_sc_hd__clkbuf_2
xdummy4 ph4 vss vss vdd_copy vdd_copy dummy4 sky130_fd_sc_hd__clkbuf_2
xdummy5 ph5 vss vss vdd_copy vdd_copy dummy5 sky130_fd_sc_hd__clkbuf_2
xdummy6 ph6 vss vss vdd_copy vdd_copy dummy6 sky130_fd_sc_hd__clkbuf_2
xdummy7 ph7 vss vss vdd_copy vdd_copy dummy7 sky130_fd_sc_hd__clkbuf_2
xdummy8 ph8 vss vss vdd_copy vdd_copy dummy8 sky130_fd_sc_hd__clkbuf_2
xdummy9 ph9 vss vss vdd_copy vdd_copy dummy9 sky130_fd_sc_hd__clkbuf_2
xdummy10 ph10 vss vss vdd_copy vdd_copy dummy10 sky130_fd_sc_hd__clkbuf_2
xdummy11 ph11 vss vss vdd_copy vdd_copy dummy11 sky130_fd_sc_hd__clkbuf_2
xdummy12 ph12 vss vss vdd_copy vdd_copy dummy12 sky130_fd_sc_hd__clkbuf_2
xdummy13 ph13 vss vss vdd_copy vdd_copy dummy13 sky130_fd_sc_hd__clkbuf_2
xdummy14 ph14 vss vss vdd_copy vdd_copy dummy14 sky130_fd_sc_hd__clkbuf_2
xdummy15 ph15 vss vss vdd_copy vdd_copy dummy15 sky130_fd_sc_hd__clkbuf_2

* wire loads as in vco_core
cwire_vreg ring_supply vss 60f
cwire_tap tap vss 8f
* phase loads
cph0 ph0 vss 20f
cph1 ph1 vss 20f
cph2 ph2 vss 20f
cph3 ph3 vss 20f
cph4 ph4 vss 20f
cph5 ph5 vss 20f
cph6 ph6 vss 20f
cph7 ph7 vss 20f
cph8 ph8 vss 20f
cph9 ph9 vss 20f
cph10 ph10 vss 20f
cph11 ph11 vss 20f
cph12 ph12 vss 20f
cph13 ph13 vss 20f
cph14 ph14 vss 20f
cph15 ph15 vss 20f
* start the copy from a snapshot of the running ring
.ic v(ring0)=1 v(ring1)=1 v(ring2)=1 v(ring3)=1 v(ring13)=1 v(ring14)=1 v(ring15)=1
+ v(ring5)=0 v(ring6)=0 v(ring7)=0 v(ring8)=0 v(ring9)=0 v(ring10)=0 v(ring11)=0

.control
set num_threads=1
option method=trap

* fit the ring load at each vreg
* Band 11 is used. The three bands draw nearly the same current at a given vreg, and band 11 showed the
* highest conductance at 1.30 V. Each run reads the ring's supply current against its supply over one
* whole 10 MHz cycle after 10 ns of settling. The 10 MHz point sets the fit, and 30 and 70 MHz check it.
set fit_g = ( )
set fit_c = ( )
set fit_i = ( )
foreach tag 080 105 130
  let vc = $tag/100
  alterparam v_ring = $&vc
  reset
  echo "regulator: ring admittance at $&vc V, band 11"
  tran 25p 110n 0 25p
  let i_ring = -i(vtone3)
  let v_supply = v(ring_supply)
  meas tran i_mean avg i_ring from=10n to=110n

  * time the ring over the whole periods that fit the window
  * The first period sets the count, up to ten, because a cold slow ring at 0.80 V runs fewer than ten
  * periods in 100 ns. One period is left spare, because that ring was still slowing by about 5 % after
  * its first period. A failed meas keeps its old value, so the last tag's times are dropped first, and
  * a stalled ring then leaves them empty, which voids the run rather than fitting a dead load.
  let ring_diff = v(ring0) - v(ring8)
  let ring_first = 0
  let ring_second = 0
  let ring_last = 0
  unlet ring_first ring_second ring_last
  meas tran ring_first when ring_diff=0 rise=1 td=10n
  meas tran ring_second when ring_diff=0 rise=2 td=10n
  let ring_periods = min(floor((110e-9 - ring_first)/(ring_second - ring_first)) - 1, 10)
  let ring_rise_last = ring_periods + 1
  meas tran ring_last when ring_diff=0 rise=$&ring_rise_last td=10n
  let ring_f_{$tag}_mhz = 1e-6*ring_periods/(ring_last - ring_first)
  let ring_periods_{$tag} = ring_periods
  print ring_periods_{$tag}
  print ring_f_{$tag}_mhz
  foreach tone 10 30 70
    let phase = 2*pi*$tone*1e6*(time - 10n)
    let i_cos = i_ring*cos(phase)
    let i_sin = i_ring*sin(phase)
    let v_cos = v_supply*cos(phase)
    let v_sin = v_supply*sin(phase)
    meas tran icos_sum integ i_cos from=10n to=110n
    meas tran isin_sum integ i_sin from=10n to=110n
    meas tran vcos_sum integ v_cos from=10n to=110n
    meas tran vsin_sum integ v_sin from=10n to=110n
    let norm = vcos_sum^2 + vsin_sum^2
    let g = (icos_sum*vcos_sum + isin_sum*vsin_sum)/norm
    let c = (icos_sum*vsin_sum - isin_sum*vcos_sum)/norm/(2*pi*$tone*1e6)
    let ring_g_{$tag}_{$tone}m_ms = g*1e3
    let ring_c_{$tag}_{$tone}m_pf = c*1e12
    print ring_g_{$tag}_{$tone}m_ms ring_c_{$tag}_{$tone}m_pf
    if $tone = 10
      set fit_g = ( $fit_g $&g )
      set fit_c = ( $fit_c $&c )
    end
  end
  let ring_i_{$tag}_ma = i_mean*1e3
  print ring_i_{$tag}_ma
  set fit_i = ( $fit_i $&i_mean )

  * compare the fit with the ring at 30 and 70 MHz
  * The fitted branch holds its conductance at every frequency, so the larger gap of the two checks is
  * the fit's error.
  let g_gap = max(abs(ring_g_{$tag}_30m_ms/ring_g_{$tag}_10m_ms - 1), abs(ring_g_{$tag}_70m_ms/ring_g_{$tag}_10m_ms - 1))
  let fit_g_gap_{$tag}_pct = 100*g_gap
  let fit_g_{$tag}_ms = ring_g_{$tag}_10m_ms
  let fit_c_{$tag}_pf = ring_c_{$tag}_10m_pf
  let fit_over_mean_{$tag} = ring_g_{$tag}_10m_ms*1e-3*vc/i_mean
  print fit_g_{$tag}_ms fit_c_{$tag}_pf fit_g_gap_{$tag}_pct fit_over_mean_{$tag}
end

* stop the ring copy for the regulator runs
alterparam ring_on = 0

* Sweep the control window with the fitted ring load.
* The pair's sense input is inside the cell, so the loop cannot be broken
* here. Loop gain is read as T = H/(1 - H) from the closed-loop response H,
* which holds while both inputs of the pair see the same gain. At 1 mA, tt
* and ff, an LC break in a copy of the cell with its own sense input gave a
* unity-gain frequency within 2 % and a phase margin 1.3 degrees lower.
set slot = 0
foreach tag 080 105 130
  let slot = $slot + 1
  set slot = "$&slot"
  let vc = $tag/100
  alterparam vc0 = $&vc
  alterparam v_ring = $&vc
  alterparam g_load = $fit_g[$slot]
  alterparam c_load = $fit_c[$slot]
  alterparam i_load = $fit_i[$slot]
  reset
  echo "regulator: vctrl $&vc V, fitted ring load"

  * tracking and amplifier current
  op
  let track = (v(vreg) - v(vctrl))*1e3
  let amp = (-i(vsup) - i(vfit))*1e6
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
  alter vin ac = 0
end

* Read supply rejection mid-window and at the top of the window.
set slot = 1
foreach tag 105 130
  let slot = $slot + 1
  set slot = "$&slot"
  let vc = $tag/100
  alterparam vc0 = $&vc
  alterparam v_ring = $&vc
  alterparam g_load = $fit_g[$slot]
  alterparam c_load = $fit_c[$slot]
  alterparam i_load = $fit_i[$slot]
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
alterparam v_ring = 1.05
alterparam g_load = $fit_g[2]
alterparam c_load = $fit_c[2]
alterparam i_load = $fit_i[2]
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
echo "regulator: start-up, fitted ring load"
tran 1n 1.5u 0 1n
meas tran t_rise when v(vreg)=0.945 rise=1
meas tran vreg_peak max v(vreg) from=100n to=1.5u
let start = (t_rise - 100e-9)*1e9
let overshoot = (vreg_peak - 1.05)*1e3
echo "start_90pct_ns = $&start"
echo "overshoot_mv = $&overshoot"

* Check the disabled state.
alterparam v_ring = 0
alterparam i_load = 0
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
