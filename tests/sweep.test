package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases sweep]
source [file join [file dirname $here] tools cal_sweep.tcl]

set base [expr {[info exists env(TMPDIR)] && $env(TMPDIR) ne "" ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $base sweep_test_[pid]]
file delete -force $scratch
file mkdir $scratch

# helpers

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc case_text {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# a copy of a case with one line replaced, or dropped when the new one is empty
proc altered {name old new} {
    set lines {}
    set found 0
    foreach line [split [case_text $name] \n] {
        if {$line eq $old} {
            set found 1
            if {$new ne ""} {
                lappend lines $new
            }
        } else {
            lappend lines $line
        }
    }
    if {!$found} {
        error "no line \"$old\" in $name"
    }
    set path [file join $::scratch altered_[incr ::altered].log]
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    return $path
}

proc figures {text} {
    set result [dict create]
    foreach line [split $text \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            error "not a figure line: $line"
        }
        dict set result $name $value
    }
    return $result
}

set offsets {}
for {set code 0} {$code < 64} {incr code} {
    lappend offsets [expr {0.5 * ($code - 31.25)}]
}

# known answers

test sweep-1.1 {nearest code cancels the placed offset, sign included} -body {
    list [cal_sweep::nearest_code $offsets 5.0] [cal_sweep::nearest_code $offsets -5.0] \
        [cal_sweep::nearest_code $offsets 0.1] [cal_sweep::nearest_code $offsets 40.0]
} -result {21 41 31 0}

test sweep-1.2 {balance code between whole codes} -body {
    list [near [cal_sweep::balance_code $offsets 5.0] 21.25 1e-9] \
        [near [cal_sweep::balance_code $offsets -0.225] 31.7 1e-9] \
        [cal_sweep::balance_code $offsets -40.0]
} -result {1 1 63.0}

test sweep-1.3 {rounding cases read from a log keep the nearest codes} -body {
    set result [figures [cal_sweep::rounding_figures \
        [cal_sweep::read_log [file join $cases rounding.log]]]]
    list [dict get $result rounding_low_error_codes] [dict get $result rounding_low_code] \
        [dict get $result rounding_high_error_codes] [dict get $result rounding_high_code] \
        [near [dict get $result rounding_step_mv] 0.5 1e-9] \
        [near [dict get $result rounding_low_residual_mv] -0.15 1e-9] \
        [near [dict get $result rounding_high_residual_mv] 0.15 1e-9]
} -result {0 31 0 32 1 1 1}

test sweep-1.4 {a kept code one above the nearest counts one} -body {
    set path [altered rounding.log \
        "case fraction = 0.3 offset_mv = -0.025 code = 31 residual_mv = -0.15" \
        "case fraction = 0.3 offset_mv = -0.025 code = 32 residual_mv = 0.35"]
    set result [figures [cal_sweep::rounding_figures [cal_sweep::read_log $path]]]
    list [dict get $result rounding_low_error_codes] [dict get $result rounding_high_error_codes]
} -result {1 0}

test sweep-1.5 {a kept code two below the nearest counts two} -body {
    set path [altered rounding.log \
        "case fraction = 0.7 offset_mv = -0.225 code = 32 residual_mv = 0.15" \
        "case fraction = 0.7 offset_mv = -0.225 code = 30 residual_mv = -0.85"]
    dict get [figures [cal_sweep::rounding_figures [cal_sweep::read_log $path]]] \
        rounding_high_error_codes
} -result 2

test sweep-1.6 {sweep table counts the miss and names the worst point} -body {
    set record [cal_sweep::read_log [file join $cases sweep.log]]
    set result [cal_sweep::sweep_table [dict get $record offsets] [dict get $record points] {}]
    set values [figures [dict get $result figures]]
    set rows [lrange [split [dict get $result table] \n] 1 5]
    list [dict get $values sweep_points] [dict get $values sweep_misses] \
        [dict get $values sweep_worst_error_codes] \
        [near [dict get $values sweep_worst_residual_mv] 0.475 1e-9] \
        [near [dict get $values sweep_widest_miss_steps] 0.45 1e-9] \
        [near [dict get $values sweep_step_mv] 0.5 1e-9] \
        [lmap row $rows {lindex $row 0}]
} -result {5 1 1 1 1 1 {-15.000 -4.900 0.100 5.000 15.000}}

test sweep-1.7 {report of a run folder names the model, its corner and its fit} -setup {
    set folder [file join $scratch report]
    file mkdir $folder
    file copy -force [file join $cases sweep.log] [file join $folder sweep_0.log]
    file copy -force [file join $cases rounding.log] [file join $folder table.log]
    file copy -force [file join $cases fit.log] [file join $folder fit.log]
    set channel [open [file join $folder cells.spice] w]
    puts $channel "* ota_core, extracted by Magic"
    close $channel
} -body {
    set values [figures [cal_sweep::report $folder tt 5]]
    set channel [open [file join $folder sweep.txt] r]
    set lines [split [read $channel] \n]
    close $channel
    list [dict get $values sweep_misses] \
        [string match "netlist: op-amp model (model/ota_model.va) fitted at tt * the extracted ota_core in *" \
            [lindex $lines 0]] \
        [string match "fit: *ota_model.spice, trim unit 250 nA, step 0.5 mV" [lindex $lines 1]]
} -result {1 1 1}

test sweep-1.8 {report fails on a point count that differs from the sweep's} -setup {
    set folder [file join $scratch short]
    file mkdir $folder
    file copy -force [file join $cases sweep.log] [file join $folder sweep_0.log]
    file copy -force [file join $cases rounding.log] [file join $folder table.log]
    file copy -force [file join $cases fit.log] [file join $folder fit.log]
} -body {
    cal_sweep::report $folder tt 301
} -returnCodes error -result {5 points calibrated, not 301}

# worst of unequal values, in both orders

test sweep-2.1 {worst residual by magnitude, either order} -body {
    set small [dict create residual_mv 0.2 offset_mv 1]
    set large [dict create residual_mv -0.3 offset_mv 2]
    list [dict get [cal_sweep::worst [list $small $large] residual_mv] offset_mv] \
        [dict get [cal_sweep::worst [list $large $small] residual_mv] offset_mv]
} -result {2 2}

test sweep-2.2 {worst code error, either order} -body {
    set kept [dict create error_codes 0 offset_mv 1]
    set missed [dict create error_codes 1 offset_mv 2]
    list [dict get [cal_sweep::worst [list $kept $missed] error_codes] offset_mv] \
        [dict get [cal_sweep::worst [list $missed $kept] error_codes] offset_mv]
} -result {2 2}

# missing and garbled input

test sweep-3.1 {missing log} -body {
    cal_sweep::read_log [file join $scratch absent.log]
} -returnCodes error -match glob -result {*no such file}

test sweep-3.2 {garbled case line} -body {
    cal_sweep::read_log [altered rounding.log \
        "case fraction = 0.7 offset_mv = -0.225 code = 32 residual_mv = 0.15" \
        "case fraction = 0.7 offset_mv = -0.225 code = 32 residual_mv ="]
} -returnCodes error -match glob -result {*garbled case line*}

test sweep-3.3 {case value that is not a number} -body {
    cal_sweep::read_log [altered rounding.log \
        "case fraction = 0.7 offset_mv = -0.225 code = 32 residual_mv = 0.15" \
        "case fraction = 0.7 offset_mv = nan code = 32 residual_mv = 0.15"]
} -returnCodes error -match glob -result {*is not a number}

test sweep-3.4 {offset missing at one code} -body {
    cal_sweep::read_log [altered rounding.log "offset_mv_40 = 4.375" ""]
} -returnCodes error -match glob -result {*offsets at 63 codes, not 64}

test sweep-3.5 {offset that falls with the code} -body {
    cal_sweep::read_log [altered rounding.log "offset_mv_40 = 4.375" "offset_mv_40 = 3.5"]
} -returnCodes error -match glob -result {*does not rise with the code}

test sweep-3.6 {kept code out of range} -body {
    cal_sweep::read_log [altered sweep.log \
        "point offset_mv = 15 code = 1 residual_mv = -0.125" \
        "point offset_mv = 15 code = 64 residual_mv = -0.125"]
} -returnCodes error -match glob -result {*is not a code from 0 to 63}

test sweep-3.7 {ngspice error in the log} -body {
    cal_sweep::read_log [altered rounding.log "step_mv = 0.5" \
        " meas tran residual_mv avg residual from=8.2e-06 to=8.7e-06 failed!"]
} -returnCodes error -match glob -result {*failed!}

test sweep-3.8 {d_cosim that loads no logic} -body {
    cal_sweep::read_log [altered rounding.log "step_mv = 0.5" \
        "Instance: a.xlogic.alogic   Message: d_cosim failed to load simulation binary x.so."]
} -returnCodes error -match glob -result {*failed to load*}

test sweep-3.9 {one rounding case missing} -body {
    cal_sweep::rounding_figures [cal_sweep::read_log [altered rounding.log \
        "case fraction = 0.7 offset_mv = -0.225 code = 32 residual_mv = 0.15" ""]]
} -returnCodes error -match glob -result {0 cases at k + 0.7 steps, not one}

test sweep-3.10 {fit log without the trim unit} -setup {
    set folder [file join $scratch nofit]
    file mkdir $folder
    file copy -force [file join $cases sweep.log] [file join $folder sweep_0.log]
    file copy -force [file join $cases rounding.log] [file join $folder table.log]
    set channel [open [file join $folder fit.log] w]
    puts $channel "trim_step_mv = 0.5"
    close $channel
} -body {
    cal_sweep::report $folder tt 5
} -returnCodes error -match glob -result {the model fit printed no trim_unit_na*}

test sweep-3.12 {table log without offsets} -body {
    set lines {}
    foreach line [split [case_text sweep.log] \n] {
        if {![string match offset_mv_* $line]} {
            lappend lines $line
        }
    }
    set path [file join $::scratch points_only.log]
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    list [llength [dict get [cal_sweep::read_log $path] points]] \
        [catch {cal_sweep::read_table $path} message] [string match "*: no offsets" $message]
} -result {5 1 1}

test sweep-3.13 {report without a table log} -setup {
    set folder [file join $scratch notable]
    file mkdir $folder
    file copy -force [file join $cases sweep.log] [file join $folder sweep_0.log]
    file copy -force [file join $cases fit.log] [file join $folder fit.log]
} -body {
    cal_sweep::report $folder tt 5
} -returnCodes error -match glob -result {*table.log: no such file}

test sweep-3.11 {empty sweep} -body {
    set record [cal_sweep::read_log [file join $cases rounding.log]]
    cal_sweep::sweep_table [dict get $record offsets] {} {}
} -returnCodes error -match glob -result {no runs*}

file delete -force $scratch
cleanupTests
