#!/usr/bin/env tclsh
# signoff run on every configuration at once, so that the single-threaded
# DRC, LVS and extraction of a drawn block overlap the simulations

set cores [exec nproc]
set configs {}
foreach path [lsort [glob -nocomplain signoff/*.toml]] {
    if {![string match *.limits.toml $path]} {
        lappend configs $path
    }
}
if {[llength $configs] == 0} {
    puts stderr "signoff_all: no configuration in signoff/"
    exit 1
}

# a drawn block's run is mostly one thread and ends within a few minutes, so
# each gets one core and the macro's simulations keep every core
proc kind {path} {
    set fd [open $path]
    set text [read $fd]
    close $fd
    if {[regexp -line {^kind\s*=\s*"(\w+)"} $text -> kind]} {
        return $kind
    }
    return ""
}

file mkdir build/signoff

# the commit that the runs judge, for the datasheet
set fd [open build/signoff/commit.txt w]
if {[catch {exec git describe --always --dirty} commit]} {
    set commit "a tree outside git"
}
puts $fd "commit $commit on [clock format [clock seconds] -format %Y-%m-%d -gmt 1]"
close $fd
set running {}
foreach path $configs {
    set name [file rootname [file tail $path]]
    set jobs [expr {[kind $path] eq "analog" ? 1 : $cores}]
    set log build/signoff/$name.log
    set started [clock seconds]
    set channel [open [list | sh -c "signoff run $path -j $jobs >$log 2>&1; echo \$?"] r]
    lappend running [list $path $name $log $channel $started]
}

set status 0
foreach entry $running {
    lassign $entry path name log channel started
    set code [string trim [read $channel]]
    close $channel
    set fd [open $log]
    puts [read $fd]
    close $fd
    puts "signoff run $path: exit $code, [expr {[clock seconds] - $started}] s"
    if {$code ne "0"} {
        set status 1
    }
}

puts "\nbench run times:"
if {[catch {exec tclsh scripts/bench_times.tcl {*}[lmap entry $running {
        string cat build/signoff/ [lindex $entry 1]}]} times]} {
    puts $times
    set status 1
} else {
    puts $times
}
exit $status
