# POST_CTS_TCL of the flow (flow/config.mk), after the clock tree is built (the stock CTS repair is off:
# SKIP_CTS_REPAIR_TIMING = 1). The port budgets follow the tree ('signoff help closing'): each corner's
# mode reads the SDC again with ::clock_tree_built set (flow/scenes.tcl), so that each at_mean_arrival
# budget takes its reference pin; then timing is repaired at both corners, each at its own ck4 period,
# and the cells legalised.
set ::clock_tree_built 1
source $::env(UNARING_FLOW_DIR)/scenes.tcl
source $::env(UNARING_FLOW_DIR)/conb_pad.tcl
repair_timing_helper
detailed_placement
check_placement -verbose
