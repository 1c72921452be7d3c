# Port delays follow the built tree, so the constraints are read again before repair
set ::clock_tree_built 1
source $::env(VESRA_SDC)
estimate_parasitics -placement

repair_timing_helper -max_passes 50
detailed_placement
check_placement -verbose
