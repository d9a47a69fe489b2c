// ring_domain: the part of ctrl clocked by the ring's CK/4 (ckdiv4, never reset, so a stalled divider
// cannot stop it: DR16). Two functions:
//  1. Reference-loss fast path and stall rule, acting only while the sequencer is in Acquire or
//     Locked (`watch`) and held cleared otherwise, so a ring at its clamp during the band search
//     cannot upset it:
//     - in Locked (`armed`), DN high at DN_HELD_SAMPLES consecutive CK/4 samples (4 to 5 ns apart at
//       0.8 to 1 GHz, about a quarter of a REF period) sets `kill`, which drops cp_en and gate_en at
//       once (DR1, DR15);
//     - in Acquire or Locked, REFLOSS_FB_EVENTS FB events with no REF event between them set
//       `ref_lost` (and `kill`); in Acquire FB runs within 25 % of REF (the divider's frequency
//       check), so three FB events never fall between two REF events there while REF runs;
//     - in Locked, STALL_REF_EVENTS REF events with no FB event between them set `kill` and `stall`
//       (DR16).
//     REF and FB reach this domain as events (toggle + synchroniser); neither samples the other.
//     A REF and an FB event seen in the same CK/4 cycle clear both counts (order unknown).
//  2. The CK/4 counter of the band search and of the divider's frequency check: counts while the
//     sequencer's `cnt_run` (a level, synchronised here) is high; when it falls, the count is copied
//     into `cnt_hold` and `done_tog` toggles. The REF domain reads `cnt_hold` only after that event
//     (handshake), and gives up after its own timeout if this clock is dead.
//  Also `alive`: the top bit of a free counter, which the REF-domain watchdog watches for this clock.
module ring_domain import ctrl_pkg::*; (
  input  logic       ck4,       // ring CK/4 (ckdiv4), 200 to 325 MHz
  input  logic       rst_n,     // this domain's reset (reset_sync: async assert, sync release)
  input  logic       armed_a,   // REF domain level: sequencer in Locked
  input  logic       watch_a,   // REF domain level: sequencer in Acquire or Locked
  input  logic       dn_a,      // PFD DN, asynchronous level
  input  logic       ref_tog_a, // REF domain: toggles on every REF edge
  input  logic       fb_tog_a,  // FB domain: toggles on every FB rising edge
  input  logic       run_a,     // REF domain level: count window open
  output logic       kill,      // 1: cp_en and gate_en forced low (ctrl's output AND)
  output logic       stall,     // 1: kill came from the stall rule
  output logic       ref_lost,  // 1: reference lost (live; cleared when the sequencer leaves Locked)
  output logic [9:0] cnt_hold,  // last window's count (stable between done events)
  output logic       done_tog,  // toggles when cnt_hold has been loaded
  output logic       alive      // top bit of a free counter: toggles every 2^(ALIVE_BITS-1) cycles
);
  logic armed, watch, dn_s, ref_ev, fb_ev, run_s, run_prev;
  sync2      u_armed (.clk(ck4), .rst_n(rst_n), .d(armed_a),   .q(armed));
  sync2      u_watch (.clk(ck4), .rst_n(rst_n), .d(watch_a),   .q(watch));
  sync2      u_dn    (.clk(ck4), .rst_n(rst_n), .d(dn_a),      .q(dn_s));
  event_sync u_ref   (.clk(ck4), .rst_n(rst_n), .tog(ref_tog_a), .ev(ref_ev));
  event_sync u_fb    (.clk(ck4), .rst_n(rst_n), .tog(fb_tog_a),  .ev(fb_ev));
  sync2      u_run   (.clk(ck4), .rst_n(rst_n), .d(run_a),     .q(run_s));

  // ---- 1. fast path and stall rule (Locked), reference loss (Acquire and Locked)
  logic [1:0] fb_since_ref;    // FB events since the last REF event (saturates at 3)
  logic [1:0] ref_since_fb;    // REF events since the last FB event (saturates at 3)
  localparam int HB = DN_HELD_SAMPLES - 1;
  logic [HB-1:0] dn_prev;      // the previous DN_HELD_SAMPLES - 1 samples of DN
  logic          dn_held;      // DN high at DN_HELD_SAMPLES consecutive samples
  assign dn_held = dn_s & (&dn_prev);
  always_ff @(posedge ck4 or negedge rst_n)
    if (!rst_n) begin
      dn_prev      <= '0;
      fb_since_ref <= 2'd0;
      ref_since_fb <= 2'd0;
      kill         <= 1'b0;
      stall        <= 1'b0;
      ref_lost     <= 1'b0;
    end else if (!watch && !armed) begin
      dn_prev      <= '0;
      fb_since_ref <= 2'd0;
      ref_since_fb <= 2'd0;
      kill         <= 1'b0;
      stall        <= 1'b0;
      ref_lost     <= 1'b0;
    end else begin
      dn_prev <= HB'({dn_prev, dn_s});
      if (ref_ev && fb_ev) begin
        fb_since_ref <= 2'd0;
        ref_since_fb <= 2'd0;
      end else if (ref_ev) begin
        fb_since_ref <= 2'd0;
        if (ref_since_fb != 2'd3) ref_since_fb <= ref_since_fb + 2'd1;
        if (armed && 32'(ref_since_fb) == STALL_REF_EVENTS - 1) begin
          kill  <= 1'b1;
          stall <= 1'b1;
        end
      end else if (fb_ev) begin
        ref_since_fb <= 2'd0;
        if (fb_since_ref != 2'd3) fb_since_ref <= fb_since_ref + 2'd1;
        if (32'(fb_since_ref) == REFLOSS_FB_EVENTS - 1) begin
          kill     <= 1'b1;
          ref_lost <= 1'b1;
        end
      end
      if (armed && dn_held) kill <= 1'b1;
    end

  // ---- 2. the counter read by handshake
  // The count runs at CK/4 of the ring at its clamp (a band-search count, or a runaway in Acquire), so
  // it is built for that rate: two 5-bit halves, with registered flags for "the low half is all ones",
  // "the high half is all ones" and "the count is 10'h3ff". While the window stays open the low half
  // steps unless the count is saturated, and the high half steps when the low half is all ones and
  // it is not; a bit toggles when its half steps and every lower bit of the half is 1. So no carry or
  // compare spans more than 5 bits, and run_s, the window's synchronised level, which reaches every
  // register of the count, comes last: it only enables them (and run_prev chooses the first edge's
  // load). It counts exactly as a 10-bit count that is 1 at the window's first edge, steps on every
  // later edge while run_s is high and saturates at 10'h3ff.
  logic [4:0] cnt_lo, cnt_hi;
  logic       lo_full, hi_full, cnt_sat;      // registered: cnt_lo == 5'h1f, cnt_hi == 5'h1f, both
  logic [4:0] lo_carry, hi_carry;             // bit i: every bit of the half below i is 1
  logic [4:0] lo_next, hi_next;               // the halves one step on (saturating)
  logic       hi_step, lo_full_next, hi_full_next;
  assign lo_carry     = {&cnt_lo[3:0], &cnt_lo[2:0], &cnt_lo[1:0], cnt_lo[0], 1'b1};
  assign hi_carry     = {&cnt_hi[3:0], &cnt_hi[2:0], &cnt_hi[1:0], cnt_hi[0], 1'b1};
  assign hi_step      = lo_full & ~hi_full;   // the low half wraps (and the count is not saturated)
  assign lo_next      = cnt_lo ^ ({5{~cnt_sat}} & lo_carry);
  assign hi_next      = cnt_hi ^ ({5{hi_step}} & hi_carry);
  assign lo_full_next = cnt_sat ? lo_full : cnt_lo == 5'h1e;
  assign hi_full_next = hi_step ? cnt_hi == 5'h1e : hi_full;
  always_ff @(posedge ck4 or negedge rst_n)
    if (!rst_n) begin
      run_prev <= 1'b0;
      cnt_lo   <= 5'd0;
      cnt_hi   <= 5'd0;
      lo_full  <= 1'b0;
      hi_full  <= 1'b0;
      cnt_sat  <= 1'b0;
      cnt_hold <= 10'd0;
      done_tog <= 1'b0;
    end else begin
      run_prev <= run_s;
      if (run_s) begin                                           // window open: count
        cnt_lo  <= run_prev ? lo_next : 5'd1;                    // its first edge counts 1
        cnt_hi  <= run_prev ? hi_next : 5'd0;
        lo_full <= run_prev & lo_full_next;
        hi_full <= run_prev & hi_full_next;
        cnt_sat <= run_prev & lo_full_next & hi_full_next;
      end
      if (!run_s && run_prev) begin                              // window closed: publish
        cnt_hold <= {cnt_hi, cnt_lo};
        done_tog <= ~done_tog;
      end
    end

  // ---- the alive bit for the REF-domain watchdog of this clock
  logic [ALIVE_BITS-1:0] alive_cnt;
  always_ff @(posedge ck4 or negedge rst_n)
    if (!rst_n) alive_cnt <= '0;
    else        alive_cnt <= alive_cnt + 1'b1;
  assign alive = alive_cnt[ALIVE_BITS-1];
endmodule
