#!/usr/bin/env tclsh
# Dropout at 20 mA
lappend auto_path [file dirname [file normalize [info script]]]
package require skaldo_meas
meas::main {meas::print [meas::bench::dropout [meas::run_dir]]}
