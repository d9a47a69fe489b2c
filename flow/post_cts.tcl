# POST_CTS_TCL of the flow (flow/config.mk), after the clock tree is built (the stock CTS repair is off:
# SKIP_CTS_REPAIR_TIMING = 1). The port budgets follow the tree ('signoff help closing'): the SDC is
# read again with ::clock_tree_built set, so that each at_mean_arrival budget takes its reference pin;
# then timing is repaired and the cells legalised. ORFS has unset SDC_FILE by now: the path comes as
# UNARING_SDC.
set ::clock_tree_built 1
read_sdc $::env(UNARING_SDC)
source $::env(UNARING_FLOW_DIR)/conb_pad.tcl
repair_timing_helper
detailed_placement
check_placement -verbose
