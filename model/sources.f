model/fit_file.sv
model/pfd.sv
model/charge_pump.sv
model/loop_filter.sv
model/regulator.sv
model/ring.sv
model/divider.sv
model/clock_switch.sv
model/pll_model.sv
