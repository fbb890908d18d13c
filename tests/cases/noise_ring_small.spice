* two-level ring, node p0 driven by one cell
.subckt ring p0 p1 vreg vss
xcell0 p1 p0 vreg vss cell
xcell1 p0 p1 vreg vss cell
xload p0 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
.ends
.subckt cell in out vreg vss
xmn out in vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.2
xmp vreg in out vreg sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
xmg in out in vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
