# Timing repair after the clock tree

# Read the constraints again on the built tree
set ::clock_tree_built 1
source $::env(DECODER_SDC)

# Repair and legalize
repair_timing_helper
detailed_placement
