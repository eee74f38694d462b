# timing repair on the built tree
# SDC_FILE is cleared by this stage, so the constraints come in under a name of our own.
set ::clock_tree_built 1
source $::env(NAVMDAC_SDC)
repair_timing_helper
detailed_placement
