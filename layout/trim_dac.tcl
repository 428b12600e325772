namespace eval trim_dac {
    variable netlist [file normalize [file join [file dirname [info script]] .. build xschem trim_dac.spice]]
    variable vias {}
    variable cuts {}
    variable pins {}
}

proc trim_dac::snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc trim_dac::paint_rect {layer x0 y0 x1 y1} {
    box values [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
    paint $layer
}

# cuts go in last, so that no later wire paints over one
proc trim_dac::via {x y} {
    variable vias
    lappend vias $x $y
}

proc trim_dac::paint_vias {} {
    variable vias
    variable cuts
    foreach rect $cuts {
        paint_rect hvnsc {*}$rect
    }
    set cuts {}
    foreach {x y} $vias {
        paint_rect m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        paint_rect m2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
    foreach {x y} $vias {
        paint_rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
    set vias {}
}

proc trim_dac::pin {net x0 y0 x1 y1} {
    variable pins
    paint_rect m2 $x0 $y0 $x1 $y1
    dict lappend pins $net [list $x0 $y0 $x1 $y1]
}

# wires 0.3 um wide, square ends
proc trim_dac::hwire {layer y x0 x1} {
    paint_rect $layer [expr {min($x0, $x1) - 0.15}] [expr {$y - 0.15}] [expr {max($x0, $x1) + 0.15}] [expr {$y + 0.15}]
}

proc trim_dac::vwire {layer x y0 y1} {
    paint_rect $layer [expr {$x - 0.15}] [expr {min($y0, $y1) - 0.15}] [expr {$x + 0.15}] [expr {max($y0, $y1) + 0.15}]
}

# ntap strip under a metal1 wire
proc trim_dac::tap_strip {horizontal along from to} {
    variable cuts
    if {$horizontal} {
        paint_rect hvnsd $from [expr {$along - 0.15}] $to [expr {$along + 0.15}]
        hwire m1 $along $from $to
        lappend cuts [list [expr {$from + 0.1}] [expr {$along - 0.08}] [expr {$to - 0.1}] [expr {$along + 0.08}]]
    } else {
        paint_rect hvnsd [expr {$along - 0.15}] $from [expr {$along + 0.15}] $to
        vwire m1 $along $from $to
        lappend cuts [list [expr {$along - 0.08}] [expr {$from + 0.1}] [expr {$along + 0.08}] [expr {$to - 0.1}]]
    }
}

# tap band with metal1
proc trim_dac::tap_band {diffusion contact x0 y0 x1 y1} {
    paint_rect $diffusion $x0 $y0 $x1 $y1
    paint_rect m1 [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
    paint_rect $contact [expr {$x0 + 0.25}] [expr {$y0 + 0.25}] [expr {$x1 - 0.25}] [expr {$y1 - 0.25}]
}

proc trim_dac::gate_nets {k} {
    if {$k eq "H"} {
        return {roundb round}
    }
    return [list db$k d$k]
}

# kit device and its contact geometry
proc trim_dac::device {name device topc botc} {
    set nf [dict get $device ng]
    set cell [magic::gencell_makecell sg13g2::sg13_hv_pmos \
        w [expr {[dict get $device w] / $nf}] l [dict get $device l] nf $nf \
        guard 0 topc $topc botc $botc viasrc 0 viadrn 0 viagate 0]
    cellname rename $cell $name
    load $name
    select top cell
    set shape [dict create name $name nf $nf bbox [box values]]
    foreach {key layer} {contacts hvpdc pads pc} {
        box values -1000um -1000um 1000um 1000um
        select area $layer
        dict set shape $key [select bbox]
        select clear
    }
    lassign [dict get $shape contacts] x0 y0 x1 y1
    dict set shape pitch [expr {($x1 - $x0 - 0.16) / $nf}]
    return $shape
}

proc trim_dac::place {shape x y} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    getcell [dict get $shape name] child 0 0 parent [snap $x]um [snap $y]um
}

# centre of contact i
proc trim_dac::contact {shape x i} {
    lassign [dict get $shape contacts] x0 y0 x1 y1
    return [expr {$x + $x0 + 0.08 + $i * [dict get $shape pitch]}]
}

# a cascode or switch has its gates at the bottom, so both its nets leave
# at the top: even contacts on metal1 to a near bar, odd ones on metal2 to a
# far bar above it
proc trim_dac::wire_device {shape x y} {
    lassign [dict get $shape contacts] cx0 cy0 cx1 cy1
    lassign [dict get $shape pads] px0 py0 px1 py1
    set top [expr {$y + $cy1}]
    set near [expr {$top + 0.35}]
    set far [expr {$top + 0.95}]
    set nf [dict get $shape nf]
    for {set i 0} {$i <= $nf} {incr i} {
        set cx [contact $shape $x $i]
        if {$i % 2 == 0} {
            paint_rect m1 [expr {$cx - 0.13}] [expr {$top - 0.1}] [expr {$cx + 0.13}] $near
        } else {
            vwire m2 $cx [expr {$top - 0.15}] $far
            via $cx [expr {$top - 0.15}]
        }
    }
    set first [contact $shape $x 0]
    set last [contact $shape $x [expr {$nf - $nf % 2}]]
    hwire m1 $near $first $last
    if {$nf > 1} {
        hwire m2 $far [contact $shape $x 1] [contact $shape $x [expr {$nf - 1 + $nf % 2}]]
    }
    paint_rect m1 [expr {$x + $px0 - 0.05}] [expr {$y + $py0}] [expr {$x + $px1 + 0.05}] [expr {$y + $py1}]
    set middle [expr {$x + ($px0 + $px1) / 2.0}]
    set tab [expr {$y + $py0 - 0.15}]
    paint_rect m1 [expr {$middle - 0.15}] [expr {$tab - 0.15}] [expr {$middle + 0.15}] [expr {$y + $py1}]
    via $middle $tab
    return [dict create near $near far $far gate [list $middle $tab] \
        first $first right [expr {$x + $cx1 + 0.05}] odd [contact $shape $x 1]]
}

proc draw_trim_dac {} {
    set devices [netlist::devices $trim_dac::netlist]
    set trim_dac::vias {}
    set trim_dac::cuts {}
    set trim_dac::pins {}
    units microns
    load trim_dac -silent
    set cells {}

    # device cells
    set ms0 [netlist::find $devices XMS0]
    set unit [dict create w [expr {[dict get $ms0 w] / [dict get $ms0 ng]}] l [dict get $ms0 l] ng 1]
    set unit [trim_dac::device trim_dac_unit $unit 1 0]
    set half [trim_dac::device trim_dac_half [netlist::find $devices XMSH] 1 0]
    lappend cells trim_dac_unit trim_dac_half
    set steering {}
    foreach k {5 4 3 2 1 0 H} {
        foreach kind {MC MX MO} {
            set name trim_dac_[string tolower $kind$k]
            dict set steering $kind$k [trim_dac::device $name [netlist::find $devices X$kind$k] 0 1]
            lappend cells $name
        }
    }
    load trim_dac
    box values 0 0 0 0

    # unit geometry
    lassign [dict get $unit contacts] cx0 cy0 cx1 cy1
    lassign [dict get $unit pads] px0 py0 px1 py1
    lassign [dict get $unit bbox] ux0 uy0 ux1 uy1
    set source_x [expr {$px1 + 0.05 + 0.2}]
    set rail_y [expr {$py0 + 0.3 + 0.25 + 0.15}]
    set track_y0 [expr {$rail_y + 0.15 + 0.3 + 0.15}]
    set reach [expr {$source_x + 0.3}]

    # slot pitch, six tracks above each row
    set pitch_x [trim_dac::snap [expr {$cx1 - $cx0 + 0.14 + 0.8}]]
    set pitch_y [trim_dac::snap [expr {$track_y0 + 5 * 0.6 + 0.15 + 0.3 - $uy0}]]

    # 9 by 7 slots with the LSB in the centre and every other cell in pairs
    # mirrored through it. Pairs sorted by distance from the centre take
    # cells in ruler order (5 4 5 3 5 4 5 2 ...) so each cell spans all radii.
    set columns 9
    set rows 7
    set centre [expr {($columns * $rows) / 2}]
    set order {}
    for {set n 0} {$n < $centre} {incr n} {
        set dx [expr {($n % $columns - $columns / 2) * $pitch_x}]
        set dy [expr {($n / $columns - $rows / 2) * $pitch_y}]
        lappend order [list $n [expr {hypot($dx, $dy)}]]
    }
    set slot [dict create $centre 0]
    set i 0
    foreach pair [lsort -real -index 1 $order] {
        incr i
        set k 5
        for {set j $i} {$j % 2 == 0} {set j [expr {$j / 2}]} {incr k -1}
        dict set slot [lindex $pair 0] $k
        dict set slot [expr {2 * $centre - [lindex $pair 0]}] $k
    }

    # slots and dummy ring
    set x_left 6.0
    set y_bottom 0.0
    set X0 [expr {$x_left - $ux0}]
    set Y0 [expr {$y_bottom - $uy0}]
    set last_column [expr {$columns + 1}]
    set half_row [expr {$rows + 1}]
    set top_row [expr {$rows + 2}]
    set middle [expr {$last_column / 2}]
    set units {}
    for {set r 0} {$r <= $top_row} {incr r} {
        for {set c 0} {$c <= $last_column} {incr c} {
            set net avdd
            if {$r >= 1 && $r <= $rows && $c >= 1 && $c <= $columns} {
                set net s[dict get $slot [expr {($r - 1) * $columns + $c - 1}]]
            }
            if {$r != $half_row} {
                lappend units [list $unit $c $r $net]
            }
        }
    }

    # the rounding cell is two slots long; it sits on the middle column above
    # the binary cells, and the dummies of its row shift by half a slot
    for {set n 0} {$n < $last_column} {incr n} {
        if {abs($n + 0.5 - $middle) > 1} {
            lappend units [list $unit [expr {$n + 0.5}] $half_row avdd]
        }
    }
    lappend units [list $half $middle $half_row sh]

    # units, stubs and gate vias
    set tracks {}
    set gates {}
    foreach entry $units {
        lassign $entry shape c r net
        set x [expr {$X0 + $c * $pitch_x}]
        set y [expr {$Y0 + $r * $pitch_y}]
        trim_dac::place $shape $x $y
        lassign [dict get $shape contacts] a b e f
        lassign [dict get $shape pads] g h i j
        set drain [expr {$x + $a + 0.08}]
        set source [expr {$x + $i + 0.05 + 0.2}]
        # dummy: gate, source and drain on the rail
        if {$net eq "avdd"} {
            trim_dac::paint_rect m1 [expr {$x + $a - 0.21}] [expr {$y + $f}] \
                [expr {$x + $i + 0.55}] [expr {$y + $rail_y + 0.15}]
            continue
        }
        trim_dac::paint_rect m1 $source [expr {$y + $b}] [expr {$source + 0.3}] [expr {$y + $rail_y + 0.15}]
        # s0 and sh share the first track, as they never share a row
        set slot_index [expr {$net eq "sh" ? 0 : [string index $net 1]}]
        set track [expr {$y - $pitch_y + $track_y0 + 0.6 * $slot_index}]
        trim_dac::vwire m1 $drain $track [expr {$y + $b + 0.1}]
        trim_dac::via $drain $track
        dict lappend tracks $net [list $track $drain]
        set middle [expr {$x + ($g + $i) / 2.0}]
        trim_dac::paint_rect m1 [expr {$x + $g + 0.3}] [expr {$y + $h}] [expr {$x + $i - 0.3}] [expr {$y + $h + 0.3}]
        trim_dac::via $middle [expr {$y + $h + 0.15}]
        dict lappend gates $r $middle
    }

    # each avdd rail is an ntap strip too: the kit wants a well tie within
    # 20 um of every P+ area in an NWell (LU.a)
    set ring_left [expr {$x_left - 3.0}]
    set right_edge [expr {$X0 + $last_column * $pitch_x + $reach}]
    for {set r 0} {$r <= $top_row} {incr r} {
        trim_dac::tap_strip 1 [expr {$Y0 + $r * $pitch_y + $rail_y}] [expr {$ring_left + 0.5}] $right_edge
    }

    # pbias lines and spine
    set spine [expr {$x_left - 1.2}]
    foreach r [dict keys $gates] {
        set y [expr {$Y0 + $r * $pitch_y + $py0 + 0.15}]
        trim_dac::hwire m2 $y $spine [tcl::mathfunc::max {*}[dict get $gates $r]]
    }
    set spine_y0 [expr {$Y0 + $pitch_y + $py0}]
    set spine_y1 [expr {$Y0 + $half_row * $pitch_y + $py0 + 0.3}]
    trim_dac::paint_rect m2 [expr {$spine - 0.25}] $spine_y0 [expr {$spine + 0.25}] $spine_y1

    # collectors and distribution lines
    set nets {s0 s1 s2 s3 s4 s5 sh}
    set collector [dict create]
    set index 0
    foreach net $nets {
        dict set collector $net [expr {$right_edge + 0.8 + 0.6 * $index}]
        incr index
    }
    set dist_top [expr {$y_bottom - 0.6}]
    set index 0
    set distribution [dict create]
    foreach net $nets {
        set x [dict get $collector $net]
        set lines [dict create]
        foreach entry [dict get $tracks $net] {
            lassign $entry y drain
            if {![dict exists $lines $y] || $drain < [dict get $lines $y]} {
                dict set lines $y $drain
            }
        }
        set top $dist_top
        dict for {y drain} $lines {
            trim_dac::hwire m2 $y $drain $x
            trim_dac::via $x $y
            set top [expr {max($top, $y)}]
        }
        set y [expr {$dist_top - 0.6 * $index}]
        dict set distribution $net $y
        trim_dac::vwire m1 $x $y $top
        trim_dac::via $x $y
        incr index
    }

    # steering band
    set mc_top [expr {$dist_top - 0.6 * [llength $nets] - 1.1}]
    set mc_low 0
    dict for {name shape} $steering {
        if {[string match MC* $name]} {
            lassign [dict get $shape contacts] a b e f
            lassign [dict get $shape pads] g h i j
            set mc_low [expr {min($mc_low, $h - $f)}]
        }
    }
    set pcas_y [expr {$mc_top + $mc_low - 0.3 - 0.6}]
    set out1_y [expr {$pcas_y - 0.6}]
    set x_y [expr {$out1_y - 0.6}]
    set switch_top [expr {$x_y - 0.15 - 0.5 - 1.1}]
    set switch_low 0
    dict for {name shape} $steering {
        if {![string match MC* $name]} {
            lassign [dict get $shape contacts] a b e f
            lassign [dict get $shape pads] g h i j
            set switch_low [expr {min($switch_low, $h - $f)}]
        }
    }
    set pin_top [expr {$switch_top + $switch_low - 0.3 - 1.0}]

    set x $x_left
    set gate_pins {}
    set pcas_taps {}
    set x_taps {}
    set out1_taps {}
    foreach k {5 4 3 2 1 0 H} {
        set mc [dict get $steering MC$k]
        set mx [dict get $steering MX$k]
        set mo [dict get $steering MO$k]
        set s_net [string tolower s$k]

        # cascode
        lassign [dict get $mc contacts] a b e f
        set mc_x [expr {$x - [lindex [dict get $mc bbox] 0]}]
        trim_dac::place $mc $mc_x [expr {$mc_top - $f}]
        set wired [trim_dac::wire_device $mc $mc_x [expr {$mc_top - $f}]]
        set feed [dict get $wired odd]
        trim_dac::vwire m1 $feed [dict get $wired far] [dict get $distribution $s_net]
        trim_dac::via $feed [dict get $wired far]
        trim_dac::via $feed [dict get $distribution $s_net]
        trim_dac::hwire m2 [dict get $distribution $s_net] $feed [dict get $collector $s_net]
        lassign [dict get $wired gate] gx gy
        trim_dac::vwire m2 $gx $gy $pcas_y
        trim_dac::via $gx $pcas_y
        lappend pcas_taps $gx
        set c_near [dict get $wired near]
        set mc_first [dict get $wired first]
        set mc_right [dict get $wired right]

        # switches, 1 um apart so that their gate pins clear
        set mx_x [expr {$x - [lindex [dict get $mx bbox] 0]}]
        lassign [dict get $mx contacts] a b e f
        trim_dac::place $mx $mx_x [expr {$switch_top - $f}]
        set mx_wired [trim_dac::wire_device $mx $mx_x [expr {$switch_top - $f}]]
        set mo_x [expr {$mx_x + [lindex [dict get $mx bbox] 2] + 1.0 - [lindex [dict get $mo bbox] 0]}]
        lassign [dict get $mo contacts] a b e f
        trim_dac::place $mo $mo_x [expr {$switch_top - $f}]
        set mo_wired [trim_dac::wire_device $mo $mo_x [expr {$switch_top - $f}]]

        set drop [expr {max($mc_right, [dict get $mo_wired right]) + 0.5}]
        trim_dac::hwire m1 $c_near $mc_first $drop
        trim_dac::hwire m1 [dict get $mo_wired near] [trim_dac::contact $mx $mx_x 0] $drop
        trim_dac::vwire m1 $drop [dict get $mo_wired near] $c_near

        set odd [dict get $mx_wired odd]
        trim_dac::vwire m2 $odd [dict get $mx_wired far] $x_y
        lappend x_taps $odd
        set odd [dict get $mo_wired odd]
        lappend out1_taps $odd
        trim_dac::vwire m1 $odd [dict get $mo_wired far] $out1_y
        trim_dac::via $odd [dict get $mo_wired far]
        trim_dac::via $odd $out1_y

        foreach wired [list $mx_wired $mo_wired] net [trim_dac::gate_nets $k] {
            lassign [dict get $wired gate] gx gy
            trim_dac::vwire m2 $gx $gy $pin_top
            lappend gate_pins $net $gx
        }
        # well tie between columns (LU.a)
        trim_dac::tap_strip 0 [expr {$drop + 0.75}] [expr {$pin_top - 2.5}] [expr {$y_bottom - 0.45}]
        set x [expr {$drop + 1.5}]
    }
    set switch_right $x

    # the P+ tie leaves the top edge to the avdd strap
    set ring_right [expr {max([dict get $collector sh] + 1.15, $switch_right + 1.0)}]
    set ring_bottom [expr {$pin_top - 1.6 - 0.5 - 1.0}]
    set ring_top [expr {$Y0 + $top_row * $pitch_y + $rail_y + 0.15 + 1.0}]
    set well [list [expr {$ring_left - 1.0}] [expr {$ring_bottom - 1.0}] \
        [expr {$ring_right + 2.0}] [expr {$ring_top + 2.0 + 1.0}]]
    lassign $well wx0 wy0 wx1 wy1
    trim_dac::paint_rect nwell {*}$well
    trim_dac::tap_band hvnsd hvnsc $ring_left $ring_bottom [expr {$ring_left + 1}] [expr {$ring_top + 2}]
    trim_dac::tap_band hvnsd hvnsc $ring_right $ring_bottom [expr {$ring_right + 1}] [expr {$ring_top + 2}]
    trim_dac::tap_band hvnsd hvnsc $ring_left $ring_bottom [expr {$ring_right + 1}] [expr {$ring_bottom + 1}]
    trim_dac::tap_band hvnsd hvnsc $ring_left $ring_top [expr {$ring_right + 1}] [expr {$ring_top + 2}]
    set tie_bottom [expr {$wy0 - 1.0 - 2.0}]
    set x_min [expr {$wx0 - 2.0}]
    set x_max [expr {$wx1 + 2.0}]
    trim_dac::tap_band hvpsd hvpsc $x_min $tie_bottom [expr {$x_min + 1}] $wy1
    trim_dac::tap_band hvpsd hvpsc [expr {$x_max - 1}] $tie_bottom $x_max $wy1
    trim_dac::tap_band hvpsd hvpsc $x_min $tie_bottom $x_max [expr {$tie_bottom + 2}]

    trim_dac::pin avdd $x_min $ring_top $x_max $wy1
    trim_dac::paint_rect via1 [expr {$ring_left + 0.4}] [expr {$ring_top + 0.4}] [expr {$ring_right + 0.6}] [expr {$ring_top + 1.6}]
    trim_dac::pin vss $x_min $tie_bottom $x_max [expr {$tie_bottom + 2}]
    trim_dac::paint_rect via1 [expr {$x_min + 0.4}] [expr {$tie_bottom + 0.4}] [expr {$x_max - 0.4}] [expr {$tie_bottom + 1.6}]

    # pins: x and out1 at the west edge, facing stage 1, and out1 again at
    # the east edge; pbias and pcas are small pads on their own lines, from
    # which the core drops to the south edge
    trim_dac::pin pbias [expr {$spine - 0.25}] $spine_y0 [expr {$spine + 0.25}] [expr {$spine_y0 + 0.5}]
    set pcas_start [expr {$x_left - 0.2}]
    trim_dac::hwire m2 $pcas_y $pcas_start [tcl::mathfunc::max {*}$pcas_taps]
    trim_dac::pin pcas [expr {$pcas_start - 0.2}] [expr {$pcas_y - 0.2}] [expr {$pcas_start + 0.2}] [expr {$pcas_y + 0.2}]
    trim_dac::hwire m2 $out1_y [expr {$x_min + 0.15}] [expr {$x_max - 0.15}]
    trim_dac::pin out1 $x_min [expr {$out1_y - 0.15}] [expr {$x_min + 1.6}] [expr {$out1_y + 1.45}]
    trim_dac::pin out1 [expr {$x_max - 1.6}] [expr {$out1_y - 0.15}] $x_max [expr {$out1_y + 1.45}]
    trim_dac::hwire m2 $x_y [expr {$x_min + 0.15}] [tcl::mathfunc::max {*}$x_taps]
    trim_dac::pin x $x_min [expr {$x_y - 1.45}] [expr {$x_min + 1.6}] [expr {$x_y + 0.15}]
    foreach {net gx} $gate_pins {
        trim_dac::pin $net [expr {$gx - 0.8}] [expr {$pin_top - 1.6}] [expr {$gx + 0.8}] $pin_top
    }
    trim_dac::paint_vias

    # origin to the lower left
    set dx [expr {-$x_min}]
    set dy [expr {-$tie_bottom}]
    box values [trim_dac::snap $x_min]um [trim_dac::snap $tie_bottom]um [trim_dac::snap $x_max]um [trim_dac::snap $wy1]um
    select area
    move to 0 0
    select clear
    set result [dict create]
    dict for {net rects} $trim_dac::pins {
        foreach rect $rects {
            lassign $rect x0 y0 x1 y1
            set moved [list metal2 [trim_dac::snap [expr {$x0 + $dx}]] [trim_dac::snap [expr {$y0 + $dy}]] \
                [trim_dac::snap [expr {$x1 + $dx}]] [trim_dac::snap [expr {$y1 + $dy}]]]
            dict lappend result $net $moved
        }

        lassign [lindex [dict get $result $net] 0] layer x0 y0 x1 y1
        box values ${x0}um ${y0}um ${x1}um ${y1}um
        label $net c metal2
        select area label
        port make
        select clear
    }
    dict set result bbox [list 0 0 [trim_dac::snap [expr {$x_max + $dx}]] [trim_dac::snap [expr {$wy1 + $dy}]]]
    foreach cell $cells {
        load $cell
        save $cell
    }
    load trim_dac
    save trim_dac
    return $result
}
