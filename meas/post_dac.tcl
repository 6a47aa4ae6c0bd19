#!/usr/bin/env tclsh
# Trim DAC DNL and monotonicity
lappend auto_path [file dirname [file normalize [info script]]]
package require skaldo_meas
meas::main {meas::print [meas::bench::dac [meas::run_dir]]}
