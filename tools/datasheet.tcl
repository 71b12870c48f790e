#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] modelfit.tcl]

namespace eval datasheet {
    variable config signoff/scarlet_cone.toml
    variable work build/datasheet
    variable corners {tt slow_cold slow_hot fast_cold fast_hot}
    variable figures {}
}

# SIMULATION RUNS

# One signoff sim of one bench at one corner, without mismatch. Its run folder
# is removed first and must hold exactly one run afterwards, and the view that
# signoff reports must be the one asked for.
proc datasheet::signoff_sim {bench corner view args} {
    variable config
    variable work
    set command [list signoff sim $config $bench --corner $corner --samples 0 {*}$args]
    if {$view eq "schematic"} {
        lappend command --schematic
    }
    set root [file join build signoff [file rootname [file tail $config]].sim.$bench]
    file delete -force $root

    set log [file join $work logs [join [list $bench $corner $view {*}[lmap word [lsearch -all -inline -exact -not $args --at] {string map {= _} $word}]] _].log]
    file mkdir [file dirname $log]
    puts stderr "datasheet: [join $command]"
    set failed [catch {exec {*}$command >& $log}]
    set channel [open $log r]
    set output [read $channel]
    close $channel
    if {$failed} {
        error "[join $command] failed, see $log"
    }

    set verdict [lindex [split [string trim $output] "\n"] end]
    set drawn [expr {[string match "*Schematic of*loop_amp*" $verdict]
        || [string match "*Schematic of*feedback*" $verdict]}]
    if {($view eq "schematic") != $drawn} {
        error "[join $command] did not run the $view view: $verdict"
    }

    set folders [glob -nocomplain -types d [file join $root spec $bench *]]
    if {[llength $folders] != 1} {
        error "[join $command] left [llength $folders] run folders under $root/spec/$bench, expected one"
    }
    return [dict create command [join $command] folder [lindex $folders 0] log $log]
}

# Copies files out of a run folder before the next run of the same bench
proc datasheet::keep {run names destination} {
    file mkdir $destination
    foreach name $names {
        set source [file join [dict get $run folder] $name]
        if {![file exists $source] || [file size $source] == 0} {
            error "[dict get $run command] wrote no $name"
        }
        file copy -force $source [file join $destination $name]
    }
}

proc datasheet::read_exact {path columns rows} {
    set table [table::read $path $columns $rows]
    if {[llength $table] != $rows} {
        error "$path holds [llength $table] rows, expected $rows"
    }
    return $table
}

# ngspice ASCII raw file of real vectors, as a dict of name and values
proc datasheet::read_raw {path} {
    if {![file exists $path]} {
        error "no raw file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^Flags: real\s*$} $text]
            || ![regexp -line {^No\. Variables: (\d+)\s*$} $text -> count]
            || ![regexp -line {^No\. Points: (\d+)\s*$} $text -> points]} {
        error "$path has no header of real vectors"
    }
    set start [string first "\nVariables:\n" $text]
    set split [string first "\nValues:\n" $text]
    if {$start < 0 || $split < 0} {
        error "$path has no Variables or Values section"
    }

    set names {}
    foreach line [split [string range $text [expr {$start + 12}] $split] "\n"] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        if {[llength $fields] < 3 || [lindex $fields 0] != [llength $names]} {
            error "$path: unread variable line '$line'"
        }
        lappend names [lindex $fields 1]
    }
    if {[llength $names] != $count} {
        error "$path lists [llength $names] variables, its header says $count"
    }

    set fields [regexp -all -inline {\S+} [string range $text [expr {$split + 9}] end]]
    if {[llength $fields] != $points * ($count + 1)} {
        error "$path holds [llength $fields] values, expected [expr {$points * ($count + 1)}]"
    }
    set vectors {}
    foreach name $names {
        dict set vectors $name {}
    }
    set index 0
    for {set point 0} {$point < $points} {incr point} {
        if {[lindex $fields $index] != $point} {
            error "$path: point $point is out of order"
        }
        incr index
        foreach name $names {
            set value [lindex $fields $index]
            if {![table::is_number $value]} {
                error "$path: '$value' of $name is not a number"
            }
            dict lappend vectors $name $value
            incr index
        }
    }
    return $vectors
}

# NUMBERS

# first frequency at which a falling response crosses a level, interpolated in log f
proc datasheet::crossing {frequencies values level} {
    set previous_f {}
    foreach f $frequencies value $values {
        if {$previous_f ne "" && $previous_value >= $level && $value < $level} {
            set fraction [expr {double($previous_value - $level) / ($previous_value - $value)}]
            return [expr {$previous_f * pow(double($f) / $previous_f, $fraction)}]
        }
        set previous_f $f
        set previous_value $value
    }
    error "the response never falls below $level dB"
}

# time-weighted mean of a sampled waveform between two times
proc datasheet::window_mean {times values from to} {
    set area 0.0
    set span 0.0
    set previous_t {}
    foreach t $times value $values {
        if {$previous_t ne "" && $previous_t >= $from && $t <= $to} {
            set area [expr {$area + 0.5 * ($value + $previous_value) * ($t - $previous_t)}]
            set span [expr {$span + $t - $previous_t}]
        }
        set previous_t $t
        set previous_value $value
    }
    if {$span < 0.5 * ($to - $from)} {
        error "too few points between $from and $to"
    }
    return [expr {$area / $span}]
}

proc datasheet::figure {plot name source value unit} {
    variable figures
    lappend figures [list $plot $name $source $value $unit]
}

proc datasheet::write_rows {path header rows} {
    set channel [open $path w]
    if {$header ne ""} {
        puts $channel $header
    }
    foreach row $rows {
        puts $channel [join [lmap value $row {format %.6e $value}] " "]
    }
    close $channel
}

proc datasheet::gnuplot_string {text} {
    return "\"[string map {\\ \\\\ \" \\\"} $text]\""
}

# footnote lines for runs of one bench that differ only in their --at settings
proc datasheet::run_notes {label commands} {
    set first [lindex $commands 0]
    set common [string trim [string range $first 0 [string first --at $first]-1]]
    set settings [lmap command $commands {string range $command [string first --at $command] end}]
    set lines [list "$label: $common, each with"]
    for {set index 0} {$index < [llength $settings]} {incr index 2} {
        lappend lines "    [join [lrange $settings $index $index+1] {, }]"
    }
    return $lines
}

# Each script gets its terminal, output and notes from a small settings file
proc datasheet::plot {name notes {variables {}}} {
    variable work
    set settings [file join $work plots $name.settings.gp]
    set png [file join $work png $name.png]
    set channel [open $settings w]
    puts $channel "set terminal pngcairo size 640,420 font \"sans,9\" noenhanced"
    puts $channel "set output [gnuplot_string $png]"
    puts $channel "data = [gnuplot_string [file join $work plots]]"
    dict for {key value} $variables {
        if {[string is integer -strict $value]} {
            puts $channel "$key = $value"
        } else {
            puts $channel "$key = [gnuplot_string $value]"
        }
    }
    # footnote, one label a line from the bottom up
    set y 0.015
    set number 100
    foreach line [lreverse $notes] {
        puts $channel "set label [incr number] [gnuplot_string $line] at screen 0.01, screen $y left font \",7\""
        set y [expr {$y + 0.03}]
    }
    close $channel
    set log [file join $work plots $name.log]
    if {[catch {exec gnuplot $settings [file join tools plots $name.gp] >& $log}]} {
        error "gnuplot $name failed, see $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {[string trim $text] ne ""} {
        error "gnuplot $name complained, see $log"
    }
    set channel [open $png rb]
    set magic [read $channel 8]
    close $channel
    if {$magic ne "\x89PNG\r\n\x1a\n" || [file size $png] > 100000} {
        error "$png is no PNG or is over 100 kB"
    }
}

# OUT AGAINST PHOTOCURRENT
proc datasheet::light {} {
    variable work
    variable corners
    set runs {}
    foreach corner $corners {
        set views [expr {$corner eq "tt" ? {extracted schematic} : {extracted}}]
        foreach view $views {
            foreach range {l h} range_h {0 1} {
                set run [signoff_sim dc_sweep $corner $view --at range_h=$range_h]
                set kept [file join $work runs dc_sweep_${view}_${corner}_$range]
                keep $run {sweep.txt post.log} $kept

                set rows [read_exact [file join $kept sweep.txt] 2 41]
                set bottom [expr {1e-9 * 10 ** $range_h}]
                set first [lindex $rows 0 0]
                set last [lindex $rows end 0]
                if {abs($first / $bottom - 1) > 1e-3 || abs($last / (100 * $bottom) - 1) > 1e-3} {
                    error "[file join $kept sweep.txt] spans $first to $last A, expected $bottom A over two decades"
                }
                write_rows [file join $work plots dc_${view}_${corner}_$range.dat] "" $rows
                set fit [modelfit::read_figures [file join $kept post.log] {slope_mv_dec conformity_mv}]
                dict set results $view $corner $range $fit
                dict set results $view $corner $range ends [list [lindex $rows 0 1] [lindex $rows end 1]]
                if {$corner eq "tt" && $range eq "l" && $view eq "extracted"} {
                    set command [dict get $run command]
                }
            }
        }
    }

    foreach view {extracted schematic} {
        foreach range {l h} name {L H} {
            set fit [dict get $results $view tt $range]
            figure out_vs_light "slope, range $name" "$view, tt" [format %.2f [dict get $fit slope_mv_dec]] mV/decade
            figure out_vs_light "conformity, range $name" "$view, tt" [format %.2f [dict get $fit conformity_mv]] mV
        }
    }
    foreach range {l h} name {L H} {
        lassign [dict get $results extracted tt $range ends] low high
        figure out_vs_light "OUT at both ends, range $name" "extracted, tt" [format "%.3f to %.3f" $low $high] V
        set slopes [lmap corner $corners {dict get $results extracted $corner $range slope_mv_dec}]
        set worst [tcl::mathfunc::max {*}[lmap corner $corners {dict get $results extracted $corner $range conformity_mv}]]
        figure out_vs_light "slope, range $name" "extracted, 5 corners" \
            [format "%.1f to %.1f" [tcl::mathfunc::min {*}$slopes] [tcl::mathfunc::max {*}$slopes]] mV/decade
        figure out_vs_light "worst conformity, range $name" "extracted, 5 corners" [format %.2f $worst] mV
    }

    plot out_vs_light [list \
        "Extracted and schematic: [string map {range_h=0 range_h=0|1} $command] \[--schematic\]" \
        "Thin lines: the same run extracted at --corner [join [lrange $corners 1 end] {, }]"] \
        [dict create corners [lrange $corners 1 end]]
}

# MODEL CARD AND BINARY
proc datasheet::model {} {
    variable work
    set run [signoff_sim model tt extracted]
    set folder [file join $work model]
    keep $run {model_parameters.spice scarlet_cone.osdi} $folder

    set channel [open [file join $folder model_parameters.spice] r]
    set card [read $channel]
    close $channel
    if {![regexp -line {^\.model scmodel scarlet_cone_model\s*$} $card]} {
        error "[file join $folder model_parameters.spice] holds no scmodel card"
    }
    foreach parameter {is_l vt0_l n_l gm_l cgp_l is_h vt0_h n_h gm_h cgp_h vg_ref a_sf v_sf r_sf c_pd} {
        if {![regexp -line "^\\+ $parameter=(\\S+)\\s*\$" $card -> value] || ![table::is_number $value]} {
            error "[file join $folder model_parameters.spice] gives no number for $parameter"
        }
    }

    return [dict get $run command]
}

# FREQUENCY RESPONSE

# gain and phase from their values at 10 Hz, with the -3 dB frequency and peaking
proc datasheet::normalise_response {path} {
    set rows [read_exact $path 3 281]
    lassign [lindex $rows 0] f_low gain_low phase_low
    if {abs($f_low - 10) > 1e-6} {
        error "$path starts at $f_low Hz, expected 10 Hz"
    }
    set normal [lmap row $rows {
        lassign $row f gain phase
        list $f [expr {$gain - $gain_low}] [expr {$phase - $phase_low}]
    }]
    set f3db [crossing [modelfit::column $normal 0] [modelfit::column $normal 1] -3.0]
    set peaking [expr {max(0.0, [tcl::mathfunc::max {*}[modelfit::column $normal 1]])}]
    return [list $normal $f3db $peaking]
}

proc datasheet::frequency {model_command} {
    variable work
    set folder [file join $work model]
    modelfit::run_ngspice benches/datasheet_model_ac.sp $folder

    set cases {
        l 1e-9 0 "1 nA, range L"
        l 1e-8 0 "10 nA, range L"
        l 1e-7 0 "100 nA, range L"
        h 1e-6 1 "1 uA, range H"
    }
    set index 0
    foreach {range current range_h label} $cases {
        lassign [normalise_response [file join $folder response_${range}_$current.txt]] normal f3db peaking
        write_rows [file join $work plots response_model_$index.dat] "" $normal
        set model($current) [list $f3db $peaking]
        incr index
    }

    # transistors at the middle of range L and the top of range H
    set index 0
    foreach {range current range_h label} $cases {
        if {$current ne "1e-8" && $current ne "1e-6"} continue
        set run [signoff_sim datasheet_ac tt extracted --at iph=$current --at range_h=$range_h]
        set kept [file join $work runs datasheet_ac_tt_$range]
        keep $run {response.txt run.log} $kept
        modelfit::check_reference [file join $kept run.log]
        set printed [dict get [modelfit::read_figures [file join $kept run.log] bw_khz] bw_khz]
        lassign [normalise_response [file join $kept response.txt]] normal f3db peaking
        if {abs($f3db / ($printed * 1e3) - 1) > 0.01} {
            error "extracted -3 dB frequency [expr {$f3db / 1e3}] kHz disagrees with the bench's $printed kHz"
        }
        write_rows [file join $work plots response_extracted_$index.dat] "" $normal
        set extracted($current) [list $f3db $peaking]
        lappend commands [dict get $run command]
        incr index
    }

    foreach {range current range_h label} $cases {
        lassign $model($current) f3db peaking
        figure frequency_response "-3 dB frequency, $label" "model, tt" [format %.1f [expr {$f3db / 1e3}]] kHz
        if {[info exists extracted($current)]} {
            lassign $extracted($current) f3db_extracted peaking_extracted
            figure frequency_response "-3 dB frequency, $label" "extracted, tt" [format %.1f [expr {$f3db_extracted / 1e3}]] kHz
            figure frequency_response "model against extracted, $label" "tt" \
                [format %+.1f [expr {100 * ($f3db / $f3db_extracted - 1)}]] "% in -3 dB frequency"
        }
        figure frequency_response "peaking, $label" "model, tt" [format %.2f $peaking] dB
        if {[info exists extracted($current)]} {
            figure frequency_response "peaking, $label" "extracted, tt" [format %.2f $peaking_extracted] dB
        }
    }

    plot frequency_response [list \
        "Model: ngspice benches/datasheet_model_ac.sp, run in build/datasheet/model" \
        "Model card: $model_command" \
        {*}[run_notes "Points, extracted" $commands]]
}

# STEP RESPONSE

# Each edge of a waveform as 0 before and 1 once settled, against time after
# the edge, with its overshoot, its settling time to 2 % and the settled step.
# Settled levels are the means over the last 20 % of each window.
proc datasheet::normalise_steps {times out edge} {
    set base [window_mean $times $out [expr {0.8 * $edge}] $edge]
    set high [window_mean $times $out [expr {1.8 * $edge}] [expr {2 * $edge}]]
    set low [window_mean $times $out [expr {2.8 * $edge}] [expr {3 * $edge}]]
    if {$high - $base < 1e-3 || $high - $low < 1e-3} {
        error "a 10 % step moves OUT by under 1 mV"
    }
    set result [dict create step [expr {$high - $base}]]
    foreach direction {up down} start [list $edge [expr {2 * $edge}]] from [list $base $high] to [list $high $low] {
        set normal {}
        set extreme 0.0
        set settle 0.0
        foreach t $times value $out {
            if {$t <= $start || $t > $start + $edge} continue
            set y [expr {($value - $from) / ($to - $from)}]
            lappend normal [list [expr {$t - $start}] $y]
            set extreme [expr {max($extreme, $y)}]
            if {abs($y - 1) > 0.02} {
                set settle [expr {$t - $start}]
            }
        }
        dict set result $direction [dict create rows $normal \
            overshoot [expr {100 * max(0.0, $extreme - 1)}] settle $settle]
    }
    return $result
}

proc datasheet::step {model_command} {
    variable work
    set folder [file join $work model]
    modelfit::run_ngspice benches/datasheet_model_step.sp $folder
    set rows [table::read [file join $folder step.txt] 5 1000]
    set times [modelfit::column $rows 0]
    set edge 200e-6
    if {abs([lindex $times end] / (3 * $edge) - 1) > 1e-6} {
        error "[file join $folder step.txt] ends at [lindex $times end] s, expected [expr {3 * $edge}] s"
    }

    # photocurrent before the step, range, label
    set cases {
        1e-9 0 "1 to 1.1 nA, range L"
        9.091e-8 0 "90.9 to 100 nA, range L"
        1e-8 1 "10 to 11 nA, range H"
        9.091e-7 1 "909 nA to 1 uA, range H"
    }
    set index 1
    foreach {current range_h label} $cases {
        set model($index) [normalise_steps $times [modelfit::column $rows $index] $edge]

        set run [signoff_sim datasheet_step tt extracted --at iph=$current --at range_h=$range_h]
        set kept [file join $work runs datasheet_step_tt_$index]
        keep $run {step.txt run.log} $kept
        modelfit::check_reference [file join $kept run.log]
        set edge_extracted [expr {1e-6 * [dict get [modelfit::read_figures [file join $kept run.log] edge_us] edge_us]}]
        set table [table::read [file join $kept step.txt] 2 1000]
        set end [lindex $table end 0]
        if {abs($end / (3 * $edge_extracted) - 1) > 1e-6} {
            error "[file join $kept step.txt] ends at $end s, expected [expr {3 * $edge_extracted}] s"
        }
        set extracted($index) [normalise_steps [modelfit::column $table 0] [modelfit::column $table 1] $edge_extracted]
        lappend commands [dict get $run command]

        foreach source {model extracted} {
            set result [set ${source}($index)]
            foreach direction {up down} {
                write_rows [file join $work plots step_${source}_${direction}_$index.dat] "" \
                    [dict get $result $direction rows]
            }
        }
        incr index
    }

    set index 1
    foreach {current range_h label} $cases {
        foreach source {model extracted} {
            figure step_response "OUT step, $label" "$source, tt" \
                [format %.2f [expr {1e3 * [dict get [set ${source}($index)] step]}]] mV
        }
        foreach direction {up down} {
            foreach source {model extracted} {
                figure step_response "overshoot $direction, $label" "$source, tt" \
                    [format %.1f [dict get [set ${source}($index)] $direction overshoot]] %
            }
            foreach source {model extracted} {
                figure step_response "settling to 2 % $direction, $label" "$source, tt" \
                    [format %.2f [expr {1e6 * [dict get [set ${source}($index)] $direction settle]}]] us
            }
        }
        incr index
    }

    plot step_response [list \
        "Solid, model: ngspice benches/datasheet_model_step.sp (gear, reltol 1e-5), run in build/datasheet/model" \
        "Model card: $model_command" \
        {*}[run_notes "Dashed, extracted" $commands]]
}

# NOISE
# Device totals are told apart from their generators by name: a generator's
# vector is its device's name with a suffix after a dot or an underscore.
proc datasheet::devices {vectors prefix total} {
    set candidates [lsearch -all -inline -regexp [dict keys $vectors] "^[string map {. \\.} $prefix]\[._\]"]
    set candidates [lsearch -all -inline -exact -not $candidates $total]
    set known [dict create]
    foreach name $candidates {
        dict set known $name 1
    }
    set devices {}
    foreach name $candidates {
        set parent 0
        foreach index [regexp -all -indices -inline {[._]} $name] {
            set head [string range $name 0 [expr {[lindex $index 0] - 1}]]
            if {[dict exists $known $head]} {
                set parent 1
                break
            }
        }
        if {!$parent} {
            lappend devices $name
        }
    }
    return $devices
}

proc datasheet::block {device} {
    set names {xfb feedback xamp loop_amp xbias bias_ref xfol follower xsink pd_sink}
    if {![regexp {(?:^|\.)xdut\.(.+)$} $device -> path]} {
        return testbench
    }
    set parts [split $path .]
    set instance [lindex $parts [expr {[lindex $parts 0] eq "xcore" ? 1 : 0}]]
    if {[dict exists $names $instance]} {
        return [dict get $names $instance]
    }
    return $instance
}

# power of every group at each point, with the sum held to ngspice's total
proc datasheet::group_noise {vectors prefix total} {
    set groups [dict create feedback {} loop_amp {} bias_ref {} follower {}]
    set sums [lmap value [dict get $vectors $total] {expr {0.0}}]
    foreach device [devices $vectors $prefix $total] {
        set group [block $device]
        set values [dict get $vectors $device]
        if {![dict exists $groups $group] || [llength [dict get $groups $group]] == 0} {
            dict set groups $group $values
        } else {
            dict set groups $group [lmap a [dict get $groups $group] b $values {expr {$a + $b}}]
        }
        set sums [lmap a $sums b $values {expr {$a + $b}}]
    }
    dict for {group values} $groups {
        if {[llength $values] == 0} {
            error "no noise source in $group under $prefix"
        }
    }
    foreach sum $sums value [dict get $vectors $total] {
        if {abs($sum - $value) > 1e-3 * $value} {
            error "devices under $prefix add up to $sum, ngspice's $total is $value"
        }
    }
    return $groups
}

# Noise power between two frequencies, each segment taken as a power law as
# ngspice does for its own totals
proc datasheet::integrate {frequencies powers from to} {
    set sum 0.0
    set previous_f {}
    foreach f $frequencies p $powers {
        if {$previous_f ne "" && $previous_f >= $from * (1 - 1e-9) && $f <= $to * (1 + 1e-9)} {
            set ratio [expr {$f / $previous_f}]
            if {$previous_p <= 0 || $p <= 0} {
                set sum [expr {$sum + 0.5 * ($p + $previous_p) * ($f - $previous_f)}]
            } else {
                set exponent [expr {log($p / $previous_p) / log($ratio)}]
                if {abs($exponent + 1) < 1e-9} {
                    set sum [expr {$sum + $previous_p * $previous_f * log($ratio)}]
                } else {
                    set sum [expr {$sum + $previous_p * $previous_f / ($exponent + 1)
                        * (pow($ratio, $exponent + 1) - 1)}]
                }
            }
        }
        set previous_f $f
        set previous_p $p
    }
    return $sum
}

proc datasheet::noise {} {
    variable work
    set run [signoff_sim datasheet_noise tt extracted]
    set kept [file join $work runs datasheet_noise_tt]
    keep $run {noise_spectra.raw noise_totals.raw run.log} $kept
    modelfit::check_reference [file join $kept run.log]

    set spectra [read_raw [file join $kept noise_spectra.raw]]
    set frequencies [dict get $spectra frequency]
    if {[llength $frequencies] != 81 || abs([lindex $frequencies 0] - 10) > 1e-6
            || abs([lindex $frequencies end] - 1e5) > 1e-1} {
        error "noise spectra do not run from 10 Hz to 100 kHz in 81 points"
    }
    set groups [group_noise $spectra onoise onoise_spectrum]
    set total [dict get $spectra onoise_spectrum]

    # the integral of the spectra must match ngspice's own total
    set totals [read_raw [file join $kept noise_totals.raw]]
    group_noise $totals onoise_total onoise_total
    set reference [lindex [dict get $totals onoise_total] 0]
    set band [integrate $frequencies $total 10 1e5]
    if {abs($band / $reference - 1) > 0.01} {
        error "integrated spectrum $band V^2 disagrees with ngspice's total $reference V^2"
    }
    set printed [dict get [modelfit::read_figures [file join $kept run.log] out_noise_uv] out_noise_uv]
    if {abs(1e6 * sqrt($reference) / $printed - 1) > 1e-3} {
        error "noise_totals.raw gives [expr {1e6 * sqrt($reference)}] uV, the bench printed $printed uV"
    }

    foreach {from to label} {10 1e4 "10 Hz to 10 kHz" 10 1e5 "10 Hz to 100 kHz"} {
        set power [integrate $frequencies $total $from $to]
        figure noise_spectrum "output noise, $label" "extracted, tt" [format %.1f [expr {1e6 * sqrt($power)}]] "uV rms"
        dict for {name values} $groups {
            set part [integrate $frequencies $values $from $to]
            figure noise_spectrum "  from $name" "extracted, tt" \
                [format "%.1f (%.1f %% of the power)" [expr {1e6 * sqrt($part)}] [expr {100 * $part / $power}]] "uV rms"
        }
    }
    foreach f {100 10000} {
        set index [lsearch [lmap point $frequencies {expr {abs($point / $f - 1) < 1e-6}}] 1]
        if {$index < 0} {
            error "noise spectra have no point at $f Hz"
        }
        figure noise_spectrum "density at $f Hz" "extracted, tt" \
            [format %.0f [expr {1e9 * sqrt([lindex $total $index])}]] "nV/sqrt(Hz)"
    }

    # groups under 0.1 % of the power stay in the total and out of the plot
    set shown {}
    set hidden {}
    dict for {name values} $groups {
        if {[integrate $frequencies $values 10 1e5] < 1e-3 * $band} {
            lappend hidden $name
        } else {
            lappend shown $name
        }
    }
    set rows {}
    set index 0
    foreach f $frequencies power $total {
        set row [list $f [expr {sqrt($power)}]]
        foreach name $shown {
            lappend row [expr {sqrt([lindex [dict get $groups $name] $index])}]
        }
        lappend rows $row
        incr index
    }
    write_rows [file join $work plots noise.dat] "frequency total [join $shown]" $rows

    set notes [list "Extracted: [dict get $run command] (10 nA, range L, ideal photocurrent source)"]
    if {[llength $hidden] > 0} {
        lappend notes "Not drawn but in the total: [join $hidden {, }] (under 0.1 % of the power)"
    }
    plot noise_spectrum $notes [dict create columns [llength $shown]]
}

# SUPPLY REJECTION

# The contrast that 1 mV of ripple on every block's supply imitates, at 10 nA
# on range L, from 100 Hz to 1 MHz at the five corners.
proc datasheet::supply {} {
    variable work
    variable corners
    set columns {}
    set commands {}
    foreach corner $corners {
        set run [signoff_sim supply_rejection $corner extracted]
        set kept [file join $work runs supply_rejection_$corner]
        keep $run {supply_rejection.txt run.log} $kept
        modelfit::check_reference [file join $kept run.log]
        set rows [read_exact [file join $kept supply_rejection.txt] 2 81]
        if {abs([lindex $rows 0 0] - 100) > 1e-6 || abs([lindex $rows end 0] / 1e6 - 1) > 1e-3} {
            error "supply rejection at $corner does not run from 100 Hz to 1 MHz"
        }
        set printed [modelfit::read_figures [file join $kept run.log] {psrr_1mhz_pct_mv psrr_worst_pct_mv}]
        set at_1mhz [lindex $rows end 1]
        if {abs($at_1mhz / [dict get $printed psrr_1mhz_pct_mv] - 1) > 1e-3} {
            error "supply_rejection.txt gives $at_1mhz at 1 MHz, the bench printed [dict get $printed psrr_1mhz_pct_mv]"
        }
        figure supply_rejection "worst up to 1 MHz, $corner" "extracted" \
            [format %.3f [dict get $printed psrr_worst_pct_mv]] "% per mV"
        lappend columns [modelfit::column $rows 1]
        set frequencies [modelfit::column $rows 0]
        lappend commands [dict get $run command]
    }
    set rows {}
    set index 0
    foreach f $frequencies {
        lappend rows [list $f {*}[lmap column $columns {lindex $column $index}]]
        incr index
    }
    write_rows [file join $work plots supply_rejection.dat] "frequency $corners" $rows
    plot supply_rejection [list "Extracted: [lindex $commands 0] and the same at" \
        "    [join [lrange $corners 1 end] {, }] (10 nA, range L, 1 mV on every block's supply)"]
}

# MAIN
proc datasheet::main {} {
    variable work
    variable figures
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not installed"
    }
    file delete -force $work
    file mkdir [file join $work plots] [file join $work png] [file join $work runs] [file join $work model]

    light
    set model_command [model]
    frequency $model_command
    step $model_command
    noise
    supply

    # every plot is made before any reaches doc/
    foreach name {out_vs_light frequency_response step_response noise_spectrum supply_rejection} {
        file copy -force [file join $work png $name.png] [file join doc $name.png]
    }

    set lines [list [format "%-20s %-48s %-22s %s" Plot Figure Source Value]]
    foreach row $figures {
        lassign $row plot name source value unit
        lappend lines [format "%-20s %-48s %-22s %s %s" $plot $name $source $value $unit]
    }
    set channel [open [file join $work figures.txt] w]
    puts $channel [join $lines "\n"]
    close $channel
    puts [join $lines "\n"]
}

# the tests source this file for its procedures alone
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {datasheet::main} message]} {
        puts stderr "datasheet: $message"
        puts stderr "datasheet: no plot was written to doc/"
        exit 1
    }
}
