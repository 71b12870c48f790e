drc off
load feedback -silent

# HELPERS

source layout/helpers.tcl

proc track {y x1 x2} {
    rect m3 $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
}

proc bar {x1 x2 y1 y2} {
    rect m2 [expr {min($x1, $x2) - 0.14}] $y1 [expr {max($x1, $x2) + 0.14}] $y2
}

# gate pad straight out to a metal3 track
proc gate {x pad y} {
    rect m1 [expr {$x - 0.13}] $pad [expr {$x + 0.13}] $y
    via1 $x $y
    via2 $x $y
}

# horizontal local interconnect, for taps and rings
proc strap {x1 x2 y half} {
    rect li [expr {min($x1, $x2) - 0.085}] [expr {$y - $half}] [expr {max($x1, $x2) + 0.085}] [expr {$y + $half}]
}

# FLOORPLAN

set yp 3.4                   ;# pfet band
set yn -3.95                 ;# nfet band
set yl $yn                   ;# range L lead, below the row
array set col {hold 23.3 inv 27.9 tgl 30.5 tgh 33.1 cc 35.7 leadHold 40.4 lead 45.2}
array set track {rangeBA 7.0 rangeA 7.7 ccTop 8.4 gateH 0.0 gateL -0.7 vg -1.4 clTop -2.2 rangeBC -6.5 rangeC -7.2}
set rowX 39.3
set rowY 5.0
set pitch 3.13               ;# guard rings shared between units
set unitStrip 0.995
set unitPad 3.775
set units {dummy repH fb fb fb fb fb fbL repL fb fb fb fb fb repH dummy}
set last [expr {$rowX + ([llength $units] - 2) * $pitch}]
set senseY $rowY             ;# SENSE track, between the drain and source buses

# SWITCHES

foreach {name device w l column band} {
    invp pfet_01v8 1 0.15 inv p
    invn nfet_01v8 0.5 0.15 inv n
    tglp pfet_01v8_lvt 1 0.35 tgl p
    tgln nfet_01v8_lvt 1 0.15 tgl n
    tghp pfet_01v8_lvt 4 0.35 tgh p
    tghn nfet_01v8_lvt 2 0.15 tgh n
    ccp pfet_01v8_lvt 2 0.35 cc p
    offh nfet_01v8 0.42 0.15 cc n
    offl nfet_01v8 0.42 0.15 hold n
    clp pfet_01v8_lvt 1 0.35 lead l
} {
    set cx($name) $col($column)
    set cy($name) [set y$band]
    place $name sky130_fd_pr__$device $cx($name) $cy($name) w $w l $l
    set strip($name) [expr {$l / 2.0 + 0.145}]
    set ring($name) [expr {$l < 0.3 ? 0.79 : 0.89}]
    set pad($name) [expr {$w / 2.0 + ([string match pfet* $device] ? 0.32 : 0.275)}]
    set half($name) [expr {$w / 2.0 - 0.06}]
}

# C_c and C_l holds: both bodies on the plate node, in a well of their own
place hold sky130_fd_pr__pfet_01v8 $col(hold) $yp w 0.42 l 1 nf 2
place leadHold sky130_fd_pr__pfet_01v8 $col(leadHold) $yl w 0.42 l 1 nf 2

# SUPPLIES

foreach name {invp invn offl offh} {
    strap [expr {$cx($name) - $strip($name)}] [expr {$cx($name) - $ring($name)}] $cy($name) $half($name)
}
foreach {left right} {offl invn invn tgln tgln tghn tghn offh invp tglp tglp tghp tghp ccp} {
    strap [expr {$cx($left) + $ring($left)}] [expr {$cx($right) - $ring($right)}] $cy($left) 0.15
}
rect nwell [expr {$col(inv) - 1.055}] [expr {$yp - 3.095}] [expr {$col(cc) + 1.155}] [expr {$yp + 3.095}]

# nfet rings to the row's ring, VDD bus to the pfet rings
set ringX [expr {$rowX - $pitch / 2}]
strap [expr {$cx(offh) + $ring(offh)}] $ringX $yn 0.15
rect li [expr {$ringX - 0.085}] [expr {$yn - 0.15}] [expr {$ringX + 0.085}] $rowY
tap [expr {$cx(ccp) + $ring(ccp)}] $yp

# C_l switch well up to the VDD bus
set x [expr {$cx(clp) + $ring(clp)}]
tap $x $yl
bar $x $x $yl [expr {$rowY - 2.8}]

# GATES

foreach {name side net} {
    invp 1 rangeA  invn -1 rangeC  tglp 1 rangeA  tgln -1 rangeBC
    tghp 1 rangeBA  tghn -1 rangeC  offh -1 rangeBC  offl -1 rangeC
    clp -1 rangeC
} {
    gate $cx($name) [expr {$cy($name) + $side * $pad($name)}] $track($net)
}

# unused pads, grown to the minimum metal1 area
foreach {name side} {tglp -1 tgln 1 tghp -1 tghn 1 ccp 1 offl 1 clp 1} {
    set y [expr {$cy($name) + $side * $pad($name)}]
    rect m1 [expr {$cx($name) - 0.13}] [expr {$y - $side * 0.115}] [expr {$cx($name) + 0.13}] [expr {$y + $side * 0.3}]
}

# pfet and nfet gates joined across the middle channel
foreach {p n} {invp invn ccp offh} {
    rect m1 [expr {$cx($p) - 0.13}] [expr {$yn + $pad($n)}] [expr {$cx($p) + 0.13}] [expr {$yp - $pad($p)}]
}

# DRAINS AND SOURCES

# RANGE_B spine, from the lower channel to the upper one
set x [expr {$col(inv) + $strip(invn)}]
bar $x $x $track(rangeBC) $track(rangeBA)
foreach y [list $yp $yn] {via1 $x $y}
foreach net {rangeBA rangeBC} {via2 $x $track($net)}

# pfet over nfet, joined by one bar on each side
foreach {p n side net} {
    tglp tgln -1 vg  tglp tgln 1 gateL
    tghp tghn -1 vg  tghp tghn 1 gateH
    ccp offh 1 gateH
} {
    set xp [expr {$cx($p) + $side * $strip($p)}]
    set xn [expr {$cx($n) + $side * $strip($n)}]
    via1 $xp $yp
    via1 $xn $yn
    bar $xp $xn $yn $yp
    via2 [expr {($xp + $xn) / 2}] $track($net)
}

# single diffusions; each hold has VG outside and its plate node in the middle
foreach {x y net} [list \
    [expr {$col(cc) - $strip(ccp)}] $yp ccTop \
    [expr {$col(hold) + $strip(offl)}] $yn gateL \
    [expr {$col(hold) - 1.29}] $yp vg \
    [expr {$col(hold) + 1.29}] $yp vg \
    $col(hold) $yp ccTop \
    [expr {$col(lead) - $strip(clp)}] $yl clTop \
    [expr {$col(lead) + $strip(clp)}] $yl gateL \
    [expr {$col(leadHold) - 1.29}] $yl vg \
    [expr {$col(leadHold) + 1.29}] $yl vg \
    $col(leadHold) $yl clTop] {
    via1 $x $y
    bar $x $x $y $track($net)
    via2 $x $track($net)
}

# top of each hold's guard ring, and each hold gate to the diffusion it is diode-connected to
foreach {x y} [list $col(hold) $yp $col(leadHold) $yl] {
    tap $x [expr {$y + 1.04}]
    rect m1 [expr {$x + 0.9}] $y [expr {$x + 1.42}] [expr {$y + 0.645}]
    rect m1 [expr {$x - 0.45}] [expr {$y - 0.645}] $x $y
}

# TRACKS

track $track(rangeBA) [expr {$col(inv) + 0.05}] [expr {$col(tgh) + 0.17}]
track $track(rangeA) [expr {$col(inv) - 0.17}] [expr {$col(tgl) + 0.17}]
track $track(ccTop) 21.64 [expr {$col(cc) - $strip(ccp) + 0.17}]
track $track(gateH) [expr {$col(tgh) + 0.1}] [expr {$last + 0.17}]
track $track(gateL) [expr {$col(hold) + 0.05}] [expr {$rowX + [lsearch $units repL] * $pitch + 0.17}]
track $track(vg) [expr {$col(hold) - 1.46}] [expr {$col(leadHold) + 1.46}]
track $track(clTop) [expr {$col(leadHold) - 0.17}] [expr {$col(lead) - $strip(clp) + 0.17}]
track $track(rangeBC) [expr {$col(inv) + 0.05}] [expr {$col(cc) + 0.17}]
track $track(rangeC) [expr {$col(hold) - 0.17}] [expr {$col(lead) + 0.17}]

# FEEDBACK ROW

# Mfb_L in the middle of the Mfb units with Mrep_L beside it, Mrep_H at both ends
for {set i 0} {$i < [llength $units]} {incr i} {
    set role [lindex $units $i]
    set x [expr {$rowX + $i * $pitch}]
    set w 7
    set y $rowY
    set gatePad [expr {$rowY - $unitPad}]
    set options {}

    # Mrep_L has no top gate contact, because it would sit under the PD bus and
    # load GATE_L. Its cell is placed 0.17 um high so that the contacts of its
    # short ring land exactly on those of its neighbours instead of abutting them.
    if {$role eq "repL"} {
        set w 1.4
        set y [expr {$rowY + 0.17}]
        set gatePad [expr {$y - 0.82}]
        set options {topc 0}
    }
    place unit$i sky130_fd_pr__nfet_01v8 $x $y w $w l 1.7 {*}$options
    if {$role eq "dummy"} {
        foreach side {-1 1} {
            strap [expr {$x + $side * $unitStrip}] [expr {$x + $side * $pitch / 2}] $rowY 3.3
            rect li [expr {$x - 0.5}] [expr {$rowY + $side * 3.7}] [expr {$x + 0.5}] [expr {$rowY + $side * 4.3}]
        }
        continue
    }

    # drain to the VDD bus below the middle, or up to the SENSE track in the middle
    set xd [expr {$x - $unitStrip}]
    if {[string match rep* $role]} {
        via1 $xd $senseY
        via2 $xd $senseY
    } else {
        rect m1 [expr {$xd - 0.13}] [expr {$rowY - 0.47}] [expr {$xd + 0.13}] [expr {$rowY - 3.03}]
        rect via1 [expr {$xd - 0.13}] [expr {$rowY - 0.5}] [expr {$xd + 0.13}] [expr {$rowY - 3.0}]
    }

    # Mrep_L's source is too short for the bus contact, so it gets a single via
    set xs [expr {$x + $unitStrip}]
    if {$role eq "repL"} {
        via1 $xs [expr {$rowY + 0.53}]
    } else {
        rect m1 [expr {$xs - 0.13}] [expr {$rowY + 0.47}] [expr {$xs + 0.13}] [expr {$rowY + 3.03}]
        rect via1 [expr {$xs - 0.13}] [expr {$rowY + 0.5}] [expr {$xs + 0.13}] [expr {$rowY + 3.0}]
    }

    gate $x $gatePad $track([expr {[string match *L $role] ? "gateL" : "gateH"}])
}

# drains on the lower bus, sources on the upper one, replica drains between them
rect m2 [expr {$cx(ccp) + $ring(ccp) - 0.14}] [expr {$rowY - 3.1}] [expr {$last - $pitch - 0.8}] [expr {$rowY - 0.4}]
rect m2 [expr {$rowX - 0.2}] [expr {$rowY + 0.4}] [expr {$last + 1.2}] [expr {$rowY + 3.1}]
track $senseY [expr {$rowX + $pitch - $unitStrip - 0.17}] [expr {$last - $unitStrip + 0.17}]

# VDD bus cut down to 0.5 um where Mrep_L's gate crosses it, to keep GATE_L light
set xl [expr {$rowX + [lsearch $units repL] * $pitch}]
box values [um [expr {$xl - 1.2}]] [um [expr {$rowY - 3.1}]] [um [expr {$xl + 1.2}]] [um [expr {$rowY - 0.9}]]
erase m2

# COMPENSATION CAPACITOR

# Mirrored so that the top plate faces the switches. Their metal3 starts 1.48 um
# from the capm edge (x = 20.16), clear of the 1.34 um that capm.11 asks.
box values 0um -8.35um 0um -8.35um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 cc w 18.5 l 18.5
select cell cc
sideways
select clear

# bottom plate to the PD bus over the switches, top plate to the CC_TOP track
via2 $rowX [expr {$rowY + 2.5}]
rect m3 [expr {$rowX - 0.17}] [expr {$rowY + 2.3}] [expr {$rowX + 0.17}] 9.6
rect m3 20.2 9.0 [expr {$rowX + 0.17}] 9.6
rect m4 19.9 [expr {$track(ccTop) - 0.2}] 22.0 [expr {$track(ccTop) + 0.2}]
via3 21.8 $track(ccTop)

# RANGE L LEAD CAPACITOR

# capm from x = 46.8 to 51.8 and y = -7.25 to -2.25, so that CL_TOP's and RANGE's
# metal3 ends and the GATE_L track stay 1.34 um clear of it (capm.11)
place cl sky130_fd_pr__cap_mim_m3_1 50.53 -4.25 w 4 l 4

# top plate back over the switch to CL_TOP, bottom plate strip up to the PD bus
set x [expr {$col(lead) - $strip(clp)}]
via3 $x $track(clTop)
rect m4 [expr {$x - 0.2}] [expr {$track(clTop) - 0.4}] 48.4 [expr {$track(clTop) + 0.2}]
rect m4 52.98 -2.3 53.42 7.65
via3 53.2 7.45
rect m3 53.035 6.585 53.365 7.64
via2 53.2 6.75

# PORTS

patch m1 $ringX $yn 0.15 0.2
patch viali $ringX $yn 0.085 0.085
pin VDD m2 [expr {$rowX + 1.0}] [expr {$rowY - 1.75}]
pin VSS m1 $ringX [expr {$yn + 0.15}]
pin PD m2 [expr {$rowX + 1.0}] [expr {$rowY + 1.75}]
pin VG m3 [expr {$col(hold) - 0.6}] $track(vg)
pin RANGE m3 [expr {$col(hold) + 0.6}] $track(rangeC)
pin SENSE m3 [expr {$last - $unitStrip}] $senseY

gds write build/layout/feedback.gds
quit -noprompt
