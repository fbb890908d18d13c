.subckt pfd ref fb pump_en
+ guard vdd vss
xref_flop ref tie_high ref_clear_n vss vss vdd vdd ref_retimed sky130_fd_sc_hd__dfrtp_1
.ends
