#!/usr/bin/env tclsh
# usage: sim.tcl CONFIG CORNER OUT ?-pd? [signoff sim options]
# (with -pd, CONFIG is the power-down configuration, which holds the wake bench)
# runs the macro bench, or with -pd the wake bench, shows the calibration's
# decisions, the power-down and the sine's progress from the simulation log
# as they come, then the run's figures

lassign $argv config corner out
if {$out eq ""} {
    puts stderr "usage: sim.tcl CONFIG CORNER OUT ?-pd? \[signoff sim options\]"
    exit 2
}
set options [lrange $argv 3 end]
set bench macro
if {[lindex $options 0] eq "-pd"} {
    set bench wake
    set options [lrange $options 1 end]
}

file delete -force $out
set command [list signoff sim $config $bench --corner $corner -j 1 --out $out {*}$options]
set channel [open |[concat $command {2>@1}] r]
fconfigure $channel -blocking 0
set output ""
set finished 0
fileevent $channel readable {
    append output [read $channel]
    if {[eof $channel]} {
        set finished 1
    }
}

# the macro bench: 100 ns clock, reset released at 1 us, done 63 clocks
# later, and the sine from 10 us for three periods
set clock 100e-9
set done_time 7.3e-6
set sine_stop 40e-6
set started [clock seconds]
set shown 0
set bit 5
set code ""

proc progress {} {
    global out corner shown bit code clock done_time sine_stop started bench
    set logs [glob -nocomplain [file join $out spec $bench * run.log]]
    if {[llength $logs] == 0} {
        return
    }
    set fd [open [lindex $logs 0]]
    set lines [lsearch -all -inline [split [read $fd] \n] {cal_sar: *}]
    close $fd
    foreach line [lrange $lines $shown end] {
        set elapsed [expr {[clock seconds] - $started}]
        if {[regexp {^cal_sar: trial ([01]+), below ([01])$} $line -> trial below]} {
            puts [format "%4d s  bit %d: output %s vcm, bit %s" $elapsed $bit \
                [expr {$below ? "below" : "above"}] [expr {$below ? "kept" : "cleared"}]]
            incr bit -1
        } elseif {[regexp {^cal_sar: done, code (\d+)$} $line -> code]} {
            if {$bench eq "wake"} {
                puts [format "%4d s  calibration done, code %d; power-down at 8.5 us, wake at 10.5 us" $elapsed $code]
            } else {
                puts [format "%4d s  calibration done, code %d; sine of 1.6 Vpp at 100 kHz follows" $elapsed $code]
            }
        } elseif {[regexp {^cal_sar: analog power-down (on|off)$} $line -> state]} {
            puts [format "%4d s  analog power-down %s" $elapsed $state]
        } elseif {$bench eq "wake" && [regexp {^cal_sar: (\d+) clocks after done$} $line -> clocks]} {
            puts [format "%4d s  %d clocks after done" $elapsed $clocks]
        } elseif {[regexp {^cal_sar: (\d+) clocks after done$} $line -> clocks]} {
            puts [format "%4d s  simulated to %.0f of %.0f us" $elapsed \
                [expr {1e6 * ($done_time + $clocks * $clock)}] [expr {1e6 * $sine_stop}]]
        }
    }
    set shown [llength $lines]
}

if {$bench eq "wake"} {
    puts "macro at $corner: calibration from reset release, power-down after done, then the wake"
} else {
    puts "macro at $corner: calibration from reset release, then the sine"
}
while {!$finished} {
    after 2000 {set tick 1}
    vwait tick
    progress
}
progress
fconfigure $channel -blocking 1
set status [catch {close $channel}]

# the run's figures
set figures [dict create]
if {[regexp -line "^$bench \\S+: (.*)\$" $output -> summary]} {
    foreach pair [split $summary ,] {
        if {[regexp {^\s*(\w+)=(\S+)\s*$} $pair -> name value]} {
            regexp {^(\S+)\.\.\1$} $value -> value
            dict set figures $name $value
        }
    }
}
if {$bench eq "wake"} {
    set rows {
        code_before "code before power-down" ""
        code_after "code after the wake" ""
        done_kept "done kept (1 when it is)" ""
        out_pd_vcm_mv "output less vcm in power-down" mV
        wake_us "wake, pd falling to within 0.78 mV" us
    }
} else {
    set rows {
        cal_cycles "cycles to the fixed code" ""
        offset_before_mv "offset before trim" mV
        offset_after_mv "offset after trim" mV
        thd_dbc "THD" dBc
        amplitude_vpp "output amplitude" Vpp
        power_mw "power" mW
    }
}
puts ""
puts [format "%-34s %s" "kept code" [expr {$code eq "" ? "not seen" : $code}]]
set missing 0
foreach {name label unit} $rows {
    if {[dict exists $figures $name]} {
        puts [format "%-34s %s %s" $label [dict get $figures $name] $unit]
    } else {
        puts [format "%-34s %s" $label "not printed"]
        set missing 1
    }
}
puts ""
puts [string trim [join [lsearch -all -inline -regexp [split $output \n] {^(row |Not a sign-off)}] \n]]
puts "wall time [expr {[clock seconds] - $started}] s"
if {$status || $missing} {
    puts stderr "sim: the run failed, see [file join $out spec $bench]"
    exit 1
}
