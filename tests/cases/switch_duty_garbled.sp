* duty run whose ph0 duty cycle is printed as a word
v1 a 0 1.8
r1 a 0 1k
.control
op
echo "ph0_duty_pct = fifty"
let tap_duty_pct = 48.5
let duty_mhz = 400
let duty_vctrl = 1.05
print tap_duty_pct duty_mhz duty_vctrl
quit 0
.endc
.end
