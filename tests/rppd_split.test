package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases rppd_split]
source [file join [file dirname $here] scripts rppd_split.tcl]

proc case_text {name} {
    netlist_of::read_text [file join $::cases $name]
}

# the case with each pair of old and new text replaced, as the three texts
proc altered {extracted_map {ext_map {}} {magic_map {}}} {
    list [string map $extracted_map [case_text extracted.spice]] \
        [string map $ext_map [case_text flat.ext]] \
        [string map $magic_map [case_text flat.spice]]
}

proc rewrite_case {texts} {
    rppd_split::rewrite {*}$texts
}

# the capacitance between two nodes, either way round, summed over the lines
proc between {netlist node1 node2} {
    set total 0.0
    foreach line [split $netlist \n] {
        if {[regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)$} $line -> a b value]} {
            if {($a eq $node1 && $b eq $node2) || ($a eq $node2 && $b eq $node1)} {
                set total [expr {$total + [rppd_split::farad $value]}]
            }
        }
    }
    return $total
}

proc near {value expected} {
    expr {abs($value - $expected) <= 1e-6 * abs($expected) + 1e-21}
}

test split-1 {the case is rewritten line for line as expected} -body {
    set result [rewrite_case [altered {}]]
    expr {[dict get $result netlist] eq [case_text split.spice]}
} -result 1

test split-2 {bodies, moved lines and moved capacitance are counted} -body {
    set result [rewrite_case [altered {}]]
    list [dict get $result bodies] [dict get $result capacitances] \
        [near [dict get $result moved] 19.2e-15]
} -result {2 5 1}

test split-3 {a body's capacitance to ground lands half on each end} -body {
    set netlist [dict get [rewrite_case [altered {}]] netlist]
    list [near [between $netlist out vss] 5.4e-15] [near [between $netlist net_0_5_0_2 vss] 5.4e-15]
} -result {1 1}

test split-4 {no body node and no holding resistor is left} -body {
    set netlist [dict get [rewrite_case [altered {}]] netlist]
    list [string match *net_0_5_0_26* $netlist] [string match *net_1_5_0_26* $netlist] \
        [string match *Rfloat* $netlist]
} -result {0 0 0}

test split-5 {a floating node that is no body keeps its capacitance and resistor} -body {
    set texts [altered [list "Cw5 in out 1e-16" "Cw5 in out 1e-16\nCw6 net_9_0_9 in 3e-16" \
        "Rfloat1 net_1_5_0_26 0 1e15" "Rfloat1 net_1_5_0_26 0 1e15\nRfloat2 net_9_0_9 0 1e15"]]
    set netlist [dict get [rewrite_case $texts] netlist]
    list [string match "*\nCw6 net_9_0_9 in 3e-16\n*" $netlist] \
        [string match "*\nRfloat2 net_9_0_9 0 1e15\n*" $netlist]
} -result {1 1}

test split-6 {a body that the extraction does not hold fails} -body {
    rewrite_case [altered {"Rfloat0 net_0_5_0_26 0 1e15\n" ""}]
} -returnCodes error -match glob -result {0 coordinate units name the bodies*}

test split-7 {devices in another order than Magic's fail} -body {
    rewrite_case [altered {} {} [list "X2 label1x label1x label1x rppd l=10u w=1u" \
        "X2 label1x label1x label1x rppd l=12u w=1u"]]
} -returnCodes error -result {devices out of order: size l 12u w 1u against l 10u w 1u}

test split-8 {a device missing from one netlist fails} -body {
    rewrite_case [altered {"X2 vss vss vss rppd l=10u w=1u\n" ""}]
} -returnCodes error -result {3 devices in Magic's netlist, 2 in the extracted one}

test split-9 {a body on a device line fails} -body {
    rewrite_case [altered {"X0 out net_0_5_0_2 vss" "X0 out net_0_5_0_2 net_0_5_0_26"} {} \
        {"X0 label0x a_100_40# label1x" "X0 label0x a_100_40# a_100_52#"}]
} -returnCodes error -match glob -result {body net_0_5_0_26 is on a line that is no capacitance*}

test split-10 {an extraction without rppd fails} -body {
    rewrite_case [altered {} {"rsubckt rppd" "rsubckt rhigh"}]
} -returnCodes error -result {no resistor of rppd in the extraction}

test split-11 {a resistor line without its four nodes fails} -body {
    rewrite_case [altered {} {{"label1x" "a_300_52#" 0 0} {"label1x" 0 0}}]
} -returnCodes error -match glob -result {resistor line with 3 nodes, not 4*}

test split-12 {a capacitance that is not a number fails} -body {
    rewrite_case [altered {"Cw4 net_1_5_0_26 vss 6e-15" "Cw4 net_1_5_0_26 vss 6q"}]
} -returnCodes error -result {capacitance 6q is not a number}

test split-13 {a node that maps to two names fails} -body {
    rewrite_case [altered {"X2 vss vss vss rppd" "X2 vss in vss rppd"}]
} -returnCodes error -match glob -result {node * is both * and *}

test split-14 {the script writes the rewritten netlist under a title} -body {
    set out [file join [expr {[info exists env(TMPDIR)] && $env(TMPDIR) ne "" ? $env(TMPDIR) : "/tmp"}] \
        rppd_split_[pid].spice]
    exec [info nameofexecutable] [file join [file dirname $here] scripts rppd_split.tcl] \
        [file join $cases extracted.spice] [file join $cases flat.ext] [file join $cases flat.spice] $out
    set text [netlist_of::read_text $out]
    file delete $out
    set title "* extracted.spice with the capacitance of each rppd body split onto its\n"
    append title "* two ends, written by scripts/rppd_split.tcl\n"
    expr {$text eq "$title[case_text split.spice]"}
} -result 1

# tcltest exits 0 whatever failed, so the status is set here for make
set unfinished [expr {$::tcltest::numTests(Failed) + $::tcltest::numTests(Skipped)}]
cleanupTests
exit [expr {$unfinished > 0}]
