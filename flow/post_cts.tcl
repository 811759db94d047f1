# After the clock tree (SKIP_CTS_REPAIR_TIMING = 1): read the SDC again so the port budgets count
# from the tree's mean arrival, then repair setup and hold against them and legalise.
set ::clock_tree_built 1
source $::env(CLEAR_FRAME_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
