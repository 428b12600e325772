package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] tools layout_rules.py]
set maker [file join $here cases rules make_cases.py]
set base [expr {[info exists env(TMPDIR)] && $env(TMPDIR) ne "" ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $base layout_rules_test_[pid]]
file delete -force $scratch
file mkdir $scratch

set tolerance 0.002
set no_latchup {n_plus_areas 0 substrate_ties 0}
set no_wide {wide_lines 0 wide_pairs 0 wide_space_checked 0 wide_space_violations 0}

# helpers

proc python {args} {
    if {![info exists ::env(PYTHON_EXE)] || $::env(PYTHON_EXE) eq ""} {
        error "PYTHON_EXE is not set"
    }
    set output [file join $::scratch stdout.txt]
    set errors [file join $::scratch stderr.txt]
    set status 0
    if {[catch {exec $::env(PYTHON_EXE) {*}$args > $output 2> $errors} result options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $result
        }
        set status [lindex $code 2]
    }
    set text {}
    foreach path [list $output $errors] {
        set channel [open $path r]
        lappend text [string trim [read $channel]]
        close $channel
    }
    list $status {*}$text
}

proc rules {name args} {
    python $::script [file join $::scratch $name] {*}$args
}

proc figures {text} {
    set result [dict create]
    foreach line [split [string trim $text] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            error "not a figure line: $line"
        }
        dict set result $name $value
    }
    return $result
}

# names in order, lengths within the tolerance and counts exactly
proc differences {text expected} {
    set actual [figures $text]
    set found {}
    if {[dict keys $actual] ne [dict keys $expected]} {
        lappend found "names: [dict keys $actual]"
    }
    dict for {name value} $expected {
        if {![dict exists $actual $name]} {
            continue
        }
        set got [dict get $actual $name]
        if {[string match *_um $name]} {
            if {![string is double -strict $got] || abs($got - $value) > $::tolerance} {
                lappend found "$name = $got"
            }
        } elseif {$got ne $value} {
            lappend found "$name = $got"
        }
    }
    return $found
}

proc check {name expected} {
    lassign [rules $name.gds] status output message
    list $status [differences $output $expected] $message
}

proc spacing {lines pairs margin violations} {
    list {*}$::no_latchup wide_lines $lines wide_pairs $pairs wide_space_checked 1 \
        wide_space_margin_um $margin wide_space_violations $violations
}

proc latchup {ties distance} {
    list n_plus_areas 1 substrate_ties $ties lub_distance_um $distance {*}$::no_wide
}

# setup

test setup-1 {PYTHON_EXE has the klayout module} -body {
    python -c "import klayout.db; print('ready')"
} -result {0 ready {}}

test setup-2 {the cases are written} -body {
    lassign [python $maker $scratch] status output message
    list $status $message [llength [glob -nocomplain -directory $scratch *.gds]]
} -result {0 {} 25}

# wide-line spacing

test spacing-1 {metal1 0.23 um beside a 0.5 um line passes by 0.01 um} -body {
    check m1_inside [spacing 1 1 0.010 0]
} -result {0 {} {}}

test spacing-2 {metal1 0.21 um beside a 0.5 um line fails by 0.01 um} -body {
    check m1_outside [spacing 1 1 -0.010 1]
} -result {0 {} {}}

test spacing-3 {metal2 0.25 um beside a 0.5 um line passes by 0.01 um} -body {
    check m2_inside [spacing 1 1 0.010 0]
} -result {0 {} {}}

test spacing-4 {metal2 0.23 um beside a 0.5 um line fails by 0.01 um} -body {
    check m2_outside [spacing 1 1 -0.010 1]
} -result {0 {} {}}

test spacing-5 {metal3 takes the metal2 rule} -body {
    list [check m3_inside [spacing 1 1 0.010 0]] [check m3_outside [spacing 1 1 -0.010 1]]
} -result {{0 {} {}} {0 {} {}}}

test spacing-6 {metal5 takes the metal2 rule} -body {
    list [check m5_inside [spacing 1 1 0.010 0]] [check m5_outside [spacing 1 1 -0.010 1]]
} -result {{0 {} {}} {0 {} {}}}

test spacing-7 {metal1 beside a 12 um line over 12 um needs 0.6 um} -body {
    list [check m1_wide_long_inside [spacing 1 1 0.010 0]] \
        [check m1_wide_long_outside [spacing 1 1 -0.010 1]]
} -result {{0 {} {}} {0 {} {}}}

test spacing-8 {metal2 beside a 12 um line over 12 um needs 0.6 um} -body {
    list [check m2_wide_long_inside [spacing 1 1 0.010 0]] \
        [check m2_wide_long_outside [spacing 1 1 -0.010 1]]
} -result {{0 {} {}} {0 {} {}}}

test spacing-9 {0.40 um beside a 12 um metal2 line is one space, short of 0.6 um} -body {
    check m2_wide_long_040 [spacing 1 1 -0.200 1]
} -result {0 {} {}}

test spacing-10 {topmetal2 beside a 6 um line over 60 um needs 5 um} -body {
    list [check tm2_inside [spacing 1 1 0.050 0]] [check tm2_outside [spacing 1 1 -0.050 1]]
} -result {{0 {} {}} {0 {} {}}}

test spacing-11 {lines at the width limit are not wide, so 0.21 um is legal} -body {
    check narrow [list {*}$no_latchup {*}$no_wide]
} -result {0 {} {}}

test spacing-12 {runs of 0.9 um on metal1 and 40 um on topmetal2 are not checked, and no margin is printed} -body {
    check short_run [list {*}$no_latchup wide_lines 2 wide_pairs 0 wide_space_checked 0 \
        wide_space_violations 0]
} -result {0 {} {}}

test spacing-13 {0.40 um beside lines short of 10 um in run or width passes the narrower rules} -body {
    check below_ten [spacing 2 2 0.160 0]
} -result {0 {} {}}

test spacing-14 {three layers in one layout, one pair in a child cell} -body {
    check mixed [spacing 3 3 -0.200 2]
} -result {0 {} {}}

# latch-up

test latchup-1 {a 60 um strip tied at one end reads 60 um} -body {
    check lub_one_end [latchup 1 60.000]
} -result {0 {} {}}

test latchup-2 {a 36 um strip tied at both ends reads 18 um} -body {
    check lub_both_ends [latchup 2 18.000]
} -result {0 {} {}}

test latchup-3 {a distance off the axes is euclidean} -body {
    check lub_diagonal [latchup 1 13.000]
} -result {0 {} {}}

test latchup-4 {n+ without a tie fails} -body {
    check lub_no_tie [list n_plus_areas 1 substrate_ties 0 {*}$no_wide]
} -result {1 {} {layout_rules: N+ active outside NWell but no substrate tie}}

# several layouts

test several-1 {the farthest tie distance is the worst, in both orders} -body {
    set found {}
    foreach order {{lub_one_end lub_both_ends} {lub_both_ends lub_one_end}} {
        lassign [python $script {*}[lmap name $order {file join $scratch $name.gds}]] status output message
        set figures [figures $output]
        lappend found $status [dict get $figures lub_distance_um] \
            [dict get $figures lub_distance_um_lub_one_end] [dict get $figures lub_distance_um_lub_both_ends] \
            [dict get $figures substrate_ties] $message
    }
    set found
} -result {0 60.000 60.000 18.000 3 {} 0 60.000 60.000 18.000 3 {}}

test several-2 {the smallest margin and the sum of violations, in both orders} -body {
    set found {}
    foreach order {{m1_inside m2_outside} {m2_outside m1_inside}} {
        lassign [python $script {*}[lmap name $order {file join $scratch $name.gds}]] status output message
        set figures [figures $output]
        lappend found $status [dict get $figures wide_space_margin_um] \
            [dict get $figures wide_space_violations] [dict get $figures wide_space_checked] $message
    }
    set found
} -result {0 -0.010 1 1 {} 0 -0.010 1 1 {}}

test several-3 {a layout with no tie among several fails and names its file} -body {
    lassign [python $script [file join $scratch lub_both_ends.gds] [file join $scratch lub_no_tie.gds]] \
        status output message
    list $status [string match "*lub_no_tie.gds: N+ active outside NWell but no substrate tie" $message]
} -result {1 1}

test several-4 {a named top cell after its file} -body {
    lassign [python $script [file join $scratch two_tops.gds] other_top [file join $scratch m1_inside.gds]] \
        status output message
    list $status [dict get [figures $output] wide_space_violations] $message
} -result {0 0 {}}

# errors

test error-1 {a missing file fails} -body {
    rules absent.gds
} -match glob -result {1 {} {layout_rules: *absent.gds: no such file}}

test error-2 {a truncated gds fails} -body {
    set channel [open [file join $scratch m1_inside.gds] rb]
    set data [read $channel]
    close $channel
    set channel [open [file join $scratch truncated.gds] wb]
    puts -nonewline $channel [string range $data 0 [expr {[string length $data] / 2}]]
    close $channel
    rules truncated.gds
} -match glob -result {1 {} {layout_rules: *truncated.gds: unreadable: *}}

test error-3 {a text file fails} -body {
    set channel [open [file join $scratch text.gds] w]
    puts $channel "not a layout"
    close $channel
    rules text.gds
} -match glob -result {1 {} {layout_rules: *text.gds: unreadable: *}}

test error-4 {two top cells with none named fail} -body {
    rules two_tops.gds
} -match glob -result {1 {} {layout_rules: *two_tops.gds: 2 top cells, name one}}

test error-5 {two top cells with one named are read} -body {
    lassign [rules two_tops.gds other_top] status output message
    list $status [differences $output [list {*}$no_latchup wide_lines 1 wide_pairs 0 \
        wide_space_checked 0 wide_space_violations 0]] $message
} -result {0 {} {}}

test error-6 {a named cell that is absent fails} -body {
    rules two_tops.gds absent
} -match glob -result {1 {} {layout_rules: *two_tops.gds: no cell absent}}

test error-7 {a layout without cells fails} -body {
    rules no_cells.gds
} -match glob -result {1 {} {layout_rules: *no_cells.gds: no top cell}}

test error-8 {no argument fails} -body {
    python $script
} -result {1 {} {layout_rules: usage: layout_rules.py GDS [TOPCELL] [GDS [TOPCELL] ...]}}

file delete -force $scratch
cleanupTests
