#!/usr/bin/env tclsh

# CDL lines with their continuations joined, comments and blank lines dropped
proc cdl_lines {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "$path starts with a continuation line"
            }
            lset lines end "[lindex $lines end] [string trim [string range $line 1 end]]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# subcircuits by name, each as its header's pins and its body lines
proc subcircuits {lines path} {
    set result [dict create]
    set name ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set keyword [string toupper [lindex $words 0]]
        if {$keyword eq ".SUBCKT"} {
            if {$name ne ""} {
                error "$path: .SUBCKT $name has no .ENDS"
            }
            set name [lindex $words 1]
            dict set result $name [list [lrange $words 2 end] {}]
        } elseif {$keyword eq ".ENDS"} {
            if {$name eq ""} {
                error "$path: .ENDS outside a subcircuit"
            }
            set name ""
        } elseif {$name ne ""} {
            set entry [dict get $result $name]
            dict set result $name [list [lindex $entry 0] [linsert [lindex $entry 1] end $words]]
        } else {
            error "$path: a line outside any subcircuit: $line"
        }
    }
    if {$name ne ""} {
        error "$path: .SUBCKT $name has no .ENDS"
    }
    return $result
}

# the flow's bus bits, escaped or not, as plain node names: code[0] becomes
# code_0_, since ngspice reads brackets as vector syntax in some lines
proc net {name} {
    string map {\\ {} [ _ ] _} $name
}

# the kit cells keep their names with the block's in front, so that they
# cannot clash with a kit cell that a bench takes from elsewhere, such as an
# extracted buffer
proc master_name {top master} {
    return ${top}_$master
}

# the kit's MOS devices are subcircuits in its ngspice models, so each M
# card of a cell becomes a call
proc master_text {name pins body} {
    set lines [list ".subckt $name [join $pins]"]
    foreach words $body {
        set device [lindex $words 0]
        if {![string match -nocase M* $device] || [llength $words] < 6} {
            error "$name: no MOS card: [join $words]"
        }
        set model [lindex $words 5]
        if {![regexp {^sg13_(lv|hv)_(n|p)mos$} $model]} {
            error "$name: $device has the model $model, not a kit MOS"
        }
        lappend lines "X$device [join [lrange $words 1 end]]"
    }
    lappend lines ".ends $name"
    join $lines \n
}

# the routed block with the kit cells that it uses, as ngspice reads them
proc convert {block_path masters_path top} {
    set block [subcircuits [cdl_lines $block_path] $block_path]
    if {![dict exists $block $top]} {
        error "$block_path holds no subcircuit $top"
    }
    set kit [subcircuits [cdl_lines $masters_path] $masters_path]
    lassign [dict get $block $top] pins body

    set used {}
    set instances {}
    foreach words $body {
        if {![string match -nocase X* [lindex $words 0]] || [llength $words] < 3} {
            error "$top: not a cell instance: [join $words]"
        }
        set master [lindex $words end]
        if {![dict exists $kit $master]} {
            error "$top: [lindex $words 0] is a $master, which $masters_path does not define"
        }
        set master_pins [lindex [dict get $kit $master] 0]
        if {[llength $words] - 2 != [llength $master_pins]} {
            error "$top: [lindex $words 0] has [expr {[llength $words] - 2}] nets for the [llength $master_pins] pins of $master"
        }
        if {$master ni $used} {
            lappend used $master
        }
        lappend instances [join [concat [lmap word [lrange $words 0 end-1] {net $word}] [list [master_name $top $master]]]]
    }
    if {[llength $instances] == 0} {
        error "$top in $block_path has no instances"
    }

    # a port that no instance reaches is one net with another port, which
    # CDL cannot write; it would float in ngspice
    set joined [dict create]
    foreach line $instances {
        foreach word [lrange $line 1 end-1] {
            dict set joined $word 1
        }
    }
    foreach pin $pins {
        if {![dict exists $joined [net $pin]]} {
            error "$top: port [net $pin] reaches no instance in $block_path"
        }
    }

    set text "* $top as routed, written by scripts/cdl_spice.tcl from the flow's CDL and the kit's\n"
    foreach master [lsort $used] {
        lassign [dict get $kit $master] master_pins master_body
        append text "\n" [master_text [master_name $top $master] $master_pins $master_body] "\n"
    }
    append text "\n.subckt $top [join [lmap pin $pins {net $pin}]]\n" [join $instances \n] "\n.ends $top\n"
    return $text
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 4} {
        puts stderr "usage: tclsh scripts/cdl_spice.tcl BLOCK.cdl MASTERS.cdl TOP OUT.spice"
        exit 2
    }
    lassign $argv block_path masters_path top out
    if {[catch {convert $block_path $masters_path $top} text]} {
        puts stderr "error: $text"
        exit 1
    }
    set channel [open $out.tmp w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $out.tmp $out
}
