* loop_filter
.subckt loop_filter vctrl preset vdd vss

* zero resistor
xr1 vctrl vc1 vss sky130_fd_pr__res_high_po w=1 l=9 $ 3.3 kOhm at tt

* integrating capacitor
xc1 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=67 $ 67 units of 1.82 pF, 122 pF

* ripple capacitor
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=2 $ 2 units of 1.27 pF, 2.5 pF

* invert preset
xpinv presetb preset vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the switch gates
xninv presetb preset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the switch gates

* divide vdd for the preset level
* The divider is kept stiff (about 250 Ohm Thevenin) because its output resistance adds
* to the switch in the C1 time constant. It draws about 2 mA, and only while preset is high.
xdtop vdd presetb ntop vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ about 90 Ohm, gates the divider
xrtop ntop vset vss sky130_fd_pr__res_high_po w=1 l=6.4 m=8 $ upper leg, sets 1.05 V at tt
xrbot vset nbot vss sky130_fd_pr__res_high_po w=1 l=11.5 m=8 $ lower leg, sets 1.05 V at tt
xdbot nbot preset vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 40 Ohm, gates the divider

* preset C1
* Both devices are lvt. Regular ones left the switch near 450 Ohm at 1.05 V, and widening
* them helped little.
xsn1 vset preset vc1 vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ lvt, with xsp1 about 230 Ohm at 1.05 V
xsp1 vset presetb vc1 vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ lvt, with xsn1 about 230 Ohm at 1.05 V

* preset vctrl
xsn2 vset preset vctrl vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ same as the C1 switch
xsp2 vset presetb vctrl vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ same as the C1 switch
.ends
