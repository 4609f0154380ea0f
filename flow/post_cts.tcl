# timing repair on the built tree, the clock propagated
set ::clock_tree_built 1
read_sdc $::env(LUSMAC_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
