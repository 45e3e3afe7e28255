# repair against the built tree

# time the ports from the tree
set ::clock_tree_built 1
read_sdc $::env(RICOCHET_SDC)
estimate_parasitics -placement

# repair and legalise
repair_timing_helper
detailed_placement
check_placement -verbose
