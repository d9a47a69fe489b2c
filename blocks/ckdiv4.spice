* ckdiv4: never-reset divide-by-4 of the restorer's CK, the logic's ring-domain clock: a stalled divider cannot stop it.
* Two ripple toggle stages, each a true-single-phase-clock (TSPC) flip-flop whose inverted output is its
* own D, then a two-inverter buffer. No reset: a stalled divider or a held reset cannot stop it, and a
* TSPC toggle has no state that fails to divide, so it starts by itself with the clock.
* The kit flop (sky130_fd_sc_hd__dfxbp_1) of the first cut counted the clamp frequency at ss_cold
* but not 2.0 GHz (decks from a source with 30 ps edges outside the benches, not committed; recorded
* with 565b325), too little margin, so this cell of own toggles. CK load about 4 fF (7 fC an edge).
* In the vco bench it sits on every copy's CK and divides correctly in all of them (ck4_failed_copies
* 0), 0.18 to 2.92 GHz, at every corner; from a source with 30 ps edges it counts 1.25 times the clamp
* at ss_cold (2.23 GHz) and 1.5 times it elsewhere (2.27 GHz at ss to 4.37 at ff), the highest ratio
* the bench tries (ck4_fastest_counted_ghz, ck4_margin_pct; vco bench in the CI check of c911fa0).
* CK   in  1.8 V clock from the level restorer (0.18 to 2.92 GHz over the corners; clamp 1.51 to 2.92 GHz)
* OUT  out CK / 4, 1.8 V, drives the logic's clock tree (about 10 fF)
* VDD VSS  1.8 V supply and ground
* Each stage: p-latch (x, a: transparent while its clock is low, a = not D), precharged n-stage
* (b: precharged high while the clock is low, b = D after the rising edge), n-latch output (q = not b
* while the clock is high, held while low); D = q, so q toggles on each rising edge.
.subckt ckdiv4 CK OUT VDD VSS
* ---- stage 1, clocked by CK: q1 = CK / 2
XP11 x1 q1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; p-latch data device, in series with XP12: 1 um each, the sizes that count 1.25 times the clamp at ss_cold (vco bench, above)
XP12 a1 CK x1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; p-latch clock device, 1 um: the CK load (about 4 fF in all)
XN13 a1 q1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; p-latch pull-down, alone (no stack), so half the PMOS stack's width
XP14 b1 CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98  ; precharge of b1 while CK is low: a whole half period for it, so smaller than the stacks
XN15 b1 a1 y1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; evaluate: b1 falls when a1 is high; 1 um in a two-stack, the critical fall after CK rises
XN16 y1 CK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; evaluate foot, clock; as XN15
XP17 q1 b1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38  ; output pull-up: drives stage 2's clock (4 gates), its own D and 5 fF of wire, the heaviest node
XN18 q1 CK z1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; output pull-down, clock; two-stack of 1 um against XP17's 1.4 um
XN19 z1 b1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; output pull-down, data; as XN18
* ---- stage 2, clocked by q1: q2 = CK / 4 (half the speed: same sizes, ample margin)
XP21 x2 q2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; as stage 1
XP22 a2 q1 x2 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; as stage 1
XN23 a2 q2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; as stage 1
XP24 b2 q1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98  ; as stage 1
XN25 b2 a2 y2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; as stage 1
XN26 y2 q1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; as stage 1
XP27 q2 b2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; drives only its own D and the buffer
XN28 q2 q1 z2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; as stage 1
XN29 z2 b2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; as stage 1
* ---- buffer: keeps the clock tree off the dynamic node q2
XPB1 ob q2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; small first inverter (q2 holds its level while q1 is low)
XNB1 ob q2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; half its PMOS: a mid-point trip
XPB2 OUT ob VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; drives about 10 fF of clock tree
XNB2 OUT ob VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; half its PMOS
* ---- wire loads (5 fF on the nets above 100 MHz)
* CK's own wiring across the cell, which the wire-load rule left out (doc/wire_loads.md): CK reaches the clocked gates of two TSPC stages in a small cell; the drawn divide-by-2 carries 2.7 fF on CK to three footers
Cwck CK VSS 3f
Cw1 q1 VSS 5f
Cw2 a1 VSS 5f
Cw3 b1 VSS 5f
Cw4 q2 VSS 5f
Cw5 a2 VSS 5f
Cw6 b2 VSS 5f
Cw7 ob VSS 5f
Cw8 OUT VSS 5f
Cw9 x1 VSS 5f
Cw10 y1 VSS 5f
Cw11 z1 VSS 5f
Cw12 x2 VSS 5f
Cw13 y2 VSS 5f
Cw14 z2 VSS 5f
.ends ckdiv4
