# ------------------------------------------------------------------------------
# post_cts.tcl  port budgets on the built tree, then repair
# ------------------------------------------------------------------------------
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
