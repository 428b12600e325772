#!/usr/bin/env tclsh
# fits model/ota_model.va to the core at the corner of $SIGNOFF_HEADER, in
# $SIGNOFF_DIR; prints the parameters as figures and leaves ota_model.spice
# (the .model card) and ota_model.osdi there

source [file join [file dirname [info script]] model_math.tcl]

namespace eval model_fit {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # lines of an ngspice log that void its results
    variable failure {^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|interrupted due to error|Timestep too small|no such command|Unable to open|Undefined parameter|doAnalyses:|no simulations run}
}

proc model_fit::folder {} {
    global env
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set"
        }
    }
    set dir [file normalize $env(SIGNOFF_DIR)]

    # the decks include header.spice and cells.spice from the folder they run in
    foreach {name file} {SIGNOFF_HEADER header.spice SIGNOFF_NETLIST cells.spice} {
        if {[file normalize $env($name)] ne [file join $dir $file]} {
            error "$name is $env($name), not $dir/$file"
        }
        if {![file isfile $env($name)]} {
            error "$env($name): no such file"
        }
    }
    return $dir
}

proc model_fit::run_deck {dir deck args} {
    variable root
    variable failure
    set path [file join $root tb model $deck]
    set log [file join $dir [file rootname $deck].log]
    set saved [pwd]
    cd $dir
    set status [catch {exec ngspice -b {*}$args $path > $log 2>@1} message]
    cd $saved
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp $failure $line]} {
            error "$deck: [string trim $line] (see $log)"
        }
    }
    if {$status} {
        error "$deck: ngspice failed: [lindex [split $message \n] 0] (see $log)"
    }
}

# "Total analysis time (seconds) = X" of rusage time, in CPU seconds
proc model_fit::analysis_time {log} {
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set times [regexp -all -inline -line {^Total analysis time \(seconds\) = (\S+)\s*$} $text]
    if {[llength $times] != 2} {
        error "$log: expected one analysis time, found [expr {[llength $times] / 2}]"
    }
    set seconds [lindex $times 1]
    if {![string is double -strict $seconds] || !($seconds > 0)} {
        error "$log: analysis time $seconds"
    }
    return $seconds
}

proc model_fit::compile {dir} {
    variable root
    set log [file join $dir openvaf.log]
    set osdi [file join $dir ota_model.osdi]
    file delete -force $osdi
    if {[catch {exec openvaf [file join $root model ota_model.va] -o $osdi > $log 2>@1} message]} {
        error "openvaf failed: [lindex [split $message \n] 0] (see $log)"
    }
    if {![file isfile $osdi]} {
        error "openvaf wrote no $osdi (see $log)"
    }
}

proc model_fit::ac_run {path it} {
    set record [model_math::read_complex $path {vd v1 vz vo ie}]
    dict set record it $it
    return $record
}

proc model_fit::card {parameters corner} {
    set line "* ota_model fitted at $corner by tools/model_fit.tcl\n.model ota ota_model"
    foreach {name value} $parameters {
        append line "\n+ $name=[format %.9g $value]"
    }
    return $line\n
}

proc model_fit::fit {dir} {
    set op [measure::read_settings [file join $dir fit_op.txt] {avdd out1 out vcm common_mode}]
    set avdd [dict get $op avdd]
    set out1 [dict get $op out1]

    # small signal
    set input [ac_run [file join $dir fit_ac_input.txt] 0.0]
    set current [ac_run [file join $dir fit_ac_current.txt] 1.0]
    set output [ac_run [file join $dir fit_ac_output.txt] 0.0]
    set small [model_math::fit_ac [list $input $current $output] 100e6]
    set levels [list [list [dict get $op common_mode] [dict get $small gm1]]]
    foreach level {1.2 2.0} {
        set runs [list [ac_run [file join $dir fit_ac_input_$level.txt] 0.0] \
            [ac_run [file join $dir fit_ac_current_$level.txt] 1.0]]
        set common_mode [dict get [measure::read_settings [file join $dir fit_op_$level.txt] \
            common_mode] common_mode]
        lappend levels [list $common_mode [dict get [model_math::fit_first_stage $runs 10e6] gm1]]
    }
    set common [model_math::fit_common_mode $levels]

    set gains {}
    foreach vo [dict get $input vo] vd [dict get $input vd] {
        lappend gains [model_math::cdiv $vo $vd]
    }
    set core [dict create \
        ugf [model_math::unity_crossing [dict get $input frequency] $gains] \
        dc_gain [expr {20 * log10([model_math::cabs [lindex $gains 0]])}]]

    # second stage transfer about the operating point
    run_deck $dir fit_dc.sp -D out1_start=[format %.4f [expr {$out1 - 0.1}]] \
        -D out1_stop=[format %.4f [expr {$out1 + 0.1}]]
    lassign [measure::read_columns [file join $dir fit_dc.txt] 4] out1s outs - ies
    set curve [model_math::fit_curve $out1s $outs $ies $avdd [dict get $small ro2] \
        [dict get $op vcm] 0.6 2.6 5]

    # the sink: with the output device off, the core's output current at the
    # held level is the sink's less the conductance about a0
    set sink [measure::read_settings [file join $dir fit_sink.txt] {out current}]
    set isink [expr {-[dict get $sink current]
        + ([lindex [dict get $curve coefficients] 0] - [dict get $sink out]) / [dict get $small ro2]}]
    if {!($isink > 0)} {
        error "fit_sink.txt: the sink's current is $isink A, not positive"
    }

    # slew, 0.8 V of the 1.6 V step
    set slew [measure::read_settings [file join $dir fit_slew.txt] {rise_s fall_s}]
    foreach name {rise_s fall_s} {
        if {!([dict get $slew $name] > 0)} {
            error "fit_slew.txt: $name = [dict get $slew $name]"
        }
    }
    set rise [expr {0.8 / [dict get $slew rise_s]}]
    set fall [expr {0.8 / [dict get $slew fall_s]}]

    set noise_data [measure::read_columns [file join $dir fit_noise.txt] 2]
    set noise [model_math::fit_noise {*}$noise_data 10 1e6]
    set noise_100k [measure::value_at {*}$noise_data 100e3]

    set offsets [dict create]
    dict for {name value} [measure::read_settings [file join $dir fit_trim.txt] \
            {offset_0 offset_32 offset_33 offset_63}] {
        dict set offsets [string range $name 7 end] $value
    }
    set trim [model_math::trim_unit $offsets [dict get $small gm1]]

    set cc [dict get $small cc]
    lassign [dict get $curve coefficients] a0 a1 a2 a3 a4 a5
    set parameters [list \
        gm1 [dict get $small gm1] vcm0 [dict get $common vcm0] \
        k1 [dict get $common k1] k2 [dict get $common k2] itail [expr {$rise * $cc}] itail_fall [expr {$fall * $cc}] \
        r1 [dict get $small r1] c1 [dict get $small c1] \
        vsgq [dict get $curve vsgq] a0 $a0 a1 $a1 a2 $a2 a3 $a3 a4 $a4 a5 $a5 \
        umin [dict get $curve umin] umax [dict get $curve umax] \
        ro2 [dict get $small ro2] co [expr {max(0.0, [dict get $small co])}] \
        cm [expr {max(0.0, [dict get $small cm])}] isink $isink \
        rb [dict get $small rb] cb [dict get $small cb] \
        cc $cc rz [dict get $small rz] \
        noise_white [dict get $noise white] noise_flicker [dict get $noise flicker]]

    dict create parameters $parameters small $small common $common curve $curve core $core \
        rise $rise fall $fall noise $noise noise_100k $noise_100k trim $trim offsets $offsets
}

proc model_fit::model_response {dir} {
    set record [model_math::read_complex [file join $dir model_openloop.txt] gain]
    set gains [dict get $record gain]
    dict create ugf [model_math::unity_crossing [dict get $record frequency] $gains] \
        dc_gain [expr {20 * log10([model_math::cabs [lindex $gains 0]])}]
}

proc model_fit::figures {result model} {
    set parameters [dict get $result parameters]
    set small [dict get $result small]
    set curve [dict get $result curve]
    set lines {}
    foreach {name value} [list \
            gm1_ms [expr {1e3 * [dict get $parameters gm1]}] \
            k1_per_v [dict get $parameters k1] \
            k2_per_v2 [dict get $parameters k2] \
            itail_ua [expr {1e6 * [dict get $parameters itail]}] \
            itail_fall_ua [expr {1e6 * [dict get $parameters itail_fall]}] \
            r1_mohm [expr {1e-6 * [dict get $parameters r1]}] \
            c1_pf [expr {1e12 * [dict get $parameters c1]}] \
            cc_pf [expr {1e12 * [dict get $parameters cc]}] \
            rz_ohm [dict get $parameters rz] \
            ro2_kohm [expr {1e-3 * [dict get $parameters ro2]}] \
            co_pf [expr {1e12 * [dict get $small co]}] \
            gm2_ms [expr {1e3 * [dict get $small gm2]}] \
            cm_pf [expr {1e12 * [dict get $small cm]}] \
            isink_ua [expr {1e6 * [dict get $parameters isink]}] \
            rb_kohm [expr {1e-3 * [dict get $small rb]}] \
            cb_pf [expr {1e12 * [dict get $small cb]}] \
            vsgq_v [dict get $parameters vsgq] \
            a0_v [dict get $parameters a0] \
            a1 [dict get $parameters a1] \
            a2 [dict get $parameters a2] \
            a3 [dict get $parameters a3] \
            a4 [dict get $parameters a4] \
            a5 [dict get $parameters a5] \
            umin_mv [expr {1e3 * [dict get $parameters umin]}] \
            umax_mv [expr {1e3 * [dict get $parameters umax]}] \
            curve_error_mv [expr {1e3 * [dict get $curve error]}] \
            slew_rise_vus [expr {1e-6 * [dict get $result rise]}] \
            slew_fall_vus [expr {1e-6 * [dict get $result fall]}] \
            noise_white_nv [expr {1e9 * [dict get $parameters noise_white]}] \
            noise_flicker_nv [expr {1e9 * sqrt([dict get $parameters noise_flicker])}] \
            noise_100khz_nv [expr {1e9 * [dict get $result noise_100k]}] \
            trim_step_mv [expr {1e3 * [dict get $result trim step]}] \
            trim_unit_na [expr {1e9 * [dict get $result trim unit]}] \
            offset_mid_mv [expr {1e3 * [dict get $result offsets 32]}] \
            dc_gain_core_db [dict get $result core dc_gain] \
            ugf_core_mhz [expr {1e-6 * [dict get $result core ugf]}] \
            dc_gain_db [dict get $model dc_gain] \
            ugf_mhz [expr {1e-6 * [dict get $model ugf]}]] {
        lappend lines [measure::figure $name $value]
    }
    return [join $lines \n]
}

proc model_fit::main {} {
    set dir [folder]
    compile $dir
    foreach deck {fit_ac.sp fit_noise.sp fit_slew.sp fit_trim.sp} {
        run_deck $dir $deck
    }
    set result [fit $dir]

    set channel [open [file join $dir ota_model.spice] w]
    set corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : "an unnamed corner"}]
    puts -nonewline $channel [card [dict get $result parameters] $corner]
    close $channel

    run_deck $dir model_openloop.sp
    puts [figures $result [model_response $dir]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch model_fit::main message]} {
        puts stderr "model_fit: $message"
        exit 1
    }
}
