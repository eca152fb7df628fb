# ------------------------------------------------------------------------------
# post_cts.tcl     timing repair once the clock tree is built
# ------------------------------------------------------------------------------

# The flow's own repair after the tree is skipped. It runs here instead,
# with the constraints read again so that the clock is propagated.
set ::clock_tree_built 1
read_sdc $::env(CONTROL_SDC)

estimate_parasitics -placement
repair_timing_helper

detailed_placement
check_placement -verbose
