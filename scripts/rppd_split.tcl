#!/usr/bin/env tclsh
# usage: rppd_split.tcl EXTRACTED.spice FLAT.ext FLAT.spice OUT.spice
#
# Magic gives each rppd body a node of its own, which the extraction holds at
# 1e15 ohm, so the body's capacitance loads neither end. This moves every
# capacitance on a body node onto the resistor's two ends, half to each.
# FLAT.ext and FLAT.spice are Magic's own files from the same extraction, in
# build/signoff/CELL.extract.CELL/cells/CELL: the .ext names each resistor's
# body node, and the .spice lists the devices in the extracted netlist's order
# under Magic's node names.

source [file join [file dirname [info script]] netlist_of.tcl]

namespace eval rppd_split {
    variable models {rppd}
}

# device lines as lists of tokens, continuation lines joined
proc rppd_split::spice_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line]} {
            if {[llength $lines] == 0} {
                error "a continuation line opens the netlist"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# a subcircuit instance as its nodes, its model and its l and w
proc rppd_split::instance {line} {
    set tokens [regexp -all -inline {\S+} $line]
    set first [lsearch -glob $tokens *=*]
    if {$first < 0} {
        set first [llength $tokens]
    }
    if {$first < 3} {
        error "not an instance line: $line"
    }
    set size {}
    foreach token [lrange $tokens $first end] {
        if {[regexp {^(l|w)=(\S+)$} $token -> key value]} {
            dict set size $key $value
        }
    }
    dict create nodes [lrange $tokens 1 $first-2] model [lindex $tokens $first-1] size $size
}

proc rppd_split::instances {lines} {
    set found {}
    foreach line $lines {
        if {[regexp {^[Xx]} $line]} {
            lappend found [instance $line]
        }
    }
    return $found
}

# Magic's node names against the extracted netlist's, from the devices taken
# in order; a name that maps two ways stops the run
proc rppd_split::name_map {magic extracted} {
    if {[llength $magic] != [llength $extracted]} {
        error "[llength $magic] devices in Magic's netlist, [llength $extracted] in the extracted one"
    }
    set forward [dict create]
    set backward [dict create]
    foreach one $magic other $extracted {
        foreach key {model size} {
            if {[dict get $one $key] ne [dict get $other $key]} {
                error "devices out of order: $key [dict get $one $key] against [dict get $other $key]"
            }
        }
        if {[llength [dict get $one nodes]] != [llength [dict get $other nodes]]} {
            error "devices out of order: [dict get $one nodes] against [dict get $other nodes]"
        }
        foreach from [dict get $one nodes] to [dict get $other nodes] {
            if {[dict exists $forward $from] && [dict get $forward $from] ne $to} {
                error "node $from is both [dict get $forward $from] and $to"
            }
            if {[dict exists $backward $to] && [dict get $backward $to] ne $from} {
                error "node $to is both [dict get $backward $to] and $from"
            }
            dict set forward $from $to
            dict set backward $to $from
        }
    }
    return $forward
}

# the extracted netlist's name for an unlabelled Magic node a_X_Y#, whose
# corner is given in units of the given size in um
proc rppd_split::coordinate {value unit} {
    set text [format %.3f [expr {$value * $unit}]]
    set text [string trimright [string trimright $text 0] .]
    if {$text eq "-0" || $text eq ""} {
        set text 0
    }
    string map {- n . _} $text
}

proc rppd_split::node_name {name unit} {
    if {![regexp {^a_(n?\d+)_(n?\d+)#$} $name -> x y]} {
        error "$name is not an unlabelled Magic node"
    }
    set x [string map {n -} $x]
    set y [string map {n -} $y]
    return net_[coordinate $x $unit]_[coordinate $y $unit]
}

# the unit of Magic's coordinates under which every unlabelled node of the
# device map keeps its name and every body is a node held to ground; nodes
# that LVS matched take the schematic's names instead and are left out
proc rppd_split::unit {names bodies held} {
    set unlabelled [dict filter $names script {from to} {
        expr {[string match a_*# $from] && [string match net_* $to]}
    }]
    set found {}
    foreach unit {0.001 0.0025 0.005 0.01 0.05 0.1} {
        set agree 1
        dict for {from to} $unlabelled {
            if {[node_name $from $unit] ne $to} {
                set agree 0
            }
        }
        foreach body $bodies {
            if {![dict exists $names $body] && ![dict exists $held [node_name $body $unit]]} {
                set agree 0
            }
        }
        if {$agree} {
            lappend found $unit
        }
    }
    if {[llength $found] != 1} {
        error "[llength $found] coordinate units name the bodies ([join $bodies {, }]) as held nodes, not one"
    }
    lindex $found 0
}

# each resistor of the given models in the .ext as its body and its two ends,
# under Magic's names
proc rppd_split::ext_resistors {text models} {
    set found {}
    foreach line [split $text \n] {
        if {![regexp {^device\s+rsubckt\s+(\S+)\s} $line -> model]} {
            continue
        }
        if {[lsearch -exact $models $model] < 0} {
            continue
        }
        set quoted [regexp -all -inline {"[^"]*"} $line]
        if {[llength $quoted] != 4} {
            error "resistor line with [llength $quoted] nodes, not 4: $line"
        }
        lassign [lmap name $quoted {string trim $name \"}] - body end1 end2
        lappend found [dict create model $model body $body ends [list $end1 $end2]]
    }
    return $found
}

# a value in farad from the netlist, with or without a scale suffix
proc rppd_split::farad {text} {
    if {[string is double -strict $text]} {
        return $text
    }
    if {![regexp -nocase {^([-+0-9.eE]+)([afpnu])$} $text -> number suffix]
            || ![string is double -strict $number]} {
        error "capacitance $text is not a number"
    }
    expr {$number * [dict get {a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6} [string tolower $suffix]]}
}

proc rppd_split::rewrite {extracted ext magic} {
    variable models
    set lines [spice_lines $extracted]
    set names [name_map [instances [spice_lines $magic]] [instances $lines]]
    set resistors [ext_resistors $ext $models]
    if {[llength $resistors] == 0} {
        error "no resistor of [join $models {, }] in the extraction"
    }

    # nodes held by a large resistor to ground, among them every body
    set held [dict create]
    foreach line $lines {
        if {[regexp {^[Rr]\S*\s+(\S+)\s+0\s+(\S+)\s*$} $line -> node value]
                && [string is double -strict $value] && $value >= 1e12} {
            dict set held $node $line
        }
    }
    set unit [unit $names [lmap resistor $resistors {dict get $resistor body}] $held]

    # each body under the extracted netlist's name, with its two ends
    set bodies [dict create]
    foreach resistor $resistors {
        set ends {}
        foreach end [dict get $resistor ends] {
            if {![dict exists $names $end]} {
                error "resistor end $end is on no device of the netlist"
            }
            lappend ends [dict get $names $end]
        }
        set body [dict get $resistor body]
        set name [expr {[dict exists $names $body] ? [dict get $names $body] : [node_name $body $unit]}]
        if {[dict exists $bodies $name]} {
            error "two resistors share the body $name"
        }
        dict set bodies $name $ends
    }
    foreach body [dict keys $bodies] {
        if {![dict exists $held $body]} {
            error "body $body is not held by a resistor to ground in the extraction"
        }
    }

    set output {}
    set moved 0.0
    set count 0
    foreach line $lines {
        set tokens [regexp -all -inline {\S+} $line]
        if {[regexp {^[Rr]} $line] && [dict exists $bodies [lindex $tokens 1]]
                && [dict exists $held [lindex $tokens 1]]} {
            continue
        }
        if {![regexp {^[Cc]} $line]} {
            foreach token [lrange $tokens 1 end] {
                if {[dict exists $bodies $token]} {
                    error "body $token is on a line that is no capacitance: $line"
                }
            }
            lappend output $line
            continue
        }
        if {[llength $tokens] != 4} {
            error "capacitance line that is not NAME A B VALUE: $line"
        }
        lassign $tokens name node1 node2 value
        set value [farad $value]
        if {![dict exists $bodies $node1] && ![dict exists $bodies $node2]} {
            lappend output $line
            continue
        }

        # each side is its node, or the body's two ends at half weight
        set sides {}
        foreach node [list $node1 $node2] {
            if {[dict exists $bodies $node]} {
                lappend sides [lmap end [dict get $bodies $node] {list $end 0.5}]
            } else {
                lappend sides [list [list $node 1.0]]
            }
        }
        set moved [expr {$moved + $value}]
        incr count
        set part 0
        foreach first [lindex $sides 0] {
            foreach second [lindex $sides 1] {
                lassign $first from weight1
                lassign $second to weight2
                if {$from eq $to} {
                    continue
                }
                lappend output [format "%s_%d %s %s %.6g" $name [incr part] $from $to \
                    [expr {$value * $weight1 * $weight2}]]
            }
        }
    }
    dict create netlist [join $output \n] bodies [dict size $bodies] capacitances $count moved $moved
}

proc rppd_split::main {arguments} {
    if {[llength $arguments] != 4} {
        error "usage: rppd_split.tcl EXTRACTED.spice FLAT.ext FLAT.spice OUT.spice"
    }
    lassign $arguments extracted ext magic out
    set result [rewrite [netlist_of::read_text $extracted] [netlist_of::read_text $ext] [netlist_of::read_text $magic]]
    set channel [open $out w]
    puts $channel "* [file tail $extracted] with the capacitance of each rppd body split onto its"
    puts $channel "* two ends, written by scripts/rppd_split.tcl"
    puts -nonewline $channel [dict get $result netlist]
    close $channel
    puts [format "%s: %d bodies, %d capacitances moved, %.4g fF" [file tail $out] \
        [dict get $result bodies] [dict get $result capacitances] [expr {1e15 * [dict get $result moved]}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {rppd_split::main $argv} message]} {
        puts stderr "rppd_split: $message"
        exit 1
    }
}
