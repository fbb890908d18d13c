* ring_cell
.subckt ring_cell in_p in_n pre_p pre_n out_p out_n cap_on0 cap_on1 vreg vdd vss

* Main inverters from cell i-1, lvt for headroom at vreg 0.8 V.
* The drawn ring carries about 58 fF of wiring on each node, so the NMOS is
* 0.2 um long to keep 480 MHz in band 11 at the slow corner. At 0.15 um it
* draws enough current at 1.30 V that the regulator loses its rejection there,
* and at 0.18 um one mismatch sample of the phases bench read 7.6 ps.
* The kit allows no shorter lvt PMOS than 0.35 um.
xmn_p out_p in_n vss vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.2 ad=5.22 as=5.22 pd=36.58 ps=36.58
xmp_p out_p in_n vreg vreg sky130_fd_pr__pfet_01v8_lvt w=28.5 l=0.35 ad=8.26 as=8.26 pd=57.58 ps=57.58
xmn_n out_n in_p vss vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.2 ad=5.22 as=5.22 pd=36.58 ps=36.58
xmp_n out_n in_p vreg vreg sky130_fd_pr__pfet_01v8_lvt w=28.5 l=0.35 ad=8.26 as=8.26 pd=57.58 ps=57.58

* Precharge from cell i-2, about 0.6 of the main PMOS because it only starts
* the edge. 18 um buys band 11 at the slow corner about 5 % over 14 um.
xmq_p out_p pre_n vreg vreg sky130_fd_pr__pfet_01v8_lvt w=18 l=0.35 ad=5.22 as=5.22 pd=36.58 ps=36.58
xmq_n out_n pre_p vreg vreg sky130_fd_pr__pfet_01v8_lvt w=18 l=0.35 ad=5.22 as=5.22 pd=36.58 ps=36.58

* Cross-coupled pair, about 0.13 of the main inverter.
* It only holds ph k against ph k+8 and fights every edge, so it is kept small.
* Halved again, with the NMOS at 0.18 um, the even and odd phases drifted
* apart to 1.56 ps of nominal spacing at ss.
xmx_np out_p out_n vss vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.3 ad=0.7 as=0.7 pd=5.38 ps=5.38
xmx_pp out_p out_n vreg vreg sky130_fd_pr__pfet_01v8_lvt w=3.7 l=0.35 ad=1.07 as=1.07 pd=7.98 ps=7.98
xmx_nn out_n out_p vss vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.3 ad=0.7 as=0.7 pd=5.38 ps=5.38
xmx_pn out_n out_p vreg vreg sky130_fd_pr__pfet_01v8_lvt w=3.7 l=0.35 ad=1.07 as=1.07 pd=7.98 ps=7.98

* Band capacitors, 46 fF and 40 fF for two steps of about 15 %
xc0_p out_p bot0_p sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
xc1_p out_p bot1_p sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc0_n out_n bot0_n sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
xc1_n out_n bot1_n sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3

* Bottom-plate switches, about 70 Ohm against 46 fF
xms0_p bot0_p cap_on0 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xms1_p bot1_p cap_on1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xms0_n bot0_n cap_on0 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xms1_n bot1_n cap_on1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Open-plate hold to vreg, minimum width and long so it only sets the DC level.
* The well stays on vdd because the plate swings above vreg.
xmh0_p bot0_p cap_on0 vreg vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmh1_p bot1_p cap_on1 vreg vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmh0_n bot0_n cap_on0 vreg vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmh1_n bot1_n cap_on1 vreg vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends
