# run by make layout in build/layout, where the .mag files and the GDS land

set here [file dirname [file normalize [info script]]]
source [file join $here netlist.tcl]
source [file join $here stages.tcl]
source [file join $here trim_dac.tcl]

namespace eval core {
    # space between blocks, wire width, via pad, pin length
    variable gap 2.0
    variable wire 0.6
    variable pad 0.8
    variable pin 1.5
}

proc core::rect {layer x1 y1 x2 y2} {
    box values [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
    paint $layer
}

# a square via stack from metal FROM up to metal TO, centred on x y
proc core::stack {x y from to {size 0}} {
    variable pad
    if {$size == 0} { set size $pad }
    set h [expr {$size / 2.0}]
    for {set k $from} {$k < $to} {incr k} {
        core::rect via$k [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
}

# a wire of the standard width through a list of points, one axis a segment
proc core::wire {layer args} {
    variable wire
    set h [expr {$wire / 2.0}]
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        if {$x2 eq ""} { break }
        core::rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
            [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
    }
}

proc core::label_port {name layer x1 y1 x2 y2} {
    core::rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make
    select clear
}

# centre of one of a block's pins for a port, in the top cell
proc core::pin {block port {index 0}} {
    variable placed
    lassign [dict get $placed $block] pins dx
    lassign [lindex [dict get $pins $port] $index] layer x1 y1 x2 y2
    return [list [expr {$dx + ($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

proc core::pin_rect {block port} {
    variable placed
    lassign [dict get $placed $block] pins dx
    lassign [lindex [dict get $pins $port] 0] layer x1 y1 x2 y2
    return [list [expr {$dx + $x1}] $y1 [expr {$dx + $x2}] $y2]
}

# a metal3 line from a point straight down to the south edge, labelled there
proc core::south {port x y} {
    variable wire
    variable pin
    core::wire metal3 $x $y $x [expr {$wire / 2.0}]
    core::label_port $port metal3 [expr {$x - $wire / 2.0}] 0 [expr {$x + $wire / 2.0}] $pin
}

proc core::draw {} {
    variable gap
    variable wire
    variable pin
    variable placed {}
    units microns

    # blocks west to east on one vss rail: stage 1 at the inputs, the DAC,
    # stage 2 at the output
    set x 0.0
    foreach block {ota_stage1 trim_dac ota_stage2} {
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

    # rails on metal2 along the bottom and the top, avdd at the DAC's height;
    # the stages' own avdd straps rise to it at their ends
    set top [lindex [dict get [lindex [dict get $placed trim_dac] 0] bbox] 3]
    lassign [core::pin_rect trim_dac avdd] - avdd_low
    core::rect metal2 0 0 $width 1.5
    core::rect metal2 0 $avdd_low $width $top
    foreach block {ota_stage1 ota_stage2} {
        lassign [core::pin_rect $block avdd] x1 - x2 y2
        foreach {a b} [list $x1 [expr {$x1 + 4}] [expr {$x2 - 4}] $x2] {
            core::rect metal2 $a $y2 $b $avdd_low
        }
    }
    core::label_port avdd metal2 0 $avdd_low 4 $top
    core::label_port vss metal2 0 0 4 1.5

    # inputs: the pair's gate straps reach the west edge on metal2
    foreach port {inp inn} {
        core::label_port $port metal2 {*}[core::pin_rect ota_stage1 $port]
    }

    # x on metal4 from the mirror's diode side to the DAC's west pin, over
    # the out1 pad that sits level with it
    lassign [core::pin ota_stage1 x] xs ys
    lassign [core::pin trim_dac x] xd yd
    core::stack $xs $ys 2 4
    core::stack $xd $yd 2 4
    core::wire metal4 $xs $ys $xs $yd $xd $yd

    # out1 on metal3 from stage 1 to the DAC's west pin, through the DAC's
    # own out1 line to its east pin, then on metal4 to stage 2's riser
    lassign [core::pin ota_stage1 out1] xs ys
    lassign [core::pin trim_dac out1 0] xw yw
    lassign [core::pin trim_dac out1 1] xe ye
    lassign [core::pin ota_stage2 out1] xr -
    core::stack $xs $ys 2 3
    core::stack $xw $yw 2 3
    core::wire metal3 $xs $ys $xs $yw $xw $yw
    core::stack $xe $ye 2 4
    core::stack $xr $ye 2 4
    core::wire metal4 $xe $ye $xr $ye

    # nbias: down from the tail's pad to the south pin, and on metal4 low
    # along the vss rail to the sink's pad, clear of out and out1
    lassign [core::pin_rect ota_stage1 nbias] x1 low1 - high1
    lassign [core::pin_rect ota_stage2 nbias] x2 low2 - high2
    set low [expr {max($low1, $low2)}]
    set high [expr {min($high1, $high2)}]
    if {$high - $low < 0.8} {
        error "ota_core: the nbias pads of the two stages are not level ($low1 $high1, $low2 $high2)"
    }
    set y [expr {($low + $high) / 2.0}]
    set x1 [lindex [core::pin ota_stage1 nbias] 0]
    set x2 [lindex [core::pin ota_stage2 nbias] 0]
    core::stack $x1 $y 2 4
    core::stack $x2 $y 2 4
    core::wire metal4 $x1 $y $x2 $y
    core::south nbias $x1 $y

    # pbias and pcas down from their pads in the DAC; small vias, since the
    # pcas pad sits between lines 0.6 um apart
    foreach port {pbias pcas} {
        lassign [core::pin trim_dac $port] px py
        core::stack $px $py 2 3 0.4
        core::south $port $px $py
    }

    # DAC gates straight down to the south edge
    foreach port {d0 d1 d2 d3 d4 d5 db0 db1 db2 db3 db4 db5 round roundb} {
        lassign [core::pin trim_dac $port] px py
        core::stack $px $py 2 3
        core::south $port $px $py
    }

    # pdb west on metal3 into the gap beside the DAC, then down
    lassign [core::pin ota_stage2 pdb] px py
    set lane [expr {[lindex [dict get $placed ota_stage2] 1] - $gap / 2.0}]
    core::stack $px $py 2 3
    core::wire metal3 $px $py $lane $py
    core::south pdb $lane $py

    # out on metal3 east from the stack at cc's bottom plate to the east edge
    lassign [core::pin ota_stage2 out] px py
    core::wire metal3 $px $py [expr {$width - $pin}] $py
    core::label_port out metal3 [expr {$width - $pin}] [expr {$py - $wire / 2.0}] $width [expr {$py + $wire / 2.0}]

    save ota_core
    gds write ota_core.gds
    stages::add_extblock ota_core.gds
}

if {[catch core::draw message]} {
    puts stderr "ota_core: $::errorInfo"
    exit 1
}
quit -noprompt
