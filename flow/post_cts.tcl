# Port delays count from the built tree, so the SDC is read again before timing repair.
set ::clock_tree_built 1
source $::env(CAL_SEARCH_SDC)
set_propagated_clock [all_clocks]
repair_timing_helper
detailed_placement
check_placement -verbose
