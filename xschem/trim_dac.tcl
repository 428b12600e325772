#!/usr/bin/env tclsh
# types out trim_dac.sch: six binary cells and the half-unit rounding cell

set unit_w 2
set unit_l 8
set lines {}

proc device {kind name x y w l ng d g s b} {
    upvar lines lines
    set model sg13_hv_$kind
    lappend lines "C {sg13g2_pr/$model.sym} $x $y 0 0 {name=$name l=${l}u w=${w}u ng=$ng m=1 model=$model spiceprefix=X}"
    # pmos: source on top, drain below
    foreach {net dx dy} [list $s 20 -30 $g -20 0 $d 20 30 $b 20 0] {
        set flip [expr {$dx < 0 ? 0 : 1}]
        lappend lines "C {lab_pin.sym} [expr {$x + $dx}] [expr {$y + $dy}] 0 $flip {name=l[incr ::label] lab=$net}"
    }
}

proc text {x y words} {
    upvar lines lines
    lappend lines "T {$words} $x $y 0 0 0.25 0.25 {}"
}

set label 0
lappend lines {v {xschem version=3.4.8RC file_version=1.2}} {G {}} {K {}} {V {}} {S {}} {E {}}
set ports {avdd vss pbias pcas d0 d1 d2 d3 d4 d5 db0 db1 db2 db3 db4 db5 round roundb x out1}
set y -600
foreach port $ports {
    lappend lines "C {iopin.sym} -400 $y 0 0 {name=p[incr pin] lab=$port}"
    incr y 20
}

# binary cells: a set bit steers its current into x
for {set k 0} {$k < 6} {incr k} {
    set units [expr {1 << $k}]
    set x [expr {$k * 300}]
    device pmos MS$k $x 0 [expr {$unit_w * $units}] $unit_l $units s$k pbias avdd avdd
    # fingers of at most 8 um, so that a cell's cascode and switches stay short
    set fingers [expr {max(1, $units / 4)}]
    device pmos MC$k $x 200 [expr {$unit_w * $units}] 1 $fingers c$k pcas s$k avdd
    set fingers [expr {max(1, $units / 8)}]
    device pmos MX$k [expr {$x - 60}] 400 $units 0.5 $fingers x db$k c$k avdd
    device pmos MO$k [expr {$x + 60}] 400 $units 0.5 $fingers out1 d$k c$k avdd
}
text 0 -60 "$unit_w um by $unit_l um unit, 0.135 uA, for matching in strong inversion"
text 0 140 "cascodes keep the unit current off the x and out1 voltages"
text 0 460 "steering pairs switched rail to rail from the level shifters"

# rounding cell: twice the length for half the unit current
set x 1800
device pmos MSH $x 0 $unit_w [expr {2 * $unit_l}] 1 sh pbias avdd avdd
device pmos MCH $x 200 [expr {$unit_w / 2}] 1 1 ch pcas sh avdd
device pmos MXH [expr {$x - 60}] 400 1 0.5 1 x roundb ch avdd
device pmos MOH [expr {$x + 60}] 400 1 0.5 1 out1 round ch avdd
text $x -60 "half unit, into out1 during the search and into x after it"

set fd [open [file join [file dirname [info script]] trim_dac.sch] w]
puts $fd [join $lines \n]
close $fd
