#!/usr/bin/env tclsh
# Calibration logic: self-checking bench around the model and the reset test, in Icarus

source [file join [file dirname [info script]] command.tcl]

set root [pwd]
set dir [require_env SIGNOFF_DIR]
set kit_cells [file join $root build rtl kit_cells.v]
if {![file exists $kit_cells]} {
    error "$kit_cells is missing: run make first"
}

# Compile one testbench and run it in parts, side by side. A failed compile
# or run stops the bench, and so does a part that ends without printing every
# count it owes. The counts of the parts are added.
proc simulate {name top sources counts parts} {
    global root dir
    set image [file join $dir $name.vvp]
    set paths {}
    foreach source $sources {
        lappend paths [file join $root $source]
    }
    if {[catch {exec iverilog -g2012 -s $top -o $image {*}$paths 2>@1} message]} {
        error "iverilog failed on $name:\n$message"
    }

    set runs {}
    for {set part 0} {$part < $parts} {incr part} {
        set log [file join $dir $name.$part.log]
        lappend runs $log [open "|vvp -n $image +part=$part +parts=$parts > $log 2>@1" w]
    }
    set failed {}
    foreach {log channel} $runs {
        if {[catch {close $channel} message]} {
            lappend failed "vvp failed on $log:\n$message\n[read_file $log]"
        }
    }
    if {[llength $failed] > 0} {
        error [join $failed \n]
    }

    set total [dict create]
    foreach key $counts {
        dict set total $key 0
    }
    foreach {log channel} $runs {
        set found {}
        set text [read_file $log]
        foreach line [split $text \n] {
            if {[string match FAIL* $line]} {
                puts $line
            } elseif {[regexp {^(\w+) = (\d+)$} $line -> key value]} {
                dict set found $key $value
            }
        }
        foreach key $counts {
            if {![dict exists $found $key]} {
                error "$log has no $key:\n$text"
            }
            dict incr total $key [dict get $found $key]
        }
    }
    return $total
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
    {cases failures} 4]
set reset [simulate logic_reset logic_reset_tb \
    {benches/logic_reset_tb.sv rtl/skaldo_cal.sv build/rtl/kit_cells.v} \
    {reset_cases reset_failures unknown_outputs} 1]

if {[dict get $model cases] == 0 || [dict get $reset reset_cases] == 0} {
    error "a testbench ran no case"
}

puts "cases = [dict get $model cases]"
puts "reset_cases = [dict get $reset reset_cases]"
puts "failures = [expr {[dict get $model failures] + [dict get $reset reset_failures]}]"
puts "unknown_outputs = [dict get $reset unknown_outputs]"
