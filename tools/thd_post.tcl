#!/usr/bin/env tclsh
# reads $SIGNOFF_DIR/thd.txt (wrdata of v(out), columns t out) and $SIGNOFF_DIR/thd.cfg,
# whose echo lines give f0, t0, periods and points as "name = number"; takes no arguments

source [file join [file dirname [info script]] measure.tcl]

proc main {} {
    global env
    if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
        error "SIGNOFF_DIR is not set"
    }
    set settings [measure::read_settings [file join $env(SIGNOFF_DIR) thd.cfg] \
        {f0 t0 periods points}]
    dict with settings {}
    foreach name {periods points} {
        set value [set $name]
        if {$value != round($value) || $value < 1} {
            error "thd.cfg: $name = $value is not a whole positive number"
        }
        set $name [expr {int(round($value))}]
    }

    set record [measure::read_wrdata [file join $env(SIGNOFF_DIR) thd.txt] out]
    set samples [measure::resample [dict get $record time] [dict get $record out] \
        $t0 $f0 $periods $points]

    set lines {}
    lappend lines [measure::figure thd_dbc [measure::thd_dbc $samples $periods]]
    lappend lines [measure::figure hd2_dbc [measure::harmonic_dbc $samples $periods 2]]
    lappend lines [measure::figure hd3_dbc [measure::harmonic_dbc $samples $periods 3]]
    lappend lines [measure::figure sfdr_db [measure::sfdr_db $samples $periods]]
    lappend lines [measure::figure amplitude_vpp \
        [expr {2.0 * [measure::dft_amplitude $samples $periods]}]]
    set drift [measure::period_drift [dict get $record time] [dict get $record out] $t0 $f0 256]
    lappend lines [measure::figure settle_drift_mv [expr {1e3 * $drift}]]
    puts [join $lines \n]
}

if {[catch main message]} {
    puts stderr "thd_post: $message"
    exit 1
}
