package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set deck [file join $here cases thd_floor.sp]
set post [file join [file dirname $here] tools thd_post.tcl]
set base [expr {[info exists env(TMPDIR)] && $env(TMPDIR) ne "" ? $env(TMPDIR) : "/tmp"}]

test thd_floor-1 {measurement floor with an ideal gain of two lies below -90 dBc} -setup {
    set folder [file join $base thd_floor_[pid]]
    file delete -force $folder
    file mkdir $folder
    set saved [pwd]
    cd $folder
} -body {
    exec ngspice -b $deck > [file join $folder ngspice.log] 2>@1
    set env(SIGNOFF_DIR) $folder
    set figures [dict create]
    foreach line [split [string trim [exec [info nameofexecutable] $post]] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            error "not a figure line: $line"
        }
        dict set figures $name $value
    }
    list [expr {[dict get $figures thd_dbc] < -90}] \
        [expr {abs([dict get $figures amplitude_vpp] - 1.6) < 0.01}]
} -cleanup {
    cd $saved
    unset -nocomplain env(SIGNOFF_DIR)
    file delete -force $folder
} -result {1 1}

cleanupTests
