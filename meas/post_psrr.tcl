#!/usr/bin/env tclsh
# Supply rejection at 1 kHz
lappend auto_path [file dirname [file normalize [info script]]]
package require skaldo_meas
meas::main {meas::print [meas::bench::psrr [meas::run_dir]]}
