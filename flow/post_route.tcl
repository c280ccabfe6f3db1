# ==============================================================================
# post_route.tcl    constraints again after global routing
# ==============================================================================

# write_ref_sdc.tcl in the stock global route recreates the clock without its
# waveform; read the SDC again so the later steps keep the {50 100} clock.
set ::clock_tree_built 1
source $::env(CTRL_SDC_FILE)
