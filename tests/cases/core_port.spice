* core with the port fb at the detector
.subckt pll_core vdd vss ref fb pump_en guard
xpfd ref fb pump_en guard vdd vss pfd
.ends
