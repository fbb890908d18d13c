# Ring layout

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file mkdir $out
cd $out

# Read device sizes from the schematic
# Every width and length below comes from these files, so a size is changed in the schematic alone.
proc read_sizes {path} {
    set sizes [dict create]
    set handle [open $path]
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^(x\S+)\s.*\s(sky130_fd_pr__\S+)\s+(.*)$} $line -> name model params]} {
            set entry [dict create model $model]
            foreach key {w l} {
                if {[regexp "(?:^|\\s)$key=(\[0-9.\]+)" $params -> value]} {
                    dict set entry $key $value
                }
            }
            dict set sizes $name $entry
        }
    }
    close $handle
    return $sizes
}
set sizes [dict merge [read_sizes $root/spice/ring_cell.spice] [read_sizes $root/spice/ring.spice]]

# Fingers of each device, the only layout choice of size
set fingers {
    xmn_p 4 xmn_n 4 xmp_p 6 xmp_n 6 xmq_p 4 xmq_n 4
    xmx_np 2 xmx_nn 2 xmx_pp 3 xmx_pn 3
    xms0_p 2 xms1_p 2 xms0_n 2 xms1_n 2
}

proc grid {v} { return [expr {round($v * 200.0) / 200.0}] }
proc um {v} { return [format "%.3fum" [grid $v]] }
proc bx {x0 y0 x1 y1} { box values [um $x0] [um $y0] [um $x1] [um $y1] }
proc rect {layer x0 y0 x1 y1} {
    bx [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
    paint $layer
}

# Vias centred on a point
proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
}
proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.17}] [expr {$x + 0.2}] [expr {$y + 0.17}]
}
proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.21}] [expr {$y - 0.17}] [expr {$x + 0.21}] [expr {$y + 0.17}]
}

# Tracks and wires
proc hwire {layer y x0 x1 {width 0.36}} {
    set h [expr {$width / 2.0}]
    rect $layer $x0 [expr {$y - $h}] $x1 [expr {$y + $h}]
}
proc vwire {layer x y0 y1 {width 0.4}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y0 [expr {$x + $h}] $y1
}

# Measure a layer's extent in the edit cell, in um
proc extent {layer} {
    box values -1000um -1000um 1000um 1000um
    select clear
    select area $layer
    set b [select bbox]
    select clear
    return [lmap v $b {expr {$v * 0.005}}]
}

# Draw one device cell with the kit's generator
# Gate contacts are drawn on one side only, so that the source and drain
# stripes can leave on the other. Below 0.26 um the generator staggers the
# contacts of a multi-finger device, so the contacts are kept in one row and
# joined by poly and li, because every finger has the same gate.
set defs [dict create]
proc mosdef {model w l nf} {
    global defs
    set key "$model $w $l $nf"
    if {[dict exists $defs $key]} { return [dict get $defs $key] }
    set name [format "ring_dev%d" [dict size $defs]]
    load $name
    box values 0 0 0 0
    set params [list w $w l $l nf $nf guard 0 topc 1 botc 0]
    if {$nf > 1 && $l < 0.26} { lappend params min_allc 0 }
    sky130::${model}_draw [dict merge [sky130::${model}_defaults] $params]

    set gate [extent [expr {[string match *pfet* $model] ? "pfet,pfetlvt" : "nfet,nfetlvt"}]]
    set pads [extent pc]
    if {$nf > 1 && $l < 0.26} {
        lassign $pads x0 y0 x1 y1
        rect poly [expr {$x0 - 0.08}] [expr {$y0 - 0.08}] [expr {$x1 + 0.08}] [expr {$y1 + 0.08}]
        rect li [expr {$x0 - 0.08}] $y0 [expr {$x1 + 0.08}] $y1
    }
    set pitch [expr {(($nf > 1 && $l < 0.185) ? 0.185 : $l) + 0.29}]
    set info [dict create name $name nf $nf pitch $pitch \
        y0 [lindex $gate 1] y1 [lindex $gate 3] \
        pad [expr {([lindex $pads 1] + [lindex $pads 3]) / 2.0}] \
        padx0 [lindex $pads 0] padx1 [lindex $pads 2]]
    save $name
    load $::current
    dict set defs $key $info
    return $info
}

proc capdef {w l} {
    global defs
    set key "cap $w $l"
    if {[dict exists $defs $key]} { return [dict get $defs $key] }
    set name [format "ring_dev%d" [dict size $defs]]
    load $name
    box values 0 0 0 0
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $w l $l]]
    set info [dict create name $name cap [extent mimcap] plate [extent m3]]
    save $name
    load $::current
    dict set defs $key $info
    return $info
}

# Place a device and wire it to its tracks
# An n device has its gate contacts on top and its stripes going down to the
# tracks below, a p device is flipped so that the gate is below and the stripes
# go up. edge is the gate edge nearest the gate channel, x the centre, and
# gatex the offset of the gate stub from the centre.
# With an even number of fingers the sources take the even contacts, so both
# end contacts are sources and every drain contact is shared. Magic gives each
# n source contact about 24 Ohm of cuts at ss, shared by the fingers on both
# sides, so the outer sources lower the source resistance by about a third.
# With an odd number the drains take the even contacts. flip mirrors the
# device, so a neighbour can share its source contact.
proc mos {inst sizekey fingers x edge kind drain source gate gatex sdtracks gatetracks {flip 0}} {
    global sizes
    set model [dict get $sizes $sizekey model]
    set w [dict get $sizes $sizekey w]
    set l [dict get $sizes $sizekey l]
    set info [mosdef $model [expr {double($w) / $fingers}] $l $fingers]
    set name [dict get $info name]
    set nf [dict get $info nf]
    set pitch [dict get $info pitch]

    # place the cell
    set transform [expr {$kind eq "n" ? ($flip ? "h" : "") : ($flip ? "180" : "v")}]
    if {$kind eq "n"} {
        set y [expr {$edge - [dict get $info y1]}]
        set gy0 [expr {$edge - ([dict get $info y1] - [dict get $info y0])}]
        set gy1 $edge
        set pady [expr {$y + [dict get $info pad]}]
    } else {
        set y [expr {$edge + [dict get $info y1]}]
        set gy0 $edge
        set gy1 [expr {$edge + ([dict get $info y1] - [dict get $info y0])}]
        set pady [expr {$y - [dict get $info pad]}]
    }
    box values 0 0 0 0
    if {$transform eq ""} {
        getcell $name child 0 0 parent [um $x] [um $y]
    } else {
        getcell $name child 0 0 parent [um $x] [um $y] $transform
    }
    identify $inst

    # stripes to the source and drain tracks
    set sign [expr {$flip ? -1 : 1}]
    for {set j 0} {$j <= $nf} {incr j} {
        set cx [expr {$x + $sign * ($j - $nf / 2.0) * $pitch}]
        set net [expr {($j + $nf) % 2 == 0 ? $source : $drain}]
        set ty [dict get $sdtracks $net]
        if {$kind eq "n"} {
            vwire m1 $cx [expr {$ty - 0.13}] [expr {$gy0 + 0.3}] 0.23
        } else {
            vwire m1 $cx [expr {$gy1 - 0.3}] [expr {$ty + 0.13}] 0.23
        }
        via1 $cx $ty
        reach $ty $cx
    }

    # gate strap and stub to the gate track
    set padx0 [expr {$x + $sign * [dict get $info padx0]}]
    set padx1 [expr {$x + $sign * [dict get $info padx1]}]
    rect m1 [expr {$padx0 - 0.06}] [expr {$pady - 0.115}] [expr {$padx1 + 0.06}] [expr {$pady + 0.115}]
    set gx [expr {$x + $gatex}]
    set ty [dict get $gatetracks $gate]
    vwire m1 $gx $pady $ty 0.23
    via1 $gx $ty
    reach $ty $gx
    return [list $gy0 $gy1]
}

# Points that a track must reach, by the track's height
set reached [dict create]
proc reach {y x} {
    global reached
    dict lappend reached [format %.3f $y] $x
}

# Draw a track over its points, or out to a cell edge
proc track {y {from ""} {to ""}} {
    global reached
    set xs [dict get $reached [format %.3f $y]]
    if {$from eq ""} { set from [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] }
    if {$to eq ""} { set to [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] }
    hwire m2 $y $from $to
}

# Substrate and well taps, a vertical strip with a stripe to its track
proc tap {kind x y0 y1 track} {
    set contact [expr {$kind eq "p" ? "psc" : "nsc"}]
    set diff [expr {$kind eq "p" ? "psd" : "nsd"}]
    rect $contact [expr {$x - 0.085}] $y0 [expr {$x + 0.085}] $y1
    rect li [expr {$x - 0.085}] [expr {$y0 - 0.08}] [expr {$x + 0.085}] [expr {$y1 + 0.08}]
    rect $diff [expr {$x - 0.085}] [expr {$y0 - 0.12}] [expr {$x + 0.085}] [expr {$y1 + 0.12}]
    rect mcon [expr {$x - 0.085}] $y0 [expr {$x + 0.085}] $y1
    if {$track < $y0} {
        vwire m1 $x [expr {$track - 0.13}] [expr {$y1 + 0.06}] 0.23
    } else {
        vwire m1 $x [expr {$y0 - 0.06}] [expr {$track + 0.13}] 0.23
    }
    via1 $x $track
}

# Delay cell
# Tracks: below the n row (sd), between the rows (gate) and above the p row (top)
set cell_width 31.5
set below {vss 0.8 vdd 1.4 vreg 2.0 bot0_p 2.6 bot1_p 3.2 bot0_n 3.8 bot1_n 4.4 out_p 5.0 out_n 5.6}
# Neighbouring gate tracks carry phases 22.5 degrees apart, or the band lines
# between the halves, because a track beside its complement would see twice its
# coupling. The order is mirrored about the band lines.
set gates {out_p 12.2 in_p 12.8 pre_p 13.4 cap_on0 14.0 cap_on1 14.6 pre_n 15.2 in_n 15.8 out_n 16.4}
set above {vreg 23.0 out_p 23.6 out_n 24.2}
set n_edge 10.9
set p_edge 17.4
set column {3.4 7.17 10.3 13.75 16.88 20.645}
lassign $column c1 c2 c3 c4 c5 c6
set vreg_link 30.9

set current ring_cell
load ring_cell
box values 0 0 0 0

# n row: main and cross-coupled devices, band switches, open-plate holds
mos mn_p xmn_p [dict get $fingers xmn_p] $c1 $n_edge n out_p vss in_n 0 $below $gates
mos mx_np xmx_np [dict get $fingers xmx_np] $c2 $n_edge n out_p vss out_n 0 $below $gates
mos ms0_p xms0_p [dict get $fingers xms0_p] 9.4 $n_edge n bot0_p vss cap_on0 0 $below $gates
mos ms1_p xms1_p [dict get $fingers xms1_p] 11.0 $n_edge n bot1_p vss cap_on1 0 $below $gates
mos ms0_n xms0_n [dict get $fingers xms0_n] 12.6 $n_edge n bot0_n vss cap_on0 0 $below $gates
mos ms1_n xms1_n [dict get $fingers xms1_n] 14.2 $n_edge n bot1_n vss cap_on1 0 $below $gates
mos mx_nn xmx_nn [dict get $fingers xmx_nn] $c5 $n_edge n out_n vss out_p 0 $below $gates
mos mn_n xmn_n [dict get $fingers xmn_n] $c6 $n_edge n out_n vss in_p 0 $below $gates

# holds in pairs that share the vreg contact
set hold_pitch [expr {[dict get $sizes xmh0_p l] + 0.29}]
mos mh0_p xmh0_p 1 24.4 $n_edge n bot0_p vreg cap_on0 0 $below $gates
mos mh1_p xmh1_p 1 [expr {24.4 + $hold_pitch}] $n_edge n bot1_p vreg cap_on1 0 $below $gates 1
mos mh0_n xmh0_n 1 27.77 $n_edge n bot0_n vreg cap_on0 0 $below $gates
mos mh1_n xmh1_n 1 [expr {27.77 + $hold_pitch}] $n_edge n bot1_n vreg cap_on1 0 $below $gates 1

# band stubs on through the n half of the gate tracks
# The band stubs rise from the n row and would otherwise cross only the out_p,
# in_p and pre_p tracks, about 1.5 fF more on each p phase than on its
# complement. Open metal1 extensions make the crossings the same on both halves.
set cap_stubs [list 9.4 11.0 12.6 14.2 24.4 [expr {24.4 + $hold_pitch}] 27.77 [expr {27.77 + $hold_pitch}]]
foreach x $cap_stubs { vwire m1 $x [dict get $gates cap_on0] 16.7 0.23 }

# p row: main, precharge and cross-coupled devices
mos mp_p xmp_p [dict get $fingers xmp_p] $c1 $p_edge p out_p vreg in_n 0 $above $gates
mos mx_pp xmx_pp [dict get $fingers xmx_pp] $c2 $p_edge p out_p vreg out_n 0 $above $gates
mos mq_p xmq_p [dict get $fingers xmq_p] $c3 $p_edge p out_p vreg pre_n 0 $above $gates
mos mq_n xmq_n [dict get $fingers xmq_n] $c4 $p_edge p out_n vreg pre_p 0 $above $gates
mos mx_pn xmx_pn [dict get $fingers xmx_pn] $c5 $p_edge p out_n vreg out_p 0 $above $gates
mos mp_n xmp_n [dict get $fingers xmp_n] $c6 $p_edge p out_n vreg in_p 0 $above $gates

# wells and taps
rect nwell 0.2 16.9 23.7 22.6
tap n 0.7 17.6 21.9 23.0
tap n 23.3 17.6 21.9 23.0
rect nwell 22.6 9.9 30.3 11.6
tap n 23.2 10.3 10.8 1.4
tap p 0.7 6.6 10.6 0.8
tap p 8.35 7.2 10.6 0.8
tap p 15.5 7.2 10.6 0.8

# band capacitors in a row above the p tracks
# The top plate is taken down on metal4 to the output track, and the bottom
# plate on metal3 to its track below the n row.
set cap_bottom 26.0
set plate_left 0.8
set m3_columns {}
set top_stacks {}
foreach {inst sizekey out bot} {c0_p xc0_p out_p bot0_p c1_p xc1_p out_p bot1_p c0_n xc0_n out_n bot0_n c1_n xc1_n out_n bot1_n} {
    set info [capdef [dict get $sizes $sizekey w] [dict get $sizes $sizekey l]]
    lassign [dict get $info plate] px0 py0 px1 py1
    lassign [dict get $info cap] cx0 cy0 cx1 cy1
    set x [expr {$plate_left - $px0}]
    set y [expr {$cap_bottom - $cy0}]
    box values 0 0 0 0
    getcell [dict get $info name] child 0 0 parent [um $x] [um $y]
    identify $inst

    set drop [expr {$plate_left + 0.3}]
    lappend m3_columns $drop
    vwire m3 $drop [dict get $below $bot] [expr {$y + $py0 + 0.3}]
    via2 $drop [dict get $below $bot]
    reach [dict get $below $bot] $drop

    set top_x [expr {$x + ($cx0 + $cx1) / 2.0}]
    lappend top_stacks $top_x
    set top_y [dict get $above $out]
    vwire m4 $top_x $top_y [expr {$y + ($cy0 + $cy1) / 2.0}] 0.6
    via3 $top_x $top_y
    via2 $top_x $top_y
    rect m3 [expr {$top_x - 0.35}] [expr {$top_y - 0.2}] [expr {$top_x + 0.35}] [expr {$top_y + 0.2}]
    reach $top_y $top_x
    if {![info exists link_x($out)]} { set link_x($out) $top_x }

    set plate_left [expr {$x + $px1 + 1.4}]
}

# outputs joined across the channels, and vreg
# The out_n link shares its first top plate's stack, which keeps the tracks
# below and above the rows short. The out_p link stands at the gate stub of
# out_n instead, so that the out_p and out_n gate tracks start together.
set link_x(out_p) $c2
foreach net {out_p out_n} {
    set x $link_x($net)
    set ys [list [dict get $below $net] [dict get $gates $net] [dict get $above $net]]
    vwire m3 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
    foreach y $ys { via2 $x $y; reach $y $x }
}
vwire m3 $vreg_link [dict get $below vreg] [dict get $above vreg]
via2 $vreg_link [dict get $below vreg]
via2 $vreg_link [dict get $above vreg]
lappend m3_columns $link_x(out_p) $link_x(out_n) $vreg_link

# tracks
foreach net {vss vdd vreg} { hwire m2 [dict get $below $net] 0 $cell_width }
foreach net {bot0_p bot1_p bot0_n bot1_n out_p} { track [dict get $below $net] }

# out_n and pre_n run on past their last via
# In ring_cell alone out_n and pre_n carry 0.4 fF less each than out_p and
# pre_p, because the n half has fewer taps and crossings. These open ends were
# sized with the phases bench, which balanced at about 0.9 fF more on each n
# phase.
set out_n_extra 3.0
set pre_n_extra 1.5
set xs [dict get $reached [format %.3f [dict get $below out_n]]]
track [dict get $below out_n] [expr {[tcl::mathfunc::min {*}$xs] - 0.3 - $out_n_extra}]
foreach net {cap_on0 cap_on1 in_p in_n} { hwire m2 [dict get $gates $net] 0 $cell_width }

# run both phases of a pair over the same length
proc span {nets} {
    global reached gates
    set xs {}
    foreach net $nets { lappend xs {*}[dict get $reached [format %.3f [dict get $gates $net]]] }
    return [list [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]]
}
lassign [span {pre_p pre_n}] -> pre_end
lassign [span {out_p out_n}] out_start
track [dict get $gates pre_p] 0 $pre_end
track [dict get $gates pre_n] 0 [expr {$pre_end + $pre_n_extra}]
foreach net {out_p out_n} { track [dict get $gates $net] $out_start $cell_width }
hwire m2 [dict get $above vreg] 0 $cell_width
foreach net {out_p out_n} { track [dict get $above $net] }
set out_p_first [tcl::mathfunc::min {*}[dict get $reached [format %.3f [dict get $below out_p]]]]

# Supply bars, fed at the cell's centre
# The ring's trunks reach every cell at its centre, which the mirrored lower row
# keeps in place, so each cell sees the same trunk. vss spreads along a metal3
# bar over a metal2 track widened away from the rows, vreg along a metal4 bar
# over the p row. The vss bar starts 2.8 um in, clear of the p0 kick riser
# under cell 0.
set centre [expr {$cell_width / 2.0}]
set vss_bar {2.8 -0.9 31.2 0.5}
lassign $vss_bar bx0 by0 bx1 by1
rect m2 $bx0 $by0 $bx1 [expr {[dict get $below vss] + 0.18}]
rect m3 $bx0 $by0 $bx1 $by1
set feed_half 1.0
rect via2 [expr {$bx0 + 0.2}] [expr {$by0 + 0.2}] [expr {$centre - $feed_half - 0.6}] [expr {$by1 - 0.2}]
rect via2 [expr {$centre + $feed_half + 0.6}] [expr {$by0 + 0.2}] [expr {$bx1 - 0.2}] [expr {$by1 - 0.2}]
rect via3 [expr {$centre - $feed_half}] [expr {$by0 + 0.2}] [expr {$centre + $feed_half}] [expr {$by1 - 0.2}]
rect m4 [expr {$centre - $feed_half - 0.1}] $by0 [expr {$centre + $feed_half + 0.1}] $by1

set vreg_bar {0.4 22.4 31.1 23.1}
lassign $vreg_bar bx0 by0 bx1 by1
rect m4 $bx0 $by0 $bx1 $by1
set vreg_stacks {}

# via stacks into the vreg bar wherever no metal3 column passes
# The bar keeps to the top edge of the p row and the vreg track keeps its
# width, because metal over the p row's drains adds to every phase (a wide
# track put 3.4 fF more on each). Each stack takes a via2 on the track and a
# via3 beside it into the bar, and keeps clear of the top plates' stacks on
# the output tracks above.
foreach {top_x} $top_stacks { lappend m3_columns [expr {$top_x - 0.05}] [expr {$top_x + 0.05}] }
set x 1.0
while {$x < $bx1 - 1.0} {
    set clear 1
    foreach column $m3_columns {
        if {$column > $x - 0.8 && $column < $x + 1.4} { set clear 0 }
    }
    if {$clear} {
        rect m3 [expr {$x - 0.2}] [expr {$by0 - 0.05}] [expr {$x + 0.8}] [expr {[dict get $above vreg] + 0.17}]
        via2 $x [dict get $above vreg]
        rect via3 [expr {$x + 0.44}] [expr {$by0 + 0.05}] [expr {$x + 0.76}] [expr {$by0 + 0.37}]
        lappend vreg_stacks $x
        set x [expr {$x + 1.6}]
    } else {
        set x [expr {$x + 0.2}]
    }
}

# the feed's via4 needs a taller piece of the bar
set vreg_feed_y [expr {$by1 - 0.59}]
rect m4 [expr {$centre - 0.59}] [expr {$by1 - 1.18}] [expr {$centre + 0.59}] $by1
rect via4 [expr {$centre - 0.59}] [expr {$vreg_feed_y - 0.59}] [expr {$centre + 0.59}] [expr {$vreg_feed_y + 0.59}]
rect m5 [expr {$centre - 0.8}] [expr {$vreg_feed_y - 0.8}] [expr {$centre + 0.8}] [expr {$vreg_feed_y + 0.8}]
save ring_cell

# Ring
# Cells 0 to 3 run left to right in the upper row and 4 to 7 right to left in
# the lower row, mirrored, at one pitch both ways. Each cell passes its input
# through to its right edge, where the next cell takes it as precharge, so
# every i-1 wire spans one pitch and every i-2 wire two.
set pitch 36.0
set current ring
load ring
box values 0 0 0 0
set right_link [expr {3 * $pitch + $cell_width}]

foreach {index column row} {0 0 1 1 1 1 2 2 1 3 3 1 4 3 0 5 2 0 6 1 0 7 0 0} {
    set y [expr {$row * $pitch}]
    box values 0 0 0 0
    if {$row} {
        getcell ring_cell child 0 0 parent [um [expr {$column * $pitch}]] [um $y]
    } else {
        getcell ring_cell child 0 0 parent [um [expr {$column * $pitch + $cell_width}]] [um $y] h
    }
    identify cell$index
}

# Join two pins through a metal3 jog at x
proc link {x_from y_from x_to y_to x} {
    hwire m2 $y_from [expr {min($x_from, $x) - 0.14}] [expr {max($x_from, $x) + 0.14}]
    via2 $x $y_from
    vwire m3 $x $y_from $y_to
    via2 $x $y_to
    hwire m2 $y_to [expr {min($x_to, $x) - 0.14}] [expr {max($x_to, $x) + 0.14}]
}

# Output of one cell to input of the next, input through to precharge
# Every gap has the same four jogs. Each phase stands beside its complement,
# whose coupling is the same for both, and the pair that switches the same way
# 22.5 degrees apart stands 1.6 um apart, so that neither is helped or held more
# than the other.
set links {in_n pre_n 0.6 in_p pre_p 1.45 out_p in_p 3.05 out_n in_n 3.9}
proc pass {x_from y_from x_to y_to direction {stub 0} {trims {}}} {
    global gates links
    foreach {from to offset} $links {
        set x [expr {$x_from + $direction * $offset}]
        set y0 [expr {$y_from + [dict get $gates $from]}]
        set y1 [expr {$y_to + [dict get $gates $to]}]
        link $x_from $y0 $x_to $y1 $x
        if {$stub == 0} continue
        set length $stub
        if {[dict exists $trims $from]} {
            set length [expr {$stub - ($stub > 0 ? 1 : -1) * [dict get $trims $from]}]
        }
        vwire m3 $x [expr {min($y0, $y1)}] [expr {min($y0, $y1) + $length}]
    }
}

# The jogs between the rows, after cells 3 and 7, run a whole pitch. The jogs
# after cells 1 and 5 get open metal3 stubs of one pitch, up from the upper row
# and down from the lower, so every phase has exactly one such wire.
# The kick pull-down and its riser put about 1.5 fF more on p0, so the stub of
# p0 is 11 um shorter. That leaves the stub of p8, its complement, without a
# neighbour at its end, so p8's stub is 12 um longer. Both were set with the
# phases bench.
set trims {in_p 11.0 in_n -12.0}

# The supply trunks cross the stub after cell 5, below the lower row, where
# they add about 0.8 fF to each of its phases, so that stub is 5 um shorter.
set lower_stub_trim 5.0
foreach column {0 1 2} {
    set stub [expr {$column == 1 ? $pitch : 0}]
    pass [expr {$column * $pitch + $cell_width}] $pitch [expr {($column + 1) * $pitch}] $pitch 1 $stub $trims
    set stub [expr {$column == 1 ? -($pitch - $lower_stub_trim) : 0}]
    pass [expr {($column + 1) * $pitch}] 0 [expr {$column * $pitch + $cell_width}] 0 -1 $stub
}
pass $right_link $pitch $right_link 0 1

# The wrap from cell 7 to cell 0 is crossed
# Its jogs keep the order of the other gaps, but the jog of p15 stands 0.2 um
# further out. Across the wrap p7 and p15 run beside each other, and cell 7
# carried about 1.5 fF more weighted load than the mean cell, besides the kick
# on p15, so its spacing ran 1.3 ps long at ff.
set wrap_spread 0.2
foreach {from to offset} $links {
    set to [string map {_p _n _n _p} $to]
    set x [expr {-$offset - ($from eq "out_n" ? $wrap_spread : 0.0)}]
    link 0 [dict get $gates $from] 0 [expr {$pitch + [dict get $gates $to]}] $x
    set wrap_x($from) $x
}

# Phase labels where each output leaves its cell
proc pin {name layer x y} {
    bx [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]
    label $name c $layer
    port make
}
foreach {index x y direction} [list 0 $cell_width $pitch 1 1 [expr {$pitch + $cell_width}] $pitch 1 \
        2 [expr {2 * $pitch + $cell_width}] $pitch 1 3 $right_link $pitch 1 \
        4 [expr {3 * $pitch}] 0 -1 5 [expr {2 * $pitch}] 0 -1 6 $pitch 0 -1 7 0 0 -1] {
    pin p$index m2 [expr {$x + 0.3 * $direction}] [expr {$y + [dict get $gates out_p]}]
    pin p[expr {$index + 8}] m2 [expr {$x + 0.3 * $direction}] [expr {$y + [dict get $gates out_n]}]
}

# Supply and band rails along both rows, strapped at the left
set outer_link [tcl::mathfunc::max {*}[lmap {from to offset} $links {set offset}]]
set rail_left [expr {-$outer_link - 7.4}]
set rail_right [expr {$right_link + $outer_link + 0.6}]
set rails [list vss [dict get $below vss] vdd [dict get $below vdd] \
    vreg [list [dict get $below vreg] [dict get $above vreg]] \
    cap_on0 [dict get $gates cap_on0] cap_on1 [dict get $gates cap_on1]]
set straps {}
foreach {net step} {vss 1.0 vdd 1.8 vreg 2.6 cap_on0 3.4 cap_on1 4.2} {
    lappend straps $net [expr {-$outer_link - 2.0 - $step}]
}
set kick_left [expr {$rail_left - 0.4}]

# vss and vreg rails reach only the decode and cell 7, and the upper vss rail
# only the p15 kick, so that no path between cells bypasses the trunks
set trunk_nets {vss vreg}
foreach row {0 1} {
    foreach {net ys} $rails {
        foreach y $ys {
            set y [expr {$row * $pitch + $y}]
            if {$net ni $trunk_nets} {
                hwire m2 $y $rail_left $rail_right
                via2 [dict get $straps $net] $y
            } elseif {$row == 0} {
                hwire m2 $y $rail_left 0.5
                via2 [dict get $straps $net] $y
            } elseif {$net eq "vss"} {
                hwire m2 $y [expr {$wrap_x(out_n) - 0.7}] 0.5
            }
        }
    }
}

# Supply trunks
# vss and vreg each reach the eight cells through a tree of equal resistance,
# fed near the middle of the ring. Level 3 runs from each pair's midpoint, in
# the gap between its two cells, to both cells' centres, level 2 from the
# row's junction to the two pair midpoints, and level 1 up and down from the
# pin to the two rows' junctions. The vss and vreg junctions stand 1.45 and
# 2.75 um either side of the ring's middle, so that the two level-1 trunks pass
# each other and neither lies over a cell's top plates, and each level-2 bar is
# wider on its longer side by the ratio of the lengths.
set middle [expr {(3 * $pitch + $cell_width) / 2.0}]
set vss_offset 1.45
set vreg_offset 2.75
set pair_xs [list [expr {$pitch / 2.0 + $centre}] [expr {2.5 * $pitch + $centre}]]
set level2_width 3.0
set level1_width 2.0
set vss_level1_width 1.6
# via4 centred on a point, wide enough for the given number of cuts
proc via4 {x y {count 1}} {
    set half [expr {0.59 + 0.8 * ($count - 1)}]
    rect via4 [expr {$x - $half}] [expr {$y - 0.59}] [expr {$x + $half}] [expr {$y + 0.59}]
    rect m4 [expr {$x - $half}] [expr {$y - 0.59}] [expr {$x + $half}] [expr {$y + 0.59}]
    rect m5 [expr {$x - $half - 0.21}] [expr {$y - 0.8}] [expr {$x + $half + 0.21}] [expr {$y + 0.8}]
}

# A metal segment is given by width and length, a via array by its cuts. cells
# is how many cells' current the segment carries.
set segments [open [file join $root build layout supply_segments.txt] w]
puts $segments "# written by layout/ring.tcl"
puts $segments "# segment layer width_um length_um cells"
puts $segments "# joint layer cuts cells"
proc segment {name layer width length cells} {
    global segments
    puts $segments [format "segment %s %s %.3f %.3f %d" $name $layer $width $length $cells]
}
proc joint {name layer cuts cells} {
    global segments
    puts $segments [format "joint %s %s %d %d" $name $layer $cuts $cells]
}

# Cuts that Magic puts in a drawn contact of this length, as its squares-grid rule does
proc cuts {length border size separation} {
    return [expr {int(floor(($length - 2 * $border + $separation) / ($size + $separation) + 1e-9))}]
}

# Each cell's own tracks and source vias, taken as carrying the whole cell's
# current, since the stacks and strips share it in a way the file does not give
proc source_vias {devices} {
    global fingers
    set count 0
    foreach device $devices { incr count [expr {[dict get $fingers $device] / 2 + 1}] }
    return $count
}
segment vss_cell_track m2 [expr {[dict get $below vss] + 0.18 - [lindex $vss_bar 1]}] [expr {$centre - [lindex $vss_bar 0]}] 1
joint vss_cell_via1 via1 [source_vias {xmn_p xmn_n xmx_np xmx_nn}] 1
segment vreg_cell_track m2 0.36 $centre 1
joint vreg_cell_via1 via1 [source_vias {xmp_p xmp_n xmq_p xmq_n xmx_pp xmx_pn}] 1
segment vss_cell_bar m3 [expr {[lindex $vss_bar 3] - [lindex $vss_bar 1]}] [expr {$centre - [lindex $vss_bar 0]}] 1
joint vss_cell_via3 via3 [expr {[cuts [expr {2 * $feed_half}] 0.06 0.2 0.2] * [cuts [expr {[lindex $vss_bar 3] - [lindex $vss_bar 1] - 0.4}] 0.06 0.2 0.2]}] 1
segment vreg_cell_bar m4 [expr {[lindex $vreg_bar 3] - [lindex $vreg_bar 1]}] [expr {$centre - [lindex $vreg_bar 0]}] 1
joint vreg_cell_via3 via3 [llength $vreg_stacks] 1
joint vreg_cell_via2 via2 [llength $vreg_stacks] 1
joint vreg_cell_via4 via4 1 1

# Level-2 widths that give both sides of a junction the same resistance
proc sides {junction width} {
    global pair_xs
    set left [expr {$junction - [lindex $pair_xs 0]}]
    set right [expr {[lindex $pair_xs 1] - $junction}]
    if {$right > $left} {
        return [list $left $width $right [expr {$width * $right / $left}]]
    }
    return [list $left [expr {$width * $left / $right}] $right $width]
}

# vss: level 3 on metal4 over the cells' metal3 bars, level 2 on metal4 below
# each row, level 1 on metal5
set vss_junction [expr {$middle - $vss_offset}]
set vss_level3 {-0.2 1.4}
set vss_level2 -2.4
set vss_level2_width 2.0
lassign [sides $vss_junction $vss_level2_width] left_length left_width right_length right_width
foreach row {0 1} {
    set y2 [expr {$row * $pitch + $vss_level2}]
    set y3 [expr {$row * $pitch + [lindex $vss_level3 0]}]
    foreach pair $pair_xs {
        hwire m4 $y3 [expr {$pair - $pitch / 2.0 - 1.1}] [expr {$pair + $pitch / 2.0 + 1.1}] [lindex $vss_level3 1]
        vwire m4 $pair [expr {$y2 - $vss_level2_width / 2.0}] $y3 $vss_level2_width
    }
    hwire m4 $y2 [expr {[lindex $pair_xs 0] - $vss_level2_width / 2.0}] $vss_junction $left_width
    hwire m4 $y2 $vss_junction [expr {[lindex $pair_xs 1] + $vss_level2_width / 2.0}] $right_width
    via4 $vss_junction $y2 2
}
vwire m5 $vss_junction [expr {$vss_level2 - 0.8}] [expr {$pitch + $vss_level2 + 0.8}] $vss_level1_width
set vss_feed [expr {$vss_level2 + $pitch / 2.0}]
segment vss_level1 m5 $vss_level1_width [expr {$pitch / 2.0}] 4
segment vss_level2_left m4 $left_width $left_length 2
segment vss_level2_right m4 $right_width $right_length 2
segment vss_level2_riser m4 $vss_level2_width [expr {[lindex $vss_level3 0] - $vss_level2}] 2
segment vss_level3 m4 [lindex $vss_level3 1] [expr {$pitch / 2.0}] 1
joint vss_junction_via4 via4 2 4

# vreg: every level on metal5, level 3 over the cells' metal4 bars and level 2
# over the vss bars, where no phase lies below. Level 2 runs out to both ends
# of each row, and level 3 over both cells of its pair but their last 3.5 um,
# clear of the level-1 trunks, so that every cell lies under the same metal5.
# Where the lower row's level 2 passes the vss trunk it drops to metal4 for a
# bridge. The same bridge stands on the other side of the junction, and in the
# upper row, so that every branch is alike.
set vreg_junction [expr {$middle + $vreg_offset}]
set vreg_level3 [list $vreg_feed_y 1.6]
set vreg_level2 0.8
set bridge 8.8
set bridge_width 2.4
lassign [sides $vreg_junction $level2_width] left_length left_width right_length right_width
set left_width [expr {$level2_width * max(1.0, ($left_length - $bridge) / ($right_length - $bridge))}]
set right_width [expr {$level2_width * max(1.0, ($right_length - $bridge) / ($left_length - $bridge))}]
foreach row {0 1} {
    set y2 [expr {$row * $pitch + $vreg_level2}]
    set y3 [expr {$row * $pitch + [lindex $vreg_level3 0]}]
    foreach pair $pair_xs {
        hwire m5 $y3 [expr {$pair - $pitch / 2.0 - $centre + 3.5}] [expr {$pair + $pitch / 2.0 + $centre - 3.5}] [lindex $vreg_level3 1]
        vwire m5 $pair $y2 $y3 $level2_width
    }
    set bridge_left [expr {$vreg_junction - $bridge}]
    set bridge_right [expr {$vreg_junction + $bridge}]
    hwire m5 $y2 0.4 $bridge_left $left_width
    hwire m4 $y2 $bridge_left $bridge_right $bridge_width
    hwire m5 $y2 $bridge_right [expr {3 * $pitch + $cell_width - 0.4}] $right_width
    via4 $bridge_left $y2 2
    via4 $bridge_right $y2 2
    via4 $vreg_junction $y2 2
}
vwire m5 $vreg_junction [expr {$vreg_level2 - 0.8}] [expr {$pitch + $vreg_level2 + 0.8}] $level1_width
set vreg_feed [expr {$vreg_level2 + $pitch / 2.0}]
segment vreg_level1 m5 $level1_width [expr {$pitch / 2.0}] 4
segment vreg_level2_left m5 $left_width [expr {$left_length - $bridge}] 2
segment vreg_level2_right m5 $right_width [expr {$right_length - $bridge}] 2
segment vreg_level2_bridge m4 $bridge_width $bridge 2
segment vreg_level2_riser m5 $level2_width [expr {[lindex $vreg_level3 0] - $vreg_level2}] 2
segment vreg_level3 m5 [lindex $vreg_level3 1] [expr {$pitch / 2.0}] 1
joint vreg_junction_via4 via4 2 4
joint vreg_bridge_via4 via4 2 2

# Start-up and band decode, below the lower row
# Tracks as in the cell: sd below the n row, gates between, top above the p row.
set base -22.0
proc shift {tracks} {
    global base
    set shifted {}
    foreach {net y} $tracks { lappend shifted $net [expr {$base + $y}] }
    return $shifted
}
set s_below [shift {vss 0.8 vreg_low 1.4 vreg_ok 2.0 reg_en_b 2.6 kick 3.2 cap_on0 3.8 cap_on1 4.4}]
set s_gates [shift {band0 7.8 band1 8.4 vreg 9.0 vreg_low 9.6 reg_en 10.2 vreg_ok 10.8 reg_en_b 11.4 vss 12.0}]
set s_above [shift {vdd 15.4 cap_on0 16.0 cap_on1 16.6 vreg_low 17.2 vreg_ok 17.8 reg_en_b 18.4 kick 19.0 kick_s 19.6}]
set s_n_edge [expr {$base + 6.6}]
set s_p_edge [expr {$base + 13.0}]
set s_links {vreg_low 20.0 vreg_ok 20.8 reg_en_b 21.6}
set s_right 22.0

# tracks, the strapped nets reaching the straps and the kick line beyond
foreach channel [list $s_below $s_gates $s_above] {
    foreach {net y} $channel {
        set x0 [expr {[dict exists $straps $net] ? $rail_left : 0.0}]
        if {$net eq "kick"} { set x0 $kick_left }
        hwire m2 $y $x0 $s_right
    }
}

# inverter pairs share a gate stub
set decode {
    1.4 xmb0_n xmb0_p cap_on0 vss cap_on0 vdd band0
    2.8 xmb1_n xmb1_p cap_on1 vss cap_on1 vdd band1
    4.2 xmo_n xmo_p vreg_ok vss vreg_ok vdd vreg_low
    5.6 xme_n xme_p reg_en_b vss reg_en_b vdd reg_en
}
foreach {x n_name p_name n_drain n_source p_drain p_source gate} $decode {
    mos [string range $n_name 1 end] $n_name 1 $x $s_n_edge n $n_drain $n_source $gate 0 $s_below $s_gates
    mos [string range $p_name 1 end] $p_name 1 $x $s_p_edge p $p_drain $p_source $gate 0 $s_above $s_gates
}

# nor2 of vreg_ok and reg_en_b, parallel n and series p
mos mh_n1 xmh_n1 1 7.0 $s_n_edge n kick vss vreg_ok 0 $s_below $s_gates
mos mh_p1 xmh_p1 1 7.0 $s_p_edge p kick_s vdd vreg_ok 0 $s_above $s_gates
mos mh_n2 xmh_n2 1 8.4 $s_n_edge n kick vss reg_en_b 0 $s_below $s_gates
mos mh_p2 xmh_p2 1 8.4 $s_p_edge p kick kick_s reg_en_b 0 $s_above $s_gates

# vreg detector, a long weak p load on an lvt n
mos md_n xmd_n 1 10.2 $s_n_edge n vreg_low vss vreg 0 $s_below $s_gates
mos md_p xmd_p 1 14.8 $s_p_edge p vreg_low vdd vss 0 $s_above $s_gates

rect nwell -0.3 [expr {$base + 12.5}] 19.9 [expr {$base + 15.0}]
tap n 0.3 [expr {$base + 13.2}] [expr {$base + 14.5}] [dict get $s_above vdd]
tap n 19.5 [expr {$base + 13.2}] [expr {$base + 14.5}] [dict get $s_above vdd]
tap p 0.3 [expr {$base + 5.8}] [expr {$base + 6.4}] [dict get $s_below vss]

# join the decode's channels
foreach {net x} $s_links {
    set ys [list [dict get $s_below $net] [dict get $s_gates $net] [dict get $s_above $net]]
    vwire m3 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
    foreach y $ys { via2 $x $y }
}

# straps from the decode to both rows
foreach {net x} $straps {
    set ys {}
    foreach channel [list $s_below $s_gates $s_above] {
        if {[dict exists $channel $net]} { lappend ys [dict get $channel $net] }
    }
    foreach y $ys { via2 $x $y }
    set row [expr {$net in $trunk_nets ? 0 : $pitch}]
    foreach y [dict get $rails $net] { lappend ys [expr {$row + $y}] }
    vwire m3 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}

# Start-up kick on p0 and p15, between the rows
# Each pull-down sits under the upper row, its source on that row's vss rail.
# The p15 drain takes a short stub to the wrap jog beside it, and the p0 drain
# rises 5 um to the out_p track of cell 0, the shortest way onto p0. Their body
# is tied through the cells' taps, a few um away, because a tap here would
# crowd the cells' own vias on the rail.
set kick_line [expr {$pitch - 3.5}]
set kick_drain [expr {$pitch + 0.1}]
set kick_edge [expr {$pitch - 2.4}]
set upper_vss [expr {$pitch + [dict get $rails vss]}]
hwire m2 $kick_line $kick_left [expr {$cell_width + 4.0}]
vwire m3 [expr {$kick_left + 0.2}] [dict get $s_below kick] $kick_line
foreach y [list [dict get $s_below kick] [dict get $s_above kick] $kick_line] { via2 [expr {$kick_left + 0.2}] $y }

# The riser stands 1.05 um left of cell 0's first out_p via, whatever the
# devices' lengths, which keeps its metal3 between the first bottom-plate drop
# and the vss bar. The pull-down stands 0.45 um further left, clear of the
# cell's first source stripe, which runs down to the vss track.
set riser [expr {$out_p_first - 1.05}]
foreach {inst sizekey net x jog} [list mk15 xmk15 p15 [expr {$wrap_x(out_n) + 0.5}] $wrap_x(out_n) mk0 xmk0 p0 [expr {$riser - 0.45}] $riser] {
    mos $inst $sizekey 1 $x $kick_edge p $net vss kick 0 [list $net $kick_drain vss $upper_vss] [list kick $kick_line]
    hwire m2 $kick_drain [expr {min($x, $jog) - 0.14}] [expr {max($x, $jog) + 0.14}]
    via2 $jog $kick_drain
}

# p0 rises to the output track below the upper row's cell 0
set p0_track [expr {$pitch + [dict get $below out_p]}]
vwire m3 $riser $kick_drain $p0_track
via2 $riser $p0_track
hwire m2 $p0_track [expr {$riser - 0.14}] $out_p_first

# Supply, band and enable labels
pin vss m5 $vss_junction $vss_feed
pin vdd m2 [expr {$rail_left + 0.2}] [dict get $rails vdd]
pin vreg m5 $vreg_junction $vreg_feed
pin band0 m2 [expr {$s_right - 0.2}] [dict get $s_gates band0]
pin band1 m2 [expr {$s_right - 0.2}] [dict get $s_gates band1]
pin reg_en m2 [expr {$s_right - 0.2}] [dict get $s_gates reg_en]

close $segments
save ring
gds write ring.gds
puts "ring layout written"
quit -noprompt
