# ctrl's constraints (logic/rtl/ctrl.sv), for the flow (flow/config.mk, flow/scenes.tcl) and for the
# flow bench's timing (flow/bench.py: one corner per OpenROAD session on the routed block). Sign-off
# reads the layout flat, so every name below is a port or a leaf instance's pin; instance names are
# Yosys's flattened names (module instance path joined by '.', then the register's name).
#
# The ring's clocks depend on the corner being timed: ::liberty_corner names it (slow, fast or cold,
# the kit's Liberty corners of flow/config.mk), and flow/scenes.tcl reads this file once per corner,
# each into a mode of its own, so that one session times and repairs each corner at its own period. A
# session that names no corner (ORFS's own reads of the constraints, with the typical Liberty) takes
# the fast corner's figures, the shortest periods. The corner 'power' (flow/bench.py's power session,
# typical Liberty) runs the clocks at the lock's rates instead: see ck4 and FB below.
#
# Port budgets count from the mean clock arrival at each domain's registers (at_mean_arrival, from
# signoff's sdc.tcl: '-clock CLK' before the clock tree, '-clock CLK -reference_pin PIN' once
# ::clock_tree_built is 1, which flow/scenes.tcl and flow/bench.py set after the tree is built).
# Its path comes from the environment (SIGNOFF_SDC_TCL: flow/bench.py sets it from signoff's install).
if {![info exists ::env(SIGNOFF_SDC_TCL)] || $::env(SIGNOFF_SDC_TCL) eq ""} {
  error "ctrl.sdc: SIGNOFF_SDC_TCL is not set: it names signoff's sdc.tcl (flow/bench.py sets it)"
}
if {![file readable $::env(SIGNOFF_SDC_TCL)]} {
  error "ctrl.sdc: SIGNOFF_SDC_TCL names no readable file: $::env(SIGNOFF_SDC_TCL)"
}
source $::env(SIGNOFF_SDC_TCL)

# The ring's clamp (GHz): the top of its range, band 0 at VCTRL = VDD, where a runaway in Acquire
# takes it and where the band search's counts can find it. Taken from the vco bench's clamp_ghz at the
# SPICE corner nearest each Liberty corner, in the CI check of 5ba298c (the README's results): ss
# (1.71 V, 125 C) for the slow Liberty ss_100C_1v60, ff (1.89 V, -40 C) for the fast ff_n40C_1v95.
# The cold corner: the kit's slow Liberty at -40 C (ss_n40C_1v60) against the ring where it is fastest
# with slow devices, the crossing ss devices, 1.71 V, -40 C, R and C low (the divider bench's
# ceiling_ghz at ss_rc_low_cold, make crossings on 401cbe1: 1.816 GHz); sky130's cells are slower cold
# than hot at 1.60 V, so this corner pairs the slowest logic with a fast ring.
set ring_clamp_ghz [dict create slow 1.51 fast 2.92 cold 1.816]
set corner [expr {[info exists ::liberty_corner] ? $::liberty_corner : "fast"}]
if {$corner ne "power" && ![dict exists $ring_clamp_ghz $corner]} {
  error "ctrl.sdc: no ring clamp for the corner '$corner' (known: [dict keys $ring_clamp_ghz] and power)"
}
# The power corner: the ring at the top of the output range in lock, 1 GHz (CK/4 250 MHz, FB at
# 1 GHz / 20 = REF's 50 MHz), the highest rate at which the ring domain runs from Settle on.
set lock_ghz 1.0
set clamp_ghz [expr {$corner eq "power" ? $lock_ghz : [dict get $ring_clamp_ghz $corner]}]

# ---- clocks (unaring: architecture, Blocks: ctrl works in three clock domains)
# REF: the 50 MHz reference (specification). The sequencer, band search, lock detector, watchdogs.
create_clock -name ref_clk -period 20.0 [get_ports ref_clk]
# CK/4 of the ring, from the never-reset ckdiv4: the ring's clamp over 4 at the corner being timed
# (2.65 ns slow, 1.37 ns fast, 2.20 ns cold). The counter read by handshake runs in every count of the
# band search, and the ring reaches its clamp there and in a runaway in Acquire, so the ring domain
# must work at the clamp, not only near the output frequency. At these periods the routed block of
# 35b7abd met setup by 0.084 ns at the slow corner (the REF event to u_ring.k_last) and 0.251 ns at
# the fast, hold by 0.181 and 0.048 ns, and missed setup by 0.706 ns cold (the REF event to
# u_ring.k_last; the worst twelve endpoints, all in the ring domain, below -0.44 ns: the REF and FB
# events' and thr_new's paths), where the kill flop met by 0.018 ns (the flow bench, `signoff sim
# signoff/unaring.toml flow --corner tt` on 35b7abd). On 1c808da, with one kill flop that took the
# events, the cold corner missed by 0.737 ns on that flop.
set ck4_period [expr {4.0 / $clamp_ghz}]
create_clock -name ck4 -period $ck4_period [get_ports ck4]
# The register bus: the specification gives it no rate, so it is timed at
# 100 MHz, which is the bus clock's limit for the datasheet to state.
create_clock -name bus_clk -period 10.0 [get_ports bus_clk]
# FB clocks one toggle flop (toggle u_fb_tog). The divider is held in reset (div_rst) from Reset through
# the band search and Align; FB runs in Acquire and Locked only. Its fastest rate is the ring at its
# clamp (a runaway in Acquire) over the least ratio, N = 16: 10.6 ns slow, 5.48 ns fast, 8.81 ns cold.
# At the power corner FB runs at REF's rate, as in lock (N = 20 at 1 GHz).
create_clock -name fb -period [expr {$corner eq "power" ? 20.0 : 16.0 / $clamp_ghz}] [get_ports fb]
# UPL and DNL (the PFD side's long-pulse flags) clock one toggle flop each (u_upl_tog, u_dnl_tog): at
# most one rise per REF period, since each rises only while UP (DN) is held after a REF (FB) edge.
create_clock -name upl -period 20.0 [get_ports upl]
create_clock -name dnl -period 20.0 [get_ports dnl]

# REF and FB are never related: the RTL never samples one with the other (ctrl.sv's header); FB reaches
# the REF domain only as an event (toggle + event_sync). Near lock their edges coincide, so any timed
# path between them would be meaningless.
set_clock_groups -name ref_fb -asynchronous -group [get_clocks ref_clk] -group [get_clocks fb]

# Jitter of the ring's CK/4 and of REF, and the tree's own spread across a corner: a small allowance.
set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# ---- drive and load (before the port budgets, as sdc.tcl asks)
# Every input is driven like a kit buffer of the block beside it; every output drives an analogue
# block's input or a register of the chip: 10 fF with its wire.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# On-chip variation: 5 % derate, early and late, on cells and nets (sign-off's timing asks the same),
# on top of the corner's Liberty.
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# ---- ports
# REF-domain outputs to the analogue blocks (band to the ring's bank, n to the divider, ic to the pump,
# div_rst, pre, phi, lim, gate_rst) and its status flags (fb_lost, timeout, cal_error): levels that the
# blocks take asynchronously and the sequencer holds for at least a REF period before it acts on them
# (every wait in ref_seq is a count of REF periods). Each must settle within half a REF period of its
# edge. locked leaves two domains, as cp_en and gate_en do (below).
set ref_outs [get_ports {band[*] n[*] ic[*] div_rst pre phi lim gate_rst fb_lost timeout cal_error}]
set_output_delay {*}[at_mean_arrival ref_clk] -max 10.0 $ref_outs
set_output_delay {*}[at_mean_arrival ref_clk] -min 0.0 $ref_outs
# ref_lost, the ring domain's status flag (one CK/4 flop: the FB rule's flag OR the ring count's): a
# level read by the chip (and, synchronised, at register address 1); half a CK/4 period at the
# corner's clamp.
set_output_delay {*}[at_mean_arrival ck4] -max [expr {$ck4_period / 2.0}] [get_ports ref_lost]
set_output_delay {*}[at_mean_arrival ck4] -min 0.0 [get_ports ref_lost]
# The register port (regs.sv), a synchronous bus on bus_clk: the master's clock-to-output and wires
# take 30 % of the period on the way in and 30 % on the way out (bus_addr reaches bus_rdata through a
# mux, so one bus cycle holds both); its hold is the master's least clock-to-output, 0.5 ns.
set bus_ins [get_ports {bus_we bus_addr bus_wdata[*]}]
set_input_delay {*}[at_mean_arrival bus_clk] -max 3.0 $bus_ins
set_input_delay {*}[at_mean_arrival bus_clk] -min 0.5 $bus_ins
set bus_outs [get_ports {bus_rdata[*] ratio_error}]
set_output_delay {*}[at_mean_arrival bus_clk] -max 3.0 $bus_outs
set_output_delay {*}[at_mean_arrival bus_clk] -min 0.0 $bus_outs

# ---- asynchronous inputs
# rst_n: reset_sync in each domain (asynchronous assertion, release through two flops of the domain's
# clock: u_rs_ref, u_rs_ring, u_rs_bus), and the toggles' clear, released long before FB, UPL or DNL
# can move (the divider is held in reset then). No timing from the pin.
set_false_path -from [get_ports rst_n]
# dn (PFD DN, to the fast path) and closed (the gate's CLOSED): asynchronous levels, each into a
# two-flop synchroniser (sync2 u_ring.u_dn into CK/4, sync2 u_seq.u_clsd into REF).
set_false_path -from [get_ports {dn closed}]

# ---- crossings, each as the RTL schemes it (ctrl.sv's header)
# Levels by sync2: a synchroniser's first stage gets no timing (its second stage is timed in its domain).
#   REF -> CK/4: armed, watch, cnt_run (ring_domain u_armed, u_watch, u_run)
set_false_path -to [get_pins {u_ring.u_armed.meta*/D u_ring.u_watch.meta*/D u_ring.u_run.meta*/D}]
#   CK/4 -> REF: kill, stall (ref_seq u_kill, u_stall)
set_false_path -to [get_pins {u_seq.u_kill.meta*/D u_seq.u_stall.meta*/D}]
#   REF and CK/4 -> bus: ack_tog (the ratio write's acknowledge), locked, ref_lost, fb_lost, timeout,
#   band[2:0], why[2:0] and cal_why[1:0] (regs u_ack, u_lk, u_rl, u_fl, u_to, u_b0..u_b2, u_w0..u_w2,
#   u_c0, u_c1)
set_false_path -to [get_pins {u_regs.u_ack.meta*/D u_regs.u_lk.meta*/D u_regs.u_rl.meta*/D u_regs.u_fl.meta*/D
                             u_regs.u_to.meta*/D u_regs.u_b0.meta*/D u_regs.u_b1.meta*/D u_regs.u_b2.meta*/D
                             u_regs.u_w0.meta*/D u_regs.u_w1.meta*/D u_regs.u_w2.meta*/D
                             u_regs.u_c0.meta*/D u_regs.u_c1.meta*/D}]
#   DNL -> CK/4: the port dnl (also the clock of u_dnl_tog) into u_ring.dnl_meta, the first stage of
#   DNL's synchroniser, whose second stage is the kill flop (timed in CK/4)
set_false_path -to [get_pins {u_ring.dnl_meta*/D}]
# Events by toggle + event_sync: the toggle's flop (its own domain) into event_sync's first stage.
#   FB (u_fb_tog) -> REF and -> CK/4; UPL, DNL (u_upl_tog, u_dnl_tog) -> REF
#   REF (ref_tog) -> CK/4; CK/4 (done_tog, the alive bit, gap_tog) -> REF; bus (req_tog) -> REF
set_false_path -to [get_pins {u_seq.u_fb.u_sync.meta*/D u_ring.u_fb.u_sync.meta*/D
                             u_seq.u_upl.u_sync.meta*/D u_seq.u_dnl.u_sync.meta*/D
                             u_ring.u_ref.u_sync.meta*/D
                             u_seq.u_done.u_sync.meta*/D u_seq.u_alive.u_sync.meta*/D
                             u_seq.u_gap.u_sync.meta*/D
                             u_seq.u_req.u_sync.meta*/D}]
# The ring domain's asynchronous clear from REF (ring_arst_n = rst_n & ~ring_clr, into reset_sync
# u_rs_ring): asserted at once, released through u_rs_ring's two CK/4 flops. ring_clr is a register of
# its own (u_seq.ring_clr): it follows gate_rst but for the wait after failed calibrations, where the
# ring domain is released while the gate stays reset. The measurement's reset u_rs_ringp takes rst_n
# alone, so the false path from rst_n above covers it.
set_false_path -from [get_clocks ref_clk] -to [get_pins {u_rs_ring.meta*/RESET_B u_rs_ring.rst_n*/RESET_B}]

# Handshake data: multi-bit values read only on their handshake's event. The source loads the value
# and toggles its event flop on one edge; the reader's event_sync needs two of its REF edges before
# the event, and the value is taken on the edge after (ref_seq's header: stable for two REF periods).
# The data therefore gets one REF period, half of the handshake's least latency, which leaves the
# other period to the event's own path and synchroniser. No hold check: the value does not change
# again before the next event, which the handshake orders.
#   cnt_hold (CK/4, ring_domain, with done_tog) -> eng_val (REF), on done's event
set_max_delay 20.0 -ignore_clock_latency -from [get_cells {u_ring.cnt_hold*}] -to [get_cells {u_seq.eng_val*}]
set_false_path -hold -from [get_cells {u_ring.cnt_hold*}] -to [get_cells {u_seq.eng_val*}]
#   n_pend (bus, regs, with req_tog) -> n_new (REF), on req's event; a second write is refused while
#   busy, so n_pend holds until the REF domain's acknowledge is back
set_max_delay 20.0 -ignore_clock_latency -from [get_cells {u_regs.n_pend*}] -to [get_cells {u_seq.n_new*}]
set_false_path -hold -from [get_cells {u_regs.n_pend*}] -to [get_cells {u_seq.n_new*}]

# cp_en, gate_en and locked leave two domains: cp_en = cp_en_seq & ~kill, gate_en = gate_en_seq & ~kill
# and locked = locked_seq & ~kill, combinational from the REF flops and from the ring domain's kill flops
# to the pins (the fast path, which needs no REF edge). cp_en and gate_en go to the pump's enable and
# the gate's synchroniser, locked to the chip, all as asynchronous levels, so each source gets a bound
# from its flop instead of an output delay (flow/bench.py expects them among check_setup's output
# ports without an output delay for that reason).
#   From REF: half a REF period, as the other REF-domain outputs. The sources are named by their clock:
#   synthesis merges locked_seq with gate_en_seq (equal registers of ref_seq), so locked has no flop of
#   its own, and only cp_en_seq, gate_en_seq and locked_seq reach these pins from REF.
set en_outs [get_ports {cp_en gate_en locked}]
set_max_delay 10.0 -ignore_clock_latency -from [get_clocks ref_clk] -to $en_outs
set_false_path -hold -from [get_clocks ref_clk] -to $en_outs
#   From kill: once reference loss is seen, the pump must stop within a fraction of a REF period, and
#   the pump's own limiter bounds the one-sided pulse meanwhile. The ring domain's synchroniser and
#   its samples take most of that time; 2 ns from a kill flop's clock pin to the pins is a small
#   part of it. locked drops with them. kill is the OR of three flops of the ring domain (ring_domain:
#   kill_q, the fast path's; stall, the stall rule's; fb_lost_ref, the FB rule's), each bounded so.
set kill_flops [get_cells {u_ring.kill_q* u_ring.stall* u_ring.fb_lost_ref*}]
set_max_delay 2.0 -ignore_clock_latency -from $kill_flops -to $en_outs
set_false_path -hold -from $kill_flops -to $en_outs
