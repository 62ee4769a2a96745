# the SDC again, now with the clock propagated through the tree
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
