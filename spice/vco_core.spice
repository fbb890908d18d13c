* vco_core
.subckt vco_core vctrl band1 band0 reg_en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15
+ tap vdd vss

* regulator and ring
xregulator vctrl vreg reg_en vdd vss regulator
xring ring0 ring1 ring2 ring3 ring4 ring5 ring6 ring7 ring8 ring9 ring10 ring11 ring12 ring13 ring14 ring15
+ band1 band0 reg_en vreg vdd vss ring

* phase buffers, ring node k and k+8 each
xbuffer0 ring0 ring8 ph0 vdd vss phase_buffer
xbuffer1 ring1 ring9 ph1 vdd vss phase_buffer
xbuffer2 ring2 ring10 ph2 vdd vss phase_buffer
xbuffer3 ring3 ring11 ph3 vdd vss phase_buffer
xbuffer4 ring4 ring12 ph4 vdd vss phase_buffer
xbuffer5 ring5 ring13 ph5 vdd vss phase_buffer
xbuffer6 ring6 ring14 ph6 vdd vss phase_buffer
xbuffer7 ring7 ring15 ph7 vdd vss phase_buffer
xbuffer8 ring8 ring0 ph8 vdd vss phase_buffer
xbuffer9 ring9 ring1 ph9 vdd vss phase_buffer
xbuffer10 ring10 ring2 ph10 vdd vss phase_buffer
xbuffer11 ring11 ring3 ph11 vdd vss phase_buffer
xbuffer12 ring12 ring4 ph12 vdd vss phase_buffer
xbuffer13 ring13 ring5 ph13 vdd vss phase_buffer
xbuffer14 ring14 ring6 ph14 vdd vss phase_buffer
xbuffer15 ring15 ring7 ph15 vdd vss phase_buffer

* tap buffer on ph0, dummies on the other phases
xtap ph0 vss vss vdd vdd tap sky130_fd_sc_hd__clkbuf_2
xdummy1 ph1 vss vss vdd vdd dummy1 sky130_fd_sc_hd__clkbuf_2
xdummy2 ph2 vss vss vdd vdd dummy2 sky130_fd_sc_hd__clkbuf_2
xdummy3 ph3 vss vss vdd vdd dummy3 sky130_fd_sc_hd__clkbuf_2
xdummy4 ph4 vss vss vdd vdd dummy4 sky130_fd_sc_hd__clkbuf_2
xdummy5 ph5 vss vss vdd vdd dummy5 sky130_fd_sc_hd__clkbuf_2
xdummy6 ph6 vss vss vdd vdd dummy6 sky130_fd_sc_hd__clkbuf_2
xdummy7 ph7 vss vss vdd vdd dummy7 sky130_fd_sc_hd__clkbuf_2
xdummy8 ph8 vss vss vdd vdd dummy8 sky130_fd_sc_hd__clkbuf_2
xdummy9 ph9 vss vss vdd vdd dummy9 sky130_fd_sc_hd__clkbuf_2
xdummy10 ph10 vss vss vdd vdd dummy10 sky130_fd_sc_hd__clkbuf_2
xdummy11 ph11 vss vss vdd vdd dummy11 sky130_fd_sc_hd__clkbuf_2
xdummy12 ph12 vss vss vdd vdd dummy12 sky130_fd_sc_hd__clkbuf_2
xdummy13 ph13 vss vss vdd vdd dummy13 sky130_fd_sc_hd__clkbuf_2
xdummy14 ph14 vss vss vdd vdd dummy14 sky130_fd_sc_hd__clkbuf_2
xdummy15 ph15 vss vss vdd vdd dummy15 sky130_fd_sc_hd__clkbuf_2

* estimated wire loads, until the blocks are drawn
cwire_vreg vreg vss 60f
cwire_tap tap vss 8f
.ends vco_core
