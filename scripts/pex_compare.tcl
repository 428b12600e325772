#!/usr/bin/env tclsh
# openloop and loop at tt on the extracted core and on the schematic, side by side

set config signoff/sibling_ota.toml
set names {dc_gain_db ugf_mhz pm_deg crossover_mhz}

proc figures {arguments} {
    set status [catch {exec signoff sim {*}$arguments 2>@1} output]
    set result [dict create]
    foreach line [split $output \n] {
        if {![regexp {^(openloop|loop) tt: (.*)$} $line -> bench rest]} {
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
    if {$status} {
        puts stderr $output
        error "signoff sim $arguments failed"
    }
    return $result
}

set extracted [figures [list $config openloop loop --corner tt --out build/pex/extracted]]
set schematic [figures [list $config openloop loop --corner tt --schematic --out build/pex/schematic]]

puts [format "%-16s %12s %12s" figure extracted schematic]
set missing 0
foreach name $names {
    foreach view {extracted schematic} {
        if {![dict exists [set $view] $name]} {
            puts stderr "pex_compare: $view run printed no $name"
            set missing 1
        }
    }
    if {!$missing} {
        puts [format "%-16s %12s %12s" $name [dict get $extracted $name] [dict get $schematic $name]]
    }
}
exit $missing
