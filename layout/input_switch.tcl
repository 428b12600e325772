# run in a folder of its own under build/layout, where the .mag files and the GDS land

set here [file dirname [file normalize [info script]]]
source [file join $here netlist.tcl]
source [file join $here stages.tcl]

namespace eval input_switch {
    # nwell past its ring, substrate ring to nwell, rail height, band gap
    variable well 0.65
    variable apart 1.5
    variable rail 1.2
    variable gap 0.6
}

proc draw_input_switch {} {
    variable ::input_switch::well
    variable ::input_switch::apart
    variable ::input_switch::rail
    variable ::input_switch::gap
    variable ::stages::ring
    variable ::stages::clear
    variable ::stages::pin
    units microns

    set devices [netlist::devices [file join $stages::netlists input_switch.spice]]
    set mn [netlist::find $devices XMN]
    set mp [netlist::find $devices XMP]
    if {[llength $devices] != 2} { error "input_switch: the layout draws one NMOS and one PMOS" }
    if {[dict get $mn model] ne "sg13_hv_nmos" || [dict get $mp model] ne "sg13_hv_pmos"} {
        error "input_switch: XMN and XMP are an sg13_hv_nmos and an sg13_hv_pmos"
    }
    if {[dict get $mn nets] ne {a on b vss} || [dict get $mp nets] ne {b onb a avdd}} {
        error "input_switch: XMN or XMP is wired otherwise than the layout"
    }

    # a and b take equal diffusion only with an even finger count in each
    # device and one finger width for both
    set ngn [dict get $mn ng]
    set ngp [dict get $mp ng]
    if {$ngn % 2 || $ngp % 2} { error "input_switch: both devices need an even finger count" }
    set wn [expr {[dict get $mn w] / $ngn}]
    set wp [expr {[dict get $mp w] / $ngp}]
    if {abs($wn - $wp) > 0.001} { error "input_switch: XMN and XMP differ in finger width" }
    stages::start input_switch

    # nmos left in its substrate ring, both end strips on a
    set y0 [expr {0.5 + $ring + $clear}]
    set x0 [expr {$ring + $clear}]
    set n [stages::row sg13_hv_nmos mn $x0 $y0 $wn [dict get $mn l] $ngn top]
    lassign [dict get $n diff] - dy1 nx2 dy2
    lassign [stages::gate_metal $n [stages::fingers $ngn] [expr {$gap + $pin}]] ny1 ny2
    set top [expr {$ny2 + $clear + $ring}]
    set nright [expr {$nx2 + $clear + $ring}]

    # pmos right in its nwell, both end strips on b, diffusion level with the nmos
    set px1 [expr {$nright + $apart + $well}]
    set p [stages::row sg13_hv_pmos mp [expr {$px1 + $ring + $clear}] $y0 $wp [dict get $mp l] $ngp top]
    lassign [dict get $p diff] - - px2
    lassign [stages::gate_metal $p [stages::fingers $ngp] [expr {$gap + $pin}]] py1 py2
    set top [expr {max($top, $py2 + $clear + $ring)}]
    set pright [expr {$px2 + $clear + $ring}]
    set width [expr {$pright + $well}]

    stages::ring hvpsd hvpsc 0 0.5 $nright $top
    stages::rect nwell [expr {$px1 - $well}] [expr {0.5 - $well}] $width [expr {$top + $well}]
    stages::ring hvnsd hvnsc $px1 0.5 $pright $top

    # a low and b high over both diffusions, of one length; each strip takes
    # a via to its own band
    set h [expr {($dy2 - $dy1 - $gap) / 2.0}]
    set band(a) [list $dy1 [expr {$dy1 + $h}]]
    set band(b) [list [expr {$dy2 - $h}] $dy2]
    foreach device [list $n $p] first {a b} second {b a} {
        set strips [dict get $device strips]
        for {set k 0} {$k < [llength $strips]} {incr k} {
            stages::strip_via [lindex $strips $k] {*}$band([expr {$k % 2 ? $second : $first}])
        }
    }
    foreach net {a b} {
        stages::rect metal2 0 [lindex $band($net) 0] $width [lindex $band($net) 1]
    }
    set a [list metal2 0 [lindex $band(a) 0] $pin [lindex $band(a) 1]]
    set b [list metal2 [expr {$width - $pin}] [lindex $band(b) 0] $width [lindex $band(b) 1]]

    # gate pins on the upper part of each gate bar
    set pins [dict create a [list $a] b [list $b]]
    foreach device [list $n $p] net {on onb} y2 [list $ny2 $py2] {
        set gates [dict get $device gates]
        set gx [expr {([lindex $gates 0] + [lindex $gates end]) / 2.0}]
        set rect [list metal2 [expr {$gx - $pin / 2}] [expr {$y2 - $pin}] [expr {$gx + $pin / 2}] $y2]
        stages::rect via1 [expr {$gx - $pin / 2 + 0.3}] [expr {$y2 - $pin + 0.3}] [expr {$gx + $pin / 2 - 0.3}] [expr {$y2 - 0.3}]
        dict set pins $net [list $rect]
    }

    # rails under each ring's lower side
    set vss [list metal2 0 0 $nright $rail]
    set avdd [list metal2 $px1 0 $pright $rail]
    stages::rect {*}$vss
    stages::rect {*}$avdd
    stages::rail_vias 0 $nright [expr {0.5 + $ring / 2.0}]
    stages::rail_vias $px1 $pright [expr {0.5 + $ring / 2.0}]
    dict set pins avdd [list $avdd]
    dict set pins vss [list $vss]

    set pins [stages::finish input_switch $pins]
    gds write input_switch.gds
    return $pins
}

if {[catch draw_input_switch message]} {
    puts stderr "input_switch: $::errorInfo"
    exit 1
}
quit -noprompt
