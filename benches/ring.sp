ring oscillator tuning testbench

* Supplies, ring fed through 1 Ohm
.param vr=1.05 b1=0 b0=1.8
vdd vdd 0 {vdd}
vbuf vdd_buf 0 {vdd}
vtap vdd_tap 0 {vdd}
vreg vreg_src 0 {vr}
rreg vreg_src vreg 1

* Control inputs
vband1 band1 0 {b1}
vband0 band0 0 {b0}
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

* Start from a snapshot of the running ring so each run settles in a few cycles
.ic v(p0)=1 v(p1)=1 v(p2)=1 v(p3)=1 v(p13)=1 v(p14)=1 v(p15)=1
+ v(p5)=0 v(p6)=0 v(p7)=0 v(p8)=0 v(p9)=0 v(p10)=0 v(p11)=0

.control
set num_threads=1
option method=trap
let vdd_level = @vdd[dc]
set vdd_level = "$&vdd_level"

* Sweep each band upwards from the bottom of the window. The first point's
* period is a guess of 10 ns, and each later one is 1.2 times that of the
* point before, which is slower, so every window holds its periods. Values
* that must outlive a run are kept in variables, since every run makes a new
* plot.
set t_expect = 10e-9
foreach band 00 01 11
  let code = $band
  let bit1 = floor(code / 10)
  let bit0 = code - 10 * bit1
  let b1v = bit1 * $vdd_level
  let b0v = bit0 * $vdd_level
  set b1v = "$&b1v"
  set b0v = "$&b0v"
  set t_band = $t_expect
  foreach tag 080 100 105 110 130
    let vrv = $tag / 100
    let settle = 2.5 * $t_expect
    let stop = 5.5 * $t_expect
    let max_step = $t_expect / 50
    if max_step > 25e-12
      let max_step = 25e-12
    end

    * band 01 alone takes the points either side of 1.05 V
    let wanted = 1
    if $band <> 01
      if $tag = 100
        let wanted = 0
      end
      if $tag = 110
        let wanted = 0
      end
    end

    if wanted = 1
      * run and read one period after the settling time
      echo "run band $band vreg $&vrv"
      alterparam vr = $&vrv
      alterparam b1 = $b1v
      alterparam b0 = $b0v
      reset
      tran 25p $&stop 0 $&max_step
      let vd = v(p0) - v(p8)
      meas tran r1 when vd=0 rise=1 td=$&settle
      meas tran r2 when vd=0 rise=2 td=$&settle
      meas tran iring avg i(vreg) from=r1 to=r2
      let f_mhz = 1e-6 / (r2 - r1)
      let i_ma = -1e3 * iring
      echo "f_b{$band}_v{$tag}_mhz = $&f_mhz"
      echo "i_b{$band}_v{$tag}_ma = $&i_ma"
      set f_b{$band}_v{$tag} = "$&f_mhz"
      let t_next = 1.2 * (r2 - r1)
      set t_expect = "$&t_next"
      if $tag = 080
        set t_band = "$&t_next"
      end

      * buffers and spacing at the middle of band 01
      if $band = 01
        if $tag = 105
          let pbuf = -v(vdd_buf) * i(vbuf)
          meas tran pbufavg avg pbuf from=r1 to=r2
          let p_buf_mw = 1e3 * pbufavg
          let yhigh = v(y0) gt 0.9
          meas tran yduty avg yhigh from=r1 to=r2
          let duty_y0_pct = 100 * yduty
          meas tran tp0 when v(p0)=0.525 rise=1 td=r1
          meas tran ty0 when v(y0)=0.9 rise=1 td=tp0
          let buf_delay_ps = 1e12 * (ty0 - tp0)
          let i_ring_ma = i_ma
          print i_ring_ma p_buf_mw duty_y0_pct buf_delay_ps

          * Pair k crosses rising at k/16 of a period and falling at (k + 8)/16.
          let period = r2 - r1
          let early = r1 - period / 32
          let ring_err = 0
          foreach k 0 1 2 3 4 5 6 7
            let k8 = $k + 8
            meas tran tk when v(p$k)=v(p{$&k8}) rise=1 td=early
            let e = abs(tk - r1 - $k * period / 16)
            if e > ring_err
              let ring_err = e
            end
            meas tran tk when v(p$k)=v(p{$&k8}) fall=1 td=early
            let e = abs(tk - r1 - k8 * period / 16)
            if e > ring_err
              let ring_err = e
            end
          end
          let ring_spacing_err_ps = 1e12 * ring_err

          * buffer outputs, rising edges only
          let buf_err = 0
          foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
            meas tran tk when v(y$k)=0.9 rise=1 td=ty0
            let e = abs(tk - ty0 - $k * period / 16)
            if e > buf_err
              let buf_err = e
            end
          end
          let buf_spacing_err_ps = 1e12 * buf_err
          print ring_spacing_err_ps buf_spacing_err_ps
        end
      end
    end
  end

  * the next band is faster, so its bottom point takes this band's bottom period
  set t_expect = $t_band
end

* Coverage, overlap, band step and gain
let cover_low_mhz = $f_b00_v080
let cover_high_mhz = $f_b11_v130
let overlap_00_01_pct = 100 * ($f_b00_v130 / $f_b01_v080 - 1)
let overlap_01_11_pct = 100 * ($f_b01_v130 / $f_b11_v080 - 1)
let step_00_01_pct = 100 * ($f_b01_v105 / $f_b00_v105 - 1)
let step_01_11_pct = 100 * ($f_b11_v105 / $f_b01_v105 - 1)
let kvco_b01_ghz_per_v = ($f_b01_v110 - $f_b01_v100) / 100
print cover_low_mhz cover_high_mhz overlap_00_01_pct overlap_01_11_pct
print step_00_01_pct step_01_11_pct kvco_b01_ghz_per_v
.endc

.end
