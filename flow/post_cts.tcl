# Timing repair against the built tree

# Port budgets from the tree's mean arrival
set ::clock_tree_built 1
source $::env(SKORVI_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
