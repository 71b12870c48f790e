package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools datasheet.tcl]

# ASCII raw file of real vectors as ngspice writes it, names and points given
proc raw_text {names points} {
    set text "Title: test\nPlotname: Noise Spectral Density Curves\nFlags: real\n"
    append text "No. Variables: [llength $names]\nNo. Points: [llength $points]\nVariables:\n"
    set index 0
    foreach name $names {
        append text "\t$index\t$name\tvoltage^2-density\n"
        incr index
    }
    append text "Values:\n"
    set index 0
    foreach point $points {
        append text " $index\t[lindex $point 0]\n"
        foreach value [lrange $point 1 end] {
            append text "\t$value\n"
        }
        incr index
    }
    return $text
}

# MOS, resistor and diode devices with their generators, as ngspice names them
set names {
    frequency
    onoise.m.xdut.xcore.xfb.x0.msky130_fd_pr__nfet_01v8
    onoise.m.xdut.xcore.xfb.x0.msky130_fd_pr__nfet_01v8.id
    onoise.m.xdut.xcore.xfb.x0.msky130_fd_pr__nfet_01v8.1overf
    onoise.m.xdut.xcore.xamp.x1.msky130_fd_pr__nfet_01v8
    onoise.m.xdut.xcore.xamp.x1.msky130_fd_pr__nfet_01v8.id
    onoise_r.xdut.xcore.xbias.xr1.rbody
    onoise_r.xdut.xcore.xbias.xr1.rbody_thermal
    onoise_d.xdut.xcore.xfol.xdpw.dsky130_fd_pr__model__parasitic__diode_pw2dn
    onoise_d.xdut.xcore.xfol.xdpw.dsky130_fd_pr__model__parasitic__diode_pw2dn_id
    onoise_rrange
    onoise_rrange_thermal
    onoise_spectrum
}
set points {
    {10 4e-12 3e-12 1e-12 2e-12 2e-12 1e-12 1e-12 5e-13 5e-13 1e-16 1e-16 7.5001e-12}
    {100 2e-12 1e-12 1e-12 1e-12 1e-12 5e-13 5e-13 2e-13 2e-13 1e-16 1e-16 3.7001e-12}
}

test raw-read {vectors of an ASCII raw file} -setup {
    set path [makeFile [raw_text $names $points] spectra.raw]
} -body {
    set vectors [datasheet::read_raw $path]
    list [llength [dict keys $vectors]] [dict get $vectors frequency] [dict get $vectors onoise_rrange]
} -cleanup {
    removeFile spectra.raw
} -result {13 {10 100} {1e-16 1e-16}}

test raw-truncated {a raw file cut short is an error} -setup {
    set text [raw_text $names $points]
    set path [makeFile [string range $text 0 end-20] cut.raw]
} -body {
    datasheet::read_raw $path
} -cleanup {
    removeFile cut.raw
} -returnCodes error -match glob -result {*holds 26 values, expected 28}

test raw-nan {a value that is no number is an error} -setup {
    set path [makeFile [string map {3.7001e-12 nan} [raw_text $names $points]] nan.raw]
} -body {
    datasheet::read_raw $path
} -cleanup {
    removeFile nan.raw
} -returnCodes error -match glob -result {*'nan' of onoise_spectrum is not a number}

test noise-devices {device totals without their generators} -body {
    set vectors [dict create]
    foreach name $names {
        dict set vectors $name {}
    }
    lsort [datasheet::devices $vectors onoise onoise_spectrum]
} -result [lsort {
    onoise.m.xdut.xcore.xfb.x0.msky130_fd_pr__nfet_01v8
    onoise.m.xdut.xcore.xamp.x1.msky130_fd_pr__nfet_01v8
    onoise_r.xdut.xcore.xbias.xr1.rbody
    onoise_d.xdut.xcore.xfol.xdpw.dsky130_fd_pr__model__parasitic__diode_pw2dn
    onoise_rrange
}]

test noise-blocks {instance paths to groups, a new block by its own name} -body {
    lmap device {
        onoise.m.xdut.xcore.xfb.x0.msky130_fd_pr__nfet_01v8
        onoise_r.xdut.xcore.xbias.xr1.rbody
        onoise.m.xdut.xcore.xsink.x0.msky130_fd_pr__nfet_01v8
        onoise.m.xdut.xcore.xspare.x0.msky130_fd_pr__nfet_01v8
        onoise_rrange
    } {datasheet::block $device}
} -result {feedback bias_ref pd_sink xspare testbench}

test noise-groups {group powers add up to the total} -setup {
    set path [makeFile [raw_text $names $points] spectra.raw]
} -body {
    set groups [datasheet::group_noise [datasheet::read_raw $path] onoise onoise_spectrum]
    lmap name {feedback loop_amp bias_ref follower} {dict get $groups $name}
} -cleanup {
    removeFile spectra.raw
} -result {{4e-12 2e-12} {2e-12 1e-12} {1e-12 5e-13} {5e-13 2e-13}}

test noise-missing-device {devices that miss the total are an error} -setup {
    set path [makeFile [string map {7.5001e-12 9.5e-12} [raw_text $names $points]] spectra.raw]
} -body {
    datasheet::group_noise [datasheet::read_raw $path] onoise onoise_spectrum
} -cleanup {
    removeFile spectra.raw
} -returnCodes error -match glob -result {devices under onoise add up to *}

test integrate-flicker {1/f power over four decades} -body {
    set frequencies {}
    for {set k 0} {$k <= 80} {incr k} {
        lappend frequencies [expr {10.0 * 10 ** ($k / 20.0)}]
    }
    set powers [lmap f $frequencies {expr {1e-12 / $f}}]
    expr {abs([datasheet::integrate $frequencies $powers 10 1e5] / (1e-12 * log(1e4)) - 1) < 1e-9}
} -result 1

test integrate-white {flat power over one decade} -body {
    expr {abs([datasheet::integrate {10 31.6227766 100 316.227766 1000} {2 2 2 2 2} 100 1000] - 1800) < 1e-6}
} -result 1

test crossing-first {first fall through -3 dB, in log frequency} -body {
    format %.1f [datasheet::crossing {100 1000 10000} {0 -1 -5} -3]
} -result 3162.3

test crossing-none {a response that never falls is an error} -body {
    datasheet::crossing {100 1000} {0 -1} -3
} -returnCodes error -result {the response never falls below -3 dB}

test table-rows {a table one row short is an error} -setup {
    set path [makeFile "1e-9 0.47\n2e-9 0.49\n" short.txt]
} -body {
    datasheet::read_exact $path 2 41
} -cleanup {
    removeFile short.txt
} -returnCodes error -match glob -result {*holds 2 rows, expected at least 41}

cleanupTests
