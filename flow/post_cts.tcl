# Constraints again on the built tree, then timing repair
set ::clock_tree_built 1
source $::env(ARMQUANT_SDC)
repair_timing_helper
detailed_placement
