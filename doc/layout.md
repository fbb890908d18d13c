# Ring layout

The ring is the one drawn block of lowrail-clock. layout/ring.tcl draws it in Magic from the kit's device generators
(the sky130:: procedures of sky130A.tcl), and you build it with `make layout`, which writes build/layout/ring.gds and
the .mag files beside it. The script reads every width and length from spice/ring_cell.spice and spice/ring.spice, so a
size is edited in the schematic alone. The only size it chooses is the number of fingers of the wide devices. The
placement is fixed, so a change large enough to crowd a neighbour shows up as a DRC error.

![Ring layout](plots/ring_layout.png)

The plot is drawn from build/layout/ring.gds with the kit's layer colours by
`$PYTHON_EXE layout/plot.py build/layout/ring.gds doc/plots/ring_layout.png`.

## Delay cell

ring_cell is drawn once and placed eight times. Its n devices stand in a row with their gate contacts on top and their
source and drain stripes going down to a channel of metal2 tracks. The p devices stand in a row above, turned over, with
their stripes going up to a second channel. The gate tracks run between the two rows, and each n and p device that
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
| Precharge p, xmq_p and xmq_n | 14/0.35 | 4 |
| Cross-coupled n, xmx_np and xmx_nn | 3.4/0.3 | 2 |
| Cross-coupled p, xmx_pp and xmx_pn | 5.25/0.35 | 3 |
| Band switches, xms0_p, xms1_p, xms0_n and xms1_n | 6/0.15 | 2 |
| Open-plate holds, xmh0_p, xmh1_p, xmh0_n and xmh1_n | 0.42/1 | 1 |
| Band capacitors, xc0_p and xc0_n | 4.65/4.65 | 1 |
| Band capacitors, xc1_p and xc1_n | 4.3/4.3 | 1 |

tests/test_layout_guide.py checks this table against spice/ring_cell.spice and the finger counts in layout/ring.tcl,
so a size changed in the schematic fails the unit tests until the table follows.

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
one pitch, up from the upper row and down from the lower, so that every phase has exactly one wire of a pitch. The supply
and band rails run along both rows and are strapped together at the left, 3 um from the wrap.

A few open ends balance what the placement adds to single phases. They were sized with the phases bench.

| Open end | Length | Reason |
|---|---|---|
| Stub of p0 | 11 um shorter | The kick pull-down and its riser add about 1.5 fF to p0 |
| Stub of p8 | 12 um longer | The shorter stub of p0, its complement, leaves the end of p8's stub alone |
| Wrap jog of p14 | 4 um below the lower row's gate tracks | p14 had the lightest wire of the wrap |
| out_n track below the n row | 3 um past its last via | The n half has fewer taps and crossings than the p half |
| pre_n gate track | 1.5 um past its last via | As for out_n |

The start-up detector, its nor2 and the band decode stand below the lower row. The two kick pull-downs stand between the
rows. The one on p15 sits under the wrap, beside its jog, and the one on p0 under cell 0, with a 5 um riser to the out_p
track of that cell. The riser stands 0.6 um left of that track's first via, wherever the device lengths put it. The phases (p0 to p15), vreg, vdd, vss, band0, band1 and reg_en are
labelled on metal2 in the top cell.

## Checks and figures

`signoff run signoff/ring.toml` runs the kit's KLayout deck and Magic's full rules, matches the flattened extraction with
netgen, extracts the capacitance and runs the ring_band01 bench on the extracted ring at the three corners. The bench
loads the ring with the sixteen schematic phase buffers, each with 20 fF and a tap buffer, and feeds vreg 1.02 V in
band 01.

| Figure | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| Frequency, extracted (MHz) | 364.5 | 291.6 | 459.9 |

These come from `signoff run signoff/ring.toml` on commit 5a8de22, with the ring's main NMOS at 0.2 um, its
cross-coupled pair at 3.4/0.3 and 5.25/0.35 um and the differential phase buffers. The row's window of 260 to 505 MHz
leaves about 10 % beyond each end. The drawing covers 19151 um2 (signoff pex reports it as ring.area_um2). With the
ring's NMOS at 0.30 um and the single-ended buffers of 828daab the same bench read 288.7, 233.1 and 362.4 MHz
(commit ccc2582).

The core's benches in signoff/pll.toml simulate this extracted ring, with the phase buffers schematic. With the NMOS
at 0.30 um the top of band 11 at ss fell to 424 to 430 MHz on the extracted ring, and with the NMOS at 0.15 um the
regulator's rejection at the top of the window missed at ss, which is why the cell now has 0.2 um NMOS and a lighter
cross-coupled pair (`doc/failures.md`).

### Wiring on each phase

Each phase carries the same wiring within about 1.3 fF. The figures below sum every capacitor on the node in the
netlist of `signoff extract signoff/ring.toml ring`, to ground and to other nets alike, on commit 1d751f3 and, as before,
on commit a02e4d1, where the jogs after cells 3 and 7 alone ran a pitch, both with the ring's NMOS at 0.15 um. The
mean has grown from 58.8 to 61.4 fF (4.4 %).

With the ring's NMOS at 0.2 um and the lighter cross-coupled pair (commit 5a8de22) the sixteen phases carry 59.7 to
61.0 fF, with a mean of 60.3 fF, and the whole drawing 1561 fF (`signoff extract signoff/ring.toml ring`). The
table keeps the figures of the two earlier drawings.

| Cell | p (out_p), a02e4d1 (fF) | p, 1d751f3 (fF) | p+8 (out_n), a02e4d1 (fF) | p+8, 1d751f3 (fF) |
|---|---|---|---|---|
| 0 | 59.8 | 61.3 | 53.2 | 61.4 |
| 1 | 57.6 | 61.2 | 53.2 | 60.8 |
| 2 | 62.9 | 61.3 | 60.3 | 61.0 |
| 3 | 64.7 | 61.6 | 58.8 | 61.2 |
| 4 | 57.6 | 61.4 | 53.2 | 61.2 |
| 5 | 57.6 | 61.4 | 53.2 | 61.0 |
| 6 | 64.0 | 61.9 | 59.3 | 61.3 |
| 7 | 62.8 | 62.1 | 62.9 | 61.9 |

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
open-end lengths and stub trims above were set while the NMOS stood at 0.15 um and have not been set again since.

The layout of commit a02e4d1 read 4.44 and 4.34 ps at tt. The schematic ring reads 0.60 and 0.95 ps at tt on the same
bench, set by the two kick pull-downs on p0 and p15, so the drawing adds little to the schematic's own error.

The planted layout bug tests/faults/ring_layout_wrap_precharge.patch wires the wrap's precharge pair straight, and the
lvs check must fail on it.
