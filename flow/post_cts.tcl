# Port budgets against the built tree, then the timing repair that cts.tcl skipped
set ::clock_tree_built 1
source $::env(TUNER_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
