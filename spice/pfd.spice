* pfd
.subckt pfd ref fb pump_en pfd_long guard_en guard_clr up upb dn dnb guard vdd vss

* retime ref on the divider's flop cell
* The flop is dfrtp_1, exactly as in the divider's fb retiming, so both clock-to-Q delays move together with vdd.
xtie vss vss vdd vdd tie_high tie_low sky130_fd_sc_hd__conb_1
xref_flop ref tie_high ref_clear_n vss vss vdd vdd ref_retimed sky130_fd_sc_hd__dfrtp_1

* clear the ref flop after each falling edge
* The clear pulse lasts one delay buffer (0.2 to 0.4 ns) and ends more than 9 ns before the next rising edge, so recovery is met.
xref_inv ref vss vss vdd vdd ref_n sky130_fd_sc_hd__inv_1
xref_late ref vss vss vdd vdd ref_late sky130_fd_sc_hd__clkdlybuf4s50_1
xref_clear ref_n ref_late vss vss vdd vdd ref_clear_n sky130_fd_sc_hd__nand2_1

* detector inputs, one inv_1 each for equal load
xin_ref ref_retimed vss vss vdd vdd ref_event_n sky130_fd_sc_hd__inv_1
xin_fb fb vss vss vdd vdd fb_event_n sky130_fd_sc_hd__inv_1

* match the fb_retimed load
* fb_retimed also drives the divider's clkbuf_1 to the controller and the 6 fF route from the divider,
* so ref_retimed carries a dummy of that buffer and the same wire.
xref_dummy ref_retimed vss vss vdd vdd ref_dummy sky130_fd_sc_hd__clkbuf_1
cwire_ref_retimed ref_retimed vss 6f  ; est. wire, equal to the fb_retimed route

* up latch, minimum cells for speed
xup_arm ref_event_n up_n vss vss vdd vdd up_arm sky130_fd_sc_hd__nand2_1
xup_hold up_arm up_lock vss vss vdd vdd up_hold sky130_fd_sc_hd__nand2_1
xup_lock up_hold reset_n vss vss vdd vdd up_lock sky130_fd_sc_hd__nand2_1
xup_set up_arm up_hold reset_n vss vss vdd vdd up_n sky130_fd_sc_hd__nand3_1

* down latch, minimum cells for speed
xdn_arm fb_event_n dn_n vss vss vdd vdd dn_arm sky130_fd_sc_hd__nand2_1
xdn_hold dn_arm dn_lock vss vss vdd vdd dn_hold sky130_fd_sc_hd__nand2_1
xdn_lock dn_hold reset_n vss vss vdd vdd dn_lock sky130_fd_sc_hd__nand2_1
xdn_set dn_arm dn_hold reset_n vss vss vdd vdd dn_n sky130_fd_sc_hd__nand3_1

* reset when both are set
* nand4_1, not nand4_2: with the pump's switch gates as load, the nand4_2 reset left pulses of 132 to 143 ps
* at the outputs, which reached only 86 % of vdd at ss_125C_1v71, so the dn switch there sank almost no charge.
xboth up_arm up_hold dn_arm dn_hold vss vss vdd vdd both_n sky130_fd_sc_hd__nand4_1

* long reset delay for spur runs
* The RC (about 31 kOhm and 60 fF) gives about 1.5 ns of reset delay at the typical corner.
xlong_drive both_n vss vss vdd vdd long_drive sky130_fd_sc_hd__inv_1
xlong_r long_drive long_rc vss sky130_fd_pr__res_high_po w=0.35 l=33
xlong_c vss long_rc vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlong_late long_rc vss vss vdd vdd long_late_n sky130_fd_sc_hd__inv_1
xshort pfd_long vss vss vdd vdd short sky130_fd_sc_hd__inv_1
xshort_reset both_n pfd_long vss vss vdd vdd short_reset sky130_fd_sc_hd__nor2_1
xlong_reset long_late_n short vss vss vdd vdd long_reset sky130_fd_sc_hd__nor2_1

* gate the reset with pump_en and the guard
* Only the short reset takes the fast two-input gate, because it sets tau_PFD.
xpump_off pump_en vss vss vdd vdd pump_off sky130_fd_sc_hd__inv_1
xhold_n long_reset pump_off guard_latch vss vss vdd vdd hold_n sky130_fd_sc_hd__nor3_1
xhold hold_n vss vss vdd vdd hold sky130_fd_sc_hd__inv_1
xreset short_reset hold vss vss vdd vdd reset_n sky130_fd_sc_hd__nor2_1

* up drivers, inv_2 at the pump switch gates (an estimated 30 fF each with the wire)
* The always-on pass gate stands in for one inverter delay, so upb and up switch together.
* Its 0.65 um devices keep the up to upb skew under 20 ps with light loads; with the pump as load it is
* 35 to 60 ps at the corners, since the p devices pull the slower edges (pfd bench). Larger drivers shortened
* the pulse at ss_125C_1v71 by loading the latch node up_n.
xup_a up_n vss vss vdd vdd up_a sky130_fd_sc_hd__inv_1
xup_b up_a vss vss vdd vdd up_b sky130_fd_sc_hd__inv_1
xup_out up_b vss vss vdd vdd up sky130_fd_sc_hd__inv_2
xupb_pn upb_a vdd up_n vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xupb_pp upb_a vss up_n vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xupb_b upb_a vss vss vdd vdd upb_b sky130_fd_sc_hd__inv_1
xupb_out upb_b vss vss vdd vdd upb sky130_fd_sc_hd__inv_2

* down drivers, same as up
xdn_a dn_n vss vss vdd vdd dn_a sky130_fd_sc_hd__inv_1
xdn_b dn_a vss vss vdd vdd dn_b sky130_fd_sc_hd__inv_1
xdn_out dn_b vss vss vdd vdd dn sky130_fd_sc_hd__inv_2
xdnb_pn dnb_a vdd dn_n vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xdnb_pp dnb_a vss dn_n vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xdnb_b dnb_a vss vss vdd vdd dnb_b sky130_fd_sc_hd__inv_1
xdnb_out dnb_b vss vss vdd vdd dnb sky130_fd_sc_hd__inv_2

* pulse width discriminator
* The RC (about 14 kOhm and 60 fF) sets t_guard near 1.24 ns at the typical corner, timed from the up output
* with the pump as load. At l=14.8 it read 1.014 ns at ff_n40C_1v89 and 1.437 ns at ss_125C_1v71, so the length
* is trimmed to split those two ends and must not move without rerunning both. Run at -40 C the slow corner
* reads about 1.66 ns, beyond the window (open row pfd_guard_time_cold).
* Both RC delays use a gate-oxide capacitor rather than MIM, because the kit's slow corner pairs high
* resistance with thicker oxide and the two partly cancel. With MIM, t_guard spread over 0.9 to 1.7 ns.
xactive up_n dn_n vss vss vdd vdd active sky130_fd_sc_hd__nand2_1
xactive_n active vss vss vdd vdd active_n sky130_fd_sc_hd__inv_1
xguard_r active_n active_rc vss sky130_fd_pr__res_high_po w=0.35 l=15
xguard_c vss active_rc vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xactive_late active_rc vss vss vdd vdd active_late sky130_fd_sc_hd__inv_1
xtrip active active_late guard_en vss vss vdd vdd trip_n sky130_fd_sc_hd__nand3_1

* guard latch
* The latch has no reset of its own and can power up tripped, so guard_clr must be pulsed before pump_en is raised.
xclear_n guard_clr vss vss vdd vdd clear_n sky130_fd_sc_hd__inv_1
xguard_set trip_n guard_latch_n vss vss vdd vdd guard_latch sky130_fd_sc_hd__nand2_1
xguard_reset guard_latch clear_n vss vss vdd vdd guard_latch_n sky130_fd_sc_hd__nand2_1
xguard_out guard_latch vss vss vdd vdd guard sky130_fd_sc_hd__buf_2

.ends
