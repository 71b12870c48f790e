package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root tools modelfit.tcl]

# Gate, source and current of a known law on a grid, as the feedback block run
# gives them, written out here rather than taken from the code under test
proc law_points {law ut} {
    dict with law {}
    set points {}
    foreach source {0.45 0.47 0.49} {
        for {set k 0} {$k <= 30} {incr k} {
            set current [expr {0.3e-9 * 10.0 ** ($k / 10.0)}]
            set gate [expr {$vt0 + $m * $source + 2 * $n * $ut * log(exp(sqrt($current / $is)) - 1)}]
            lappend points [list $gate $source $current]
        }
    }
    return $points
}

set ut 0.025852
set known [dict create is 2.0e-6 vt0 0.55 m 1.21 n 1.35]

# EKV LAW
test ekv-known {a known law comes back within 0.1%} -body {
    set fitted [modelfit::ekv_fit [law_points $known $ut] $ut]
    list [expr {abs([dict get $fitted is] / 2.0e-6 - 1) < 1e-3}] \
        [expr {abs([dict get $fitted vt0] - 0.55) < 1e-4}] \
        [expr {abs([dict get $fitted m] - 1.21) < 1e-3}] \
        [expr {abs([dict get $fitted n] - 1.35) < 1e-3}] \
        [expr {[dict get $fitted worst] < 1e-6}]
} -result {1 1 1 1 1}

test ekv-negative-body {a negative body coefficient keeps its sign} -body {
    set law [dict replace $known m -0.4]
    set fitted [modelfit::ekv_fit [law_points $law $ut] $ut]
    expr {abs([dict get $fitted m] + 0.4) < 1e-3}
} -result 1

test ekv-current {the current law at one point, worked by hand} -body {
    # (0.9 - 0.55 - 1.21 * 0.47) / (2 * 1.35 * 0.025852) = -3.13322
    set expected [expr {2.0e-6 * log(1 + exp(-3.133220)) ** 2}]
    expr {abs([modelfit::ekv_current $known 0.9 0.47 $ut] / $expected - 1) < 1e-5}
} -result 1

test ekv-inverse {gate and current laws invert each other} -body {
    set gate [modelfit::ekv_gate $known 1e-8 0.47 $ut]
    expr {abs([modelfit::ekv_current $known $gate 0.47 $ut] / 1e-8 - 1) < 1e-9}
} -result 1

test ekv-one-source {a sweep at one source voltage cannot fix the body coefficient} -body {
    set points {}
    foreach point [law_points $known $ut] {
        if {[lindex $point 1] == 0.47} {
            lappend points $point
        }
    }
    modelfit::ekv_fit $points $ut
} -returnCodes error -match glob -result {*too little to fix the body coefficient}

test ekv-nonpositive-current {a zero current is refused} -body {
    modelfit::ekv_fit {{0.8 0.47 1e-9} {0.9 0.47 0} {1.0 0.47 1e-8} {1.1 0.47 1e-7}} $ut
} -returnCodes error -match glob -result {point*is not*}

# OPERATING POINT
test operating-gate {the gate found carries the current at its trip voltage} -body {
    set gates {0.6 1.4}
    set pds {0.49 0.46}
    set gate [modelfit::operating_gate $known $gates $pds 1e-8 $ut]
    set source [modelfit::interpolate $gates $pds $gate]
    expr {abs([modelfit::ekv_current $known $gate $source $ut] / 1e-8 - 1) < 1e-6}
} -result 1

test operating-gate-outside {a current beyond the table fails} -body {
    modelfit::operating_gate $known {0.6 0.7} {0.49 0.48} 1e-6 $ut
} -returnCodes error -match glob -result {*outside the gate range*}

# POLYNOMIAL AND INTERPOLATION
test polyfit-cubic {an exact cubic about a centre comes back} -body {
    set xs {}
    set ys {}
    for {set k 0} {$k <= 20} {incr k} {
        set x [expr {0.7 + 0.02 * $k}]
        lappend xs $x
        lappend ys [modelfit::polyval {0.47 -0.033 0.012 -0.006} 0.9 $x]
    }
    set fitted [modelfit::polyfit $xs $ys 3 0.9]
    set worst 0.0
    foreach a $fitted b {0.47 -0.033 0.012 -0.006} {
        set worst [expr {max($worst, abs($a - $b))}]
    }
    expr {$worst < 1e-9}
} -result 1

test interpolate-both-orders {a falling table gives what the rising one does} -body {
    set rising [modelfit::interpolate {0.5 0.6 0.7} {1.4 1.0 0.6} 0.65]
    set falling [modelfit::interpolate {0.7 0.6 0.5} {0.6 1.0 1.4} 0.65]
    list [expr {abs($rising - 0.8) < 1e-12}] [expr {abs($falling - 0.8) < 1e-12}]
} -result {1 1}

test interpolate-outside {a point beyond the table fails} -body {
    modelfit::interpolate {0.5 0.6} {1.0 2.0} 0.61
} -returnCodes error -match glob -result {*outside*}

test solve-singular {a singular system fails} -body {
    modelfit::solve {{1.0 2.0} {2.0 4.0}} {1.0 2.0}
} -returnCodes error -match glob -result {singular*}

# WORST DIFFERENCE
test worst-first-order {the largest of unequal differences and its place} -body {
    modelfit::worst_difference {0.0 0.003 0.001} {0.0 0.001 0.005}
} -result {0.004 2}

test worst-second-order {the same lists swapped and reversed} -body {
    list [modelfit::worst_difference {0.0 0.001 0.005} {0.0 0.003 0.001}] \
        [modelfit::worst_difference {0.001 0.003 0.0} {0.005 0.001 0.0}]
} -result {{0.004 2} {0.004 0}}

test worst-unequal-lengths {lists of different lengths fail} -body {
    modelfit::worst_difference {0.1 0.2} {0.1}
} -returnCodes error -match glob -result {cannot compare*}

test worst-not-a-number {a value that is no number fails} -body {
    modelfit::worst_difference {0.1 nan} {0.1 0.2}
} -returnCodes error -match glob -result {*not a number*}

# TABLES AND LOGS
test table-good {a whole table is read} -body {
    llength [table::read [file join $cases model_table.txt] 3]
} -result 3

test table-missing {a missing table fails} -body {
    table::read [file join $cases no_such_table.txt] 3
} -returnCodes error -match glob -result {no table*}

test table-truncated {a table cut inside a line fails} -body {
    table::read [file join $cases model_table_truncated.txt] 3
} -returnCodes error -match glob -result {*ends inside a line*}

test table-narrow {a row with a number missing fails and names its line} -body {
    table::read [file join $cases model_table_narrow.txt] 3
} -returnCodes error -match glob -result {*line 2: expected 3 numbers, read 2}

test table-garbled {a garbled number fails and names its line} -body {
    table::read [file join $cases model_table_garbled.txt] 3
} -returnCodes error -match glob -result {*line 2:*is not a number}

test table-short {a table with too few rows fails} -body {
    table::read [file join $cases model_table.txt] 3 41
} -returnCodes error -match glob -result {*holds 3 rows, expected at least 41}

test figures-read {a printed figure is read} -body {
    modelfit::read_figures [file join $cases model_figures.log] gm_l
} -result {gm_l 4.2E-05}

test figures-nan {a figure printed as nan fails} -body {
    modelfit::read_figures [file join $cases model_figures.log] {gm_l cgp_h}
} -returnCodes error -match glob -result {*no number for cgp_h}

test figures-missing {a figure that was never printed fails} -body {
    modelfit::read_figures [file join $cases model_figures.log] {gm_h}
} -returnCodes error -match glob -result {*no number for gm_h}

# MODEL BENCH
test bench-without-signoff {the bench outside a sign-off run exits non-zero} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    set code [catch {exec [info nameofexecutable] [file join $root tools model_bench.tcl] 2>@1} output]
    array set ::env $saved
    list $code [string match {*SIGNOFF_DIR is not set*} $output]
} -result {1 1}

cleanupTests
