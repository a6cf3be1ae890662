# Port delays count from the clock's mean arrival at the registers, which is known only
# now, so the constraints are read again before timing repair.
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
