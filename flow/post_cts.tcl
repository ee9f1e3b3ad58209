# Timing repair on the built tree

# Read the constraints again so that they see the tree, then repair.
# The flow has unset SDC_FILE by this step, so the path comes as CAL_SAR_SDC.
set ::clock_tree_built 1
source $::env(CAL_SAR_SDC)
repair_timing_helper
detailed_placement
