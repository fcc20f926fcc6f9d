# ----------------------------------------------------------------------------
# post_cts.tcl    timing repair after the clock tree
# ----------------------------------------------------------------------------

# Reading the SDC again makes the clocks ideal, so they are propagated
# before the repair sees them.
set ::clock_tree_built 1
source $::env(SLICE_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

repair_timing_helper

set_placement_padding -global \
    -left  $::env(CELL_PAD_IN_SITES_DETAIL_PLACEMENT) \
    -right $::env(CELL_PAD_IN_SITES_DETAIL_PLACEMENT)
detailed_placement
check_placement -verbose
