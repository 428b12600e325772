#!/usr/bin/env tclsh
# runs after tools/model_fit.tcl in the same $SIGNOFF_DIR: the THD record of
# the fitted model and of the core, 1.6 Vpp at 100 kHz, and their CPU times

source [file join [file dirname [info script]] model_fit.tcl]

proc model_fit::record {dir name} {
    set settings [measure::read_settings [file join $dir $name.cfg] {f0 t0 periods points}]
    dict with settings {}
    foreach key {periods points} {
        set value [set $key]
        if {$value != round($value) || $value < 1} {
            error "$name.cfg: $key = $value is not a whole positive number"
        }
        set $key [expr {int(round($value))}]
    }
    set wave [measure::read_wrdata [file join $dir $name.txt] out]
    set samples [measure::resample [dict get $wave time] [dict get $wave out] $t0 $f0 $periods $points]
    dict create thd [measure::thd_dbc $samples $periods] sfdr [measure::sfdr_db $samples $periods] \
        amplitude [expr {2.0 * [measure::dft_amplitude $samples $periods]}] points $points \
        cpu [analysis_time [file join $dir $name.log]]
}

proc model_fit::records {} {
    set dir [folder]
    foreach file {ota_model.spice ota_model.osdi} {
        if {![file isfile [file join $dir $file]]} {
            error "no $file in $dir: the fit has not run"
        }
    }
    run_deck $dir model_thd.sp
    run_deck $dir core_thd.sp
    set model [record $dir model_thd]
    set core [record $dir core_thd]
    if {[dict get $model points] != 4096} {
        error "the model's record holds [dict get $model points] points, not 4096"
    }

    set lines {}
    foreach {name value} [list \
            thd_model_dbc [dict get $model thd] \
            thd_core_dbc [dict get $core thd] \
            thd_difference_db [expr {abs([dict get $model thd] - [dict get $core thd])}] \
            sfdr_db [dict get $model sfdr] \
            sfdr_core_db [dict get $core sfdr] \
            amplitude_model_vpp [dict get $model amplitude] \
            amplitude_core_vpp [dict get $core amplitude] \
            cpu_model_s [dict get $model cpu] \
            cpu_core_s [dict get $core cpu] \
            cpu_ratio [expr {[dict get $core cpu] / [dict get $model cpu]}]] {
        lappend lines [measure::figure $name $value]
    }
    puts [join $lines \n]
}

if {[catch model_fit::records message]} {
    puts stderr "model_thd: $message"
    exit 1
}
