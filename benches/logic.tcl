#!/usr/bin/env tclsh
# Calibration logic: self-checking bench around the model and the reset test, in Icarus

source [file join [file dirname [info script]] command.tcl]

set root [pwd]
set dir [require_env SIGNOFF_DIR]
set kit_cells [file join $root build rtl kit_cells.v]
if {![file exists $kit_cells]} {
    error "$kit_cells is missing: run make first"
}

# Compile and run one testbench. A failed compile or run stops the bench, and
# so does a run that ends without printing every count it owes.
proc simulate {name top sources counts} {
    global root dir
    set image [file join $dir $name.vvp]
    set log [file join $dir $name.log]
    set paths {}
    foreach source $sources {
        lappend paths [file join $root $source]
    }
    if {[catch {exec iverilog -g2012 -s $top -o $image {*}$paths 2>@1} message]} {
        error "iverilog failed on $name:\n$message"
    }
    if {[catch {exec vvp -n $image > $log 2>@1} message]} {
        error "vvp failed on $name:\n$message\n[read_file $log]"
    }
    set text [read_file $log]
    set found {}
    foreach line [split $text \n] {
        if {[string match FAIL* $line]} {
            puts $line
        } elseif {[regexp {^(\w+) = (\d+)$} $line -> key value]} {
            dict set found $key $value
        }
    }
    foreach key $counts {
        if {![dict exists $found $key]} {
            error "$name printed no $key:\n$text"
        }
    }
    return $found
}

proc read_file {path} {
    if {![file exists $path]} {
        return ""
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

set model [simulate logic_model logic_tb \
    {benches/logic_tb.sv rtl/skaldo_model.sv rtl/skaldo_cal.sv build/rtl/kit_cells.v} \
    {cases failures}]
set reset [simulate logic_reset logic_reset_tb \
    {benches/logic_reset_tb.sv rtl/skaldo_cal.sv build/rtl/kit_cells.v} \
    {reset_cases reset_failures unknown_outputs}]

if {[dict get $model cases] == 0 || [dict get $reset reset_cases] == 0} {
    error "a testbench ran no case"
}

puts "cases = [dict get $model cases]"
puts "reset_cases = [dict get $reset reset_cases]"
puts "failures = [expr {[dict get $model failures] + [dict get $reset reset_failures]}]"
puts "unknown_outputs = [dict get $reset unknown_outputs]"
