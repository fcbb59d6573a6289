# timing repair after the tree, with the port budgets taken again against the built clock
set ::clock_tree_built 1
source $::env(NIPTAC_SDC)
source $::env(NIPTAC_FLOW_DIR)/padding.tcl

estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
estimate_parasitics -placement
