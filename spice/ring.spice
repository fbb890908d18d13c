* ring
.subckt ring p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 band1 band0 reg_en vreg vdd vss

* Band decode, minimum inverters on vdd.
* A low band bit closes the switch, so 00 keeps both capacitors on.
xmb0_n cap_on0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmb0_p cap_on0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmb1_n cap_on1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmb1_p cap_on1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* Start-up pulse, minimum logic on vdd.
* The long PMOS charges 100 fF, so the kick lasts about 35 ns at typical.
xme_n reg_en_b reg_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xme_p reg_en_b reg_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmt_p start_delay reg_en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmt_n start_delay reg_en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xct start_delay vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xmf_n start_delay_b start_delay vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmf_p start_delay_b start_delay vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* Differential kick on cell 0, minimum devices.
* p0 is pulled down and p8 up, so the symmetric state is left in the sixteen-phase
* direction. The devices that touch p0 and p8 are off in normal running and
* add about 1 fF of junction there.
xmk_n1 p0 start_delay_b kick_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmk_n2 kick_n reg_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmk_p1 kick_p reg_en_b vreg vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmk_p2 p8 start_delay kick_p vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Cells, cell i takes cell i-1 and precharge from cell i-2.
* The wrap is crossed, so cell 0 takes p15/p7 and cells 0 and 1 take
* their precharge from the complement side of cells 6 and 7.
xcell0 p15 p7 p14 p6 p0 p8 cap_on0 cap_on1 vreg vdd vss ring_cell
xcell1 p0 p8 p15 p7 p1 p9 cap_on0 cap_on1 vreg vdd vss ring_cell
xcell2 p1 p9 p0 p8 p2 p10 cap_on0 cap_on1 vreg vdd vss ring_cell
xcell3 p2 p10 p1 p9 p3 p11 cap_on0 cap_on1 vreg vdd vss ring_cell
xcell4 p3 p11 p2 p10 p4 p12 cap_on0 cap_on1 vreg vdd vss ring_cell
xcell5 p4 p12 p3 p11 p5 p13 cap_on0 cap_on1 vreg vdd vss ring_cell
xcell6 p5 p13 p4 p12 p6 p14 cap_on0 cap_on1 vreg vdd vss ring_cell
xcell7 p6 p14 p5 p13 p7 p15 cap_on0 cap_on1 vreg vdd vss ring_cell
.ends
