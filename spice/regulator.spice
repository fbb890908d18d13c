* regulator
.subckt regulator vctrl vreg en vdd vss

* enable inverter, minimum size
xi1 en_n en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2 en_n en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bias core, 4.7 uA, long devices for low supply sensitivity
xq1 bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq2 bias_n bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq3 bias_n bias_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq4 bias_p bias_n bias_src vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrs bias_src vss vss sky130_fd_pr__res_high_po w=0.35 l=20

* start-up, weak pull-up that draws 1.4 uA once the core runs
xs1 startup en_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs2 startup bias_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3 bias_p startup vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Filter a copy of the bias before it reaches the tail and the floor current.
* The core nodes move by a few percent of any vdd ripple, and the driver
* chain multiplies the resulting current error by 80. The copy keeps the resistor and the mirror gates
* off the core node, so start-up stays fast.
xq9 bias_copy bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq10 bias_copy bias_copy vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* about 190 kOhm into the mirror gate capacitance
xrf bias_copy bias_quiet vss sky130_fd_pr__res_high_po w=0.35 l=180

* cascode gate biases, one branch each at 4.7 uA
xq6 casc_p bias_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq7 casc_n bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Use a standard-Vt diode near threshold for casc_p. It sits 1.2 to 1.4 V
* below vdd, and its high gm keeps casc_p following vdd. A long low-Vt
* diode let casc_p move and cost rejection at 6 MHz.
xq5 casc_p casc_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* long diode, casc_n near 1 V so both stage 3 devices stay saturated
xq8 casc_n casc_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down clamps, minimum size
xd1 bias_p en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2 bias_n en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd3 bias_quiet en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd4 bias_copy en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd5 casc_p en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd6 stage2 en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd7 casc_n en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd9 startup en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pass gate to vdd, pass device off
xd8 gate en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Soft start, about 1.2 us from en.
* The long PMOS charges 2 pF, and soft stays high until soft_end trips. It must
* outlast the vreg ramp at ff, where the PMOS is fastest and the ring takes most
* of the capped current.
xt1 soft_end en_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xt2 soft_end en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xct soft_end vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xt3 soft en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xt4 soft soft_end vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xt5 soft_mid en_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xt6 soft soft_end soft_mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* Limit the pass current while soft is high.
* casc_n is pulled down to an lvt diode of 1/160 of the stage 3 cascode, so that
* cascode passes at most about 160 times 4.7 uA and the pass device 8 times that,
* near 6 mA. vreg then charges at a bounded current whatever the amplifier asks.
* A limit near 4 mA held vreg 17 mV short of vctrl at ff_n40C_1v89.
xsl casc_n casc_n soft_src vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42
xss soft_src soft vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail, 65 uA, set by the pair's noise
xmt tail bias_quiet vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58

* input pair, low-Vt for the 0.8 V input, sized for weak inversion
xm1 mirror vreg tail vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xm2 stage1 vctrl tail vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58

* mirror load, low-Vt so stage1 sits near vdd - 0.7 V
* current density matched to stage 2 for a small systematic offset
xm3 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm4 stage1 mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Return the lag-lead network to vdd, not vss. stage1 drives a pmos, so
* it must follow vdd at every frequency.
* Set the mid-band gain with the same poly as the bias resistor. The pair
* runs in weak inversion from the beta multiplier, so gm1 times this
* resistor stays nearly constant. A triode pmos here nearly cut off at
* ss, -40 C, 1.71 V, which pushed the unity-gain frequency past 100 MHz.
xr1 stage1 lag vss sky130_fd_pr__res_high_po w=0.35 l=4.5 $ about 4.2 kOhm, 30 MHz unity gain at typical
* 11.8 pF, m checked as for the decoupling capacitor below
xc1 lag vdd sky130_fd_pr__cap_mim_m3_1 w=27 l=27 m=8

* stage 2, cascoded because its output error is gained up by 80
xm5 stage2_src stage1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm5c stage2 casc_p stage2_src vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* diode 1 to 10 against the stage 3 sink, short for a fast node
xm6 stage2 stage2 vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.35 ad=0.81 as=0.81 pd=6.18 ps=6.18
* Sink a fixed 48 uA from stage2 so stage 2 keeps its gm at a 1 mA load.
xmf stage2 bias_quiet vss vss sky130_fd_pr__nfet_01v8 w=17 l=2 ad=4.93 as=4.93 pd=34.58 ps=34.58

* Cascode the stage 3 sink for a high impedance at the gate node. Both
* devices are wide so they stay saturated with the gate near 0.64 V, which
* it reaches at 1.71 V, 125 C and a 4 mA load.
xm7 stage3_src stage2 vss vss sky130_fd_pr__nfet_01v8 w=28 l=0.35 ad=8.12 as=8.12 pd=56.58 ps=56.58
xm7c gate casc_n stage3_src vss sky130_fd_pr__nfet_01v8_lvt w=56 l=0.5 ad=16.24 as=16.24 pd=112.58 ps=112.58

* Drive the pass gate from a pmos diode that mirrors the pass device 1 to 8.
* The gate then follows vdd, and the mirror ratio sets the gate pole.
xm8 gate gate vdd vdd sky130_fd_pr__pfet_01v8 w=125 l=0.45 nf=6 ad=18.13 as=18.13 pd=126.74 ps=126.74

* pass device, 1000/0.45 for the 0.41 V dropout at 4 mA
xmp vreg gate vdd vdd sky130_fd_pr__pfet_01v8 w=1000 l=0.45 nf=50 ad=145 as=145 pd=1014.5 ps=1014.5

* Decouple vreg with 545 pF, which sets the dominant pole. m multiplies
* this kit capacitor, checked against separate instances.
xco vreg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=300

.ends
