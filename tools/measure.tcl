package require Tcl 8.6
package provide measure 1.0

namespace eval measure {
    namespace export read_columns read_wrdata read_settings resample \
        dft_amplitude amplitudes harmonic_dbc thd_dbc sfdr_db edges \
        count_edges_between value_at mean_over input_offset worst figure

    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

# reading

proc measure::read_columns {path count} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    # trailing blank lines only, since a blank line inside marks a second plot
    while {[llength $lines] > 0 && [string trim [lindex $lines end]] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    if {[llength $lines] == 0} {
        error "$path: empty"
    }

    for {set j 0} {$j < $count} {incr j} {
        set column($j) {}
    }
    set row 0
    foreach line $lines {
        incr row

        # the character class keeps out nan, inf and hex, which string is double takes
        if {![regexp {^[-+.0-9eE \t]*$} $line] || [llength $line] != $count} {
            error "$path line $row: expected $count numbers, got \"[string range $line 0 79]\""
        }
        set j 0
        foreach value $line {
            if {![string is double -strict $value]} {
                error "$path line $row: $value is not a number"
            }
            lappend column($j) $value
            incr j
        }
    }

    set columns {}
    for {set j 0} {$j < $count} {incr j} {
        lappend columns $column($j)
    }
    return $columns
}

proc measure::read_wrdata {path names} {
    set columns [read_columns $path [expr {2 * [llength $names]}]]
    set time [lindex $columns 0]
    set record [dict create time $time]
    set j 0
    foreach name $names {
        if {[lindex $columns $j] ne $time} {
            error "$path: time column of $name differs from the first"
        }
        dict set record $name [lindex $columns [expr {$j + 1}]]
        incr j 2
    }

    set previous [lindex $time 0]
    set row 0
    foreach t $time {
        incr row
        if {$t < $previous} {
            error "$path line $row: time steps back from $previous to $t"
        }
        set previous $t
    }
    return $record
}

proc measure::read_settings {path keys} {
    variable number
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set settings [dict create]
    set row 0
    foreach line $lines {
        incr row
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp "^\[ \t\]*(\[A-Za-z_\]\[A-Za-z0-9_\]*)\[ \t\]*=\[ \t\]*(${number})\[ \t\]*\$" \
                $line -> key value]} {
            error "$path line $row: expected \"name = number\", got \"[string range $line 0 79]\""
        }
        if {$key ni $keys} {
            error "$path line $row: unknown setting $key"
        }
        if {[dict exists $settings $key]} {
            error "$path line $row: $key given twice"
        }
        dict set settings $key $value
    }
    foreach key $keys {
        if {![dict exists $settings $key]} {
            error "$path: no $key"
        }
    }
    return $settings
}

# interpolation

proc measure::Locate {times t} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$high < 1 || $t < [lindex $times 0] || $t > [lindex $times end]} {
        error "time $t outside the record \[[lindex $times 0], [lindex $times end]\]"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

proc measure::Between {t0 v0 t1 v1 t} {
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / double($t1 - $t0)}]
}

proc measure::value_at {times values t} {
    set i [Locate $times $t]
    set j [expr {$i + 1}]
    return [Between [lindex $times $i] [lindex $values $i] \
        [lindex $times $j] [lindex $values $j] $t]
}

proc measure::mean_over {times values start length} {
    if {!($length > 0)} {
        error "window length $length is not positive"
    }
    set stop [expr {$start + $length}]
    set i [Locate $times $start]
    Locate $times $stop

    set ta $start
    set va [value_at $times $values $start]
    set area 0.0
    set last [expr {[llength $times] - 1}]
    for {set j [expr {$i + 1}]} {$j <= $last} {incr j} {
        set tb [lindex $times $j]
        if {$tb >= $stop} {
            break
        }
        set vb [lindex $values $j]
        set area [expr {$area + 0.5 * ($va + $vb) * ($tb - $ta)}]
        set ta $tb
        set va $vb
    }
    set vb [value_at $times $values $stop]
    set area [expr {$area + 0.5 * ($va + $vb) * ($stop - $ta)}]
    return [expr {$area / $length}]
}

proc measure::resample {times values t0 f0 periods n} {
    if {!($f0 > 0) || !($periods > 0) || $n < 2} {
        error "resample needs f0 > 0, periods > 0 and n >= 2"
    }
    set span [expr {double($periods) / $f0}]
    set step [expr {$span / $n}]
    set first [lindex $times 0]
    set last [lindex $times end]
    if {[llength $times] < 2} {
        error "record holds fewer than two points"
    }
    if {$t0 < $first} {
        error "record starts at $first, after the window start $t0"
    }

    # half a grid step of slack at the end, because t0 + periods/f0 can round past tstop
    if {$last < $t0 + $span - 0.5 * $step} {
        error "record ends at $last, before the window end [expr {$t0 + $span}]"
    }

    set samples {}
    set j 0
    set count [llength $times]
    for {set i 0} {$i < $n} {incr i} {
        set t [expr {$t0 + $i * $step}]
        while {$j < $count - 2 && [lindex $times [expr {$j + 1}]] <= $t} {
            incr j
        }
        set k [expr {$j + 1}]
        lappend samples [Between [lindex $times $j] [lindex $values $j] \
            [lindex $times $k] [lindex $values $k] $t]
    }
    return $samples
}

# largest change of the waveform from the first period of a record to the
# second: zero once a periodic output has settled
proc measure::period_drift {times values t0 f0 n} {
    set samples [resample $times $values $t0 $f0 2 [expr {2 * $n}]]
    set drift 0.0
    for {set i 0} {$i < $n} {incr i} {
        set change [expr {abs([lindex $samples [expr {$i + $n}]] - [lindex $samples $i])}]
        if {$change > $drift} {
            set drift $change
        }
    }
    return $drift
}

# spectrum

proc measure::Scale {k n magnitude} {
    if {$k == 0 || 2 * $k == $n} {
        return [expr {$magnitude / $n}]
    }
    return [expr {2.0 * $magnitude / $n}]
}

proc measure::dft_amplitude {samples k} {
    set n [llength $samples]
    if {$k < 0 || 2 * $k > $n} {
        error "bin $k outside 0 to [expr {$n / 2}]"
    }
    set omega [expr {2.0 * acos(-1) / $n}]
    set re 0.0
    set im 0.0
    set i 0
    foreach x $samples {
        set phase [expr {$omega * (($k * $i) % $n)}]
        set re [expr {$re + $x * cos($phase)}]
        set im [expr {$im - $x * sin($phase)}]
        incr i
    }
    return [Scale $k $n [expr {hypot($re, $im)}]]
}

proc measure::amplitudes {samples} {
    set n [llength $samples]
    set half [expr {$n / 2}]
    set result {}

    # records of other lengths take the direct sum, which costs n squared
    if {$n < 2 || ($n & ($n - 1)) != 0} {
        for {set k 0} {$k <= $half} {incr k} {
            lappend result [dft_amplitude $samples $k]
        }
        return $result
    }

    # bit-reversed order
    set re [lrepeat $n 0.0]
    set im [lrepeat $n 0.0]
    set bits 0
    while {(1 << $bits) < $n} {
        incr bits
    }
    set i 0
    foreach x $samples {
        set r 0
        for {set b 0} {$b < $bits} {incr b} {
            set r [expr {($r << 1) | (($i >> $b) & 1)}]
        }
        lset re $r [expr {double($x)}]
        incr i
    }

    # radix-2 butterflies
    set omega [expr {2.0 * acos(-1) / $n}]
    for {set size 2} {$size <= $n} {incr size $size} {
        set span [expr {$size / 2}]
        set stride [expr {$n / $size}]
        for {set m 0} {$m < $span} {incr m} {
            set wr [expr {cos($omega * $m * $stride)}]
            set wi [expr {-sin($omega * $m * $stride)}]
            for {set a $m} {$a < $n} {incr a $size} {
                set b [expr {$a + $span}]
                set br [lindex $re $b]
                set bi [lindex $im $b]
                set tr [expr {$wr * $br - $wi * $bi}]
                set ti [expr {$wr * $bi + $wi * $br}]
                set ar [lindex $re $a]
                set ai [lindex $im $a]
                lset re $b [expr {$ar - $tr}]
                lset im $b [expr {$ai - $ti}]
                lset re $a [expr {$ar + $tr}]
                lset im $a [expr {$ai + $ti}]
            }
        }
    }

    for {set k 0} {$k <= $half} {incr k} {
        lappend result [Scale $k $n [expr {hypot([lindex $re $k], [lindex $im $k])}]]
    }
    return $result
}

proc measure::Fundamental {samples periods} {
    set n [llength $samples]
    if {$periods < 1 || 2 * $periods >= $n} {
        error "fundamental bin $periods is not below Nyquist for $n points"
    }
    set amplitude [dft_amplitude $samples $periods]

    # a tone below a millionth of the largest sample is rounding, not a fundamental
    set largest [tcl::mathfunc::max {*}[lmap x $samples {expr {abs($x)}}]]
    if {!($amplitude > 1e-6 * $largest)} {
        error "no fundamental at bin $periods"
    }
    return $amplitude
}

proc measure::Db {ratio} {
    if {!($ratio > 0) || $ratio == Inf} {
        error "no level to take in dB: ratio $ratio"
    }
    return [expr {20.0 * log10($ratio)}]
}

proc measure::harmonic_dbc {samples periods order} {
    set fundamental [Fundamental $samples $periods]
    set k [expr {$order * $periods}]
    if {2 * $k >= [llength $samples]} {
        error "harmonic $order at bin $k is not below Nyquist"
    }
    return [Db [expr {[dft_amplitude $samples $k] / $fundamental}]]
}

proc measure::thd_dbc {samples periods} {
    set fundamental [Fundamental $samples $periods]
    set n [llength $samples]

    # bin n/2 holds only the cosine part, so it is left out with those above
    set power 0.0
    set counted 0
    for {set order 2} {$order <= 10} {incr order} {
        set k [expr {$order * $periods}]
        if {2 * $k >= $n} {
            break
        }
        set power [expr {$power + [dft_amplitude $samples $k] ** 2}]
        incr counted
    }
    if {$counted == 0} {
        error "no harmonic below Nyquist for $periods periods in $n points"
    }
    return [Db [expr {sqrt($power) / $fundamental}]]
}

proc measure::sfdr_db {samples periods} {
    set fundamental [Fundamental $samples $periods]
    set spectrum [amplitudes $samples]
    set spurs [lreplace [lrange $spectrum 1 end] [expr {$periods - 1}] [expr {$periods - 1}]]
    if {[llength $spurs] == 0} {
        error "no bin beside the fundamental"
    }
    return [Db [expr {$fundamental / abs([worst $spurs])}]]
}

# edges

proc measure::edges {times values threshold rearm} {
    if {!($rearm < $threshold)} {
        error "rearm level $rearm is not below the threshold $threshold"
    }
    set crossings {}
    set armed [expr {[lindex $values 0] < $rearm}]
    set tp [lindex $times 0]
    set vp [lindex $values 0]
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        if {$armed && $vp < $threshold && $v >= $threshold} {
            lappend crossings [expr {$tp + ($threshold - $vp) * ($t - $tp) / double($v - $vp)}]
            set armed 0
        }
        if {$v < $rearm} {
            set armed 1
        }
        set tp $t
        set vp $v
    }
    return $crossings
}

proc measure::count_edges_between {crossings start stop} {
    if {$stop < $start} {
        error "window ends at $stop, before its start $start"
    }
    set count 0
    foreach t $crossings {
        if {$t > $start && $t <= $stop} {
            incr count
        }
    }
    return $count
}

# figures

proc measure::input_offset {out vcm vin} {
    return [expr {($out - $vcm) / 2.0 - ($vin - $vcm)}]
}

proc measure::worst {values} {
    if {[llength $values] == 0} {
        error "no value to pick the worst of"
    }
    set result [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($result)} {
            set result $value
        }
    }
    return $result
}

proc measure::figure {name value} {
    if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
        error "$name could not be measured: $value"
    }
    return [format "%s = %.6g" $name $value]
}
