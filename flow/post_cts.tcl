# Port budgets move to the built tree's mean arrival. The flow has unset
# SDC_FILE by this stage, so config.mk passes the path as FSM_SDC_FILE.
set ::clock_tree_built 1
source $::env(FSM_SDC_FILE)

repair_timing_helper
detailed_placement
