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
shares a gate shares one stub. The gate tracks are ordered so that neighbours carry phases 22.5 degrees apart, or a band
line between the two halves. The band capacitors stand in a row above the p tracks. Each top plate comes down on
metal4 to its output track, and each bottom plate on metal3 to its track below the n row.

| Device | Schematic size (W/L, um) | Fingers |
|---|---|---|
| Main n, xmn_p and xmn_n | 18/0.30 | 4 |
| Main p, xmp_p and xmp_n | 28.5/0.35 | 6 |
| Precharge p, xmq_p and xmq_n | 14/0.35 | 4 |
| Cross-coupled n, xmx_np and xmx_nn | 6.8/0.30 | 2 |
| Cross-coupled p, xmx_pp and xmx_pn | 10.5/0.35 | 3 |
| Band switches, xms0 and xms1 | 6/0.15 | 2 |
| Open-plate holds, xmh0 and xmh1 | 0.42/1 | 1 |

The p devices with body vreg share one n-well. The holds have body vdd and sit in their own well at the end of the n row,
in pairs that share their vreg contact. Only vss taps the substrate.

The inputs (in_p, in_n, pre_p, pre_n) enter at the cell's left edge. The outputs and the inputs, passed straight through,
leave at its right edge (out_p, out_n, in_p, in_n). The next cell takes the passed inputs as its precharge, so each cell
reaches back two cells without a wire over its neighbour.

## Ring

The cells are folded as 0 1 2 3 over 7 6 5 4 at a pitch of 36 um both ways, and the lower row is mirrored, so that every
i-1 wire crosses one pitch and every i-2 wire two. A short metal3 jog in each gap moves an output to the next cell's input
track and a passed input to its precharge track. The wrap from cell 7 to cell 0 is crossed on the left side. The supply
and band rails run along both rows and are strapped together at the left.

The start-up detector, its nor2 and the band decode stand below the lower row. The two kick pull-downs stand between the
rows, next to the jogs that carry p0 and p15. The phases (p0 to p15), vreg, vdd, vss, band0, band1 and reg_en are
labelled on metal2 in the top cell.

## Checks and figures

`signoff run signoff/ring.toml` runs the kit's KLayout deck and Magic's full rules, matches the flattened extraction with
netgen, extracts the capacitance and runs the ring_band01 bench on the extracted ring at the three corners. The bench
loads the ring with the sixteen schematic phase buffers, each with 20 fF and a tap buffer, and feeds vreg 1.02 V in
band 01, where the schematic runs at 400 MHz at tt.

| Figure | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| Frequency, extracted (MHz) | 315.7 | 253.1 | 398.8 |
| Frequency, schematic (MHz) | 400.1 | 318.3 | 505.0 |
| Extracted against schematic | 0.789 | 0.795 | 0.790 |

The extracted figures are from `signoff run signoff/ring.toml` on commit fd09887, and the schematic figures from
ring_band01 runs of `signoff sim --schematic`. The same layout gives an area of 13404 um2 and 1504 fF of wiring
capacitance (signoff pex). Each phase node carries 53 to 65 fF of it. The outputs of cells 2, 3, 6 and 7 carry the most,
because they also run along a vertical link of one pitch.

The planted layout bug tests/faults/ring_layout_wrap_precharge.patch wires the wrap's precharge pair straight, and the
lvs check must fail on it.
