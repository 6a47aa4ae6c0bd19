#!/usr/bin/env tclsh
# Offset trim search by DC operating points, as the calibration FSM makes it

source [file join [file dirname [info script]] command.tcl]
source [file join [file dirname [info script]] trim_search.tcl]

set root [pwd]
set dir [require_env SIGNOFF_DIR]
set vlogic [require_env SIGNOFF_VLOGIC]
set header [require_env SIGNOFF_HEADER]
set netlist [require_env SIGNOFF_NETLIST]

lassign [write_trim_decks $dir] search_deck regulated_deck
set code [trim_search $search_deck]

# Regulated output at the result, its neighbour and the reset code
start_trim_spice $regulated_deck
set vout [regulated $code]
set neighbour [expr {$code < 31 ? $code + 1 : $code - 1}]
set vout_neighbour [regulated $neighbour]
set vout_uncal [regulated 16]

# V1 window at the code extremes
lassign [operating_point 0 0 0 {v(xdut.V1)}] v1_code0
lassign [operating_point 31 0 0 {v(xdut.V1)}] v1_code31

stop_trim_spice

puts "code = $code"
puts [format "vout_error_mV = %.4f" [expr {abs($vout - 1.2) * 1000}]]
puts [format "vout_error_uncal_mV = %.4f" [expr {abs($vout_uncal - 1.2) * 1000}]]
puts [format "trim_step_mV = %.4f" [expr {abs($vout - $vout_neighbour) * 1000}]]
puts [format "v1_code0_V = %.4f" $v1_code0]
puts [format "v1_code31_V = %.4f" $v1_code31]
