drc off
load follower -silent

# HELPERS

source layout/helpers.tcl

proc hbar {layer y x1 x2 {half 0.14}} {
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vbar {layer x y1 y2 {half 0.14}} {
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# FLOORPLAN
# The follower sits at the origin in its isolated p-well, the sink rows to the right.

set hgx 5.13                 ;# n-well ring contact centre, half width
set hgy 7.03                 ;# and half height
set ring 0.715               ;# n-well beyond the ring contact centre
set dnw 0.315                ;# deep n-well edge beyond the ring contact centre
set top [expr {$hgy + $ring}]
set bottom [expr {-$top}]
set left [expr {-$hgx - $ring}]
set pitchF 0.79              ;# follower diffusion pitch
set pitchS 4.29              ;# sink diffusion pitch
set xs 30.575                ;# sink row centre
set yc1 0.53                 ;# upper sink row, gates at the top
set yc2 [expr {$yc1 - 5.26}] ;# lower sink row, gates at the bottom, sharing the middle ring
set vbnX 7.1

proc xf {i} {expr {($i - 4) * $::pitchF}}
proc xk {k} {expr {$::xs + ($k - 5) * $::pitchS}}

# ISOLATED P-WELL
# Deep n-well under the whole ring, the n-well ring 0.4 um outside its edge
# and 1.03 um inside, as the kit draws it around a photodiode.

rect dnwell [expr {-$hgx - $dnw}] [expr {-$hgy - $dnw}] [expr {$hgx + $dnw}] [expr {$hgy + $dnw}]
box values 0 0 0 0
sky130::guard_ring [expr {2 * $hgx}] [expr {2 * $hgy}] [dict merge $sky130::ruleset {
    sub_type space guard_sub_type nwell guard_sub_surround 0.63
    plus_diff_type nsd plus_contact_type nsc viagl 100
}]

# The ring leaves a fixed bounding box of twice its size on the top cell,
# which would be written out as the cell boundary.
property FIXED_BBOX ""

# FOLLOWER
# Eight fingers of one device: sources (OUT) on the even strips, drains (VDD)
# on the odd ones, gate contacts along the top only.

place follower sky130_fd_pr__nfet_01v8_lvt 0 0 w 10 l 0.5 nf 8 guard 1 botc 0 viagb 100

# VG across the gate pads and straight up to the top edge
rect m1 [expr {[xf 0] + 0.165}] 5.005 [expr {[xf 8] - 0.165}] 5.235
vbar m1 0 5.005 $top

# sources down to the p-well ring, which is the body
for {set i 0} {$i <= 8} {incr i 2} {
    rect m1 [expr {[xf $i] - 0.115}] -5.6 [expr {[xf $i] + 0.115}] -5.0
}

# drains to the VDD bus and out to the n-well ring
set vddY 2.0
for {set i 1} {$i <= 7} {incr i 2} {
    via1 [xf $i] $vddY
}
via1 -$hgx $vddY
hbar m2 $vddY $left [expr {[xf 7] + 0.14}]

# OUT bus from the body ring to the sink rows
set outY -5.63
for {set i 0} {$i <= 8} {incr i 2} {
    via1 [xf $i] $outY
}
hbar m2 $outY [expr {[xf 0] - 0.14}] [expr {[xk 8] + 0.14}]
vbar m1 0 $bottom $outY

# SINK
# Two rows of ten fingers. Each unit is a series pair of two parallel
# fingers, with its middle node on the odd strips:
#   strip  0   1   2   3   4   5   6   7   8   9   10
#   upper  OUT s0  VSS s0  OUT s1  VSS s1  OUT s2  VSS
#   lower  OUT s4  VSS s4  OUT s3  VSS s3  OUT s2  VSS
# Unit 2 has one pair in each row, joined at strip 9.

place sink_upper sky130_fd_pr__nfet_01v8 $xs $yc1 w 4 l 4 nf 10 guard 1 botc 0 viagb 100
place sink_lower sky130_fd_pr__nfet_01v8 $xs $yc2 w 4 l 4 nf 10 guard 1 topc 0 viagt 100

set middle [expr {$yc1 - 2.63}]
foreach {yc side} [list $yc1 1 $yc2 -1] {
    set outRow [expr {$yc + $side * 0.9}]
    set linkRow [expr {$yc - $side * 0.9}]

    # VSS strips into the shared middle ring
    foreach k {2 6 10} {
        rect m1 [expr {[xk $k] - 0.115}] $middle [expr {[xk $k] + 0.115}] [expr {$yc - $side * 1.8}]
    }
    foreach k {0 4 8} {
        via1 [xk $k] $outRow
    }
    hbar m2 $outRow [expr {[xk 0] - 0.14}] [expr {[xk 8] + 0.14}]
    foreach {k1 k2} {1 3 5 7} {
        via1 [xk $k1] $linkRow
        via1 [xk $k2] $linkRow
        hbar m2 $linkRow [expr {[xk $k1] - 0.14}] [expr {[xk $k2] + 0.14}]
    }
    via1 [xk 9] $linkRow

    # VBN across the gate pads and left to the VBN riser
    set y [expr {$yc + $side * 2.12}]
    rect m1 [expr {$vbnX - 0.14}] [expr {$y - 0.115}] [expr {[xk 10] - 0.165}] [expr {$y + 0.115}]
}
vbar m2 [xk 0] [expr {$yc2 - 0.9}] [expr {$yc1 + 0.9}]
vbar m2 [xk 9] [expr {$yc2 + 0.9}] [expr {$yc1 - 0.9}]
vbar m1 $vbnX [expr {$yc2 - 2.235}] $top

# VSS out along the middle ring to the right edge
set right [expr {$xs + 22.23}]
hbar m1 $middle [expr {[xk 10]}] $right 0.16

# PORTS

pin VDD m2 [expr {$left + 0.2}] $vddY
pin VSS m1 [expr {$right - 0.2}] $middle
pin VG m1 0 [expr {$top - 0.2}]
pin OUT m1 0 [expr {$bottom + 0.2}]
pin VBN m1 $vbnX [expr {$top - 0.2}]

gds write build/layout/follower.gds
quit -noprompt
