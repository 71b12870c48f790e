#!/usr/bin/env tclsh

set config signoff/crossings/crossings.toml
set report doc/crossings.md
set row_benches {function dc_sweep bandwidth overshoot stability noise supply startup range_threshold above_kick supply_rejection}
set block_benches {block_bias_ref block_loop_amp block_feedback block_follower block_pd_sink}

# corner name, extra arguments, what it crosses
set crossings {
    {fast_cold {--at vdd=1.62} "ff, 1.62 V, 0 C"}
    {fast_hot {--at vdd=1.62} "ff, 1.62 V, 70 C"}
    {slow_cold {--at vdd=1.98} "ss, 1.98 V, 0 C"}
    {slow_hot {--at vdd=1.98} "ss, 1.98 V, 70 C"}
    {slow_cold_low_rc {} "ss, 1.62 V, 0 C, low res and cap"}
    {fast_hot_high_rc {} "ff, 1.98 V, 70 C, high res and cap"}
}

# RUN
# Every line that signoff prints for a row is kept, missed rows and failed
# runs too, under the command that made it.
set sections {}
set failures 0
foreach crossing $crossings {
    lassign $crossing corner extra about
    set lines {}
    foreach bench [concat $row_benches $block_benches] {
        set command [list signoff sim $config $bench --corner $corner --samples 0 {*}$extra]
        puts stderr "crossings: $command"
        set status ok
        if {[catch {exec {*}$command 2>@1} output]} {
            set status failed
            incr failures
        }
        lappend lines "\$ [join $command]"
        set kept 0
        foreach line [split $output "\n"] {
            if {[string match "row *" $line] || [string match "$bench $corner*" $line]} {
                lappend lines $line
                incr kept
            }
        }
        if {$status eq "failed" || $kept == 0} {
            lappend lines "(signoff sim $status; its last line: [lindex [split [string trim $output] "\n"] end])"
        }
    }
    lappend sections $about $lines
}

# REPORT
set channel [open $report w]
puts $channel "# Supply and passive crossings"
puts $channel ""
puts $channel "Written by tools/crossings.tcl (\`make crossings\`), which runs every row bench and"
puts $channel "block bench at each crossing below without mismatch and keeps what signoff printed."
puts $channel "The four supply crossings take a locked corner's process and temperature with the"
puts $channel "other end's supply. The two passive crossings, defined in"
puts $channel "signoff/crossings/crossings.toml, take the resistors and capacitors to the"
puts $channel "opposite end from the transistors. None of this runs in CI."
foreach {about lines} $sections {
    puts $channel ""
    puts $channel "## $about"
    puts $channel ""
    puts $channel "```"
    foreach line $lines {
        puts $channel $line
    }
    puts $channel "```"
}
close $channel

if {$failures > 0} {
    puts stderr "crossings: $failures runs failed, see $report"
    exit 1
}
