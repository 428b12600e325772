#!/usr/bin/env tclsh
# offset before and after trim for each mismatch sample of a calibrate run,
# read from each run's post.log

set out [lindex $argv 0]
set runs [lsort -dictionary [glob -nocomplain -type d [file join $out spec calibrate *]]]
if {[llength $runs] == 0} {
    puts stderr "cal_table: no calibrate runs under $out"
    exit 1
}

# the netlist that ran: a cell whose subcircuit holds capacitors is extracted
set fd [open [file join [lindex $runs 0] cells.spice]]
set cells [read $fd]
close $fd
set extracted {}
set schematic {}
foreach {- name body} [regexp -all -inline -line {^\.subckt (\S+)[^\n]*\n((?:(?!\.ends).*\n)*)} $cells] {
    if {[regexp -line {^[cC]\S* } $body]} {
        lappend extracted $name
    } else {
        lappend schematic $name
    }
}
if {[llength $extracted] == 0} {
    set netlist "every cell from its schematic"
} else {
    set netlist "extracted (capacitance): [join [lsort $extracted] {, }]"
    if {[llength $schematic] > 0} {
        append netlist "; from schematics: [join [lsort $schematic] {, }]"
    }
}
puts "netlist: $netlist"

set failed 0
puts [format "%-24s %10s %10s %8s" run before_mv after_mv cycles]
foreach run $runs {
    set figures [dict create]
    set log [file join $run post.log]
    if {[file exists $log]} {
        set fd [open $log]
        foreach line [split [read $fd] \n] {
            if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
                dict set figures $name $value
            }
        }
        close $fd
    }
    if {![dict exists $figures offset_after_mv]} {
        puts [format "%-24s %s" [file tail $run] "no figures, see $run"]
        incr failed
        continue
    }
    puts [format "%-24s %10.3f %10.3f %8d" [file tail $run] \
        [dict get $figures offset_before_mv] [dict get $figures offset_after_mv] \
        [dict get $figures cal_cycles]]
}
exit [expr {$failed > 0}]
