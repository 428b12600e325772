# run by make layout in build/layout, where the .mag files and the GDS land

set here [file dirname [file normalize [info script]]]
source [file join $here netlist.tcl]
source [file join $here stages.tcl]
source [file join $here trim_dac.tcl]

namespace eval core {
    # space between blocks, wire width, via pad, port pad
    variable gap 4.0
    variable wire 0.6
    variable pad 0.8
    variable edge 6.0
}

proc core::rect {layer x1 y1 x2 y2} {
    box values [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
    paint $layer
}

# a square via stack from metal2 up to metal TOP, centred on x y
proc core::stack {x y top} {
    variable pad
    set h [expr {$pad / 2}]
    for {set k 2} {$k < $top} {incr k} {
        core::rect via$k [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
}

# straight wire of the standard width between two points on one axis
proc core::wire {layer x1 y1 x2 y2} {
    variable wire
    set h [expr {$wire / 2}]
    core::rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
        [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
}

proc core::label_port {name layer x1 y1 x2 y2} {
    core::rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make
    select clear
}

# centre of a block's first pin for a port, in the top cell
proc core::pin {block port} {
    variable placed
    lassign [dict get $placed $block] pins dx
    lassign [lindex [dict get $pins $port] 0] layer x1 y1 x2 y2
    return [list [expr {$dx + ($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

proc core::block {block} {
    variable placed
    return [lindex [dict get $placed $block] 0]
}

proc core::draw {} {
    variable gap
    variable edge
    variable placed {}
    units microns

    # blocks
    set x 0.0
    foreach block {trim_dac ota_stage1 ota_stage2} {
        set pins [draw_$block]
        dict set placed $block [list $pins $x]
        set x [expr {$x + [lindex [dict get $pins bbox] 2] + $gap}]
    }
    set width [expr {$x - $gap}]

    cellname create ota_core
    load ota_core
    box values 0 0 0 0
    dict for {block entry} $placed {
        getcell $block child 0 0 parent [lindex $entry 1] 0
    }

    # supplies: metal2 rails joining the blocks' straps, avdd at the DAC's height
    set top [lindex [dict get [core::block trim_dac] bbox] 3]
    lassign [lindex [dict get [core::block trim_dac] avdd] 0] layer - avdd_low
    set vss_high 1.5
    core::rect metal2 0 0 $width $vss_high
    core::rect metal2 0 $avdd_low $width $top
    foreach block {ota_stage1 ota_stage2} {
        lassign [dict get $placed $block] pins dx
        lassign [lindex [dict get $pins avdd] 0] layer x1 y1 x2 y2
        set right [expr {$dx + $x2}]
        foreach {a b} [list [expr {$dx + $x1}] [expr {$dx + $x1 + 4}] [expr {$right - 4}] $right] {
            core::rect metal2 $a $y2 $b $avdd_low
        }
    }
    core::label_port avdd metal2 0 $avdd_low 4 $top
    core::label_port vss metal2 0 0 4 $vss_high

    # x on metal3, DAC to the mirror's diode
    lassign [core::pin trim_dac x] xd yd
    lassign [core::pin ota_stage1 x] xs ys
    core::stack $xd $yd 3
    core::stack $xs $ys 3
    core::wire metal3 $xd $yd $xs $yd
    core::wire metal3 $xs $yd $xs $ys

    # out1 on metal4, DAC to stage 1's output to stage 2's gate
    lassign [core::pin trim_dac out1] xd yd
    lassign [core::pin ota_stage1 out1] x1 y1
    lassign [core::pin ota_stage2 out1] x2 y2
    foreach {px py} [list $xd $yd $x1 $y1 $x2 $y2] {
        core::stack $px $py 4
    }
    core::wire metal4 $xd $yd $x2 $yd
    core::wire metal4 $x1 $yd $x1 $y1
    core::wire metal4 $x2 $yd $x2 $y2

    # nbias on metal4 from stage 1's tail gate to stage 2's sink, and to the port
    lassign [core::pin ota_stage1 nbias] x1 y1
    lassign [core::pin ota_stage2 nbias] x2 y2
    set track 8.0
    core::stack $x1 $y1 4
    core::stack $x2 $y2 4
    core::wire metal4 $x1 $y1 $x1 $track
    core::wire metal4 $x1 $track $x2 $track
    core::wire metal4 $x2 $track $x2 $y2

    # inputs, bias, power-down and DAC gates on metal3 straight down to the
    # bottom edge
    set bottom [expr {-$edge}]
    set down {ota_stage1 inp ota_stage1 inn ota_stage1 nbias ota_stage2 pdb}
    foreach port {d0 d1 d2 d3 d4 d5 db0 db1 db2 db3 db4 db5 round roundb} {
        lappend down trim_dac $port
    }
    foreach {block port} $down {
        lassign [core::pin $block $port] px py
        core::stack $px $py 3
        core::wire metal3 $px $py $px [expr {$bottom + 1.0}]
        core::label_port $port metal3 [expr {$px - 0.5}] $bottom [expr {$px + 0.5}] [expr {$bottom + 2.0}]
    }

    # pbias and pcas at the DAC's left edge, out at stage 2's right edge
    foreach port {pbias pcas} {
        lassign [core::pin trim_dac $port] px py
        core::stack $px $py 3
        core::label_port $port metal3 0 [expr {$py - 0.75}] 1.6 [expr {$py + 0.75}]
    }
    lassign [core::pin ota_stage2 out] px py
    core::stack $px $py 3
    core::wire metal3 $px $py [expr {$width - 1.0}] $py
    core::label_port out metal3 [expr {$width - 2.0}] [expr {$py - 1.0}] $width [expr {$py + 1.0}]

    save ota_core
    gds write ota_core.gds
    stages::add_extblock ota_core.gds
}

if {[catch core::draw message]} {
    puts stderr "ota_core: $::errorInfo"
    exit 1
}
quit -noprompt
