#!/usr/bin/env tclsh

set flow_dir [file dirname [file normalize [info script]]]

proc read_text {path} {
    if {![file readable $path]} {
        error "missing report $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# last value of one metric in a flow's json log
proc metric {path key} {
    set text [read_text $path]
    set pattern "\"$key\"\\s*:\\s*(\[^,\\s\}\]+)"
    set values [regexp -all -inline $pattern $text]
    if {[llength $values] == 0} {
        error "no $key in $path"
    }
    set value [lindex $values end]
    if {![string is double -strict $value]} {
        error "$key in $path is not a number: $value"
    }
    return $value
}

proc drc_report_count {path} {
    regexp -all -line {^\s*violation type:} [read_text $path]
}

# slack lines of timing.tcl, checked for both corners and both checks
proc corner_slacks {text corners} {
    set slacks [dict create]
    foreach {line corner check value} [regexp -all -line -inline {^slack (\S+) (setup|hold) (\S+)$} $text] {
        if {![string is double -strict $value] || $value != $value} {
            error "garbled $check slack at $corner: $value"
        }

        # openroad gives an unconstrained design a slack of 1e30
        if {abs($value) >= 1e6} {
            error "no timed path for $check at $corner"
        }
        dict set slacks $corner $check $value
    }
    foreach corner $corners {
        foreach check {setup hold} {
            if {![dict exists $slacks $corner $check]} {
                error "no $check slack at corner $corner"
            }
        }
    }
    return $slacks
}

proc worst {slacks check} {
    set values {}
    dict for {corner checks} $slacks {
        lappend values [dict get $checks $check]
    }
    tcl::mathfunc::min {*}$values
}

# figures from the reports of a finished run
proc figures {work timing_text} {
    set logs [file join $work logs ihp-sg13g2 cal_sar base]
    set reports [file join $work reports ihp-sg13g2 cal_sar base]
    set slacks [corner_slacks $timing_text {slow fast}]

    # the corners must give what the flow's own final timing found
    set final [file join $logs 6_report.json]
    foreach {check key} {setup finish__timing__setup__ws hold finish__timing__hold__ws} {
        set flow_value [metric $final $key]
        if {abs([worst $slacks $check] - $flow_value) > 0.001} {
            error "$check slack over the corners [worst $slacks $check] ns, flow $flow_value ns"
        }
    }

    set route [file join $logs 5_2_route.json]
    set drc [expr {max([metric $route detailedroute__route__drc_errors],
                       [drc_report_count [file join $reports 5_route_drc.rpt]])}]
    set antenna [metric $route detailedroute__antenna__violating__nets]

    set result {}
    foreach corner {slow fast} {
        foreach check {setup hold} {
            lappend result ${check}_slack_${corner}_ns [dict get $slacks $corner $check]
        }
    }
    lappend result setup_slack_ns [worst $slacks setup] hold_slack_ns [worst $slacks hold]
    lappend result route_violations [expr {int($drc + $antenna)}]
    lappend result cell_count [expr {int([metric $final finish__design__instance__count__stdcell])}]
    return $result
}

proc flow_make {work log args} {
    global env flow_dir
    if {![info exists env(FLOW_HOME)] || ![file isdirectory $env(FLOW_HOME)]} {
        error "FLOW_HOME does not name the flow's folder"
    }
    set command [list make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $flow_dir config.mk] \
        WORK_HOME=[file normalize $work] {*}$args]
    if {[catch {exec {*}$command >>& $log} message]} {
        set channel [open $log r]
        set lines [split [read $channel] \n]
        close $channel
        puts stderr [join [lrange $lines end-30 end] \n]
        error "flow stopped: [lindex $command end], see $log"
    }
}

proc run {work} {
    global flow_dir
    foreach folder {logs objects reports results} {
        file delete -force [file join $work $folder]
    }
    file mkdir $work
    set log [file join $work flow.log]
    close [open $log w]
    flow_make $work $log finish

    # the run target pipes openroad through tee, so its status is lost and
    # the slack lines themselves are the proof of a run
    set timing_log [file join $work timing.log]
    close [open $timing_log w]
    flow_make $work $timing_log RUN_SCRIPT=[file join $flow_dir timing.tcl] RUN_LOG_NAME_STEM=timing run
    return [read_text $timing_log]
}

# the routed block as the kit's transistors, in the CDL that openroad writes;
# its status is lost in the run target's pipe as well, so the file is the proof
proc netlist {work} {
    global flow_dir
    set cdl [file join $work results ihp-sg13g2 cal_sar base 6_final.cdl]
    file delete -force $cdl
    set log [file join $work netlist.log]
    close [open $log w]
    flow_make $work $log RUN_SCRIPT=[file join $flow_dir netlist.tcl] RUN_LOG_NAME_STEM=netlist run
    if {![file exists $cdl] || [file size $cdl] == 0} {
        error "openroad wrote no $cdl, see $log"
    }
    return $cdl
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set mode [lindex $argv 0]
    set reuse [expr {$mode eq "-reports"}]
    if {$mode in {-reports -netlist}} {
        set argv [lrange $argv 1 end]
    }
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh flow/flow.tcl ?-reports|-netlist? WORK"
        exit 2
    }
    set work [lindex $argv 0]
    if {$mode eq "-netlist"} {
        if {[catch {netlist $work} cdl]} {
            puts stderr "error: $cdl"
            exit 1
        }
        puts "netlist = $cdl"
        exit 0
    }
    if {[catch {
        if {$reuse} {
            set timing_text [read_text [file join $work timing.log]]
        } else {
            set timing_text [run $work]
        }
        set result [figures $work $timing_text]
    } message]} {
        puts stderr "error: $message"
        exit 1
    }
    foreach {name value} $result {
        puts "$name = $value"
    }
}
