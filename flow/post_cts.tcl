# After the clock tree: the port budgets count from the tree's mean arrival, so the SDC is
# read again now that the tree exists, and only then is timing repaired (the flow's own
# repair after CTS is skipped with SKIP_CTS_REPAIR_TIMING = 1). SDC_FILE is unset by this
# stage, so run.sh passes the SDC as NUNCAL_SDC.
set ::clock_tree_built 1
source $::env(NUNCAL_SDC)
# The reset synchroniser's output clears every other register, so its recovery and removal
# are repaired with the rest, as the bench's reading times them
sta::set_recovery_removal_checks_enabled 1
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
