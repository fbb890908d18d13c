* vco_core whose ring instance lost its supply ports
.subckt vco_core vctrl vdd vss
xregulator vctrl vreg en vdd vss regulator
xring ring0 ring1 ring
.ends vco_core
