* a cell with no device
.subckt pair a y vdd vss
.ends
