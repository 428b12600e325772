package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set tools [file join [file dirname $here] tools]
set cases [file join $here cases model]
source [file join $tools model_fit.tcl]

set pi [expr {acos(-1)}]
set base [expr {[info exists env(TMPDIR)] && $env(TMPDIR) ne "" ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $base model_test_[pid]]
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
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc frequencies {} {
    set result {}
    for {set k 0} {$k <= 70} {incr k} {
        lappend result [expr {10.0 * 10 ** ($k / 10.0)}]
    }
    return $result
}

# complex linear system a x = b by elimination, rows of complex entries
proc csolve {a b} {
    set n [llength $b]
    for {set k 0} {$k < $n} {incr k} {
        set pivot $k
        for {set i $k} {$i < $n} {incr i} {
            if {[model_math::cabs [lindex $a $i $k]] > [model_math::cabs [lindex $a $pivot $k]]} {
                set pivot $i
            }
        }
        set row [lindex $a $k]
        lset a $k [lindex $a $pivot]
        lset a $pivot $row
        set value [lindex $b $k]
        lset b $k [lindex $b $pivot]
        lset b $pivot $value
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            set factor [model_math::cdiv [lindex $a $i $k] [lindex $a $k $k]]
            for {set j $k} {$j < $n} {incr j} {
                lset a $i $j [model_math::csub [lindex $a $i $j] \
                    [model_math::cmul $factor [lindex $a $k $j]]]
            }
            lset b $i [model_math::csub [lindex $b $i] [model_math::cmul $factor [lindex $b $k]]]
        }
    }
    set x [lrepeat $n {0.0 0.0}]
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $b $i]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set sum [model_math::csub $sum [model_math::cmul [lindex $a $i $j] [lindex $x $j]]]
        }
        lset x $i [model_math::cdiv $sum [lindex $a $i $i]]
    }
    return $x
}

# the model's small-signal circuit (out1, cz, out, nb) with a load gl, cl at
# out, driven by vd, a current it into out1 and a current io into the load
# side of out; ie is the current from the core into the load
set known [dict create gm1 0.47e-3 r1 287e3 c1 2.3e-12 cc 3.07e-12 rz 389 ro2 22.6e3 \
    gm2 3.67e-3 cm 0.61e-12 co 0.46e-12 rb 5.1e3 cb 42e-12]

proc synthetic {parameters vd it io} {
    dict with parameters {}
    set gl [expr {1 / 43e3}]
    set cl 2.1e-12
    set record [dict create frequency [frequencies] it $it]
    foreach name {vd v1 vz vo ie} {
        dict set record $name {}
    }
    foreach f [frequencies] {
        set w [expr {2 * $::pi * $f}]
        set s [list 0.0 $w]
        set gz [expr {1.0 / $rz}]
        set gb [expr {1.0 / $rb}]
        set a [list \
            [list [list [expr {1 / $r1 + $gz}] [expr {$w * $c1}]] [list [expr {-$gz}] 0.0] {0.0 0.0} {0.0 0.0}] \
            [list [list [expr {-$gz}] 0.0] [list $gz [expr {$w * $cc}]] [list 0.0 [expr {-$w * $cc}]] {0.0 0.0}] \
            [list [list $gm2 [expr {-$w * $cm}]] [list 0.0 [expr {-$w * $cc}]] \
                [list [expr {1 / $ro2 + $gb + $gl}] [expr {$w * ($co + $cc + $cl)}]] [list [expr {-$gb}] 0.0]] \
            [list {0.0 0.0} {0.0 0.0} [list [expr {-$gb}] 0.0] [list $gb [expr {$w * $cb}]]]]
        set b [list [list [expr {$it - $gm1 * $vd}] 0.0] {0.0 0.0} [list $io 0.0] {0.0 0.0}]
        lassign [csolve $a $b] v1 vz vo
        set ie [model_math::csub [model_math::cmul $vo [list $gl [expr {$w * $cl}]]] [list $io 0.0]]
        dict lappend record vd [list $vd 0.0]
        dict lappend record v1 $v1
        dict lappend record vz $vz
        dict lappend record vo $vo
        dict lappend record ie $ie
    }
    return $record
}

set runs [list [synthetic $known 1.0 0.0 0.0] [synthetic $known 0.0 1.0 0.0] \
    [synthetic $known 0.0 0.0 1.0]]

# least squares

test model-ls-1 {a straight line comes back exactly, both coefficients in order} -body {
    set rows {}
    set rhs {}
    foreach x {0 1 2 3 4} {
        lappend rows [list 1.0 $x]
        lappend rhs [expr {2.0 + 3.0 * $x}]
    }
    lmap value [model_math::least_squares $rows $rhs] {format %.9f $value}
} -result {2.000000000 3.000000000}

test model-ls-2 {unknowns twelve decades apart are both found} -body {
    set rows {}
    set rhs {}
    foreach w {1e5 1e6 1e7 1e8} {
        lappend rows [list 1.0 $w]
        lappend rhs [expr {1e-6 + 2e-12 * $w}]
    }
    lassign [model_math::least_squares $rows $rhs] g c
    list [near $g 1e-6 1e-6] [near $c 2e-12 1e-6]
} -result {1 1}

test model-ls-3 {an unknown that no equation fixes is an error} -body {
    model_math::least_squares {{1.0 2.0} {2.0 4.0} {3.0 6.0}} {1 2 3}
} -returnCodes error -match glob -result {the equations do not fix unknown*}

# small-signal fit

test model-ac-1 {every small-signal parameter comes back within 1 %} -body {
    set fitted [model_math::fit_ac $runs 100e6]
    set misses {}
    dict for {name value} $known {
        if {![near [dict get $fitted $name] $value 0.01]} {
            lappend misses "$name [dict get $fitted $name] for $value"
        }
    }
    set misses
} -result {}

test model-ac-2 {a load current of the wrong sign gives another output stage} -body {
    set flipped {}
    foreach run $runs {
        dict set run ie [lmap value [dict get $run ie] {model_math::cscale $value -1}]
        lappend flipped $run
    }
    set result [catch {model_math::fit_ac $flipped 100e6} fitted]
    expr {$result == 1 || ![near [dict get $fitted ro2] [dict get $known ro2] 0.1]}
} -result 1

test model-ac-3 {the out1 step alone finds gm1 from two runs} -body {
    set first [model_math::fit_first_stage [lrange $runs 0 1] 10e6]
    list [near [dict get $first gm1] 0.47e-3 0.01] [near [dict get $first cc] 3.07e-12 0.01]
} -result {1 1}

test model-ugf-1 {a single pole of gain 1000 at 10 kHz crosses unity at 10 MHz} -body {
    set gains {}
    foreach f [frequencies] {
        lappend gains [model_math::cdiv {1000.0 0.0} [list 1.0 [expr {$f / 1e4}]]]
    }
    near [model_math::unity_crossing [frequencies] $gains] 10e6 0.01
} -result 1

test model-ugf-2 {a gain that stays above unity has no crossing} -body {
    model_math::unity_crossing {1 10 100} {{10 0} {5 0} {2 0}}
} -returnCodes error -result {the gain does not cross unity}

# static curve

test model-curve-1 {the open-circuit curve and its operating point come back} -body {
    set out1s {}
    set outs {}
    set ies {}
    set avdd 3.3
    for {set i 0} {$i <= 800} {incr i} {
        set v1 [expr {2.36 + 0.0001 * $i}]
        set u [expr {$avdd - $v1 - 0.9}]
        set open [expr {1.7 + 80 * $u + 300 * $u * $u}]
        set vo [expr {(43e3 * $open + 20e3 * 1.6) / 63e3}]
        lappend out1s $v1
        lappend outs $vo
        lappend ies [expr {($vo - 1.6) / 43e3}]
    }
    set curve [model_math::fit_curve $out1s $outs $ies $avdd 20e3 1.6 0.6 2.6 5]
    lassign [dict get $curve coefficients] a0 a1 a2
    set u0 [expr {(-80 + sqrt(6400 - 4 * 300 * 0.1)) / 600}]
    list [near [dict get $curve vsgq] [expr {0.9 + $u0}] 1e-4] [near $a0 1.6 1e-4] \
        [near $a1 [expr {80 + 600 * $u0}] 1e-3] [near $a2 300 1e-3] \
        [expr {[dict get $curve error] < 1e-6}]
} -result {1 1 1 1 1}

test model-curve-2 {a transfer that never reaches the level is an error} -body {
    model_math::fit_curve {2.0 2.1 2.2} {3.0 2.9 2.8} {0 0 0} 3.3 20e3 1.6 0.6 2.6 5
} -returnCodes error -result {the curve does not reach 1.6}

# noise

test model-noise-1 {white and flicker parts come back} -body {
    set densities {}
    foreach f [frequencies] {
        lappend densities [expr {sqrt(1e-16 + 1e-12 / $f)}]
    }
    set noise [model_math::fit_noise [frequencies] $densities 10 1e6]
    list [near [dict get $noise white] 1e-8 1e-6] [near [dict get $noise flicker] 1e-12 1e-6]
} -result {1 1}

test model-noise-2 {a density of zero is an error} -body {
    model_math::fit_noise {10 100 1000 10000} {1e-8 0 1e-8 1e-8} 10 1e6
} -returnCodes error -result {noise density 0 at 100 Hz}

# trim and common mode

test model-trim-1 {the unit is gm1 times the mean step} -body {
    set trim [model_math::trim_unit {0 -0.0171 32 0.0002 33 0.00074 63 0.0171} 0.47e-3]
    list [near [dict get $trim step] [expr {0.0342 / 63}] 1e-9] \
        [near [dict get $trim unit] [expr {0.47e-3 * 0.0342 / 63}] 1e-9]
} -result {1 1}

test model-trim-2 {codes that lower the output are an error} -body {
    model_math::trim_unit {0 0.0171 63 -0.0171} 0.47e-3
} -returnCodes error -match glob -result {offset step * a set bit does not raise the output}

test model-cm-1 {slope and curvature against the common mode, levels in either order} -body {
    set levels {}
    foreach c {1.2 1.6 2.0} {
        set x [expr {$c - 1.6}]
        lappend levels [list $c [expr {0.5e-3 * (1 + 0.1 * $x - 0.03 * $x * $x)}]]
    }
    set results {}
    foreach order [list $levels [lreverse $levels]] {
        set fit [model_math::fit_common_mode $order]
        lappend results [near [dict get $fit k1] 0.1 1e-6] [near [dict get $fit k2] -0.03 1e-6] \
            [dict get $fit vcm0]
    }
    set results
} -result {1 1 1.6 1 1 1.6}

test model-cm-2 {two levels are not enough} -body {
    model_math::fit_common_mode {{1.2 1e-3} {1.6 1e-3}}
} -returnCodes error -result {2 common-mode levels, not three}

# inputs

test model-read-1 {complex columns come back as pairs} -body {
    set path [write ac.txt " 1e1 1 2 1e1 3 4\n 1e2 5 6 1e2 7 8\n"]
    set record [model_math::read_complex $path {a b}]
    list [dict get $record frequency] [dict get $record a] [dict get $record b]
} -result {{1e1 1e2} {{1 2} {5 6}} {{3 4} {7 8}}}

test model-read-2 {a missing file is an error} -body {
    model_math::read_complex [file join $scratch none.txt] {a}
} -returnCodes error -match glob -result {*none.txt: no such file}

test model-read-3 {a garbled line is an error} -body {
    model_math::read_complex [write garbled.txt " 1e1 1 2\n 1e2 nan 6\n"] {a}
} -returnCodes error -match glob -result {*garbled.txt line 2*}

test model-read-4 {an operating point without its common mode is an error} -body {
    measure::read_settings [file join $cases fit_op_short.txt] {avdd out1 out vcm common_mode}
} -returnCodes error -match glob -result {*fit_op_short.txt: no common_mode}

test model-read-5 {a log with one analysis time gives it} -body {
    model_fit::analysis_time [file join $cases thd_good.log]
} -result 7.24456

test model-read-6 {a log without an analysis time is an error} -body {
    model_fit::analysis_time [file join $cases thd_cut.log]
} -returnCodes error -match glob -result {*expected one analysis time, found 0}

test model-folder-1 {the fit refuses to run without its signoff folder} -setup {
    set saved [array get env SIGNOFF_*]
    foreach name [array names env SIGNOFF_*] {
        unset env($name)
    }
} -body {
    model_fit::folder
} -cleanup {
    array set env $saved
} -returnCodes error -result {SIGNOFF_DIR is not set}

file delete -force $scratch
cleanupTests
