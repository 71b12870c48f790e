drc off
load range_sense -silent

# HELPERS

source layout/helpers.tcl
source layout/rows.tcl

proc track {y x1 x2} {
    rect m3 [expr {min($x1, $x2) - 0.165}] [expr {$y - 0.165}] [expr {max($x1, $x2) + 0.165}] [expr {$y + 0.165}]
}

# shorted dummy: gate contact row and both strips to the guard ring
proc dummy {name} {
    global cx cy py hx
    rail $name -1
    rail $name 1
    foreach side {-1 1} {
        set y [expr {$cy($name) + $side * $py($name)}]
        rect li [expr {$cx($name) - $hx($name) + 0.1}] [expr {$y - 0.085}] [expr {$cx($name) + $hx($name) - 0.1}] [expr {$y + 0.085}]
    }
}

# strip out to a vertical lane on metal2, on metal1 across the guard ring
proc jog {name side lane} {
    global cx cy sx
    set x [expr {$cx($name) + $side * $sx($name)}]
    rect m1 $x [expr {$cy($name) - 0.13}] $lane [expr {$cy($name) + 0.13}]
    via1 $lane $cy($name)
}

proc lane {x y1 y2} {
    rect m2 [expr {$x - 0.14}] [expr {min($y1, $y2) - 0.16}] [expr {$x + 0.14}] [expr {max($y1, $y2) + 0.16}]
}

# FLOORPLAN
# The reference stack is one column on the left, the mirror one column on the
# right, both with dummies at their ends. The switches, the Schmitt and the
# output run along the bottom, nfets below a channel of metal3 tracks and
# pfets above it, under the mirror. SENSE leaves at the top, RANGE and ABOVE
# at the bottom.

set gap 0.6
set base 12.0                ;# bottom of the pfet row and of the reference column
set tracks {midN shortH bottomN aboveB topP midP rangeB range stack2 stack1 compare stack10 vbn}
set y 3.0
foreach net $tracks {
    set trackY($net) $y
    set y [expr {$y + 0.7}]
}
array set laneX {c 0.4 bLeft 0.9 aLeft 1.4 aRight 15.95 bRight 16.45 mirrorCompare 17.05 sense 17.55}
set refLeft 2.0
set mirrorLeft 18.15
set logicLeft 18.44           ;# msp's drain stub on that of mnf

# REFERENCE COLUMN
# Positions -1 to 21, rings shared. Units 1 to 10 (range L) take the odd
# positions upwards and units 11 to 21 the even ones downwards, so both groups
# share one centroid. stack_k leaves on the right for odd k and on the left
# for even k, which keeps the hops of each group apart on one lane a side.

set refPitch 3.07
for {set p -1} {$p <= 21} {incr p} {
    mos ref$p nfet_01v8 1.5 11.75 $refLeft [expr {$base + ($p + 1) * $refPitch}]
}
set refX $cx(ref0)
set spineX [expr {$refX + 0.275}]
dummy ref-1
dummy ref21
for {set k 1} {$k <= 10} {incr k} {
    set position($k) [expr {2 * $k - 1}]
}
for {set k 11} {$k <= 21} {incr k} {
    set position($k) [expr {2 * (21 - $k)}]
}
rail ref$position(1) -1

for {set k 1} {$k <= 20} {incr k} {
    set side [expr {$k % 2 ? 1 : -1}]
    set a ref$position($k)
    set b ref$position([expr {$k + 1}])
    if {$k == 10} {
        set x $laneX(c)
    } elseif {$k < 10} {
        set x $laneX([expr {$side > 0 ? "aRight" : "aLeft"}])
    } else {
        set x $laneX([expr {$side > 0 ? "bRight" : "bLeft"}])
    }
    jog $a $side $x
    jog $b $side $x
    lane $x $cy($a) $cy($b)
    set laneOf($k) $x
}
jog ref$position(21) 1 $laneX(bRight)

# nodes that the switches need, down into the channel
lane $laneX(aRight) $cy(ref$position(1)) $trackY(stack1)
lane $laneX(aLeft) $cy(ref$position(2)) $trackY(stack2)
lane $laneX(c) $cy(ref$position(10)) $trackY(stack10)
lane $laneX(bRight) $cy(ref$position(21)) $trackY(compare)
via2 $laneX(aRight) $trackY(stack1)
via2 $laneX(aLeft) $trackY(stack2)
via2 $laneX(c) $trackY(stack10)
via2 $laneX(bRight) $trackY(compare)

# VBN_SENSE spine over the top gate contacts, from the channel to the top edge
set top [expr {$cy(ref21) + $hy(ref21) + 0.3}]
for {set p 0} {$p <= 20} {incr p} {
    via1 $spineX [expr {$cy(ref$p) + $py(ref$p)}]
}
rect m2 [expr {$spineX - 0.14}] $trackY(vbn) [expr {$spineX + 0.14}] $top
via2 $spineX $trackY(vbn)

# MIRROR COLUMN
# sense diode units D and mirror units M, interdigitated as M D M M D M
set mirrorPitch 5.66
set mirrorBottom [expr {$cy(ref21) + $hy(ref21) - 8 * $mirrorPitch - 0.17}]
set q -1
foreach role {dummy m d m m d m dummy} {
    mos mir$q pfet_01v8_lvt 4 16 $mirrorLeft [expr {$mirrorBottom + ($q + 1) * $mirrorPitch}]
    if {$role eq "dummy"} {
        dummy mir$q
    } else {
        rail mir$q 1
        jog mir$q -1 [expr {$role eq "d" ? $laneX(sense) : $laneX(mirrorCompare)}]
        via1 $cx(mir$q) [expr {$cy(mir$q) + $py(mir$q)}]
    }
    incr q
}
set mirrorX $cx(mir0)
rect m2 [expr {$mirrorX - 0.14}] [expr {$cy(mir0) + $py(mir0) - 0.16}] [expr {$mirrorX + 0.14}] [expr {$cy(mir5) + $py(mir5) + 0.16}]
set y [expr {$cy(mir5) + $py(mir5)}]
via2 $mirrorX $y
via2 $laneX(sense) $y
track $y $laneX(sense) $mirrorX
lane $laneX(sense) $cy(mir1) $top
lane $laneX(mirrorCompare) $cy(mir5) $trackY(compare)
via2 $laneX(mirrorCompare) $trackY(compare)

# LOGIC ROWS

set x $refLeft
foreach {name device w l} {
    swa1 nfet_01v8 0.42 0.15
    swh2 nfet_01v8 0.42 0.15
    swa2 nfet_01v8 0.42 0.15
    swl nfet_01v8 0.42 1
    mn1 nfet_01v8 0.42 0.5
    mn2 nfet_01v8 0.42 0.5
    mnf nfet_01v8 0.42 0.5
    msn nfet_01v8 0.5 8
} {
    set x [expr {[mos $name $device $w $l $x 0] + $gap}]
}
set x $logicLeft
foreach {name device w l} {
    msp pfet_01v8 1 8
    mp1 pfet_01v8 0.84 0.5
    mp2 pfet_01v8 0.84 0.5
    mpf pfet_01v8 0.84 0.5
} {
    set x [expr {[mos $name $device $w $l $x $base] + $gap}]
}
foreach {name w pw} {inv 0.42 0.84 out 0.5 1} {
    mos ${name}n nfet_01v8 $w 0.15 $x 0
    set x [expr {[mos ${name}p pfet_01v8 $pw 0.15 $x $base] + $gap}]
}
set right [expr {$x - $gap}]

# WELLS AND RAILS

foreach {a b} {swa1 swh2 swh2 swa2 swa2 swl swl mn1 mn1 mn2 mn2 mnf mnf msn msn invn invn outn} {
    ringlink $a $b 0
}
foreach {a b} {msp mp1 mp1 mp2 mp2 mpf mpf invp invp outp} {
    ringlink $a $b $base
}
rect nwell [expr {$mirrorLeft - 0.18}] [expr {$base - 0.18}] [expr {$right + 0.18}] [expr {$base + 2 * $hy(msp) + 0.18}]
foreach {name side} {swa1 1 msn 1 invn -1 outn -1 msp 1 invp -1 outp -1} {
    rail $name $side
}

# VSS up to the reference column, VDD down from the mirror
set x [expr {$refLeft + 0.085}]
tap $x $cy(swa1)
tap $x $cy(ref-1)
rect m2 [expr {$x - 0.14}] $cy(swa1) [expr {$x + 0.14}] $cy(ref-1)
set x [expr {$cx(invp) - $hx(invp) + 0.085}]
set ring [expr {$cx(mir-1) + $hx(mir-1) - 0.085}]
tap $x $cy(invp)
tap $ring $cy(mir-1)
rect m2 [expr {$x - 0.14}] $cy(invp) [expr {$x + 0.14}] $cy(mir-1)
rect m2 $ring [expr {$cy(mir-1) - 0.14}] $x [expr {$cy(mir-1) + 0.14}]

foreach {name side} {swa1 -1 swh2 -1 swa2 -1 outn -1 invp 1 outp 1} {
    spare $name $side
}

# CHANNEL
# nfet strips up, pfet strips down; short gates step beside their strips

proc jogOf {name} {
    global sx
    return [expr {$sx($name) + 0.45}]
}

foreach {name side net} {
    swa1 -1 stack1  swh2 -1 stack1  swh2 1 shortH  swa2 -1 shortH  swa2 1 stack2
    swl -1 stack10  swl 1 compare  mn1 -1 bottomN  mn1 1 midN  mn2 -1 midN
    mn2 1 aboveB  mnf -1 midN  mnf 1 topP  msn -1 bottomN
} {
    set at($name,$side) [stub $name $side $trackY($net)]
    lappend ends($net) $at($name,$side)
}
foreach {name side net} {
    msp -1 topP  mp1 -1 topP  mp1 1 midP  mp2 -1 midP  mp2 1 aboveB  mpf -1 midP  mpf 1 bottomN
} {
    lappend ends($net) [stub $name $side $trackY($net)]
}
foreach {name side net dx} [list \
        swa1 1 aboveB [jogOf swa1]  swh2 1 range [jogOf swh2]  swa2 1 aboveB [jogOf swa2] \
        swl 1 rangeB 0  mn1 1 compare [jogOf mn1]  mn2 1 compare [expr {-[jogOf mn2]}] \
        mnf 1 aboveB [jogOf mnf]  msn 1 vbn 0 \
        mp1 -1 compare [jogOf mp1]  mp2 -1 compare [jogOf mp2]  mpf -1 aboveB [jogOf mpf]] {
    gate $name $side $trackY($net) $dx
    lappend ends($net) [expr {$cx($name) + $dx}]
}
lappend ends(stack1) $laneX(aRight)
lappend ends(stack2) $laneX(aLeft)
lappend ends(stack10) $laneX(c)
lappend ends(compare) $laneX(bRight) $laneX(mirrorCompare)
lappend ends(vbn) $spineX

# RANGE inverter and output stage as columns
foreach {name in out} {inv range rangeB out aboveB above} {
    set x $cx(${name}n)
    set dx [expr {-[jogOf ${name}n]}]
    rect m1 [expr {$x - 0.13}] [expr {$cy(${name}n) + $py(${name}n)}] [expr {$x + 0.13}] [expr {$cy(${name}p) - $py(${name}p)}]
    rect m1 [expr {$x + $dx}] [expr {$trackY($in) - 0.13}] $x [expr {$trackY($in) + 0.13}]
    via1 [expr {$x + $dx}] $trackY($in)
    via2 [expr {$x + $dx}] $trackY($in)
    lappend ends($in) [expr {$x + $dx}]
    set xd [expr {$x + $sx(${name}n)}]
    via1 $xd $cy(${name}n)
    via1 $xd $cy(${name}p)
    rect m2 [expr {$xd - 0.14}] $cy(${name}n) [expr {$xd + 0.14}] $cy(${name}p)
    if {$out ne "above"} {
        via2 $xd $trackY($out)
        lappend ends($out) $xd
    }
}

foreach net $tracks {
    track $trackY($net) [tcl::mathfunc::min {*}$ends($net)] [tcl::mathfunc::max {*}$ends($net)]
}

# PORTS

set bottom -0.3
set x $cx(msp)
set y [expr {$base - 0.25}]
rect m1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$cy(msp) - $py(msp)}]
via1 $x $y
rect m2 [expr {$x - 0.14}] $bottom [expr {$x + 0.14}] $y
pin VBP_SENSE m2 $x [expr {$bottom + 0.1}]

set x $cx(invn)
rect m1 [expr {$x - 0.13}] $bottom [expr {$x + 0.13}] [expr {$cy(invn) - $py(invn)}]
pin RANGE m1 $x [expr {$bottom + 0.1}]

set x [expr {$cx(outn) + $sx(outn)}]
rect m2 [expr {$x - 0.14}] $bottom [expr {$x + 0.14}] $cy(outn)
pin ABOVE m2 $x [expr {$bottom + 0.1}]

set x $cx(swl)
patch viali $x 0.085 0.085 0.085
rect m1 [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] 0.25
pin VSS m1 $x [expr {$bottom + 0.1}]

set x [expr {$cx(mir6) + 4.0}]
patch viali $x [expr {$top - 0.385}] 0.085 0.085
rect m1 [expr {$x - 0.15}] [expr {$top - 0.5}] [expr {$x + 0.15}] $top
pin VDD m1 $x [expr {$top - 0.1}]

pin VBN_SENSE m2 $spineX [expr {$top - 0.1}]
pin SENSE m2 $laneX(sense) [expr {$top - 0.1}]

gds write build/layout/range_sense.gds
quit -noprompt
