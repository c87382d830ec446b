# POST_CTS_TCL: with the tree built, read the constraints again (propagated clock), then
# repair setup and hold at both corners and legalise (the flow's own CTS repair is skipped,
# SKIP_CTS_REPAIR_TIMING = 1). SDC_FILE is unset by this stage, so the path comes as LATOS_SDC.
set ::clock_tree_built 1
source $::env(LATOS_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
