* duty figures with a known answer: ph0 high for 0.6 of a 2.5 ns period
v1 a 0 1.8
r1 a 0 1k
.control
op
let ph0_duty_pct = 100 * 1.5n / 2.5n
let tap_duty_pct = 48.5
let duty_mhz = 1e-6 / 2.5n
let duty_vctrl = v(a) / 2
print ph0_duty_pct tap_duty_pct duty_mhz duty_vctrl
quit 0
.endc
.end
