# ==============================================================================
# post_cts.tcl  Timing repair after the controller's clock tree
# ==============================================================================
# SDC_FILE is unset in this step, so the SDC comes under a name of its own.
set ::clock_tree_built 1
source $::env(BIQUAD_SAR_SDC)

repair_timing_helper

detailed_placement
check_placement -verbose
