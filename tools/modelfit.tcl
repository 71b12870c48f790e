source [file join [file dirname [file normalize [info script]]] table.tcl]

namespace eval modelfit {}

# TABLES
proc modelfit::column {rows index} {
    set values {}
    foreach row $rows {
        lappend values [lindex $row $index]
    }
    return $values
}

# "name = value" lines of an ngspice log, as a dict
proc modelfit::read_figures {path names} {
    if {![file exists $path]} {
        error "no log $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set figures {}
    foreach name $names {
        if {![regexp -line "^$name = (\\S+)\\s*\$" $text -> value]
                || ![table::is_number $value]} {
            error "$path gives no number for $name"
        }
        dict set figures $name $value
    }
    return $figures
}

# RUNS
# Runs a deck in a folder of its own. ngspice's exit code alone misses a failed
# measure or a missing vector, so its log is read as well.
proc modelfit::run_ngspice {deck folder} {
    file copy -force $deck [file join $folder [file tail $deck]]
    set log [file join $folder [file rootname [file tail $deck]].log]
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b [file tail $deck] >& [file tail $log]}]
    cd $here
    if {$failed} {
        error "ngspice $deck failed, see $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*error|aborted|failed!|no such vector|timestep too small|singular matrix} $line]} {
            error "ngspice $deck: $line (see $log)"
        }
    }
    return $log
}

# half the lowest expected reference (0.81 uA at slow_cold) marks a dead bias
proc modelfit::check_reference {log} {
    set iref [dict get [read_figures $log iref_ua] iref_ua]
    if {$iref < 0.4} {
        error "dead reference in $log: $iref uA"
    }
}

# LINEAR ALGEBRA
# Gaussian elimination with partial pivoting on a small dense system
proc modelfit::solve {matrix vector} {
    set size [llength $vector]
    for {set row 0} {$row < $size} {incr row} {
        lset matrix $row [concat [lindex $matrix $row] [lindex $vector $row]]
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        set scale 0.0
        foreach value [lindex $matrix $column] {
            set scale [expr {max($scale, abs($value))}]
        }
        if {abs([lindex $matrix $pivot $column]) <= 1e-12 * max($scale, 1e-300)} {
            error "singular system: column $column has no pivot"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $column]
        lset matrix $column $swap
        set lead [lindex $matrix $column $column]
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / $lead}]
            for {set k $column} {$k <= $size} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
        }
    }
    set solution [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $matrix $row $size]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $solution $k]}]
        }
        lset solution $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $solution
}

# Least squares through the normal equations; each row is one point's basis values
proc modelfit::least_squares {rows values} {
    if {[llength $rows] != [llength $values]} {
        error "[llength $rows] rows against [llength $values] values"
    }
    set size [llength [lindex $rows 0]]
    if {[llength $rows] < $size} {
        error "[llength $rows] points cannot fix $size unknowns"
    }
    set normal [lrepeat $size [lrepeat $size 0.0]]
    set right [lrepeat $size 0.0]
    foreach row $rows value $values {
        for {set i 0} {$i < $size} {incr i} {
            set ri [lindex $row $i]
            lset right $i [expr {[lindex $right $i] + $ri * $value}]
            for {set j 0} {$j < $size} {incr j} {
                lset normal $i $j [expr {[lindex $normal $i $j] + $ri * [lindex $row $j]}]
            }
        }
    }
    return [solve $normal $right]
}

# POLYNOMIALS
# Coefficients c0, c1, ... of y = sum of ck * (x - centre)^k
proc modelfit::polyfit {xs ys degree centre} {
    set rows {}
    foreach x $xs {
        set row {}
        set power 1.0
        for {set k 0} {$k <= $degree} {incr k} {
            lappend row $power
            set power [expr {$power * ($x - $centre)}]
        }
        lappend rows $row
    }
    return [least_squares $rows $ys]
}

proc modelfit::polyval {coefficients centre x} {
    set sum 0.0
    foreach coefficient [lreverse $coefficients] {
        set sum [expr {$sum * ($x - $centre) + $coefficient}]
    }
    return $sum
}

# Linear interpolation in a table whose xs rise or fall monotonically
proc modelfit::interpolate {xs ys x} {
    set count [llength $xs]
    if {$count < 2 || $count != [llength $ys]} {
        error "interpolation needs two or more pairs"
    }
    if {[lindex $xs 0] > [lindex $xs end]} {
        set xs [lreverse $xs]
        set ys [lreverse $ys]
    }
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} {
        error "$x lies outside [lindex $xs 0] to [lindex $xs end]"
    }
    for {set k 1} {$k < $count} {incr k} {
        set x1 [lindex $xs $k]
        if {$x <= $x1} {
            set x0 [lindex $xs [expr {$k - 1}]]
            set y0 [lindex $ys [expr {$k - 1}]]
            set y1 [lindex $ys $k]
            if {$x1 == $x0} {
                return $y0
            }
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
    return [lindex $ys end]
}

# EKV LAW
# I = is * ln(1 + exp((VG - vt0 - m*VS) / (2*n*Ut)))^2, with the body
# coefficient m apart from the slope factor n
proc modelfit::softplus {argument} {
    if {$argument > 0} {
        return [expr {$argument + log(1.0 + exp(-$argument))}]
    }
    return [expr {log(1.0 + exp($argument))}]
}

proc modelfit::softplus_inverse {value} {
    if {$value <= 0} {
        error "softplus has no inverse at $value"
    }
    if {$value > 30} {
        return $value
    }
    if {$value < 1e-6} {
        return [expr {log($value) + $value / 2.0}]
    }
    return [expr {log(exp($value) - 1.0)}]
}

proc modelfit::ekv_current {law gate source ut} {
    dict with law {
        set soft [softplus [expr {($gate - $vt0 - $m * $source) / (2.0 * $n * $ut)}]]
        return [expr {$is * $soft * $soft}]
    }
}

proc modelfit::ekv_gate {law current source ut} {
    dict with law {
        set u [softplus_inverse [expr {sqrt($current / $is)}]]
        return [expr {$vt0 + $m * $source + 2.0 * $n * $ut * $u}]
    }
}

# For a given is the gate voltage is linear in vt0, m and n, so only is is searched
proc modelfit::ekv_linear {points ut is} {
    set rows {}
    set gates {}
    foreach point $points {
        lassign $point gate source current
        set u [softplus_inverse [expr {sqrt($current / $is)}]]
        lappend rows [list 1.0 $source [expr {2.0 * $ut * $u}]]
        lappend gates $gate
    }
    lassign [least_squares $rows $gates] vt0 m n
    set law [dict create is $is vt0 $vt0 m $m n $n]
    set sum 0.0
    set worst 0.0
    foreach point $points {
        lassign $point gate source current
        set error [expr {[ekv_gate $law $current $source $ut] - $gate}]
        set sum [expr {$sum + $error * $error}]
        set worst [expr {max($worst, abs($error))}]
    }
    dict set law rms [expr {sqrt($sum / [llength $points])}]
    dict set law worst $worst
    return $law
}

# Points are {gate source current}; the search runs over log10(is) from 1 nA to 1 mA
proc modelfit::ekv_fit {points ut} {
    if {[llength $points] < 4} {
        error "[llength $points] points cannot fix an EKV law"
    }
    set sources {}
    foreach point $points {
        if {[llength $point] != 3 || [lindex $point 2] <= 0} {
            error "point '$point' is not {gate source positive-current}"
        }
        lappend sources [lindex $point 1]
    }
    set spread [expr {[tcl::mathfunc::max {*}$sources] - [tcl::mathfunc::min {*}$sources]}]
    if {$spread < 0.005} {
        error "the sources span [format %.4f $spread] V, too little to fix the body coefficient"
    }
    set golden [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set low -9.0
    set high -3.0
    set inner_low [expr {$high - $golden * ($high - $low)}]
    set inner_high [expr {$low + $golden * ($high - $low)}]
    set cost_low [dict get [ekv_linear $points $ut [expr {10.0 ** $inner_low}]] rms]
    set cost_high [dict get [ekv_linear $points $ut [expr {10.0 ** $inner_high}]] rms]
    for {set step 0} {$step < 60} {incr step} {
        if {$cost_low < $cost_high} {
            set high $inner_high
            set inner_high $inner_low
            set cost_high $cost_low
            set inner_low [expr {$high - $golden * ($high - $low)}]
            set cost_low [dict get [ekv_linear $points $ut [expr {10.0 ** $inner_low}]] rms]
        } else {
            set low $inner_low
            set inner_low $inner_high
            set cost_low $cost_high
            set inner_high [expr {$low + $golden * ($high - $low)}]
            set cost_high [dict get [ekv_linear $points $ut [expr {10.0 ** $inner_high}]] rms]
        }
    }
    return [ekv_linear $points $ut [expr {10.0 ** (($low + $high) / 2.0)}]]
}

# Gate voltage at which the law carries the current with its source at trip(VG).
# The trip voltage is a table {gates pds}; the search is a bisection in VG.
proc modelfit::operating_gate {law trip_gates trip_pds current ut} {
    set low [tcl::mathfunc::min {*}$trip_gates]
    set high [tcl::mathfunc::max {*}$trip_gates]
    set at_low [ekv_current $law $low [interpolate $trip_gates $trip_pds $low] $ut]
    set at_high [ekv_current $law $high [interpolate $trip_gates $trip_pds $high] $ut]
    if {$current < $at_low || $current > $at_high} {
        error "[format %.3g $current] A lies outside the gate range $low to $high V"
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        set source [interpolate $trip_gates $trip_pds $middle]
        if {[ekv_current $law $middle $source $ut] < $current} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# COMPARISON
# Largest |a - b| over two equal-length lists, and where it is
proc modelfit::worst_difference {first second} {
    if {[llength $first] == 0 || [llength $first] != [llength $second]} {
        error "cannot compare [llength $first] values with [llength $second]"
    }
    set worst -1.0
    set where -1
    set index 0
    foreach a $first b $second {
        if {![table::is_number $a] || ![table::is_number $b]} {
            error "value $index is not a number: '$a' against '$b'"
        }
        set difference [expr {abs($a - $b)}]
        if {$difference > $worst} {
            set worst $difference
            set where $index
        }
        incr index
    }
    return [list $worst $where]
}
