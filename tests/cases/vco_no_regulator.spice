* vco_core
.subckt vco_core vctrl band1 band0 reg_en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15
+ tap vdd vss

* ring alone
xring ring0 ring1 ring2 ring3 ring4 ring5 ring6 ring7 ring8 ring9 ring10 ring11 ring12 ring13 ring14 ring15
+ band1 band0 reg_en vreg vdd vss ring

* phase buffers, ring node k and k+8 each
xbuffer0 ring0 ring8 ph0 vdd vss phase_buffer
xbuffer1 ring1 ring9 ph1 vdd vss phase_buffer
.ends vco_core
