# Post-CTS timing repair

# time the built tree, then repair against the constraints read again
set ::clock_tree_built 1
source $::env(DQ_CTRL_SDC)
repair_timing_helper
detailed_placement
