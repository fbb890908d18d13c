* duty run that prints no tap duty cycle
v1 a 0 1.8
r1 a 0 1k
.control
op
let ph0_duty_pct = 50
let duty_mhz = 400
let duty_vctrl = 1.05
print ph0_duty_pct duty_mhz duty_vctrl
quit 0
.endc
.end
