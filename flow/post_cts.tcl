# Port delays against the built tree, then timing repair at both corners
set ::clock_tree_built 1
source $::env(SKALDO_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
