# run by make in build/layout/sampling_latch, where the .mag files and the GDS land

set here [file dirname [file normalize [info script]]]
source [file join $here netlist.tcl]
source [file join $here stages.tcl]

namespace eval latch {
    # track pitch on metal2 and metal3, column gap in the strongarm, space
    # between blocks
    variable pitch 0.6
    variable column_gap 1.4
    variable block_gap 1.5
}

proc latch::snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc latch::rect {layer x1 y1 x2 y2} {
    box values [latch::snap [expr {min($x1, $x2)}]] [latch::snap [expr {min($y1, $y2)}]] \
        [latch::snap [expr {max($x1, $x2)}]] [latch::snap [expr {max($y1, $y2)}]]
    paint $layer
}

proc latch::hwire {layer y x1 x2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    latch::rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc latch::vwire {layer x y1 y2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    latch::rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

# a cut from metal FROM to metal TO at x y, with a pad on every metal
# between; small pads lie along their layer's tracks, metal2 across and
# metal3 up unless FLAT, long enough for the layer's least area
proc latch::via {x y from to {size 0.2} {flat 0}} {
    set h [expr {$size / 2.0}]
    for {set k $from} {$k <= $to} {incr k} {
        set px [expr {$h + 0.1}]
        set py $px
        if {$size < 0.3 && ($k == 2 || ($k == 3 && $flat))} { set px 0.25; set py 0.15 }
        if {$size < 0.3 && $k == 3 && !$flat} { set px 0.15; set py 0.25 }
        if {$size < 0.3 && $k >= 4} { set px 0.25; set py [expr {$flat ? 0.15 : 0.25}] }
        latch::rect metal$k [expr {$x - $px}] [expr {$y - $py}] [expr {$x + $px}] [expr {$y + $py}]
    }
    for {set k $from} {$k < $to} {incr k} {
        latch::rect via$k [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
}

# a tie strip of diffusion, contacts and metal1
proc latch::tie {diff contact x1 y1 x2 y2} {
    foreach layer [list $diff metal1] {
        latch::rect $layer $x1 $y1 $x2 $y2
    }
    if {$x2 - $x1 > $y2 - $y1} {
        set yc [expr {($y1 + $y2) / 2.0}]
        latch::rect $contact [expr {$x1 + 0.3}] [expr {$yc - 0.08}] [expr {$x2 - 0.3}] [expr {$yc + 0.08}]
    } else {
        set xc [expr {($x1 + $x2) / 2.0}]
        latch::rect $contact [expr {$xc - 0.08}] [expr {$y1 + 0.3}] [expr {$xc + 0.08}] [expr {$y2 - 0.3}]
    }
}

# the width of a device's diffusion, as the generator draws it
proc latch::span {l nf} {
    set rules $sg13g2::ruleset
    set edge [expr {[dict get $rules diff_surround] + [dict get $rules contact_size] / 2.0}]
    return [expr {2 * $edge + $nf * ($l + 2 * [dict get $rules gate_to_diffcont])}]
}

# one kit device centred on x with its diffusion's lower edge on y, gate
# pads on top, below or both; it is drawn far above and moved in, so that
# nothing else lies in its box
proc latch::device {model name x y w l nf pads} {
    set width [latch::span $l $nf]
    set x1 [expr {$x - $width / 2.0}]
    if {$pads eq "both"} {
        box values $x1 [expr {$y + 1000}] $x1 [expr {$y + 1000}]
        magic::gencell sg13g2::$model $name w $w l $l nf $nf guard 0 topc 1 botc 1 \
            viasrc 0 viadrn 0 viagate 0
        set device [dict create name $name model $model l $l nf $nf]
    } else {
        set device [stages::row $model $name $x1 [expr {$y + 1000}] $w $l $nf $pads]
    }
    set device [stages::measure $device $x1 $y]
    lassign [dict get $device diff] dx1 dy1 dx2 dy2
    if {abs($dx1 - $x1) > 0.003 || abs($dx2 - $x1 - $width) > 0.003 || abs($dy2 - $dy1 - $w) > 0.003} {
        error "sampling_latch: $name came out as [dict get $device diff]"
    }
    dict set device w $w
    return $device
}

# metal1 over a device's gate pads, carried to y; pads on top or below
proc latch::gate_bar {device y} {
    lassign [dict get $device pads] p1 p2
    lassign [dict get $device diff] - d1 - d2
    set half [expr {[dict get $device l] / 2.0 - 0.02}]
    set gates [dict get $device gates]
    set x1 [expr {[lindex $gates 0] - $half}]
    set x2 [expr {[lindex $gates end] + $half}]
    if {$p1 > $d2} {
        latch::rect metal1 $x1 [expr {$p1 - 0.025}] $x2 [expr {max($p2 + 0.025, $y)}]
    } else {
        latch::rect metal1 $x1 [expr {min($p1 - 0.025, $y)}] $x2 [expr {$p2 + 0.025}]
    }
}

# a strip's metal1 carried past the diffusion to y
proc latch::strip_to {device k y} {
    set x [lindex [dict get $device strips] $k]
    lassign [dict get $device diff] - d1 - d2
    if {$y > $d2} {
        latch::rect metal1 [expr {$x - 0.13}] [expr {$d2 - 0.3}] [expr {$x + 0.13}] $y
    } else {
        latch::rect metal1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$d1 + 0.3}]
    }
}

proc latch::strip_x {device k} {
    return [lindex [dict get $device strips] $k]
}

proc latch::centre {device} {
    lassign [dict get $device diff] x1 - x2
    return [expr {($x1 + $x2) / 2.0}]
}

# preamplifier: the pair in ABBA finger pairs between dummies, the tail to
# their right, all in one substrate ring; the axis x = 0 is the pair's
# centre, and the outputs leave on metal4 at -riser and +riser
proc latch::preamp {devices riser} {
    variable ::stages::ring
    variable ::stages::clear
    variable ::stages::gap
    variable ::stages::pin
    foreach key {model w l ng} {
        if {[dict get [netlist::find $devices XM1] $key] ne [dict get [netlist::find $devices XM2] $key]} {
            error "sampling_latch: XM1 and XM2 differ in $key"
        }
    }
    set m1 [netlist::find $devices XM1]
    set m3 [netlist::find $devices XM3]
    set ng [dict get $m1 ng]
    if {$ng % 2} { error "sampling_latch: the pair's fingers go in pairs about a drain" }

    # gate straps: inm under the row, inp over it, so that each output's
    # band lies beside one input alike
    set wp [expr {[dict get $m1 w] / $ng}]
    set lp [dict get $m1 l]
    set gy(inm) [list 2.0 [expr {2.0 + $gap}]]
    set y0 [expr {[lindex $gy(inm) 1] + 1.6}]
    set gy(inp) [list [expr {$y0 + $wp + 0.9}] [expr {$y0 + $wp + 0.9 + $gap}]]
    set pair [latch::device sg13_hv_nmos pair 0 $y0 $wp $lp [expr {2 * $ng}] both]
    lassign [dict get $pair diff] px1 py1 px2 py2
    set dummy [latch::span $lp 1]
    set left [latch::device sg13_hv_nmos dummy_left [expr {$px1 - 0.8 - $dummy / 2.0}] $y0 $wp $lp 1 both]
    set right [latch::device sg13_hv_nmos dummy_right [expr {$px2 + 0.8 + $dummy / 2.0}] $y0 $wp $lp 1 both]
    set wt [expr {[dict get $m3 w] / [dict get $m3 ng]}]
    set tail_span [latch::span [dict get $m3 l] [dict get $m3 ng]]
    set tail [latch::device sg13_hv_nmos tail [expr {[lindex [dict get $right diff] 2] + 1.5 + $tail_span / 2.0}] \
        $y0 $wt [dict get $m3 l] [dict get $m3 ng] bottom]
    set strips [dict get $pair strips]
    if {$riser + 0.8 > [lindex $strips end]} {
        error "sampling_latch: the output risers at +-$riser miss the pair"
    }

    # substrate ring on the vss rail
    set top [expr {max([lindex [dict get $tail diff] 3] + $clear, [lindex $gy(inp) 1] + 0.6)}]
    set x1 [expr {[lindex [dict get $left diff] 0] - $clear - $ring}]
    set x2 [expr {[lindex [dict get $tail diff] 2] + $clear + $ring}]
    lassign [stages::ring hvpsd hvpsc $x1 0.75 $x2 [expr {$top + $ring}]] - - - ny2
    # the cuts stop 0.6 um short of the ring's end, since the last 1 um cut
    # may otherwise overhang it
    stages::rail_vias $x1 [expr {$x2 - 0.6}] 1.0

    # pair in ABBA order by finger pairs; A is XM2 (inm, drains on amp_p),
    # B is XM1 (inp, drains on amp_n); even strips are the tail
    foreach net {inp inm amp_n amp_p} { set use($net) {} }
    for {set j 0} {$j < $ng} {incr j} {
        set a [expr {$j % 4 == 0 || $j % 4 == 3}]
        lappend use([expr {$a ? "inm" : "inp"}]) [expr {2 * $j}] [expr {2 * $j + 1}]
        lappend use([expr {$a ? "amp_p" : "amp_n"}]) [expr {2 * $j + 1}]
    }

    # bands over the pair, bottom to top amp_n tail amp_p, so that both
    # outputs lie beside the tail alike
    set h [expr {($py2 - $py1 - 2 * $gap) / 3.0}]
    foreach net {amp_n tail amp_p} i {0 1 2} {
        set band($net) [list [expr {$py1 + $i * ($h + $gap)}] [expr {$py1 + $i * ($h + $gap) + $h}]]
    }
    for {set k 0} {$k < [llength $strips]} {incr k 2} {
        stages::strip_via [lindex $strips $k] {*}$band(tail)
    }
    foreach net {amp_n amp_p} {
        foreach k $use($net) { stages::strip_via [lindex $strips $k] {*}$band($net) }
    }
    set xl [latch::centre $left]
    set xr [latch::centre $right]
    set sx1 [expr {[lindex $strips 0] - 0.3}]
    set sx2 [expr {[lindex $strips end] + 0.3}]
    set tstrips [dict get $tail strips]
    stages::rect metal2 $sx1 [lindex $band(tail) 0] [expr {[lindex $tstrips end] + 0.3}] [lindex $band(tail) 1]
    foreach net {amp_n amp_p} {
        stages::rect metal2 $sx1 [lindex $band($net) 0] $sx2 [lindex $band($net) 1]
    }

    # tail: drains on the tail band, sources up to the ring; the unit
    # fingers are shorter than the pair, so their drains rise to the band
    set rise [expr {[lindex $band(tail) 1] > [lindex [dict get $tail diff] 3]}]
    for {set k 0} {$k < [llength $tstrips]} {incr k} {
        if {$k % 2} {
            if {$rise} {
                stages::strip_extend $tail $k [lindex $band(tail) 1]
            }
            stages::strip_via [lindex $tstrips $k] {*}$band(tail)
        } else {
            stages::strip_extend $tail $k $ny2
        }
    }
    lassign [stages::gate_metal $tail [stages::fingers [dict get $m3 ng]] [expr {$pin + 0.4}]] by1
    set nx [expr {[lindex [dict get $tail diff] 2] - $pin}]
    set nbias [list $nx $by1 [expr {$nx + $pin}] [expr {$by1 + $pin}]]
    stages::rect metal2 {*}$nbias
    stages::rect via1 [expr {$nx + 0.3}] [expr {$by1 + 0.3}] [expr {$nx + $pin - 0.3}] [expr {$by1 + $pin - 0.3}]

    stages::dummy $left $ny2
    stages::dummy $right $ny2

    # gate stubs from the pads below to inm's strap and from those above to
    # inp's; inm's pin under the left dummy, inp's over the right one
    set gates [dict get $pair gates]
    lassign [dict get $pair pads] pad_low pad_high
    set below [dict replace $pair pads [list $pad_low [expr {$pad_low + 0.16}]]]
    set above [dict replace $pair pads [list [expr {$pad_high - 0.16}] $pad_high]]
    foreach net {inm inp} side [list $below $above] {
        lassign $gy($net) g1 g2
        if {$net eq "inm"} {
            set depth [expr {$pad_low + 0.16 + 0.025 - $g1}]
        } else {
            set depth [expr {$g2 - ($pad_high - 0.16) + 0.025}]
        }
        stages::gate_metal $side $use($net) $depth 0
        foreach k $use($net) {
            set gx [lindex $gates $k]
            stages::rect via1 [expr {$gx - 0.3}] [expr {$g1 + 0.2}] [expr {$gx + 0.3}] [expr {$g2 - 0.2}]
        }
        stages::rect metal2 [expr {[lindex $gates 0] - 0.6}] $g1 [expr {[lindex $gates end] + 0.6}] $g2
    }
    lassign $gy(inm) g1 g2
    set inm [list [expr {$xl - $pin / 2}] $g1 [expr {$xl + $pin / 2}] [expr {$g1 + $pin}]]
    stages::rect metal2 [lindex $inm 0] $g1 [lindex $gates 0] $g2
    lassign $gy(inp) g1 g2
    set inp [list [expr {$xr - $pin / 2}] [expr {$g1 - 0.3}] [expr {$xr + $pin / 2}] $g2]
    stages::rect metal2 [lindex $gates end] $g1 [lindex $inp 2] $g2

    # outputs up on metal4, both from amp_n's band, so that each crosses
    # the tail band and the other output's band once
    set low [expr {[lindex $band(amp_n) 0] + $h / 2.0}]
    foreach net {amp_n amp_p} x [list [expr {-$riser}] $riser] {
        set yc [expr {[lindex $band($net) 0] + $h / 2.0}]
        latch::via $x $yc 2 4 0.6
        latch::vwire metal4 $x $low $yc 0.8
    }

    return [dict create x1 $x1 x2 $x2 t0 $top amp_y $low inm $inm inp $inp nbias $nbias \
        inm_strap $gy(inm)]
}

# strongarm with its two output inverters and the SR latch, mirror images
# about x = 0: nmos in one row with pads on top, pmos in one row with pads
# below, gate tracks between them on metal2, strip tracks outside the rows
# on metal2, and metal3 risers between the three
proc latch::columns {} {
    # column: nmos, its strips left to right, pmos, its strips, gate plan
    set right {
        R0 {} {} XM13 {side_a avdd} {p clk}
        R1 XM5 {sa_tail side_a sa_tail} XM11 {avdd latch_a} {n amp_p p clk}
        R2 XM7 {side_a latch_a} XM9 {avdd latch_a} {join latch_b}
        R3 XM16 {set vss} XM15 {set avdd} {join latch_a}
        R4 XM25 {vss qb} XM23 {avdd qb_stack} {join set}
        R5 XM26 {vss qb} XM24 {qb_stack qb} {join q}
    }
    set swap {side_a side_b latch_a latch_b set reset amp_p amp_n q qb q_stack qb_stack
        XM5 XM6 XM7 XM8 XM9 XM10 XM11 XM12 XM13 XM14 XM15 XM17 XM16 XM18
        XM19 XM23 XM20 XM24 XM21 XM25 XM22 XM26}
    set swap [dict create {*}$swap {*}[lreverse $swap]]
    set left {}
    foreach {name n ns p ps gate} $right {
        set mirrored [list L[string index $name 1]]
        foreach words [list $n $ns $p $ps $gate] reverse {0 1 0 1 0} {
            set words [lmap w $words {expr {[dict exists $swap $w] ? [dict get $swap $w] : $w}}]
            lappend mirrored [expr {$reverse ? [lreverse $words] : $words}]
        }
        set left [concat $mirrored $left]
    }
    return [concat $left {C XM4 {vss sa_tail vss} {} {} {n clk}} $right]
}

# column centres outward from the axis, from the devices' widths
proc latch::centres {devices} {
    variable column_gap
    set spans {}
    foreach {name n ns p ps gate} [latch::columns] {
        set span 0
        foreach device [list $n $p] {
            if {$device eq ""} { continue }
            set d [netlist::find $devices $device]
            set span [expr {max($span, [latch::span [dict get $d l] [dict get $d ng]])}]
        }
        dict set spans $name $span
    }
    set sizes {}
    foreach {name n ns p ps gate} [latch::columns] {
        dict set sizes $name [lmap device [list $n $p] {
            expr {$device eq "" ? "" : [dict remove [netlist::find $devices $device] name nets]}
        }]
    }
    set centre [dict create C 0.0]
    set edge [expr {[dict get $spans C] / 2.0}]
    foreach k {0 1 2 3 4 5} {
        if {[dict get $sizes R$k] ne [dict get $sizes L$k]} {
            error "sampling_latch: the devices of columns R$k and L$k differ in size"
        }
        set w [dict get $spans R$k]
        set x [expr {$edge + $column_gap + $w / 2.0}]
        dict set centre R$k $x
        dict set centre L$k [expr {-$x}]
        set edge [expr {$x + $w / 2.0}]
    }
    return $centre
}

# the gate track of a net at x; each latch node's track lies on g3 on its
# own side of the axis and on g2 across it, so that both see the same
# neighbours, and they change over at the axis
proc latch::gate_track {net x} {
    switch -- $net {
        latch_a { return [expr {$x > 0 ? "g3" : "g2"}] }
        latch_b { return [expr {$x < 0 ? "g3" : "g2"}] }
        clk { return g0 }
        default { return g1 }
    }
}

proc latch::strongarm {devices t0} {
    variable ::stages::ring
    variable ::stages::clear
    variable pitch
    set columns [latch::columns]
    set centre [latch::centres $devices]

    # a check that each device's strips and gate are its own
    set wide(n) 0
    set wide(p) 0
    foreach {name n ns p ps gate} $columns {
        foreach side {n p} device [list $n $p] nets [list $ns $ps] {
            if {$device eq ""} { continue }
            set d [netlist::find $devices $device]
            lassign [dict get $d nets] drain g source bulk
            set fingers [dict get $d ng]
            if {[llength $nets] != $fingers + 1 || [lsort -unique $nets] ne [lsort -unique [list $drain $source]]} {
                error "sampling_latch: $device has nets [dict get $d nets], drawn with strips $nets"
            }
            set plan [dict create {*}$gate]
            if {[dict exists $plan join]} {
                set want [dict get $plan join]
            } else {
                set want [dict get $plan $side]
            }
            if {$g ne $want} { error "sampling_latch: $device gate is $g, drawn as $want" }
            set wide($side) [expr {max($wide($side), [dict get $d w] / $fingers)}]
        }
    }

    # strip tracks under the nmos row, q and qb lowest, away from the
    # latch nodes
    set level(n4) [expr {$t0 + $ring + 0.55}]
    foreach k {3 2 1} {
        set level(n$k) [expr {$level(n[expr {$k + 1}]) + $pitch}]
    }
    set yn [expr {$level(n1) + 0.55}]

    # gate tracks: the input pair's stacks, the clock, then set, reset, q
    # and qb, which leave the centre free, and the latch nodes
    set level(amp) [expr {$yn + $wide(n) + 0.45}]
    for {set k 0} {$k <= 3} {incr k} {
        set level(g$k) [expr {$level(amp) + ($k + 1) * $pitch}]
    }
    set yp [expr {$level(g3) + 0.75}]
    set level(p1) [expr {$yp + $wide(p) + 0.45}]
    set ytie [expr {$level(p1) + 0.75}]
    set cross 1.0

    # devices and their strips; terminals collect what each track joins
    set terminals {}
    set strips {}
    set x_min 0
    set x_max 0
    foreach {name n ns p ps gate} $columns {
        set plan [dict create {*}$gate]
        set cx [dict get $centre $name]
        foreach side {n p} model {sg13_hv_nmos sg13_hv_pmos} device [list $n $p] nets [list $ns $ps] \
            y [list $yn $yp] pads {top bottom} {
            if {$device eq ""} { continue }
            set d [netlist::find $devices $device]
            set fingers [dict get $d ng]
            set placed [latch::device $model [string tolower $device] $cx $y \
                [expr {[dict get $d w] / $fingers}] [dict get $d l] $fingers $pads]
            dict set strips $device [dict get $placed strips]
            lassign [dict get $placed diff] dx1 - dx2
            set x_min [expr {min($x_min, $dx1)}]
            set x_max [expr {max($x_max, $dx2)}]
            for {set k 0} {$k <= $fingers} {incr k} {
                set net [lindex $nets $k]
                set sx [latch::strip_x $placed $k]
                if {$net eq "vss"} {
                    latch::strip_to $placed $k [expr {$t0 + $ring / 2.0}]
                } elseif {$net eq "avdd"} {
                    latch::strip_to $placed $k [expr {$ytie + $ring / 2.0}]
                } else {
                    set region [expr {$side eq "p" ? "p1" : ($net eq "sa_tail" ? "n2" : "n1")}]
                    set ty $level($region)
                    latch::strip_to $placed $k [expr {$side eq "p" ? $ty + 0.15 : $ty - 0.15}]
                    latch::via $sx $ty 1 2
                    dict lappend terminals $net [list $region $sx]
                }
            }

            # gates
            if {[dict exists $plan join]} {
                set net [dict get $plan join]
                set gy $level([latch::gate_track $net $cx])
                latch::gate_bar $placed [expr {$side eq "n" ? $gy + 0.2 : $gy - 0.2}]
                if {$side eq "n"} {
                    latch::via $cx $gy 1 2
                    dict lappend terminals $net [list [latch::gate_track $net $cx] $cx]
                }
            } elseif {[dict get $plan $side] in {amp_p amp_n}} {
                latch::gate_bar $placed [expr {$level(amp) + 0.15}]
                latch::via $cx $level(amp) 1 4
            } else {
                set net [dict get $plan $side]
                set gy $level([latch::gate_track $net $cx])
                lassign [dict get $placed pads] q1 q2
                if {$side eq "n"} {
                    latch::gate_bar $placed [expr {$q2 + 0.3}]
                    latch::rect metal1 [expr {$cx - 0.15}] $q2 [expr {$cx + 0.15}] [expr {$gy + 0.2}]
                } else {
                    latch::gate_bar $placed [expr {$gy - 0.2}]
                }
                latch::via $cx $gy 1 2
                dict lappend terminals $net [list [latch::gate_track $net $cx] $cx]
            }
        }
    }

    # metal3 risers at the strip that sets their x; q and qb also reach
    # their own track below the rows, and rise again under the far gates
    set risers {}
    foreach {net device k} {latch_a XM7 1 latch_b XM8 0 side_a XM13 0 side_b XM14 1
        set XM16 0 reset XM18 1 q XM22 0 qb XM26 1} {
        dict set risers $net [lindex [dict get $strips $device] $k]
    }
    set extra [list q n3 qb n4]
    dict for {net x} $risers {
        set regions [lsort -unique [lmap t [dict get $terminals $net] {lindex $t 0}]]
        if {$net in {q qb}} {
            set regions [lsearch -all -inline -not $regions g1]
            lappend regions [dict get $extra $net]
        }
        if {$net in {latch_a latch_b}} {
            set regions [list n1 p1 [latch::gate_track $net $x]]
        }
        set ys [lmap r $regions {set level($r)}]
        latch::vwire metal3 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
        foreach r $regions {
            latch::via $x $level($r) 2 3
            dict lappend terminals $net [list $r $x]
        }
    }
    foreach net {q qb} side {R5 L5} region {n3 n4} sign {-1 1} {
        set x [expr {[dict get $centre $side] + $sign * 0.1}]
        latch::vwire metal3 $x $level($region) $level(g1)
        latch::via $x $level($region) 2 3
        latch::via $x $level(g1) 2 3
        dict lappend terminals $net [list $region $x] [list g1 $x]
    }

    # the latch tracks change over at the axis, latch_a on metal4 and
    # latch_b on metal5, both between the same two points through the same
    # stacks; a crossing on metal3 or with unequal stacks loaded one node
    # more than the other
    foreach net {latch_a latch_b} top {4 5} {
        set from [latch::gate_track $net -1]
        set to [latch::gate_track $net 1]
        latch::via [expr {-$cross}] $level($from) 2 5 0.2 1
        latch::via $cross $level($to) 2 5 0.2 1
        latch::hwire metal$top $level($from) [expr {-$cross}] 0
        latch::vwire metal$top 0 $level($from) $level($to)
        latch::hwire metal$top $level($to) 0 $cross
        dict lappend terminals $net [list $from [expr {-$cross}]] [list $to $cross]
    }

    # clock on the axis from the bottom edge, over the pair's centre, up to
    # its gate track below the latch nodes' tracks
    latch::vwire metal3 0 0 $level(g0)
    latch::via 0 $level(g0) 2 3

    # tracks: one per net and region, across all its terminals
    set used {}
    dict for {net list} $terminals {
        set by_region {}
        foreach t $list { dict lappend by_region [lindex $t 0] [lindex $t 1] }
        dict for {region xs} $by_region {
            set a [tcl::mathfunc::min {*}$xs]
            set b [tcl::mathfunc::max {*}$xs]
            foreach u $used {
                lassign $u r other ua ub
                if {$r eq $region && $other ne $net && $a < $ub + 0.65 && $b > $ua - 0.65} {
                    error "sampling_latch: tracks of $net and $other meet on $region"
                }
            }
            lappend used [list $region $net $a $b]
            latch::hwire metal2 $level($region) $a $b
        }
    }

    # ties: a substrate U open to the top, an nwell tie U open below
    set x1 [expr {$x_min - $clear - $ring}]
    set x2 [expr {$x_max + $clear + $ring}]
    set ptop [expr {$yn + $wide(n) + 0.3}]
    latch::tie hvpsd hvpsc $x1 $t0 $x2 [expr {$t0 + $ring}]
    latch::tie hvpsd hvpsc $x1 $t0 [expr {$x1 + $ring}] $ptop
    latch::tie hvpsd hvpsc [expr {$x2 - $ring}] $t0 $x2 $ptop
    set nbottom [expr {$yp - 0.3}]
    latch::tie hvnsd hvnsc $x1 $ytie $x2 [expr {$ytie + $ring}]
    latch::tie hvnsd hvnsc $x1 $nbottom [expr {$x1 + $ring}] [expr {$ytie + $ring}]
    latch::tie hvnsd hvnsc [expr {$x2 - $ring}] $nbottom $x2 [expr {$ytie + $ring}]
    latch::rect nwell [expr {$x1 - 0.65}] [expr {$yp - 1.0}] [expr {$x2 + 0.65}] [expr {$ytie + $ring + 0.65}]
    stages::rail_vias $x1 $x2 [expr {$ytie + $ring / 2.0}]

    return [dict create x1 $x1 x2 $x2 tie $ytie top [expr {$ytie + $ring + 0.65}] \
        q_y $level(n3) q_x [dict get $risers q]]
}

# the two loads as series units of one rppd array, interleaved A B B A with
# a dummy at each end; A is the amp_p string, B the amp_n string
proc latch::loads {devices y0} {
    set strings {amp_p {} amp_n {}}
    foreach device $devices {
        if {[dict get $device model] ne "rppd"} { continue }
        lassign [dict get $device nets] a b
        set out [expr {[regexp {^(amp_p|load_p)} $a] || [regexp {^(amp_p|load_p)} $b] ? "amp_p" : "amp_n"}]
        dict lappend strings $out $device
    }
    set units [concat {*}[dict values $strings]]
    set sizes [lsort -unique [lmap d $units {list [dict get $d w] [dict get $d l]}]]
    set count [llength [dict get $strings amp_p]]
    if {[llength $sizes] != 1 || $count != [llength [dict get $strings amp_n]] || $count % 4} {
        error "sampling_latch: the loads must be two strings of equal rppd units, a multiple of four each"
    }
    foreach {out list} $strings {
        set ends {}
        foreach d $list { foreach net [lrange [dict get $d nets] 0 1] { dict incr ends $net } }
        set open [lsort [dict keys [dict filter $ends value 1]]]
        if {$open ne [lsort [list avdd $out]]} {
            error "sampling_latch: the $out load is no series string from avdd (ends $open)"
        }
    }
    lassign [lindex $sizes 0] w l
    set nx [expr {2 * $count + 2}]
    set xs {}

    box values 0 [expr {$y0 + 1000}] 0 [expr {$y0 + 1000}]
    magic::gencell sg13g2::rppd loads w $w l $l nx $nx bar 0
    select cell loads
    lassign [stages::extent [box values] psubdiff] g1 - g3
    set bbox [stages::move_to loads psubdiff [latch::snap [expr {-($g3 - $g1) / 2.0}]] $y0]
    set guard [stages::extent $bbox psubdiff]
    set body [stages::extent $bbox ppolyres]
    set cuts [stages::extent $bbox via1]
    lassign $body b1 - b3
    set step [expr {($b3 - $b1 - $w) / ($nx - 1)}]
    set size [expr {[lindex $cuts 2] - [lindex $cuts 0] - ($nx - 1) * $step}]
    set bottom [expr {[lindex $cuts 1] + $size / 2.0}]
    set top [expr {[lindex $cuts 3] - $size / 2.0}]
    for {set k 0} {$k < $nx} {incr k} {
        lappend xs [expr {$b1 + $w / 2.0 + $k * $step}]
    }

    # the kit's DRC and LVS see a resistor only under EXTBlock
    lassign [stages::extent $bbox "poly,polycont,ppolyres"] r1 r2 r3 r4
    set extblock [list [expr {$r1 - 0.2}] [expr {$r2 - 0.2}] [expr {$r3 + 0.2}] [expr {$r4 + 0.2}]]

    # positions: dummies at both ends, A B B A between
    set a {}
    set b {}
    for {set i 0} {$i < 2 * $count} {incr i} {
        lappend [expr {$i % 4 == 0 || $i % 4 == 3 ? "a" : "b"}] [expr {$i + 1}]
    }

    # series joins alternate ends, so both ends of a string are at the bottom;
    # neighbours join on metal2, the others on metal3 over them
    foreach string [list $a $b] {
        for {set j 0} {$j < $count - 1} {incr j} {
            set k1 [lindex $string $j]
            set k2 [lindex $string [expr {$j + 1}]]
            set y [expr {$j % 2 ? $bottom : $top}]
            if {$k2 - $k1 == 1} {
                latch::hwire metal2 $y [lindex $xs $k1] [lindex $xs $k2] 0.36
            } else {
                latch::via [lindex $xs $k1] $y 2 3
                latch::via [lindex $xs $k2] $y 2 3
                latch::hwire metal3 $y [lindex $xs $k1] [lindex $xs $k2]
            }
        }
    }

    # dummies tied to the guard at both ends; their pads alone are under
    # the least metal2 area
    foreach k [list 0 [expr {$nx - 1}]] dir {-1 1} {
        set x [lindex $xs $k]
        foreach y [list $bottom $top] {
            latch::rect metal1 $x [expr {$y - 0.145}] [expr {$x + $dir * 0.85}] [expr {$y + 0.145}]
            latch::rect metal2 [expr {$x - 0.18}] [expr {$y - 0.25}] [expr {$x + 0.18}] [expr {$y + 0.25}]
        }
    }

    return [dict create guard $guard extblock $extblock bottom $bottom top $top \
        avdd [list [lindex $xs [lindex $a 0]] [lindex $xs [lindex $b end]]] \
        amp_p [lindex $xs [lindex $a end]] amp_n [lindex $xs [lindex $b 0]]]
}

# a MIM capacitor from the kit's generator, its metal5 plate's lower left on x y
proc latch::mim {name w l nx ny x y} {
    box values $x [expr {$y + 1000}] $x [expr {$y + 1000}]
    magic::gencell sg13g2::cap_cmim $name w $w l $l nx $nx ny $ny
    select cell $name
    set bbox [stages::move_to $name metal5 $x $y]
    select clear
    return [dict create plate [stages::extent $bbox metal5]]
}

# metal6 over metal5 through a cut field, with the stack below it down to
# metal FROM; the top plate's way down
proc latch::island {x y from} {
    latch::rect metal6 [expr {$x - 1.5}] [expr {$y - 1.5}] [expr {$x + 1.5}] [expr {$y + 1.5}]
    latch::rect metal5 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    latch::rect via5 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    for {set k $from} {$k < 5} {incr k} {
        latch::rect metal$k [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
        latch::rect via$k [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    }
}

proc latch::draw {} {
    variable block_gap
    units microns
    set devices [netlist::devices [file join $stages::netlists sampling_latch.spice]]
    stages::start sampling_latch

    # blocks up from the vss rail: preamplifier, strongarm, loads; the
    # outputs rise straight over the strongarm's input pair
    set riser [dict get [latch::centres $devices] R1]
    set pre [latch::preamp $devices $riser]
    set t0 [dict get $pre t0]
    set sa [latch::strongarm $devices $t0]
    set tie [dict get $sa tie]
    set y_junction [expr {$tie + 2.15}]
    set loads [latch::loads $devices [expr {$tie + 3.0}]]
    lassign [dict get $loads guard] gx1 gy1 gx2 gy2

    # output capacitors beside the loads, mirror images
    set units {}
    set counts {}
    foreach device $devices {
        if {[dict get $device model] eq "cap_cmim"} {
            set net [lindex [dict get $device nets] 0]
            dict set units $net [list [dict get $device w] [dict get $device l]]
            dict incr counts $net
        }
    }
    lassign [dict get $units amp_n] cw cl
    if {[dict get $units amp_p] ne [dict get $units amp_n] \
        || [dict get $counts amp_n] != 1 || [dict get $counts amp_p] != 1} {
        error "sampling_latch: amp_n and amp_p each need one cap_cmim of one size"
    }
    set plate [expr {$cw + 1.2}]
    set cap_y [expr {$y_junction + 2.5}]
    set cap_x [expr {$gx2 + $block_gap + $plate / 2.0}]
    set caps {}
    foreach net {amp_n amp_p} sign {-1 1} name {c11 c12} {
        set xc [expr {$sign * $cap_x}]
        dict set caps $net [latch::mim $name $cw $cl 1 1 [expr {$xc - $plate / 2.0}] $cap_y]
        dict set caps $net x $xc
    }

    # outputs: metal4 from the pair past the strongarm's gates to the
    # junction, across to the load's last unit and the capacitor's island
    foreach net {amp_n amp_p} x [list [expr {-$riser}] $riser] {
        set xc [dict get $caps $net x]
        set xu [dict get $loads $net]
        latch::vwire metal4 $x [dict get $pre amp_y] $y_junction 0.8
        latch::hwire metal4 $y_junction $xc $xu 0.8
        latch::vwire metal2 $xu [dict get $loads bottom] $y_junction 0.36
        latch::via $xu $y_junction 2 4 0.4
        latch::island $xc $y_junction 4
        lassign [dict get $caps $net plate] - p2
        latch::rect metal6 [expr {$xc - 1.5}] $y_junction [expr {$xc + 1.5}] [expr {$p2 + 2.0}]
    }

    # vcm reservoir: a column of units at the left, its top plate down to inm
    set left [expr {min([dict get $pre x1], [dict get $sa x1], -$cap_x - $plate / 2.0) - $block_gap}]
    set c1 [dict get $units inm]
    set c1_plate [expr {[lindex $c1 0] + 1.2}]
    set reservoir [latch::mim c1 {*}$c1 1 [dict get $counts inm] [expr {$left - $c1_plate}] 5.0]
    lassign [dict get $reservoir plate] r1 r2 r3 r4
    set cell_left [expr {$r1 - 0.5}]
    set cell_right [expr {max([dict get $pre x2], [dict get $sa x2], $cap_x + $plate / 2.0) + $block_gap}]
    set rx [expr {($r1 + $r3) / 2.0}]
    latch::island $rx 3.0 2
    latch::rect metal6 [expr {$rx - 1.5}] 3.0 [expr {$rx + 1.5}] [expr {$r2 + 2.0}]
    lassign [dict get $pre inm_strap] s1 s2
    latch::rect metal2 [expr {$rx - 0.8}] $s1 [lindex [dict get $pre inm] 0] $s2

    # rails; the loads' avdd ends drop to the avdd rail
    set vss [list metal2 $cell_left 0 $cell_right 1.5]
    latch::rect {*}$vss
    set avdd [list metal2 $cell_left $tie $cell_right [expr {$tie + 1.5}]]
    latch::rect {*}$avdd
    foreach x [dict get $loads avdd] {
        latch::vwire metal2 $x [dict get $loads bottom] [expr {$tie + 1.0}] 0.36
    }

    # vss: a strap over the guard's top side, the capacitors' plates up to
    # it, and a metal3 spine at the left edge down to the rail
    set strap_y1 [expr {$gy2 - 0.3}]
    set strap_y2 [expr {$gy2 + 1.2}]
    latch::rect metal1 $gx1 $strap_y1 $gx2 $gy2
    stages::rail_vias $gx1 $gx2 [expr {$gy2 - 0.15}]
    latch::rect metal2 $cell_left $strap_y1 $cell_right $strap_y2
    foreach net {amp_n amp_p} {
        set xc [dict get $caps $net x]
        lassign [dict get $caps $net plate] p1 p2 p3 p4
        latch::rect metal5 [expr {$xc - 0.6}] $p4 [expr {$xc + 0.6}] $strap_y2
        foreach cut {via2 via3 via4} {
            latch::rect $cut [expr {$xc - 0.4}] [expr {$strap_y1 + 0.3}] [expr {$xc + 0.4}] [expr {$strap_y2 - 0.3}]
        }
    }
    set spine [expr {$cell_left + 0.8}]
    set strap [expr {($strap_y1 + $strap_y2) / 2.0}]
    latch::vwire metal3 $spine 0.75 $strap 0.6
    latch::via $spine 0.75 2 3 0.3
    latch::via $spine $strap 2 3 0.3
    latch::rect metal5 $spine [expr {$r4 - 1.0}] $rx $r4
    latch::via $spine [expr {$r4 - 0.5}] 3 5 0.3

    # q from its riser to the left edge
    set qy [dict get $sa q_y]
    latch::hwire metal2 $qy $cell_left [dict get $sa q_x]
    set q [list metal2 $cell_left [expr {$qy - 0.25}] [expr {$cell_left + 1.0}] [expr {$qy + 0.25}]]

    # pair inputs and bias down to the bottom edge on metal3, the clock
    # between them on the axis
    set ports [dict create clk [list metal3 -0.5 0 0.5 2.0]]
    foreach port {inp inm nbias} {
        lassign [dict get $pre $port] a1 a2 a3 a4
        set px [expr {($a1 + $a3) / 2.0}]
        latch::via $px [expr {($a2 + $a4) / 2.0}] 2 3 0.6
        latch::vwire metal3 $px 0 [expr {($a2 + $a4) / 2.0}] 1.0
        dict set ports $port [list metal3 [expr {$px - 0.5}] 0 [expr {$px + 0.5}] 2.0]
    }

    set pins [dict create avdd [list [list metal2 $cell_left $tie [expr {$cell_left + 4.0}] [expr {$tie + 1.5}]]] \
        vss [list [list metal2 $cell_left 0 [expr {$cell_left + 4.0}] 1.5]] \
        inp [list [dict get $ports inp]] inm [list [dict get $ports inm]] \
        clk [list [dict get $ports clk]] q [list $q] nbias [list [dict get $ports nbias]]]
    dict set stages::extblock sampling_latch [list [dict get $loads extblock]]
    stages::finish sampling_latch $pins
    gds write sampling_latch.gds
    stages::add_extblock sampling_latch.gds
}

if {[catch latch::draw message]} {
    puts stderr "sampling_latch: $::errorInfo"
    exit 1
}
quit -noprompt
