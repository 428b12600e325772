#!/usr/bin/env tclsh

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

# each bench with the figures that it must print
set benches {
    cal_sar_tb       {failures searches latest_done_edge power_downs wakes_after_done restarts restart_delay_min restart_delay_max asleep_gated_edges}
    cal_sar_reset_tb {unknown_outputs}
}

proc figures_of {text names} {
    set result {}
    foreach name $names {
        set values [regexp -all -line -inline "^$name = (\\S+)\$" $text]
        if {[llength $values] != 2} {
            error "[expr {[llength $values] / 2}] lines of $name"
        }
        set value [lindex $values 1]
        if {![string is entier -strict $value] || $value < 0} {
            error "$name is not a count: $value"
        }
        lappend result $name $value
    }
    return $result
}

proc run_bench {work name} {
    global root
    set sources [list rtl/cal_sar.sv rtl/clock_gate.sv tb/logic/loop_model.sv tb/logic/$name.sv]
    set image [file join $work $name.vvp]
    set log [file join $work $name.log]
    file delete $image $log
    set paths [lmap source $sources {file join $root $source}]
    if {[catch {exec iverilog -g2012 -Wall -Wno-timescale -o $image {*}$paths >& $log} message]} {
        error "$name did not compile ($message), see $log"
    }
    if {[catch {exec vvp -n $image >>& $log} message]} {
        error "$name did not finish ($message), see $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {![regexp -line {\$finish called} $text]} {
        error "$name ended without \$finish"
    }
    return $text
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh tb/logic/run.tcl WORK"
        exit 2
    }
    set work [file normalize [lindex $argv 0]]
    file mkdir $work
    if {[catch {
        set result {}
        foreach {name names} $benches {
            lappend result {*}[figures_of [run_bench $work $name] $names]
        }
    } message]} {
        puts stderr "error: $message"
        exit 1
    }
    foreach {name value} $result {
        puts "$name = $value"
    }
}
