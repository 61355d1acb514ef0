# Timing repair after the clock tree

# The port delays count from the built tree's mean arrival, so the SDC is read
# again once the tree exists, then timing is repaired on it.
set ::clock_tree_built 1
source $::env(ASSTRIM_SDC)
repair_timing_helper
detailed_placement
