#!/usr/bin/env tclsh
# Phase margin, UGF, gain margin and step decay at each load
lappend auto_path [file dirname [file normalize [info script]]]
package require skaldo_meas
# the small load step of benches/stability.sp: at 5 us, record to 20 us
meas::main {meas::print [meas::bench::stability [meas::run_dir] 5e-6 20e-6]}
