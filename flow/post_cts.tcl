# Timing repair after the clock tree

# Reload the constraints with the tree in place
# SDC_FILE is unset at this stage, so the flow passes the path as RATIO_FSM_SDC.
set ::clock_tree_built 1
source $::env(RATIO_FSM_SDC)
estimate_parasitics -placement

# Repair setup and hold at both corners
repair_timing_helper
detailed_placement
check_placement -verbose
