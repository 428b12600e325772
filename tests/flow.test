package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] flow flow.tcl]

set base [expr {[info exists env(TMPDIR)] && $env(TMPDIR) ne "" ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $base flow_test_[pid]]
file delete -force $scratch

proc write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc timing_text {slow_setup slow_hold fast_setup fast_hold} {
    return "OpenROAD 26Q2\nslack slow setup $slow_setup\nslack slow hold $slow_hold\nslack fast setup $fast_setup\nslack fast hold $fast_hold\n"
}

# a finished run with the given final slacks, route errors and report lines
proc work_case {name setup hold drc antenna {report ""}} {
    set work [file join $::scratch $name]
    set logs [file join $work logs ihp-sg13g2 cal_sar base]
    set reports [file join $work reports ihp-sg13g2 cal_sar base]
    write [file join $logs 6_report.json] [join [list "\{" \
        "\t\"finish__design__instance__count\": 1582," \
        "\t\"finish__design__instance__count__stdcell\": 167," \
        "\t\"finish__timing__setup__ws\": $setup," \
        "\t\"finish__timing__hold__ws\": $hold" "\}"] \n]
    write [file join $logs 5_2_route.json] [join [list "\{" \
        "\t\"detailedroute__route__drc_errors__iter:0\": 40," \
        "\t\"detailedroute__route__drc_errors\": $drc," \
        "\t\"detailedroute__antenna__violating__nets\": 9," \
        "\t\"detailedroute__antenna__violating__nets\": $antenna" "\}"] \n]
    write [file join $reports 5_route_drc.rpt] $report
    return $work
}

set two_shorts "violation type: Short\n\tsrcs: net7 net9\n\tbbox = ( 30.1, 40.2 ) - ( 30.5, 40.4 ) on Layer Metal2\nviolation type: Cut Spacing\n\tsrcs: net3\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer Via1\n"

test slacks-1 {each corner's slacks are read} -body {
    corner_slacks [timing_text 78.3191 0.6097 79.1805 0.1086] {slow fast}
} -result {slow {setup 78.3191 hold 0.6097} fast {setup 79.1805 hold 0.1086}}

test slacks-2 {the worst setup slack is found at the slow corner} -body {
    worst [corner_slacks [timing_text 2.5 0.4 7.0 0.2] {slow fast}] setup
} -result 2.5

test slacks-3 {the worst setup slack is found at the fast corner} -body {
    worst [corner_slacks [timing_text 7.0 0.4 2.5 0.2] {slow fast}] setup
} -result 2.5

test slacks-4 {the worst hold slack is found in both orders and may be negative} -body {
    set slacks_a [corner_slacks [timing_text 7.0 -0.03 2.5 0.2] {slow fast}]
    set slacks_b [corner_slacks [timing_text 7.0 0.2 2.5 -0.03] {slow fast}]
    list [worst $slacks_a hold] [worst $slacks_b hold]
} -result {-0.03 -0.03}

test slacks-5 {a missing corner fails} -body {
    corner_slacks "slack slow setup 1.0\nslack slow hold 0.2\nslack fast setup 1.0\n" {slow fast}
} -returnCodes error -result {no hold slack at corner fast}

test slacks-6 {a garbled slack fails} -body {
    corner_slacks [timing_text 1.0 0.2 1.0 0.2x] {slow fast}
} -returnCodes error -result {garbled hold slack at fast: 0.2x}

test slacks-7 {an unconstrained slack fails} -body {
    corner_slacks [timing_text 1000000000000000019884624838656.0000 0.2 1.0 0.2] {slow fast}
} -returnCodes error -result {no timed path for setup at slow}

test slacks-8 {an empty timing log fails} -body {
    corner_slacks "" {slow fast}
} -returnCodes error -result {no setup slack at corner slow}

test metric-1 {the last value of a repeated metric is taken} -body {
    metric [file join [work_case metric 1.0 0.1 0 2] logs ihp-sg13g2 cal_sar base 5_2_route.json] \
        detailedroute__antenna__violating__nets
} -result 2

test metric-2 {a metric is not matched by a longer name} -body {
    metric [file join [work_case metric 1.0 0.1 5 0] logs ihp-sg13g2 cal_sar base 5_2_route.json] \
        detailedroute__route__drc_errors
} -result 5

test metric-3 {a missing metric fails} -body {
    metric [file join [work_case metric 1.0 0.1 0 0] logs ihp-sg13g2 cal_sar base 6_report.json] \
        finish__timing__drv__hold_violation_count
} -returnCodes error -match glob -result {no finish__timing__drv__hold_violation_count in *6_report.json}

test metric-4 {a metric that is no number fails} -body {
    metric [file join [work_case metric 1.0 0.1 "\"none\"" 0] logs ihp-sg13g2 cal_sar base 5_2_route.json] \
        detailedroute__route__drc_errors
} -returnCodes error -match glob -result {detailedroute__route__drc_errors in * is not a number: "none"}

test metric-5 {a missing log fails} -body {
    metric [file join $scratch nowhere 6_report.json] finish__timing__setup__ws
} -returnCodes error -match glob -result {missing report *nowhere/6_report.json}

test drc-1 {violations in the route report are counted} -body {
    drc_report_count [write [file join $scratch drc.rpt] $two_shorts]
} -result 2

test figures-1 {a clean run gives its figures} -body {
    figures [work_case clean 2.5 0.2 0 0] [timing_text 2.5 0.4 7.0 0.2]
} -result {setup_slack_slow_ns 2.5 hold_slack_slow_ns 0.4 setup_slack_fast_ns 7.0 hold_slack_fast_ns 0.2 setup_slack_ns 2.5 hold_slack_ns 0.2 route_violations 0 cell_count 167}

test figures-2 {route errors and antenna violations add up} -body {
    dict get [figures [work_case routed 2.5 0.2 3 1] [timing_text 2.5 0.4 7.0 0.2]] route_violations
} -result 4

test figures-3 {the route report counts where the metric reads fewer} -body {
    dict get [figures [work_case reported 2.5 0.2 0 0 $two_shorts] [timing_text 2.5 0.4 7.0 0.2]] route_violations
} -result 2

test figures-4 {corner slacks that differ from the flow's own fail} -body {
    figures [work_case differ 2.5 0.1 0 0] [timing_text 2.5 0.4 7.0 0.2]
} -returnCodes error -result {hold slack over the corners 0.2 ns, flow 0.1 ns}

test figures-5 {a run without its route report fails} -body {
    set work [work_case unrouted 2.5 0.2 0 0]
    file delete [file join $work reports ihp-sg13g2 cal_sar base 5_route_drc.rpt]
    figures $work [timing_text 2.5 0.4 7.0 0.2]
} -returnCodes error -match glob -result {missing report *5_route_drc.rpt}

file delete -force $scratch

# tcltest exits 0 whatever failed, so the status is set here for make
set unfinished [expr {$::tcltest::numTests(Failed) + $::tcltest::numTests(Skipped)}]
cleanupTests
exit [expr {$unfinished > 0}]
