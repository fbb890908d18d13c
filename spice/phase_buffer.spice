* phase_buffer
.subckt phase_buffer a ab y vdd vss

* Input pair, lvt and 3 um to overpower the cross pair from a 0.75 V swing
xmi_a xb a vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmi_b x ab vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Cross-coupled loads, narrow so the input pair wins
xml_a xb x vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78
xml_b x xb vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78

* Output inverter for 20 fF and a tap buffer input.
* Equal widths put its threshold low, so it trips early on the slow rise of xb
* and the duty cycle stays near 50 %.
xmo_n y xb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo_p y xb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Matching inverter on x, so both sides of the latch see the same load
xmd_n yd x vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd_p yd x vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Load on yd as y sees it, 20 fF and a buffer input, so the Miller charge on x matches xb's.
* Unloaded, yd followed the slow x within femtoseconds and trap needed 4x the Newton iterations at ff, -40 C.
xcyd yd vss sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3 $ about 22 fF
.ends
