set ::clock_tree_built 1
read_sdc $::env(CFD_TRIM_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
