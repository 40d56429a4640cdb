# ==============================================================================
# post_cts.tcl: port budgets from the built tree, then repair
# ==============================================================================
# The stock flow's POST_CTS_TCL hook (its own repair after the tree is
# skipped). SDC_FILE is unset by now, so the SDC comes as SAR_TRIM_SDC.

set ::clock_tree_built 1
read_sdc $::env(SAR_TRIM_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
