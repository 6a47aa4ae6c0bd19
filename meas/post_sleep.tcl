#!/usr/bin/env tclsh
# Power-down currents and the wake-up after SLEEP
lappend auto_path [file dirname [file normalize [info script]]]
package require skaldo_meas
meas::main {meas::print [meas::bench::sleep [meas::run_dir]]}
