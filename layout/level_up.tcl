# run in a folder of its own under build/layout, where level_up.gds lands

set here [file dirname [file normalize [info script]]]
source [file join $here netlist.tcl]
source [file join $here stages.tcl]

namespace eval shift {
    # rail height, channel track and its space, space between columns,
    # nwell inset from the side edges
    variable rail 1.0
    variable track 0.6
    variable space 0.4
    variable gap 0.8
    variable inset 1.0
}

# via1 and via2 stacked on a strip at x y, for a metal3 wire; small
# enough for a 0.5 um finger
proc shift::up {x y} {
    stages::rect metal1 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
    stages::rect metal2 [expr {$x - 0.25}] [expr {$y - 0.35}] [expr {$x + 0.25}] [expr {$y + 0.35}]
    stages::rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    stages::rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# via2 where a metal3 wire crosses a channel track
proc shift::drop {x band} {
    lassign $band y1 y2
    stages::rect via2 [expr {$x - 0.1}] [expr {$y1 + 0.2}] [expr {$x + 0.1}] [expr {$y2 - 0.2}]
}

# via1 where a gate's metal1 crosses a channel track
proc shift::tap {x band} {
    lassign $band y1 y2
    stages::rect via1 [expr {$x - 0.1}] [expr {$y1 + 0.2}] [expr {$x + 0.1}] [expr {$y2 - 0.2}]
}

proc shift::half {device} {
    return [expr {[dict get $device l] / 2.0 - 0.02}]
}

# a device from the netlist as one row of equal fingers
proc shift::place {devices name x y pads} {
    set device [netlist::find $devices X$name]
    set nf [dict get $device ng]
    set model [dict get $device model]
    return [stages::row $model $name $x $y [expr {[dict get $device w] / $nf}] [dict get $device l] $nf $pads]
}

# move a placed device so that strip k of it lands on x
proc shift::strip_to {device k x y} {
    set dx [expr {$x - [lindex [dict get $device strips] $k]}]
    return [stages::measure $device [expr {[lindex [dict get $device diff] 0] + $dx}] $y]
}

proc draw_level_up {} {
    variable ::shift::rail
    variable ::shift::track
    variable ::shift::space
    variable ::shift::gap
    variable ::shift::inset
    set devices [netlist::devices [file join $stages::netlists level_up.spice]]
    foreach name {M1 M2 M5 M6 M7 M8 M9 M10} {
        if {[dict get [netlist::find $devices X$name] ng] != 1} {
            error "level_up: X$name is drawn as one finger"
        }
    }
    foreach name {M3 M4} {
        if {[dict get [netlist::find $devices X$name] ng] % 2} {
            error "level_up: X$name needs an even ng, since its drains join on one band"
        }
    }
    if {[dict get [netlist::find $devices XM1] l] != [dict get [netlist::find $devices XM2] l]} {
        error "level_up: the input inverter's gates are drawn on one line"
    }
    stages::start level_up

    # nmos row, tops level so that the gate pads line up: the input
    # inverter, the pair and the two output inverters
    set top 0.0
    foreach name {M2 M3 M4 M8 M10} {
        set top [expr {max($top, [dict get [netlist::find $devices X$name] w] / [dict get [netlist::find $devices X$name] ng])}]
    }
    set ny2 [expr {$rail + 0.3 + $top}]
    foreach name {M2 M3 M4 M8 M10} {
        set device [netlist::find $devices X$name]
        set bottom($name) [expr {$ny2 - [dict get $device w] / [dict get $device ng]}]
    }
    set n(M2) [shift::place $devices M2 [expr {$inset + 0.65}] $bottom(M2) top]

    # the pair starts far enough right that M5, whose drain sits over the
    # pair's middle strip, keeps 1.8 um of pwell from the dvdd well
    set probe [shift::place $devices M5 0 [expr {$ny2 + 60.0}] bottom]
    set offset5 [expr {[lindex [dict get $probe strips] 1] - [lindex [dict get $probe diff] 0]}]
    set x [expr {[lindex [dict get $n(M2) diff] 2] + $gap}]
    set n(M3) [shift::place $devices M3 $x $bottom(M3) top]
    set middle [expr {[dict get $n(M3) nf] / 2}]
    set offset3 [expr {[lindex [dict get $n(M3) strips] $middle] - $x}]
    set dright [expr {[lindex [dict get $n(M2) diff] 2] + 0.65}]
    set x [expr {max($x, $dright + 1.85 + 0.65 + $offset5 - $offset3)}]
    set n(M3) [stages::measure $n(M3) $x $bottom(M3)]
    set x [expr {[lindex [dict get $n(M3) diff] 2] + $gap}]
    foreach name {M4 M8 M10} {
        set n($name) [shift::place $devices $name $x $bottom($name) top]
        set x [expr {[lindex [dict get $n($name) diff] 2] + $gap}]
    }
    set nright [expr {$x - $gap}]

    # channel: the nmos gate bars, three tracks, the pmos gate bars
    set pad [lindex [dict get $n(M3) pads] 0]
    set nbar [list [expr {$pad - 0.025}] [expr {$pad + 0.575}]]
    set base [lindex $nbar 1]
    foreach net {a_n node_n node_p} i {0 1 2} {
        set band($net) [list [expr {$base + 0.2 + $i * ($track + $space)}] [expr {$base + 0.2 + $i * ($track + $space) + $track}]]
    }
    set pbar [list [expr {[lindex $band(node_p) 1] + 0.2}] [expr {[lindex $band(node_p) 1] + 0.8}]]

    # pmos row, bottoms level, each gate or drain over its nmos partner
    set p(M1) [shift::place $devices M1 0 [expr {$ny2 + 40.0}] bottom]
    set py [expr {[lindex $pbar 1] - 0.025 - ([lindex [dict get $p(M1) pads] 1] - [lindex [dict get $p(M1) diff] 1])}]
    set p(M1) [stages::measure $p(M1) [lindex [dict get $n(M2) diff] 0] $py]
    set p(M5) [shift::strip_to $probe 1 [lindex [dict get $n(M3) strips] $middle] $py]
    set p(M6) [shift::place $devices M6 0 [expr {$ny2 + 40.0}] bottom]
    set p(M6) [shift::strip_to $p(M6) 1 [lindex [dict get $n(M4) strips] [expr {[dict get $n(M4) nf] / 2}]] $py]
    foreach name {M7 M9} partner {M8 M10} {
        set p($name) [shift::place $devices $name 0 [expr {$ny2 + 40.0}] bottom]
        set dx [expr {[lindex [dict get $n($partner) gates] 0] - [lindex [dict get $p($name) gates] 0]}]
        set p($name) [stages::measure $p($name) [expr {[lindex [dict get $p($name) diff] 0] + $dx}] $py]
    }

    # wells: the input inverter's on dvdd, the rest on avdd, kept apart
    set ptop 0.0
    foreach name {M1 M5 M6 M7 M9} {
        set ptop [expr {max($ptop, [lindex [dict get $p($name) diff] 3])}]
    }
    set dtie [expr {$ptop + 0.75}]
    set drail [list [expr {$dtie - $rail / 2}] [expr {$dtie + $rail / 2}]]
    set atie [expr {[lindex $drail 1] + 0.4 + $rail / 2}]
    set arail [list [expr {$atie - $rail / 2}] [expr {$atie + $rail / 2}]]
    set wbottom [expr {$py - 0.65}]
    set wtop [expr {$atie + 0.25 + 0.65}]
    set aleft [expr {[lindex [dict get $p(M5) diff] 0] - 0.65}]
    if {$aleft - $dright < 1.8 - 1e-6} {
        error "level_up: the two nwells are [expr {$aleft - $dright}] um apart, under 1.8 um"
    }
    set right [expr {max($nright, [lindex [dict get $p(M9) diff] 2]) + 0.65}]
    set width [expr {$right + $inset}]
    stages::rect nwell $inset $wbottom $dright [expr {$dtie + 0.25 + 0.65}]
    stages::rect nwell $aleft $wbottom $right $wtop

    # ties and rails
    stages::tie hvpsd hvpsc 0 $width [expr {$rail / 2}]
    stages::tie hvnsd hvnsc [expr {$inset + 0.65}] [expr {$dright - 0.65}] $dtie
    stages::tie hvnsd hvnsc [expr {$aleft + 0.65}] [expr {$right - 0.65}] $atie
    set vss [list metal2 0 0 $width $rail]
    set dvdd [list metal2 0 [lindex $drail 0] $width [lindex $drail 1]]
    set avdd [list metal2 0 [lindex $arail 0] $width [lindex $arail 1]]
    foreach rect [list $vss $dvdd $avdd] {
        stages::rect {*}$rect
    }

    # sources to their ties
    foreach name {M2 M3 M4 M8 M10} {
        set strips [dict get $n($name) strips]
        for {set k 0} {$k < [llength $strips]} {incr k 2} {
            stages::strip_middle $n($name) $k [expr {$rail / 2 + 0.25}]
        }
    }
    stages::strip_middle $p(M1) 0 [expr {$dtie - 0.25}]
    foreach name {M5 M6 M7 M9} {
        stages::strip_middle $p($name) 0 [expr {$atie - 0.25}]
    }

    # gate bars
    foreach name {M2 M3 M4 M8 M10} {
        stages::gate_metal $n($name) [stages::fingers [dict get $n($name) nf]] 0.6
    }
    foreach name {M1 M5 M6 M7 M9} {
        stages::gate_metal $p($name) {0} 0.6
    }

    # the input and both output inverters: one gate line through the channel
    foreach nname {M2 M8 M10} pname {M1 M7 M9} {
        set gx [lindex [dict get $n($nname) gates] 0]
        set h [expr {min([shift::half $n($nname)], [shift::half $p($pname)])}]
        stages::rect metal1 [expr {$gx - $h}] [lindex $nbar 0] [expr {$gx + $h}] [lindex $pbar 1]
    }

    # a: the input gate line on to the pair's first gate bar, and out to its pin
    set ax [lindex [dict get $n(M2) gates] 0]
    stages::rect metal1 $ax [lindex $nbar 0] [lindex [dict get $n(M3) gates] 0] [lindex $nbar 1]
    set left [expr {[lindex [dict get $n(M2) diff] 0] - 0.6}]
    stages::rect metal1 $left [lindex $band(node_n) 0] $ax [lindex $band(node_n) 1]
    stages::rect via1 [expr {$left + 0.1}] [expr {[lindex $band(node_n) 0] + 0.2}] [expr {$left + 0.4}] [expr {[lindex $band(node_n) 1] - 0.2}]
    set a [list metal2 $left [lindex $band(node_n) 0] [expr {$left + 0.5}] [lindex $band(node_n) 1]]

    # drains: each pair side on a band over its fingers, every net up on metal3
    foreach name {M3 M4} {
        lassign [dict get $n($name) diff] - dy1 - dy2
        set strips [dict get $n($name) strips]
        set y [expr {$dy2 - 0.6}]
        for {set k 1} {$k < [llength $strips]} {incr k 2} {
            stages::rect via1 [expr {[lindex $strips $k] - 0.1}] [expr {$y - 0.2}] [expr {[lindex $strips $k] + 0.1}] [expr {$y + 0.2}]
        }
        stages::rect metal2 [expr {[lindex $strips 1] - 0.25}] [expr {$y - 0.35}] [expr {[lindex $strips end-1] + 0.25}] [expr {$y + 0.35}]
        set down($name) $y
    }
    foreach nname {M2 M3 M4 M8 M10} pname {M1 M5 M6 M7 M9} {
        set nf [dict get $n($nname) nf]
        set xn [lindex [dict get $n($nname) strips] [expr {$nf == 1 ? 1 : $nf / 2}]]
        set xp [lindex [dict get $p($pname) strips] 1]
        if {[info exists down($nname)]} {
            set yn $down($nname)
            stages::rect via2 [expr {$xn - 0.1}] [expr {$yn - 0.1}] [expr {$xn + 0.1}] [expr {$yn + 0.1}]
        } else {
            set yn [expr {([lindex [dict get $n($nname) diff] 1] + [lindex [dict get $n($nname) diff] 3]) / 2.0}]
            shift::up $xn $yn
        }
        set yp [expr {([lindex [dict get $p($pname) diff] 1] + [lindex [dict get $p($pname) diff] 3]) / 2.0}]
        shift::up $xp $yp
        stages::rect metal3 [expr {min($xn, $xp) - 0.2}] [expr {$yn - 0.35}] [expr {max($xn, $xp) + 0.2}] [expr {$yp + 0.35}]
        set column($nname) [expr {($xn + $xp) / 2.0}]
    }

    # channel tracks: a_n to the second pair gate, node_n and node_p to the
    # opposite pmos gate and to their output inverters
    set x4 [lindex [dict get $n(M4) gates] 1]
    stages::rect metal2 [expr {$column(M2) - 0.3}] [lindex $band(a_n) 0] [expr {$x4 + 0.3}] [lindex $band(a_n) 1]
    shift::drop $column(M2) $band(a_n)
    stages::rect metal1 [expr {$x4 - [shift::half $n(M4)]}] [lindex $nbar 1] [expr {$x4 + [shift::half $n(M4)]}] [lindex $band(a_n) 1]
    shift::tap $x4 $band(a_n)

    set g6 [lindex [dict get $p(M6) gates] 0]
    set g8 [lindex [dict get $n(M8) gates] 0]
    stages::rect metal2 [expr {$column(M3) - 0.3}] [lindex $band(node_n) 0] [expr {$g8 + 0.3}] [lindex $band(node_n) 1]
    shift::drop $column(M3) $band(node_n)
    stages::rect metal1 [expr {$g6 - [shift::half $p(M6)]}] [lindex $band(node_n) 0] [expr {$g6 + [shift::half $p(M6)]}] [lindex $pbar 0]
    shift::tap $g6 $band(node_n)
    shift::tap $g8 $band(node_n)

    set g5 [lindex [dict get $p(M5) gates] 0]
    set g10 [lindex [dict get $n(M10) gates] 0]
    stages::rect metal2 [expr {$g5 - 0.3}] [lindex $band(node_p) 0] [expr {$g10 + 0.3}] [lindex $band(node_p) 1]
    shift::drop $column(M4) $band(node_p)
    stages::rect metal1 [expr {$g5 - [shift::half $p(M5)]}] [lindex $band(node_p) 0] [expr {$g5 + [shift::half $p(M5)]}] [lindex $pbar 0]
    shift::tap $g5 $band(node_p)
    shift::tap $g10 $band(node_p)

    # outputs on metal3, clear of the rails
    set y [list metal3 [expr {$column(M8) - 0.2}] [lindex $band(a_n) 0] [expr {$column(M8) + 0.2}] [lindex $band(node_p) 1]]
    set yb [list metal3 [expr {$column(M10) - 0.2}] [lindex $band(a_n) 0] [expr {$column(M10) + 0.2}] [lindex $band(node_p) 1]]

    return [stages::finish level_up [dict create avdd [list $avdd] dvdd [list $dvdd] vss [list $vss] \
        a [list $a] y [list $y] yb [list $yb]]]
}

proc shift::draw {} {
    units microns
    draw_level_up
    load level_up
    gds write level_up.gds
}

if {[catch shift::draw message]} {
    puts stderr "level_up: $::errorInfo"
    exit 1
}
quit -noprompt
