# run in a folder of its own under build/layout, where bias_mirror.gds lands

set here [file dirname [file normalize [info script]]]
source [file join $here netlist.tcl]
source [file join $here stages.tcl]

namespace eval bias {
    # metal3 riser width, riser pitch, gap between a row's two devices
    variable wire 0.6
    variable pitch 1.4
    variable split 2.0
}

# metal3 from y1 to y2 at x, with via2 onto the metal2 at each end
proc bias::riser {x y1 y2} {
    variable wire
    set h [expr {$wire / 2}]
    stages::rect metal3 [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
    foreach y [list $y1 $y2] {
        stages::rect via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
}

# via1 along a metal1 bar where it crosses a metal2 strap
proc bias::bar_via {x1 x2 band} {
    lassign $band y1 y2
    stages::rect via1 [expr {$x1 + 0.3}] [expr {$y1 + 0.2}] [expr {$x2 - 0.3}] [expr {$y2 - 0.2}]
}

proc bias::span {device} {
    set gates [dict get $device gates]
    set half [expr {[dict get $device l] / 2.0 - 0.02}]
    return [list [expr {[lindex $gates 0] - $half}] [expr {[lindex $gates end] + $half}]]
}

proc bias::mid {band} {
    return [expr {([lindex $band 0] + [lindex $band 1]) / 2.0}]
}

proc bias::same {a b keys what} {
    foreach key $keys {
        if {[dict get $a $key] ne [dict get $b $key]} {
            error "bias_mirror: [dict get $a name] and [dict get $b name] differ in $key, $what"
        }
    }
}

proc draw_bias_mirror {} {
    variable ::stages::ring
    variable ::stages::clear
    variable ::stages::gap
    variable ::stages::pin
    variable ::bias::pitch
    variable ::bias::split
    set devices [netlist::devices [file join $stages::netlists bias_mirror.spice]]
    set mn0 [netlist::find $devices XMN0]
    set mn1 [netlist::find $devices XMN1]
    set mn2 [netlist::find $devices XMN2]
    set mp1 [netlist::find $devices XMP1]
    set mp2 [netlist::find $devices XMP2]
    set mp3 [netlist::find $devices XMP3]
    set mn3 [netlist::find $devices XMN3]
    set mn4 [netlist::find $devices XMN4]
    set mp4 [netlist::find $devices XMP4]
    set mp5 [netlist::find $devices XMP5]
    set r1 [netlist::find $devices XR1]

    # the mirror's nmos are unit fingers of one size: the model's threshold
    # follows w/ng, so a finger of another width mirrors off its ratio
    set unit [list [expr {[dict get $mn0 w] / [dict get $mn0 ng]}] [dict get $mn0 l]]
    foreach device [list $mn1 $mn2 $mn4] {
        if {[dict get $device ng] != 1 || [list [dict get $device w] [dict get $device l]] ne $unit} {
            error "bias_mirror: [dict get $device name] is drawn as one unit finger of the diode's, $unit"
        }
    }
    set diodes [dict get $mn0 ng]
    if {$diodes < 2} {
        error "bias_mirror: XMN0 has ng=$diodes, but the legs sit between diode fingers"
    }
    foreach device [list $mn3 $mp4 $mp5] {
        if {[dict get $device ng] != 1} {
            error "bias_mirror: [dict get $device name] has ng=[dict get $device ng], but is drawn as one finger"
        }
    }
    bias::same $mp4 $mp5 {model w l} "but the pull-ups are one two-finger row"
    lassign $unit wu ln

    # the pmos source and cascode are crossed over two rows, one finger width
    if {[dict get $mp1 ng] != [dict get $mp2 ng]} {
        error "bias_mirror: XMP1 and XMP2 differ in ng, but each row takes a share of both"
    }
    set wp [expr {[dict get $mp1 w] / [dict get $mp1 ng]}]
    if {abs([dict get $mp2 w] / [dict get $mp2 ng] - $wp) > 1e-6} {
        error "bias_mirror: XMP1 and XMP2 differ in finger width, but share the pmid band"
    }
    if {[dict get $mp3 ng] != 1} {
        error "bias_mirror: XMP3 is drawn as one finger"
    }
    set units {}
    foreach device $devices {
        if {[dict get $device model] eq "cap_cmim"} {
            lappend units [list [dict get $device w] [dict get $device l]]
        }
    }
    if {[llength $units] != 4 || [llength [lsort -unique $units]] != 1} {
        error "bias_mirror: the layout draws the filter capacitor as four equal units"
    }
    lassign [lindex $units 0] cw cl
    stages::start bias_mirror

    # nmos row of unit fingers between dummies: the pull-down, then the
    # diode's fingers with the legs set in at a third and two thirds, so
    # that both sit about the diode's centroid; the pin switch beyond
    set gy(nbias) {2.0 2.6}
    set gy(diode) {3.2 3.8}
    set y0 [expr {[lindex $gy(diode) 1] + 1.0}]
    set x [expr {$ring + $clear}]
    set top $y0
    set mirror {}
    for {set k 0} {$k < $diodes} {incr k} {
        lappend mirror mn0_$k
        foreach leg {mn1 mn2} share {1 2} {
            if {$k + 1 == max(1, $diodes * $share / 3)} {
                lappend mirror $leg
            }
        }
    }
    set row [list ndummy_left mn4 {*}$mirror ndummy_right]
    foreach name $row {
        set n($name) [stages::row sg13_hv_nmos $name $x $y0 $wu $ln 1 [expr {$name eq "mn4" ? "top" : "bottom"}]]
        lassign [dict get $n($name) diff] - - x ly2
        set x [expr {$x + 0.8}]
        set top [expr {max($top, $ly2)}]
    }
    set n(mn3) [stages::row sg13_hv_nmos mn3 $x $y0 [dict get $mn3 w] [dict get $mn3 l] 1 top]
    set top [expr {max($top, [lindex [dict get $n(mn3) diff] 3])}]

    # gates up to pads: pd on the pull-down, pdb on the switch
    foreach name {mn4 mn3} net {pd pdb} {
        lassign [stages::gate_metal $n($name) {0} $pin] - q2
        set gx [lindex [dict get $n($name) gates] 0]
        set pad [list [expr {$gx - $pin / 2}] [expr {$q2 - 1.0}] [expr {$gx + $pin / 2}] $q2]
        stages::rect metal1 {*}$pad
        stages::rect via1 [expr {$gx - 0.45}] [expr {$q2 - 0.8}] [expr {$gx + 0.45}] [expr {$q2 - 0.2}]
        stages::rect metal2 {*}$pad
        stages::rect via2 [expr {$gx - 0.2}] [expr {$q2 - 0.7}] [expr {$gx + 0.2}] [expr {$q2 - 0.3}]
        set gpin($net) [list metal3 {*}$pad]
        set top [expr {max($top, $q2)}]
    }
    set pdb_band [list [expr {$q2 - 0.8}] [expr {$q2 - 0.2}]]

    # drain straps above the row and the pads, bottom to top diode pbias pcas
    foreach net {diode pbias pcas} i {0 1 2} {
        set dy($net) [list [expr {$top + 1.0 + $i * 2 * $gap}] [expr {$top + 1.0 + $i * 2 * $gap + $gap}]]
    }
    set ntop [expr {[lindex $dy(pcas) 1] + $clear}]
    set nwidth [expr {[lindex [dict get $n(mn3) diff] 2] + $clear + $ring}]
    lassign [stages::ring hvpsd hvpsc 0 0.75 $nwidth [expr {$ntop + $ring}]] - ny1 - ny2

    # sources on a vss band low across the row, down through the dummies to
    # the ring; drains up to their straps, gates down to theirs
    set vband [list [expr {$y0 + 0.3}] [expr {$y0 + $wu - 0.3}]]
    set xl [expr {([lindex [dict get $n(ndummy_left) diff] 0] + [lindex [dict get $n(ndummy_left) diff] 2]) / 2.0}]
    set xr [expr {([lindex [dict get $n(ndummy_right) diff] 0] + [lindex [dict get $n(ndummy_right) diff] 2]) / 2.0}]
    stages::rect metal2 [expr {$xl - 0.4}] [lindex $vband 0] [expr {$xr + 0.4}] [lindex $vband 1]
    foreach name {ndummy_left ndummy_right} x [list $xl $xr] {
        stages::dummy $n($name) $ny2
        stages::rect via1 [expr {$x - 0.3}] [expr {[lindex $vband 0] + 0.15}] [expr {$x + 0.3}] [expr {[lindex $vband 1] - 0.15}]
    }
    set legs {mn1 pbias mn2 pcas}
    foreach name $mirror {
        set drain diode
        set gate diode
        if {[dict exists $legs $name]} {
            set drain [dict get $legs $name]
            set gate nbias
        }
        lassign [dict get $n($name) strips] source x
        stages::strip_via $source {*}$vband
        stages::rect metal1 [expr {$x - 0.13}] [expr {[lindex [dict get $n($name) diff] 3] - 0.5}] [expr {$x + 0.13}] [lindex $dy($drain) 1]
        stages::strip_via $x {*}$dy($drain)
        if {![info exists left($drain)]} {
            set left($drain) [expr {$x - 0.3}]
        }
        lassign $gy($gate) g1 g2
        stages::gate_metal $n($name) {0} [expr {[lindex [dict get $n($name) pads] 1] + 0.025 - $g1}]
        set gx [lindex [dict get $n($name) gates] 0]
        stages::rect via1 [expr {$gx - 0.3}] [expr {$g1 + 0.2}] [expr {$gx + 0.3}] [expr {$g2 - 0.2}]
    }

    # pull-down: source on the vss band, drain down to the nbias strap
    lassign [dict get $n(mn4) strips] s4 d4
    stages::strip_via $s4 {*}$vband
    stages::rect metal1 [expr {$d4 - 0.13}] [lindex $gy(nbias) 0] [expr {$d4 + 0.13}] [expr {$y0 + 0.5}]
    stages::strip_via $d4 {*}$gy(nbias)

    # switch: source down to the diode strap, drain up to the ibias pin
    lassign [dict get $n(mn3) strips] s3 d3
    lassign [dict get $n(mn3) diff] - - - top3
    stages::rect metal1 [expr {$s3 - 0.13}] [lindex $gy(diode) 0] [expr {$s3 + 0.13}] [expr {$y0 + 0.5}]
    stages::strip_via $s3 {*}$gy(diode)
    stages::strip_via $d3 $y0 $top3
    set ibias [list metal3 [expr {$d3 - 0.4}] [expr {$y0 + 0.1}] [expr {$d3 + 0.4}] [expr {$top3 - 0.1}]]
    stages::rect metal2 {*}[lrange $ibias 1 end]
    stages::rect via2 [expr {$d3 - 0.2}] [expr {$y0 + 0.3}] [expr {$d3 + 0.2}] [expr {$top3 - 0.3}]

    # risers right of the ring: the diode node joins its two straps, pbias
    # and pcas go up
    set column [expr {$nwidth + 1.0}]
    foreach net {diode pbias pcas} i {0 1 2} {
        set rx($net) [expr {$column + 0.3 + $i * $pitch}]
    }
    set first [expr {$d4 - 0.3}]
    stages::rect metal2 [expr {[lindex [dict get $n(mn0_0) gates] 0] - 0.6}] [lindex $gy(diode) 0] [expr {$rx(diode) + 0.3}] [lindex $gy(diode) 1]
    foreach net {diode pbias pcas} {
        stages::rect metal2 $left($net) [lindex $dy($net) 0] [expr {$rx($net) + 0.3}] [lindex $dy($net) 1]
    }

    # pbias and pcas pull-ups right of the risers, one two-finger row in a
    # well of its own around their shared source, drains out to the risers
    # on metal2, gates down on the pdb line from the switch
    set well [expr {$rx(pcas) + 0.3 + 1.2}]
    set kx1 [expr {$well + 0.65}]
    set gate_low [expr {[lindex $pdb_band 0] - 0.2}]
    set up [stages::row sg13_hv_pmos pull_up [expr {$kx1 + $ring + $clear}] [expr {$top + 50.0}] \
        [dict get $mp4 w] [dict get $mp4 l] 2 bottom]
    set padtop [expr {[lindex [dict get $up pads] 1] - [lindex [dict get $up diff] 1]}]
    set up [stages::measure $up [expr {$kx1 + $ring + $clear}] [expr {$gate_low + $pin - 0.025 - $padtop}]]
    lassign [dict get $up diff] - fy1 fx2 fy2
    lassign [dict get $up strips] drain_pcas - drain_pbias
    set kx2 [expr {$fx2 + $clear + $ring}]
    set ky1 [expr {$gate_low - $clear - $ring}]
    set ky2 [expr {$fy2 + 2.0 + $ring}]
    stages::rect nwell $well [expr {$ky1 - 0.65}] [expr {$kx2 + 0.65}] [expr {$ky2 + 0.65}]
    lassign [stages::ring hvnsd hvnsc $kx1 $ky1 $kx2 $ky2] - - - ky2i
    stages::strip_extend $up 1 $ky2i
    stages::strip_via $drain_pcas $fy1 $fy2
    stages::rect metal2 [expr {$rx(pcas) - 0.3}] [expr {$fy1 + 0.1}] [expr {$drain_pcas + 0.3}] [expr {$fy2 - 0.1}]
    bias::riser $rx(pcas) [expr {($fy1 + $fy2) / 2.0}] [bias::mid $dy(pcas)]
    stages::rect metal1 [expr {$drain_pbias - 0.13}] [expr {$fy2 - 0.5}] [expr {$drain_pbias + 0.13}] [expr {$fy2 + 1.25}]
    stages::strip_via $drain_pbias [expr {$fy2 + 0.35}] [expr {$fy2 + 1.25}]
    stages::rect metal2 [expr {$rx(pbias) - 0.3}] [expr {$fy2 + 0.45}] [expr {$drain_pbias + 0.3}] [expr {$fy2 + 1.15}]
    bias::riser $rx(pbias) [expr {$fy2 + 0.8}] [bias::mid $dy(pbias)]
    lassign [stages::gate_metal $up {0 1} $pin] q1
    if {abs($q1 - $gate_low) > 0.01} {
        error "bias_mirror: the pull-ups' gate strap misses the pdb line"
    }
    set gu [lindex [dict get $up gates] 0]
    stages::rect metal1 [expr {$gu - 0.75}] $q1 $gu [expr {$q1 + 1.0}]
    stages::rect via1 [expr {$gu - 0.6}] [lindex $pdb_band 0] [expr {$gu - 0.1}] [lindex $pdb_band 1]
    stages::rect metal2 [lindex $gpin(pdb) 1] [lindex $pdb_band 0] $gu [lindex $pdb_band 1]

    # the pull-ups' ring joins the pmos block's ring, which holds avdd, by
    # a metal1 link drawn with that ring
    set link [expr {$kx1 + 1.0}]

    # r1 right of the pull-ups, the diode node at its upper end and nbias at
    # its lower
    set gx0 [expr {$kx2 + 0.65 + 1.5}]
    box values $gx0 3.0 $gx0 3.0
    magic::gencell sg13g2::rppd r1 w [dict get $r1 w] l [dict get $r1 l] bar 0
    set rbox [stages::move_to r1 psubdiff $gx0 1.75]
    set body [stages::extent $rbox "poly,polycont,ppolyres"]
    lassign $body bx1 by1 bx2 by2
    dict set stages::extblock bias_mirror [list [list [expr {$bx1 - 0.2}] [expr {$by1 - 0.2}] [expr {$bx2 + 0.2}] [expr {$by2 + 0.2}]]]
    set middle [expr {($by1 + $by2) / 2.0}]
    lassign [stages::extent [list [lindex $rbox 0] [lindex $rbox 1] [lindex $rbox 2] $middle] via1] tx1 ty1 tx2 ty2
    lassign [stages::extent [list [lindex $rbox 0] $middle [lindex $rbox 2] [lindex $rbox 3]] via1] - uy1 - uy2
    lassign [stages::extent $rbox psubdiff] rg1 rg2 rg3 rg4

    # the guard ring down to the vss rail
    stages::rect metal1 $rg1 0.75 [expr {$rg1 + 0.3}] [expr {$rg2 + 0.4}]
    stages::rect via1 $rg1 0.9 [expr {$rg1 + 0.3}] 1.1

    # diode riser on to r1's upper end
    set iy [expr {($uy1 + $uy2) / 2.0}]
    bias::riser $rx(diode) [bias::mid $gy(diode)] [bias::mid $dy(diode)]
    bias::riser $rx(diode) [bias::mid $dy(diode)] $iy
    stages::rect metal2 [expr {$rx(diode) - 0.3}] [expr {$iy - 0.3}] $tx2 [expr {$iy + 0.3}]
    stages::rect metal2 $tx1 [expr {min($uy1, $iy - 0.3)}] $tx2 [expr {max($uy2, $iy + 0.3)}]

    # cap: a stack for the top plate, then four units in a row
    set czx [expr {$rg3 + 1.5}]
    set ccx [expr {$czx + 2.0 + 1.5}]
    box values $ccx 3.0 $ccx 3.0
    magic::gencell sg13g2::cap_cmim c1 w $cw l $cl nx 4 ny 1
    set cbox [stages::move_to c1 metal5 $ccx 2.5]
    set plate [stages::extent $cbox metal5]
    set mim [stages::extent $cbox mimcap]
    lassign $plate px1 py1 px2 py2
    stages::rect metal5 {*}$plate
    set yc [expr {($py1 + $py2) / 2.0}]
    stages::rect metal6 [expr {$czx - 0.5}] [expr {$yc - 1.5}] [expr {[lindex $mim 2] - 1.5}] [expr {$yc + 1.5}]
    set czy1 [expr {$yc - 1.0}]
    set czy2 [expr {$yc + 1.0}]
    stages::rect metal5 $czx $czy1 [expr {$czx + 2.0}] $czy2
    stages::stack $czx $czy1 [expr {$czx + 2.0}] $czy2 2 6

    # nbias: the gate strap to r1's lower end and on to the island
    stages::rect metal2 $first [lindex $gy(nbias) 0] $tx2 [lindex $gy(nbias) 1]
    stages::rect metal2 $tx1 [lindex $gy(nbias) 0] $tx2 [expr {max($ty2, [lindex $gy(nbias) 1])}]
    set nx [expr {$czx + 1.0}]
    stages::rect metal2 $tx1 $ty1 [expr {$nx + 0.3}] [expr {$ty2 + 0.4}]
    stages::rect metal2 [expr {$nx - 0.3}] $ty1 [expr {$nx + 0.3}] $czy2

    # bottom plate to the vss rail through a tab below the plate
    set vx [expr {$px2 - 3.0}]
    stages::rect metal5 $vx 0.2 $px2 $py1
    stages::stack $vx 0.2 $px2 1.3 2 5

    set bottom_top [expr {max($ny2 + $ring, $rg4, $py2, $ky2 + 0.65)}]

    # pmos block above in its own nwell: two rows, source and cascode
    # crossed so that their centroids coincide, a dummy at the outer end of
    # each source row, and the pcas diode at the upper row's end. An odd
    # count puts the extra source finger in the upper row and the extra
    # cascode finger in the lower, so that both rows hold ng fingers.
    set nwell [expr {$bottom_top + 1.5}]
    set ry1 [expr {$nwell + 0.65}]
    set rx1 0.65
    set xpm [expr {$rx1 + $ring + 1.0}]
    set xa [expr {$xpm + 1.3}]
    set fingers(p1a) [expr {([dict get $mp1 ng] + 1) / 2}]
    set fingers(p1b) [expr {[dict get $mp1 ng] - $fingers(p1a)}]
    set fingers(p2a) $fingers(p1b)
    set fingers(p2b) $fingers(p1a)
    set l1 [dict get $mp1 l]
    set l2 [dict get $mp2 l]
    set y2 [expr {$ry1 + $ring + $clear}]
    set p2b [stages::row sg13_hv_pmos mp2b $xa $y2 $wp $l2 $fingers(p2b) top]
    set p1b [stages::row sg13_hv_pmos mp1b [expr {[lindex [dict get $p2b diff] 2] + $split}] $y2 $wp $l1 $fingers(p1b) top]
    set dummy_b [stages::row sg13_hv_pmos pdummy_b [expr {[lindex [dict get $p1b diff] 2] + 0.8}] $y2 $wp $l1 1 top]
    set pad1 [lindex [dict get $p2b pads] 0]

    # channel between the rows: row 2 bar, pcas strap, pbias strap, row 1 bar
    set t2 [expr {$pad1 + 0.575}]
    set band(pcas) [list [expr {$t2 + 0.5}] [expr {$t2 + 1.1}]]
    set band(pbias) [list [expr {$t2 + 1.7}] [expr {$t2 + 2.3}]]
    set b1 [expr {$t2 + 2.8}]
    # drawn clear of the rest first, since measure reads every pad in its box
    set p1a [stages::row sg13_hv_pmos mp1a $xa [expr {$y2 + 50.0}] $wp $l1 $fingers(p1a) bottom]
    set padtop [expr {[lindex [dict get $p1a pads] 1] - [lindex [dict get $p1a diff] 1]}]
    set y1 [expr {$b1 + 0.575 - $padtop}]
    set dummy_a [stages::row sg13_hv_pmos pdummy_a $xa $y1 $wp $l1 1 bottom]
    set p1a [stages::measure $p1a [expr {[lindex [dict get $dummy_a diff] 2] + 0.8}] $y1]
    set p2a [stages::row sg13_hv_pmos mp2a [expr {[lindex [dict get $p1a diff] 2] + $split}] $y1 $wp $l2 $fingers(p2a) bottom]
    set p3 [stages::row sg13_hv_pmos mp3 [expr {[lindex [dict get $p2a diff] 2] + $split}] $y1 \
        [dict get $mp3 w] [dict get $mp3 l] 1 bottom]

    set xend [expr {max([lindex [dict get $p3 diff] 2], [lindex [dict get $dummy_b diff] 2])}]
    set rx2 [expr {$xend + $clear + $ring}]
    set ry2 [expr {max([lindex [dict get $p3 diff] 3], [lindex [dict get $p1a diff] 3]) + $clear + $ring}]
    set width [expr {max($rx2 + 0.65, $px2 + 0.5)}]
    stages::rect nwell 0 $nwell [expr {$rx2 + 0.65}] [expr {$ry2 + 0.65}]
    lassign [stages::ring hvnsd hvnsc $rx1 $ry1 $rx2 $ry2] - iy1 - iy2
    stages::rect metal1 $link [expr {$ky2 - $ring}] [expr {$link + 0.6}] [expr {$ry1 + $ring}]
    stages::dummy $dummy_a $iy2
    stages::dummy $dummy_b $iy1

    # row bands: pmid on the outer side of both rows, pbias on the inner
    # side of the cascodes
    lassign [dict get $p1a diff] - a1 - a2
    lassign [dict get $p2b diff] - c1 - c2
    set outer(1) [list [expr {$a2 - 0.7}] $a2]
    set inner(1) [list $a1 [expr {$a1 + 0.7}]]
    set outer(2) [list $c1 [expr {$c1 + 0.7}]]
    set inner(2) [list [expr {$c2 - 0.7}] $c2]
    foreach row {1 2} source [list $p1a $p1b] cascode [list $p2a $p2b] edge [list $iy2 $iy1] {
        set s [dict get $source strips]
        for {set k 0} {$k < [llength $s]} {incr k} {
            if {$k % 2} {
                stages::strip_via [lindex $s $k] {*}$outer($row)
            } else {
                stages::strip_extend $source $k $edge
            }
        }
        set s [dict get $cascode strips]
        for {set k 0} {$k < [llength $s]} {incr k} {
            stages::strip_via [lindex $s $k] {*}[expr {$k % 2 ? $inner($row) : $outer($row)}]
        }
    }
    set sx1 [expr {$xpm - 0.3}]
    set sx2 [expr {$xend - 0.15}]
    stages::rect metal2 $sx1 [lindex $outer(1) 0] [expr {[lindex [dict get $p2a strips] end] + 0.3}] [lindex $outer(1) 1]
    stages::rect metal2 $sx1 [lindex $outer(2) 0] [expr {[lindex [dict get $p1b strips] end] + 0.3}] [lindex $outer(2) 1]
    bias::riser $xpm [bias::mid $outer(2)] [bias::mid $outer(1)]

    # pbias out of each row through the gap beside its cascode
    set g1 [expr {[lindex [dict get $p1a diff] 2] + $split / 2.0}]
    set g2 [expr {[lindex [dict get $p2b diff] 2] + $split / 2.0}]
    stages::rect metal2 [expr {$g1 - 0.3}] [lindex $inner(1) 0] [expr {[lindex [dict get $p2a strips] end] + 0.3}] [lindex $inner(1) 1]
    stages::rect metal2 [expr {[lindex [dict get $p2b strips] 0] - 0.3}] [lindex $inner(2) 0] [expr {$g2 + 0.3}] [lindex $inner(2) 1]
    bias::riser $g1 [bias::mid $band(pbias)] [bias::mid $inner(1)]
    bias::riser $g2 [bias::mid $inner(2)] [bias::mid $band(pbias)]

    # gate straps across the block
    foreach net {pcas pbias} {
        stages::rect metal2 $sx1 [lindex $band($net) 0] $sx2 [lindex $band($net) 1]
    }

    # gates: each bar reaches the strap of its net, except the lower row's
    # source bar, which rises to the pbias strap on metal3 past the pcas one
    set pb1 [lindex [dict get $p1a pads] 1]
    stages::gate_metal $p1a [stages::fingers $fingers(p1a)] [expr {$pb1 + 0.025 - [lindex $band(pbias) 0]}]
    bias::bar_via {*}[bias::span $p1a] $band(pbias)
    stages::gate_metal $p2a [stages::fingers $fingers(p2a)] [expr {$pb1 + 0.025 - [lindex $band(pcas) 0]}]
    stages::gate_metal $p3 {0} [expr {$pb1 + 0.025 - [lindex $band(pcas) 0]}]
    set right [lindex [bias::span $p3] 1]
    stages::rect metal1 [lindex [bias::span $p2a] 1] [lindex $band(pcas) 0] $right [expr {$pb1 + 0.025}]
    bias::bar_via [lindex [bias::span $p2a] 0] $right $band(pcas)
    stages::gate_metal $p2b [stages::fingers $fingers(p2b)] [expr {[lindex $band(pcas) 1] - $pad1 + 0.025}]
    bias::bar_via {*}[bias::span $p2b] $band(pcas)
    lassign [stages::gate_metal $p1b [stages::fingers $fingers(p1b)] 0.6] q1 q2
    set qy [expr {($q1 + $q2) / 2.0}]
    set g1b [dict get $p1b gates]
    foreach k [list [expr {$fingers(p1b) / 2}] [expr {$fingers(p1b) - 2}]] {
        set x [lindex $g1b $k]
        stages::rect metal2 [expr {$x - 0.5}] $q1 [expr {$x + 0.5}] $q2
        stages::rect via1 [expr {$x - 0.3}] [expr {$q1 + 0.2}] [expr {$x + 0.3}] [expr {$q2 - 0.2}]
        bias::riser $x $qy [bias::mid $band(pbias)]
    }

    # the pcas diode: drain down to its gate bar, source up to the ring
    set d3 [lindex [dict get $p3 strips] 1]
    stages::rect metal1 [expr {$d3 - 0.13}] [expr {$pb1 + 0.025 - 0.6}] [expr {$d3 + 0.13}] [expr {[lindex [dict get $p3 diff] 1] + 0.5}]
    stages::rect metal1 [lindex [bias::span $p3] 0] [expr {$pb1 + 0.025 - 0.6}] [expr {$d3 + 0.13}] [expr {$pb1 + 0.025}]
    stages::strip_extend $p3 0 $iy2

    # nmos straps up to the pmos gate straps
    bias::riser $rx(pbias) [bias::mid $dy(pbias)] [bias::mid $band(pbias)]
    bias::riser $rx(pcas) [bias::mid $dy(pcas)] [bias::mid $band(pcas)]

    # rails
    set vss [list metal2 0 0 $width 1.5]
    set avdd [list metal2 0 [expr {$ry2 - 1.25}] $width [expr {$ry2 + 0.75}]]
    stages::rect {*}$vss
    stages::rect {*}$avdd
    stages::rail_vias 0 $nwidth 1.0
    stages::rail_vias $rx1 $rx2 [expr {$ry2 - $ring / 2.0}]

    # pmid is probed by the trim bench
    box values $sx1 [lindex $outer(1) 0] [expr {$sx1 + 0.6}] [lindex $outer(1) 1]
    label pmid c metal2

    set pinlow [expr {$bottom_top - 1.5}]
    set pbias [list metal3 [expr {$rx(pbias) - 0.3}] $pinlow [expr {$rx(pbias) + 0.3}] [expr {$pinlow + $pin}]]
    set pcas [list metal3 [expr {$rx(pcas) - 0.3}] $pinlow [expr {$rx(pcas) + 0.3}] [expr {$pinlow + $pin}]]
    set nbias [list metal2 [expr {$nx - 0.3}] [expr {$czy2 - $pin}] [expr {$nx + 0.3}] $czy2]

    return [stages::finish bias_mirror [dict create avdd [list $avdd] vss [list $vss] \
        ibias [list $ibias] nbias [list $nbias] pbias [list $pbias] pcas [list $pcas] \
        pd [list $gpin(pd)] pdb [list $gpin(pdb)]]]
}

proc bias::draw {} {
    units microns
    draw_bias_mirror
    load bias_mirror
    gds write bias_mirror.gds
    stages::add_extblock bias_mirror.gds
}

if {[catch bias::draw message]} {
    puts stderr "bias_mirror: $::errorInfo"
    exit 1
}
quit -noprompt
