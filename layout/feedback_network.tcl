# run in a folder of its own under build/layout, where the .mag files and the GDS land

set here [file dirname [file normalize [info script]]]
source [file join $here netlist.tcl]
source [file join $here stages.tcl]

namespace eval divider {
    # R2 (A) and R1 (B) common-centroid, A B B A A B B A, a dummy at each end
    variable slots {dummy XR2A XR1B XR1A XR2B XR2C XR1D XR1C XR2D dummy}
    # poly to poly, riser and track width, track pitch, pad to first track
    variable gap 1.0
    variable wire 0.6
    variable pitch 1.4
    variable margin 1.0
}

proc divider::rect {layer x1 y1 x2 y2} {
    set snapped [lmap v [list $x1 $y1 $x2 $y2] {format %.3f [expr {round($v / 0.005) * 0.005}]}]
    stages::rect $layer {*}$snapped
}

# tracks for the links on one side of the row, shortest first, each on the
# lowest track where it overlaps no other; returns net -> track
proc divider::tracks {spans} {
    set order [lsort -real -index 1 [lmap {net span} $spans {
        list $net [expr {[lindex $span 1] - [lindex $span 0]}]
    }]]
    set used {}
    set tracks {}
    foreach entry $order {
        set net [lindex $entry 0]
        lassign [dict get $spans $net] a b
        for {set k 0} {1} {incr k} {
            set free 1
            foreach {other span} $used {
                if {[lindex $span 0] == $k && [lindex $span 1] <= $b && [lindex $span 2] >= $a} {
                    set free 0
                }
            }
            if {$free} { break }
        }
        lappend used $net [list $k $a $b]
        dict set tracks $net $k
    }
    return $tracks
}

proc draw_feedback_network {} {
    variable ::divider::slots
    variable ::divider::gap
    variable ::divider::wire
    variable ::divider::pitch
    variable ::divider::margin
    variable ::stages::ring
    variable ::stages::clear
    variable ::stages::pin
    units microns
    set ports {out fb vcm vss}

    # every resistor of the schematic in exactly one slot, all of one size
    set devices [netlist::devices [file join $stages::netlists feedback_network.spice]]
    set names {}
    foreach device $devices {
        set name [dict get $device name]
        if {[dict get $device model] ne "rppd"} {
            error "feedback_network: $name is a [dict get $device model]; the layout draws rppd units only"
        }
        if {[lsearch -exact $slots $name] < 0} {
            error "feedback_network: $name has no slot in the row"
        }
        lappend names $name
    }
    foreach name $slots {
        if {$name ne "dummy" && [llength [lsearch -all -exact $slots $name]] != 1} {
            error "feedback_network: $name takes more than one slot"
        }
        if {$name ne "dummy" && [lsearch -exact $names $name] < 0} {
            error "feedback_network: slot $name is not in the schematic"
        }
    }
    set unit [lindex $devices 0]
    foreach device $devices {
        foreach key {w l b} {
            if {[dict get $device $key] != [dict get $unit $key]} {
                error "feedback_network: [dict get $device name] differs from [dict get $unit name] in $key"
            }
        }
    }
    set w [dict get $unit w]
    set l [dict get $unit l]
    if {[dict get $unit b] != 0} { error "feedback_network: the units are drawn straight, b=0" }

    # the units take their first net at the top in odd slots and at the
    # bottom in even ones, so that every link of a chain stays on one side
    set step [expr {$w + $gap}]
    set ends {top {} bottom {}}
    for {set k 0} {$k < [llength $slots]} {incr k} {
        set name [lindex $slots $k]
        set x [expr {$k * $step + $w / 2.0}]
        if {$name eq "dummy"} { continue }
        lassign [dict get [netlist::find $devices $name] nets] first second body
        if {$body ne "vss"} { error "feedback_network: $name has its body on $body, not vss" }
        if {$k % 2 == 0} { lassign [list $second $first] first second }
        dict lappend ends top $first $x
        dict lappend ends bottom $second $x
    }
    foreach side {top bottom} {
        set xs($side) {}
        foreach {net x} [dict get $ends $side] { dict lappend xs($side) $net $x }
    }
    foreach side {top bottom} other {bottom top} {
        set spans($side) {}
        dict for {net list} $xs($side) {
            if {[dict exists $xs($other) $net]} {
                error "feedback_network: $net reaches both ends of the row"
            }
            if {[llength $list] == 1 && [lsearch -exact $ports $net] < 0} {
                error "feedback_network: $net ends at one unit"
            }
            if {[llength $list] > 1} {
                dict set spans($side) $net [list [tcl::mathfunc::min {*}$list] [tcl::mathfunc::max {*}$list]]
            }
        }
        set tracks($side) [divider::tracks $spans($side)]
        set count($side) 0
        dict for {net k} $tracks($side) { set count($side) [expr {max($count($side), $k + 1)}] }
    }
    stages::start feedback_network

    # row of units, lower ends level; the field under the row holds the
    # bottom tracks and the ring below it
    set field(bottom) [expr {$margin + $count(bottom) * $pitch + $pin}]
    set y0 [expr {$ring + $clear + $field(bottom) + 0.4}]
    set x0 [expr {$ring + $clear}]
    set extblock {}
    for {set k 0} {$k < [llength $slots]} {incr k} {
        set name [lindex $slots $k]
        set cell [expr {$name eq "dummy" ? "dummy$k" : [string tolower $name]}]
        set x [expr {$x0 + $k * $step}]
        box values $x $y0 $x $y0
        magic::gencell sg13g2::rppd $cell w $w l $l bar 0 guard 0
        set bbox [stages::move_to $cell poly $x $y0]
        lassign [stages::extent $bbox "poly,polycont,ppolyres"] bx1 by1 bx2 by2
        lappend extblock [list [expr {$bx1 - 0.2}] [expr {$by1 - 0.2}] [expr {$bx2 + 0.2}] [expr {$by2 + 0.2}]]
        lassign [stages::extent [list $bx1 $by1 $bx2 [expr {$by1 + 1.0}]] metal2] - - - low
        lassign [stages::extent [list $bx1 [expr {$by2 - 1.0}] $bx2 $by2] metal2] - high
        lappend row [list $name [expr {($bx1 + $bx2) / 2.0}] $low $high $by2]
    }
    dict set stages::extblock feedback_network $extblock
    set top [tcl::mathfunc::max {*}[lmap entry $row {lindex $entry 4}]]
    set width [expr {$x0 + [llength $slots] * $step - $gap + $clear + $ring}]

    # track heights and the outer edge of each field
    set edge(bottom) [expr {$ring + $clear}]
    set edge(top) [expr {$top + 0.4 + $margin + $count(top) * $pitch + $pin}]
    for {set k 0} {$k < $count(bottom)} {incr k} {
        set level(bottom,$k) [expr {$y0 - 0.4 - $margin - $k * $pitch}]
    }
    for {set k 0} {$k < $count(top)} {incr k} {
        set level(top,$k) [expr {$top + 0.4 + $margin + $k * $pitch}]
    }
    set height [expr {$edge(top) + $clear + $ring}]

    # every end rises to the edge of its field, dummies on to the ring
    set half [expr {$wire / 2.0}]
    for {set k 0} {$k < [llength $slots]} {incr k} {
        lassign [lindex $row $k] name x low high
        set y1 [expr {$name eq "dummy" ? $ring / 2.0 : $edge(bottom)}]
        set y2 [expr {$name eq "dummy" ? $height - $ring / 2.0 : $edge(top)}]
        divider::rect metal2 [expr {$x - $half}] $y1 [expr {$x + $half}] [expr {$low - 0.1}]
        divider::rect metal2 [expr {$x - $half}] [expr {$high + 0.1}] [expr {$x + $half}] $y2
    }

    # links on metal3 tracks, a via2 at each end that the net takes
    set pins [dict create]
    foreach side {top bottom} {
        dict for {net k} $tracks($side) {
            set y $level($side,$k)
            lassign [dict get $spans($side) $net] a b
            set track [list metal3 [expr {$x0 + $a - $half}] [expr {$y - $half}] [expr {$x0 + $b + $half}] [expr {$y + $half}]]
            divider::rect {*}$track
            foreach x [dict get $xs($side) $net] {
                divider::rect via2 [expr {$x0 + $x - $half}] [expr {$y - $half}] [expr {$x0 + $x + $half}] [expr {$y + $half}]
            }
            if {[lsearch -exact $ports $net] >= 0} {
                dict set pins $net [list $track]
            }
        }
        dict for {net list} $xs($side) {
            if {[llength $list] == 1} {
                set x [expr {$x0 + [lindex $list 0]}]
                set y [expr {$side eq "top" ? $edge(top) - $pin : $edge(bottom)}]
                dict set pins $net [list [list metal2 [expr {$x - $half}] $y [expr {$x + $half}] [expr {$y + $pin}]]]
            }
        }
    }
    foreach net $ports {
        if {$net ne "vss" && ![dict exists $pins $net]} {
            error "feedback_network: no unit reaches $net"
        }
    }

    # substrate ring, with a vss strap along its lower and upper sides
    stages::ring psd psc 0 0 $width $height
    set vss [list metal2 0 0 $width $ring]
    divider::rect {*}$vss
    divider::rect metal2 0 [expr {$height - $ring}] $width $height
    stages::rail_vias 0 $width [expr {$ring / 2.0}]
    stages::rail_vias 0 $width [expr {$height - $ring / 2.0}]
    dict set pins vss [list $vss]

    set pins [stages::finish feedback_network $pins]
    gds write feedback_network.gds
    stages::add_extblock feedback_network.gds
    return $pins
}

if {[catch draw_feedback_network message]} {
    puts stderr "feedback_network: $::errorInfo"
    exit 1
}
quit -noprompt
