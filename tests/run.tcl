#!/usr/bin/env tclsh

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0

set files [lsort [glob -nocomplain -directory $here *.test]]
if {[llength $files] == 0} {
    puts "no test files in $here"
    incr failed
}

foreach path $files {
    set name [file tail $path]
    set status [catch {exec [info nameofexecutable] $path 2>@1} output]
    regsub {\n?child process exited abnormally$} $output "" output
    puts $output
    if {![regexp -line {^\S+:\s+Total\s+\d+\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
            $output -> pass skip fail]} {
        puts "$name: ended without totals, counted as one failure"
        incr failed
        continue
    }

    # a skipped test could not run, so it counts as failed
    incr passed $pass
    incr failed [expr {$skip + $fail}]
    if {$status && $skip + $fail == 0} {
        puts "$name: exited with an error, counted as one failure"
        incr failed
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
