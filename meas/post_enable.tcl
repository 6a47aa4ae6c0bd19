#!/usr/bin/env tclsh
# Calibration, start-up and regulation after enable
lappend auto_path [file dirname [file normalize [info script]]]
package require skaldo_meas
meas::main {meas::print [meas::bench::enable [meas::run_dir]]}
