package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

set base [expr {[info exists env(TMPDIR)] && $env(TMPDIR) ne "" ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $base kit_test_[pid]]
file delete -force $scratch
file mkdir $scratch

# make in the project's root with the given environment changes, as status and
# output; the calling make's flags are dropped, since a PDK_ROOT given on its
# command line would otherwise reach this one
proc run_make {changes arguments} {
    set command [list env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL -u MAKEOVERRIDES {*}$changes \
        make -C $::root --no-print-directory {*}$arguments]
    set status [catch {exec {*}$command 2>@1} output]
    if {$status} {
        set code [lindex $::errorCode 0]
        if {$code ne "CHILDSTATUS"} {
            error "make did not run: $output"
        }
        set status [lindex $::errorCode 2]
    }
    regsub {\n?child process exited abnormally$} $output "" output
    list $status $output
}

set nokit [file join $scratch nokit]

test kit-1 {a missing kit stops make netlist with one line that names the folder} -body {
    lassign [run_make [list PDK_ROOT=$nokit] {netlist}] status output
    list [expr {$status != 0}] [llength [split $output \n]] \
        [string match "*no ihp-sg13g2 kit in $nokit/ihp-sg13g2*" $output]
} -result {1 1 1}

test kit-2 {a missing kit stops make sim before any command} -body {
    lassign [run_make [list PDK_ROOT=$nokit] {sim CORNER=tt}] status output
    list [expr {$status != 0}] [llength [split $output \n]] \
        [string match "*no ihp-sg13g2 kit in $nokit/ihp-sg13g2*" $output]
} -result {1 1 1}

test kit-3 {a missing kit stops make layout} -body {
    lassign [run_make [list PDK_ROOT=$nokit] {layout}] status output
    list [expr {$status != 0}] [string match "*no ihp-sg13g2 kit in $nokit/ihp-sg13g2*" $output]
} -result {1 1}

test kit-4 {the unit tests need no kit} -body {
    lassign [run_make [list PDK_ROOT=$nokit] {-n unit}] status output
    list $status [string match "*tclsh tests/run.tcl*" $output]
} -result {0 1}

test kit-5 {without PDK_ROOT make sim takes the machine's kit folder} -body {
    lassign [run_make {-u PDK_ROOT} {-n sim CORNER=tt}] status output
    list $status [string match "*-rcfile /opt/pdk/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc*" $output]
} -result {0 1}

file delete -force $scratch

# tcltest exits 0 whatever failed, so the status is set here for make
set unfinished [expr {$::tcltest::numTests(Failed) + $::tcltest::numTests(Skipped)}]
cleanupTests
exit [expr {$unfinished > 0}]
