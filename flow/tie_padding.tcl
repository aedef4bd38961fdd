# ==============================================================================
# tie_padding.tcl  Free site on each side of tie cells
# ==============================================================================
# Sourced before every legalisation. conb_1 beside some cells breaks npc.2,
# a FEOL rule that the flow's DRC deck leaves out.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
