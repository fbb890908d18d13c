* divider
.subckt divider clk rst_n fb_retimed fb clk_div2 vdd vss

* divide by two
xlsb clk lsb_b rst_n vss vss vdd vdd lsb lsb_b sky130_fd_sc_hd__dfrbp_1  ; Q_N saves the toggle inverter

* step the two-bit Johnson stage on lsb high
* The muxes are the only logic between flops, so the 600 MHz slow-corner path is one clock-to-Q, one mux
* and one setup.
xnext1 mid msb_b lsb vss vss vdd vdd mid_d sky130_fd_sc_hd__mux2_1  ; one flop D each
xmid clk mid_d rst_n vss vss vdd vdd mid sky130_fd_sc_hd__dfrtp_1  ; two local loads
xnext2 msb mid lsb vss vss vdd vdd msb_d sky130_fd_sc_hd__mux2_1
xmsb clk msb_d rst_n vss vss vdd vdd msb msb_b sky130_fd_sc_hd__dfrbp_1  ; Q_N feeds the Johnson twist

* retime fb on clk
* This is the same cell as the reference flop in the pfd, so both clock-to-Q delays move together with
* the supply. Its Q carries exactly one detector input, the fb buffer and the route to the detector. The
* pfd gives ref_retimed the same three loads, so never add a load here without adding it there.
xretime clk msb rst_n vss vss vdd vdd fb_retimed sky130_fd_sc_hd__dfrtp_1  ; must match the pfd flop

* buffer the controller's clocks
xfb fb_retimed vss vss vdd vdd fb sky130_fd_sc_hd__clkbuf_1  ; keeps the controller route off the retiming flop
xdiv2 lsb vss vss vdd vdd clk_div2 sky130_fd_sc_hd__clkbuf_1  ; one controller input
.ends
