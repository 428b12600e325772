package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set tools [file join [file dirname $here] tools]
source [file join $tools measure.tcl]

set pi [expr {acos(-1)}]
set base [expr {[info exists env(TMPDIR)] && $env(TMPDIR) ne "" ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $base measure_test_[pid]]
file delete -force $scratch
file mkdir $scratch

# helpers

proc write {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# fixed seed, steps between 1 and 6 ns as a transient run would leave them
proc ragged_times {stop {seed 1}} {
    expr {srand($seed)}
    set times {0.0}
    set t 0.0
    while {$t < $stop} {
        set t [format %.8e [expr {min($stop, $t + 1e-9 + 5e-9 * rand())}]]
        lappend times $t
    }
    return $times
}

proc uniform_times {start step count} {
    set times {}
    for {set i 0} {$i < $count} {incr i} {
        lappend times [expr {$start + $i * $step}]
    }
    return $times
}

# tone on a dc level, each harmonic given as {order dbc phase}
proc tone {times dc amplitude f0 {harmonics {}}} {
    set values {}
    foreach t $times {
        set v [expr {$dc + $amplitude * sin(2 * $::pi * $f0 * $t)}]
        foreach harmonic $harmonics {
            lassign $harmonic order dbc phase
            set v [expr {$v + $amplitude * 10 ** ($dbc / 20.0)
                * sin(2 * $::pi * $order * $f0 * $t + $phase)}]
        }
        lappend values $v
    }
    return $values
}

proc bins {n terms} {
    set values {}
    for {set i 0} {$i < $n} {incr i} {
        set v 0.0
        foreach {k amplitude} $terms {
            set v [expr {$v + $amplitude * cos(2 * $::pi * $k * $i / $n + 0.3 * $k)}]
        }
        lappend values $v
    }
    return $values
}

proc wrdata_text {times args} {
    set text ""
    set i 0
    foreach t $times {
        set line ""
        foreach column $args {
            append line [format " %.8e %.8e " $t [lindex $column $i]]
        }
        append text $line\n
        incr i
    }
    return $text
}

# linear ramp from low to high of the given width
proc ramp {time centre width low high} {
    set x [expr {min(1.0, max(0.0, ($time - $centre) / $width + 0.5))}]
    expr {$low + ($high - $low) * $x}
}

# 10 MHz clock rising at 50 ns in each period, 1 ns edges
proc clock_wave {time level} {
    set p [expr {fmod($time, 100e-9)}]
    expr {$level * ([ramp $p 50e-9 1e-9 0 1] - [ramp $p 100e-9 1e-9 0 1]
        - [ramp $p 0 1e-9 0 1] + 1)}
}

proc post {script args} {
    set output [file join $::scratch stdout.txt]
    set errors [file join $::scratch stderr.txt]
    set status 0
    if {[catch {
        exec [info nameofexecutable] [file join $::tools $script] {*}$args > $output 2> $errors
    } result options]} {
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

# the thd signal

set thd_exact [expr {10 * log10(10 ** -5.0 + 10 ** -6.3)}]
set thd_harmonics {{2 -50 0.4} {3 -63 1.1}}
set thd_times [ragged_times 60e-6]
set thd_values [tone $thd_times 1.6 0.8 100e3 $thd_harmonics]
set thd_text [wrdata_text $thd_times $thd_values]
set thd_cfg "f0 = 100000\nt0 = 2E-05\nperiods = 4\npoints = 4096\n"

proc thd_case {text cfg} {
    file delete -force [file join $::scratch thd.txt] [file join $::scratch thd.cfg]
    if {$text ne "-"} {
        write thd.txt $text
    }
    if {$cfg ne "-"} {
        write thd.cfg $cfg
    }
    set ::env(SIGNOFF_DIR) $::scratch
    post thd_post.tcl
}

# the calibration record

proc cal_text {release finish before after {stop 9e-6}} {
    set times [ragged_times $stop 2]
    set text ""
    foreach t $times {
        set clk [clock_wave $t 1.2]
        set rst_n [ramp $t $release 1e-9 0 1.2]
        set done [expr {$finish eq "" ? 0.0 : [ramp $t $finish 1e-9 0 1.2]}]
        set vcm 1.601
        set vin [expr {1.6 + 0.02 * sin(2 * $::pi * 50e3 * $t)}]
        if {$t < $release + 150e-9} {
            set offset $before
        } elseif {$finish ne "" && $t > $finish + 100e-9} {
            set offset $after
        } else {
            set offset 0.5
        }
        set out [expr {min(3.3, $vcm + 2 * ($vin - $vcm) + 2 * $offset)}]
        set line ""
        foreach v [list $clk $rst_n $done $out $vcm $vin] {
            append line [format " %.8e %.12e " $t $v]
        }
        append text $line\n
    }
    return $text
}

set cal_good [cal_text 1020e-9 7155e-9 0.3e-3 -0.3e-3]

proc cal_case {text args} {
    file delete -force [file join $::scratch cal.txt]
    if {$text ne "-"} {
        write cal.txt $text
    }
    set ::env(SIGNOFF_DIR) $::scratch
    post cal_post.tcl {*}$args
}

# reading

test read-1 {wrdata pairs come back as named columns} -body {
    set path [write pairs.txt " 0.0e+00 1.0 0.0e+00 2.0\n 1.0e-09 3.0 1.0e-09 -4.5e-1\n\n"]
    measure::read_wrdata $path {a b}
} -result {time {0.0e+00 1.0e-09} a {1.0 3.0} b {2.0 -4.5e-1}}

test read-2 {a missing file fails} -body {
    measure::read_wrdata [file join $scratch absent.txt] {a}
} -returnCodes error -match glob -result {*no such file}

test read-3 {an empty file fails} -body {
    measure::read_wrdata [write empty.txt "\n"] {a}
} -returnCodes error -match glob -result {*empty}

test read-4 {a word in a line fails} -body {
    measure::read_wrdata [write word.txt " 0 1\n 1e-9 nan\n"] {a}
} -returnCodes error -match glob -result {*line 2: expected 2 numbers*}

test read-12 {a token that only looks numeric fails} -body {
    list [catch {measure::read_wrdata [write dots.txt " 0 1.2.3\n"] {a}} message] $message
} -match glob -result {1 {*line 1: 1.2.3 is not a number}}

test read-5 {a line one number short fails} -body {
    measure::read_wrdata [write short.txt " 0 1 0 2\n 1e-9 3 1e-9\n"] {a b}
} -returnCodes error -match glob -result {*line 2: expected 4 numbers*}

test read-6 {a blank line inside the record fails} -body {
    measure::read_wrdata [write blank.txt " 0 1\n\n 0 2\n"] {a}
} -returnCodes error -match glob -result {*line 2: expected 2 numbers*}

test read-7 {time columns that disagree fail} -body {
    measure::read_wrdata [write skew.txt " 0 1 0 2\n 1e-9 3 2e-9 4\n"] {a b}
} -returnCodes error -match glob -result {*time column of b differs*}

test read-8 {time that steps back fails} -body {
    measure::read_wrdata [write back.txt " 0 1\n 2e-9 1\n 1e-9 1\n"] {a}
} -returnCodes error -match glob -result {*line 3: time steps back*}

test read-9 {settings come back by name} -body {
    measure::read_settings [write good.cfg $thd_cfg] {f0 t0 periods points}
} -result {f0 100000 t0 2E-05 periods 4 points 4096}

test read-10 {a missing setting fails} -body {
    measure::read_settings [write part.cfg "f0 = 100000\n"] {f0 t0}
} -returnCodes error -match glob -result {*no t0}

test read-11 {a garbled setting fails} -body {
    measure::read_settings [write bad.cfg "f0 = 100k\n"] {f0}
} -returnCodes error -match glob -result {*line 1: expected "name = number"*}

# resampling

test resample-1 {a ramp on ragged steps lands on the grid exactly} -body {
    set times [ragged_times 1e-6]
    set values [lmap t $times {expr {3e6 * $t + 1}}]
    set samples [measure::resample $times $values 0.2e-6 2e6 1 100]
    list [llength $samples] [near [lindex $samples 0] 1.6 1e-12] \
        [near [lindex $samples end] [expr {1 + 3e6 * (0.2e-6 + 99 * 5e-9)}] 1e-12]
} -result {100 1 1}

test resample-2 {a record shorter than the window fails} -body {
    measure::resample [ragged_times 55e-6] [lrepeat 2 0] 20e-6 100e3 4 4096
} -returnCodes error -match glob -result {*before the window end*}

test resample-3 {a record that starts after the window fails} -body {
    measure::resample {1e-6 2e-6 3e-6} {0 0 0} 0.5e-6 1e6 1 16
} -returnCodes error -match glob -result {*after the window start*}

# settling

test drift-1 {a settled sine drifts by no more than the interpolation error} -body {
    set times [ragged_times 60e-6]
    set values [lmap t $times {expr {1.6 + 0.8 * sin(2 * $pi * 100e3 * $t)}}]
    expr {[measure::period_drift $times $values 40e-6 100e3 256] < 1e-5}
} -result 1

test drift-2 {a ramp under the sine drifts by its slope times one period} -body {
    set times [ragged_times 60e-6]
    set values [lmap t $times {expr {1.6 + 3e3 * $t + 0.8 * sin(2 * $pi * 100e3 * $t)}}]
    near [measure::period_drift $times $values 40e-6 100e3 256] 0.03 1e-5
} -result 1

test drift-3 {a record that ends before the second period fails} -body {
    set times [ragged_times 55e-6]
    measure::period_drift $times [lrepeat [llength $times] 0] 40e-6 100e3 256
} -returnCodes error -match glob -result {*before the window end*}

test drift-4 {a step inside the first period counts, one after the second does not} -body {
    set times [ragged_times 70e-6]
    set early [lmap t $times {expr {$t < 42e-6 ? 0.005 : 0.0}}]
    set late [lmap t $times {expr {$t > 61e-6 ? 0.005 : 0.0}}]
    list [near [measure::period_drift $times $early 40e-6 100e3 256] 0.005 1e-9] \
        [near [measure::period_drift $times $late 40e-6 100e3 256] 0 1e-9]
} -result {1 1}

# spectrum

test dft-1 {bin amplitude is the tone amplitude, and dc its level} -body {
    set samples [bins 64 {0 1.6 4 0.8}]
    list [near [measure::dft_amplitude $samples 4] 0.8 1e-12] \
        [near [measure::dft_amplitude $samples 0] 1.6 1e-12] \
        [near [measure::dft_amplitude $samples 5] 0 1e-12]
} -result {1 1 1}

test dft-2 {the fft agrees with the direct sum at every bin} -body {
    set samples [bins 64 {0 1.6 3 0.8 7 0.01 32 0.002}]
    set spectrum [measure::amplitudes $samples]
    set worst 0.0
    for {set k 0} {$k <= 32} {incr k} {
        set worst [expr {max($worst, abs([lindex $spectrum $k] - [measure::dft_amplitude $samples $k]))}]
    }
    list [llength $spectrum] [expr {$worst < 1e-12}] [near [lindex $spectrum 3] 0.8 1e-12]
} -result {33 1 1}

test dft-3 {a record of other length takes the direct sum} -body {
    set spectrum [measure::amplitudes [bins 48 {2 0.5 9 0.05}]]
    list [llength $spectrum] [near [lindex $spectrum 2] 0.5 1e-12] [near [lindex $spectrum 9] 0.05 1e-12]
} -result {25 1 1}

# thd and sfdr

test thd-1 {thd, hd2 and hd3 of a coherent record} -body {
    set times [uniform_times 0 [expr {40e-6 / 4096}] 4096]
    set samples [tone $times 1.6 0.8 100e3 $thd_harmonics]
    list [near [measure::thd_dbc $samples 4] $thd_exact 0.1] \
        [near [measure::harmonic_dbc $samples 4 2] -50 0.01] \
        [near [measure::harmonic_dbc $samples 4 3] -63 0.01]
} -result {1 1 1}

test thd-2 {ragged time steps resampled give the same thd} -body {
    set samples [measure::resample $thd_times $thd_values 20e-6 100e3 4 4096]
    list [near [measure::thd_dbc $samples 4] $thd_exact 0.1] \
        [near [measure::harmonic_dbc $samples 4 3] -63 0.05] \
        [near [measure::dft_amplitude $samples 4] 0.8 1e-4]
} -result {1 1 1}

test thd-3 {harmonics at or above nyquist are left out} -body {
    set samples [bins 16 {2 1.0 4 0.01 8 0.5}]
    near [measure::thd_dbc $samples 2] -40 1e-9
} -result 1

test thd-4 {no harmonic below nyquist gives no answer} -body {
    measure::thd_dbc [bins 8 {2 1.0}] 2
} -returnCodes error -match glob -result {no harmonic below Nyquist*}

test thd-5 {no fundamental gives no answer} -body {
    measure::thd_dbc [lrepeat 64 1.6] 4
} -returnCodes error -match glob -result {no fundamental*}

test sfdr-1 {sfdr against a spur above the fundamental} -body {
    set terms [list 0 1.6 4 0.8 8 0.8e-4 37 [expr {0.8 * 10 ** -3.75}]]
    near [measure::sfdr_db [bins 1024 $terms] 4] 75 1e-6
} -result 1

test sfdr-2 {sfdr against a spur below the fundamental} -body {
    set terms [list 1 [expr {0.8 * 10 ** -3.5}] 4 0.8 37 [expr {0.8 * 10 ** -3.75}]]
    near [measure::sfdr_db [bins 1024 $terms] 4] 70 1e-6
} -result 1

test sfdr-3 {sfdr of a record of other length} -body {
    near [measure::sfdr_db [bins 120 {0 1.6 5 0.8 10 0.008}] 5] 40 1e-6
} -result 1

# edges

test edges-1 {rising crossings only, at the ramp centres} -body {
    set times [uniform_times 0 0.1e-9 3000]
    set crossings [measure::edges $times [lmap t $times {clock_wave $t 1.2}] 0.6 0.48]
    list [llength $crossings] [near [lindex $crossings 0] 50e-9 1e-15] [near [lindex $crossings 2] 250e-9 1e-15]
} -result {3 1 1}

test edges-2 {ringing above the rearm level counts once} -body {
    measure::edges {0 1 2 3 4} {0 0.7 0.55 0.7 1.2} 0.6 0.48
} -result 0.8571428571428572

test edges-3 {a dip below the rearm level counts again} -body {
    llength [measure::edges {0 1 2 3 4} {0 0.7 0.4 0.7 1.2} 0.6 0.48]
} -result 2

test edges-4 {a record that starts high has no edge at its start} -body {
    measure::edges {0 1 2} {1.2 1.2 1.2} 0.6 0.48
} -result {}

test edges-5 {a rearm level above the threshold fails} -body {
    measure::edges {0 1} {0 1} 0.6 0.7
} -returnCodes error -match glob -result {rearm level*}

test count-1 {rising edges from release to done, falling ones left out} -body {
    set times [uniform_times 0 0.25e-9 32000]
    set crossings [measure::edges $times [lmap t $times {clock_wave $t 1.2}] 0.6 0.48]
    measure::count_edges_between $crossings 1020e-9 7155e-9
} -result 62

test count-2 {an edge at the start is out, one at the stop is in} -body {
    measure::count_edges_between {1 2 3 4} 1 3
} -result 2

test count-3 {a window that ends before it starts fails} -body {
    measure::count_edges_between {1 2} 3 1
} -returnCodes error -match glob -result {window ends*}

# values and means

test value-1 {value between two samples is interpolated} -body {
    measure::value_at {0 1 3} {0 1 5} 2
} -result 3.0

test value-2 {a time outside the record fails} -body {
    measure::value_at {0 1 3} {0 1 5} 3.5
} -returnCodes error -match glob -result {time 3.5 outside the record*}

test mean-1 {mean is weighted by time, not by sample} -body {
    near [measure::mean_over {0 0.01 0.02 0.03 1} {0 0.01 0.02 0.03 1} 0 1] 0.5 1e-12
} -result 1

test mean-2 {mean over part of a ragged ramp is its value at the centre} -body {
    set times [ragged_times 1e-6]
    near [measure::mean_over $times [lmap t $times {expr {2e6 * $t - 1}}] 0.3e-6 0.25e-6] -0.15 1e-9
} -result 1

test mean-3 {a window past the record fails} -body {
    measure::mean_over {0 1 2} {0 0 0} 1.5 1
} -returnCodes error -match glob -result {time 2.5 outside the record*}

test mean-4 {a window of no length fails} -body {
    measure::mean_over {0 1 2} {0 0 0} 1 0
} -returnCodes error -match glob -result {window length 0 is not positive}

# offset, worst and figures

test offset-1 {offsets of both signs keep their sign} -body {
    set vin 1.7
    set vcm 1.6
    list [near [measure::input_offset [expr {$vcm + 2 * ($vin - $vcm) + 0.6e-3}] $vcm $vin] 0.3e-3 1e-12] \
        [near [measure::input_offset [expr {$vcm + 2 * ($vin - $vcm) - 0.6e-3}] $vcm $vin] -0.3e-3 1e-12]
} -result {1 1}

test worst-1 {worst of 1 and -3} -body {
    measure::worst {1 -3}
} -result -3

test worst-2 {worst of -3 and 1} -body {
    measure::worst {-3 1}
} -result -3

test worst-3 {worst of a positive value in both orders} -body {
    list [measure::worst {3 -1}] [measure::worst {-1 3}]
} -result {3 3}

test worst-4 {an empty list fails} -body {
    measure::worst {}
} -returnCodes error -result {no value to pick the worst of}

test figure-1 {a figure line} -body {
    measure::figure thd_dbc -72.123456789
} -result {thd_dbc = -72.1235}

test figure-2 {a figure that is not a number fails} -body {
    list [catch {measure::figure a NaN}] [catch {measure::figure a 1e400}] [catch {measure::figure a ""}]
} -result {1 1 1}

# thd post script

test thd_post-1 {figures from a ragged record} -body {
    lassign [thd_case $thd_text $thd_cfg] status output message
    set values [figures $output]
    list $status [dict keys $values] \
        [near [dict get $values thd_dbc] $thd_exact 0.1] \
        [near [dict get $values hd2_dbc] -50 0.05] \
        [near [dict get $values hd3_dbc] -63 0.05] \
        [near [dict get $values sfdr_db] 50 0.05] \
        [near [dict get $values amplitude_vpp] 1.6 1e-4] \
        [near [dict get $values settle_drift_mv] 0 0.01]
} -result {0 {thd_dbc hd2_dbc hd3_dbc sfdr_db amplitude_vpp settle_drift_mv} 1 1 1 1 1 1}

test thd_post-2 {a missing record fails} -body {
    thd_case - $thd_cfg
} -match glob -result {1 {} {thd_post: *thd.txt: no such file}}

test thd_post-3 {an empty record fails} -body {
    thd_case "" $thd_cfg
} -match glob -result {1 {} {thd_post: *thd.txt: empty}}

test thd_post-4 {a garbled line fails} -body {
    set lines [split $thd_text \n]
    thd_case [join [lreplace $lines 100 100 " 2.0e-07 ***"] \n] $thd_cfg
} -match glob -result {1 {} {thd_post: *thd.txt line 101: expected 2 numbers*}}

test thd_post-5 {a record shorter than the window fails} -body {
    thd_case $thd_text [string map {2E-05 2.5E-05} $thd_cfg]
} -match glob -result {1 {} {thd_post: record ends at *}}

test thd_post-6 {a missing settings file fails} -body {
    thd_case $thd_text -
} -match glob -result {1 {} {thd_post: *thd.cfg: no such file}}

test thd_post-7 {a settings file without points fails} -body {
    thd_case $thd_text "f0 = 100000\nt0 = 2E-05\nperiods = 4\n"
} -match glob -result {1 {} {thd_post: *thd.cfg: no points}}

test thd_post-8 {no SIGNOFF_DIR fails} -setup {
    set saved $env(SIGNOFF_DIR)
    unset env(SIGNOFF_DIR)
} -body {
    post thd_post.tcl
} -cleanup {
    set env(SIGNOFF_DIR) $saved
} -result {1 {} {thd_post: SIGNOFF_DIR is not set}}

# calibration post script

test cal_post-1 {cycles and offsets before and after trim} -body {
    lassign [cal_case $cal_good 500e-9 500e-9 0.6] status output message
    set values [figures $output]
    list $status [dict get $values cal_cycles] \
        [near [dict get $values offset_before_mv] 0.3 1e-6] \
        [near [dict get $values offset_after_mv] -0.3 1e-6]
} -result {0 62 1 1}

test cal_post-2 {offsets of the other signs} -body {
    lassign [cal_case [cal_text 1020e-9 7155e-9 -0.3e-3 0.3e-3] 500e-9 500e-9 0.6] status output message
    set values [figures $output]
    list $status [near [dict get $values offset_before_mv] -0.3 1e-6] \
        [near [dict get $values offset_after_mv] 0.3 1e-6]
} -result {0 1 1}

test cal_post-3 {threshold from SIGNOFF_DVDD} -setup {
    set env(SIGNOFF_DVDD) 1.2
} -body {
    lassign [cal_case $cal_good 500e-9 500e-9] status output message
    list $status [dict get [figures $output] cal_cycles]
} -cleanup {
    unset env(SIGNOFF_DVDD)
} -result {0 62}

test cal_post-4 {a missing record fails} -body {
    cal_case - 500e-9 500e-9 0.6
} -match glob -result {1 {} {cal_post: *cal.txt: no such file}}

test cal_post-5 {an empty record fails} -body {
    cal_case "" 500e-9 500e-9 0.6
} -match glob -result {1 {} {cal_post: *cal.txt: empty}}

test cal_post-6 {a line one column short fails} -body {
    set lines [split $cal_good \n]
    set line [lindex $lines 10]
    cal_case [join [lreplace $lines 10 10 [lrange $line 0 end-1]] \n] 500e-9 500e-9 0.6
} -match glob -result {1 {} {cal_post: *cal.txt line 11: expected 12 numbers*}}

test cal_post-7 {a window before the record start fails} -body {
    cal_case $cal_good 500e-9 2e-6 0.6
} -match glob -result {1 {} {cal_post: time * outside the record*}}

test cal_post-8 {a window past the record end fails} -body {
    cal_case $cal_good 1.5e-6 500e-9 0.6
} -match glob -result {1 {} {cal_post: time * outside the record*}}

test cal_post-9 {done that never rises gives no answer} -body {
    cal_case [cal_text 1020e-9 "" 0.3e-3 0 8e-6] 500e-9 500e-9 0.6
} -result {1 {} {cal_post: done does not rise after rst_n}}

test cal_post-10 {no threshold at all fails} -body {
    cal_case $cal_good 500e-9 500e-9
} -result {1 {} {cal_post: no THRESHOLD given and SIGNOFF_DVDD is not set}}

file delete -force $scratch
cleanupTests
