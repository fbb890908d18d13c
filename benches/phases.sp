phases testbench

* ring as built, each cell precharged from cell i-2
xring ring0 ring1 ring2 ring3 ring4 ring5 ring6 ring7 ring8 ring9 ring10 ring11 ring12 ring13 ring14 ring15
+ band1 band0 reg_en vreg vdd 0 ring

.include benches/phases.inc
.end
