phases testbench on the drawn ring alone, with its rails
* The regulator and phase buffers stay schematic, as in the ring's own sign-off.
* vctrl is held at 1.05 V in band 01, with no search for 400 MHz, because the
* ring with wire resistance runs well below it at ss, and the spacing at the
* ring nodes is read the way lowrail.phases reads the phases bench.
.include spice/regulator.spice
.include spice/phase_buffer.spice

xring ring0 ring1 ring2 ring3 ring4 ring5 ring6 ring7 ring8 ring9 ring10 ring11 ring12 ring13 ring14 ring15
+ band1 band0 reg_en vreg vdd 0 ring

* supply, and vctrl through the preset's resistance with C2
vsupply vdd 0 {vdd}
vforce vforce 0 1.05
rforce vforce vctrl 500
cfilter vctrl 0 2.5p

* band 01 and enable
vband1 band1 0 0
vband0 band0 0 {vdd}
ven reg_en 0 {vdd}

xregulator vctrl vreg reg_en vdd 0 regulator

* phase buffers, ring node k and k+8 each
xbuffer0 ring0 ring8 ph0 vdd 0 phase_buffer
xbuffer1 ring1 ring9 ph1 vdd 0 phase_buffer
xbuffer2 ring2 ring10 ph2 vdd 0 phase_buffer
xbuffer3 ring3 ring11 ph3 vdd 0 phase_buffer
xbuffer4 ring4 ring12 ph4 vdd 0 phase_buffer
xbuffer5 ring5 ring13 ph5 vdd 0 phase_buffer
xbuffer6 ring6 ring14 ph6 vdd 0 phase_buffer
xbuffer7 ring7 ring15 ph7 vdd 0 phase_buffer
xbuffer8 ring8 ring0 ph8 vdd 0 phase_buffer
xbuffer9 ring9 ring1 ph9 vdd 0 phase_buffer
xbuffer10 ring10 ring2 ph10 vdd 0 phase_buffer
xbuffer11 ring11 ring3 ph11 vdd 0 phase_buffer
xbuffer12 ring12 ring4 ph12 vdd 0 phase_buffer
xbuffer13 ring13 ring5 ph13 vdd 0 phase_buffer
xbuffer14 ring14 ring6 ph14 vdd 0 phase_buffer
xbuffer15 ring15 ring7 ph15 vdd 0 phase_buffer

* 20 fF on every phase, the tap buffer on ph0 and dummies on the others
cload0 ph0 0 20f
cload1 ph1 0 20f
cload2 ph2 0 20f
cload3 ph3 0 20f
cload4 ph4 0 20f
cload5 ph5 0 20f
cload6 ph6 0 20f
cload7 ph7 0 20f
cload8 ph8 0 20f
cload9 ph9 0 20f
cload10 ph10 0 20f
cload11 ph11 0 20f
cload12 ph12 0 20f
cload13 ph13 0 20f
cload14 ph14 0 20f
cload15 ph15 0 20f
xtap ph0 0 0 vdd vdd tap sky130_fd_sc_hd__clkbuf_2
xdummy1 ph1 0 0 vdd vdd dummy1 sky130_fd_sc_hd__clkbuf_2
xdummy2 ph2 0 0 vdd vdd dummy2 sky130_fd_sc_hd__clkbuf_2
xdummy3 ph3 0 0 vdd vdd dummy3 sky130_fd_sc_hd__clkbuf_2
xdummy4 ph4 0 0 vdd vdd dummy4 sky130_fd_sc_hd__clkbuf_2
xdummy5 ph5 0 0 vdd vdd dummy5 sky130_fd_sc_hd__clkbuf_2
xdummy6 ph6 0 0 vdd vdd dummy6 sky130_fd_sc_hd__clkbuf_2
xdummy7 ph7 0 0 vdd vdd dummy7 sky130_fd_sc_hd__clkbuf_2
xdummy8 ph8 0 0 vdd vdd dummy8 sky130_fd_sc_hd__clkbuf_2
xdummy9 ph9 0 0 vdd vdd dummy9 sky130_fd_sc_hd__clkbuf_2
xdummy10 ph10 0 0 vdd vdd dummy10 sky130_fd_sc_hd__clkbuf_2
xdummy11 ph11 0 0 vdd vdd dummy11 sky130_fd_sc_hd__clkbuf_2
xdummy12 ph12 0 0 vdd vdd dummy12 sky130_fd_sc_hd__clkbuf_2
xdummy13 ph13 0 0 vdd vdd dummy13 sky130_fd_sc_hd__clkbuf_2
xdummy14 ph14 0 0 vdd vdd dummy14 sky130_fd_sc_hd__clkbuf_2
xdummy15 ph15 0 0 vdd vdd dummy15 sky130_fd_sc_hd__clkbuf_2
ctap_load tap 0 10f

* estimated wire loads of the core, as in vco_core
cwire_vreg vreg 0 60f
cwire_tap tap 0 8f

* Start in a sixteen-phase snapshot, vreg left free at the operating point
.ic v(ring0)=1.05 v(ring1)=1.05 v(ring2)=1.05 v(ring3)=1.05
+ v(ring4)=1.05 v(ring5)=1.05 v(ring6)=1.05 v(ring7)=1.05 v(ring8)=0
+ v(ring9)=0 v(ring10)=0 v(ring11)=0 v(ring12)=0 v(ring13)=0
+ v(ring14)=0 v(ring15)=0

.control
set num_threads=1
option method=trap
set wr_singlescale
set wr_vecnames

* Settle for four expected periods, then keep fourteen.
* The expected period is 5 ns, twice that of 400 MHz, because a ring with wire
* resistance can run near half its schematic's frequency. Edges are read to a
* few tenths of a picosecond, so the step limit is a two-hundredth of 400 MHz's
* period.
let t_expect = 5e-9
let settle = 4 * t_expect
let stop = 18 * t_expect
let max_step = 2.5e-9 / 200
tran 1p $&stop $&settle $&max_step
let vd = v(ring0) - v(ring8)
meas tran ta when vd=0 rise=1
meas tran tb when vd=0 rise=11
meas tran phases_vreg avg v(vreg) from=ta to=tb
let phases_mhz = 10e-6 / (tb - ta)
print phases_mhz
wrdata phases.txt v(ring0) v(ring1) v(ring2) v(ring3) v(ring4) v(ring5) v(ring6) v(ring7) v(ring8) v(ring9) v(ring10) v(ring11) v(ring12) v(ring13) v(ring14) v(ring15) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(ph10) v(ph11) v(ph12) v(ph13) v(ph14) v(ph15) i(vsupply)
.endc

.end
