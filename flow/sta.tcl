foreach name {CF_RESULTS CF_LIB CF_SDC CF_PATHS} {
    if {![info exists ::env($name)]} { error "sta.tcl: $name is not set" }
}
read_db $::env(CF_RESULTS)/6_final.odb
read_liberty $::env(CF_LIB)
# port budgets from the tree's mean arrival
set ::clock_tree_built 1
read_sdc $::env(CF_SDC)
# spef after the sdc: a later load would be timed wrongly
read_spef $::env(CF_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]
# derates here too
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_checks -path_delay min_max -group_path_count 5 -digits 4 -format end
report_checks -path_delay min_max -digits 4 -fields {slew cap fanout} > $::env(CF_PATHS)
report_cell_usage
