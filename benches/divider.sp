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

* load the divider
xdut clk rst_n fb clk_div2 vdd vss divider

* load the outputs with their next stages
* The clock_switch pll input stands as a capacitor from its Liberty pin capacitances (four flop clocks and
* a nand2) to keep CPU low.
cswitch clk vss 9.5f
cwire clk vss 5f  ; est. wire
xpfdload fb vdd vss vss vdd vdd pfd_input sky130_fd_sc_hd__nand2_1
xfbload fb vss vss vdd vdd fb_ctrl sky130_fd_sc_hd__buf_1
xdiv2load clk_div2 vss vss vdd vdd div2_ctrl sky130_fd_sc_hd__buf_1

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
meas tran fb_rise1 when v(fb)=$mid rise=1 > /dev/null
meas tran fb_rise2 when v(fb)=$mid rise=2 > /dev/null
meas tran fb_rise3 when v(fb)=$mid rise=3 > /dev/null
meas tran fb_rise4 when v(fb)=$mid rise=4 > /dev/null
meas tran fb_high trig v(fb) val=$mid rise=2 targ v(fb) val=$mid fall=2 > /dev/null
let clk_period = clk_span/24
let cycle_min = min(fb_rise2 - fb_rise1, min(fb_rise3 - fb_rise2, fb_rise4 - fb_rise3))
let cycle_max = max(fb_rise2 - fb_rise1, max(fb_rise3 - fb_rise2, fb_rise4 - fb_rise3))
let fb_period_ns = (fb_rise4 - fb_rise1)/3*1e9
let div_ratio = (fb_rise4 - fb_rise1)/3/clk_period
let div2_ratio = div2_span/12/clk_period
let fb_duty_pct = 100*fb_high/((fb_rise4 - fb_rise1)/3)
let start = fb_rise2 - 0.9*clk_period
meas tran clk_launch when v(clk)=$mid rise=1 td=$&start > /dev/null
let fb_delay_ps = (fb_rise2 - clk_launch)*1e12
let div_ok_400 = abs(cycle_min/clk_period - 8) lt 0.05 & abs(cycle_max/clk_period - 8) lt 0.05 & abs(div2_ratio - 2) lt 0.05
print fb_period_ns div_ratio div2_ratio fb_duty_pct fb_delay_ps div_ok_400

* measure delay against supply
* Thresholds follow each supply, and fb_ps_per_mv is the delay growth for every mV the supply drops.
foreach shift 0.05 -0.05
  let supply = $vnominal + $shift
  let level = supply/2
  set mid = $&level
  echo "divider: supply shifted by $shift V"
  alter vsupply dc = $&supply
  tran 10p 36n 0 50p
  meas tran fb_rise when v(fb)=$mid rise=2 > /dev/null
  let start = fb_rise - 2.25e-9
  meas tran clk_launch when v(clk)=$mid rise=1 td=$&start > /dev/null
  let delay_ps = (fb_rise - clk_launch)*1e12
  echo "divider: clock to fb $&delay_ps ps"
  if $shift > 0
    set delay_high = $&delay_ps
  else
    set delay_low = $&delay_ps
  end
end
let fb_delay_plus_ps = $delay_high
let fb_delay_minus_ps = $delay_low
let fb_ps_per_mv = (fb_delay_minus_ps - fb_delay_plus_ps)/100
print fb_delay_plus_ps fb_delay_minus_ps fb_ps_per_mv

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
meas tran fb_rise1 when v(fb)=$mid rise=1 > /dev/null
meas tran fb_rise2 when v(fb)=$mid rise=2 > /dev/null
meas tran fb_rise3 when v(fb)=$mid rise=3 > /dev/null
meas tran fb_rise4 when v(fb)=$mid rise=4 > /dev/null
meas tran fb_high trig v(fb) val=$mid rise=2 targ v(fb) val=$mid fall=2 > /dev/null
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
