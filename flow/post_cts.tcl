# timing repair after the tree, with the clocks propagated
set ::clock_tree_built 1
source $::env(CLKGEN_SDC)
repair_timing_helper
detailed_placement
