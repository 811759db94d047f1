# sdc again: port budgets from the tree's mean arrival
set ::clock_tree_built 1
source $::env(CLEAR_FRAME_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
