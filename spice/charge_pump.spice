* charge_pump
.subckt charge_pump up upb dn dnb vctrl icp1 icp0 trim2 trim1 trim0 vdd vss

* invert the settings
xicp0p icp0b icp0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum
xicp0n icp0b icp0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xicp1p icp1b icp1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum
xicp1n icp1b icp1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xtrim0p trim0b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum
xtrim0n trim0b trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xtrim1p trim1b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum
xtrim1n trim1b trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xtrim2p trim2b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum
xtrim2n trim2b trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum

* generate the reference current
* A beta multiplier is used because its current and the resistor move in opposite
* directions over the corners. A Vgs-over-R source followed the resistor and spread Icp by 46 %.
xrref nr vss vss sky130_fd_pr__res_high_po w=0.69 l=13.2 $ sets 10 uA at tt
xmr1 ng ng vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ moderate inversion at 10 uA
xmr2 pg ng nr vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4 $ four of xmr1
xsr1 sr1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 $ same switch as a DAC unit
xmp1 ng pg sr1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 $ two DAC units
xsr2 sr2 vss vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 $ same switch as a DAC unit
xmp2 pg pg sr2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 $ two DAC units

* start the reference
xms1 pg nst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ kick only
xms2a nsm vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up
xms2b nst vss nsm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up
xms3 nst ng vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ copy of xmr1, overpowers the pull-up

* scale by icp
* Every DAC unit, the reference diodes included, has its own series switch, so the
* switch drop (about 4 mV) cancels in the ratios.
xsd0 sd0 vss vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 $ always on
xmd0 nbias pg sd0 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 $ 3 units of 5 uA
xsd1 sd1 icp0b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ icp0
xmd1 nbias pg sd1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 unit of 5 uA
xsd2 sd2 icp1b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 $ icp1
xmd2 nbias pg sd2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 $ 2 units of 5 uA

* bias the n cascodes
xsc0 sc0 vss vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same switch as a DAC unit
xmc0 ncas pg sc0 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit, 5 uA whatever icp
xmc1 ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ narrow, leaves about 0.17 V on the n units

* mirror Icp/2 in the n units
xmn0 nb0 nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 $ n unit, Icp/8
xmn0c nbias ncas nb0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 $ n unit cascode

* feed the p units
xmn1 nb1 nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 $ n unit, Icp/8
xmn1c pbias ncas nb1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 $ n unit cascode

* bias the p cascodes
xmn2 nb2 nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ n unit, Icp/8
xmn2c pcas ncas nb2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ n unit cascode
* The diode is switched with icp like the DAC, so its current density and pcas stay put as Icp steps. A
* fixed diode let pcas fall by about 95 mV at icp 11 and pushed the cascodes into triode at vctrl 1.30 V.
xspc0 spc0 vss vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 $ same switch as a DAC unit
xmpc0 pcas pcas spc0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1.2 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=3 $ 3 units, the first cut's diode split in four
xspc1 spc1 icp0b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ icp0
xmpc1 pcas pcas spc1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1.2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1 unit
xspc2 spc2 icp1b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 $ icp1
xmpc2 pcas pcas spc2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1.2 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2 $ 2 units

* mirror Icp/2 in the p units
* The p side uses lvt devices. The regular pfet needs about 1.1 V of Vsg at these
* currents, which leaves no room for the cascode bias at vdd 1.71 V.
xsp0 sp0 vss vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 $ same switch as a trim unit
xmp0 pb0 pbias sp0 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=4 $ p unit, Icp/8, low Vdsat
xmp0c pbias pcas pb0 vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 m=4 $ p unit cascode, high gain

* source UP, 4 units plus trim
xsu0 su0 vss vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 $ always on
xmu0 pu0 pbias su0 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=4 $ p unit, Icp/8, low Vdsat
xmu0c pu pcas pu0 vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 m=4 $ p unit cascode, high gain
xsu1 su1 trim0b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ trim0
xmu1 pu1 pbias su1 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ p unit, Icp/8, low Vdsat
xmu1c pu pcas pu1 vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ p unit cascode, high gain
xsu2 su2 trim1b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 $ trim1
xmu2 pu2 pbias su2 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=2 $ p unit, Icp/8, low Vdsat
xmu2c pu pcas pu2 vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 m=2 $ p unit cascode, high gain
xsu3 su3 trim2b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 $ trim2
xmu3 pu3 pbias su3 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=4 $ p unit, Icp/8, low Vdsat
xmu3c pu pcas pu3 vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 m=4 $ p unit cascode, high gain

* sink DN, 8 units
xmdn nd0 nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 $ n unit, Icp/8
xmdnc nd ncas nd0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 $ n unit cascode

* steer UP
* Every path is a transmission gate, so it conducts across the 0.8 to 1.3 V window at
* vdd 1.71 V. The lvt pfet is at its minimum length.
xtuvp pu upb vctrl vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 60 mV drop at 60 uA and 1.30 V
xtuvn pu up vctrl vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 40 mV drop at Icp
xtuip pu up idle vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as the vctrl path
xtuin pu upb idle vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the vctrl path

* steer DN
xtdvn nd dn vctrl vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as UP
xtdvp nd dnb vctrl vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as UP
xtdin nd dnb idle vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as UP
xtdip nd dn idle vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as UP

* hold idle at vctrl
* The buffer must supply a whole Icp while only one of UP and DN is on, so its tail
* is twice Icp. Long loads keep its systematic offset within about 5 mV, because the
* offset times the pu node capacitance is dumped into vctrl at every UP edge.
xmot nt nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16 $ tail, twice Icp
xmoa na vctrl nt vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ input pair, low offset
xmob idle idle nt vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ input pair, low offset
xmla na na vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ load, gain
xmlb idle na vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ load, sources Icp at 0.41 V
xcidle idle vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF, dominant pole and reservoir
.ends
