#!/usr/bin/env tclsh
# usage: cal_sweep.tcl rounding
#        cal_sweep.tcl sweep ?FIRST_MV INCREMENT_MV COUNT?
#        cal_sweep.tcl report FOLDER CORNER COUNT
# rounding and sweep are command benches: they fit the op-amp model in
# $SIGNOFF_DIR with tools/model_fit.tcl, then calibrate through it with
# tb/calsweep; report rewrites a sweep's table from its run folder

namespace eval cal_sweep {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable codes 64

    # lines of an ngspice log that void its results
    variable failure {^\s*(Error|ERROR|Fatal|FATAL)\b|error:|failed|simulation\(s\) aborted|Timestep too small|no such (command|variable|vector)|Cannot open|Unable to open|Could not find|Undefined parameter|doAnalyses:|no simulations run|is not available}

    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

# reading

proc cal_sweep::Number {text what} {
    variable number
    if {![regexp "^$number\$" $text]} {
        error "$what \"$text\" is not a number"
    }
    return [expr {double($text)}]
}

proc cal_sweep::Code {text what} {
    variable codes
    if {![regexp {^[0-9]+$} $text] || $text >= $codes} {
        error "$what \"$text\" is not a code from 0 to [expr {$codes - 1}]"
    }
    return [expr {$text + 0}]
}

# offsets at every code, the rounding cases and the sweep points of one log
proc cal_sweep::read_log {path} {
    variable failure
    variable codes
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set offsets [dict create]
    set cases {}
    set points {}
    set row 0
    foreach line $lines {
        incr row
        set where "$path line $row"
        if {[regexp $failure $line]} {
            error "$where: [string trim $line]"
        }
        if {[regexp {^offset_mv_} $line]} {
            if {![regexp {^offset_mv_(\S+) = (\S+)$} $line -> code value]} {
                error "$where: garbled offset line \"$line\""
            }
            set code [Code $code "$where: code"]
            if {[dict exists $offsets $code]} {
                error "$where: second offset for code $code"
            }
            dict set offsets $code [Number $value "$where: offset"]
        } elseif {[regexp {^case\M} $line]} {
            if {![regexp {^case fraction = (\S+) offset_mv = (\S+) code = (\S+) residual_mv = (\S+)$} \
                    $line -> fraction offset code residual]} {
                error "$where: garbled case line \"$line\""
            }
            lappend cases [dict create \
                fraction [Number $fraction "$where: fraction"] \
                offset_mv [Number $offset "$where: offset"] \
                code [Code $code "$where: kept code"] \
                residual_mv [Number $residual "$where: residual"]]
        } elseif {[regexp {^point\M} $line]} {
            if {![regexp {^point offset_mv = (\S+) code = (\S+) residual_mv = (\S+)$} \
                    $line -> offset code residual]} {
                error "$where: garbled point line \"$line\""
            }
            lappend points [dict create \
                offset_mv [Number $offset "$where: offset"] \
                code [Code $code "$where: kept code"] \
                residual_mv [Number $residual "$where: residual"]]
        }
    }

    # a calibration run prints no offsets, a table run all of them
    if {[dict size $offsets] != 0 && [dict size $offsets] != $codes} {
        error "$path: offsets at [dict size $offsets] codes, not $codes"
    }
    set table {}
    for {set code 0} {$code < [dict size $offsets]} {incr code} {
        lappend table [dict get $offsets $code]
    }
    set previous ""
    foreach value $table {
        if {$previous ne "" && !($value > $previous)} {
            error "$path: the offset does not rise with the code"
        }
        set previous $value
    }
    dict create offsets $table cases $cases points $points
}

# the offset at each code from a table run's log
proc cal_sweep::read_table {path} {
    set offsets [dict get [read_log $path] offsets]
    if {[llength $offsets] == 0} {
        error "$path: no offsets"
    }
    return $offsets
}

# judging

# the code whose offset best cancels the placed one
proc cal_sweep::nearest_code {offsets placed} {
    set best 0
    set code 0
    foreach value $offsets {
        if {abs($placed + $value) < abs($placed + [lindex $offsets $best])} {
            set best $code
        }
        incr code
    }
    return $best
}

# the code, between whole codes, at which the trim cancels the placed offset;
# outside the range it is the end code
proc cal_sweep::balance_code {offsets placed} {
    set target [expr {-$placed}]
    if {$target <= [lindex $offsets 0]} {
        return 0.0
    }
    set last [expr {[llength $offsets] - 1}]
    if {$target >= [lindex $offsets end]} {
        return [expr {double($last)}]
    }
    for {set code 0} {$code < $last} {incr code} {
        set low [lindex $offsets $code]
        set high [lindex $offsets $code+1]
        if {$target <= $high} {
            return [expr {$code + ($target - $low) / ($high - $low)}]
        }
    }
}

# each run with its nearest code, its distance from it and its balance code
proc cal_sweep::judge {offsets runs} {
    set judged {}
    foreach run $runs {
        set placed [dict get $run offset_mv]
        set nearest [nearest_code $offsets $placed]
        dict set run nearest $nearest
        dict set run error_codes [expr {abs([dict get $run code] - $nearest)}]
        dict set run balance [balance_code $offsets $placed]
        lappend judged $run
    }
    return $judged
}

# the run with the largest magnitude of key; the first of equals
proc cal_sweep::worst {runs key} {
    if {[llength $runs] == 0} {
        error "no runs to pick the worst $key from"
    }
    set found [lindex $runs 0]
    foreach run [lrange $runs 1 end] {
        if {abs([dict get $run $key]) > abs([dict get $found $key])} {
            set found $run
        }
    }
    return $found
}

proc cal_sweep::figure {name value} {
    if {![string is double -strict $value] || $value != $value} {
        error "$name is not a number: $value"
    }
    format "%s = %.6g" $name $value
}

proc cal_sweep::step_at {offsets code} {
    expr {[lindex $offsets $code+1] - [lindex $offsets $code]}
}

# the two rounding cases at the mid-scale carry
proc cal_sweep::rounding_figures {record} {
    set offsets [dict get $record offsets]
    set cases [judge $offsets [dict get $record cases]]
    set lines [list [figure rounding_step_mv [step_at $offsets 31]]]
    foreach {name fraction} {low 0.3 high 0.7} {
        set found {}
        foreach run $cases {
            if {abs([dict get $run fraction] - $fraction) < 1e-9} {
                lappend found $run
            }
        }
        if {[llength $found] != 1} {
            error "[llength $found] cases at k + $fraction steps, not one"
        }
        set run [lindex $found 0]
        lappend lines [figure rounding_${name}_error_codes [dict get $run error_codes]]
        lappend lines [figure rounding_${name}_code [dict get $run code]]
        lappend lines [figure rounding_${name}_residual_mv [dict get $run residual_mv]]
    }
    if {[llength $cases] != 2} {
        error "[llength $cases] rounding cases, not two"
    }
    join $lines \n
}

# the sweep's table, one row a point in offset order, and its worst rows;
# a miss's margin is how far its balance code lies from the half-way point
# between the two nearest codes, in steps, so a margin near zero is a tie
proc cal_sweep::sweep_table {offsets points heading} {
    set runs [lsort -command [list apply {{a b} {
        expr {[dict get $a offset_mv] < [dict get $b offset_mv] ? -1 :
              [dict get $a offset_mv] > [dict get $b offset_mv]}
    }}] [judge $offsets $points]]
    set lines $heading
    lappend lines [format "%10s %8s %5s %8s %6s %12s" \
        offset_mv balance kept nearest error residual_mv]
    set misses {}
    foreach run $runs {
        lappend lines [format "%10.3f %8.2f %5d %8d %6d %12.4f" \
            [dict get $run offset_mv] [dict get $run balance] [dict get $run code] \
            [dict get $run nearest] [dict get $run error_codes] [dict get $run residual_mv]]
        if {[dict get $run error_codes] != 0} {
            dict set run margin [expr {0.5 - abs([dict get $run balance] - [dict get $run nearest])}]
            lappend misses $run
        }
    }
    set residual [worst $runs residual_mv]
    set error [worst $runs error_codes]
    set margin 0.0
    set summary [list "" [format "points %d, nearest code kept at %d, missed at %d" \
        [llength $runs] [expr {[llength $runs] - [llength $misses]}] [llength $misses]]]
    if {[llength $misses] > 0} {
        set widest [worst $misses margin]
        set margin [dict get $widest margin]
        lappend summary [format "widest miss %.2f steps from a tie at offset %.3f mV, code %d against %d" \
            $margin [dict get $widest offset_mv] [dict get $widest code] [dict get $widest nearest]]
    }
    lappend summary \
        [format "worst residual %.4f mV at offset %.3f mV, code %d" \
            [dict get $residual residual_mv] [dict get $residual offset_mv] \
            [dict get $residual code]] \
        [format "worst code error %d at offset %.3f mV, code %d against %d" \
            [dict get $error error_codes] [dict get $error offset_mv] \
            [dict get $error code] [dict get $error nearest]]
    lappend lines {*}$summary
    set figures [list \
        [figure sweep_points [llength $runs]] \
        [figure sweep_misses [llength $misses]] \
        [figure sweep_widest_miss_steps $margin] \
        [figure sweep_worst_error_codes [dict get $error error_codes]] \
        [figure sweep_worst_residual_mv [dict get $residual residual_mv]] \
        [figure sweep_step_mv [step_at $offsets 31]]]
    dict create table [join $lines \n]\n figures [join $figures \n]
}

# running

proc cal_sweep::folder {} {
    global env
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set"
        }
    }
    file normalize $env(SIGNOFF_DIR)
}

# the fit leaves ota_model.spice and ota_model.osdi in the folder
proc cal_sweep::fit {dir} {
    variable root
    set log [file join $dir fit.log]
    if {[catch {exec [info nameofexecutable] [file join $root tools model_fit.tcl] \
            > $log 2>@1} message]} {
        error "model fit failed: [lindex [split $message \n] 0] (see $log)"
    }
    foreach file {ota_model.spice ota_model.osdi} {
        if {![file isfile [file join $dir $file]]} {
            error "the model fit left no $file in $dir"
        }
    }
    fit_figures $log
}

proc cal_sweep::fit_figures {log} {
    if {![file isfile $log]} {
        error "$log: no such file"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    foreach name {trim_unit_na trim_step_mv} {
        if {![dict exists $figures $name]} {
            error "the model fit printed no $name (see $log)"
        }
        Number [dict get $figures $name] "$log: $name"
    }
    return $figures
}

# the loop's own inputs beside the fit's: the trim current of one step, and
# cal_sar_io with d_cosim pointed at a copy of the logic's library
proc cal_sweep::stage {dir fit} {
    variable root
    set channel [open [file join $dir loop_parameters.spice] w]
    puts $channel [format ".param trim_unit=%.9g" [expr {1e-9 * [dict get $fit trim_unit_na]}]]
    close $channel

    # each ngspice run loads the library anew, so a rebuild during a long
    # sweep would otherwise swap the logic under the later points
    set built build/cosim/cal_sar_cosim.so
    if {![file isfile [file join $root $built]]} {
        error "[file join $root $built]: no such file (make cosim builds it)"
    }
    set library [file join $dir cal_sar_cosim.so]
    file copy -force [file join $root $built] $library

    set channel [open [file join $root spice cal_sar_io.spice] r]
    set text [read $channel]
    close $channel
    set text [string map [list "\$ROOT/$built" $library {$ROOT} $root] $text]
    if {[string first $library $text] < 0} {
        error "spice/cal_sar_io.spice does not load \$ROOT/$built"
    }
    set channel [open [file join $dir cal_sar_io.spice] w]
    puts -nonewline $channel $text
    close $channel
}

# ngspice runs of tb/calsweep/point.sp, each in the folder with its own log,
# at most jobs at once
proc cal_sweep::simulate {dir runs jobs} {
    variable root
    set saved [pwd]
    cd $dir
    set problems {}
    set running {}
    foreach {log defines} $runs {
        if {[llength $running] >= 2 * $jobs} {
            set problems [concat $problems [finish [lrange $running 0 1]]]
            set running [lrange $running 2 end]
        }
        set command [list ngspice -b]
        foreach define $defines {
            lappend command -D $define
        }
        lappend command [file join $root tb calsweep point.sp]
        lappend running $log [open "|$command >[list $log] 2>@1" w]
    }
    set problems [concat $problems [finish $running]]
    cd $saved
    if {[llength $problems] > 0} {
        error "ngspice failed: [join $problems {; }]"
    }
}

# waits for runs, given as log and channel, and lists their failures
proc cal_sweep::finish {running} {
    set problems {}
    foreach {log channel} $running {
        if {[catch {close $channel} message]} {
            lappend problems "$log: [lindex [split $message \n] 0]"
        }
    }
    return $problems
}

# a placed offset as ngspice reads it, to the microvolt
proc cal_sweep::millivolts {value} {
    format %.4f $value
}

proc cal_sweep::rounding {} {
    set dir [folder]
    set fit [fit $dir]
    stage $dir $fit

    # the offset at each code first, to place the cases
    simulate $dir [list table.log {}] 1
    set offsets [read_table [file join $dir table.log]]
    set carry [lindex $offsets 31]
    set step [step_at $offsets 31]

    set runs {}
    foreach fraction {0.3 0.7} {
        lappend runs rounding_$fraction.log [list \
            offset_mv=[millivolts [expr {-($carry + $fraction * $step)}]] fraction=$fraction]
    }
    simulate $dir $runs 1

    set cases {}
    foreach {log -} $runs {
        lappend cases {*}[dict get [read_log [file join $dir $log]] cases]
    }
    puts [rounding_figures [dict create offsets $offsets cases $cases points {}]]
    puts [figure rounding_fit_step_mv [dict get $fit trim_step_mv]]
}

# ngspice processes at once for the sweep's points, from SWEEP_JOBS
proc cal_sweep::jobs {} {
    global env
    if {![info exists env(SWEEP_JOBS)] || $env(SWEEP_JOBS) eq ""} {
        return 4
    }
    if {![regexp {^[1-9][0-9]*$} $env(SWEEP_JOBS)]} {
        error "SWEEP_JOBS=$env(SWEEP_JOBS) is not a whole number of at least 1"
    }
    return $env(SWEEP_JOBS)
}

proc cal_sweep::sweep {first increment count} {
    global env
    set dir [folder]
    Number $first "first offset"
    Number $increment "offset increment"
    if {![regexp {^[1-9][0-9]*$} $count]} {
        error "count $count is not a whole number of at least 1"
    }

    set fit [fit $dir]
    stage $dir $fit
    # the table first, read at once, so that a failed run stops the sweep
    # before its points
    simulate $dir [list table.log {}] 1
    read_table [file join $dir table.log]
    set runs {}
    for {set index 0} {$index < $count} {incr index} {
        lappend runs sweep_$index.log [list offset_mv=[millivolts [expr {$first + $index * $increment}]]]
    }
    simulate $dir $runs [jobs]
    puts [report $dir $env(SIGNOFF_CORNER) $count]
}

# the table of a sweep's run folder from its logs, written to sweep.txt there
proc cal_sweep::report {dir corner count} {
    set fit [fit_figures [file join $dir fit.log]]
    set offsets [read_table [file join $dir table.log]]
    set logs [lsort [glob -nocomplain -directory $dir sweep_*.log]]
    if {[llength $logs] == 0} {
        error "$dir: no sweep logs"
    }
    set points {}
    foreach log $logs {
        lappend points {*}[dict get [read_log $log] points]
    }
    if {[llength $points] != $count} {
        error "[llength $points] points calibrated, not $count"
    }

    set cells [file join $dir cells.spice]
    set channel [open $cells r]
    set core [expr {[regexp -line {^\* ota_core, extracted} [read $channel]] ? "extracted" : "schematic"}]
    close $channel
    set heading [list \
        "netlist: op-amp model (model/ota_model.va) fitted at $corner by tools/model_fit.tcl from the $core ota_core in $cells" \
        "fit: [file join $dir ota_model.spice], trim unit [dict get $fit trim_unit_na] nA, step [dict get $fit trim_step_mv] mV" \
        [format "model step at the carry %.4f mV; offsets placed in series with the + input" \
            [step_at $offsets 31]] \
        ""]
    set result [sweep_table $offsets $points $heading]
    set channel [open [file join $dir sweep.txt] w]
    puts -nonewline $channel [dict get $result table]
    close $channel
    dict get $result figures
}

proc cal_sweep::main {arguments} {
    switch -- [lindex $arguments 0] {
        rounding {
            if {[llength $arguments] != 1} {
                error "usage: cal_sweep.tcl rounding"
            }
            rounding
        }
        sweep {
            if {[llength $arguments] == 1} {
                sweep -15 0.1 301
            } elseif {[llength $arguments] == 4} {
                sweep {*}[lrange $arguments 1 end]
            } else {
                error "usage: cal_sweep.tcl sweep ?FIRST_MV INCREMENT_MV COUNT?"
            }
        }
        report {
            if {[llength $arguments] != 4} {
                error "usage: cal_sweep.tcl report FOLDER CORNER COUNT"
            }
            puts [report {*}[lrange $arguments 1 end]]
        }
        default {
            error "usage: cal_sweep.tcl rounding | sweep ?FIRST_MV INCREMENT_MV COUNT? | report FOLDER CORNER COUNT"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {cal_sweep::main $argv} message]} {
        puts stderr "cal_sweep: $message"
        exit 1
    }
}
