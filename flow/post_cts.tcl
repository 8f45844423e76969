# timing repair against the built tree, with port delays taken from it
set ::clock_tree_built 1
source $::env(SRAM_CTRL_SDC)
repair_timing_helper
detailed_placement
