#!/usr/bin/env tclsh
# usage: sims.tcl JOBS CONFIG OUT [--schematic] CORNER.BENCH ...
# runs signoff sim once for each CORNER.BENCH, JOBS at once, on the extracted
# blocks unless --schematic is given, and prints each run's figures and rows

lassign $argv jobs config out
set runs [lrange $argv 3 end]
set views {}
if {[lindex $runs 0] eq "--schematic"} {
    set views --schematic
    set runs [lrange $runs 1 end]
}
if {![string is integer -strict $jobs] || $jobs < 1 || [llength $runs] == 0} {
    puts stderr "usage: sims.tcl JOBS CONFIG OUT \[--schematic\] CORNER.BENCH ..."
    exit 2
}

# rows of the configuration and its includes, with the file that holds each
proc read_rows {path} {
    set fd [open $path]
    set text [read $fd]
    close $fd
    set rows {}
    set table ""
    set keys {}
    foreach line [concat [split $text \n] {{[[end]]}}] {
        set line [string trim $line]
        if {[regexp {^\[\[?([\w.]+)\]\]?$} $line -> next]} {
            if {$table eq "spec" && [dict exists $keys name]} {
                set notes {}
                if {[dict exists $keys stretch] && [dict get $keys stretch] eq "true"} {
                    lappend notes "stretch"
                }
                if {[dict exists $keys corners]} {
                    lappend notes "held at [string map {\" "" , ""} [dict get $keys corners]] only"
                }
                dict set rows [string trim [dict get $keys name] \"] \
                    [dict create file $path notes [join $notes {, }]]
            }
            set table $next
            set keys {}
        } elseif {[regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            if {$table eq "" && $key eq "include"} {
                foreach included [regexp -all -inline {[^\s",\[\]]+} $value] {
                    set rows [dict merge $rows [read_rows $included]]
                }
            }
            dict set keys $key [string trim $value {[] }]
        }
    }
    return $rows
}

# one signoff sim a run, at most $jobs at once
proc start {run} {
    global config out output running views
    lassign [split $run .] corner bench
    set command [list signoff sim $config $bench --corner $corner {*}$views -j 1 \
        --out [file join $out $run]]
    set channel [open |[concat $command {2>@1}] r]
    fconfigure $channel -blocking 0
    set output($run) ""
    fileevent $channel readable [list collect $channel $run]
    incr running
}

proc collect {channel run} {
    global output status running finished
    append output($run) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status($run) [catch {close $channel}]
    incr running -1
    set finished $run
}

# echoed figures of a run, from the deck's log and the post script's
proc figures {run} {
    global out
    lassign [split $run .] corner bench
    set words {}
    foreach log [glob -nocomplain [file join $out $run spec $bench * {{run,post}.log}]] {
        set fd [open $log]
        foreach line [split [read $fd] \n] {
            if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
                if {[string is double -strict $value]} {
                    set value [format %.4g $value]
                }
                lappend words $name=$value
            }
        }
        close $fd
    }
    return $words
}

set rows [read_rows $config]
set started [clock seconds]
file delete -force $out
file mkdir $out

# the slowest benches first, so that the last runs are short
set queue [concat [lsearch -all -inline -regexp $runs {\.(latch|thd)$}] \
    [lsearch -all -inline -not -regexp $runs {\.(latch|thd)$}]]
set running 0
while {[llength $queue] || $running} {
    while {$running < $jobs && [llength $queue]} {
        start [lindex $queue 0]
        set queue [lrange $queue 1 end]
    }
    vwait finished
}

set failed 0
set missed {}
foreach run $runs {
    lassign [split $run .] corner bench
    file mkdir [file join $out $run]
    set fd [open [file join $out $run sim.log] w]
    puts -nonewline $fd $output($run)
    close $fd

    # a run without its figures, a figure that is not a number or a row not measured fails
    set summary ""
    # the summary line, with the conditions that a row sets after the corner
    regexp -line "^$bench $corner\\M\[^:\]*: (.*)\$" $output($run) -> summary
    set words [figures $run]
    set broken [expr {![regexp {^\w+=[-+.0-9]} $summary] || [string match *=none* $summary]
        || [llength $words] == 0 || [regexp -line {^row \S+, not measured} $output($run)]}]
    set run_missed 0
    foreach {-> row value} [regexp -all -inline -line {^row (\S+), missed[^:]*: (.*)$} $output($run)] {
        regsub " at $corner\\y" $value "" value
        lappend missed $row $corner $value
        incr run_missed
    }
    if {$status($run) && $run_missed == 0} {
        set broken 1
    }

    if {$broken} {
        incr failed
        set verdict FAILED
        set words [list [expr {$summary eq "" ? "no figures, see [file join $out $run sim.log]" : $summary}]]
    } elseif {$run_missed} {
        set verdict missed
    } else {
        set verdict ok
    }
    puts [format "%-10s %-9s %-7s %s" $corner $bench $verdict [join $words " "]]
}

# missed rows by the file that holds them
puts ""
if {[llength $missed] == 0} {
    puts "[file tail $out]: no row missed"
}
set files {}
foreach {row corner value} $missed {
    set file unknown
    set notes ""
    if {[dict exists $rows $row]} {
        set file [dict get $rows $row file]
        set notes [dict get $rows $row notes]
    }
    dict lappend files $file [list $row $corner $value $notes]
}
dict for {file entries} $files {
    puts "rows of $file missed:"
    foreach entry $entries {
        lassign $entry row corner value notes
        puts [format "  %-22s %-10s %s%s" $row $corner $value [expr {$notes eq "" ? "" : " ($notes)"}]]
    }
}

puts "[file tail $out]: [llength $runs] runs, $failed failed, [expr {[llength $missed] / 3}] rows missed,\
    [expr {[clock seconds] - $started}] s"
exit [expr {$failed > 0}]
