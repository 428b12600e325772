# run in a folder of its own under build/layout, where level_down.gds lands

set here [file dirname [file normalize [info script]]]
source [file join $here netlist.tcl]
source [file join $here stages.tcl]

namespace eval down {
    # rail height, pin width
    variable rail 1.0
    variable pin 0.6
}

# via1 in the middle of a strip
proc down::via {device k} {
    set x [lindex [dict get $device strips] $k]
    lassign [dict get $device diff] - y1 - y2
    set y [expr {($y1 + $y2) / 2.0}]
    stages::rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    return $y
}

proc draw_level_down {} {
    variable ::down::rail
    variable ::down::pin
    set devices [netlist::devices [file join $stages::netlists level_down.spice]]
    set m1 [netlist::find $devices XM1]
    set m2 [netlist::find $devices XM2]
    foreach device [list $m1 $m2] {
        if {[dict get $device ng] != 1} {
            error "level_down: [dict get $device name] is drawn as one finger"
        }
    }
    stages::start level_down

    # nmos over the vss tie, gate pads up
    set x0 1.6
    set n [stages::row sg13_hv_nmos M2 $x0 [expr {$rail + 0.3}] [dict get $m2 w] [dict get $m2 l] 1 top]
    set nbar [stages::gate_metal $n {0} 0.6]

    # pmos above with its gate on the same line, the pin's arm between
    set arm [list [expr {[lindex $nbar 1] + 0.4}] [expr {[lindex $nbar 1] + 1.0}]]
    set pbar [list [expr {[lindex $arm 1] + 0.4}] [expr {[lindex $arm 1] + 1.0}]]
    set p [stages::row sg13_hv_pmos M1 0 40.0 [dict get $m1 w] [dict get $m1 l] 1 bottom]
    set py [expr {[lindex $pbar 1] - 0.025 - ([lindex [dict get $p pads] 1] - [lindex [dict get $p diff] 1])}]
    set dx [expr {[lindex [dict get $n gates] 0] - [lindex [dict get $p gates] 0]}]
    set p [stages::measure $p [expr {[lindex [dict get $p diff] 0] + $dx}] $py]
    stages::gate_metal $p {0} 0.6
    set gx [lindex [dict get $n gates] 0]
    set h [expr {min([dict get $n l], [dict get $p l]) / 2.0 - 0.02}]
    stages::rect metal1 [expr {$gx - $h}] [lindex $nbar 0] [expr {$gx + $h}] [lindex $pbar 1]

    # well, ties and rails
    lassign [dict get $p diff] px1 - px2 py2
    set wx1 [expr {min($px1, [lindex [dict get $n diff] 0]) - 0.65}]
    set wx2 [expr {max($px2, [lindex [dict get $n diff] 2]) + 0.65}]
    set width [expr {$wx2 + $x0 - 0.65}]
    set tie [expr {$py2 + 0.75}]
    stages::rect nwell $wx1 [expr {$py - 0.65}] $wx2 [expr {$tie + 0.25 + 0.65}]
    stages::tie hvpsd hvpsc 0 $width [expr {$rail / 2}]
    stages::tie hvnsd hvnsc [expr {$wx1 + 0.65}] [expr {$wx2 - 0.65}] $tie
    set vss [list metal2 0 0 $width $rail]
    set dvdd [list metal2 0 [expr {$tie - $rail / 2}] $width [expr {$tie + $rail / 2}]]
    stages::rect {*}$vss
    stages::rect {*}$dvdd

    # sources to the ties, drains joined on metal2
    stages::strip_middle $n 0 [expr {$rail / 2 + 0.25}]
    stages::strip_middle $p 0 [expr {$tie - 0.25}]
    set yn [down::via $n 1]
    set yp [down::via $p 1]
    set xn [lindex [dict get $n strips] 1]
    set xp [lindex [dict get $p strips] 1]
    stages::rect metal2 [expr {min($xn, $xp) - $pin / 2}] [expr {$yn - 0.3}] [expr {max($xn, $xp) + $pin / 2}] [expr {$yp + 0.3}]
    set y [list metal2 [expr {$xn - $pin / 2}] [lindex $arm 0] [expr {$xn + $pin / 2}] [lindex $arm 1]]

    # a: an arm of the gate line out to the left
    set left [expr {$wx1 - 0.1}]
    stages::rect metal1 $left [lindex $arm 0] $gx [lindex $arm 1]
    stages::rect via1 [expr {$left + 0.15}] [expr {[lindex $arm 0] + 0.2}] [expr {$left + 0.45}] [expr {[lindex $arm 1] - 0.2}]
    set a [list metal2 $left [lindex $arm 0] [expr {$left + $pin}] [lindex $arm 1]]

    return [stages::finish level_down [dict create dvdd [list $dvdd] vss [list $vss] a [list $a] y [list $y]]]
}

proc down::draw {} {
    units microns
    draw_level_down
    load level_down
    gds write level_down.gds
}

if {[catch down::draw message]} {
    puts stderr "level_down: $::errorInfo"
    exit 1
}
quit -noprompt
