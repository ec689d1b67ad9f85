# ----------------------------------------------------------------------------
# post_cts.tcl : port budgets from the built tree, then timing repair
# ----------------------------------------------------------------------------
# The flow's own repair after CTS is skipped (SKIP_CTS_REPAIR_TIMING), so that
# it runs here against budgets counted from the tree's mean arrival. SDC_FILE
# is unset by this stage, hence the design's own variable.

set ::clock_tree_built 1
source $::env(GEMTWIN_PORTS)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
