* core with the retimed fb at the detector
.subckt pll_core vdd vss ref fb pump_en
+ guard
xpfd ref fb_retimed pump_en
+ guard vdd vss pfd
xdivider tap fb_retimed fb vdd vss divider
.ends
