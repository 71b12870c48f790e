drc off
load loop_amp

# DRAWING HELPERS
# Coordinates are in um. Device offsets below are those of the kit's generator
# for these exact parameters, measured from the centre of the guard ring.
proc spot {x1 y1 {x2 {}} {y2 {}}} {
    if {$x2 eq ""} {
        lassign [list $x1 $y1] x2 y2
    }
    box {*}[lmap v [list $x1 $y1 $x2 $y2] {format %.3fum $v}]
}

proc rect {layer x1 y1 x2 y2} {
    spot $x1 $y1 $x2 $y2
    paint $layer
}

proc patch {layer x y hw hh} {
    rect $layer [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
}

proc hwire {layer y x1 x2 {half 0.15}} {
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {half 0.15}} {
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc via1 {x y} {
    patch metal1 $x $y 0.16 0.13
    patch metal2 $x $y 0.16 0.13
    patch via1 $x $y 0.13 0.13
}

proc via2 {x y} {
    patch metal2 $x $y 0.185 0.14
    patch metal3 $x $y 0.165 0.165
    patch via2 $x $y 0.14 0.14
}

# DEVICES
# kind: device, half width and half height of the guard ring, parameters
set kinds {
    unit    {nfet_01v8 2.49  5.785 {w 10 l 0.15 nf 8 viagb 100}}
    dummy   {nfet_01v8 1.53  5.785 {w 10 l 0.15 nf 4 viagb 100}}
    load    {pfet_01v8 2.715 4.655 {w 8 l 4 topc 0 viagt 100}}
    nswitch {nfet_01v8 0.79  1.63  {w 2 l 0.15 botc 0 viagb 100}}
    pswitch {pfet_01v8 0.79  1.655 {w 2 l 0.15 botc 0}}
    ninv    {nfet_01v8 0.79  0.84  {w 0.42 l 0.15 botc 0 viagb 100}}
    pinv    {pfet_01v8 0.79  1.075 {w 0.84 l 0.15 topc 0 viagt 100}}
}

proc device {kind name x y} {
    lassign [dict get $::kinds $kind] type hw hh params
    spot [expr {$x - $hw}] [expr {$y - $hh}]
    magic::gencell sky130::sky130_fd_pr__$type $name guard 1 {*}$params
}

# FLOORPLAN
set gap 0.5                 ;# between guard rings
set xa 2.0                  ;# RANGE inverter columns
set xb 4.5
set yl 12.0                 ;# load row centre, the input row is at 0
set vg_load [expr {$yl - 3.4}]
set drain_y [expr {$yl - 2.4}]
set range_b_y [expr {$yl - 1.51}]
set vg_in 3.0
set source_y -4.2
set pd_y -5.275
set range_h_y -1.8
set vdd_y -2.5

# LOAD ROW
# Sources at the left strip, drains at the right, each switch right of its load.
set x 0
set vg_x {}
set dummies 0
foreach unit {dummy 9 7 5 3 1 2 4 6 8 10 dummy} {
    set x [expr {$x + 2.715}]
    if {$unit eq "dummy"} {
        device load load_dummy[incr dummies] $x $yl
        rect metal1 [expr {$x - 2.26}] [expr {$yl - 4.255}] [expr {$x + 2.26}] [expr {$yl + 4.6}]
        set load_x(dummy$dummies) $x
        set x [expr {$x + 2.715 + $gap}]
        continue
    }
    device load load$unit $x $yl
    set load_x($unit) $x
    rect metal1 [expr {$x - 2.26}] [expr {$yl + 4.0}] [expr {$x - 2.03}] [expr {$yl + 4.6}]
    set drain [expr {$x + 2.145}]
    set x [expr {$x + 2.715 + $gap}]
    if {$unit <= 2} {
        via1 $drain $vg_load
        lappend vg_x $drain
        continue
    }
    set xs [expr {$x + 0.79}]
    device pswitch sw_load$unit $xs [expr {$yl - 2.65}]
    via1 $drain $drain_y
    hwire metal2 $drain_y $drain [expr {$xs - 0.22}]
    via1 [expr {$xs - 0.22}] $drain_y
    via1 [expr {$xs + 0.22}] $vg_load
    via1 $xs $range_b_y
    lappend vg_x [expr {$xs + 0.22}]
    set last_switch $xs
    set x [expr {$x + 1.58 + $gap}]
}
set width [expr {$x - $gap}]

# Load row straps
rect nwell -0.265 [expr {$yl - 4.92}] [expr {$width + 0.265}] [expr {$yl + 4.92}]
rect metal1 0.025 [expr {$yl + 4.54}] [expr {$width - 0.025}] [expr {$yl + 4.77}] ;# VDD
rect metal1 [expr {$load_x(9) - 1.98}] [expr {$yl - 4.255}] [expr {$load_x(10) + 1.98}] [expr {$yl - 4.025}] ;# VBP
hwire metal2 $vg_load [expr {[lindex $vg_x 0] - 0.16}] [expr {[lindex $vg_x end] + 0.16}]
hwire metal2 $range_b_y [expr {$xa + 0.07}] [expr {$last_switch + 0.16}]

# INPUT ROW
# Eight fingers at a 0.48 um pitch: sources on the even strips, drains on the
# odd ones, gate contacts alternately at the bottom and the top. Switches sit
# at the bottom of the row, clear of the VG strap.
set x [expr {round(($load_x(1) + $load_x(2)) * 50) / 100.0}]
set x [expr {$x - (2 * 3.06 + 5 * 4.98 + 5 * 1.58 + 11 * $gap) / 2}]
set dummies 0
foreach unit {dummy 4 2 1 3 5 dummy} {
    if {$unit eq "dummy"} {
        set x [expr {$x + 1.53}]
        device dummy in_dummy[incr dummies] $x 0
        rect metal1 [expr {$x - 1.075}] -5.785 [expr {$x + 1.075}] 5.39
        set in_x(dummy$dummies) $x
        set x [expr {$x + 1.53 + $gap}]
        continue
    }
    set x [expr {$x + 2.49}]
    device unit in$unit $x 0
    set in_x($unit) $x
    foreach dx {-1.44 -0.48 0.48 1.44} {
        via1 [expr {$x + $dx}] $vg_in
    }
    foreach dx {-1.92 -0.96 0 0.96 1.92} {
        via1 [expr {$x + $dx}] $source_y
    }
    foreach dx {-1.68 -0.72 0.24 1.2} {
        via1 [expr {$x + $dx}] $pd_y
    }
    set xs [expr {$x + 2.49 + $gap + 0.79}]
    set sw_x($unit) $xs
    device nswitch sw_in$unit $xs -4.155
    hwire metal2 $source_y [expr {$x - 1.92}] [expr {$xs - 0.22}]
    via1 [expr {$xs - 0.22}] $source_y
    rect metal1 [expr {$xs + 0.105}] -5.7 [expr {$xs + 0.335}] -5.31
    set gate_y [expr {$unit == 1 ? $vdd_y : $range_h_y}]
    rect metal1 [expr {$xs - 0.145}] -3.15 [expr {$xs + 0.145}] $gate_y
    via1 $xs $gate_y
    if {$unit == 1} {
        via2 $xs $gate_y
    }
    set x [expr {$xs + 0.79 + $gap}]
}

# Input row straps
# PD joins the top gate contacts on metal1 and the bottom ones on metal2. The
# top strap is split at unit 1 so that VG leaves the row without crossing PD.
set pd_left [expr {$in_x(dummy1) + 1.53 + $gap / 2}]
set pd_right [expr {$in_x(dummy2) - 1.53 - $gap / 2}]
hwire metal2 $vg_in [expr {$in_x(4) - 1.6}] [expr {$in_x(5) + 1.6}]
hwire metal2 $pd_y $pd_left $pd_right 0.13
foreach xg [list $pd_left $pd_right] {
    vwire metal1 $xg -5.405 5.39 0.115
    via1 $xg $pd_y
}
rect metal1 [expr {$pd_left - 0.115}] 5.16 [expr {$in_x(1) + 1.825}] 5.39
rect metal1 [expr {$in_x(3) - 1.345}] 5.16 [expr {$pd_right + 0.115}] 5.39
hwire metal2 $range_h_y [expr {$xb + 0.07}] [expr {$sw_x(5) + 0.16}]
rect metal1 [expr {$xa - 0.765}] -5.9 [expr {$in_x(dummy2) + 1.505}] -5.67 ;# VSS

# VG BETWEEN THE ROWS
vwire metal2 $sw_x(1) $vg_in $vg_load

# RANGE DECODE
foreach {inv x} [list 1 $xa 2 $xb] {
    device ninv inv${inv}n $x -4.945
    device pinv inv${inv}p $x -1.96
    rect metal1 [expr {$x - 0.115}] -4.73 [expr {$x + 0.115}] -2.405
    rect metal1 [expr {$x - 0.335}] -5.7 [expr {$x - 0.105}] -5.31
    rect metal1 [expr {$x - 0.335}] -1.36 [expr {$x - 0.105}] -0.95
    via1 [expr {$x + 0.22}] -5.1
    via1 [expr {$x + 0.22}] -1.78
    vwire metal2 [expr {$x + 0.22}] -5.1 -1.78
}

rect nwell [expr {$xa - 1.055}] -3.3 [expr {$xb + 1.055}] -0.62

# range_b to the second inverter and up to the load switches
rect metal1 [expr {$xb - 0.86}] -3.615 $xb -3.385
via1 [expr {$xb - 0.7}] -3.5
hwire metal2 -3.5 [expr {$xa + 0.22}] [expr {$xb - 0.7}]
vwire metal2 [expr {$xa + 0.22}] -1.78 $range_b_y

# VDD from the left dummy load down to the inverters and the gate of sw_in1
rect metal1 [expr {$xa - 0.765}] -1.0 [expr {$xb + 0.765}] -0.77
set xv [expr {$xa - 0.45}]
vwire metal2 $xv $vdd_y [expr {$yl - 3.0}]
via1 $xv -0.885
via1 $xv [expr {$yl - 3.0}]
via2 $xv $vdd_y
hwire metal3 $vdd_y $xv $sw_x(1) 0.165

# PORTS
foreach {name layer x y} [list \
        VDD metal1 $load_x(dummy1) [expr {$yl + 4.655}] \
        VSS metal1 $xa -5.785 \
        PD metal2 $in_x(1) $pd_y \
        VG metal2 $sw_x(1) $vg_in \
        VBP metal1 $load_x(1) [expr {$yl - 4.14}] \
        RANGE metal1 $xa -3.5] {
    spot $x $y
    label $name center $layer
    port make
}

gds write build/layout/loop_amp.gds
quit -noprompt
