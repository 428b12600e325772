package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] tools cal_sweep.tcl]

proc jobs_with {value} {
    global env
    set saved [array get env SWEEP_JOBS]
    if {$value eq "unset"} {
        unset -nocomplain env(SWEEP_JOBS)
    } else {
        set env(SWEEP_JOBS) $value
    }
    set status [catch {cal_sweep::jobs} result]
    unset -nocomplain env(SWEEP_JOBS)
    array set env $saved
    list $status $result
}

test jobs-1 {four processes when SWEEP_JOBS is unset} -body {
    jobs_with unset
} -result {0 4}

test jobs-2 {four processes when SWEEP_JOBS is empty} -body {
    jobs_with ""
} -result {0 4}

test jobs-3 {SWEEP_JOBS sets the count} -body {
    jobs_with 2
} -result {0 2}

test jobs-4 {zero processes fail} -body {
    jobs_with 0
} -result {1 {SWEEP_JOBS=0 is not a whole number of at least 1}}

test jobs-5 {a count that is not a whole number fails} -body {
    jobs_with 2.5
} -result {1 {SWEEP_JOBS=2.5 is not a whole number of at least 1}}

# tcltest exits 0 whatever failed, so the status is set here for make
set unfinished [expr {$::tcltest::numTests(Failed) + $::tcltest::numTests(Skipped)}]
cleanupTests
exit [expr {$unfinished > 0}]
