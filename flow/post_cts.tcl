# Repair timing on the built tree. The SDC is read again so that the clocks are propagated and
# the port budgets see the tree.
set ::clock_tree_built 1
source $::env(JELVAR_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
