#!/usr/bin/env tclsh
# Load-step undershoot and overshoot
lappend auto_path [file dirname [file normalize [info script]]]
package require skaldo_meas
meas::main {meas::print [meas::bench::load_step [meas::run_dir]]}
