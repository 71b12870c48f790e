#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] modelfit.tcl]

namespace eval bench {
    variable root [pwd]
    variable dir
    variable ut
}

proc bench::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

proc bench::ngspice {deck} {
    variable root
    variable dir
    return [modelfit::run_ngspice [file join $root benches model $deck] $dir]
}

# value of "name NODE NODE value" in a SPICE file, with its suffix
proc bench::netlist_capacitor {path name} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp -nocase -line "^$name\\s+\\S+\\s+\\S+\\s+(\[0-9.eE+-\]+)(\[a-zA-Z\]*)\\s*\$" $text -> number suffix]} {
        error "$path has no capacitor $name"
    }
    set scale [dict create f 1e-15 p 1e-12 n 1e-9 u 1e-6 {} 1.0]
    set suffix [string tolower $suffix]
    if {![dict exists $scale $suffix]} {
        error "$path: capacitor $name has the unknown suffix $suffix"
    }
    return [expr {$number * [dict get $scale $suffix]}]
}

proc bench::write {name text} {
    variable dir
    set channel [open [file join $dir $name] w]
    puts -nonewline $channel $text
    close $channel
}

proc bench::run {} {
    variable root
    variable dir
    variable ut

    # RUN FOLDER
    set dir [setting SIGNOFF_DIR]
    set temperature [setting SIGNOFF_TEMP]
    set ut [expr {8.617333262e-5 * ($temperature + 273.15)}]
    file copy -force [setting SIGNOFF_HEADER] [file join $dir header.spice]
    file copy -force [setting SIGNOFF_NETLIST] [file join $dir cells.spice]
    set osdi [file join $dir scarlet_cone.osdi]
    set compile_log [file join $dir openvaf.log]
    if {[catch {exec openvaf [file join $root models scarlet_cone.va] -o $osdi >& $compile_log}]
            || ![file exists $osdi]} {
        error "openvaf failed, see $compile_log"
    }
    write .spiceinit [join [list \
        "set num_threads=1" "set ng_nomodcheck" "set ngbehavior=hsa" \
        "setcs sourcepath = ( \$sourcepath $root )" "osdi $osdi"] "\n"]\n

    # LOOP AMPLIFIER AND FOLLOWER AGAINST VG
    set log [ngspice amplifier_follower_dc.sp]
    modelfit::check_reference $log
    foreach range {l h} {
        set rows [table::read [file join $dir amplifier_$range.txt] 2 20]
        set trip_pd($range) [modelfit::column $rows 0]
        set trip_vg($range) [modelfit::column $rows 1]
    }
    set follower [table::read [file join $dir follower.txt] 3 20]

    # FEEDBACK, SOURCE HELD AROUND THE AMPLIFIER'S TRIP VOLTAGE
    set inputs ""
    foreach range {l h} {
        set gates $trip_vg($range)
        set middle [expr {([tcl::mathfunc::min {*}$gates] + [tcl::mathfunc::max {*}$gates]) / 2.0}]
        set centre($range) [modelfit::interpolate $trip_vg($range) $trip_pd($range) $middle]
        append inputs ".param vpd_$range=[format %.6f $centre($range)]\n"
    }
    write inputs.spice $inputs
    ngspice feedback_dc.sp
    set rows [table::read [file join $dir feedback.txt] 5 100]

    # LAWS AND OPERATING WINDOWS
    # Photocurrent plus the bench photodiode's dark current at this temperature
    set dark [expr {20e-12 * 2.0 ** (($temperature - 70.0) / 10.0)}]
    set ends(l) [list [expr {1e-9 + $dark}] [expr {100e-9 + $dark}]]
    set ends(h) [list [expr {10e-9 + $dark}] [expr {1e-6 + $dark}]]
    foreach range {l h} column {1 3} {
        lassign $ends($range) bottom top
        set points {}
        foreach row $rows {
            set gate [lindex $row 0]
            set source [lindex $row $column]
            set current [lindex $row [expr {$column + 1}]]
            if {$current >= 0.3 * $bottom && $current <= 3.0 * $top} {
                lappend points [list $gate $source $current]
            }
        }
        set law($range) [modelfit::ekv_fit $points $ut]
        foreach current $ends($range) {
            lappend window($range) [modelfit::operating_gate $law($range) \
                $trip_vg($range) $trip_pd($range) $current $ut]
        }
    }
    set lowest [tcl::mathfunc::min {*}$window(l) {*}$window(h)]
    set highest [tcl::mathfunc::max {*}$window(l) {*}$window(h)]
    set vg_ref [format %.3f [expr {($lowest + $highest) / 2.0}]]

    # TRIP VOLTAGE AS A CUBIC IN VG OVER EACH WINDOW
    # 15 mV past each end of the window
    foreach range {l h} {
        lassign [lsort -real $window($range)] low high
        set gates {}
        set pds {}
        foreach gate $trip_vg($range) pd $trip_pd($range) {
            if {$gate >= $low - 0.015 && $gate <= $high + 0.015} {
                lappend gates $gate
                lappend pds $pd
            }
        }
        set trip($range) [modelfit::polyfit $gates $pds 3 $vg_ref]
    }

    # FOLLOWER GAIN, OFFSET AND OUTPUT RESISTANCE
    set gates {}
    set outs {}
    foreach row $follower {
        lassign $row gate out
        if {$gate >= $lowest - 0.015 && $gate <= $highest + 0.015} {
            lappend gates $gate
            lappend outs $out
        }
    }
    lassign [modelfit::polyfit $gates $outs 1 0.0] offset gain
    set a_sf $gain
    set v_sf [expr {-$offset / $gain}]
    set out_mid [modelfit::interpolate [modelfit::column $follower 0] [modelfit::column $follower 1] $vg_ref]
    set out_loaded [modelfit::interpolate [modelfit::column $follower 0] [modelfit::column $follower 2] $vg_ref]
    set r_sf [expr {($out_mid - $out_loaded) / 1e-6}]

    # SMALL SIGNAL AT EACH RANGE'S OPERATING POINT (10 NA ON L, 100 NA ON H)
    set inputs ""
    foreach range {l h} {
        set middle [expr {sqrt([lindex $ends($range) 0] * [lindex $ends($range) 1])}]
        set vg($range) [modelfit::operating_gate $law($range) $trip_vg($range) $trip_pd($range) $middle $ut]
        set vpd($range) [modelfit::interpolate $trip_vg($range) $trip_pd($range) $vg($range)]
        append inputs ".param vg_$range=[format %.6f $vg($range)] vpd_$range=[format %.6f $vpd($range)]\n"
    }
    write inputs.spice $inputs
    set names {gm_l gm_h go_l go_h camp_l camp_h cpdvg_l cpdvg_h cin_amp cgate_l cgate_h cgp_l cgp_h cpd_fb cin_follower}
    set log [ngspice blocks_ac.sp]
    modelfit::check_reference $log
    set small [modelfit::read_figures $log $names]
    set top_cell [file join $root cells scarlet_cone.spice]
    set wire_vg [netlist_capacitor $top_cell cwire_vg]
    set wire_pd [netlist_capacitor $top_cell cwire_pd]

    # MODEL PARAMETERS
    set card [dict create]
    foreach range {l h} {
        dict with law($range) {
            dict set card is_$range $is
            dict set card vt0_$range $vt0
            dict set card n_$range $n
            dict set card m_$range $m
        }
        # VG to PD: the feedback gate's share (C_c on range H) and the input units'
        # gate-drain capacitance, which the loop gain multiplies at PD
        dict set card cgp_$range [expr {[dict get $small cgp_$range] + [dict get $small cpdvg_$range]}]
        lassign $trip($range) c0 c1 c2 c3
        dict set card tr0_$range $c0
        dict set card tr1_$range $c1
        dict set card tr2_$range $c2
        dict set card tr3_$range $c3
        dict set card gm_$range [dict get $small gm_$range]
        # VG's own node: the amplifier, the feedback gates to ground and the follower
        dict set card cvg_$range [expr {[dict get $small camp_$range] - [dict get $small cpdvg_$range] \
            + [dict get $small cgate_$range] - [dict get $small cgp_$range] \
            + [dict get $small cin_follower] + $wire_vg}]
    }
    dict set card vg_ref $vg_ref
    dict set card a_sf $a_sf
    dict set card v_sf $v_sf
    dict set card r_sf $r_sf
    dict set card c_pd [expr {[dict get $small cin_amp] - [dict get $small cpdvg_l] \
        + [dict get $small cpd_fb] - [dict get $small cgp_l] + $wire_pd}]
    set text ".model scmodel scarlet_cone_model\n"
    dict for {name value} $card {
        append text "+ $name=[format %.6g $value]\n"
    }
    write model_parameters.spice $text

    # BOTH RANGES, TRANSISTORS AGAINST THE MODEL
    ngspice sweep_transistors.sp
    ngspice sweep_model.sp
    set circuit [table::read [file join $dir transistors.txt] 7 41]
    set model [table::read [file join $dir model.txt] 5 41]
    lassign [modelfit::worst_difference [modelfit::column $circuit 1] [modelfit::column $model 1]] error_l at_l
    lassign [modelfit::worst_difference [modelfit::column $circuit 4] [modelfit::column $model 3]] error_h at_h

    # FIGURES
    dict for {name value} $card {
        puts "model_$name = [format %.6g $value]"
    }
    foreach range {l h} {
        puts "law_worst_${range}_mv = [format %.3f [expr {1000 * [dict get $law($range) worst]}]]"
    }
    foreach range {l h} column {3 6} {
        set middle [lindex $circuit 20]
        set vg_circuit [lindex $middle $column]
        set vpd_circuit [lindex $middle [expr {$column - 1}]]
        puts "vpd_circuit_${range} = [format %.5f $vpd_circuit]"
        puts "vpd_block_${range} = [format %.5f [modelfit::interpolate $trip_vg($range) $trip_pd($range) $vg_circuit]]"
    }
    puts "error_l_mv = [format %.3f [expr {1000 * $error_l}]]"
    puts "error_h_mv = [format %.3f [expr {1000 * $error_h}]]"
    puts "error_mv = [format %.3f [expr {1000 * max($error_l, $error_h)}]]"
}

if {[catch {bench::run} message]} {
    puts stderr "model bench: $message"
    exit 1
}
