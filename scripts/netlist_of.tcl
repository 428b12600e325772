#!/usr/bin/env tclsh
# usage: netlist_of.tcl CELLS.spice ?DECK?
# which cells of a signoff run came from their extraction and which from their
# schematics: a subcircuit in CELLS.spice that holds capacitors is extracted,
# and a netlist of build/xschem that DECK includes is a schematic

namespace eval netlist_of {}

proc netlist_of::read_text {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc netlist_of::describe {cells {deck ""}} {
    set extracted {}
    set schematic {}
    foreach {- name} [regexp -all -inline -line {^\.include\s+"?\S*/build/xschem/(\w+)\.spice"?\s*$} $deck] {
        lappend schematic $name
    }
    foreach {- name body} [regexp -all -inline -line {^\.subckt (\S+)[^\n]*\n((?:(?!\.ends).*\n)*)} $cells] {
        if {[regexp -line {^[cC]\S* } $body]} {
            lappend extracted $name
        } else {
            lappend schematic $name
        }
    }
    if {[llength $extracted] == 0} {
        error "no extracted cell in the run's netlist"
    }
    set text "extracted (capacitance): [join [lsort $extracted] {, }]"
    if {[llength $schematic] > 0} {
        append text "; from schematics: [join [lsort $schematic] {, }]"
    }
    return $text
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        puts stderr "usage: netlist_of.tcl CELLS.spice ?DECK?"
        exit 1
    }
    set status [catch {
        set deck [expr {[llength $argv] == 2 ? [netlist_of::read_text [lindex $argv 1]] : ""}]
        puts "netlist: [netlist_of::describe [netlist_of::read_text [lindex $argv 0]] $deck]"
    } message]
    if {$status} {
        puts stderr "netlist_of: $message"
        exit 1
    }
}
