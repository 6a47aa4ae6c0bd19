#!/usr/bin/env tclsh
# Code and output error at 1 mA of each enable run under a folder, from the
# deck's log (run.log) and the post script's (post.log)

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh tools/calibration/table.tcl RUNS_FOLDER"
    exit 2
}
set folder [lindex $argv 0]
set logs [lsort -dictionary [glob -nocomplain -directory $folder */run.log]]
if {[llength $logs] == 0} {
    puts stderr "error: no run.log under $folder"
    exit 1
}

# First value printed under a name
proc first_value {text name} {
    if {[regexp -line "^\\s*$name\\s*=\\s*(\\S+)" $text -> value] && [string is double -strict $value]} {
        return $value
    }
    return ""
}

set missing 0
set errors {}
set codes [dict create]
puts [format "%-24s %6s %12s" run code error_mV]
foreach log $logs {
    set text ""
    foreach name {run.log post.log} {
        set path [file join [file dirname $log] $name]
        if {[file isfile $path]} {
            set channel [open $path r]
            append text [read $channel] \n
            close $channel
        }
    }
    set run [file tail [file dirname $log]]
    set code [first_value $text code]
    set first [first_value $text vout_error_1m_mV]
    if {$code eq "" || $first eq ""} {
        incr missing
        puts [format "%-24s %6s %12s" $run - -]
        continue
    }
    if {[string is double -strict $code]} {
        set code [expr {int(round($code))}]
    }
    if {[string match *_sample_* $run]} {
        lappend errors $first
        dict incr codes $code
    }
    puts [format "%-24s %6s %12.3f" $run $code $first]
}

if {[llength $errors] > 0} {
    set worst [tcl::mathfunc::max {*}$errors]
    set mean [expr {[tcl::mathop::+ {*}$errors] / double([llength $errors])}]
    set over [llength [lmap value $errors {expr {$value > 3.0 ? $value : [continue]}}]]
    puts [format "samples %d, runs without figures %d, largest error %.3f mV, mean %.3f mV, above 3 mV %d" \
        [llength $errors] $missing $worst $mean $over]
    puts "codes: [join [lmap code [lsort -integer [dict keys $codes]] {format %s:%d $code [dict get $codes $code]}] {, }]"
}
exit [expr {$missing > 0}]
