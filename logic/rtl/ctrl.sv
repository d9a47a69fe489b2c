// ctrl: the unaring controller (synthesisable SystemVerilog for sky130_fd_sc_hd).
// Three clock domains, each with its own reset_sync on rst_n:
//   REF   (ref_clk, 50 MHz): ref_seq: sequencer, band search, calibration, lock detector, watchdogs;
//   ring  (ck4, the ring's CK/4 from the never-reset ckdiv4): ring_domain: reference-loss fast path,
//         stall rule, ref_lost, the reference-loss count where FB is held, the CK/4 counter read by
//         handshake; cleared asynchronously by the REF domain (ring_clr, held in Reset) and
//         released synchronously when CK/4 runs; the reference-loss count's measurement, REF's
//         synchroniser into this domain, the power-on count of REF absence and ref_lost's flop have a
//         reset of their own, from rst_n only;
//   bus   (bus_clk): regs.
// Sources that are edges of their own (REF, FB, and the PFD side's long-pulse flags) drive a toggle
// flop each, cleared by rst_n alone, which event_sync brings into the domain that needs it; FB reaches
// the REF domain as one event every second FB rise (fb_cnt[1]), the ring domain as one every rise. REF
// and FB never sample each other.
// Crossings: levels by sync2, events by toggle + event_sync, the ring domain's count and the bus
// domain's ratio code by a handshake (read on the handshake's event; the count's read has a timeout).
//
// Ports
//   rst_n        in   asynchronous reset, active low, all domains
//   ref_clk      in   REF, 50 MHz reference
//   fb           in   FB, divider output
//   ck4          in   ring CK/4 (ckdiv4)
//   dn           in   PFD DN (level), for the fast path's second guard
//   upl, dnl     in   PFD side: UP (DN) has been high for longer than about 1 ns. The 1 ns comparison is
//                     an analogue delay on the PFD side (not in this RTL): upl rises 1 ns after UP if UP
//                     is still high and falls with UP; dnl likewise. Each rise is one event for the lock
//                     detector; dnl is also a level for the fast path (one synchroniser into CK/4).
//   closed       in   gate CLOSED: 1 once the gate has shut
//   bus_clk, bus_we, bus_addr, bus_wdata[7:0], bus_rdata[7:0]: register port (regs.sv)
//   band[2:0]    out  ring band (0 fastest), REF domain            n[2:0]  ratio code, REF domain
//   ic[2:0]      out  pump code, Icp = 8 uA * (3 + ic)              div_rst divider reset, active high
//   pre          out  1 ties VCTRL to VPRE                          phi     1 raises VPRE to 11/18 VDD
//   cp_en        out  pump enable: REF-domain level AND NOT the ring domain's kill (drops at once)
//   lim          out  1 in Locked: arms the pump's pulse limiter
//   gate_en      out  gate enable: REF-domain level AND NOT the ring domain's kill
//   gate_rst     out  gate reset, held in Reset only (the gate is already shut there)
//   locked       out  1 in Locked: the REF-domain level AND NOT the ring domain's kill, so a lock
//                     declared on the REF edges that follow a loss (before its flags cross) never shows
//   fb_lost, timeout (REF domain), ref_lost (ring domain), ratio_error (bus domain): status, also
//   readable, sticky, at register address 1.
//   cal_error    out  REF domain: a calibration failed (dead ring, no band holds the target, or fc at the
//                     clamped pump code outside 2 MHz +- 30 %); held until rst_n or an accepted ratio
//                     write. Its cause, and the reason of the last exit to Reset, read at address 0.
module ctrl import ctrl_pkg::*; (
  input  logic       rst_n,
  input  logic       ref_clk,
  input  logic       fb,
  input  logic       ck4,
  input  logic       dn,
  input  logic       upl,
  input  logic       dnl,
  input  logic       closed,
  input  logic       bus_clk,
  input  logic       bus_we,
  input  logic       bus_addr,
  input  logic [7:0] bus_wdata,
  output logic [7:0] bus_rdata,
  output logic [2:0] band,
  output logic [2:0] n,
  output logic [2:0] ic,
  output logic       div_rst,
  output logic       pre,
  output logic       phi,
  output logic       cp_en,
  output logic       lim,
  output logic       gate_en,
  output logic       gate_rst,
  output logic       locked,
  output logic       ref_lost,
  output logic       fb_lost,
  output logic       timeout,
  output logic       ratio_error,
  output logic       cal_error
);
  logic ref_rst_n, ring_rst_n, ring_por_n, bus_rst_n, ring_arst_n;
  logic ring_clr, armed, watch, cnt_run, ref_tog, ack_tog, req_tog, fb_tog, upl_tog, dnl_tog;
  logic [1:0] fb_cnt;
  logic kill, stall, gap_tog, done_tog, alive, cp_en_seq, gate_en_seq, locked_seq;
  logic [2:0] why;
  logic [1:0] cal_why;
  logic [9:0] cnt_hold;
  logic [2:0] n_pend;

  // ring domain: cleared by power-on reset or by the REF domain's ring_clr (both asynchronous)
  assign ring_arst_n = rst_n & ~ring_clr;
  reset_sync u_rs_ref  (.clk(ref_clk), .arst_n(rst_n),       .rst_n(ref_rst_n));
  reset_sync u_rs_ring (.clk(ck4),     .arst_n(ring_arst_n), .rst_n(ring_rst_n));
  reset_sync u_rs_ringp(.clk(ck4),     .arst_n(rst_n),       .rst_n(ring_por_n));
  reset_sync u_rs_bus  (.clk(bus_clk), .arst_n(rst_n),       .rst_n(bus_rst_n));

  toggle u_fb_tog  (.clk(fb),  .rst_n(rst_n), .q(fb_tog));
  // REF's toggle for the ring domain, cleared by rst_n alone (not by the REF domain's reset_sync), so
  // that it moves from the first REF edge after rst_n: the ring domain's REF synchroniser (u_ring.u_ref,
  // reset by rst_n only) sees REF in Reset and at reset release, where the power-on count (ring_domain,
  // function 4) flags a reference that never started or stopped there
  toggle u_ref_tog (.clk(ref_clk), .rst_n(rst_n), .q(ref_tog));
  // FB into the REF domain: one event every second FB rise (fb_cnt[1] toggles on every second one). In
  // lock FB's rise sits on REF's sampling edge, so a toggle on every rise could be sampled late in one
  // period and early in the next, and two toggles between two REF samples read as none; two FB periods
  // apart, each toggle is seen once, on the REF edge it precedes or the next
  always_ff @(posedge fb or negedge rst_n)
    if (!rst_n) fb_cnt <= 2'd0;
    else        fb_cnt <= fb_cnt + 2'd1;
  toggle u_upl_tog (.clk(upl), .rst_n(rst_n), .q(upl_tog));
  toggle u_dnl_tog (.clk(dnl), .rst_n(rst_n), .q(dnl_tog));

  ref_seq u_seq (
    .ref_clk(ref_clk), .rst_n(ref_rst_n), .kill_a(kill), .stall_a(stall), .gap_tog_a(gap_tog), .closed_a(closed),
    .alive_a(alive), .fb_tog_a(fb_cnt[1]), .done_tog_a(done_tog), .cnt_hold_a(cnt_hold),
    .upl_tog_a(upl_tog), .dnl_tog_a(dnl_tog), .req_tog_a(req_tog), .n_pend_a(n_pend),
    .band(band), .n(n), .ic(ic), .div_rst(div_rst), .pre(pre), .phi(phi), .cp_en_seq(cp_en_seq),
    .lim(lim), .gate_en_seq(gate_en_seq), .gate_rst(gate_rst), .armed(armed), .watch(watch), .cnt_run(cnt_run),
    .ring_clr(ring_clr), .ack_tog(ack_tog), .locked(locked_seq), .fb_lost(fb_lost),
    .timeout(timeout), .cal_error(cal_error), .why(why), .cal_why(cal_why));

  ring_domain u_ring (
    .ck4(ck4), .rst_n(ring_rst_n), .por_n(ring_por_n), .armed_a(armed), .watch_a(watch), .dn_a(dn), .dnl_a(dnl),
    .ref_tog_a(ref_tog), .fb_tog_a(fb_tog),
    .run_a(cnt_run), .kill(kill), .stall(stall), .ref_lost(ref_lost), .gap_tog(gap_tog), .cnt_hold(cnt_hold),
    .done_tog(done_tog), .alive(alive));

  regs u_regs (
    .bus_clk(bus_clk), .rst_n(bus_rst_n), .we(bus_we), .addr(bus_addr), .wdata(bus_wdata),
    .rdata(bus_rdata), .ack_tog_a(ack_tog), .locked_a(locked), .ref_lost_a(ref_lost),
    .fb_lost_a(fb_lost), .timeout_a(timeout), .band_a(band), .why_a(why), .cal_why_a(cal_why),
    .n_pend(n_pend), .req_tog(req_tog),
    .ratio_error(ratio_error));

  // the fast path: the ring domain's kill (a flop) drops both at once, with no REF edge needed; the
  // lock flag with them
  assign cp_en   = cp_en_seq & ~kill;
  assign gate_en = gate_en_seq & ~kill;
  assign locked  = locked_seq & ~kill;
endmodule
