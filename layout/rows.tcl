# Generated transistors in guard rings, laid in rows, shared by pd_sink and
# range_sense; sourced after layout/helpers.tcl.

# Generated transistor with its guard ring, given by the ring's lower left
# corner. Strips sit at cx -+ sx, gate pads at cy -+ py.
proc mos {name device w l left bottom} {
    global cx cy sx py hx hy width
    set p [string match pfet* $device]
    set width($name) $w
    set hx($name) [expr {$l / 2.0 + 0.8}]
    set hy($name) [expr {$w / 2.0 + ($p ? 0.915 : 0.87)}]
    set cx($name) [expr {$left + $hx($name)}]
    set cy($name) [expr {$bottom + $hy($name)}]
    set sx($name) [expr {$l / 2.0 + 0.145}]
    set py($name) [expr {$w / 2.0 + ($p ? 0.32 : 0.275)}]
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$device $name w $w l $l
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [um [expr {$cx($name) - ($x2 - $x1) / 400.0}]] [um [expr {$cy($name) - ($y2 - $y1) / 400.0}]]
    select clear
    return [expr {$left + 2 * $hx($name)}]
}

# strip (-1 left, 1 right) tied to the guard ring through local interconnect
proc rail {name side} {
    global cx cy sx hx width
    set x1 [expr {$cx($name) + $side * $sx($name)}]
    set x2 [expr {$cx($name) + $side * ($hx($name) - 0.085)}]
    set half [expr {max(0.15, $width($name) / 2.0 - 0.06)}]
    rect li [expr {min($x1, $x2) - 0.085}] [expr {$cy($name) - $half}] [expr {max($x1, $x2) + 0.085}] [expr {$cy($name) + $half}]
}

# strip by a metal2 stub to height y, with a via to metal3 if asked
proc stub {name side y {track 1}} {
    global cx cy sx
    set x [expr {$cx($name) + $side * $sx($name)}]
    via1 $x $cy($name)
    rect m2 [expr {$x - 0.14}] $cy($name) [expr {$x + 0.14}] $y
    if {$track} {
        via2 $x $y
    }
    return $x
}

# gate pad (1 top, -1 bottom) by metal1 to height y, then sideways by dx to a via
proc gate {name side y {dx 0}} {
    global cx cy py
    set x $cx($name)
    set pad [expr {$cy($name) + $side * $py($name)}]
    rect m1 [expr {$x - 0.13}] $pad [expr {$x + 0.13}] $y
    if {$dx != 0} {
        rect m1 $x [expr {$y - 0.13}] [expr {$x + $dx}] [expr {$y + 0.13}]
    }
    via1 [expr {$x + $dx}] $y
    via2 [expr {$x + $dx}] $y
}

# a short gate's unused pad, grown to the minimum metal1 area
proc spare {name side} {
    global cx cy py
    set y [expr {$cy($name) + $side * $py($name)}]
    rect m1 [expr {$cx($name) - 0.145}] [expr {$y - $side * 0.115}] [expr {$cx($name) + 0.145}] [expr {$y + $side * 0.33}]
}

proc ringlink {left right y} {
    global cx hx
    rect li [expr {$cx($left) + $hx($left) - 0.17}] $y [expr {$cx($right) - $hx($right) + 0.17}] [expr {$y + 0.17}]
}
