# After the clock tree: the SDC again with the tree built (propagated clock, port budgets against it),
# then one timing repair and a legal placement ('signoff help closing'). SDC_FILE is unset at this
# stage, so config.mk passes the path as DB_CTRL_SDC.
set ::clock_tree_built 1
read_sdc $::env(DB_CTRL_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
