#!/usr/bin/env tclsh
# usage: rppd_table.tcl FOLDER
# the loop and THD figures of make rppd-split, plain beside split, from the
# runs under FOLDER/run and the split's summary in FOLDER/split.log

source [file join [file dirname [info script]] netlist_of.tcl]

# the figures printed as "name = number" in a log
proc figures {path} {
    set found [dict create]
    foreach line [split [netlist_of::read_text $path] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "$path: $name = $value is not a number"
            }
            dict set found $name $value
        }
    }
    return $found
}

proc figure {found name where} {
    if {![dict exists $found $name]} {
        error "$where printed no $name"
    }
    dict get $found $name
}

proc main {folder} {
    set rows {
        loop run.log pm_deg "phase margin (deg)"
        loop run.log crossover_mhz "crossover (MHz)"
        loop run.log loop_100khz_db "loop gain at 100 kHz (dB)"
        thd post.log thd_dbc "THD (dBc)"
        thd post.log hd2_dbc "HD2 (dBc)"
        thd post.log hd3_dbc "HD3 (dBc)"
        thd post.log amplitude_vpp "amplitude (Vpp)"
    }
    set values [dict create]
    foreach netlists {plain split} {
        foreach {bench log name -} $rows {
            set path [file join $folder run $netlists spec $bench tt $log]
            dict set values $netlists $name [figure [figures $path] $name $path]
        }
    }

    set moved [string trim [netlist_of::read_text [file join $folder split.log]]]
    if {$moved eq ""} {
        error "[file join $folder split.log] is empty"
    }
    puts "netlists: every analog block extracted (capacitance) at tt; plain is signoff extract's"
    puts "netlist of feedback_network, ota_core, bias_mirror and sampling_latch, split is the"
    puts "same with each rppd body's capacitance moved half onto each end by scripts/rppd_split.tcl"
    puts $moved
    puts ""
    puts [format "%-28s %10s %10s %10s" figure plain split change]
    foreach {- - name label} $rows {
        set plain [dict get $values plain $name]
        set split [dict get $values split $name]
        puts [format "%-28s %10.4g %10.4g %+10.3g" $label $plain $split [expr {$split - $plain}]]
    }

    set pm [expr {abs([dict get $values split pm_deg] - [dict get $values plain pm_deg])}]
    set thd [expr {abs([dict get $values split thd_dbc] - [dict get $values plain thd_dbc])}]
    puts ""
    puts [format "phase margin moved %.2f deg, %s 0.5 deg; THD moved %.2f dB, %s 1 dB" \
        $pm [expr {$pm > 0.5 ? "more than" : "within"}] \
        $thd [expr {$thd > 1.0 ? "more than" : "within"}]]
}

if {[llength $argv] != 1} {
    puts stderr "usage: rppd_table.tcl FOLDER"
    exit 1
}
if {[catch {main [lindex $argv 0]} message]} {
    puts stderr "rppd_table: $message"
    exit 1
}
