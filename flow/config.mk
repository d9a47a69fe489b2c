# ctrl through the kit's stock OpenROAD-flow-scripts ($FLOW_HOME) on sky130hd. Read by
# `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk` (flow/bench.py runs it; `make flow`).
FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
RTL_DIR  := $(abspath $(FLOW_DIR)/../logic/rtl)

export DESIGN_NAME = ctrl
export PLATFORM    = sky130hd

# The RTL is SystemVerilog (a package, typed enums, `import` in module headers): ORFS reads it with
# Yosys's built-in read_slang (SYNTH_HDL_FRONTEND = slang, scripts/synth_preamble.tcl), which takes
# every file at once, the package first.
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(addprefix $(RTL_DIR)/,ctrl_pkg.sv sync2.sv event_sync.sv toggle.sv \
                         reset_sync.sv ring_domain.sv ref_seq.sv regs.sv ctrl.sv)
export SDC_FILE = $(FLOW_DIR)ctrl.sdc

# Synthesis: flat, and without the generic ABC pass of Yosys's synth before the kit's mapping (the
# machine's notes: without -noabc, adders on sky130hd become slow ripple chains); ORFS's own ABC
# with the kit's Liberty still maps the logic.
export SYNTH_ARGS = -noabc
# ck4 at the ring's clamp leaves the ring domain about five cells at the slow corner (flow/ctrl.sdc),
# and ORFS's ABC maps with the typical Liberty, where sky130's OR gates (a NOR and an inverter) and its
# half-adder cells look cheaper than they are at ss_100C_1v60: in the CK/4 count's paths the routed
# block showed an or3_4 of 0.96 ns, an or2_4 of 0.43 ns and ha_4 cells of 0.36 to 0.49 ns. So no OR
# cell is mapped, and the platform's adder map (ha and fa cells) is not used: ABC maps the adders.
# With both, the same RTL's worst slow setup went from -0.008 to +0.029 ns and the cells' area from
# 14609 to 14042 um2 (the flow bench, `signoff sim signoff/unaring.toml flow --corner tt`, on ea354d2
# without them and on 7c0b5cd with them, the same RTL).
# Nor is mux2 mapped: synthesis makes a register's enable a mux before a flop without one, and at
# ss_100C_1v60 sky130's mux2 takes 0.5 to 0.76 ns there, its inverting mux2i about 0.3 ns. With the
# ring domain of 18c7f15, the worst slow setup was -0.002 ns with mux2 cells (a mux2_4 of 0.59 ns on
# the path to le_acq) and +0.048 ns without them (the flow bench, `signoff sim signoff/unaring.toml flow
# --corner tt`, on 18c7f15 and on e1fa3b5, the same RTL).
export ADDER_MAP_FILE =
export DONT_USE_CELLS += sky130_fd_sc_hd__or2_* sky130_fd_sc_hd__or3_* sky130_fd_sc_hd__or4_* \
                         sky130_fd_sc_hd__mux2_*

# Timing corners: the flow repairs each. The kit's slow and fast Liberty in
# $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib, the same two that signoff takes for sky130hd
# ('signoff help block', Corners): ss_100C_1v60 (slow devices at 1.60 V, below the specification's
# 1.71 V floor, and hot) and ff_n40C_1v95 (fast devices at 1.95 V, above its 1.89 V ceiling, and
# cold, where hold is hardest). The kit has no file at 1.71 V and 125 C; these two are sign-off's.
# Synthesis keeps the platform's typical LIB_FILES.
# ck4 and FB run at the ring's clamp, which differs by corner (flow/ctrl.sdc), and a clock's period
# belongs to a mode: ORFS's CORNERS would put both corners in one mode with one period, so it is left
# unset. Every step reads each corner's Liberty before the design (PLATFORM_TCL, flow/corners.tcl), then
# gives each corner a mode of its own with the SDC read for that corner and a scene with its Liberty
# (LAYER_PARASITICS_FILE, flow/scenes.tcl, which ends with the platform's setRC.tcl). ORFS's metrics
# reports ask for CORNERS to report power with several scenes, so they are skipped
# (SKIP_REPORT_METRICS); flow/bench.py times the routed block itself.
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
# The flow bench times a third corner, cold: the kit's slow Liberty at -40 C (ss_n40C_1v60; sky130's
# cells are slower there than at 100 C at 1.60 V) against the ring's clamp with slow devices at -40 C
# and low R and C (flow/ctrl.sdc), where the fastest ring meets the slowest logic. The flow does not
# repair it: the ring domain's paths miss it by about 0.7 ns whatever the sizing, and with it among
# UNARING_CORNERS (COLD_LIB_FILES, the Liberty above) the flow bench on c5dbc51 (`signoff sim
# signoff/unaring.toml flow --corner tt`) read setup -0.108 ns at the slow corner (+0.048 ns without
# it on 1c808da), -0.766 ns cold, and took 837 CPU s.
export UNARING_CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export PLATFORM_TCL = $(FLOW_DIR)corners.tcl
export LAYER_PARASITICS_FILE = $(FLOW_DIR)scenes.tcl
export SKIP_REPORT_METRICS = 1
export HOLD_SLACK_MARGIN = 0.10
# The flow repairs setup to 0.2 ns past zero. Its own estimate after global routing (the platform's
# layer RC) is not the bench's extraction (the kit's max RC at the slow corner), and at the ring's
# clamp it cannot reach that margin ("Unable to repair all setup violations" in 4_1_cts and 5_1_grt):
# the margin makes it work on every near-critical path. (At 1.3 GHz / 4 the routed block kept
# 0.01 ns with no margin, 0.07 ns with 0.2 and -0.01 ns with 0.3: seed 7, CORE_UTILIZATION 40; the
# flow bench, `signoff sim signoff/unaring.toml flow --corner tt`, with each margin on the work
# committed as e015c3c, ck4 then at 3.08 ns.)
export SETUP_SLACK_MARGIN = 0.20

# Port budgets follow the tree ('signoff help closing'): no repair inside CTS; flow/post_cts.tcl reads
# the SDC again with the tree built, repairs timing and legalises. SDC_FILE is unset by then, so the
# path goes under a name of this project's.
export SKIP_CTS_REPAIR_TIMING = 1
export UNARING_SDC := $(FLOW_DIR)ctrl.sdc
export UNARING_FLOW_DIR = $(FLOW_DIR)
export POST_CTS_TCL = $(FLOW_DIR)post_cts.tcl
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)conb_pad.tcl
export PRE_CTS_TCL = $(FLOW_DIR)conb_pad.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)conb_pad.tcl

# Floorplan: a square core at 40 % utilisation (about 12,000 um2 of cells), so that the router and the
# hold repair have room.
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1

# The GDS is streamed with the kit's own cell layouts. The platform's copy of sky130_fd_sc_hd.gds
# differs from the kit's: in it clkdlybuf4s15_1 and a2111oi_0 fail the kit's Magic deck inside the
# cell (licon.8a), where the kit's cells are clean. The platform sets GDS_FILES after this file.
override export GDS_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds

# Fixed seed (the only one ORFS takes), and one thread, for the CPU that CI counts against its budget:
# with two the flow bench read 837 CPU s on c5dbc51 (the global routing step's repair 225 CPU s in
# 131 s of wall time) and 799 s on 09403a4 with idle threads sleeping (OMP_WAIT_POLICY=PASSIVE, which
# flow/bench.py sets), with one 761 s on 35b7abd (that step 143 s), the same routed block; each
# `signoff sim signoff/unaring.toml flow --corner tt` (make flow on 09403a4) with the machine loaded.
export OR_SEED = 7
export NUM_CORES = 1
