# The kit's slow and fast Liberty (UNARING_CORNERS, flow/config.mk), read at the start of every step of
# the flow: ORFS sources PLATFORM_TCL in load_design before it reads its own Liberty and the design. A
# Liberty read after the design is linked has no physical master behind its cells (the clock tree
# builder stops on one, CTS-0118), so flow/scenes.tcl, which gives each corner its mode and scene once
# the design is loaded, cannot read them itself.
foreach corner $::env(UNARING_CORNERS) {
  read_liberty $::env([string toupper $corner]_LIB_FILES)
}
