* ff_n40C_1v89, temperature line only
.temp -40
.param vdd=1.89
