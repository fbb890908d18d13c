* tt_025C_1v80 without its temperature
.param vdd=1.8
