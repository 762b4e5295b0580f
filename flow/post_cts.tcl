# ---------------------------------------------------------------------------
# post_cts.tcl  timing repair once the clock tree is built
# ---------------------------------------------------------------------------

# The stock CTS step has unset SDC_FILE by now, so the script reads the
# constraints again from TRIM_SDC, with the built tree's latencies
set ::clock_tree_built 1
source $::env(TRIM_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
