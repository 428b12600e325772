package require Tcl 8.6
package provide model_math 1.0

source [file join [file dirname [info script]] measure.tcl]

namespace eval model_math {
    variable pi [expr {acos(-1)}]
}

# complex numbers as {re im}

proc model_math::cadd {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc model_math::csub {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}

proc model_math::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc model_math::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0} {
        error "complex division by zero"
    }
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}

proc model_math::cabs {a} {
    expr {hypot([lindex $a 0], [lindex $a 1])}
}

proc model_math::cscale {a k} {
    list [expr {$k * [lindex $a 0]}] [expr {$k * [lindex $a 1]}]
}

# s times a at frequency f
proc model_math::jw {f a} {
    variable pi
    set w [expr {2 * $pi * $f}]
    list [expr {-$w * [lindex $a 1]}] [expr {$w * [lindex $a 0]}]
}

# reading

# wrdata of complex vectors: each vector as frequency, real, imaginary
proc model_math::read_complex {path names} {
    set count [llength $names]
    set columns [measure::read_columns $path [expr {3 * $count}]]
    set frequency [lindex $columns 0]
    if {[llength $frequency] < 2} {
        error "$path: fewer than two frequencies"
    }
    set record [dict create frequency $frequency]
    set j 0
    foreach name $names {
        if {[lindex $columns [expr {3 * $j}]] ne $frequency} {
            error "$path: frequency column of $name differs from the first"
        }
        set values {}
        foreach re [lindex $columns [expr {3 * $j + 1}]] im [lindex $columns [expr {3 * $j + 2}]] {
            lappend values [list $re $im]
        }
        dict set record $name $values
        incr j
    }
    return $record
}

# least squares

# rows of real numbers against rhs; columns are scaled to unit norm first,
# because the unknowns span twelve decades
proc model_math::least_squares {rows rhs} {
    set m [llength $rows]
    if {$m == 0} {
        error "no equations"
    }
    set n [llength [lindex $rows 0]]
    if {$m < $n} {
        error "$m equations for $n unknowns"
    }
    set scale {}
    for {set j 0} {$j < $n} {incr j} {
        set sum 0.0
        foreach row $rows {
            if {[llength $row] != $n} {
                error "equation of [llength $row] terms among rows of $n"
            }
            set sum [expr {$sum + [lindex $row $j] ** 2}]
        }
        if {!($sum > 0)} {
            error "unknown $j appears in no equation"
        }
        lappend scale [expr {1.0 / sqrt($sum)}]
    }

    # normal equations
    for {set i 0} {$i < $n} {incr i} {
        for {set j 0} {$j <= $n} {incr j} {
            set a($i,$j) 0.0
        }
    }
    foreach row $rows b $rhs {
        for {set i 0} {$i < $n} {incr i} {
            set ri [expr {[lindex $row $i] * [lindex $scale $i]}]
            for {set j 0} {$j < $n} {incr j} {
                set a($i,$j) [expr {$a($i,$j) + $ri * [lindex $row $j] * [lindex $scale $j]}]
            }
            set a($i,$n) [expr {$a($i,$n) + $ri * $b}]
        }
    }

    # elimination with partial pivoting
    for {set k 0} {$k < $n} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            if {abs($a($i,$k)) > abs($a($pivot,$k))} {
                set pivot $i
            }
        }
        if {!(abs($a($pivot,$k)) > 1e-13)} {
            error "the equations do not fix unknown $k"
        }
        if {$pivot != $k} {
            for {set j 0} {$j <= $n} {incr j} {
                set swap $a($k,$j)
                set a($k,$j) $a($pivot,$j)
                set a($pivot,$j) $swap
            }
        }
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            set factor [expr {$a($i,$k) / $a($k,$k)}]
            for {set j $k} {$j <= $n} {incr j} {
                set a($i,$j) [expr {$a($i,$j) - $factor * $a($k,$j)}]
            }
        }
    }
    set x [lrepeat $n 0.0]
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set sum $a($i,$n)
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set sum [expr {$sum - $a($i,$j) * [lindex $x $j]}]
        }
        lset x $i [expr {$sum / $a($i,$i)}]
    }
    set result {}
    foreach value $x factor $scale {
        lappend result [expr {$value * $factor}]
    }
    return $result
}

# one complex equation becomes two real ones; each is divided by the size of
# its largest term, so that every frequency weighs the same
proc model_math::complex_rows {terms rhs} {
    set size [cabs $rhs]
    foreach term $terms {
        set size [expr {max($size, [cabs $term])}]
    }
    if {!($size > 0)} {
        error "an equation with no terms"
    }
    set real {}
    set imaginary {}
    foreach term $terms {
        lappend real [expr {[lindex $term 0] / $size}]
        lappend imaginary [expr {[lindex $term 1] / $size}]
    }
    list $real [expr {[lindex $rhs 0] / $size}] $imaginary [expr {[lindex $rhs 1] / $size}]
}

# small-signal fit

# runs are dicts of frequency, vd, v1, vz, vo, ie and the test current it
# into out1; the fit keeps the frequencies up to fmax. at out1,
# v1 g1 + s c1 v1 + s cc (vz - vo) + gm1 vd = it
proc model_math::fit_ac {runs fmax} {
    set first [fit_first_stage $runs $fmax]
    dict with first {}

    # nulling resistor: (v1 - vz) / rz carries the current of cc
    set numerator 0.0
    set denominator 0.0
    foreach run $runs {
        foreach f [dict get $run frequency] v1 [dict get $run v1] vz [dict get $run vz] \
                vo [dict get $run vo] {
            if {$f > $fmax} {
                continue
            }
            set across [csub $v1 $vz]
            set current [cscale [jw $f [csub $vz $vo]] $cc]
            set numerator [expr {$numerator + [lindex $across 0] * [lindex $current 0]
                + [lindex $across 1] * [lindex $current 1]}]
            set denominator [expr {$denominator + [lindex $across 0] ** 2 + [lindex $across 1] ** 2}]
        }
    }
    if {!($numerator > 0)} {
        error "no current through the nulling resistor"
    }
    set result [dict create gm1 $gm1 r1 [expr {1.0 / $g1}] c1 $c1 cc $cc \
        rz [expr {$denominator / $numerator}]]
    set result [dict merge $result [fit_output $runs $cc $fmax]]
    dict for {name value} $result {
        if {$name ne "co" && $name ne "cm" && !($value > 0)} {
            error "fitted $name is $value, not positive"
        }
    }
    return $result
}

# out at each frequency: yo vo + gm v1 = -ie - s cc (vo - vz), with complex
# yo and gm solved over the runs together
proc model_math::output_admittance {runs cc fmax} {
    set frequencies {}
    set admittances {}
    set transconductances {}
    set count [llength [dict get [lindex $runs 0] frequency]]
    for {set k 0} {$k < $count} {incr k} {
        set f [lindex [dict get [lindex $runs 0] frequency] $k]
        if {$f > $fmax} {
            continue
        }
        set rows {}
        set rhs {}
        foreach run $runs {
            if {[lindex [dict get $run frequency] $k] != $f} {
                error "runs at different frequencies"
            }
            foreach name {v1 vz vo ie} {
                set $name [lindex [dict get $run $name] $k]
            }
            set b [cscale [cadd $ie [cscale [jw $f [csub $vo $vz]] $cc]] -1]
            lassign $vo or oi
            lassign $v1 pr pi
            set size [expr {max([cabs $vo], [cabs $v1], [cabs $b])}]
            lappend rows [lmap x [list $or [expr {-$oi}] $pr [expr {-$pi}]] {expr {$x / $size}}]
            lappend rows [lmap x [list $oi $or $pi $pr] {expr {$x / $size}}]
            lappend rhs [expr {[lindex $b 0] / $size}] [expr {[lindex $b 1] / $size}]
        }
        lassign [least_squares $rows $rhs] yr yi gr gi
        lappend frequencies $f
        lappend admittances [list $yr $yi]
        lappend transconductances [list $gr $gi]
    }
    list $frequencies $admittances $transconductances
}

# the output node: g2 at the lowest frequency, gm2 - s cm for the second
# stage, and g2 + s co + s cb / (1 + s rb cb) for the rest, the last branch
# found by a scan of its time constant
proc model_math::fit_output {runs cc fmax} {
    variable pi
    lassign [output_admittance $runs $cc $fmax] frequencies admittances transconductances
    if {[llength $frequencies] < 8} {
        error "fewer than eight frequencies for the output node"
    }
    set g2 [lindex $admittances 0 0]

    set gm2 0.0
    set numerator 0.0
    set denominator 0.0
    foreach f $frequencies gm $transconductances {
        set gm2 [expr {$gm2 + [lindex $gm 0]}]
        set w [expr {2 * $pi * $f}]
        set numerator [expr {$numerator - $w * [lindex $gm 1]}]
        set denominator [expr {$denominator + $w * $w}]
    }
    set gm2 [expr {$gm2 / [llength $frequencies]}]
    set cm [expr {$numerator / $denominator}]

    set best ""
    for {set step 0} {$step <= 240} {incr step} {
        set tau [expr {1e-9 * 10 ** ($step / 60.0)}]
        set rows {}
        set rhs {}
        foreach f $frequencies y $admittances {
            set w [expr {2 * $pi * $f}]
            set x [expr {$w * $tau}]
            set size [cabs [list [expr {[lindex $y 0] - $g2}] [lindex $y 1]]]
            if {!($size > 0)} {
                continue
            }
            # y - g2 = s co + gb s tau / (1 + s tau)
            lappend rows [list 0.0 [expr {$x * $x / (1 + $x * $x) / $size}]]
            lappend rhs [expr {([lindex $y 0] - $g2) / $size}]
            lappend rows [list [expr {$w / $size}] [expr {$x / (1 + $x * $x) / $size}]]
            lappend rhs [expr {[lindex $y 1] / $size}]
        }
        lassign [least_squares $rows $rhs] co gb
        set error 0.0
        foreach row $rows b $rhs {
            set error [expr {$error + ([lindex $row 0] * $co + [lindex $row 1] * $gb - $b) ** 2}]
        }
        if {$gb > 0 && ($best eq "" || $error < [lindex $best 0])} {
            set best [list $error $tau $co $gb]
        }
    }
    if {$best eq ""} {
        error "no bias branch fits the output admittance"
    }
    lassign $best - tau co gb
    dict create ro2 [expr {1.0 / $g2}] gm2 $gm2 cm $cm co $co \
        rb [expr {1.0 / $gb}] cb [expr {$tau * $gb}]
}

# out1 alone, the first step of fit_ac
proc model_math::fit_first_stage {runs fmax} {
    set rows {}
    set rhs {}
    foreach run $runs {
        set it [dict get $run it]
        foreach f [dict get $run frequency] vd [dict get $run vd] v1 [dict get $run v1] \
                vz [dict get $run vz] vo [dict get $run vo] {
            if {$f > $fmax} {
                continue
            }
            lassign [complex_rows [list $v1 [jw $f $v1] [jw $f [csub $vz $vo]] $vd] \
                [list $it 0.0]] r0 b0 r1 b1
            lappend rows $r0 $r1
            lappend rhs $b0 $b1
        }
    }
    lassign [least_squares $rows $rhs] g1 c1 cc gm1
    if {!($gm1 > 0)} {
        error "fitted gm1 is $gm1, not positive"
    }
    dict create g1 $g1 c1 $c1 cc $cc gm1 $gm1
}

# relative slope and curvature of gm1 against the common mode, from three
# levels given as {common_mode gm1}, about the middle one
proc model_math::fit_common_mode {levels} {
    if {[llength $levels] != 3} {
        error "[llength $levels] common-mode levels, not three"
    }
    set levels [lsort -real -index 0 $levels]
    lassign $levels low middle high
    lassign $middle c0 g0
    set xs {}
    set ys {}
    foreach level [list $low $high] {
        lassign $level c g
        lappend xs [expr {$c - $c0}]
        lappend ys [expr {$g / $g0 - 1}]
    }
    lassign $xs x1 x2
    lassign $ys y1 y2
    if {!($x1 < 0 && $x2 > 0)} {
        error "common-mode levels do not lie on both sides of $c0"
    }

    # y = k1 x + k2 x^2 through both points
    set k2 [expr {($y2 / $x2 - $y1 / $x1) / ($x2 - $x1)}]
    set k1 [expr {$y1 / $x1 - $k2 * $x1}]
    dict create vcm0 $c0 k1 $k1 k2 $k2
}

# frequency at which the magnitude of gain crosses 1 downwards, interpolated
# in log frequency and dB
proc model_math::unity_crossing {frequencies gains} {
    set previous ""
    foreach f $frequencies gain $gains {
        set db [expr {20 * log10([cabs $gain])}]
        if {$previous ne ""} {
            lassign $previous fp dbp
            if {$dbp >= 0 && $db < 0} {
                set x [expr {$dbp / ($dbp - $db)}]
                return [expr {10 ** (log10($fp) + $x * (log10($f) - log10($fp)))}]
            }
        }
        set previous [list $f $db]
    }
    error "the gain does not cross unity"
}

# static curve

# the abscissa where a monotonic sampled curve crosses level
proc model_math::crossing {xs ys level} {
    foreach x0 [lrange $xs 0 end-1] x1 [lrange $xs 1 end] y0 [lrange $ys 0 end-1] y1 [lrange $ys 1 end] {
        if {($y0 - $level) * ($y1 - $level) <= 0 && $y0 != $y1} {
            return [expr {$x0 + ($level - $y0) * ($x1 - $x0) / ($y1 - $y0)}]
        }
    }
    error "the curve does not reach $level"
}

# polynomial coefficients a0 to a<order> of y against x, by least squares in
# x scaled to its largest magnitude
proc model_math::fit_polynomial {xs ys order} {
    if {[llength $xs] != [llength $ys]} {
        error "[llength $xs] abscissas for [llength $ys] values"
    }
    if {[llength $xs] <= $order} {
        error "[llength $xs] points for a polynomial of order $order"
    }
    set span 0.0
    foreach x $xs {
        set span [expr {max($span, abs($x))}]
    }
    if {!($span > 0)} {
        error "no spread in the abscissas"
    }
    set rows {}
    foreach x $xs {
        set t [expr {$x / $span}]
        set row {}
        for {set n 0} {$n <= $order} {incr n} {
            lappend row [expr {$t ** $n}]
        }
        lappend rows $row
    }
    set result {}
    set n 0
    foreach c [least_squares $rows $ys] {
        lappend result [expr {$c / $span ** $n}]
        incr n
    }
    return $result
}

proc model_math::polynomial {coefficients x} {
    set y 0.0
    foreach c [lreverse $coefficients] {
        set y [expr {$y * $x + $c}]
    }
    return $y
}

# the second stage: out, with its load current ie, against out1 forced;
# the open-circuit curve is out + ro2 ie against u = avdd - out1 - vsgq,
# where vsgq puts the loaded out at level
proc model_math::fit_curve {out1s outs ies avdd ro2 level low high order} {
    set vsgq [expr {$avdd - [crossing $out1s $outs $level]}]
    set us {}
    set curve {}
    foreach v1 $out1s vo $outs ie $ies {
        if {$vo >= $low && $vo <= $high} {
            lappend us [expr {$avdd - $v1 - $vsgq}]
            lappend curve [expr {$vo + $ro2 * $ie}]
        }
    }
    if {[llength $us] < 4 * $order} {
        error "only [llength $us] points of the transfer lie between $low and $high V"
    }
    set coefficients [fit_polynomial $us $curve $order]
    set worst 0.0
    foreach u $us y $curve {
        set worst [expr {max($worst, abs([polynomial $coefficients $u] - $y))}]
    }
    dict create vsgq $vsgq coefficients $coefficients \
        umin [tcl::mathfunc::min {*}$us] umax [tcl::mathfunc::max {*}$us] error $worst
}

# noise

# white and flicker parts of an input noise density in V/rtHz between fmin
# and fmax, fitted to the power density w + k / f in relative error
proc model_math::fit_noise {frequencies densities fmin fmax} {
    set rows {}
    set rhs {}
    foreach f $frequencies density $densities {
        if {$f < $fmin || $f > $fmax} {
            continue
        }
        if {!($density > 0)} {
            error "noise density $density at $f Hz"
        }
        set power [expr {$density * $density}]
        lappend rows [list [expr {1.0 / $power}] [expr {1.0 / ($f * $power)}]]
        lappend rhs 1.0
    }
    if {[llength $rows] < 3} {
        error "fewer than three noise points between $fmin and $fmax Hz"
    }
    lassign [least_squares $rows $rhs] white flicker
    if {!($white > 0)} {
        error "fitted white noise power $white is not positive"
    }
    dict create white [expr {sqrt($white)}] flicker [expr {max(0.0, $flicker)}]
}

# trim

# current into the trim input for one code step, from the offsets at the
# ends of the code range; positive when a set bit raises the output
proc model_math::trim_unit {offsets gm1} {
    foreach code {0 63} {
        if {![dict exists $offsets $code]} {
            error "no offset at code $code"
        }
    }
    set step [expr {([dict get $offsets 63] - [dict get $offsets 0]) / 63.0}]
    if {!($step > 0)} {
        error "offset step $step V: a set bit does not raise the output"
    }
    dict create step $step unit [expr {$gm1 * $step}]
}
