# Before each legalisation (PRE_DETAIL_PLACE_TCL, PRE_CTS_TCL, PRE_GLOBAL_ROUTE_TCL, and
# flow/post_cts.tcl): the tie cell sky130_fd_sc_hd__conb_1 next to some cells breaks the kit's npc.2
# rule ('signoff help closing', sky130hd), so it gets one site of padding on each side.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
