# Budget the ports against the built tree, then repair
set ::clock_tree_built 1
source $::env(FLOW_SDC)
repair_timing_helper
detailed_placement
