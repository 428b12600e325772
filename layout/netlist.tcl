# devices of a leaf cell, read from its xschem netlist so that the layout
# follows the schematic's sizes

namespace eval netlist {}

proc netlist::value {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {[regexp {^([-+0-9.eE]+)([fpnum]?)$} $text -> number suffix] && $suffix ne ""} {
        return [expr {$number * [dict get $scale $suffix]}]
    }
    if {![string is double -strict $text]} {
        error "netlist: cannot read the value '$text'"
    }
    return $text
}

# one dict a device: name, model, nets, and w and l in um, ng, b
proc netlist::devices {path} {
    set fd [open $path]
    set text [read $fd]
    close $fd
    regsub -all {\n\+} $text " " text

    set devices {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp {^\.subckt\s} $line]} { set inside 1; continue }
        if {[regexp {^\.ends} $line]} { set inside 0; continue }
        if {!$inside || ![regexp {^[Xx]} $line]} { continue }

        set words [regexp -all -inline {\S+} $line]
        set nets {}
        set params [dict create ng 1 b 0]
        set model ""
        foreach word [lrange $words 1 end] {
            if {[regexp {^(\w+)=(.*)$} $word -> key value]} {
                dict set params [string tolower $key] $value
            } elseif {$model eq "" && [dict size $params] == 2} {
                lappend nets $word
            }
        }
        set model [lindex $nets end]
        set nets [lrange $nets 0 end-1]
        set device [dict create name [lindex $words 0] model $model nets $nets]
        foreach key {w l} {
            if {[dict exists $params $key]} {
                dict set device $key [expr {round([netlist::value [dict get $params $key]] * 1e9) / 1000.0}]
            }
        }
        dict set device ng [dict get $params ng]
        dict set device b [dict get $params b]
        if {[dict exists $params m] && [dict get $params m] != 1} {
            error "netlist: $path: [dict get $device name] has m=[dict get $params m]"
        }
        lappend devices $device
    }
    if {[llength $devices] == 0} {
        error "netlist: no devices in $path"
    }
    return $devices
}

# the device named NAME (XM1, XCc2) of a list
proc netlist::find {devices name} {
    foreach device $devices {
        if {[string equal -nocase [dict get $device name] $name]} {
            return $device
        }
    }
    error "netlist: no device $name"
}
