#!/usr/bin/env tclsh
# Phase margin, UGF, gain margin and step decay at each load
lappend auto_path [file dirname [file normalize [info script]]]
package require skaldo_meas
meas::main {meas::print [meas::bench::stability [meas::run_dir]]}
