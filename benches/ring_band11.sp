ring frequency in band 11 at the top of the window and at the preset
* The phase buffers that load the ring stay schematic, as in the loop. The loop
* filter only sets the preset level, on its own supply.
.include spice/phase_buffer.spice
.include spice/loop_filter.spice

* Supplies, ring fed through 1 Ohm from vreg_src, first at 1.30 V, the top of the
* vctrl window
.param vr=1.30
vdd vdd 0 {vdd}
vbuf vdd_buf 0 {vdd}
vtap vdd_tap 0 {vdd}
vreg vreg_src 0 {vr}
rreg vreg_src vreg 1

* Band 11, both capacitors off
vband1 band1 0 {vdd}
vband0 band0 0 {vdd}
ven reg_en 0 {vdd}

xring p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 band1 band0 reg_en vreg vdd 0 ring

* Phase buffers, each with 20 fF and a tap buffer input
xbuf0 p0 p8 y0 vdd_buf 0 phase_buffer
xbuf1 p1 p9 y1 vdd_buf 0 phase_buffer
xbuf2 p2 p10 y2 vdd_buf 0 phase_buffer
xbuf3 p3 p11 y3 vdd_buf 0 phase_buffer
xbuf4 p4 p12 y4 vdd_buf 0 phase_buffer
xbuf5 p5 p13 y5 vdd_buf 0 phase_buffer
xbuf6 p6 p14 y6 vdd_buf 0 phase_buffer
xbuf7 p7 p15 y7 vdd_buf 0 phase_buffer
xbuf8 p8 p0 y8 vdd_buf 0 phase_buffer
xbuf9 p9 p1 y9 vdd_buf 0 phase_buffer
xbuf10 p10 p2 y10 vdd_buf 0 phase_buffer
xbuf11 p11 p3 y11 vdd_buf 0 phase_buffer
xbuf12 p12 p4 y12 vdd_buf 0 phase_buffer
xbuf13 p13 p5 y13 vdd_buf 0 phase_buffer
xbuf14 p14 p6 y14 vdd_buf 0 phase_buffer
xbuf15 p15 p7 y15 vdd_buf 0 phase_buffer
cload0 y0 0 20f
cload1 y1 0 20f
cload2 y2 0 20f
cload3 y3 0 20f
cload4 y4 0 20f
cload5 y5 0 20f
cload6 y6 0 20f
cload7 y7 0 20f
cload8 y8 0 20f
cload9 y9 0 20f
cload10 y10 0 20f
cload11 y11 0 20f
cload12 y12 0 20f
cload13 y13 0 20f
cload14 y14 0 20f
cload15 y15 0 20f
xtap0 y0 0 0 vdd_tap vdd_tap tap0 sky130_fd_sc_hd__clkbuf_2
xtap1 y1 0 0 vdd_tap vdd_tap tap1 sky130_fd_sc_hd__clkbuf_2
xtap2 y2 0 0 vdd_tap vdd_tap tap2 sky130_fd_sc_hd__clkbuf_2
xtap3 y3 0 0 vdd_tap vdd_tap tap3 sky130_fd_sc_hd__clkbuf_2
xtap4 y4 0 0 vdd_tap vdd_tap tap4 sky130_fd_sc_hd__clkbuf_2
xtap5 y5 0 0 vdd_tap vdd_tap tap5 sky130_fd_sc_hd__clkbuf_2
xtap6 y6 0 0 vdd_tap vdd_tap tap6 sky130_fd_sc_hd__clkbuf_2
xtap7 y7 0 0 vdd_tap vdd_tap tap7 sky130_fd_sc_hd__clkbuf_2
xtap8 y8 0 0 vdd_tap vdd_tap tap8 sky130_fd_sc_hd__clkbuf_2
xtap9 y9 0 0 vdd_tap vdd_tap tap9 sky130_fd_sc_hd__clkbuf_2
xtap10 y10 0 0 vdd_tap vdd_tap tap10 sky130_fd_sc_hd__clkbuf_2
xtap11 y11 0 0 vdd_tap vdd_tap tap11 sky130_fd_sc_hd__clkbuf_2
xtap12 y12 0 0 vdd_tap vdd_tap tap12 sky130_fd_sc_hd__clkbuf_2
xtap13 y13 0 0 vdd_tap vdd_tap tap13 sky130_fd_sc_hd__clkbuf_2
xtap14 y14 0 0 vdd_tap vdd_tap tap14 sky130_fd_sc_hd__clkbuf_2
xtap15 y15 0 0 vdd_tap vdd_tap tap15 sky130_fd_sc_hd__clkbuf_2

* Preset level of the loop filter, preset held high
vfilter vdd_filter 0 {vdd}
xfilter vpreset vdd_filter vdd_filter 0 loop_filter

* Start from a snapshot of the running ring
.ic v(p0)=1 v(p1)=1 v(p2)=1 v(p3)=1 v(p13)=1 v(p14)=1 v(p15)=1
+ v(p5)=0 v(p6)=0 v(p7)=0 v(p8)=0 v(p9)=0 v(p10)=0 v(p11)=0

.control
set num_threads=1
option method=trap

* The first window is sized for a period of 2.5 ns, that of 400 MHz, which is
* 20 % below range_high, so a ring well short of the row still shows its four
* periods. Four periods are averaged after the ring has settled.
set period = 2.5e-9

* Run at 1.30 V, then at the preset level read in the first run, with the
* window sized for twice the first run's period.
* The second run stands for the band search, which counts clk_div2 (half the
* ring frequency) over 16 reference periods of 20 ns at the preset. vreg is set
* to the filter's preset level itself, because the regulator follows vctrl
* within a few mV (its fitted offset is -2.6 mV at tt).
foreach run 1 2
  if $run = 2
    alterparam vr = $preset_level
    reset
  end
  let t_expect = $period
  let settle = 3 * t_expect
  let stop = 8 * t_expect
  let max_step = t_expect / 100
  tran 10p $&stop 0 $&max_step
  let vd = v(p0) - v(p8)
  meas tran r1 when vd=0 rise=1 td=$&settle
  meas tran r5 when vd=0 rise=5 td=$&settle
  meas tran iring avg i(vreg) from=r1 to=r5
  if $run = 1
    meas tran v_preset avg v(vpreset) from=0 to=r1
    set preset_level = "$&v_preset"
    let next_period = (r5 - r1) / 2
    set period = "$&next_period"
    let f_mhz = 4e-6 / (r5 - r1)
    let i_ma = -1e3 * iring
    print f_mhz i_ma
  else
    let f_preset_mhz = 4e-6 / (r5 - r1)
    let count_band11 = floor(16 * 20e-9 / 2 * f_preset_mhz * 1e6)
    print f_preset_mhz count_band11
  end
end
.endc

.end
