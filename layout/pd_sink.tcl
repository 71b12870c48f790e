drc off
load pd_sink -silent

# HELPERS

source layout/helpers.tcl
source layout/rows.tcl

proc track {y x1 x2} {
    rect m3 [expr {min($x1, $x2) - 0.165}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.165}] [expr {$y + 0.15}]
}

# FLOORPLAN
# nfet row along the bottom edge, the MIM beside it, the pfets above a
# channel of metal3 tracks. The three inverters are columns, their pfet
# straight over their nfet. PD, VG and VBN leave through the bottom edge on
# the left, SINK_ON through the right edge.

set gap 0.6
set pBottom 12.0
array set trackY {sourceSense 7.8 sinkGate 8.5 sense 9.2 senseB 9.9 latchOn 10.6 sinkOn 11.3}

# NFET ROW

set x 0
foreach {name device w l} {
    msense nfet_01v8_lvt 0.42 0.5
    mlift nfet_01v8 5 0.15
    mbypass nfet_01v8 0.42 0.15
    msink nfet_01v8 1 4
    moff nfet_01v8 0.42 0.15
    mpass nfet_01v8 0.42 0.15
} {
    set x [expr {[mos $name $device $w $l $x 0] + $gap}]
}

# MIM, bottom plate on VSS
set mimLeft [expr {$x + 0.4}]
set mimX [expr {$mimLeft + 3.93}]
set mimY 3.2
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 cdelay w 6 l 6
select cell cdelay
lassign [box values] x1 y1 x2 y2
move to [um [expr {$mimX - ($x2 - $x1) / 400.0}]] [um [expr {$mimY - ($y2 - $y1) / 400.0}]]
select clear

# inverter columns
set x [expr {$mimX + 3.93 + 1.0}]
foreach {name w l pw} {inv1 0.42 1 0.42 inv2 0.42 1 0.42 out 0.42 0.15 0.84} {
    mos ${name}n nfet_01v8 $w $l $x 0
    set x [expr {[mos ${name}p pfet_01v8 $pw $l $x $pBottom] + $gap}]
}
set right [expr {$x - $gap}]

# PFET STACK, the sense strip straight over that of msense
set left [expr {$cx(msense) - $sx(msense) - 0.655}]
mos mpu2 pfet_01v8 0.42 20 $left $pBottom
mos mpu1 pfet_01v8 0.42 20 $left [expr {$pBottom + 2 * $hy(mpu2) + $gap}]

# WELLS AND RAILS

foreach {a b} {msense mlift mlift mbypass mbypass msink msink moff moff mpass inv1n inv2n inv2n outn} {
    ringlink $a $b 0
}
foreach {a b} {mpu2 inv1p inv1p inv2p inv2p outp} {
    ringlink $a $b $pBottom
}
rect li [expr {$cx(mpu2) - $hx(mpu2)}] [expr {$cy(mpu2) + $hy(mpu2) - 0.17}] [expr {$cx(mpu2) - $hx(mpu2) + 0.17}] [expr {$cy(mpu1) - $hy(mpu1) + 0.17}]
rect nwell [expr {$left - 0.18}] [expr {$pBottom - 0.18}] [expr {$right + 0.18}] [expr {$cy(mpu1) + $hy(mpu1) + 0.18}]

foreach {name side} {mlift 1 mbypass 1 msink 1 moff 1 inv1n -1 inv2n -1 outn -1 inv1p -1 inv2p -1 outp -1 mpu1 -1} {
    rail $name $side
}

# VSS across the MIM through its bottom plate, which no well tie may cross
set ringX [expr {$cx(mpass) + $hx(mpass) - 0.085}]
tap $ringX 1.0
via2 [expr {$ringX + 0.535}] 1.0
rect m2 $ringX 0.86 [expr {$ringX + 0.535}] 1.14
rect m3 [expr {$ringX + 0.37}] 0.835 $mimLeft 1.165
set ringX [expr {$cx(inv1n) - $hx(inv1n) + 0.085}]
via2 [expr {$mimX + 3.1}] 1.0
rect m2 [expr {$mimX + 3.1}] 0.86 $ringX 1.14
tap $ringX 1.0

# unused short gate pads
foreach {name side} {mlift -1 mbypass -1 moff -1 mpass -1 outn -1 outp 1} {
    spare $name $side
}

# SENSE LATCH

# sense from msense's drain straight up to mpu2
set x [stub msense -1 $trackY(sense)]
rect m2 [expr {$x - 0.14}] $trackY(sense) [expr {$x + 0.14}] $cy(mpu2)
via1 $x $cy(mpu2)

# source_sense
stub msense 1 $trackY(sourceSense)
set x [stub mlift -1 $trackY(sourceSense)]
gate mlift 1 $trackY(sourceSense) [expr {$x - $cx(mlift)}]
stub mbypass -1 $trackY(sourceSense)
track $trackY(sourceSense) [expr {$cx(msense) + $sx(msense)}] [expr {$cx(mbypass) - $sx(mbypass)}]

# sink_gate
gate msink 1 $trackY(sinkGate)
stub moff -1 $trackY(sinkGate)
stub mpass -1 $trackY(sinkGate)
track $trackY(sinkGate) $cx(msink) [expr {$cx(mpass) - $sx(mpass)}]

# Short gates step right of their own drain stub before the via
set jog 0.64
gate mbypass 1 $trackY(senseB) $jog
gate moff 1 $trackY(senseB) $jog
gate mpass 1 $trackY(latchOn) $jog

# INVERTER COLUMNS
# one metal1 gate from the nfet's top pad to the pfet's bottom pad, one
# metal2 drain from strip to strip
foreach {name in out dx} {inv1 sense senseB 0 inv2 senseB latchOn 0 out senseB sinkOn -0.64} {
    set x $cx(${name}n)
    rect m1 [expr {$x - 0.13}] [expr {$cy(${name}n) + $py(${name}n)}] [expr {$x + 0.13}] [expr {$cy(${name}p) - $py(${name}p)}]
    if {$dx != 0} {
        rect m1 [expr {$x + $dx}] [expr {$trackY($in) - 0.13}] $x [expr {$trackY($in) + 0.13}]
    }
    via1 [expr {$x + $dx}] $trackY($in)
    via2 [expr {$x + $dx}] $trackY($in)
    set xd [stub ${name}n 1 $trackY($out)]
    rect m2 [expr {$xd - 0.14}] $trackY($out) [expr {$xd + 0.14}] $cy(${name}p)
    via1 $xd $cy(${name}p)
    set end($name) [expr {$x + $dx}]
    set drain($name) $xd
}

track $trackY(sense) [expr {$cx(msense) - $sx(msense)}] $end(inv1)
track $trackY(senseB) [expr {$cx(mbypass) + $jog}] $end(out)
track $trackY(latchOn) [expr {$cx(mpass) + $jog}] $drain(inv2)
track $trackY(sinkOn) $drain(out) [expr {$right + 0.4}]

# MIM top plate up to the sense track
set x [expr {$mimX - 1.0}]
rect m4 [expr {$x - 0.2}] [expr {$mimY + 1.5}] [expr {$x + 0.2}] [expr {$trackY(sense) + 0.2}]
via3 $x $trackY(sense)

# BIAS STACK
# mpu2's top pad to mpu1's bottom pad, stack_1 on the right strips
rect m1 [expr {$cx(mpu2) - 0.13}] [expr {$cy(mpu2) + $py(mpu2)}] [expr {$cx(mpu2) + 0.13}] [expr {$cy(mpu1) - $py(mpu1)}]
set x [stub mpu2 1 $cy(mpu1) 0]
via1 $x $cy(mpu1)

# PORTS

set bottom -0.3
set top [expr {$cy(mpu1) + $hy(mpu1) + 0.3}]
set vbpX [expr {$cx(mpu1) - 5.0}]
rect m1 [expr {$vbpX - 0.13}] [expr {$cy(mpu1) + $py(mpu1)}] [expr {$vbpX + 0.13}] $top
set vddX [expr {$left + 2.0}]
patch viali $vddX [expr {$top - 0.385}] 0.085 0.085
rect m1 [expr {$vddX - 0.15}] [expr {$top - 0.5}] [expr {$vddX + 0.15}] $top
set pad [expr {$cy(msense) - $py(msense)}]
rect m1 [expr {$cx(msense) - 0.13}] $bottom [expr {$cx(msense) + 0.13}] $pad
set x [stub msink -1 $bottom 0]
pin PD m2 $x [expr {$bottom + 0.1}]
set x [stub mpass 1 $bottom 0]
pin VBN m2 $x [expr {$bottom + 0.1}]
set vssX $cx(inv2n)
patch viali $vssX 0.085 0.085 0.085
rect m1 [expr {$vssX - 0.15}] $bottom [expr {$vssX + 0.15}] 0.25

pin VDD m1 $vddX [expr {$top - 0.1}]
pin VSS m1 $vssX [expr {$bottom + 0.1}]
pin VG m1 $cx(msense) [expr {$bottom + 0.1}]
pin VBP m1 $vbpX [expr {$top - 0.1}]
pin SINK_ON m3 [expr {$right + 0.3}] $trackY(sinkOn)

gds write build/layout/pd_sink.gds
quit -noprompt
