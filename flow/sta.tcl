# Timing of the routed block at one corner: openroad -exit flow/sta.tcl
# with RESULTS (the flow's results folder) and CORNER (slow or fast) set
set flow [file dirname [file normalize [info script]]]
set results $::env(RESULTS)
set corner $::env(CORNER)
set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# Views of the corner
# Wires are taken 11% heavier at the slow corner and 11% lighter at the fast
# one, because the flow's extraction rules are nominal only.
switch $corner {
    slow { set liberty sg13g2_stdcell_slow_1p08V_125C.lib; set wires 1.11 }
    fast { set liberty sg13g2_stdcell_fast_1p32V_m40C.lib; set wires 0.89 }
    default { error "unknown corner $corner" }
}
read_liberty $kit/$liberty
read_db $results/6_final.odb

# Parasitics
set spef $results/6_final_$corner.spef
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_HOME)/platforms/ihp-sg13g2/rcx_patterns.rules
adjust_rc -res_factor $wires -cc_factor $wires -gndc_factor $wires
write_spef $spef
read_spef $spef

# Constraints with the tree built
# The SPEF is read again because the loads set by the SDC are timed wrongly
# until it is.
set ::clock_tree_built 1
source $flow/skaldo_cal.sdc
read_spef $spef

# Figures
check_setup -verbose
report_clock_skew -digits 3
report_clock_latency -digits 3
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "corner = $corner"
puts "setup_slack_ns = [format %.3f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "hold_slack_ns = [format %.3f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
puts "slew_violations = [sta::max_slew_violation_count]"
puts "capacitance_violations = [sta::max_capacitance_violation_count]"
puts "fanout_violations = [sta::max_fanout_violation_count]"
