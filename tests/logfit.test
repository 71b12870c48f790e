package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set tool [file join $root tools logfit.tcl]

# Runs the fit as dc_sweep's post script does, returns {exit-code output}.
proc run_fit {args} {
    global tool
    set code [catch {exec [info nameofexecutable] $tool {*}$args 2>@1} output]
    return [list $code $output]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        return "missing $name"
    }
    return $value
}

test exponential-slope {known 60 mV/decade exponential} -body {
    lassign [run_fit --points 41 [file join $cases exponential_60mv.txt]] code output
    list $code [expr {abs([figure $output slope_mv_dec] - 60.0) < 1e-3}]
} -result {0 1}

test exponential-conformity {an exact exponential has no log error} -body {
    lassign [run_fit --points 41 [file join $cases exponential_60mv.txt]] code output
    expr {[figure $output conformity_mv] < 1e-3}
} -result 1

test falling-sweep-sign {a falling sweep keeps its negative slope} -body {
    lassign [run_fit [file join $cases bumped_up.txt]] code output
    list $code [expr {abs([figure $output slope_mv_dec] + 75.0) < 1e-3}]
} -result {0 1}

test order-rising {worst residual of unequal bumps, rising order} -body {
    lassign [run_fit [file join $cases bumped_up.txt]] code output
    expr {abs([figure $output conformity_mv] - 2.0) < 1e-3}
} -result 1

test order-falling {the same sweep in falling order gives the same figures} -body {
    lassign [run_fit [file join $cases bumped_up.txt]] code_up up
    lassign [run_fit [file join $cases bumped_down.txt]] code_down down
    list $code_up $code_down \
        [expr {abs([figure $up slope_mv_dec] - [figure $down slope_mv_dec]) < 1e-6}] \
        [expr {abs([figure $down conformity_mv] - 2.0) < 1e-3}]
} -result {0 0 1 1}

test truncated-line {a file cut inside a line fails} -body {
    lassign [run_fit --points 41 [file join $cases truncated.txt]] code output
    list $code [string match {*ends inside a line*} $output] [string match *slope_mv_dec* $output]
} -result {1 1 0}

test truncated-count {a file with whole lines but too few points fails} -body {
    lassign [run_fit --points 41 [file join $cases short.txt]] code output
    list $code [string match {*holds 30 points*} $output]
} -result {1 1}

test garbled {a garbled number fails and names its line} -body {
    lassign [run_fit --points 41 [file join $cases garbled.txt]] code output
    list $code [string match {*line 13*} $output] [string match *slope_mv_dec* $output]
} -result {1 1 0}

test missing-file {a missing file fails} -body {
    lassign [run_fit --points 41 [file join $cases no_such_sweep.txt]] code output
    list $code [string match {*no sweep file*} $output]
} -result {1 1}

cleanupTests
