* two-level netlist with a kit cell
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
.subckt leaf a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ends
.subckt pair a y vdd vss
x1 a m vdd vss leaf
x2 m n vdd vss leaf
x3 n vss vss vdd vdd y sky130_fd_sc_hd__inv_1
.ends pair
