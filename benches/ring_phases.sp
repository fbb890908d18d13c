phases testbench on the drawn ring alone, with its rails
* The regulator and phase buffers stay schematic, as in the ring's own sign-off.
.include spice/regulator.spice
.include spice/phase_buffer.spice

xring ring0 ring1 ring2 ring3 ring4 ring5 ring6 ring7 ring8 ring9 ring10 ring11 ring12 ring13 ring14 ring15
+ band1 band0 reg_en vreg vdd 0 ring

.include benches/phases.inc
.end
