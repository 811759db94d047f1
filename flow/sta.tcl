# OpenSTA on the routed sequencer at one corner (run.sh runs it once for slow, once for fast):
# the final odb, the flow's extracted SPEF, one Liberty file, the committed SDC and 5% derates.
# It prints the worst setup/recovery and hold/removal endpoints of each path group (figures.py
# reads them) and the cell usage, and writes the worst full paths beside the log.
foreach name {CF_RESULTS CF_LIB CF_SDC CF_PATHS} {
    if {![info exists ::env($name)]} { error "sta.tcl: $name is not set" }
}
read_db $::env(CF_RESULTS)/6_final.odb
read_liberty $::env(CF_LIB)
# The tree is built, so the SDC's port budgets count from its mean arrival (/opt/signoff/sdc.tcl).
set ::clock_tree_built 1
read_sdc $::env(CF_SDC)
# After the SDC: a load set after the SPEF would be timed wrongly until it is read again.
read_spef $::env(CF_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]
# Set here too, so the figure does not hang on the SDC keeping them.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_checks -path_delay min_max -group_path_count 5 -digits 4 -format end
report_checks -path_delay min_max -digits 4 -fields {slew cap fanout} > $::env(CF_PATHS)
report_cell_usage
