# ------------------------------------------------------------------------------
# post_cts.tcl    Timing repair once the clock tree is built
# ------------------------------------------------------------------------------

# The flow clears SDC_FILE by this step, so the SDC comes under its own name.
set ::clock_tree_built 1
read_sdc $::env(ENGINE_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
