#!/usr/bin/env tclsh
# Second output voltage: levels, settling and excursions after each VSEL edge
lappend auto_path [file dirname [file normalize [info script]]]
package require skaldo_meas
meas::main {meas::print [meas::bench::vsel [meas::run_dir]]}
