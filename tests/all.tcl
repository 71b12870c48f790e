package require tcltest

set passed 0
set failed 0
set skipped 0
proc ::tcltest::cleanupTestsHook {} {
    incr ::passed $::tcltest::numTests(Passed)
    incr ::failed $::tcltest::numTests(Failed)
    incr ::skipped $::tcltest::numTests(Skipped)
}

set here [file dirname [file normalize [info script]]]
tcltest::configure -testdir $here -singleproc 1 -verbose e
foreach file [lsort [glob -directory $here *.test]] {
    if {[catch {source $file} message]} {
        puts "error in $file: $message"
        incr failed
    }
}

if {$skipped > 0} {
    puts "$passed passed, $failed failed, $skipped skipped"
} else {
    puts "$passed passed, $failed failed"
}
exit [expr {$failed > 0}]
