# scarlet_cone: the drawn blocks on a fixed floorplan, joined by straight
# wires, with the ports on the edge and a LEF beside the GDS.
#
# Floorplan (um, origin at the feedback block's origin):
#
#    bias_ref (mirrored) | range_sense (flipped) | follower (turned) pd_sink
#                        |                       | loop_amp
#                        |                       | feedback
#
# The loop's two sensitive nets are short and cross no logic net:
#   PD: feedback's PD bus (top) and loop_amp's input strip (bottom) face each
#       other across a 1.65 um gap and are joined there; the strap in the gap
#       leaves to the right edge, and one metal4 spine climbs to pd_sink.
#   VG: one metal4 spine at x = 38 climbs from feedback's VG track through
#       loop_amp's VG strip to pd_sink's VG gate, with a 9 um metal1 stub to
#       the follower's gate.
# RANGE reaches loop_amp on its left and feedback from below, and ABOVE leaves
# range_sense at the top edge: neither comes near PD or VG. Bias lines cross
# logic nets only at right angles on other metals. Horizontal routes outside
# the blocks are metal3, those over range_sense and the follower metal4;
# supplies are metal5 rails along the top and bottom edges.

drc off
crashbackups stop

set blocks {bias_ref loop_amp feedback follower pd_sink range_sense}

# Each block from its own GDS; its generated device cells are renamed after
# the block, since two blocks' generators may give one name to different cells.
foreach blk $blocks {
    gds read build/layout/$blk.gds
    foreach c [cellname list allcells] {
        if {$c ne "(UNNAMED)" && ![string match blk_* $c] && [lsearch $blocks $c] < 0} {
            cellname rename $c blk_${blk}_$c
        }
    }
    load $blk
    select top cell
    set bbox($blk) [box values]
}

load scarlet_cone -silent

# edges of the macro
set xl -189.0
set xr 95.0
set yb 0.0
set yt 109.0

# HELPERS

source layout/helpers.tcl

proc via4 {x y} {
    patch m4 $x $y 0.59 0.59
    patch m5 $x $y 0.71 0.71
    patch via4 $x $y 0.59 0.59
}

# stacked vias from metal `from` up to metal `to`
proc stack {x y from to} {
    for {set n $from} {$n < $to} {incr n} { via$n $x $y }
    # a metal3 or metal4 pad between two vias is grown to the minimum area
    for {set n [expr {max($from + 1, 3)}]} {$n < $to} {incr n} { patch m$n $x $y 0.25 0.25 }
}

# straight wires: horizontal at y from x1 to x2, vertical at x from y1 to y2,
# square ended so that two wires meeting at a corner overlap, and cut at the
# macro's edge
set width {m1 0.3 m2 0.3 m3 0.34 m4 0.4 m5 1.6}
proc hwire {layer y x1 x2} {
    set h [expr {[dict get $::width $layer] / 2.0}]
    set a [expr {max(min($x1, $x2) - $h, $::xl)}]
    set b [expr {min(max($x1, $x2) + $h, $::xr)}]
    rect $layer $a [expr {$y - $h}] $b [expr {$y + $h}]
}
proc vwire {layer x y1 y2} {
    set h [expr {[dict get $::width $layer] / 2.0}]
    set a [expr {max(min($y1, $y2) - $h, $::yb)}]
    set b [expr {min(max($y1, $y2) + $h, $::yt)}]
    rect $layer [expr {$x - $h}] $a [expr {$x + $h}] $b
}

# A block with its own origin at (ox, oy): N as drawn, FX mirrored left to
# right, FY upside down, R180 turned half round.
proc block {blk orient ox oy} {
    lassign $::bbox($blk) x1 y1 x2 y2
    set s [cif scale out]
    foreach v {x1 y1 x2 y2} { set $v [expr {[set $v] * $s}] }
    box values 0 0 0 0
    getcell $blk
    switch $orient {
        N    { set l [expr {$ox + $x1}]; set b [expr {$oy + $y1}] }
        FX   { sideways; set l [expr {$ox - $x2}]; set b [expr {$oy + $y1}] }
        FY   { upsidedown; set l [expr {$ox + $x1}]; set b [expr {$oy - $y2}] }
        R180 { sideways; upsidedown; set l [expr {$ox - $x2}]; set b [expr {$oy - $y2}] }
    }
    move to [um $l] [um $b]
    select clear
}

# PLACEMENT (block origins)

block feedback    N    0        30.0
block loop_amp    N    0        48.2     ;# 1.65 um above feedback's top edge
block pd_sink     N    36.95    67.3     ;# VG port on the VG spine, PD port on the PD spine
block follower    R180 26.7     77.0     ;# VG port at its lower right, OUT at the top; its
                                         ;# deep n-well 4.5 um from loop_amp's and pd_sink's n-wells
block range_sense FY   -70.0    97.24    ;# SENSE, VBN_SENSE and VDD at the bottom
block bias_ref    FX   -78.17   10.0     ;# ports on the right edge, toward range_sense

# PD
# feedback's PD bus (y 35.37..38.10) up to loop_amp's input strip (42.80..43.06)
rect m2 44.5 37.9 55.0 43.0
# strap in the gap to the right edge, where PD is the macro's port
hwire m2 41.4 44.5 $xr
pin PD m2 [expr {$xr - 0.15}] 41.4
# spine through loop_amp to pd_sink's PD port (44.865..45.145 at y 67.0)
stack 45.0 41.4 2 4
vwire m4 45.0 41.4 66.1
stack 45.0 66.1 2 4
rect m2 44.865 66.0 45.145 67.6

# VG
# feedback's VG track (y 28.43..28.77) to loop_amp's lower VG strip (51.05..51.35)
via3 38.0 28.6
vwire m4 38.0 28.6 66.1
stack 38.0 51.2 2 4
# on to pd_sink's VG gate (x 37.77..38.23 from y 67.0) and the follower's
# (x 23.7..29.7 from y 69.255)
stack 38.0 66.1 1 4
hwire m1 66.1 26.7 38.0
rect m1 37.77 66.0 38.23 67.3
rect m1 26.45 66.0 26.95 69.5

# RANGE
# range_sense's RANGE (x -32.53..-32.24 at its top, 97.54) to the top edge
rect m1 -32.53 97.3 -32.24 98.6
stack -32.385 98.3 1 4
vwire m4 -32.385 98.3 $yt
pin RANGE m4 -32.385 [expr {$yt - 0.2}]
# over to the left of the core and down
hwire m3 98.3 -32.385 -27.6
vwire m3 -27.6 19.5 98.3
# loop_amp's RANGE (x 1.855..2.145, y 43.47..45.80) from its left
hwire m1 44.7 -1.3 2.145
stack -1.0 44.7 1 3
hwire m3 44.7 -27.6 -1.0
# feedback's RANGE track (x 23.13..45.37, y 22.63..22.97) from below, 2 um
# under its large capacitor's bottom plate
hwire m3 19.5 -27.6 23.3
vwire m3 23.3 19.5 22.9

# ABOVE: range_sense's ABOVE (x -29.955..-29.675) straight up to the top edge
vwire m2 -29.815 97.3 $yt
pin ABOVE m2 -29.815 [expr {$yt - 0.2}]

# SENSE: feedback's SENSE track (to x 82.3 at y 35.0) to range_sense's SENSE
# (x -52.59..-52.31, bottom edge 14.0), under the core
hwire m3 35.0 82.0 89.7
via3 89.5 35.0
vwire m4 89.5 12.0 35.0
via3 89.5 12.0
hwire m3 12.0 -52.45 89.7
rect m2 -52.59 11.8 -52.31 14.3
via2 -52.45 12.0

# OUT: the follower's OUT (x 26.56..26.84, top edge 84.745) up to the top edge
rect m1 26.55 84.5 26.85 85.6
stack 26.7 85.4 1 2
vwire m2 26.7 85.4 $yt
pin OUT m2 26.7 [expr {$yt - 0.2}]

# SINK_ON: pd_sink's SINK_ON (metal3 at its right edge, y 78.6) to the right edge
hwire m3 78.6 72.0 $xr
pin SINK_ON m3 [expr {$xr - 0.15}] 78.6

# BIAS LINES from bias_ref's ports at x -78.0 (metal3 at y 19.8, 20.5, 21.9, 81.9)
# VBN_SENSE down and under range_sense's bottom edge to its port (x -61.19..-60.91)
hwire m3 19.8 -78.2 -74.8
via3 -75.0 19.8
vwire m4 -75.0 12.8 19.8
via3 -75.0 12.8
hwire m3 12.8 -75.2 -60.9
rect m2 -61.19 12.6 -60.91 14.3
via2 -61.05 12.8
# VBN up beside range_sense, over it on metal4 to the follower (x 19.46..19.74
# from y 69.255), and over the top to pd_sink (x 53.855..54.135 from y 67.0),
# clear of pd_sink's capacitor
hwire m3 21.9 -78.2 -71.8
via3 -72.0 21.9
vwire m4 -72.0 21.9 100.5
hwire m4 66.3 -72.0 19.6
stack 19.6 66.3 1 4
rect m1 19.46 66.1 19.74 69.5
via3 -72.0 100.5
hwire m3 100.5 -72.0 76.2
via3 76.0 100.5
vwire m4 76.0 66.6 100.5
hwire m4 66.6 53.995 76.0
stack 53.995 66.6 2 4
rect m2 53.855 66.5 54.135 67.6
# VBP_SENSE up beside range_sense and over its top to its port (x -46.9..-46.62)
hwire m3 20.5 -78.2 -73.3
via3 -73.5 20.5
vwire m4 -73.5 20.5 99.6
via3 -73.5 99.6
hwire m3 99.6 -73.5 -46.6
rect m2 -46.9 97.3 -46.62 99.8
via2 -46.76 99.6
# VBP up and over the top, down over the follower to loop_amp's VBP strip
# (x 6.665..78.555, y 55.945..56.175) and down to pd_sink's VBP (x 42.62..42.88
# at its top edge, 84.7)
hwire m3 81.9 -78.2 -76.4
via3 -76.6 81.9
vwire m4 -76.6 81.9 101.5
via3 -76.6 101.5
hwire m3 101.5 -76.6 42.75
via3 8.5 101.5
vwire m4 8.5 70.0 101.5
via3 8.5 70.0
vwire m3 8.5 56.06 70.0
stack 8.5 56.06 1 3
via3 42.75 101.5
vwire m4 42.75 85.3 101.5
rect m1 42.62 84.4 42.88 85.5
stack 42.75 85.3 1 4

# SUPPLIES: metal5 rails, VDD and VSS along the top and along the bottom
set vddTop 104.8
set vssTop 108.0
set vssBot 0.8
set vddBot 4.0
foreach {y} [list $vddTop $vssTop $vssBot $vddBot] { hwire m5 $y $xl $xr }
# the rails of a net joined at the ends, on metal4 under the other rail
# (VSS at the left end, down bias_ref's far side, VDD at the right end)
vwire m4 -186.97 $vssBot $vssTop
via4 -186.97 $vssBot
via4 -186.97 $vssTop
vwire m4 93.0 $vddBot $vddTop
via4 93.0 $vddBot
via4 93.0 $vddTop
pin VDD m5 [expr {$xl + 0.5}] $vddTop
pin VSS m5 [expr {$xl + 0.5}] $vssTop

# a metal4 drop from a block's supply point to a rail
proc drop {x y rail} {
    vwire m4 $x [expr {min($y, $rail)}] [expr {max($y, $rail)}]
    via4 $x $rail
}

# bias_ref: its VDD and VSS strips tapped at their far ends, inside the block
via3 -179.57 81.2
drop -179.57 81.2 $vddTop
via3 -186.97 17.0
# range_sense: VDD at its bottom (x -39.2..-38.9), VSS at its top (x -59.8..-59.5)
rect m1 -39.2 13.2 -38.9 14.5
stack -39.05 13.4 1 4
drop -39.05 13.4 $vddBot
rect m1 -59.8 97.3 -59.5 98.6
stack -59.65 98.3 1 4
drop -59.65 98.3 $vssTop
# loop_amp: VDD strap tapped at x 85.7; VSS rail (y 42.3..42.53) down into the gap
stack 85.7 60.0 1 4
drop 85.7 60.0 $vddTop
rect m1 42.85 41.2 43.15 42.4
stack 43.0 41.4 1 4
drop 43.0 41.4 $vssBot
# feedback: VDD plate tapped at (60, 32.8); its VSS ring tap (37.735, 26.05) on
# metal3 over to the VSS drop at x 43
stack 60.0 32.8 2 4
drop 60.0 32.8 $vddBot
stack 37.735 26.05 1 3
hwire m3 26.05 37.7 43.2
via3 43.0 26.05
# follower: VDD on its right edge (x 24.19..32.545, y 74.84..75.16), VSS on its left
rect m2 32.3 74.84 34.0 75.16
stack 33.8 75.0 2 4
drop 33.8 75.0 $vddTop
stack -25.2 79.0 1 4
drop -25.2 79.0 $vssTop
# pd_sink: VDD at its top (x 38.8..39.1), VSS at its bottom (x 68.86..69.16)
rect m1 38.8 84.4 39.1 85.6
stack 38.95 85.4 1 4
drop 38.95 85.4 $vddTop
rect m1 68.86 65.4 69.16 67.3
stack 69.01 65.6 1 3
hwire m3 65.6 68.9 80.2
via3 80.0 65.6
drop 80.0 65.6 $vssTop

# the macro's outline, for the LEF
# (in lambda, 0.01 um on this kit's grid)
property FIXED_BBOX "[expr {round($xl / 0.01)}] [expr {round($yb / 0.01)}] [expr {round($xr / 0.01)}] [expr {round($yt / 0.01)}]"

gds write build/layout/scarlet_cone.gds
cd build/layout
lef write scarlet_cone -hide
quit -noprompt
