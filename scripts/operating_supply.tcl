#!/usr/bin/env tclsh
# post of the operating_point bench, which reads devices and so runs on the
# schematic: the same operating point's figures from the extracted blocks

foreach name {SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "operating_supply: $name is not set"
        exit 1
    }
}
set corner $env(SIGNOFF_CORNER)
set out [file join $env(SIGNOFF_DIR) extracted]

# the schematic run's own conditions, so that both read one operating point
set command [list signoff sim tb/records.toml operating_supply --corner $corner -j 1 \
    --at vdd=$env(SIGNOFF_VDD) --at temp=$env(SIGNOFF_TEMP) --out $out]
if {[catch {exec {*}$command 2>@1} log]} {
    puts stderr "operating_supply: the extracted run failed\n$log"
    exit 1
}

set logs [glob -nocomplain [file join $out spec operating_supply * run.log]]
if {[llength $logs] != 1} {
    puts stderr "operating_supply: expected one run.log under [file join $out spec operating_supply], found [llength $logs]"
    exit 1
}
set fd [open [lindex $logs 0]]
set text [read $fd]
close $fd

foreach name {avdd_ua out_vcm_mv} {
    if {![regexp -line "^$name = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
        puts stderr "operating_supply: [lindex $logs 0] gives no number for $name"
        exit 1
    }
    puts "extracted_$name = $value"
}
