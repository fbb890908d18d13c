divider testbench

.param tclk=2.5n

* feed the supplies
vsupply vdd 0 {vdd}
vground vss 0 0

* drive clk through the tap buffer
vclock clock_source 0 pulse(0 {vdd} 1n 60p 60p {tclk/2-60p} {tclk})
rclock clock_source clock_in 200
xtap clock_in vss vss vdd vdd clk sky130_fd_sc_hd__clkbuf_2

* release reset
vreset reset_source 0 pwl(0 0 3n 0 3.1n {vdd})
rreset reset_source rst_n 1k

* drive ref through the same buffer as the tap
* ref starts high and falls at 2 ns, so the detector's ref flop is cleared before its first rising edge.
* The route load brings ref to the tap clock's total load, so both retiming flops see the same clock edge.
vref ref_source 0 pulse({vdd} 0 2n 60p 60p 9.94n 20n)
rref ref_source ref_in 200
xrefbuf ref_in vss vss vdd vdd ref sky130_fd_sc_hd__clkbuf_2
cwire_ref ref vss 15f  ; est. route, brings ref to the 22 fF on the tap clock

* hold the detector idle
* pump_en low keeps the latches in reset, which leaves the retimed nets' loads unchanged.
vpump pump_en 0 0
vlong pfd_long 0 0
vguard guard_en 0 0
vclear guard_clr 0 {vdd}

* load the divider as pll_core does
xdut clk rst_n fb_retimed fb clk_div2 vdd vss divider
xpfd ref fb_retimed pump_en pfd_long guard_en guard_clr up upb dn dnb guard vdd vss pfd
cwire_fb_retimed fb_retimed vss 6f  ; est. wire, divider to detector

* load clk with the switch and the buffered outputs with the controller
* The clock_switch pll input stands as a capacitor from its Liberty pin capacitances (four flop clocks and
* a nand2) to keep CPU low.
cswitch clk vss 9.5f
cwire clk vss 5f  ; est. wire
xfbload fb vss vss vdd vdd fb_ctrl sky130_fd_sc_hd__buf_1
xdiv2load clk_div2 vss vss vdd vdd div2_ctrl sky130_fd_sc_hd__buf_1
cwire_fb fb vss 20f  ; est. controller route
cwire_div2 clk_div2 vss 20f  ; est. controller route

.option method=trap

.control
set num_threads=1
let vnominal = @vsupply[dc]
set vnominal = $&vnominal
let level = vnominal/2
set mid = $&level

* run at 400 MHz
echo "divider: 400 MHz at nominal supply"
tran 10p 80n 0 50p
meas tran clk_span trig v(clk) val=$mid rise=5 targ v(clk) val=$mid rise=29 > /dev/null
meas tran div2_span trig v(clk_div2) val=$mid rise=3 targ v(clk_div2) val=$mid rise=15 > /dev/null
meas tran fb_rise1 when v(fb_retimed)=$mid rise=1 > /dev/null
meas tran fb_rise2 when v(fb_retimed)=$mid rise=2 > /dev/null
meas tran fb_rise3 when v(fb_retimed)=$mid rise=3 > /dev/null
meas tran fb_rise4 when v(fb_retimed)=$mid rise=4 > /dev/null
meas tran fb_high trig v(fb_retimed) val=$mid rise=2 targ v(fb_retimed) val=$mid fall=2 > /dev/null
let clk_period = clk_span/24
let cycle_min = min(fb_rise2 - fb_rise1, min(fb_rise3 - fb_rise2, fb_rise4 - fb_rise3))
let cycle_max = max(fb_rise2 - fb_rise1, max(fb_rise3 - fb_rise2, fb_rise4 - fb_rise3))
let fb_period_ns = (fb_rise4 - fb_rise1)/3*1e9
let div_ratio = (fb_rise4 - fb_rise1)/3/clk_period
let div2_ratio = div2_span/12/clk_period
let fb_duty_pct = 100*fb_high/((fb_rise4 - fb_rise1)/3)
let start = fb_rise2 - 0.9*clk_period
meas tran clk_launch when v(clk)=$mid rise=1 td=$&start > /dev/null
meas tran fb_out_rise when v(fb)=$mid rise=1 td=$&start > /dev/null
meas tran ref_delay trig v(ref) val=$mid rise=2 targ v(xpfd.ref_retimed) val=$mid rise=2 > /dev/null
let fb_delay_ps = (fb_rise2 - clk_launch)*1e12
let fb_buffer_ps = (fb_out_rise - fb_rise2)*1e12
let ref_delay_ps = ref_delay*1e12
let div_ok_400 = abs(cycle_min/clk_period - 8) lt 0.05 & abs(cycle_max/clk_period - 8) lt 0.05 & abs(div2_ratio - 2) lt 0.05
print fb_period_ns div_ratio div2_ratio fb_duty_pct fb_delay_ps fb_buffer_ps ref_delay_ps div_ok_400

* measure both retimed paths against supply
* Thresholds follow each supply. Each path runs from its flop's clock pin to the detector input, and
* ps_per_mv is its delay growth for every mV the supply drops.
foreach shift 0.05 -0.05
  let supply = $vnominal + $shift
  let level = supply/2
  set mid = $&level
  echo "divider: supply shifted by $shift V"
  alter vsupply dc = $&supply
  tran 10p 36n 0 50p
  meas tran fb_rise when v(fb_retimed)=$mid rise=2 > /dev/null
  let start = fb_rise - 2.25e-9
  meas tran clk_launch when v(clk)=$mid rise=1 td=$&start > /dev/null
  meas tran ref_delay trig v(ref) val=$mid rise=2 targ v(xpfd.ref_retimed) val=$mid rise=2 > /dev/null
  let delay_ps = (fb_rise - clk_launch)*1e12
  let ref_ps = ref_delay*1e12
  echo "divider: clock to fb_retimed $&delay_ps ps, ref to ref_retimed $&ref_ps ps"
  if $shift > 0
    set delay_high = $&delay_ps
    set ref_high = $&ref_ps
  else
    set delay_low = $&delay_ps
    set ref_low = $&ref_ps
  end
end
let fb_delay_plus_ps = $delay_high
let fb_delay_minus_ps = $delay_low
let ref_delay_plus_ps = $ref_high
let ref_delay_minus_ps = $ref_low
let fb_ps_per_mv = (fb_delay_minus_ps - fb_delay_plus_ps)/100
let ref_ps_per_mv = (ref_delay_minus_ps - ref_delay_plus_ps)/100
let path_ps_per_mv = fb_ps_per_mv - ref_ps_per_mv
print fb_delay_plus_ps fb_delay_minus_ps ref_delay_plus_ps ref_delay_minus_ps
print fb_ps_per_mv ref_ps_per_mv path_ps_per_mv

* run at 600 MHz
echo "divider: 600 MHz at nominal supply"
alter vsupply dc = $vnominal
let level = $vnominal/2
set mid = $&level
let period = 1e-9/0.6
let width = period/2 - 60e-12
alter @vclock[pulse] = [ 0 $vnominal 1n 60p 60p $&width $&period ]
tran 10p 62n 0 33p
meas tran clk_span trig v(clk) val=$mid rise=5 targ v(clk) val=$mid rise=29 > /dev/null
meas tran fb_rise1 when v(fb_retimed)=$mid rise=1 > /dev/null
meas tran fb_rise2 when v(fb_retimed)=$mid rise=2 > /dev/null
meas tran fb_rise3 when v(fb_retimed)=$mid rise=3 > /dev/null
meas tran fb_rise4 when v(fb_retimed)=$mid rise=4 > /dev/null
meas tran fb_high trig v(fb_retimed) val=$mid rise=2 targ v(fb_retimed) val=$mid fall=2 > /dev/null
meas tran div2_span trig v(clk_div2) val=$mid rise=3 targ v(clk_div2) val=$mid rise=15 > /dev/null
let clk_period = clk_span/24
let cycle_min = min(fb_rise2 - fb_rise1, min(fb_rise3 - fb_rise2, fb_rise4 - fb_rise3))
let cycle_max = max(fb_rise2 - fb_rise1, max(fb_rise3 - fb_rise2, fb_rise4 - fb_rise3))
let div_ratio_600 = (fb_rise4 - fb_rise1)/3/clk_period
let fb_duty_600_pct = 100*fb_high/((fb_rise4 - fb_rise1)/3)
let div2_ok = abs(div2_span/12/clk_period - 2) lt 0.05
let div_ok_600 = abs(cycle_min/clk_period - 8) lt 0.05 & abs(cycle_max/clk_period - 8) lt 0.05 & div2_ok
print div_ratio_600 fb_duty_600_pct div_ok_600
.endc

.end
