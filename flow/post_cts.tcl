# SDC_FILE is no longer set at this stage, so the constraints come in under
# their own name
set ::clock_tree_built 1
source $::env(CTRL_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
