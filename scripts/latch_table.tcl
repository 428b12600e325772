#!/usr/bin/env tclsh
# usage: latch_table.tcl RUN
# the latch bench's offset for each mismatch sample under RUN/spec/latch, with
# the sample standard deviation and the worst

source [file join [file dirname [info script]] netlist_of.tcl]

proc main {run} {
    # the run without mismatch is left out
    set folders [lsort -dictionary [glob -nocomplain -type d [file join $run spec latch *_sample_*]]]
    if {[llength $folders] < 2} {
        error "[llength $folders] mismatch samples of the latch bench under $run, not a set"
    }
    set first [lindex $folders 0]
    puts "netlist: [netlist_of::describe [netlist_of::read_text [file join $first cells.spice]] \
        [netlist_of::read_text [file join $first run.sp]]]"
    puts [format "%-16s %10s" run offset_mv]

    set offsets {}
    set failed {}
    foreach folder $folders {
        set name [file tail $folder]
        set value ""
        foreach line [split [netlist_of::read_text [file join $folder run.log]] \n] {
            regexp {^offset_mv = (\S+)$} $line -> value
        }
        if {![string is double -strict $value]} {
            puts [format "%-16s %10s" $name failed]
            lappend failed $name
            continue
        }
        puts [format "%-16s %10.4f" $name $value]
        lappend offsets [list $name $value]
    }
    if {[llength $failed] > 0} {
        error "no offset from [join $failed {, }]"
    }

    set count [llength $offsets]
    set sum 0.0
    foreach pair $offsets {
        set sum [expr {$sum + [lindex $pair 1]}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    set worst [lindex $offsets 0]
    foreach pair $offsets {
        set value [lindex $pair 1]
        set squares [expr {$squares + ($value - $mean) ** 2}]
        if {abs($value) > abs([lindex $worst 1])} {
            set worst $pair
        }
    }
    puts ""
    puts "seeds = $count"
    puts [format "mean_mv = %.4f" $mean]
    puts [format "sigma_mv = %.4f" [expr {sqrt($squares / ($count - 1))}]]
    puts [format "worst_mv = %.4f" [lindex $worst 1]]
    puts "worst_run = [lindex $worst 0]"
}

if {[llength $argv] != 1} {
    puts stderr "usage: latch_table.tcl RUN"
    exit 1
}
if {[catch {main [lindex $argv 0]} message]} {
    puts stderr "latch_table: $message"
    exit 1
}
