#!/usr/bin/env tclsh
# usage: cal_post.tcl SETTLE WINDOW ?THRESHOLD? (seconds, seconds, volts; THRESHOLD defaults to $SIGNOFF_DVDD/2)
# cal.txt columns (wrdata, each after its time column): t clk rst_n done out vcm vin

source [file join [file dirname [info script]] measure.tcl]

proc main {arguments} {
    global env
    if {[llength $arguments] < 2 || [llength $arguments] > 3} {
        error "usage: cal_post.tcl SETTLE WINDOW ?THRESHOLD?"
    }
    lassign $arguments settle window threshold
    if {$threshold eq ""} {
        if {![info exists env(SIGNOFF_DVDD)]} {
            error "no THRESHOLD given and SIGNOFF_DVDD is not set"
        }
        set threshold [expr {$env(SIGNOFF_DVDD) / 2.0}]
    }
    if {![string is double -strict $settle] || $settle < 0} {
        error "settle time $settle is not a number of seconds"
    }
    foreach name {window threshold} {
        set value [set $name]
        if {![string is double -strict $value] || !($value > 0)} {
            error "$name $value is not a positive number"
        }
    }
    if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
        error "SIGNOFF_DIR is not set"
    }

    set record [measure::read_wrdata [file join $env(SIGNOFF_DIR) cal.txt] \
        {clk rst_n done out vcm vin}]
    set time [dict get $record time]

    # edges rearm below 80 % of the threshold, so ringing near dvdd/2 counts once
    set rearm [expr {0.8 * $threshold}]
    foreach name {clk rst_n done} {
        set rising($name) [measure::edges $time [dict get $record $name] $threshold $rearm]
    }
    if {[llength $rising(clk)] == 0} {
        error "clk never rises"
    }
    if {[llength $rising(rst_n)] == 0} {
        error "rst_n never rises"
    }
    set release [lindex $rising(rst_n) 0]
    set finish ""
    foreach t $rising(done) {
        if {$t > $release} {
            set finish $t
            break
        }
    }
    if {$finish eq ""} {
        error "done does not rise after rst_n"
    }

    set offset(before) [Offset $record [expr {$release - $window}] $window]
    set offset(after) [Offset $record [expr {$finish + $settle}] $window]

    set lines {}
    lappend lines [measure::figure cal_cycles \
        [measure::count_edges_between $rising(clk) $release $finish]]
    lappend lines [measure::figure offset_before_mv [expr {1e3 * $offset(before)}]]
    lappend lines [measure::figure offset_after_mv [expr {1e3 * $offset(after)}]]
    puts [join $lines \n]
}

proc Offset {record start length} {
    set time [dict get $record time]
    foreach name {out vcm vin} {
        set mean($name) [measure::mean_over $time [dict get $record $name] $start $length]
    }
    return [measure::input_offset $mean(out) $mean(vcm) $mean(vin)]
}

if {[catch {main $argv} message]} {
    puts stderr "cal_post: $message"
    exit 1
}
