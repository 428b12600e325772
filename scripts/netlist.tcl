#!/usr/bin/env tclsh
# xschem netlists of the leaf cells, one .spice a cell, into build/xschem

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build xschem]
file mkdir $out

# xschem exits 1 with no netlist where HOME has no .xschem folder
if {[info exists env(HOME)] && $env(HOME) ne ""} {
    file mkdir [file join $env(HOME) .xschem]
}

set rcfile [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech xschem xschemrc]
set cells $argv
if {[llength $cells] == 0} {
    foreach path [lsort [glob -directory [file join $root xschem] *.sch]] {
        lappend cells [file rootname [file tail $path]]
    }
}

set failed 0
foreach cell $cells {
    set sch [file join $root xschem $cell.sch]
    set spice [file join $out $cell.spice]
    file delete -force $spice
    set status [catch {
        exec xschem -n -s -q -x --rcfile $rcfile \
            --tcl {set undo_type memory; set top_is_subckt 1} \
            -o $out -N $cell.spice $sch 2>@1
    } log]
    if {$status || ![file exists $spice]} {
        puts stderr "netlist: $cell failed\n$log"
        incr failed
        continue
    }

    # an empty or unconnected netlist is a failure, not a cell
    set fd [open $spice]
    set text [read $fd]
    close $fd
    if {![regexp -line "^\\.subckt $cell " $text]} {
        puts stderr "netlist: $cell has no .subckt line"
        incr failed
        continue
    }
    puts "netlist: $cell"
}
exit [expr {$failed > 0}]
