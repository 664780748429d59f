# Port budgets from the built tree, then the timing repair the stock step skipped
set ::clock_tree_built 1
source $::env(TP_SDC)
repair_timing_helper
detailed_placement
