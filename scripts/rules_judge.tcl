#!/usr/bin/env tclsh
# usage: rules_judge.tcl REPORT NAME min|max BOUND ...
# a figure missing from the report, or a line that is not 'name = number',
# fails like a missed bound
if {[llength $argv] < 4 || ([llength $argv] - 1) % 3} {
    puts stderr "usage: rules_judge.tcl REPORT NAME min|max BOUND ..."
    exit 2
}
set report [lindex $argv 0]
if {[catch {open $report r} channel]} {
    puts stderr "rules: $report: $channel"
    exit 1
}
set figures [dict create]
set bad 0
foreach line [split [read $channel] \n] {
    if {[string trim $line] eq ""} continue
    if {[regexp {^(\w+) = (-?[0-9.]+(?:[eE][-+]?[0-9]+)?)$} $line -> name value]} {
        dict set figures $name $value
    } else {
        puts "rules: unparsed line: $line"
        incr bad
    }
}
close $channel

foreach {name sense bound} [lrange $argv 1 end] {
    if {![dict exists $figures $name]} {
        puts "rules: $name: not in $report, missed"
        incr bad
        continue
    }
    set value [dict get $figures $name]
    switch -- $sense {
        min {set met [expr {$value >= $bound}]; set word "at least"}
        max {set met [expr {$value <= $bound}]; set word "at most"}
        default {puts stderr "rules: $sense is neither min nor max"; exit 2}
    }
    puts "rules: $name = $value ($word $bound): [expr {$met ? "met" : "missed"}]"
    if {!$met} {incr bad}
}
exit [expr {$bad > 0}]
