namespace eval stages {
    # ring diffusion width, device to ring, strap to strap on metal2
    variable ring 0.5
    variable clear 1.0
    variable gap 0.6
    variable pin 1.5
    # cell -> EXTBlock rectangles that Magic leaves out of the GDS
    variable extblock {}
    variable netlists [file normalize [file join [file dirname [info script]] .. build xschem]]
}

proc stages::rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# the bounding box of one layer inside an area, subcells included
proc stages::extent {area type} {
    box values {*}$area
    select clear
    select area $type
    set found [select bbox]
    select clear
    return $found
}

# move an instance so that the lower left of TYPE inside it lands on x y
proc stages::move_to {name type x y} {
    select cell $name
    lassign [box values] x1 y1
    lassign [stages::extent [box values] $type] t1 t2
    select cell $name
    move to [expr {$x1 + $x - $t1}] [expr {$y1 + $y - $t2}]
    select cell $name
    set bbox [box values]
    select clear
    return $bbox
}

# one kit device as a row of fingers, its diffusion's lower left on x y,
# gate pads top or bottom.  The generator's vias are off: every strip
# keeps metal1 only, and the wiring picks its strips.
proc stages::row {model name x y w l nf pads} {
    box values $x $y $x $y
    magic::gencell sg13g2::$model $name w $w l $l nf $nf guard 0 \
        topc [expr {$pads eq "top"}] botc [expr {$pads eq "bottom"}] \
        viasrc 0 viadrn 0 viagate 0
    return [stages::measure [dict create name $name model $model l $l nf $nf] $x $y]
}

# shorten the contacts of the listed strips to LENGTH at the diffusion edge
# away from the pads, and their metal1 to the contact's width.  The edit goes
# into the row's own cell, which every row drawn alike shares.
proc stages::trim_strips {device fingers length} {
    lassign [dict get $device diff] - y1 - y2
    set surround [dict get $sg13g2::ruleset diff_surround]
    set half [expr {[dict get $sg13g2::ruleset contact_size] / 2.0}]
    if {[lindex [dict get $device pads] 0] < $y1} {
        set cut [list $y1 [expr {$y2 - $surround - $length}]]
    } else {
        set cut [list [expr {$y1 + $surround + $length}] $y2]
    }
    select cell [dict get $device name]
    edit
    foreach k $fingers {
        set x [lindex [dict get $device strips] $k]
        box values [expr {$x - 0.13}] [lindex $cut 0] [expr {$x + 0.13}] [lindex $cut 1]
        erase m1
        box values [expr {$x - 0.13}] $y1 [expr {$x - $half}] $y2
        erase m1
        box values [expr {$x + $half}] $y1 [expr {$x + 0.13}] $y2
        erase m1
    }
    select top cell
    edit
    select clear
}

# place a row anew and read back its diffusion, pads, strips and gates
proc stages::measure {device x y} {
    set diffusion [expr {[string match *pmos [dict get $device model]] ? "hvpdiff" : "hvndiff"}]
    set bbox [stages::move_to [dict get $device name] $diffusion $x $y]
    set diff [stages::extent $bbox $diffusion]
    set pads [stages::extent $bbox polycont]

    set rules $sg13g2::ruleset
    set l [dict get $device l]
    set pitch [expr {$l + 2 * [dict get $rules gate_to_diffcont]}]
    set first [expr {[lindex $diff 0] + [dict get $rules diff_surround] + [dict get $rules contact_size] / 2.0}]
    set strips {}
    set gates {}
    for {set k 0} {$k <= [dict get $device nf]} {incr k} {
        lappend strips [expr {$first + $k * $pitch}]
        lappend gates [expr {$first + ($k + 0.5) * $pitch}]
    }
    return [dict merge $device [dict create bbox $bbox diff $diff \
        pads [list [lindex $pads 1] [lindex $pads 3]] strips $strips gates [lrange $gates 0 end-1]]]
}

# metal1 over the gate pads, from the pad edge outward by depth, over the
# listed fingers: one bar when they share a net, else a stub each
proc stages::gate_metal {device fingers depth {bar 1}} {
    lassign [dict get $device pads] py1 py2
    set half [expr {[dict get $device l] / 2.0 - 0.02}]
    if {$py1 < [lindex [dict get $device diff] 1]} {
        set y1 [expr {$py2 + 0.025 - $depth}]
        set y2 [expr {$py2 + 0.025}]
    } else {
        set y1 [expr {$py1 - 0.025}]
        set y2 [expr {$py1 - 0.025 + $depth}]
    }
    set xs [lmap k $fingers {lindex [dict get $device gates] $k}]
    if {$bar} {
        stages::rect metal1 [expr {[tcl::mathfunc::min {*}$xs] - $half}] $y1 \
            [expr {[tcl::mathfunc::max {*}$xs] + $half}] $y2
    } else {
        foreach gx $xs {
            stages::rect metal1 [expr {$gx - $half}] $y1 [expr {$gx + $half}] $y2
        }
    }
    return [list $y1 $y2]
}

proc stages::fingers {count} {
    set all {}
    for {set k 0} {$k < $count} {incr k} { lappend all $k }
    return $all
}

# via1 from a strip's metal1 to a strap on metal2 between y1 and y2
proc stages::strip_via {x y1 y2} {
    stages::rect via1 [expr {$x - 0.1}] [expr {$y1 + 0.15}] [expr {$x + 0.1}] [expr {$y2 - 0.15}]
}

# a strip's metal1 carried past the diffusion to a ring side at y
proc stages::strip_extend {device k y} {
    set x [lindex [dict get $device strips] $k]
    lassign [dict get $device diff] - dy1 - dy2
    if {$y > $dy2} {
        stages::rect metal1 [expr {$x - 0.13}] [expr {$dy2 - 0.5}] [expr {$x + 0.13}] $y
    } else {
        stages::rect metal1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$dy1 + 0.5}]
    }
}

# a tie ring of diffusion, contacts and metal1; returns its inner edge
proc stages::ring {diff contact x1 y1 x2 y2} {
    variable ring
    set c1 [expr {$ring / 2.0 - 0.08}]
    set c2 [expr {$ring / 2.0 + 0.08}]
    foreach layer [list $diff metal1] {
        stages::rect $layer $x1 $y1 $x2 [expr {$y1 + $ring}]
        stages::rect $layer $x1 [expr {$y2 - $ring}] $x2 $y2
        stages::rect $layer $x1 $y1 [expr {$x1 + $ring}] $y2
        stages::rect $layer [expr {$x2 - $ring}] $y1 $x2 $y2
    }
    stages::rect $contact [expr {$x1 + 0.5}] [expr {$y1 + $c1}] [expr {$x2 - 0.5}] [expr {$y1 + $c2}]
    stages::rect $contact [expr {$x1 + 0.5}] [expr {$y2 - $c2}] [expr {$x2 - 0.5}] [expr {$y2 - $c1}]
    stages::rect $contact [expr {$x1 + $c1}] [expr {$y1 + 0.5}] [expr {$x1 + $c2}] [expr {$y2 - 0.5}]
    stages::rect $contact [expr {$x2 - $c2}] [expr {$y1 + 0.5}] [expr {$x2 - $c1}] [expr {$y2 - 0.5}]
    return [list [expr {$x1 + $ring}] [expr {$y1 + $ring}] [expr {$x2 - $ring}] [expr {$y2 - $ring}]]
}

# via1 along a ring side under its supply strap
proc stages::rail_vias {x1 x2 y} {
    for {set x [expr {$x1 + 0.5}]} {$x + 0.5 < $x2} {set x [expr {$x + 2.0}]} {
        stages::rect via1 $x [expr {$y - 0.1}] [expr {$x + 1.0}] [expr {$y + 0.1}]
    }
}

# dummy finger: metal1 over all of it, carried to the ring side at y
proc stages::dummy {device y} {
    lassign [dict get $device diff] x1 y1 x2 y2
    lassign [dict get $device pads] p1 p2
    stages::rect metal1 $x1 [expr {min($y1, $p1 - 0.05, $y)}] $x2 [expr {max($y2, $p2 + 0.05, $y)}]
}

# via stack over one rectangle from metal FROM up to metal TO
proc stages::stack {x1 y1 x2 y2 from to} {
    for {set k $from} {$k < $to} {incr k} {
        stages::rect via$k $x1 $y1 $x2 $y2
    }
}

proc stages::start {cell} {
    if {[cellname list exists $cell] eq "0"} {
        cellname create $cell
    }
    load $cell
    select top cell
    select area
    delete
    box values 0 0 0 0
}

# label the first rectangle of each port, save, and return the pins with
# the bounding box on the 5 nm grid
proc stages::finish {cell pins} {
    dict for {name rects} $pins {
        if {$name eq "keepout"} { continue }
        lassign [lindex $rects 0] layer x1 y1 x2 y2
        stages::rect $layer $x1 $y1 $x2 $y2
        label $name c $layer
        select area label
        port make
        select clear
    }
    select top cell
    dict set pins bbox [list [box values]]
    save $cell
    dict for {name rects} $pins {
        dict set pins $name [lmap rect $rects {
            lmap v $rect {expr {[string is double $v] ? round($v * 200) / 200.0 : $v}}
        }]
    }
    dict set pins bbox [lindex [dict get $pins bbox] 0]
    return $pins
}

proc draw_ota_stage1 {} {
    variable ::stages::ring
    variable ::stages::clear
    variable ::stages::gap
    variable ::stages::pin
    set devices [netlist::devices [file join $stages::netlists ota_stage1.spice]]
    foreach {a b} {XM1 XM2 XM3 XM4} {
        foreach key {model w l ng} {
            if {[dict get [netlist::find $devices $a] $key] ne [dict get [netlist::find $devices $b] $key]} {
                error "ota_stage1: $a and $b differ in $key"
            }
        }
    }
    set m1 [netlist::find $devices XM1]
    set m3 [netlist::find $devices XM3]
    set m5 [netlist::find $devices XM5]
    set ng [dict get $m1 ng]
    if {$ng % 2} { error "ota_stage1: the pair's fingers go in pairs about a drain" }
    stages::start ota_stage1

    # gate straps of the pair under the row, inp below inn
    set gy(inp) [list 2.0 [expr {2.0 + $gap}]]
    set gy(inn) [list [expr {2.0 + 2 * $gap}] [expr {2.0 + 3 * $gap}]]

    # nmos row: dummy, pair, dummy, then the tail as two rows of unit
    # fingers east of it, the lower with its pads down and the upper with
    # its pads up, so that their sources meet in the middle
    set wp [expr {[dict get $m1 w] / $ng}]
    set lp [dict get $m1 l]
    set y0 [expr {[lindex $gy(inn) 1] + 1.0}]
    set left [stages::row sg13_hv_nmos dummy_left [expr {$ring + $clear}] $y0 $wp $lp 1 bottom]
    set pair [stages::row sg13_hv_nmos pair [expr {[lindex [dict get $left diff] 2] + 0.8}] $y0 $wp $lp [expr {2 * $ng}] bottom]
    set right [stages::row sg13_hv_nmos dummy_right [expr {[lindex [dict get $pair diff] 2] + 0.8}] $y0 $wp $lp 1 bottom]

    set ng5 [dict get $m5 ng]
    if {$ng5 % 2} { error "ota_stage1: the tail is drawn as two equal rows" }
    set nt [expr {$ng5 / 2}]
    set wt [expr {[dict get $m5 w] / $ng5}]
    set tx [expr {[lindex [dict get $right diff] 2] + 2.0}]
    set low [stages::row sg13_hv_nmos tail_low $tx $y0 $wt [dict get $m5 l] $nt bottom]
    set high [stages::row sg13_hv_nmos tail_high $tx [expr {$y0 + $wt + 1.0}] $wt [dict get $m5 l] $nt top]
    lassign [stages::gate_metal $low [stages::fingers $nt] 0.6] ly1 ly2
    lassign [stages::gate_metal $high [stages::fingers $nt] 0.6] hy1 hy2
    set tstrips [dict get $low strips]

    # substrate ring and vss rail
    set top [expr {max($hy2, [lindex [dict get $pair diff] 3]) + $clear}]
    set width [expr {[lindex $tstrips end] + 4.0 + $clear + $ring}]
    lassign [stages::ring hvpsd hvpsc 0 0.75 $width [expr {$top + $ring}]] - - - ny2
    set vss [list metal2 0 0 $width 1.5]
    stages::rect {*}$vss
    stages::rail_vias 0 $width 1.0

    # pair in ABBA order by finger pairs, so that both centroids sit mid
    # row; even strips are the shared tail, odd strips the drains
    foreach net {inp inn out1 x} { set use($net) {} }
    for {set j 0} {$j < $ng} {incr j} {
        set a [expr {$j % 4 == 0 || $j % 4 == 3}]
        lappend use([expr {$a ? "inp" : "inn"}]) [expr {2 * $j}] [expr {2 * $j + 1}]
        lappend use([expr {$a ? "out1" : "x"}]) [expr {2 * $j + 1}]
    }

    # straps over the pair, bottom to top tail x out1
    lassign [dict get $pair diff] px1 py1 px2 py2
    set h [expr {($py2 - $py1 - 2 * $gap) / 3.0}]
    foreach net {tail x out1} i {0 1 2} {
        set band($net) [list [expr {$py1 + $i * ($h + $gap)}] [expr {$py1 + $i * ($h + $gap) + $h}]]
    }
    set strips [dict get $pair strips]
    for {set k 0} {$k < [llength $strips]} {incr k 2} {
        stages::strip_via [lindex $strips $k] {*}$band(tail)
    }
    foreach net {x out1} {
        foreach k $use($net) { stages::strip_via [lindex $strips $k] {*}$band($net) }
    }
    set xl [expr {([lindex [dict get $left diff] 0] + [lindex [dict get $left diff] 2]) / 2.0}]
    set xr [expr {([lindex [dict get $right diff] 0] + [lindex [dict get $right diff] 2]) / 2.0}]
    set sx1 [expr {[lindex $strips 0] - 0.3}]
    set sx2 [expr {[lindex $strips end] + 0.3}]
    set lower [list $py1 [expr {$py1 + 1.8}]]
    stages::rect metal2 $sx1 [lindex $band(tail) 0] $sx2 [lindex $band(tail) 1]
    stages::rect metal2 $sx1 [lindex $lower 0] [expr {[lindex $tstrips end-1] + 0.3}] [lindex $lower 1]
    stages::rect metal2 [expr {$xl - $pin / 2}] [lindex $band(x) 0] $sx2 [lindex $band(x) 1]
    stages::rect metal2 $sx1 [lindex $band(out1) 0] [expr {$xr + $pin / 2}] [lindex $band(out1) 1]

    # tail: drains (even strips) on the lower part of the tail strap and on
    # a strap of their own above, joined west of the rows; sources on one strap across
    # the middle, down to the rail east of the rows
    lassign [dict get $low diff] - ty1 - ty2
    lassign [dict get $high diff] - uy1 - uy2
    set upper [list [expr {$uy2 - 1.6}] [expr {$uy2 - 0.2}]]
    set middle [list [expr {$ty2 - 1.6}] [expr {$uy1 + 1.6}]]
    for {set k 0} {$k < [llength $tstrips]} {incr k} {
        set sx [lindex $tstrips $k]
        if {$k % 2} {
            stages::strip_via $sx [lindex $middle 0] $ty2
            stages::strip_via $sx $uy1 [lindex $middle 1]
        } else {
            stages::strip_via $sx {*}$lower
            stages::strip_via $sx {*}$upper
        }
    }
    set jx [expr {$tx - 1.2}]
    stages::rect metal2 $jx [lindex $upper 0] [expr {[lindex $tstrips end-1] + 0.3}] [lindex $upper 1]
    stages::rect metal2 $jx [lindex $lower 0] [expr {$jx + 0.6}] [lindex $upper 1]
    set ex [expr {[lindex $tstrips end] + 0.6}]
    stages::rect metal2 [expr {[lindex $tstrips 1] - 0.3}] [lindex $middle 0] [expr {$ex + 0.6}] [lindex $middle 1]
    stages::rect metal2 $ex 0 [expr {$ex + 0.6}] [lindex $middle 1]

    # tail gates: both bars carried east under the last strip to a metal1
    # riser, with the nbias pad at its foot
    set gx [expr {$ex + 1.1}]
    stages::rect metal1 [lindex [dict get $low gates] end] $ly1 [expr {$gx + 0.4}] $ly2
    stages::rect metal1 [lindex [dict get $high gates] end] $hy1 [expr {$gx + 0.4}] $hy2
    stages::rect metal1 $gx $ly1 [expr {$gx + 0.4}] $hy2
    set nbias [list metal2 $gx [expr {$ly2 - $pin}] [expr {$gx + $pin}] $ly2]
    stages::rect metal1 $gx [expr {$ly2 - $pin}] [expr {$gx + $pin}] $ly2
    stages::rect via1 [expr {$gx + 0.3}] [expr {$ly2 - $pin + 0.3}] [expr {$gx + $pin - 0.3}] [expr {$ly2 - 0.3}]

    stages::dummy $left $ny2
    stages::dummy $right $ny2

    # gate stubs down to the straps; both straps span the row and run on
    # to the west edge, where their pins are
    set gates [dict get $pair gates]
    foreach net {inp inn} {
        lassign $gy($net) g1 g2
        stages::gate_metal $pair $use($net) [expr {[lindex [dict get $pair pads] 0] + 0.025 - $g1}] 0
        foreach k $use($net) {
            set gx [lindex $gates $k]
            stages::rect via1 [expr {$gx - 0.3}] [expr {$g1 + 0.2}] [expr {$gx + 0.3}] [expr {$g2 - 0.2}]
        }
        stages::rect metal2 [expr {[lindex $gates 0] - 0.6}] $g1 [expr {[lindex $gates end] + 0.6}] $g2
    }
    foreach net {inp inn} {
        lassign $gy($net) g1 g2
        stages::rect metal2 0 $g1 [lindex $gates 0] $g2
        set $net [list metal2 0 $g1 1.0 $g2]
    }

    # pmos mirror above in its own nwell, centred on the pair
    set nm [expr {2 * [dict get $m3 ng]}]
    set wm [expr {[dict get $m3 w] / [dict get $m3 ng]}]
    set lm [dict get $m3 l]
    set nwell [expr {$ny2 + $ring + 1.5}]
    set qy [expr {$nwell + 0.65 + $ring + $clear}]
    set mirror [stages::row sg13_hv_pmos mirror 0 $qy $wm $lm $nm top]
    lassign [dict get $mirror diff] q1 - q2
    set mirror [stages::measure $mirror [expr {($px1 + $px2 - $q2 + $q1) / 2.0}] $qy]
    lassign [dict get $mirror diff] q1 - q2 qy2
    set mleft [stages::row sg13_hv_pmos pdummy_left 0 $qy $wm $lm 1 top]
    set span [expr {[lindex [dict get $mleft diff] 2] - [lindex [dict get $mleft diff] 0]}]
    set mleft [stages::measure $mleft [expr {$q1 - 0.8 - $span}] $qy]
    set mright [stages::row sg13_hv_pmos pdummy_right [expr {$q2 + 0.8}] $qy $wm $lm 1 top]
    set rx1 [expr {[lindex [dict get $mleft diff] 0] - $clear - $ring}]
    set rx2 [expr {[lindex [dict get $mright diff] 2] + $clear + $ring}]
    set ry1 [expr {$nwell + 0.65}]
    set ry2 [expr {[lindex [dict get $mirror pads] 1] + 1.0 + $clear + $ring}]
    stages::rect nwell [expr {$rx1 - 0.65}] $nwell [expr {$rx2 + 0.65}] [expr {$ry2 + 0.65}]
    lassign [stages::ring hvnsd hvnsc $rx1 $ry1 $rx2 $ry2] - my1

    # mirror interdigitated: drains on even strips take x and out1 in turn
    # from the left end, sources on odd strips; each gate follows its drain
    set h [expr {($qy2 - $qy - $gap) / 2.0}]
    set pband(out1) [list $qy [expr {$qy + $h}]]
    set pband(x) [list [expr {$qy2 - $h}] $qy2]
    set mstrips [dict get $mirror strips]
    for {set k 0} {$k < [llength $mstrips]} {incr k} {
        if {$k % 2} {
            stages::strip_extend $mirror $k $my1
        } else {
            stages::strip_via [lindex $mstrips $k] {*}$pband([expr {($k / 2) % 2 ? "out1" : "x"}])
        }
    }
    lassign [stages::gate_metal $mirror [stages::fingers $nm] 0.6] gy1 gy2
    stages::rect metal2 [expr {$xl - $pin / 2}] [lindex $pband(x) 0] [expr {[lindex $mstrips end] + 0.3}] $gy2
    stages::rect via1 [expr {[lindex $mstrips 0] + 0.3}] [expr {$gy1 + 0.2}] [expr {[lindex $mstrips end] - 0.3}] [expr {$gy2 - 0.2}]
    stages::rect metal2 [expr {[lindex $mstrips 0] - 0.3}] [lindex $pband(out1) 0] [expr {$xr + $pin / 2}] [lindex $pband(out1) 1]
    stages::dummy $mleft $my1
    stages::dummy $mright $my1

    # x and out1 rise over the pair's dummies to the mirror's straps, one
    # each side, mirror images of each other
    stages::rect metal2 [expr {$xl - $pin / 2}] [lindex $band(x) 0] [expr {$xl + $pin / 2}] [lindex $pband(x) 1]
    stages::rect metal2 [expr {$xr - $pin / 2}] [lindex $band(out1) 0] [expr {$xr + $pin / 2}] [lindex $pband(out1) 1]
    set x [list metal2 [expr {$xl - $pin / 2}] [expr {$ny2 + $ring}] [expr {$xl + $pin / 2}] [expr {$ny2 + $ring + $pin}]]
    set out1 [list metal2 [expr {$xr - $pin / 2}] [expr {$ny2 + $ring}] [expr {$xr + $pin / 2}] [expr {$ny2 + $ring + $pin}]]

    set avdd [list metal2 0 [expr {$ry2 - 1.25}] $width [expr {$ry2 + 0.75}]]
    stages::rect {*}$avdd
    stages::rail_vias $rx1 $rx2 [expr {$ry2 - $ring / 2.0}]

    return [stages::finish ota_stage1 [dict create avdd [list $avdd] vss [list $vss] \
        inp [list $inp] inn [list $inn] nbias [list $nbias] x [list $x] out1 [list $out1]]]
}

proc draw_ota_stage2 {} {
    variable ::stages::ring
    variable ::stages::clear
    variable ::stages::pin
    set devices [netlist::devices [file join $stages::netlists ota_stage2.spice]]
    set m6 [netlist::find $devices XM6]
    set m7 [netlist::find $devices XM7]
    set m8 [netlist::find $devices XM8]
    set rz [netlist::find $devices XRz]
    set units {}
    foreach device $devices {
        if {[dict get $device model] eq "cap_cmim"} {
            lappend units [list [dict get $device w] [dict get $device l]]
        }
    }
    if {[llength $units] != 4 || [llength [lsort -unique $units]] != 1} {
        error "ota_stage2: the layout draws Cc as four equal units"
    }
    lassign [lindex $units 0] cw cl
    set ng6 [dict get $m6 ng]
    set ng7 [dict get $m7 ng]
    set rows7 4
    if {$ng7 % $rows7} {
        error "ota_stage2: M7 is drawn as $rows7 equal rows"
    }
    set nf7 [expr {$ng7 / $rows7}]
    if {$nf7 % 2} {
        error "ota_stage2: each M7 row ends in sources, so it has an even finger count"
    }
    if {[dict get $m8 ng] != 1} {
        error "ota_stage2: XM8 is drawn as one finger"
    }
    stages::start ota_stage2

    # column, bottom to top: m7 in its substrate ring, cc with rz and the cz
    # stack on its west, m6 and m8 in their well under the avdd rail; out1
    # rises on the west edge and out on the east edge, nbias stays at the foot
    set w6 [expr {[dict get $m6 w] / $ng6}]
    set w7 [expr {[dict get $m7 w] / $ng7}]
    set l6 [dict get $m6 l]
    set l7 [dict get $m7 l]
    # one cut with its metal1 end caps
    set contact7 0.26
    set riser [list 2.15 [expr {2.15 + $pin}]]

    # m6 first, to fix the east end that m7 lines up with
    set p8 [stages::row sg13_hv_pmos m8 [expr {[lindex $riser 1] + 0.8}] 0 [dict get $m8 w] [dict get $m8 l] 1 bottom]
    set p6 [stages::row sg13_hv_pmos m6 [expr {[lindex [dict get $p8 diff] 2] + 0.8}] 0 $w6 $l6 $ng6 bottom]
    set east [lindex [dict get $p6 strips] end]
    set ox [expr {$east + 0.6}]
    set right [expr {$ox + 1.0 + $clear + $ring}]

    # m7: four rows of unit fingers, pads outward in pairs (down, up, down,
    # up), so that the drains of each pair face each other across a gap
    # and the gate bars sit on the sources' side
    set r [stages::row sg13_hv_nmos m7_probe 0 0 $w7 $l7 $nf7 bottom]
    set shift [expr {$east - [lindex [dict get $r strips] end]}]
    set x7 [expr {[lindex [dict get $r diff] 0] + $shift}]
    set reach [expr {[lindex [dict get $r diff] 1] - [lindex [dict get $r pads] 0]}]
    set s0 [expr {[lindex [dict get $r strips] 0] + $shift}]
    select cell m7_probe
    delete
    select clear
    set left7 [expr {$s0 - 3.7 - $clear - $ring}]
    set base [expr {0.75 + $ring + $clear + $reach + 0.6}]
    set rows {}
    set y $base
    foreach k {1 2 3 4} pads {bottom top bottom top} {
        set row [stages::row sg13_hv_nmos m7_$k $x7 $y $w7 $l7 $nf7 $pads]
        lappend rows $row
        set y [expr {$y + $w7 + ($k % 2 ? 2.0 : 2 * $reach + 0.8)}]
    }

    # m7 drains keep one contact at the gap end, with metal1 no wider than
    # the contact.  Full strips ran 0.06 um beside their gates up to the gate
    # bars and put 21 fF between out and nbias.
    set drains7 {}
    for {set k 1} {$k < $nf7} {incr k 2} {
        lappend drains7 $k
    }
    foreach row $rows {
        stages::trim_strips $row $drains7 $contact7
    }

    set bars {}
    foreach row $rows {
        lappend bars [stages::gate_metal $row [stages::fingers $nf7] 0.6]
    }
    set strips [dict get [lindex $rows 0] strips]
    lassign [lindex $bars 3] - top_bar
    set top7 [expr {$top_bar + $clear + $ring}]
    lassign [stages::ring hvpsd hvpsc $left7 0.75 $right $top7] - iy1
    stages::rail_vias $left7 $right 1.0

    # m7 drains: strips carried across each gap, one out strap in the gap
    set bands {}
    set reach7 [expr {[dict get $sg13g2::ruleset diff_surround] + $contact7}]
    foreach {a b} {0 1 2 3} {
        lassign [dict get [lindex $rows $a] diff] - - - ay2
        lassign [dict get [lindex $rows $b] diff] - by1
        set mid [expr {($ay2 + $by1) / 2.0}]
        for {set k 1} {$k < [llength $strips]} {incr k 2} {
            set sx [lindex $strips $k]
            stages::rect metal1 [expr {$sx - 0.08}] [expr {$ay2 - $reach7}] [expr {$sx + 0.08}] [expr {$by1 + $reach7}]
            stages::rect metal1 [expr {$sx - 0.13}] [expr {$mid - 0.5}] [expr {$sx + 0.13}] [expr {$mid + 0.5}]
            stages::strip_via $sx [expr {$mid - 0.45}] [expr {$mid + 0.45}]
        }
        stages::rect metal2 [expr {[lindex $strips 1] - 0.3}] [expr {$mid - 0.3}] [expr {$ox + 1.0}] [expr {$mid + 0.3}]
        lappend bands [expr {$mid - 0.3}]
    }

    # m7 sources: straps over the rows up to 0.4 um from the drain edge, the
    # middle two as one, and a vss riser west of the rows.  The straps also
    # shield the gates from the out straps in the gaps.
    lassign [lmap row $rows {dict get $row diff}] d1 d2 d3 d4
    set cover [expr {$w7 - 0.4}]
    set spans [list \
        [list [expr {[lindex $d1 1] + 0.2}] [expr {[lindex $d1 1] + $cover}]] \
        [list [expr {[lindex $d2 3] - $cover}] [expr {[lindex $d3 1] + $cover}]] \
        [list [expr {[lindex $d4 3] - $cover}] [expr {[lindex $d4 3] - 0.2}]]]
    set vx [expr {$s0 - 1.1}]
    foreach span $spans {
        stages::rect metal2 $vx [lindex $span 0] [expr {[lindex $strips end] + 0.15}] [lindex $span 1]
    }
    stages::rect metal2 $vx 0 [expr {$vx + 0.6}] [lindex $spans end 1]
    foreach row $rows span [list [lindex $spans 0] [lindex $spans 1] [lindex $spans 1] [lindex $spans 2]] {
        lassign [dict get $row diff] - ry1 - ry2
        for {set k 0} {$k < [llength $strips]} {incr k 2} {
            stages::strip_via [lindex $strips $k] [expr {max([lindex $span 0], $ry1)}] [expr {min([lindex $span 1], $ry2)}]
        }
    }

    # m7 gates: the middle bars joined, every bar carried west under the
    # first strip to a metal1 riser, with the nbias pad at its foot
    set nx [expr {$s0 - 2.2}]
    stages::rect metal1 [expr {[lindex [dict get [lindex $rows 0] gates] 0] - 0.48}] [lindex $bars 1 0] \
        [expr {[lindex [dict get [lindex $rows 0] gates] end] + 0.48}] [lindex $bars 2 1]
    foreach bar $bars {
        stages::rect metal1 $nx [lindex $bar 0] [lindex [dict get [lindex $rows 0] gates] 0] [lindex $bar 1]
    }
    stages::rect metal1 $nx [lindex $bars 0 0] [expr {$nx + 0.4}] [lindex $bars 3 1]
    set ny1 [lindex $bars 0 0]
    set ny2 [expr {$ny1 + $pin + 0.5}]
    stages::rect metal1 [expr {$nx - $pin + 0.4}] $ny1 [expr {$nx + 0.4}] $ny2
    stages::rect via1 [expr {$nx - $pin + 0.7}] [expr {$ny1 + 0.3}] [expr {$nx + 0.1}] [expr {$ny2 - 0.3}]
    set nbias [list metal2 [expr {$nx - $pin + 0.4}] $ny1 [expr {$nx + 0.4}] $ny2]

    # cc above m7, rz and the cz stack west of it
    set ccy [expr {$top7 + 1.5}]
    box values 4.7 [expr {$ccy + 8.0}] 4.7 [expr {$ccy + 8.0}]
    magic::gencell sg13g2::rppd rz w [dict get $rz w] l [dict get $rz l] bar 0
    select cell rz
    set rbox [box values]
    set body [stages::extent $rbox "poly,polycont,ppolyres"]
    lassign [stages::extent $rbox via1] - ty1 - ty2
    lassign $body bx1 by1 bx2 by2
    dict set stages::extblock ota_stage2 [list [list [expr {$bx1 - 0.2}] [expr {$by1 - 0.2}] [expr {$bx2 + 0.2}] [expr {$by2 + 0.2}]]]

    set czx [expr {[lindex $rbox 2] + 1.0}]
    set ccx [expr {$czx + 2.0 + 1.5}]
    box values $ccx $ccy $ccx $ccy
    magic::gencell sg13g2::cap_cmim cc w $cw l $cl nx 2 ny 2
    set cbox [stages::move_to cc metal5 $ccx $ccy]
    set plate [stages::extent $cbox metal5]
    set mim [stages::extent $cbox mimcap]
    lassign $plate px1 py1 px2 py2
    if {$px2 + 1.0 > $ox} {
        error "ota_stage2: cc is wider than m6"
    }

    # the generator joins each column's plates; one metal5 sheet joins the
    # bottom plates, and topmetal1 tabs like the kit's own join the columns
    stages::rect metal5 {*}$plate
    set mx [expr {($px1 + $px2) / 2.0}]
    foreach yc [list [expr {$py1 + ($py2 - $py1) / 4.0}] [expr {$py2 - ($py2 - $py1) / 4.0}]] {
        stages::rect metal6 [expr {$mx - 2.0}] [expr {$yc - 1.0}] [expr {$mx + 2.0}] [expr {$yc + 1.0}]
    }

    # cz, the top plate (first in the kit's LVS), to rz's lower end
    set lower [expr {$ty1 + 0.2}]
    set czy1 [expr {$lower - 1.0}]
    set czy2 [expr {$lower + 1.0}]
    set tab [expr {[lindex $mim 0] + 1.5}]
    stages::rect metal6 [expr {$czx - 0.5}] [expr {$czy1 - 0.5}] $tab [expr {$czy2 + 0.5}]
    stages::rect metal5 $czx $czy1 [expr {$czx + 2.0}] $czy2
    stages::stack $czx $czy1 [expr {$czx + 2.0}] $czy2 2 6
    stages::rect metal2 $bx1 [expr {$lower - 0.3}] [expr {$czx + 2.0}] [expr {$lower + 0.3}]

    # rz's guard ring down to vss, west of m7's ring
    set guard [lindex [stages::extent $rbox psubdiff] 0]
    stages::rect metal1 $guard 0.75 [expr {$guard + 0.3}] [expr {$by1 + 0.4}]
    stages::rect via1 $guard 0.9 [expr {$guard + 0.3}] 1.1

    # m6 and m8 in one well above cc: m6's pads below, its sources up to the
    # ring under the avdd rail
    set padtop [expr {[lindex [dict get $p6 pads] 1] - [lindex [dict get $p6 diff] 1]}]
    set bottom6 [expr {$py2 + 1.0 + 0.65}]
    set ey [expr {$bottom6 + $ring + $clear + $pin - 0.025 - $padtop}]
    set p6 [stages::measure $p6 [lindex [dict get $p6 diff] 0] $ey]
    lassign [dict get $p6 diff] - ey1 - ey2
    lassign [stages::gate_metal $p6 [stages::fingers $ng6] $pin] hy1 hy2
    set top6 [expr {$ey2 + $clear + $ring}]
    set left6 0.65
    stages::rect nwell [expr {$left6 - 0.65}] [expr {$bottom6 - 0.65}] [expr {$right + 0.65}] [expr {$top6 + 0.65}]
    lassign [stages::ring hvnsd hvnsc $left6 $bottom6 $right $top6] - - - jy2
    set strips6 [dict get $p6 strips]
    set band6 [list [expr {$ey2 - 2.5}] [expr {$ey2 - 0.3}]]
    for {set k 0} {$k < [llength $strips6]} {incr k} {
        if {$k % 2} {
            stages::strip_via [lindex $strips6 $k] {*}$band6
        } else {
            stages::strip_extend $p6 $k $jy2
        }
    }
    stages::rect metal2 [expr {[lindex $strips6 1] - 0.3}] [lindex $band6 0] [expr {$ox + 1.0}] [lindex $band6 1]

    # out: one riser east of the rows from m7's lowest strap to m6's, with
    # cc's bottom plate on a metal5 tab and stack halfway up
    stages::rect metal2 $ox [lindex $bands 0] [expr {$ox + 1.0}] [lindex $band6 1]
    set oy [expr {($py1 + $py2) / 2.0 - 1.0}]
    stages::rect metal5 $px2 $oy [expr {$ox + 1.0}] [expr {$oy + 2.0}]
    stages::stack $ox $oy [expr {$ox + 1.0}] [expr {$oy + 2.0}] 2 5
    set out [list metal2 $ox $oy [expr {$ox + 1.0}] [expr {$oy + 2.0}]]

    # out1: m6's gate bar carried west to a riser on the west edge, which
    # also takes rz's upper end and m8's drain
    lassign $riser ux1 ux2
    stages::rect metal1 $ux1 $hy1 [lindex [dict get $p6 gates] 0] $hy2
    stages::rect via1 [expr {$ux1 + 0.3}] [expr {$hy1 + 0.3}] [expr {$ux2 - 0.3}] [expr {$hy2 - 0.3}]
    stages::rect metal2 $ux1 6.0 $ux2 $hy2
    set upper [expr {$ty2 - 0.2}]
    stages::rect metal2 $ux1 [expr {$upper - 0.3}] $bx2 [expr {$upper + 0.3}]
    set out1 [list metal2 $ux1 6.0 $ux2 [expr {6.0 + $pin}]]

    # m8, the power-down pull-up of out1, above the gate bar: drain to the
    # riser, source up to the ring, gate down to the pdb pin
    set y8 [expr {$hy2 + 2.1}]
    set p8 [stages::measure $p8 [lindex [dict get $p8 diff] 0] $y8]
    lassign [dict get $p8 diff] - fy1 fx2 fy2
    if {$fx2 + 0.8 > [lindex [dict get $p6 diff] 0]} {
        error "ota_stage2: XM8 does not fit between the out1 riser and m6"
    }
    lassign [dict get $p8 strips] d8
    stages::strip_via $d8 $fy1 $fy2
    stages::rect metal2 $ux1 [expr {$fy1 + 0.1}] [expr {$d8 + 0.3}] [expr {$fy2 - 0.1}]
    stages::rect metal2 $ux1 $hy2 $ux2 [expr {$fy2 - 0.1}]
    stages::strip_extend $p8 1 $jy2
    lassign [stages::gate_metal $p8 {0} $pin] qy1
    set gx [lindex [dict get $p8 gates] 0]
    set pdb [list metal2 [expr {$gx - $pin / 2}] $qy1 [expr {$gx + $pin / 2}] [expr {$qy1 + 1.0}]]
    stages::rect metal1 [expr {$gx - $pin / 2}] $qy1 [expr {$gx + $pin / 2}] [expr {$qy1 + 1.0}]
    stages::rect via1 [expr {$gx - 0.45}] [expr {$qy1 + 0.2}] [expr {$gx + 0.45}] [expr {$qy1 + 0.8}]

    set width [expr {$right + 0.65}]
    set vss [list metal2 0 0 $width 1.5]
    set avdd [list metal2 0 [expr {$top6 - 1.0}] $width [expr {$top6 + 0.75}]]
    stages::rect {*}$vss
    stages::rect {*}$avdd
    stages::rail_vias $left6 $right [expr {$top6 - $ring / 2.0}]

    return [stages::finish ota_stage2 [dict create avdd [list $avdd] vss [list $vss] \
        out1 [list $out1] out [list $out] nbias [list $nbias] pdb [list $pdb]]]
}

# Magic writes rppd without EXTBlock (111/0), which the kit's DRC and LVS
# need to see a resistor; add each drawn cell's rectangles to its own
# structure in a GDS written after the cell was drawn
proc stages::add_extblock {path} {
    variable extblock
    set fd [open $path rb]
    set data [read $fd]
    close $fd

    set out {}
    set structure ""
    set scale 0.001
    set at 0
    while {$at < [string length $data]} {
        binary scan $data @${at}SuSu size kind
        if {$size < 4} { break }
        set record [string range $data $at [expr {$at + $size - 1}]]
        if {$kind == 0x0305} {
            set scale [expr {[stages::gds_real [string range $record 12 19]] * 1e6}]
        } elseif {$kind == 0x0606} {
            set structure [string trimright [string range $record 4 end] "\0"]
        } elseif {$kind == 0x0700 && [dict exists $extblock $structure]} {
            foreach rect [dict get $extblock $structure] {
                lassign [lmap v $rect {expr {round($v / $scale)}}] x1 y1 x2 y2
                append out [binary format SuSu 4 0x0800] [binary format SuSuS 6 0x0d02 111] \
                    [binary format SuSuS 6 0x0e02 0] \
                    [binary format SuSuI10 44 0x1003 [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]] \
                    [binary format SuSu 4 0x1100]
            }
        }
        append out $record
        incr at $size
        if {$kind == 0x0400} { break }
    }
    set fd [open $path wb]
    puts -nonewline $fd $out
    close $fd
}

# an eight-byte GDS real: sign, excess-64 base-16 exponent, 56-bit fraction
proc stages::gds_real {bytes} {
    binary scan $bytes cu head
    binary scan $bytes Wu whole
    set value [expr {($whole & 0x00ffffffffffffff) / double(1 << 56) * pow(16, ($head & 0x7f) - 64)}]
    return [expr {$head & 0x80 ? -$value : $value}]
}

# tie strip of diffusion, contacts and metal1 centred on y, with via1 up
# to its rail
proc stages::tie {diff contact x1 x2 y} {
    stages::rect $diff $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    stages::rect metal1 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    stages::rect $contact [expr {$x1 + 0.3}] [expr {$y - 0.08}] [expr {$x2 - 0.3}] [expr {$y + 0.08}]
    stages::rect via1 [expr {$x1 + 0.15}] [expr {$y - 0.1}] [expr {$x2 - 0.15}] [expr {$y + 0.1}]
}

# a strip's metal1 from its middle out to y; strip_extend starts 0.5 um into
# the diffusion, which on a 0.5 um finger brings it within 0.18 um of the
# gate bar
proc stages::strip_middle {device k y} {
    set x [lindex [dict get $device strips] $k]
    lassign [dict get $device diff] - y1 - y2
    set middle [expr {($y1 + $y2) / 2.0}]
    stages::rect metal1 [expr {$x - 0.13}] [expr {min($y, $middle)}] [expr {$x + 0.13}] [expr {max($y, $middle)}]
}
