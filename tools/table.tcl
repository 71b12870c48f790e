namespace eval table {}

# Tcl takes nan and inf as doubles; no figure may be either
proc table::is_number {text} {
    return [expr {[string is double -strict $text] && ![regexp -nocase {nan|inf} $text]}]
}

# Rows of numbers as ngspice's wrdata writes them. A missing or empty file, a
# file cut inside a line, a row of the wrong width or a field that is no number
# is an error, so that a failed run never passes as a short table.
proc table::read {path columns {minimum 3}} {
    if {![file exists $path]} {
        error "no table $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    if {$text ne "" && [string index $text end] ne "\n"} {
        error "$path ends inside a line (truncated)"
    }

    set rows {}
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        if {[llength $fields] != $columns} {
            error "$path line $number: expected $columns numbers, read [llength $fields]"
        }
        foreach field $fields {
            if {![is_number $field]} {
                error "$path line $number: '$field' is not a number"
            }
        }
        lappend rows $fields
    }
    if {[llength $rows] < $minimum} {
        error "$path holds [llength $rows] rows, expected at least $minimum"
    }
    return $rows
}
