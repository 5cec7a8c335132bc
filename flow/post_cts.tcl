# Port delays count from the built tree, so the constraints are read again before timing repair.
# SDC_FILE is no longer set at this step.
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
