#!/usr/bin/env tclsh
# Stock OpenROAD flow of the calibration FSM: DRC count and slacks at the slow and fast corners

source [file join [file dirname [info script]] command.tcl]
package require json

set root [pwd]
set kit [require_env PDK_ROOT]
require_env FLOW_HOME
if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set dir [file join $::env(SIGNOFF_DIR) flow]
} else {
    set dir [file join $root build flow]
}
set logs [file join $dir logs ihp-sg13g2 skaldo_cal base]
set reports [file join $dir reports ihp-sg13g2 skaldo_cal base]
set results [file join $dir results ihp-sg13g2 skaldo_cal base]

proc metric {file key} {
    set channel [open $file]
    set metrics [json::json2dict [read $channel]]
    close $channel
    if {![dict exists $metrics $key]} {
        error "no $key in $file"
    }
    set value [dict get $metrics $key]
    if {![string is integer -strict $value]} {
        error "$key in $file is '$value', not a count"
    }
    return $value
}

# Flow from scratch
exec sh [file join $root flow flow.sh] $dir >@ stdout 2>@ stderr

# Router and final report
set counts [dict create]
dict set counts routing_drc [metric [file join $logs 5_2_route.json] detailedroute__route__drc_errors]
dict set counts antenna_nets [metric [file join $logs 5_2_route.json] detailedroute__antenna__violating__nets]
foreach check {max_slew max_cap max_fanout} {
    dict set counts flow_$check [metric [file join $logs 6_report.json] finish__timing__drv__$check]
}

# Kit's DRC and antenna rules on the GDS
# Density is left out because it is judged on the whole chip after its fill.
set drc [file join $dir drc]
set status [catch {
    exec python3 $kit/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py \
        --path=[file join $results 6_final.gds] --topcell=skaldo_cal --run_dir=$drc \
        --mp=2 --no_density --antenna >& [file join $dir drc.log]
}]
set databases [glob -nocomplain -directory $drc *.lyrdb]
if {![llength $databases]} {
    error "the kit's DRC wrote no report, see [file join $dir drc.log]"
}
set markers 0
foreach database $databases {
    set channel [open $database]
    incr markers [regexp -all {<item>} [read $channel]]
    close $channel
}
if {$status && !$markers} {
    error "the kit's DRC failed, see [file join $dir drc.log]"
}
dict set counts layout_drc $markers

# One corner at a time
set setup {}
set hold {}
foreach corner {slow fast} {
    set log [file join $dir sta_$corner.log]
    set ::env(RESULTS) $results
    set ::env(CORNER) $corner
    exec openroad -no_init -exit [file join $root flow sta.tcl] > $log 2>@ stderr
    set channel [open $log]
    set text [read $channel]
    close $channel
    foreach name {setup_slack_ns hold_slack_ns slew_violations capacitance_violations fanout_violations} {
        if {![regexp -line "^$name = (\\S+)\$" $text -> value($name)] || ![string is double -strict $value($name)]} {
            error "no $name in $log"
        }
    }
    # An untimed block reports an infinite slack
    foreach name {setup_slack_ns hold_slack_ns} {
        if {$value($name) >= 1000} {
            error "$name of $value($name) at $corner: no path was timed, see $log"
        }
    }
    lappend setup $value(setup_slack_ns)
    lappend hold $value(hold_slack_ns)
    foreach name {slew_violations capacitance_violations fanout_violations} {
        dict set counts ${corner}_$name $value($name)
    }
    puts stderr "$corner: setup slack $value(setup_slack_ns) ns, hold slack $value(hold_slack_ns) ns"
}

dict for {name count} $counts {
    puts stderr "$name: $count"
}
puts "violations = [tcl::mathop::+ {*}[dict values $counts]]"
puts "setup_slack_ns = [tcl::mathfunc::min {*}$setup]"
puts "hold_slack_ns = [tcl::mathfunc::min {*}$hold]"
