# Ring layout

The ring is the one drawn block of lowrail-clock. layout/ring.tcl draws it in Magic from the kit's device generators
(the sky130:: procedures of sky130A.tcl), and you build it with `make layout`, which writes build/layout/ring.gds and
the .mag files beside it. The script reads every width and length from spice/ring_cell.spice and spice/ring.spice, so a
size is edited in the schematic alone. The only size it chooses is the number of fingers of the wide devices. The
placement is fixed, so a change large enough to crowd a neighbour shows up as a DRC error. The script also writes
build/layout/supply_segments.txt, the width and length of every supply segment and the cuts of every via array, which
the current-density check reads.

![Ring layout](plots/ring_layout.png)

The plot is drawn from build/layout/ring.gds with the kit's layer colours by
`$PYTHON_EXE layout/plot.py build/layout/ring.gds doc/plots/ring_layout.png`.

## Delay cell

ring_cell is drawn once and placed eight times. Its n devices stand in a row with their gate contacts on top and their
source and drain stripes going down to a channel of metal2 tracks. The p devices stand in a row above, turned over, with
their stripes going up to a second channel. A device with an even number of fingers has its sources on the even
stripes, both end stripes among them, because Magic gives each stripe about 24 Ohm of contact on n diffusion and 49 Ohm
on p diffusion at ss, which the fingers on both sides share, and because a ring node then carries one drain stripe
less. The gate tracks run between the two rows, and each n and p device that
shares a gate shares one stub. The gate tracks run out_p, in_p, pre_p, cap_on0, cap_on1, pre_n, in_n and out_n from the
n row up, so that neighbours carry phases 22.5 degrees apart, or a band line between the two halves, and each phase of a
pair has the same neighbours. The band stubs rise from the n row, and they run on as open metal1 through the n half of
the gate tracks, so that both halves are crossed alike. The band capacitors stand in a row above the p tracks. Each top
plate comes down on metal4 to its output track, and each bottom plate on metal3 to its track below the n row. The out_n
link stands under its first top plate, and the out_p link under the out_n gate stub, so that the two output gate tracks
start together. The pre tracks also end together.

| Device | Schematic size (W/L, um) | Fingers |
|---|---|---|
| Main n, xmn_p and xmn_n | 18/0.2 | 4 |
| Main p, xmp_p and xmp_n | 28.5/0.35 | 6 |
| Precharge p, xmq_p and xmq_n | 18/0.35 | 4 |
| Cross-coupled n, xmx_np and xmx_nn | 2.4/0.3 | 2 |
| Cross-coupled p, xmx_pp and xmx_pn | 3.7/0.35 | 3 |
| Band switches, xms0_p, xms1_p, xms0_n and xms1_n | 6/0.15 | 2 |
| Open-plate holds, xmh0_p, xmh1_p, xmh0_n and xmh1_n | 0.42/1 | 1 |
| Band capacitors, xc0_p and xc0_n | 4.65/4.65 | 1 |
| Band capacitors, xc1_p and xc1_n | 4.3/4.3 | 1 |

tests/test_layout_guide.py checks this table against spice/ring_cell.spice and the finger counts in layout/ring.tcl,
so a size changed in the schematic fails the unit tests until the table follows.

Each cell carries its own supply bars, fed at its centre (x = 15.75 um), which the mirrored lower row keeps in place.
vss spreads along a metal3 bar 1.4 um wide over the vss track, whose metal2 is widened away from the rows, with via2
strips along both. vreg spreads along a metal4 bar 0.7 um wide at the top edge of the p row, reached from the vreg
track through via2 and via3 stacks wherever no metal3 column passes. The vreg track keeps its 0.36 um, because a
widened track over the p row's drain stripes put 3.4 fF more on every phase. The trunks land on a via3 array at the
centre of the vss bar and on a via4 at the centre of the vreg bar.

The p devices with body vreg share one n-well. The holds have body vdd and sit in their own well at the end of the n row,
in pairs that share their vreg contact. Only vss taps the substrate.

The inputs (in_p, in_n, pre_p, pre_n) enter at the cell's left edge. The outputs and the inputs, passed straight through,
leave at its right edge (out_p, out_n, in_p, in_n). The next cell takes the passed inputs as its precharge, so each cell
reaches back two cells without a wire over its neighbour.

## Ring

The cells are folded as 0 1 2 3 over 7 6 5 4 at a pitch of 36 um both ways, and the lower row is mirrored, so that every
i-1 wire crosses one pitch and every i-2 wire two. Four metal3 jogs in each gap move the outputs to the next cell's input
tracks and the passed inputs to its precharge tracks. They stand in the same order in every gap (in_n, in_p, out_p and
out_n of the cell before it, at 0.6, 1.45, 3.05 and 3.9 um from its edge), so that each phase has its complement beside
it and the pair that switches the same way stands 1.6 um apart. The jogs after cells 3 and 7 run a whole pitch between
the rows, the wrap from cell 7 to cell 0 crossed on the left side. The jogs after cells 1 and 5 get open metal3 stubs of
one pitch, up from the upper row and down from the lower, so that every phase has exactly one wire of a pitch. The band
and vdd rails run along both rows and are strapped together at the left, 3 um from the wrap. vss and vreg reach the
cells through the supply trunks below, and their rails at the left reach only the decode, cell 7 and the p15 kick, so
that no path between cells bypasses the trunks.

A few open ends and one offset balance what the placement adds to single phases. They were sized with the phases
bench, except the stub after cell 5, which was sized on the extracted plain sums, and the wrap's p15 jog, which was
set on the weighted load and checked on the phases bench.

| Open end | Length | Reason |
|---|---|---|
| Stub of p0 | 11 um shorter | The kick pull-down and its riser add about 1.5 fF to p0 |
| Stub of p8 | 12 um longer | The shorter stub of p0, its complement, leaves the end of p8's stub alone |
| Wrap jog of p15 | 0.2 um further out than in the other gaps | p7 and p15 run beside each other across the wrap, and cell 7 carried about 1.5 fF more weighted load than the mean cell |
| out_n track below the n row | 3 um past its last via | The n half has fewer taps and crossings than the p half |
| pre_n gate track | 1.5 um past its last via | As for out_n |
| Stub after cell 5 | 5 um shorter | The supply trunks cross it below the lower row and add about 0.8 fF to each of its phases |

The start-up detector, its nor2 and the band decode stand below the lower row. The two kick pull-downs stand between the
rows. The one on p15 sits under the wrap, beside its jog, and the one on p0 under cell 0, with a 5 um riser to the out_p
track of that cell. The riser stands 1.05 um left of that track's first via, wherever the device lengths put it, and the pull-down 0.45 um left of the riser. The
phases (p0 to p15), vdd, band0, band1 and reg_en are labelled on metal2 in the top cell, and vss and vreg on metal5 at
the feed points of their trunks.

## Supply trunks

vss and vreg each reach the eight cells through a tree of equal resistance, fed near the middle of the ring, where
their pins are labelled on metal5. Level 3 runs from the midpoint of a pair of cells, which lies in the gap between
them, to both cells' centres. Level 2 runs from the row's junction to the two pair midpoints, and level 1 joins the
two rows' junctions to the pin. Every cell therefore sees the same path, and the mirrored lower row keeps it because
every cell is fed at its centre. The vss junctions stand 1.45 um left of the ring's middle and the vreg junctions
2.75 um right of it, so that the two level-1 trunks pass each other in the gap between cells 1 and 2 (and 6 and 5)
without covering a top plate. Each level-2 bar is therefore wider on its longer side, by the ratio of the two lengths,
and where the lower row's vreg level 2 passes the vss trunk it drops to a metal4 bridge, which is repeated on the
other side of the junction and in the upper row so that every branch is alike. The vreg levels 2 and 3 run on metal5
over the cells' vss and vreg bars, and both run over every cell alike, because metal over the p row adds to every
phase.

| Net | Level | Layer | Width (um) | Length (um) | Resistance (Ohm) | Carries |
|---|---|---|---|---|---|---|
| vss | 1, pin to a row's junction | metal5 | 1.6 | 18 | 0.32 | 4 cells |
| vss | junction via | via4, 2 cuts | | | 0.19 | 4 cells |
| vss | 2, junction to a pair midpoint | metal4 | 2.0 and 2.17 | 34.55 and 37.45 | 0.81 | 2 cells |
| vss | 2, riser to level 3 | metal4 | 2.0 | 2.2 | 0.05 | 2 cells |
| vss | 3, pair midpoint to a cell's centre | metal4 | 1.4 | 18 | 0.60 | 1 cell |
| vss | into the cell's metal3 bar | via3, 10 cuts | | | 0.34 | 1 cell |
| vreg | 1, pin to a row's junction | metal5 | 2.0 | 18 | 0.26 | 4 cells |
| vreg | junction via | via4, 2 cuts | | | 0.19 | 4 cells |
| vreg | 2, junction to a pair midpoint | metal5, with a metal4 bridge and its via4 pair | 3.68 and 3.0, bridge 2.4 | 29.95 and 24.45, bridge 8.8 | 0.23, bridge 0.36 | 2 cells |
| vreg | 2, riser to level 3 | metal5 | 3.0 | 21.7 | 0.21 | 2 cells |
| vreg | 3, pair midpoint to a cell's centre | metal5 | 1.6 | 18 | 0.32 | 1 cell |
| vreg | into the cell's metal4 bar | via4, 1 cut | | | 0.38 | 1 cell |

The resistances are computed from the kit's sheet and via resistances in its technology LEF (metal4 0.047 and metal5
0.0285 Ohm per square, via3 3.41 and via4 0.38 Ohm per cut). From the pin to a cell's bar, vss measures 2.32 Ohm and
vreg 1.95 Ohm, the same for every cell by construction, so the cells' average supplies differ only by the drawing's
5 nm grid. The segments shared by four cells measure 0.51 and 0.45 Ohm and those shared by two 0.86 and 0.80 Ohm,
more than the 0.3 Ohm that the design review's hand estimate allowed. The pairs that share a level-2 branch are
adjacent cells (0 and 1, 2 and 3, 4 and 5, 6 and 7), so a cell sees part of its neighbour's switching current there.
The nominal spacing on the resistance-extracted ring below is the check on that.

Measured on the ring with wire resistance in band 11 at vreg 1.30 V at ss_125C_1v71, where the ring draws 3.45 mA,
the supply between one main PMOS finger's source and one main NMOS finger's source on each cell's out_p, averaged
over four periods, reads 1.287658 to 1.287720 V over the eight cells, 0.06 mV apart (ngspice on the run deck of
`signoff sim benches/ring_rc.toml ring_band11` at commit 4c7afe9, with those sixteen terminal nodes measured). The
old rails put the cells 33 mV apart in band 01 at tt (design review H1).

The rails at the left that served every cell before reach only the decode, cell 7 and the p15 kick now. With those
rails as the only feed, the far cell sat about 45 Ohm from the strap (design review H1).

## Current density

The kit's technology LEF (libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef, DCCURRENTDENSITY AVERAGE) gives
the average current limits assumed here, at a junction temperature of 90 C. These are the figures that the kit's
standard-cell technology LEF carries for routing, and the kit publishes no separate electromigration table, so they
are an assumption rather than a foundry rule. The ring's largest current flows at ff_n40C_1v89, which is far cooler
than 90 C. No figure is published for 125 C, where the ring draws less.

| Layer | Limit |
|---|---|
| metal1, metal2 | 2.8 mA/um |
| metal3, metal4 | 6.8 mA/um |
| metal5 | 10.17 mA/um |
| via | 0.29 mA per cut |
| via2, via3 | 0.48 mA per cut |
| via4 | 2.49 mA per cut |

`python -m lowrail.supply_density build/layout/supply_segments.txt LOGS...` reads the segments that the layout script
writes and the ring current that the ring_band11 bench of benches/ring_rc.toml prints (i_ma, band 11 at vreg 1.30 V),
takes the largest current of the logs, shares it equally among the cells, and fails when a segment is over its
limit. `make check` runs it with `--current-ma 6.65`, the ring current that the regulator bench printed at ff_n40C_1v89
in band 11 at vreg 1.30 V (ring_i_130_ma, `signoff sim` at commit fa8058e). A cell's own tracks,
bars and source vias are taken to carry the whole cell's current, which overstates them.

The table gives each segment's density at 6.65 mA, the ring's current in band 11 at vreg 1.30 V at ff_n40C_1v89 that
the regulator bench printed (ring_i_130_ma, `signoff sim signoff/pll.toml regulator --corner ff_n40C_1v89` at commit
fa8058e), the largest the ring draws. The worst segment is each cell's vreg track at 82.5 % of its limit, on the
assumption that the whole cell's current runs along it, and the worst segment of the trunks is their junction via4
pairs at 67 %.

| Segment | Layer | Current (mA) | Density | Limit | Share of limit (%) |
|---|---|---|---|---|---|
| vss track and its widening, in a cell | metal2 | 0.831 | 0.442 mA/um | 2.80 mA/um | 16 |
| vss source vias, in a cell | via | 0.831 | 0.083 mA/cut | 0.29 mA/cut | 29 |
| vreg track, in a cell | metal2 | 0.831 | 2.309 mA/um | 2.80 mA/um | 82 |
| vreg source vias, in a cell | via | 0.831 | 0.046 mA/cut | 0.29 mA/cut | 16 |
| vss bar, in a cell | metal3 | 0.831 | 0.594 mA/um | 6.80 mA/um | 9 |
| vss feed via3, in a cell | via3 | 0.831 | 0.083 mA/cut | 0.48 mA/cut | 17 |
| vreg bar, in a cell | metal4 | 0.831 | 1.188 mA/um | 6.80 mA/um | 17 |
| vreg stacks, via3 | via3 | 0.831 | 0.104 mA/cut | 0.48 mA/cut | 22 |
| vreg stacks, via2 | via2 | 0.831 | 0.104 mA/cut | 0.48 mA/cut | 22 |
| vreg feed via4, in a cell | via4 | 0.831 | 0.831 mA/cut | 2.49 mA/cut | 33 |
| vss level 1 | metal5 | 3.325 | 2.078 mA/um | 10.17 mA/um | 20 |
| vss level 2, short side | metal4 | 1.663 | 0.831 mA/um | 6.80 mA/um | 12 |
| vss level 2, long side | metal4 | 1.663 | 0.767 mA/um | 6.80 mA/um | 11 |
| vss level 2 riser | metal4 | 1.663 | 0.831 mA/um | 6.80 mA/um | 12 |
| vss level 3 | metal4 | 0.831 | 0.594 mA/um | 6.80 mA/um | 9 |
| vss junction via4 | via4 | 3.325 | 1.663 mA/cut | 2.49 mA/cut | 67 |
| vreg level 1 | metal5 | 3.325 | 1.663 mA/um | 10.17 mA/um | 16 |
| vreg level 2, long side | metal5 | 1.663 | 0.452 mA/um | 10.17 mA/um | 4 |
| vreg level 2, short side | metal5 | 1.663 | 0.554 mA/um | 10.17 mA/um | 5 |
| vreg level 2 bridge | metal4 | 1.663 | 0.693 mA/um | 6.80 mA/um | 10 |
| vreg level 2 riser | metal5 | 1.663 | 0.554 mA/um | 10.17 mA/um | 5 |
| vreg level 3 | metal5 | 0.831 | 0.520 mA/um | 10.17 mA/um | 5 |
| vreg junction via4 | via4 | 3.325 | 1.663 mA/cut | 2.49 mA/cut | 67 |
| vreg bridge via4 | via4 | 1.663 | 0.831 mA/cut | 2.49 mA/cut | 33 |

## Checks and figures

`signoff run signoff/ring.toml` runs the kit's KLayout deck and Magic's full rules, matches the flattened extraction with
netgen, extracts the capacitance and runs the ring_band01 bench on the extracted ring at the three corners. The bench
loads the ring with the sixteen schematic phase buffers, each with 20 fF and a tap buffer, and feeds vreg 1.02 V in
band 01. `signoff run benches/ring_rc.toml` does the same checks on the same drawing with wire resistance extracted on
every net (parasitics = "rc"), the supply trunks among them, and runs three benches on it: ring_band01, ring_band11
(band 11 at vreg 1.30 V, then at the loop filter's preset level) and ring_phases (the phases bench with no mismatch,
behind the schematic regulator, read by lowrail.phases). `make check` runs the first beside the core's sign-off, and
`make ring-rc` runs the second outside CI, because it adds about 35 minutes on three cores (open item ring_rc_ci).

| Figure | View | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | Row |
|---|---|---|---|---|---|
| ring_band01 frequency (MHz) | capacitance only | 408.8 | 326.4 | 515.1 | ring_band01 of ring.toml, 294 to 567 |
| ring_band01 frequency (MHz) | with resistance | 351.5 | 289.2 | 428.0 | ring_band01 of ring_rc.toml, 260 to 470 |
| Band 11 at vreg 1.30 V (MHz) | with resistance | 597.6 | 487.6 | 711.6 | ring_band11, at least 480 |
| Ring current there (mA) | with resistance | 4.35 | 3.69 | 5.18 | |
| Band 11 at the preset level (MHz) | with resistance | 409.9 | 314.1 | 527.4 | |
| Band 11 count at the preset level | with resistance | 65 | 50 | 84 | |
| Ring-node spacing error, no mismatch (ps) | with resistance | 0.86 | 1.00 | 0.77 | ring_spacing_nominal, at most 1.5 |

These come from `signoff run signoff/ring.toml` and from `signoff sim benches/ring_rc.toml BENCH --corner ...`, bench
by bench, on commit fa8058e, and the spacing from `signoff run benches/ring_rc.toml -j 3` on commit eb1ea89, whose
drawing and cell are those of fa8058e. That run ended SIGNOFF PASS, and its spec stage took 34.5 minutes on three
cores beside other runs. Both ring_band01 windows were set again from the runs of fa8058e, about 10 % beyond each
end. The count is the one the band search forms, clk_div2 (half the ring frequency) over 16 reference periods,
at the loop filter's preset level (1.006 V at ss). At ss the band search keeps band 11, whose lowest count is 48. The
drawing covers 18776 um2 (signoff pex reports it as ring.area_um2).

With the main NMOS at 0.18 um (commit e08aba4) band 11 with resistance read 614.1, 504.3 and 724.9 MHz at tt, ss and ff,
with count 51 at ss, but the phases bench with mismatch missed its row (Design failures, ring layout). On the drawing
of 9f2fd60, before the sources moved and the cell was re-sized, the same views read:

| Figure | View | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|---|
| ring_band01 frequency (MHz) | capacitance only | 363.1 | 290.6 | 458.1 |
| ring_band01 frequency (MHz) | with resistance | 312.2 | 257.2 | 380.9 |
| Band 11 at vreg 1.30 V (MHz) | capacitance only | 658.6 | 513.7 | 823.7 |
| Band 11 at vreg 1.30 V (MHz) | with resistance | 530.5 | 432.2 | 634.4 |
| Band 11 count at the preset level | with resistance | 57 | 44 | 74 |
| Ring-node spacing error, no mismatch (ps) | with resistance | 1.04 | 1.18 | 0.95 |

ring_band01 came from `signoff run signoff/ring.toml` and `signoff run benches/ring_rc.toml` on commit 9f2fd60, band 11
from `signoff sim benches/ring_rc.toml ring_band11` at commit 4c7afe9 (capacitance only from the same bench on a copy of
signoff/ring.toml), and the spacing from `signoff sim benches/ring_rc.toml ring_phases` at commit 06c8cfe, with vctrl
held at 1.05 V in band 01. That run took 38 minutes at ff, so the bench allows 90.

Wire resistance costs the ring far more than the design review's estimate of 5 to 6 % for the ring nodes and gate
poly. At ss in band 11, scaling every resistor of the vss and vreg nets by 0.001 in the extracted netlist raised the
ring from 428.7 to 464.7 MHz, and scaling every resistor of the sixteen phase nets instead raised it to 465.7 MHz
(drawing of commit b471490, ngspice on signoff's own run deck). After the trunks, the supply nets' remaining
resistance lies inside the cells, mostly in the contacts of the source stripes. Magic gives each stripe about 24 Ohm
of contact on n diffusion and 49 Ohm on p diffusion at ss (185 and 585 Ohm a cut at its nominal corner), which the
fingers on both sides of the stripe share, and each finger's gate poly is fed from one end. With the sources on the
outer stripes band 11 rose from 432.2 to 447.0 MHz. On that drawing, scaling the resistors at the supply nets' device
terminals by 0.001 gave 479.9 MHz and scaling every resistor 532.4 MHz, so no drawing of the contacts alone reaches
480 MHz, and the cell was re-sized as well (Design failures, ring layout).

The core's benches in signoff/pll.toml simulate the capacitance-only extraction, with the phase buffers schematic.
On the drawing and cell of fa8058e the vco bench reads range_high 571.3 and 892.7 MHz, range_low 160.8 and 231.9 MHz
and band_overlap 147.5 and 190.4 % at ss and ff, with K_VCO in band 11 of 0.75 and 1.25 GHz/V. The phases bench reads
phase_spacing 5.13 ps at worst over its 20 samples at tt (mean 3.79 ps), against 5.73 ps on commit 5a8de22. The
regulator bench meets every row it met before at tt, ss and ff, with the top of the window at 0.3 MHz at 48.3, 45.3 and
50.0 dB, but regulator_rejection_top_1m, already open at ss, now misses at tt as well (43.96 dB against 44), because the
ring draws more current at 1.30 V, 5.36, 4.35 and 6.65 mA at tt, ss and ff (`signoff sim signoff/pll.toml BENCH
--corner ...` at fa8058e). The startup bench at ss reads 377.7 ns and a peak-to-running current of 1.663. The CI run of 59dbe1d, on the same
cell, met every row of these benches that was met before, and the loop bench's power reads 13.06 mW at tt there. On the drawing of 9f2fd60 the vco bench read range_high 643.9, 507.7 and
798.3 MHz at tt, ss and ff.

### Wiring on each phase

What a phase's wiring costs at its crossing is its capacitance to fixed nets plus its coupling to every other phase
weighted by one minus the cosine of their phase difference, so that coupling to the complement counts twice and
coupling to a neighbour 22.5 degrees away hardly at all. `python -m lowrail.ring_balance build/extracted/ring.spice`
prints both the plain sum and this weighted load for each phase, from the netlist that
`signoff extract signoff/ring.toml ring` writes (capacitance only). On commit fa8058e the phases carry:

| Phase | Plain sum (fF) | Weighted load (fF) |
|---|---|---|
| p0 | 58.35 | 56.65 |
| p1 | 57.89 | 57.41 |
| p2 | 57.80 | 56.80 |
| p3 | 58.21 | 57.08 |
| p4 | 57.92 | 56.62 |
| p5 | 58.08 | 56.66 |
| p6 | 58.64 | 57.05 |
| p7 | 58.26 | 55.88 |
| p8 | 58.66 | 58.08 |
| p9 | 57.96 | 57.97 |
| p10 | 58.36 | 58.61 |
| p11 | 58.29 | 58.47 |
| p12 | 58.63 | 58.35 |
| p13 | 58.51 | 58.15 |
| p14 | 58.01 | 58.56 |
| p15 | 58.64 | 59.07 |

The plain sums lie within 0.86 fF (57.80 to 58.66 fF, mean 58.26 fF), and the whole drawing carries 1611 fF, against
61.43 fF a phase and 1677 fF on commit 9f2fd60, because the sources on the outer stripes take a drain stripe off each
node's track. Weighted, the eight cells' pairs (phase k with k+8) lie within 0.88 fF of each other, from 114.73 fF
(cell 0) to 115.61 fF (cell 6), once the wrap's p15 jog stands 0.2 um out and p14's run-on is gone. The n half still
carries 1.64 fF more than the p half on the mean (58.41 against 56.77 fF), which the open ends of out_n and pre_n put
there. They stay, because with them at zero the phases bench read 1.23 ps at ff against 1.14 ps (cell of c335f10).

The band capacitors' bottom plates are not mirrored between the halves. Their nets carry 16.30 fF (bot0_p) against
13.94 fF (bot0_n) and 14.37 fF (bot1_p) against 12.11 fF (bot1_n) on the mean over the cells, because the p half's
tracks below the n row reach from the first capacitor's drop at the cell's left end to the holds at its right end, and
the n half's start halfway along. An open capacitor loads its phase through its bottom plate, so in band 11 a p phase
sees about 1.2 fF more than its complement.

### Phase spacing

The phases bench with no mismatch, on the extracted ring at 400 MHz, gives the largest adjacent spacing error at the
ring nodes (differential crossings) and at the buffer outputs. The figures below are from runs of
`signoff sim signoff/pll.toml phases --samples 0` on the layout of commit 1d751f3 (NMOS at 0.15 um, the first phase
buffers with a 3 um input pair), with the ring's layout key set in a working copy of signoff/pll.toml.

| Corner | Ring nodes (ps) | Buffer outputs (ps) |
|---|---|---|
| tt_025C_1v80 | 0.73 | 0.78 |
| ss_125C_1v71 | 0.62 | 0.67 |
| ff_n40C_1v89 | 0.78 | 0.91 |

On commit 5a8de22, with the ring's NMOS at 0.2 um, the lighter cross-coupled pair and the differential buffers, the
same bench reads 0.97 ps at ss and 1.47 ps at ff at the buffer outputs (phase_spacing_nominal, limit 1.5 ps). The
open-end lengths and stub trims above were set while the NMOS stood at 0.15 um and have not been set again since,
except the stub after cell 5, which was shortened for the supply trunks.

With the supply trunks (commit 9f2fd60) the same bench reads:

| Corner | Ring nodes (ps) | Buffer outputs (ps) |
|---|---|---|
| tt_025C_1v80 | 0.63 | 0.91 |
| ss_125C_1v71 | 0.59 | 0.97 |
| ff_n40C_1v89 | 0.67 | 1.58 |

The drawing of commit 583cc74 reads 0.66 and 1.47 ps at ff in the same setup, so the row's small margin at ff is
lost. Both runs show the buffer outputs' spacing scattering by 0.78 ps from cycle to cycle, and the worst spacing is
phase 6 to 7 in both, where buffer 7 runs 0.7 ps slower than the mean.

With the sources on the outer stripes, the wrap balanced on the weighted load and the re-sized cell (commit fa8058e)
the same bench reads:

| Corner | Ring nodes (ps) | Buffer outputs (ps) |
|---|---|---|
| tt_025C_1v80 | 0.56 | 1.26 |
| ss_125C_1v71 | 0.59 | 1.05 |
| ff_n40C_1v89 | 0.57 | 1.17 |

The worst spacing is now phase 15 to 0 at tt and ss and phase 12 to 13 at ff. In the n half the spacings alternate by
up to about 1 ps at the buffer outputs and 0.5 ps at the ring nodes, with the odd phases early, and the lighter the
cross-coupled pair the more they alternate. With the pair at half its former size the worst reached 1.56 ps at ss
(Design failures, ring layout).

The layout of commit a02e4d1 read 4.44 and 4.34 ps at tt. The schematic ring reads 0.60 and 0.95 ps at tt on the same
bench, set by the two kick pull-downs on p0 and p15, so the drawing adds little to the schematic's own error.

The planted layout bug tests/faults/ring_layout_wrap_precharge.patch wires the wrap's precharge pair straight, and the
lvs check must fail on it.
