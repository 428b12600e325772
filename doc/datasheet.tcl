#!/usr/bin/env tclsh
# usage: datasheet.tcl RUN OUT
# writes OUT/datasheet.md and its plots from the signoff run in RUN
# (build/signoff/sibling_ota), the power-down run beside it and the records
# in doc/records; gnuplot draws

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools measure.tcl]

if {[llength $argv] != 2} {
    puts stderr "usage: datasheet.tcl RUN OUT"
    exit 2
}
lassign $argv run out
set spec [file join $run spec]
set powerdown_spec [file join [file dirname $run] sibling_ota_powerdown spec]
file mkdir $out [file join $root build datasheet]
set work [file join $root build datasheet]

proc fail {message} {
    puts stderr "datasheet: $message"
    exit 1
}

proc slurp {path} {
    if {![file readable $path]} {
        fail "$path is missing"
    }
    set fd [open $path]
    set text [read $fd]
    close $fd
    return $text
}

proc emit {path text} {
    set fd [open $path w]
    puts -nonewline $fd $text
    close $fd
}

# figures that a run printed as "name = value"
proc figures {folder} {
    set result [dict create]
    foreach log [glob -nocomplain -directory $folder run.log post.log] {
        foreach line [split [slurp $log] \n] {
            # echo lines, and measure lines with their place after the value
            if {[regexp {^(\w+)\s+=\s+(-?[0-9.]+(?:[eE][-+]?[0-9]+)?)(?:\s+(?:at|from|with)=.*)?\s*$} \
                    $line -> name value]} {
                dict set result $name $value
            }
        }
    }
    return $result
}

# every figure in the datasheet to four significant digits
proc sig4 {value} {
    if {![string is double -strict $value]} {
        return $value
    }
    return [format %.4g $value]
}

proc figure {folder name} {
    set values [figures $folder]
    if {![dict exists $values $name]} {
        fail "$folder printed no $name"
    }
    return [dict get $values $name]
}

proc gnuplot {name script} {
    global work
    set path [file join $work $name.gp]
    emit $path $script
    if {[catch {exec gnuplot $path 2>@1} message]} {
        fail "gnuplot $name: $message"
    }
}

# a single-scale wrdata file with its vector names on the first line, as
# columns by name; the names must be the ones that the bench writes
proc named_columns {path names} {
    set lines [split [string trim [slurp $path]] \n]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$header ne $names} {
        fail "$path: columns $header, expected $names"
    }
    set result [dict create]
    foreach name $names {
        dict set result $name {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {
            fail "$path line $row: expected [llength $names] numbers"
        }
        foreach name $names value $values {
            if {![string is double -strict $value]} {
                fail "$path line $row: $value is not a number"
            }
            dict lappend result $name $value
        }
    }
    return $result
}

# one line of values.csv, whose fields may be quoted
proc csv_fields {line} {
    set fields {}
    while {[regexp {^("(?:[^"]|"")*"|[^,]*)(,|$)(.*)$} $line -> field comma line]} {
        if {[string index $field 0] eq "\""} {
            set field [string map {{""} {"}} [string range $field 1 end-1]]
        }
        lappend fields $field
        if {$comma eq ""} {
            break
        }
    }
    return $fields
}

# rows: limits from the configuration and its includes
proc rows {path} {
    global root
    set rows {}
    set table ""
    set keys {}
    foreach line [concat [split [slurp [file join $root $path]] \n] {{[[end]]}}] {
        set line [string trim $line]
        if {[regexp {^\[\[?([\w.]+)\]\]?$} $line -> next]} {
            if {$table eq "spec" && [dict exists $keys name]} {
                lappend rows [dict get $keys name] $keys
            }
            set table $next
            set keys {}
        } elseif {[regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            set value [string trim $value]
            if {$table eq "" && $key eq "include"} {
                foreach path [regexp -all -inline {[^\s",\[\]]+} $value] {
                    lappend rows {*}[rows $path]
                }
            }
            if {[string index $value 0] eq "\""} {
                set value [string range $value 1 end-1]
            }
            dict set keys $key $value
        }
    }
    return $rows
}

# where the rows of a bench with no corner were judged, as the README names it;
# the routed logic's violations are counted on its one layout
proc place_of {bench where {row ""}} {
    switch -- $bench {
        logic {return "no corner (Icarus)"}
        flow {return [expr {$row eq "flow_routing" ? "no corner (one layout)" : "slow and fast"}]}
        rules {return "no corner (one layout)"}
        default {return $where}
    }
}

# netlist that each bench ran; every analog block is listed with its layout
proc netlist_of {bench} {
    switch -- $bench {
        rules {return "drawn blocks (GDS)"}
        model_fit - model - rounding {return "model, fitted from the extracted blocks"}
        powerdown {return "extracted blocks, logic as routed transistors"}
        logic {return "RTL in Icarus"}
        flow {return "routed logic"}
        default {return "extracted blocks"}
    }
}

set commit unknown
set stamp [file join [file dirname $run] commit.txt]
if {[file readable $stamp]} {
    set commit [string trim [slurp $stamp]]
}
set limits [concat [rows signoff/sibling_ota.toml] [rows signoff/sibling_ota_powerdown.toml]]

# results, from the two runs' values
set values {}
foreach folder [list $spec $powerdown_spec] {
    set lines [split [string trim [slurp [file join $folder values.csv]]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        fail "[file join $folder values.csv]: unexpected header [lindex $lines 0]"
    }
    foreach line [lrange $lines 1 end] {
        set fields [csv_fields $line]
        if {[llength $fields] != 5 || ![string is double -strict [lindex $fields 2]]} {
            fail "[file join $folder values.csv]: unparsed line $line"
        }
        lassign $fields row where value
        dict lappend values $row [list $where $value]
    }
}

set table "| row | limit | worst | at | typical (tt) | least | greatest | netlist |\n"
append table "| --- | --- | --- | --- | --- | --- | --- | --- |\n"
foreach {name keys} $limits {
    set limit {}
    if {[dict exists $keys min]} {lappend limit ">= [dict get $keys min]"}
    if {[dict exists $keys max]} {lappend limit "<= [dict get $keys max]"}
    set unit [expr {[dict exists $keys unit] ? [dict get $keys unit] : ""}]
    set about [expr {[dict exists $keys about] ? [dict get $keys about] : $name}]
    if {[dict exists $keys stretch] && [dict get $keys stretch] eq "true" && ![string match *stretch* $about]} {
        append about " (stretch)"
    }
    if {$limit eq ""} {
        set limit none
        set unit ""
    }
    regexp {^(\w+)\.} [dict get $keys figure] -> bench
    if {![dict exists $values $name]} {
        append table "| $about | [join $limit { and }] $unit | not measured | | | | | [netlist_of $bench] |\n"
        continue
    }

    # worst is the value nearest its limit
    set runs [dict get $values $name]
    set numbers [lmap entry $runs {lindex $entry 1}]
    set least [tcl::mathfunc::min {*}$numbers]
    set greatest [tcl::mathfunc::max {*}$numbers]
    set worst [lindex $runs 0]
    foreach entry $runs {
        set v [lindex $entry 1]
        if {[dict exists $keys min] && ![dict exists $keys max]} {
            if {$v < [lindex $worst 1]} {set worst $entry}
        } elseif {[dict exists $keys max] && ![dict exists $keys min]} {
            if {$v > [lindex $worst 1]} {set worst $entry}
        } elseif {[dict exists $keys min]} {
            set middle [expr {([dict get $keys min] + [dict get $keys max]) / 2.0}]
            if {abs($v - $middle) > abs([lindex $worst 1] - $middle)} {set worst $entry}
        }
    }
    set cornerless [expr {[place_of $bench tt] ne "tt"}]
    set typical [lmap entry $runs {
        expr {$cornerless || [string match tt* [lindex $entry 0]] ? [sig4 [lindex $entry 1]] : [continue]}
    }]
    set typical [lsort -unique -real $typical]
    if {[llength $typical] > 1} {
        set typical "[lindex $typical 0] to [lindex $typical end]"
    }
    append table [format "| %s | %s %s | %.4g | %s | %s | %.4g | %.4g | %s |\n" \
        $about [join $limit { and }] $unit [lindex $worst 1] [place_of $bench [lindex $worst 0] $name] \
        $typical $least $greatest [netlist_of $bench]]
}

# open-loop gain and phase at three corners
set plots {}
set colour 0
foreach corner {tt ss ff} {
    incr colour
    set path [file join $spec openloop $corner bode.txt]
    if {![file readable $path]} {
        fail "$path is missing"
    }
    lappend plots "'$path' using 1:2 with lines linecolor $colour title 'gain, $corner'"
    lappend phases "'$path' using 1:3 axes x1y2 with lines linecolor $colour dashtype 2 title 'phase, $corner'"
}
gnuplot bode "set terminal pngcairo size 720,420 font ',10'
set output '[file join $out datasheet_bode.png]'
set logscale x
set format x '10^{%L}'
set xrange \[10:1e9\]
set xlabel 'frequency (Hz)'
set ylabel 'open-loop gain (dB)'
set y2label 'phase (deg)'
set y2range \[-270:0\]
set y2tics 45
set ytics nomirror
set grid
set key bottom left
plot [join [concat $plots $phases] {, }]
"

# output spectrum at tt, from the THD bench's coherent record
set thd [file join $spec thd tt]
set settings [measure::read_settings [file join $thd thd.cfg] {f0 t0 periods points}]
dict with settings {}
set periods [expr {int(round($periods))}]
set record [measure::read_wrdata [file join $thd thd.txt] out]
set samples [measure::resample [dict get $record time] [dict get $record out] \
    $t0 $f0 $periods [expr {int(round($points))}]]
set amplitudes [measure::amplitudes $samples]
set carrier [lindex $amplitudes $periods]
set data ""
for {set k 1} {$k <= 20 * $periods} {incr k} {
    set level [expr {20.0 * log10(max([lindex $amplitudes $k], 1e-12) / $carrier)}]
    append data "[expr {$k * $f0 / $periods}] $level\n"
}
emit [file join $work spectrum.txt] $data
gnuplot spectrum "set terminal pngcairo size 720,360 font ',10'
set output '[file join $out datasheet_spectrum.png]'
set xlabel 'frequency (MHz)'
set ylabel 'level (dBc)'
set yrange \[-160:10\]
set grid
unset key
plot '[file join $work spectrum.txt]' using (\$1/1e6):(-160):(0):(\$2 + 160) with vectors nohead linewidth 2
"

# calibration at tt: output and code over the start-up
set macro [file join $spec macro tt]
set cal [measure::read_wrdata [file join $macro cal.txt] {clk rst_n done out vcm vin}]
set code [measure::read_wrdata [file join $macro code.txt] {c0 c1 c2 c3 c4 c5}]
# code bits at dvdd of tt, 1.2 V
set data ""
set times [dict get $code time]
set last -1
for {set i 0} {$i < [llength $times]} {incr i} {
    set t [lindex $times $i]
    if {$t > 10e-6} break
    if {$t - $last < 10e-9} continue
    set last $t
    set value 0
    foreach bit {0 1 2 3 4 5} {
        if {[lindex [dict get $code c$bit] $i] > 0.6} {
            incr value [expr {1 << $bit}]
        }
    }
    set level [measure::value_at [dict get $cal time] [dict get $cal out] $t]
    append data "[expr {$t * 1e6}] $level $value\n"
}
emit [file join $work start.txt] $data
gnuplot start "set terminal pngcairo size 720,380 font ',10'
set output '[file join $out datasheet_calibration.png]'
set xlabel 'time (us)'
set ylabel 'out (V)'
set y2label 'code'
set y2range \[0:64\]
set y2tics 8
set ytics nomirror
set grid
set key top right
plot '[file join $work start.txt]' using 1:2 with lines title 'out', \
     '' using 1:3 axes x1y2 with steps title 'code'
"

# offset before and after trim, from the cal-mc record
set record [file join $root doc records cal_mc_tt.txt]
set data ""
set seeds 0
foreach line [split [slurp $record] \n] {
    if {[regexp {^tt_sample_(\d+)\s+(-?[0-9.]+)\s+(-?[0-9.]+)\s+(\d+)$} $line -> seed before after]} {
        append data "$seed $before $after\n"
        incr seeds
    }
}
if {$seeds == 0} {
    fail "$record holds no samples"
}
set mc_source [string trim [lindex [split [slurp $record] \n] 0] "# "]
emit [file join $work offset.txt] $data
gnuplot offset "set terminal pngcairo size 720,340 font ',10'
set output '[file join $out datasheet_offset.png]'
set xlabel 'mismatch seed'
set ylabel 'input offset (mV)'
set style data histograms
set style fill solid 0.8
set boxwidth 0.8 relative
set grid ytics
set key top right
plot '[file join $work offset.txt]' using 2:xtic(1) title 'before trim', '' using 3 title 'after trim'
"

# input range at ss, 3.0 V and -20 C
set range [lindex [glob -nocomplain -type d [file join $spec inputrange ss*]] 0]
if {$range eq ""} {
    fail "no inputrange run at ss under $spec"
}
set low [figure $range icm_low_v]
set high [figure $range icm_high_v]
foreach name {gain.txt margin.txt} {
    if {![file readable [file join $range $name]]} {
        fail "[file join $range $name] is missing"
    }
}
gnuplot range "set terminal pngcairo size 720,340 font ',10'
set output '[file join $out datasheet_range.png]'
set xlabel 'input common mode (V)'
set ylabel 'open-loop gain (dB)'
set y2label 'tail VDS less VDsat (V)'
set ytics nomirror
set y2tics
set grid
set arrow from $low, graph 0 to $low, graph 1 nohead dashtype 2
set arrow from $high, graph 0 to $high, graph 1 nohead dashtype 2
set key bottom center
plot '[file join $range gain.txt]' using 1:2 with points pointtype 7 pointsize 0.4 title 'gain', \
     '[file join $range margin.txt]' using 1:2 axes x1y2 with lines title 'tail margin'
"

# settling after the sampling kick at tt: the output's distance from its
# final value in both directions, against half an LSB
set kick [file join $spec kick tt]
set record [named_columns [file join $kick kick.txt] {delay_ns out_rise top_rise out_fall top_fall}]
set final_rise [figure $kick kick_rise_final_v]
set final_fall [figure $kick kick_fall_final_v]
set data ""
foreach t [dict get $record delay_ns] rise [dict get $record out_rise] fall [dict get $record out_fall] {
    append data "$t [expr {1e3 * ($rise - $final_rise)}] [expr {1e3 * ($fall - $final_fall)}]\n"
}
emit [file join $work kick.txt] $data
set kick_rise [sig4 [figure $kick kick_rise_ns]]
set kick_fall [sig4 [figure $kick kick_fall_ns]]
gnuplot kick "set terminal pngcairo size 720,340 font ',10'
set output '[file join $out datasheet_kick.png]'
set xlabel 'time after the kick (ns)'
set ylabel 'out less its final value (mV)'
set yrange \[-5:5\]
set grid
set arrow from graph 0, first 0.78 to graph 1, first 0.78 nohead dashtype 2
set arrow from graph 0, first -0.78 to graph 1, first -0.78 nohead dashtype 2
set key bottom right
plot '[file join $work kick.txt]' using 1:2 with lines title 'out at 2.4 V, capacitor at 0.8 V', \
     '' using 1:3 with lines title 'out at 0.8 V, capacitor at 2.4 V'
"

# supply and common-mode rejection against frequency at tt
set rejection [file join $spec rejection tt]
set record [named_columns [file join $rejection rejection.txt] {frequency psrr_db cmrr_db}]
set data ""
foreach f [dict get $record frequency] psrr [dict get $record psrr_db] cmrr [dict get $record cmrr_db] {
    append data "$f $psrr $cmrr\n"
}
emit [file join $work rejection.txt] $data
gnuplot rejection "set terminal pngcairo size 720,340 font ',10'
set output '[file join $out datasheet_rejection.png]'
set logscale x
set format x '10^{%L}'
set xlabel 'frequency (Hz)'
set ylabel 'rejection (dB)'
set grid
set arrow from 1e5, graph 0 to 1e5, graph 1 nohead dashtype 2
set key bottom left
plot '[file join $work rejection.txt]' using 1:2 with lines title 'PSRR of avdd, referred to the input', \
     '' using 1:3 with lines title 'CMRR, open loop'
"

# the ADC-driver figures at each corner, with the rejection at 10 Hz beside
# the rows' 100 kHz
set adc "| corner | settling after the kick, rising (ns) | falling (ns) | slew rate, rising (V/us) | falling (V/us) | PSRR at 100 kHz (dB) | at 10 Hz (dB) | CMRR at 100 kHz (dB) | at 10 Hz (dB) |\n"
append adc "| --- | --- | --- | --- | --- | --- | --- | --- | --- |\n"
foreach corner {tt ss ff} {
    set k [file join $spec kick $corner]
    set w [file join $spec slew $corner]
    set r [file join $spec rejection $corner]
    append adc "| $corner | [sig4 [figure $k kick_rise_ns]] | [sig4 [figure $k kick_fall_ns]] |"
    append adc " [sig4 [figure $w slew_rise_vus]] | [sig4 [figure $w slew_fall_vus]] |"
    append adc " [sig4 [figure $r psrr_100k_db]] | [sig4 [figure $r psrr_dc_db]] |"
    append adc " [sig4 [figure $r cmrr_100k_db]] | [sig4 [figure $r cmrr_dc_db]] |\n"
}

# the trimmed offset of each mismatch sample at -20, 27 and 85 C, trimmed
# once at 27 C (drift bench at tt)
set drift "| seed | code | -20 C (mV) | 27 C (mV) | 85 C (mV) |\n| --- | --- | --- | --- | --- |\n"
set drift_runs [lsort -dictionary [glob -nocomplain -type d [file join $spec drift tt_sample_*]]]
if {[llength $drift_runs] == 0} {
    fail "no drift samples under [file join $spec drift]"
}
foreach folder $drift_runs {
    regexp {tt_sample_(\d+)$} $folder -> seed
    append drift "| $seed | [figure $folder drift_code] | [sig4 [figure $folder offset_cold_mv]] |"
    append drift " [sig4 [figure $folder offset_27c_mv]] | [sig4 [figure $folder offset_hot_mv]] |\n"
}

# power-down and wake at tt, from the wake bench
set wake [file join $powerdown_spec wake tt]
set record [measure::read_wrdata [file join $wake wake.txt] {pd pd_on done out vcm nbias}]
set data ""
set last -1
foreach t [dict get $record time] pd [dict get $record pd] level [dict get $record out] {
    if {$t < 8e-6 || $t - $last < 5e-9} continue
    set last $t
    append data "[expr {$t * 1e6}] $level $pd\n"
}
emit [file join $work wake.txt] $data
set wake_us [sig4 [figure $wake wake_us]]
gnuplot wake "set terminal pngcairo size 720,340 font ',10'
set output '[file join $out datasheet_wake.png]'
set xlabel 'time (us)'
set ylabel 'out (V)'
set y2label 'pd (V)'
set y2range \[-0.1:2.5\]
set y2tics 0.4
set ytics nomirror
set grid
set key top right
plot '[file join $work wake.txt]' using 1:2 with lines title 'out', \
     '' using 1:3 axes x1y2 with lines title 'pd'
"

# first stage's sizing and the crossings, from the records
set device [slurp [file join $root doc records device.txt]]
set sizing ""
foreach corner {tt ss ff} {
    if {![regexp -line "^$corner +operating_point +ok +(.*)$" $device -> words]} {
        fail "doc/records/device.txt holds no operating point at $corner"
    }
    foreach word $words {
        lassign [split $word =] name value
        set op($corner,$name) [sig4 $value]
    }
}
set steps {
    {gm1 gm1_ms mS "from the unity-gain frequency into the load"}
    {"pair current" id1_ua uA "half the tail"}
    {"gm/ID" gm_id1 S/A "from gm1 and the current"}
    {"pair gds" gds1_us uS "with L for gain"}
    {"mirror gds" gds4_us uS ""}
    {"A1 = gm1/(gds2 + gds4)" a1_hand_db dB "hand"}
    {"A1 hand over simulated" a1_ratio "" "simulated at 10 Hz"}
}
append sizing "| step | unit | tt | ss | ff | note |\n| --- | --- | --- | --- | --- | --- |\n"
foreach step $steps {
    lassign $step label name unit note
    append sizing "| $label | $unit | $op(tt,$name) | $op(ss,$name) | $op(ff,$name) | $note |\n"
}
set device_source [string trim [lindex [split $device \n] 0] "# "]

# bias currents from the schematic's devices, beside the avdd current of the
# same operating point on the extracted blocks
set operating "| corner | tail, M5 (uA) | stage 2, M6 (uA) | latch tail, M3 (uA) | avdd, extracted (uA) |\n"
append operating "| --- | --- | --- | --- | --- |\n"
foreach corner {tt ss ff} {
    foreach name {tail_ua id6_ua latch_tail_ua extracted_avdd_ua} {
        if {![info exists op($corner,$name)]} {
            fail "doc/records/device.txt gives no $name at $corner"
        }
    }
    append operating "| $corner | $op($corner,tail_ua) | $op($corner,id6_ua) | $op($corner,latch_tail_ua) |"
    append operating " $op($corner,extracted_avdd_ua) |\n"
}

set crossings [slurp [file join $root doc records crossings.txt]]
set crossing_source [string trim [lindex [split $crossings \n] 0] "# "]
set columns {
    dc_gain_db "DC gain (dB)" ugf_mhz "UGF (MHz)" pm_deg "PM (deg)" noise_nv "noise (nV/rtHz)"
    thd_dbc "THD (dBc)" trim_range_mv "trim range (mV)" icm_low_v "ICM low (V)" icm_high_v "ICM high (V)"
    offset_mv "latch offset (mV)" delay_ns "shifter delay (ns)"
}
set crossing_verdict "every row was met"
set names {}
foreach line [split $crossings \n] {
    if {[regexp {^(\w+)\s+(\w+)\s+(ok|missed|FAILED)\s+(.*)$} $line -> corner bench verdict words]} {
        if {$verdict ne "ok"} {
            set crossing_verdict "not every run met its rows (marked *)"
        }
        if {$corner ni $names} {
            lappend names $corner
        }
        foreach word $words {
            lassign [split $word =] name value
            if {[dict exists $columns $name]} {
                set cross($corner,$name) "[sig4 $value][expr {$verdict eq "ok" ? "" : " *"}]"
            }
        }
    }
}
set crossing_table "| crossing |"
set rule "| --- |"
foreach {name label} $columns {
    append crossing_table " $label |"
    append rule " --- |"
}
append crossing_table "\n$rule\n"
foreach corner $names {
    append crossing_table "| $corner |"
    foreach {name label} $columns {
        append crossing_table " [expr {[info exists cross($corner,$name)] ? $cross($corner,$name) : ""}] |"
    }
    append crossing_table "\n"
}

# drawn blocks: area, instances in the macro and each one's own row, from the
# block's own signoff run beside the macro's
package require json
set block_table "| block | instances | area (um2) | own row | limit | worst | verdict |\n"
append block_table "| --- | --- | --- | --- | --- | --- | --- |\n"
set total 0.0
# instances of each block in the macro, counted from its netlist, where a
# call's last word (on its last continuation line) names the block
set macro_text [slurp [file join $root spice sibling_ota.spice]]
foreach block {ota_core bias_mirror feedback_network input_switch sampling_latch level_up level_down} {
    set count [regexp -all -line "^(?:x|\\+)\\S*.*\\s$block\\s*\$" $macro_text]
    if {$count == 0} {
        fail "spice/sibling_ota.spice has no instance of $block"
    }
    lappend instances $block $count
}
foreach {block count} $instances {
    set report [json::json2dict [slurp [file join [file dirname $run] $block report.json]]]
    set values [dict get $report figures]
    if {![dict exists $values $block.area_um2]} {
        fail "the signoff run of $block printed no area"
    }
    set area [dict get $values $block.area_um2]
    set total [expr {$total + $count * $area}]
    foreach {name keys} [rows signoff/$block.toml] {
        if {![dict exists $values spec.$name]} {
            fail "the signoff run of $block has no figure for its row $name"
        }
        set limit {}
        if {[dict exists $keys min]} {lappend limit ">= [dict get $keys min]"}
        if {[dict exists $keys max]} {lappend limit "<= [dict get $keys max]"}
        set unit [expr {[dict exists $keys unit] ? [dict get $keys unit] : ""}]
        append block_table [format "| %s | %d | %.0f | %s | %s %s | %s | %s |\n" $block $count $area \
            [dict get $keys about] [join $limit { and }] $unit [sig4 [dict get $values spec.$name]] \
            [dict get $report verdict]]
    }
}
set gate [format %.2f [figure [file join $spec macro ff] gate_max_v]]

# the latch's offset over mismatch seeds, from the latch-mc record
set record [file join $root doc records latch_mc_tt.txt]
set latch_text [slurp $record]
set latch_offsets {}
foreach line [split $latch_text \n] {
    if {[regexp {^tt_sample_\d+\s+(\S+)$} $line -> value]} {
        if {![string is double -strict $value]} {
            fail "$record: a sample's offset reads $value"
        }
        lappend latch_offsets $value
    }
}
foreach name {seeds sigma_mv worst_mv} {
    if {![regexp -line "^$name = (\\S+)\$" $latch_text -> latch($name)]
            || ![string is double -strict $latch($name)]} {
        fail "$record holds no $name"
    }
}
if {[llength $latch_offsets] < 2 || [llength $latch_offsets] != $latch(seeds)} {
    fail "$record lists [llength $latch_offsets] samples against seeds = $latch(seeds)"
}
set latch_source [string trim [lindex [split $latch_text \n] 0] "# "]

# the loop and thd benches with the rppd bodies' capacitance on the ends,
# from the rppd-split record
set record [file join $root doc records rppd_split.txt]
set rppd_text [slurp $record]
set rppd "| figure at tt | as signed off | body capacitance split onto the ends | change |\n"
append rppd "| --- | --- | --- | --- |\n"
foreach name {"phase margin (deg)" "THD (dBc)"} {
    if {![regexp -line "^[string map {( \\( ) \\)} $name]\\s+(\\S+)\\s+(\\S+)\\s+(\\S+)\$" $rppd_text -> plain split change]
            || ![string is double -strict $plain] || ![string is double -strict $split]} {
        fail "$record holds no line for $name"
    }
    append rppd "| $name | [sig4 $plain] | [sig4 $split] | [sig4 $change] |\n"
}
set rppd_source [string trim [lindex [split $rppd_text \n] 0] "# "]

set template [slurp [file join $root doc datasheet.in.md]]
set text [string map [list @COMMIT@ $commit @RESULTS@ $table @SIZING@ $sizing \
    @OPERATING@ $operating @DEVICE_SOURCE@ $device_source @CROSSINGS@ $crossing_table @CROSSING_SOURCE@ $crossing_source @CROSSING_VERDICT@ $crossing_verdict \
    @MC_SOURCE@ $mc_source @BLOCKS@ $block_table @TOTAL_AREA@ [format %.0f $total] @GATE@ $gate @LOW@ [sig4 $low] @HIGH@ [sig4 $high] \
    @KICK_RISE@ $kick_rise @KICK_FALL@ $kick_fall @WAKE@ $wake_us @ADC@ $adc @DRIFT@ $drift \
    @PD_OUT@ [sig4 [figure $wake out_pd_vcm_mv]] \
    @LATCH_SEEDS@ $latch(seeds) @LATCH_SIGMA@ [sig4 $latch(sigma_mv)] @LATCH_WORST@ [sig4 $latch(worst_mv)] \
    @LATCH_SOURCE@ $latch_source @RPPD@ $rppd @RPPD_SOURCE@ $rppd_source] $template]
emit [file join $out datasheet.md] $text
puts "datasheet: wrote [file join $out datasheet.md] from the run of $commit"
