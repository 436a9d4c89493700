# Timing repair against the built clock tree
# With the tree built, the SDC propagates the clock. The flow's own repair after CTS is skipped
# (SKIP_CTS_REPAIR_TIMING) because it would run on the constraints as they stood before the tree.
set ::clock_tree_built 1
read_sdc $::env(TRIM_SAR_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
