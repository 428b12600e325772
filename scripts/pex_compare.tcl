#!/usr/bin/env tclsh
# each drawn block's own row on its extraction beside its schematic, and the
# core's open-loop figures in the macro's configuration at tt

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
