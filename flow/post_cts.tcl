# Timing repair against the built clock tree
# The SDC is read again with the tree built, so the clock is propagated and the repair sees the
# tree's own latencies.
set ::clock_tree_built 1
read_sdc $::env(TRIM_SAR_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
