* clock_switch
.subckt clock_switch pll ref select ref_lost rst_n clk_out vdd vss

* form the side requests
* ref_lost overrides select, so the pll side takes over from a stopped ref without a new select.
xselect ref_lost select vss vss vdd vdd select_ref sky130_fd_sc_hd__and2b_1  ; static control, minimum drive
xpllwant select_ref ref_on vss vss vdd vdd pll_request sky130_fd_sc_hd__nor2_1
xrefwant pll_on select_ref vss vss vdd vdd ref_request sky130_fd_sc_hd__and2b_1

* synchronise and gate pll
xpllsync1 pll pll_request rst_n vss vss vdd vdd pll_meta sky130_fd_sc_hd__dfrtn_1  ; one local load each
xpllsync2 pll pll_meta rst_n vss vss vdd vdd pll_on sky130_fd_sc_hd__dfrtn_1
xpllgate pll pll_on vss vss vdd vdd pll_gated_b sky130_fd_sc_hd__nand2_1  ; drives one merge input

* delay ref for the output gate
* The gate and the ref synchroniser run on ref_late, while the enable latch closes on ref itself. An
* enable that is still settling when ref rises is then held before ref_late reaches the gate.
xrefdelay ref vss vss vdd vdd ref_late sky130_fd_sc_hd__clkdlybuf4s50_1  ; outlasts latch closing and D to Q

* synchronise ref
xrefreset ref_lost rst_n vss vss vdd vdd ref_reset_b sky130_fd_sc_hd__and2b_1
xrefsync1 ref_late ref_request ref_reset_b vss vss vdd vdd ref_meta sky130_fd_sc_hd__dfrtn_1
xrefsync2 ref_late ref_meta ref_reset_b vss vss vdd vdd ref_sync sky130_fd_sc_hd__dfrtn_1

* hold the ref enable while ref is high
* ref_lost clears ref_sync at once, but the latch passes the clear only while ref is low, so it never cuts
* a ref high pulse short. A ref stopped high keeps the latch closed, and lost_on clears it instead on the
* second pll falling edge after ref_lost, so any pulse it ends lasts about one pll period or more. A clear
* that lands just after ref falls can trim the tail of a ref pulse by up to the ref_late delay, which still
* leaves more than 9 ns.
xrefhold ref_sync ref hold_reset_b vss vss vdd vdd ref_on sky130_fd_sc_hd__dlrtn_1  ; two gate loads
xrefgate ref_late ref_on vss vss vdd vdd ref_gated_b sky130_fd_sc_hd__nand2_1  ; drives one merge input

* clear the ref enable from pll
xlostsync1 pll ref_lost rst_n vss vss vdd vdd lost_meta sky130_fd_sc_hd__dfrtn_1
xlostsync2 pll lost_meta rst_n vss vss vdd vdd lost_on sky130_fd_sc_hd__dfrtn_1
xholdreset lost_on rst_n vss vss vdd vdd hold_reset_b sky130_fd_sc_hd__and2b_1

* merge and drive
* clk_out is held low while rst_n is low, because both enables are cleared. After reset the side that
* select names takes over on its own second falling edge.
xmerge ref_gated_b pll_gated_b vss vss vdd vdd merged sky130_fd_sc_hd__nand2_1  ; drives one buffer
xdrive merged vss vss vdd vdd clk_out sky130_fd_sc_hd__clkbuf_4  ; serializer clock tree input, some 20 fF
.ends
