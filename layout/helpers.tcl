# Helpers shared by the block scripts in layout/, sourced from the project's
# root after a script has loaded its cell. Coordinates are in um.

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc patch {layer x y dx dy} {
    rect $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}

# generated device, centred on (cx, cy)
proc place {name device cx cy args} {
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [um [expr {$cx - ($x2 - $x1) / 400.0}]] [um [expr {$cy - ($y2 - $y1) / 400.0}]]
    select clear
}

# vias with their two metals' landing pads; a via1's pads run along y, or
# along x where a vertical neighbour leaves no room
proc via1 {x y {along y}} {
    if {$along eq "x"} {
        patch m1 $x $y 0.16 0.13
        patch m2 $x $y 0.16 0.13
    } else {
        patch m1 $x $y 0.13 0.16
        patch m2 $x $y 0.14 0.16
    }
    patch via1 $x $y 0.13 0.13
}

proc via2 {x y} {
    patch m2 $x $y 0.14 0.185
    patch m3 $x $y 0.165 0.165
    patch via2 $x $y 0.14 0.14
}

proc via3 {x y} {
    patch m3 $x $y 0.16 0.19
    patch m4 $x $y 0.2 0.2
    patch via3 $x $y 0.16 0.16
}

# guard ring up to metal2
proc tap {x y {along y}} {
    via1 $x $y $along
    patch viali $x $y 0.085 0.085
}

proc pin {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make
}
