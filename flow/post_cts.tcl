# After the clock tree: read the SDC again with the tree in place, so that the clocks are
# propagated and the port budgets count from the tree, then repair setup and hold at both corners
# and legalise the placement again. The stock flow's own repair at this step is off
# (SKIP_CTS_REPAIR_TIMING = 1), since it would repair against the constraints as they were read
# before the tree. Last, the worst slack at each corner after the repair goes into
# reports/.../4_corner_slack.rpt (placement parasitics).
set ::clock_tree_built 1
read_sdc $::env(KOUREAD_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
estimate_parasitics -placement
set ::corner_slack_file $::env(REPORTS_DIR)/4_corner_slack.rpt
source $::env(KOUREAD_ROOT)/flow/corner_slack.tcl
