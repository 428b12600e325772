#!/usr/bin/env tclsh
# the core's node capacitances from its extraction against their budgets,
# then each drawn block's own row on its extraction beside its schematic,
# and the core's open-loop figures in the macro's configuration at tt

proc fetch {values key} {
    return [expr {[dict exists $values $key] ? [dict get $values $key] : 0.0}]
}

# capacitance of each net to everything, and between each pair, in fF
proc capacitances {path} {
    set fd [open $path]
    set text [read $fd]
    close $fd
    regsub -all {\n\+} $text " " text
    set scale {a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    set total [dict create]
    set pair [dict create]
    foreach line [split $text \n] {
        if {![regexp -nocase {^c\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b value]} {
            continue
        }
        if {![regexp -nocase {^([-+0-9.e]+)([afpnum]?)$} $value -> number suffix]
                || ![string is double -strict $number]} {
            error "pex_compare: $path: cannot read the capacitor line '$line'"
        }
        set farad [expr {$suffix eq "" ? $number : $number * [dict get $scale [string tolower $suffix]]}]
        set femto [expr {$farad * 1e15}]
        foreach net [list $a $b] {
            dict set total $net [expr {[fetch $total $net] + $femto}]
        }
        set key [lsort [list $a $b]]
        dict set pair $key [expr {[fetch $pair $key] + $femto}]
    }
    return [list $total $pair]
}

set extraction build/extracted/ota_core.spice
if {![file exists $extraction]} {
    puts stderr "pex_compare: no $extraction"
    exit 1
}
lassign [capacitances $extraction] total pair
set failed 0
puts "ota_core node capacitance from $extraction, fF"
puts [format "%-6s %-12s %10s %8s  %s" net to extracted budget verdict]
foreach {net note} {
    inp  "plan: 10 fF of the macro's own wiring, not judged here"
    inn  "plan: 10 fF of the macro's own wiring, not judged here"
    out  ""
    out1 ""
} {
    if {![dict exists $total $net]} {
        puts stderr "pex_compare: net $net is not in $extraction"
        exit 1
    }
    puts [format "%-6s %-12s %10.2f %8s  %s" $net everything [dict get $total $net] - $note]
}
foreach bias {nbias pbias pcas} {
    if {![dict exists $total $bias]} {
        puts stderr "pex_compare: net $bias is not in $extraction"
        exit 1
    }
    set key [lsort [list out $bias]]
    set value [fetch $pair $key]
    set verdict [expr {$value <= 5.0 ? "met" : "missed"}]
    if {![dict exists $pair $key]} { append verdict ", no capacitor between them" }
    if {$value > 5.0} { set failed 1 }
    puts [format "%-6s %-12s %10.2f %8s  %s" out $bias $value "<= 5" $verdict]
}
if {$failed} {
    puts stderr "pex_compare: a capacitance budget of ota_core is missed"
    exit 1
}
puts ""

# config, bench, corner and extra arguments of every drawn block's row
set blocks {
    ota_core         openloop   tt {}
    feedback_network divider    tt {--samples 10}
    input_switch     switch_ron ss {}
    bias_mirror      headroom   ss {}
    sampling_latch   latch      tt {}
    level_up         shifters   ss {}
    level_down       shifters   ss {}
}

proc run {arguments} {
    if {[catch {exec signoff sim {*}$arguments 2>@1} output]} {
        puts stderr $output
        error "signoff sim $arguments failed"
    }
    return $output
}

# the judged value of each row, from signoff's "row NAME, met: VALUE" lines
proc rows {output} {
    set result [dict create]
    foreach line [split $output \n] {
        if {[regexp {^row (\w+), [^:]*: (\S+)} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

# figures of one bench line, "BENCH CORNER: a=1, b=2"
proc figures {output bench} {
    set result [dict create]
    foreach line [split $output \n] {
        if {![regexp "^$bench tt: (.*)\$" $line -> rest]} {
            continue
        }
        foreach pair [split $rest ,] {
            if {[regexp {^\s*(\w+)=(\S+)\s*$} $pair -> name value]} {
                # a figure printed twice in a run reads low..high
                regexp {^(\S+)\.\.\1$} $value -> value
                dict set result $name $value
            }
        }
    }
    return $result
}

set missing 0
puts [format "%-18s %-22s %-6s %14s %14s" block row corner extracted schematic]
foreach {block bench corner extra} $blocks {
    set config signoff/$block.toml
    set out build/pex/$block
    set extracted [rows [run [list $config $bench --corner $corner {*}$extra --out $out/extracted]]]
    set schematic [rows [run [list $config $bench --corner $corner {*}$extra --schematic --out $out/schematic]]]
    if {[dict size $extracted] == 0} {
        puts stderr "pex_compare: $block printed no row"
        set missing 1
    }
    dict for {row value} $extracted {
        if {![dict exists $schematic $row]} {
            puts stderr "pex_compare: the schematic run of $block printed no $row"
            set missing 1
            continue
        }
        puts [format "%-18s %-22s %-6s %14s %14s" $block $row $corner $value [dict get $schematic $row]]
    }
}

# the core in the macro's configuration, every other block extracted too
set config signoff/sibling_ota.toml
set names {openloop dc_gain_db openloop ugf_mhz loop pm_deg loop crossover_mhz}
set extracted [run [list $config openloop loop --corner tt --out build/pex/macro/extracted]]
set schematic [run [list $config openloop loop --corner tt --schematic --out build/pex/macro/schematic]]
puts ""
puts [format "%-18s %-22s %-6s %14s %14s" macro figure corner extracted schematic]
foreach {bench name} $names {
    set row {}
    foreach view {extracted schematic} {
        set values [figures [set $view] $bench]
        if {![dict exists $values $name]} {
            puts stderr "pex_compare: the $view run of $bench printed no $name"
            set missing 1
            continue
        }
        lappend row [dict get $values $name]
    }
    if {[llength $row] == 2} {
        puts [format "%-18s %-22s %-6s %14s %14s" sibling_ota $name tt {*}$row]
    }
}
exit $missing
