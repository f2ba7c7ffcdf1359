# After the clock tree: re-read the constraints with the tree built (propagated clock, so the port budgets
# follow the tree), repair setup and hold at both corners, and legalise.
set ::clock_tree_built 1
read_sdc $::env(SERTEL_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
