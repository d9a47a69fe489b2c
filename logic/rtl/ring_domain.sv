// ring_domain: the part of ctrl clocked by the ring's CK/4 (ckdiv4, never reset, so a stalled divider
// cannot stop it). Three functions:
//  1. Reference-loss fast path and stall rule, acting only while the sequencer is in Acquire or
//     Locked (`watch`) and held cleared otherwise, so a ring at its clamp during the band search
//     cannot upset it:
//     - in Locked (`armed`), DNL (the PFD side's flag: DN held over about 1 ns) through one
//       synchroniser sets `kill`, which drops cp_en and gate_en at once: DNL's first flop, then `kill`
//       itself as the second stage, so the cut comes 1 to 2 CK/4 cycles after DNL rises; as a second
//       guard, DN high at DN_HELD_SAMPLES consecutive CK/4 samples after its own two-flop synchroniser
//       also sets `kill`;
//     - in Acquire or Locked, REFLOSS_FB_EVENTS FB events with no REF event between them set
//       `ref_lost` (and `kill`); in Acquire FB runs within 25 % of REF (the divider's frequency
//       check), so three FB events never fall between two REF events there while REF runs;
//     - in Locked and not already cut, STALL_REF_EVENTS REF events with no FB event between them set
//       `kill` and `stall`; after a reference loss has cut (`kill`), a slowed ring's FB is not
//       taken for a stalled divider when REF returns.
//     REF and FB reach this domain as events (toggle + synchroniser); neither samples the other.
//     A REF and an FB event seen in the same CK/4 cycle clear both counts (order unknown).
//  2. The CK/4 counter of the band search and of the divider's frequency check: counts while the
//     sequencer's `cnt_run` (a level, synchronised here) is high; when it falls, the count is copied
//     into `cnt_hold` and `done_tog` toggles. The REF domain reads `cnt_hold` only after that event
//     (handshake), and gives up after its own timeout if this clock is dead.
//  3. Reference loss by the ring's own count, in every state from Settle on (the
//     measurement has its own reset from rst_n, but a measurement made before this domain was last
//     cleared is not used, since Reset's preset moves the ring): the
//     CK/4 count over RING_AVG_PERIODS = 7 REF periods (c7) and the count since the last REF event,
//     started at SYNC_CK4 for the cycles the REF edge spends in its toggle and synchroniser and the
//     flag's own flop. The count since passing c7 / 2 (3.5 REF periods) sets `gap_lost`, which is
//     ref_lost; passing c7 / 4 + SYNC_CK4 - 1 (a REF edge missing, 1.75 periods) sets `gap_on` and
//     toggles `gap_tog`, an event the sequencer reads however short the gap (a count or a wait that
//     spans a gap is discarded); in Acquire and Locked gap_on sets `kill`. In Acquire the pump runs unlimited, so the DN held after the last FB edge
//     slows the ring by up to a quarter until that cut, and this count and the FB rule with it
//     (about 0.45 REF periods at N = 16): there, once a gap is seen, the count since passing
//     c7 / 4 + c7 / 8 (2.625 periods) also sets `gap_lost`, so the flag stays within 4 periods.
//     Where FB runs (Acquire, Locked) these rules also wait for two FB events with no REF event, so
//     a ring whose frequency moves fast in Acquire (from a preset, or after a long loss) cannot trip
//     them on its own. gap_on and gap_lost say that REF is missing now: each clears when a REF event
//     arrives.
//     A window of seven periods that spans a gap is not used.
//  Also `alive`: the top bit of a free counter, which the REF-domain watchdog watches for this clock.
//  Every path here is one flop to the next through a small counter, a shift or a compare against a
//  registered value (the domain is timed at the ring's clamp).
module ring_domain import ctrl_pkg::*; (
  input  logic       ck4,       // ring CK/4 (ckdiv4), 200 to 325 MHz
  input  logic       rst_n,     // this domain's reset (reset_sync: async assert, sync release)
  input  logic       por_n,     // reset by rst_n only (reset_sync): the measurement of function 3
  input  logic       armed_a,   // REF domain level: sequencer in Locked
  input  logic       watch_a,   // REF domain level: sequencer in Acquire or Locked
  input  logic       dn_a,      // PFD DN, asynchronous level
  input  logic       dnl_a,     // PFD side's DNL (DN held over about 1 ns), asynchronous level
  input  logic       ref_tog_a, // REF domain: toggles on every REF edge
  input  logic       fb_tog_a,  // FB domain: toggles on every FB rising edge
  input  logic       run_a,     // REF domain level: count window open
  output logic       kill,      // 1: cp_en and gate_en forced low (ctrl's output AND)
  output logic       stall,     // 1: kill came from the stall rule
  output logic       ref_lost,  // 1: reference lost (live: the FB rule's flag, cleared when the sequencer
                                //    leaves Acquire and Locked, or function 3's, cleared by a REF event)
  output logic       gap_tog,   // toggles when function 3 finds a REF edge missing (an event)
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
  logic       dnl_meta;        // DNL's synchroniser, first stage (kill is its second)
  logic       fb_lost_ref;     // the FB rule's ref_lost
  logic       gap_lost;        // function 3's ref_lost
  logic       gap_on;          // function 3: a REF edge is missing now
  assign ref_lost = fb_lost_ref | gap_lost;
  logic [1:0] fb_since_ref;    // FB events since the last REF event (saturates at 3)
  logic [1:0] ref_since_fb;    // REF events since the last FB event (saturates at 3)
  localparam int HB = DN_HELD_SAMPLES - 1;
  logic [HB-1:0] dn_prev;      // the previous DN_HELD_SAMPLES - 1 samples of DN
  logic          dn_held;      // DN high at DN_HELD_SAMPLES consecutive samples
  assign dn_held = dn_s & (&dn_prev);
  always_ff @(posedge ck4 or negedge rst_n)
    if (!rst_n) begin
      dn_prev      <= '0;
      dnl_meta     <= 1'b0;
      fb_since_ref <= 2'd0;
      ref_since_fb <= 2'd0;
      kill         <= 1'b0;
      stall        <= 1'b0;
      fb_lost_ref  <= 1'b0;
    end else if (!watch && !armed) begin
      dn_prev      <= '0;
      dnl_meta     <= 1'b0;
      fb_since_ref <= 2'd0;
      ref_since_fb <= 2'd0;
      kill         <= 1'b0;
      stall        <= 1'b0;
      fb_lost_ref  <= 1'b0;
    end else begin
      dn_prev  <= HB'({dn_prev, dn_s});
      dnl_meta <= dnl_a;
      if (ref_ev && fb_ev) begin
        fb_since_ref <= 2'd0;
        ref_since_fb <= 2'd0;
      end else if (ref_ev) begin
        fb_since_ref <= 2'd0;
        if (ref_since_fb != 2'd3) ref_since_fb <= ref_since_fb + 2'd1;
        if (armed && !kill && 32'(ref_since_fb) == STALL_REF_EVENTS - 1) begin
          kill  <= 1'b1;
          stall <= 1'b1;
        end
      end else if (fb_ev) begin
        ref_since_fb <= 2'd0;
        if (fb_since_ref != 2'd3) fb_since_ref <= fb_since_ref + 2'd1;
        if (32'(fb_since_ref) == REFLOSS_FB_EVENTS - 1) begin
          kill        <= 1'b1;
          fb_lost_ref <= 1'b1;
        end
      end
      if (armed && dnl_meta) kill <= 1'b1;
      if (armed && dn_held) kill <= 1'b1;
      if (watch && gap_on) kill <= 1'b1;                // a REF edge missing: the pump stops at once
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

  // ---- 3. reference loss by the ring's own count: the measurement (reset by rst_n only; a window
  // and the thresholds are dropped when this domain is cleared, since Reset's preset moves the ring)
  logic [2:0] ref_k;           // REF events in the current window, 0 .. RING_AVG_PERIODS - 1
  logic [6:0] acc;             // CK/4 cycles since the window's first event (saturates)
  logic       win_bad;         // the window spans a gap, or this domain was cleared in it: not used
  logic [6:0] since;           // SYNC_CK4 + CK/4 cycles since the last REF event (saturates)
  logic       c7_ok;           // thresholds hold a measurement
  logic [5:0] thr_lost;        // c7 / 2: 3.5 REF periods
  logic [5:0] thr_gap;         // c7 / 4 + SYNC_CK4 - 1: 1.75 REF periods from the event
  logic [5:0] thr_acq;         // c7 / 4 + c7 / 8: 2.625 REF periods (Acquire, after a gap)
  logic       fb_two;          // where FB runs (Acquire, Locked): two FB events since the last REF event
  logic       over_lost, over_gap;
  assign fb_two    = !watch || (fb_since_ref >= 2'd2);
  assign over_gap  = c7_ok && fb_two && (since > 7'(thr_gap));
  assign over_lost = c7_ok && fb_two && ((since > 7'(thr_lost)) || (watch && !armed && gap_on && since > 7'(thr_acq)));
  always_ff @(posedge ck4 or negedge por_n)
    if (!por_n) begin
      ref_k    <= 3'd0;
      acc      <= 7'd0;
      win_bad  <= 1'b1;
      since    <= 7'(SYNC_CK4);
      c7_ok    <= 1'b0;
      thr_lost <= 6'd0;
      thr_gap  <= 6'd0;
      thr_acq  <= 6'd0;
    end else begin
      // while this domain is held cleared (rst_n, from ring_clr) the count since waits at its start
      if (ref_ev || !rst_n) since <= 7'(SYNC_CK4);
      else if (since != '1) since <= since + 7'd1;
      if (!rst_n) c7_ok <= 1'b0;
      if (ref_ev && 32'(ref_k) == RING_AVG_PERIODS - 1) begin
        // the window's seventh period ends: its count gives the thresholds, unless it spans a gap
        if (!win_bad && acc != '1) begin
          thr_lost <= acc[6:1];
          thr_gap  <= 6'(acc[6:2]) + 6'(SYNC_CK4 - 1);
          thr_acq  <= 6'(acc[6:2]) + 6'(acc[6:3]);
          c7_ok    <= 1'b1;
        end
        ref_k   <= 3'd0;
        acc     <= 7'd1;
        win_bad <= !rst_n;
      end else begin
        if (ref_ev) ref_k <= ref_k + 3'd1;
        if (acc != '1) acc <= acc + 7'd1;
        if (over_gap || !rst_n) win_bad <= 1'b1;
      end
    end

  // ---- 3. the flags: gap_on and gap_lost say REF is missing now, and clear when a REF event arrives;
  // each gap is also one event for the REF domain (gap_tog, reset by rst_n only, so that clearing this
  // domain makes no event), which it reads on the REF edges after the gap, however short the gap was
  always_ff @(posedge ck4 or negedge rst_n)
    if (!rst_n) begin
      gap_on   <= 1'b0;
      gap_lost <= 1'b0;
    end else if (ref_ev) begin
      gap_on   <= 1'b0;
      gap_lost <= 1'b0;
    end else begin
      if (over_gap)  gap_on   <= 1'b1;
      if (over_lost) gap_lost <= 1'b1;
    end
  always_ff @(posedge ck4 or negedge por_n)
    if (!por_n)                              gap_tog <= 1'b0;
    else if (over_gap && !gap_on && !ref_ev) gap_tog <= ~gap_tog;
endmodule
