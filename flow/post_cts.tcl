# ---------------------------------------------------------------
# post_cts.tcl  timing repair once the clock tree is built
# ---------------------------------------------------------------

# The flow has unset SDC_FILE by this step, so the constraints come in
# under a name of their own. With clock_tree_built set they propagate the
# clock, and the repair sees the tree's real latency.
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)

estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
