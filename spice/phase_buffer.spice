* phase_buffer
.subckt phase_buffer a ab y vdd vss

* Input pair, lvt at minimum length.
* It sets the rising edge of y at 0.22 ps per mV of its threshold, because it trips where the ring node
* slows near the top of its swing. 12 um brings the threshold sigma to 4.1 mV (0.9 ps). 16 um gave
* 0.8 ps but loaded the ring so that band 11 reached only 474 MHz at ss. A longer or standard-Vt
* device trips later and loses more in slope than it gains in area.
xmi_a xb a vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmi_b x ab vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* Cross-coupled loads, about a ninth of the input width so the pair still wins.
* Their pull-up makes the falling edge of y, so they are kept short for the duty cycle.
xml_a xb x vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.41 as=0.41 pd=3.38 ps=3.38
xml_b x xb vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.41 as=0.41 pd=3.38 ps=3.38

* Output inverter for 20 fF and a tap buffer input.
* The PMOS threshold moves the rising edge by 0.08 ps/mV, so 4 um (7.6 mV). The NMOS is
* 1.5 times wider to put the threshold low, where y falls early on the slow rise of xb.
xmo_n y xb vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmo_p y xb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Matching inverter on x, so both sides of the latch see the same load
xmd_n yd x vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmd_p yd x vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Load on yd as y sees it, 20 fF and a buffer input, so the Miller charge on x matches xb's.
* Unloaded, yd followed the slow x within femtoseconds and trap needed 4x the Newton iterations at ff, -40 C.
xcyd yd vss sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3 $ about 22 fF
.ends
