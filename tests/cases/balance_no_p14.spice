* ring, a hand-made netlist for the balance tests
.subckt ring p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 vreg vss
Cw0 p0 vss 10f
Cw1 p0 p8 2f
Cw2 p0__3 p1 1e-15
Cw3 p0 p4 3f
Cw4 p8 vss 12f
Cw5 p1 vss 10f
Cw6 p2 vss 10f
Cw7 p3 vss 10f
Cw8 p4 vss 10f
Cw9 p5 vss 10f
Cw10 p6 vss 10f
Cw11 p7 vss 10f
Cw12 p9 vss 10f
Cw13 p10 vss 10f
Cw14 p11 vss 10f
Cw15 p12 vss 10f
Cw16 p13 vss 10f
Cw18 p15 vreg 10.5f
.ends
