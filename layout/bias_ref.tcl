drc off
load bias_ref -silent

# HELPERS

source layout/helpers.tcl

# guard ring (li) to a metal1 pad above or below it
proc ringlink {x pad ring half} {
    rect m1 [expr {$x - $half}] $pad [expr {$x + $half}] [expr {$ring + ($ring > $pad ? 0.145 : -0.145)}]
    patch viali $x $ring 0.085 0.085
}

# ROUTING
# Every net leaves its group on a metal2 drop to its own metal3 track in the
# channel above or below; the tracks are drawn last, over the span of their
# drops. Drops are kept in a list so that two of them in one column are caught.

set tracks [dict create]
set drops {}

proc track {channel net y} {
    dict set ::tracks $channel,$net [list $y {}]
}

proc reach {channel net x} {
    lassign [dict get $::tracks $channel,$net] y xs
    dict set ::tracks $channel,$net [list $y [lappend xs $x]]
    return $y
}

proc column {x y1 y2 {net ""}} {
    set lo [expr {min($y1, $y2)}]
    set hi [expr {max($y1, $y2)}]
    foreach drop $::drops {
        lassign $drop dx dlo dhi dnet
        if {($net eq "" || $net ne $dnet) && abs($dx - $x) < 0.45 && $lo < $dhi + 0.3 && $dlo < $hi + 0.3} {
            puts stderr "bias_ref: metal2 drops meet at x $x ($lo to $hi, $dlo to $dhi)"
        }
    }
    lappend ::drops [list $x $lo $hi $net]
    rect m2 [expr {$x - 0.14}] $lo [expr {$x + 0.14}] $hi
}

# metal1 point (or a metal2 one, with from m2) to its net's track
proc drop {x y channel net {from m1}} {
    set ty [reach $channel $net $x]
    if {$from eq "m1"} {
        via1 $x $y x
    }
    column $x $y $ty $net
    via2 $x $ty
}

# FLOORPLAN

set pitchUnit 5.43           ;# 4/4 nfet and 8/4 pfet rings, shared
set pitchPairX 3.43          ;# 10/2 nfet rings, shared
set pitchPairY 11.57
set pitchStack 2.08          ;# 0.42/20 pfet rings, shared

set yUnit 3.1                ;# 4/4 nfet row
set yPair 19.2               ;# bottom row of the pair group
set yStart 31.285            ;# XMSTART
set yStack 34.3              ;# bottom of the start-up stack
set yRes 34.6                ;# source strips
set yFilter 41.1             ;# filter strips
set yCap 45.2
set yMirror 79.8             ;# pfet row

set xUnit 3.6
set xPair 8.715
set xRes 25.8
set xFilter 33.5
set xStack 48.4
set xStart 52.4
set xCap 83.5
set xMirror 12.0
set xVbpRiser 36.9

# Channel tracks are ordered so that range_sense's two lines never run beside
# VBN or VBP, whose edges would otherwise reach the signal path.

# channel B, between the 4/4 row and the middle groups
foreach {net y} {VSS 7.0 diode_mid 7.7 diode_n_5 8.4 mirror_5 9.1 VBN_SENSE 9.8 VBP_SENSE 10.5 source_k 11.2 VBN 11.9} {
    track B $net $y
}
# channel A, between the middle groups and the pfet row
foreach {net y} {VBN_SENSE 69.8 VBP_SENSE 70.5 VDD 71.2 VBP 71.9 mirror_gate 72.6 gate_n 73.3 VBN 74.0} {
    track A $net $y
}

# PFET MIRROR ROW
# slot: device, left and right diffusion, gate. Neighbours on one net are
# joined across the shared ring; the gates of a group along the top contacts.

set mirrorRow {
    dummy   VDD VDD VDD
    scopy6  VBN_SENSE copy_5 VBP
    scopy5  copy_5 copy_4 VBP
    scopy4  copy_4 copy_3 VBP
    scopy3  copy_3 copy_2 VBP
    scopy2  copy_2 copy_1 VBP
    scopy1  copy_1 VDD VBP
    copy    VBN VDD VBP
    ref     VDD mirror_gate mirror_gate
    mir     gate_n VDD mirror_gate
    sbp1    VDD diode_p_1 VBP_SENSE
    sbp2    diode_p_1 diode_p_2 VBP_SENSE
    sbp3    diode_p_2 diode_p_3 VBP_SENSE
    sbp4    diode_p_3 diode_p_4 VBP_SENSE
    sbp5    diode_p_4 diode_p_5 VBP_SENSE
    sbp6    diode_p_5 VBP_SENSE VBP_SENSE
    dummy   VDD VDD VDD
}
set outside {VDD VBP VBN VBN_SENSE VBP_SENSE mirror_gate gate_n}

proc row {rowName list x0 y side params strip bar ringY channel outside} {
    set slot 0
    set previous {}
    set groups {}
    foreach {name left right gate} $list {
        set x [expr {$x0 + $slot * $::pitchUnit}]
        if {$name eq "dummy"} {
            set name ${rowName}_dummy$slot
        }
        place $name sky130_fd_pr__$::rowDevice($rowName) $x $y {*}$params

        # source and drain
        set yd [expr {$y + $side * ($strip - 0.6)}]
        foreach net [list $left $right] dx [list [expr {-$::stripX($rowName)}] $::stripX($rowName)] {
            set xd [expr {$x + $dx}]
            if {$dx < 0 && $previous eq $net} {
                rect m1 [expr {$xd - $::pitchUnit + 2 * $::stripX($rowName) - 0.115}] [expr {$y - 0.2}] [expr {$xd + 0.115}] [expr {$y + 0.2}]
                continue
            }
            if {$net in $outside} {
                drop $xd $yd $channel $net
            }
        }
        set previous $right

        # gate
        set yg [expr {$y + $side * $bar}]
        if {[llength $groups] && [lindex $groups end 0] eq $gate} {
            lset groups end 2 $x
        } else {
            lappend groups [list $gate $x $x]
            if {$gate in $outside} {
                drop $x $yg $channel $gate
            }
        }

        # ring to the rail, every other slot
        if {$slot % 2 == 0} {
            set xr [expr {$x + $::pitchUnit / 2}]
            set yr [expr {$y + $side * $ringY}]
            tap $xr $yr x
            drop $xr $yr $channel $::rowRail($rowName) m2
        }
        incr slot
    }

    # gates of a group joined along the far contacts
    foreach group $groups {
        lassign $group gate first last
        set yb [expr {$y - $side * $bar}]
        rect m1 [expr {$first - 1.98}] [expr {$yb - 0.115}] [expr {$last + 1.98}] [expr {$yb + 0.115}]
    }
}

array set rowDevice {mirror pfet_01v8 unit nfet_01v8}
array set rowRail {mirror VDD unit VSS}
array set stripX {mirror 2.145 unit 2.145}

row mirror $mirrorRow $xMirror $yMirror -1 {w 8 l 4} 4.0 4.32 4.83 A $outside

# The row's wells are joined into one.
rect nwell [expr {$xMirror - 2.98}] [expr {$yMirror - 5.095}] [expr {$xMirror + 16 * $pitchUnit + 2.98}] [expr {$yMirror + 5.095}]

# 4/4 NFET ROW
# The VBN diode interdigitated, then range_sense's two stacks, whose two
# bottom units meet in the middle.

set unitRow {
    dummy   VSS VSS VSS
    bn1     VBN diode_mid VBN
    bn2     diode_mid VSS VBN
    bn4     VSS diode_mid VBN
    bn3     diode_mid VBN VBN
    sbn1    VBN_SENSE diode_n_1 VBN_SENSE
    sbn2    diode_n_1 diode_n_2 VBN_SENSE
    sbn3    diode_n_2 diode_n_3 VBN_SENSE
    sbn4    diode_n_3 diode_n_4 VBN_SENSE
    sbn5    diode_n_4 diode_n_5 VBN_SENSE
    sbn6    diode_n_5 VSS VBN_SENSE
    sbn7    VSS diode_n_5 VBN_SENSE
    smir7   mirror_5 VSS VBN_SENSE
    smir6   VSS mirror_5 VBN_SENSE
    smir5   mirror_5 mirror_4 VBN_SENSE
    smir4   mirror_4 mirror_3 VBN_SENSE
    smir3   mirror_3 mirror_2 VBN_SENSE
    smir2   mirror_2 mirror_1 VBN_SENSE
    smir1   mirror_1 VBP_SENSE VBN_SENSE
    dummy   VSS VSS VSS
}

row unit $unitRow $xUnit $yUnit 1 {w 4 l 4} 2.0 2.275 2.785 B \
    {VSS VBN VBN_SENSE VBP_SENSE diode_mid diode_n_5 mirror_5}

# PAIR GROUP
# XMN1 in the middle of the eight XMK units; XMSENSE, the same unit, on the
# right of the middle row. Each row carries its nets on metal3 across the
# devices, out to columns on the left. Every gate is gate_n.

set pairRows {
    {mirror_gate source_k} {mirror_gate source_k} {mirror_gate source_k}
    {mirror_gate source_k} {VSS gate_n} {mirror_gate source_k} {detect VSS}
    {mirror_gate source_k} {mirror_gate source_k} {mirror_gate source_k}
}
set pairNames {k6 k7 k8 k4 n1 k5 sense k1 k2 k3}
set pairCols {3 4 3}
set rowTrack {source_k 3.0 mirror_gate 2.0 detect 1.0 VSS -2.0 gate_n -3.0}
# The VSS column lands on the 4/4 row's first ring drop, which is VSS too.
array set pairColumn {gate_n 4.0 mirror_gate 4.7 source_k 5.4 VSS 6.315}
set ringLeft [expr {$xPair - 1.715}]

set index 0
for {set r 0} {$r < 3} {incr r} {
    set y [expr {$yPair + $r * $pitchPairY}]
    set far [dict create]
    for {set c 0} {$c < [lindex $pairCols $r]} {incr c} {
        set x [expr {$xPair + $c * $pitchPairX}]
        place [lindex $pairNames $index] sky130_fd_pr__nfet_01v8 $x $y w 10 l 2
        foreach net [lindex $pairRows $index] dx {-1.145 1.145} {
            set xd [expr {$x + $dx}]
            rect m2 [expr {$xd - 0.14}] [expr {$y - 4.45}] [expr {$xd + 0.14}] [expr {$y + 4.45}]
            via1 $xd [expr {$y - 4.2}] x
            via1 $xd [expr {$y + 4.2}] x
            via2 $xd [expr {$y + [dict get $rowTrack $net]}]
            dict lappend far $net $xd
        }
        incr index
    }

    # metal3 across the row, from the column on the left
    dict for {net xs} $far {
        set yt [expr {$y + [dict get $rowTrack $net]}]
        if {$net eq "detect"} {
            set detectY $yt
            set detectX [lindex $xs 0]
            continue
        }
        set xc $pairColumn($net)
        rect m3 [expr {$xc - 0.17}] [expr {$yt - 0.17}] [expr {[tcl::mathfunc::max {*}$xs] + 0.17}] [expr {$yt + 0.17}]
        via2 $xc $yt
    }

    # ring to VSS
    tap $ringLeft $y x
    rect m2 [expr {$pairColumn(VSS) - 0.14}] [expr {$y - 0.13}] $ringLeft [expr {$y + 0.13}]
}

# gate contacts joined along the rows' edges, out to the gate_n column
set lastGate [expr {$xPair + 3 * $pitchPairX + 0.98}]
foreach {y1 y2} [list \
        [expr {$yPair - 5.39}] [expr {$yPair - 5.16}] \
        [expr {$yPair + 5.16}] [expr {$yPair + $pitchPairY - 5.16}] \
        [expr {$yPair + $pitchPairY + 5.16}] [expr {$yPair + 2 * $pitchPairY - 5.16}] \
        [expr {$yPair + 2 * $pitchPairY + 5.16}] [expr {$yPair + 2 * $pitchPairY + 5.39}]] {
    rect m1 [expr {$pairColumn(gate_n) - 0.16}] $y1 $lastGate $y2
    via1 $pairColumn(gate_n) [expr {($y1 + $y2) / 2}] x
}

set yPairTop [expr {$yPair + 2 * $pitchPairY}]
column $pairColumn(gate_n) [expr {$yPair - 5.4}] [reach A gate_n $pairColumn(gate_n)]
via2 $pairColumn(gate_n) [lindex [dict get $tracks A,gate_n] 0]
column $pairColumn(mirror_gate) [expr {$yPair + 2.0}] [reach A mirror_gate $pairColumn(mirror_gate)]
via2 $pairColumn(mirror_gate) [lindex [dict get $tracks A,mirror_gate] 0]
column $pairColumn(source_k) [expr {$yPairTop + 3.0}] [reach B source_k $pairColumn(source_k)]
via2 $pairColumn(source_k) [lindex [dict get $tracks B,source_k] 0]
column $pairColumn(VSS) [expr {$yPairTop + 0.13}] [reach B VSS $pairColumn(VSS)] VSS
via2 $pairColumn(VSS) [lindex [dict get $tracks B,VSS] 0]

# SOURCE RESISTOR
# Six strips: XR1 to XR4 in series between the dummies, which are tied to the
# ring at both ends. Strip pads are 2.1 um long at y = +-19.5 from the centre.

place rsource sky130_fd_pr__res_high_po_0p69 $xRes $yRes w 0.69 l 37 nx 6
set padTop [expr {$yRes + 19.5}]
set padBottom [expr {$yRes - 19.5}]
proc strip {x0 pitch n i} {
    return [expr {$x0 + ($i - ($n - 1) / 2.0) * $pitch}]
}
foreach {i1 i2 y} [list 1 2 $padTop 3 4 $padTop 2 3 $padBottom 4 5 $padBottom] {
    rect m1 [expr {[strip $xRes 1.17 6 $i1] - 0.295}] [expr {$y - 1.0}] [expr {[strip $xRes 1.17 6 $i2] + 0.295}] [expr {$y + 1.0}]
}
foreach i {0 5} {
    ringlink [strip $xRes 1.17 6 $i] [expr {$padTop + 0.9}] [expr {$yRes + 21.145}] 0.295
    ringlink [strip $xRes 1.17 6 $i] [expr {$padBottom - 0.9}] [expr {$yRes - 21.145}] 0.295
}
drop [strip $xRes 1.17 6 1] $padBottom B source_k
tap $xRes [expr {$yRes - 21.145}] x
drop $xRes [expr {$yRes - 21.145}] B VSS m2

# FILTER RESISTOR
# Five strips: XRF1 to XRF3 between two dummies, mirror_gate at the top, VBP
# at the bottom and up on its own riser beside the strips.

place rfilter sky130_fd_pr__res_high_po_0p35 $xFilter $yFilter w 0.35 l 50 nx 5
set padTop [expr {$yFilter + 26.0}]
set padBottom [expr {$yFilter - 26.0}]
foreach {i1 i2 y} [list 1 2 $padBottom 2 3 $padTop] {
    rect m1 [expr {[strip $xFilter 0.83 5 $i1] - 0.125}] [expr {$y - 1.0}] [expr {[strip $xFilter 0.83 5 $i2] + 0.125}] [expr {$y + 1.0}]
}
foreach i {0 4} {
    ringlink [strip $xFilter 0.83 5 $i] [expr {$padTop + 0.9}] [expr {$yFilter + 27.645}] 0.125
    ringlink [strip $xFilter 0.83 5 $i] [expr {$padBottom - 0.9}] [expr {$yFilter - 27.645}] 0.125
}
drop [strip $xFilter 0.83 5 1] $padTop A mirror_gate
set x [strip $xFilter 0.83 5 3]
via1 $x $padBottom x
rect m2 [expr {$x - 0.14}] [expr {$padBottom - 0.13}] $xVbpRiser [expr {$padBottom + 0.13}]
drop $xVbpRiser $padBottom A VBP m2
tap $xFilter [expr {$yFilter - 27.645}] x
drop $xFilter [expr {$yFilter - 27.645}] B VSS m2

# START-UP
# XMPU1 at the top, next to VDD, down to XMPU6 on detect; the diffusions
# alternate sides. Every gate is VSS, on one column down the middle.

set stackNets {
    pu1 VDD stack_1
    pu2 stack_2 stack_1
    pu3 stack_2 stack_3
    pu4 stack_4 stack_3
    pu5 stack_4 stack_5
    pu6 detect stack_5
}
set k 0
set ends [dict create]
foreach {name left right} $stackNets {
    set y [expr {$yStack + (5 - $k) * $pitchStack}]
    place $name sky130_fd_pr__pfet_01v8 $xStack $y w 0.42 l 20
    foreach net [list $left $right] dx {-10.145 10.145} {
        set xd [expr {$xStack + $dx}]
        via1 $xd $y x
        if {[dict exists $ends $net]} {
            column $xd [dict get $ends $net] $y
        }
        dict set ends $net $y
    }
    via1 $xStack [expr {$y + 0.53}] x
    incr k
}
set yTop [expr {$yStack + 5 * $pitchStack}]
drop [expr {$xStack - 10.145}] $yTop A VDD m2
column [expr {$xStack - 10.145}] $yStack $detectY
via2 [expr {$xStack - 10.145}] $detectY
column $xStack [expr {$yTop + 0.53}] [reach B VSS $xStack]
via2 $xStack [lindex [dict get $tracks B,VSS] 0]
tap [expr {$xStack - 5.0}] [expr {$yTop + 1.04}] x
drop [expr {$xStack - 5.0}] [expr {$yTop + 1.04}] A VDD m2
rect nwell [expr {$xStack - 11.0}] [expr {$yStack - 1.3}] [expr {$xStack + 11.0}] [expr {$yTop + 1.3}]

# XMSTART, gate on the detect track, drain up to mirror_gate
place start sky130_fd_pr__nfet_01v8 $xStart $yStart w 0.42 l 1
via1 $xStart $detectY x
via2 $xStart $detectY
rect m3 [expr {$detectX - 0.17}] [expr {$detectY - 0.17}] [expr {$xStart + 0.17}] [expr {$detectY + 0.17}]
drop [expr {$xStart + 0.645}] $yStart A mirror_gate
drop [expr {$xStart - 0.645}] $yStart B VSS
tap [expr {$xStart + 1.215}] [expr {$yStart - 0.995}] x
drop [expr {$xStart + 1.215}] [expr {$yStart - 0.995}] B VSS m2

# VBP CAPACITOR
# Four 20 x 20 um plates, since the kit's generator stops at 30 um. The
# bottom plates (metal3) are merged into one sheet on VDD; the top plates
# (metal4) are joined by a bar above the array, clear of the generator's own
# metal4 straps of the bottom plates.

place cvbp sky130_fd_pr__cap_mim_m3_1 $xCap $yCap w 20 l 20 nx 2 ny 2
rect m3 [expr {$xCap - 0.6}] [expr {$yCap - 21.0}] [expr {$xCap + 0.6}] [expr {$yCap + 21.0}]
rect m3 [expr {$xCap - 22.46}] [expr {$yCap - 0.6}] [expr {$xCap + 22.46}] [expr {$yCap + 0.6}]
foreach {x1 x2} {-12.52 -12.0 10.54 11.06} {
    rect m4 [expr {$xCap + $x1}] [expr {$yCap + 21.0}] [expr {$xCap + $x2}] [expr {$yCap + 23.6}]
}
rect m4 [expr {$xCap - 12.52}] [expr {$yCap + 23.0}] [expr {$xCap + 11.06}] [expr {$yCap + 23.6}]
via3 [expr {$xCap - 5.0}] [expr {$yCap + 23.3}]
patch m3 [expr {$xCap - 5.0}] [expr {$yCap + 23.3}] 0.3 0.3
via2 [expr {$xCap - 5.0}] [expr {$yCap + 23.3}]
drop [expr {$xCap - 5.0}] [expr {$yCap + 23.3}] A VBP m2
rect m3 [expr {$xCap + 13.7}] [expr {$yCap + 20.5}] [expr {$xCap + 14.3}] [expr {$yCap + 22.4}]
via2 [expr {$xCap + 14.0}] [expr {$yCap + 22.1}]
drop [expr {$xCap + 14.0}] [expr {$yCap + 22.1}] A VDD m2

# RISERS
# The range_sense lines and VBN join their two channels on the left.

foreach {net x} {VBN_SENSE 1.0 VBP_SENSE 1.7 VBN 3.3} {
    set yb [reach B $net $x]
    set ya [reach A $net $x]
    column $x $yb $ya
    via2 $x $yb
    via2 $x $ya
}

# TRACKS
# Port nets run to the left edge.

set ports {VDD VSS VBP VBN VBP_SENSE VBN_SENSE}
set pinned {}
dict for {key value} $tracks {
    lassign [split $key ,] channel net
    lassign $value y xs
    if {![llength $xs]} continue
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [tcl::mathfunc::max {*}$xs]
    if {$net in $ports && $net ni $pinned} {
        set x1 0.0
        lappend pinned $net
        pin $net m3 0.2 $y
    }
    rect m3 [expr {$x1 - 0.17}] [expr {$y - 0.17}] [expr {$x2 + 0.17}] [expr {$y + 0.17}]
}

gds write build/layout/bias_ref.gds
quit -noprompt
