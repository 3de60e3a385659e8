# Controller repair after the tree
# timed on the built tree: the stock repair ran on the ideal one
set ::clock_tree_built 1
read_sdc $::env(WILROT_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
