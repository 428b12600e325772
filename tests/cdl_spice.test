package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] scripts cdl_spice.tcl]
set cases [file join $here cases cdl]

test cdl-1 {kit cells become subcircuits with the block's name in front and MOS calls} -body {
    set text [convert [file join $cases block.cdl] [file join $cases masters.cdl] top]
    list [regexp -line {^\.subckt top_sg13g2_inv_1 Y A VDD VSS$} $text] \
        [regexp -line {^XMP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1$} $text] \
        [regexp -line {^\.subckt top a q_0_ q_1_ VDD VSS$} $text] \
        [regexp -line {^X_1_ n_0_ a VDD VSS top_sg13g2_inv_1$} $text] \
        [regexp -line {^Xoutput2 q_1_ n_0_ VDD VSS top_sg13g2_buf_1$} $text]
} -result {1 1 1 1 1}

test cdl-2 {a port that no instance reaches is an error} -body {
    convert [file join $cases aliased.cdl] [file join $cases masters.cdl] top
} -returnCodes error -match glob -result {top: port r reaches no instance in *}

test cdl-3 {a cell that the masters do not define is an error} -body {
    convert [file join $cases unknown.cdl] [file join $cases masters.cdl] top
} -returnCodes error -match glob -result {top: X_1_ is a sg13g2_nand9_1, which * does not define}

test cdl-4 {a missing top subcircuit is an error} -body {
    convert [file join $cases block.cdl] [file join $cases masters.cdl] other
} -returnCodes error -match glob -result {* holds no subcircuit other}

cleanupTests
