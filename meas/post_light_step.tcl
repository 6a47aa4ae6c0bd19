#!/usr/bin/env tclsh
# Step decay at the two lightest loads of the step_decay row
lappend auto_path [file dirname [file normalize [info script]]]
package require skaldo_meas
meas::main {meas::print [meas::bench::light_step [meas::run_dir]]}
