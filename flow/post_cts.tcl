# port budgets follow the built tree: read the constraints again, then repair as the stock
# step would
set ::clock_tree_built 1
read_sdc $::env(NEPDAC_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
