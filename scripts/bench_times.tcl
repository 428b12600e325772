#!/usr/bin/env tclsh
# wall time of every bench run under the given signoff output folders, from
# the deck's time of writing to the last file that the run left

set rows {}
foreach top $argv {
    if {![file isdirectory $top]} {
        puts stderr "bench_times: no folder $top"
        exit 1
    }
    foreach deck [exec find $top -name run.sp] {
        set folder [file dirname $deck]
        set start [file mtime $deck]
        set end $start
        foreach path [glob -nocomplain -directory $folder *] {
            set end [expr {max($end, [file mtime $path])}]
        }
        set name [file tail $top]/[string range $folder [expr {[string length $top] + 1}] end]
        lappend rows [list $name [expr {$end - $start}]]
    }
}
if {[llength $rows] == 0} {
    puts stderr "bench_times: no bench runs under $argv"
    exit 1
}
foreach row [lsort -index 0 $rows] {
    puts [format "%-48s %5d s" {*}$row]
}
