# port delays move to the built tree's mean arrival, so the constraints are read again before repair
set ::clock_tree_built 1
source $::env(COLZA_SDC_FILE)
estimate_parasitics -placement

repair_timing_helper

detailed_placement
check_placement -verbose
