* ring_conventional
.subckt ring_conventional p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 band1 band0 reg_en vreg vdd vss

* Band decode, minimum inverters on vdd.
* A low band bit closes the switch, so 00 keeps both capacitors on.
xmb0_n cap_on0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmb0_p cap_on0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmb1_n cap_on1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmb1_p cap_on1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* Detect vreg, minimum logic on vdd.
* The lvt device trips near its threshold, about 0.5 V at tt, below the 0.80 V
* bottom of the window. The long PMOS draws about 1 uA.
xmd_n vreg_low vreg vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd_p vreg_low vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmo_n vreg_ok vreg_low vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmo_p vreg_ok vreg_low vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xme_n reg_en_b reg_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xme_p reg_en_b reg_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* Hold while enabled and vreg is low, nor2 of vreg_ok and reg_en_b
xmh_n1 kick vreg_ok vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmh_n2 kick reg_en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmh_p1 kick_s vreg_ok vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xmh_p2 kick reg_en_b kick_s vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* Start-up kick, two pull-downs at the front of the wave.
* Pull p0 and p15 low while vreg rises, so the ring powers up in a sixteen-phase
* snapshot (p0 to p7 low, p8 to p14 high) and leaves it in one direction when
* vreg passes the detector. Both are NMOS with a full 1.8 V gate, so they win
* against the cells while vreg is below 0.5 V. They are off in normal running
* and add about 1.5 fF of junction and overlap on p0 and p15.
xmk0 p0 kick vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmk15 p15 kick vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Cells, cell i takes cell i-1 and its precharge from cell i-1 as well.
* The wrap is crossed, so cell 0 takes p15/p7.
xcell0 p15 p7 p15 p7 p0 p8 cap_on0 cap_on1 vreg vdd vss ring_cell
xcell1 p0 p8 p0 p8 p1 p9 cap_on0 cap_on1 vreg vdd vss ring_cell
xcell2 p1 p9 p1 p9 p2 p10 cap_on0 cap_on1 vreg vdd vss ring_cell
xcell3 p2 p10 p2 p10 p3 p11 cap_on0 cap_on1 vreg vdd vss ring_cell
xcell4 p3 p11 p3 p11 p4 p12 cap_on0 cap_on1 vreg vdd vss ring_cell
xcell5 p4 p12 p4 p12 p5 p13 cap_on0 cap_on1 vreg vdd vss ring_cell
xcell6 p5 p13 p5 p13 p6 p14 cap_on0 cap_on1 vreg vdd vss ring_cell
xcell7 p6 p14 p6 p14 p7 p15 cap_on0 cap_on1 vreg vdd vss ring_cell
.ends
