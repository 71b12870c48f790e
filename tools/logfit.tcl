#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] table.tcl]

namespace eval logfit {}

proc logfit::fail {message} {
    puts stderr "logfit: $message"
    exit 1
}

# One "current voltage" pair a line (amps, volts), as ngspice's wrdata writes it
proc logfit::read_sweep {path expected} {
    if {![file exists $path]} {
        error "no sweep file $path"
    }
    set points [table::read $path 2]
    set number 0
    foreach point $points {
        incr number
        if {[lindex $point 0] <= 0} {
            error "$path point $number: current [lindex $point 0] is not positive"
        }
    }
    if {$expected ne "" && [llength $points] != $expected} {
        error "$path holds [llength $points] points, expected $expected (truncated or mixed)"
    }
    return $points
}

# Least squares of V against ln(I), and the largest distance from that line
proc logfit::fit {points} {
    set count [llength $points]
    set sum_x 0.0
    set sum_y 0.0
    foreach point $points {
        lassign $point current voltage
        set sum_x [expr {$sum_x + log($current)}]
        set sum_y [expr {$sum_y + $voltage}]
    }
    set mean_x [expr {$sum_x / $count}]
    set mean_y [expr {$sum_y / $count}]

    set sxx 0.0
    set sxy 0.0
    foreach point $points {
        lassign $point current voltage
        set dx [expr {log($current) - $mean_x}]
        set sxx [expr {$sxx + $dx * $dx}]
        set sxy [expr {$sxy + $dx * ($voltage - $mean_y)}]
    }
    if {$sxx <= 0} {
        error "every point has the same current"
    }
    set slope [expr {$sxy / $sxx}]
    set offset [expr {$mean_y - $slope * $mean_x}]

    set worst 0.0
    foreach point $points {
        lassign $point current voltage
        set residual [expr {abs($voltage - ($offset + $slope * log($current)))}]
        if {$residual > $worst} {
            set worst $residual
        }
    }
    return [list [expr {$slope * log(10.0) * 1000.0}] [expr {$worst * 1000.0}]]
}

proc logfit::main {arguments} {
    set expected ""
    set path ""
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        switch -- $word {
            --points {
                set arguments [lassign $arguments expected]
                if {![string is integer -strict $expected] || $expected < 3} {
                    fail "--points needs a whole number of at least 3"
                }
            }
            default {
                if {$path ne ""} {
                    fail "usage: logfit.tcl ?--points N? FILE"
                }
                set path $word
            }
        }
    }
    if {$path eq ""} {
        fail "usage: logfit.tcl ?--points N? FILE"
    }

    if {[catch {read_sweep $path $expected} points]} {
        fail $points
    }
    if {[catch {fit $points} result]} {
        fail $result
    }
    lassign $result slope conformity
    puts [format "slope_mv_dec = %.4f" $slope]
    puts [format "conformity_mv = %.4f" $conformity]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    logfit::main $argv
}
