* core with some other net at the detector
.subckt pll_core vdd vss ref fb pump_en guard
xpfd ref fb_late pump_en guard vdd vss pfd
.ends
