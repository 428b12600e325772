package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] tb logic run.tcl]

set base [expr {[info exists env(TMPDIR)] && $env(TMPDIR) ne "" ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $base logic_run_test_[pid]]
file delete -force $scratch
file mkdir $scratch

set log "searches = 316\nlatest_done_edge = 63\nfailures = 2\ntb/logic/cal_sar_tb.sv:214: \$finish called\n"

test figures-1 {counts are read in the order asked} -body {
    figures_of $log {failures searches latest_done_edge}
} -result {failures 2 searches 316 latest_done_edge 63}

test figures-2 {a missing count fails} -body {
    figures_of $log {unknown_outputs}
} -returnCodes error -result {0 lines of unknown_outputs}

test figures-3 {a count printed twice fails} -body {
    figures_of "failures = 0\n$log" {failures}
} -returnCodes error -result {2 lines of failures}

test figures-4 {a garbled count fails} -body {
    figures_of "failures = x\n" {failures}
} -returnCodes error -result {failures is not a count: x}

test figures-5 {a negative count fails} -body {
    figures_of "failures = -1\n" {failures}
} -returnCodes error -result {failures is not a count: -1}

test figures-6 {a count inside another line is not taken} -body {
    figures_of "FAIL at 10 ns: failures = 0\n" {failures}
} -returnCodes error -result {0 lines of failures}

test bench-1 {a bench that does not compile fails} -body {
    run_bench $scratch no_such_bench
} -returnCodes error -match glob -result {no_such_bench did not compile (child process exited abnormally), see *no_such_bench.log}

file delete -force $scratch

# tcltest exits 0 whatever failed, so the status is set here for make
set unfinished [expr {$::tcltest::numTests(Failed) + $::tcltest::numTests(Skipped)}]
cleanupTests
exit [expr {$unfinished > 0}]
