// ring_domain: the part of ctrl clocked by the ring's CK/4 (ckdiv4, never reset, so a stalled divider
// cannot stop it). Four functions (the fourth, the power-on count of REF absence, at the end):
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
//  registered value (the domain is timed at the ring's clamp), and the REF and FB events, which reach
//  many registers, come last on each path.
module ring_domain import ctrl_pkg::*; (
  input  logic       ck4,       // ring CK/4 (ckdiv4), 200 to 325 MHz
  input  logic       rst_n,     // this domain's reset (reset_sync: async assert, sync release)
  input  logic       por_n,     // reset by rst_n only (reset_sync): the measurement of function 3
  input  logic       armed_a,   // REF domain level: sequencer in Locked
  input  logic       watch_a,   // REF domain level: sequencer in Acquire or Locked
  input  logic       dn_a,      // PFD DN, asynchronous level
  input  logic       dnl_a,     // PFD side's DNL (DN held over about 1 ns), asynchronous level
  input  logic       ref_tog_a, // toggles on every REF edge (ctrl's u_ref_tog, cleared by rst_n only)
  input  logic       fb_tog_a,  // FB domain: toggles on every FB rising edge
  input  logic       run_a,     // REF domain level: count window open
  output logic       kill,      // 1: cp_en and gate_en forced low (ctrl's output AND)
  output logic       stall,     // 1: kill came from the stall rule
  output logic       ref_lost,  // 1: reference lost (live: the FB rule's flag, cleared when the sequencer
                                //    leaves Acquire and Locked, or function 3's or 4's, cleared by a REF
                                //    event); reset by rst_n only, so it may hold its last value while
                                //    CK/4 is stopped, until CK/4 runs again
  output logic       gap_tog,   // toggles when function 3 or 4 finds a REF edge missing (an event)
  output logic [9:0] cnt_hold,  // last window's count (stable between done events)
  output logic       done_tog,  // toggles when cnt_hold has been loaded
  output logic       alive      // top bit of a free counter: toggles every 2^(ALIVE_BITS-1) cycles
);
  logic armed, watch, dn_s, ref_ev, fb_ev, run_s, run_prev;
  logic ref_s, ref_last_b, ref_ev_b;
  sync2      u_armed (.clk(ck4), .rst_n(rst_n), .d(armed_a),   .q(armed));
  sync2      u_watch (.clk(ck4), .rst_n(rst_n), .d(watch_a),   .q(watch));
  sync2      u_dn    (.clk(ck4), .rst_n(rst_n), .d(dn_a),      .q(dn_s));
  event_sync u_ref   (.clk(ck4), .rst_n(por_n), .tog(ref_tog_a), .ev(ref_ev), .s(ref_s));
  event_sync u_fb    (.clk(ck4), .rst_n(rst_n), .tog(fb_tog_a),  .ev(fb_ev), .s());
  sync2      u_run   (.clk(ck4), .rst_n(rst_n), .d(run_a),     .q(run_s));
  // The REF event reaches about twenty registers here, and at the ring's clamp it has only a few
  // cells' time after its XOR, so it is also made from a second copy of u_ref's last sample (ref_ev_b,
  // equal to ref_ev on every cycle): ref_ev serves function 3's measurement, ref_ev_b the rules of
  // function 1 and function 3's flags. The AND with rst_n changes nothing (the flop is held reset
  // while rst_n is low); it keeps synthesis from merging the copy with u_ref's.
  always_ff @(posedge ck4 or negedge rst_n)
    if (!rst_n) ref_last_b <= 1'b0;
    else        ref_last_b <= ref_s && rst_n;
  assign ref_ev_b = ref_s ^ ref_last_b;

  // ---- 1. fast path and stall rule (Locked), reference loss (Acquire and Locked)
  logic       dnl_meta;        // DNL's synchroniser, first stage (kill is its second)
  logic       fb_lost_ref;     // the FB rule's ref_lost
  logic       gap_lost;        // function 3's ref_lost
  logic       gap_on;          // function 3: a REF edge is missing now
  logic       fb_lost_d, gap_lost_d;   // their next states: ref_lost is a flop of its own, their OR
  logic       po_lost_d;               // function 4's next state (ref_lost's third term)
  logic       po_lost;                 // function 4's flag
  logic [1:0] po_nev;                  // function 4: REF events since rst_n (saturates at 2)
  logic [4:0] po_pc, po_pm, po_thr, po_pd;   // function 4's counts (below)
  logic       ref_last_p, ref_ev_p;    // function 4's own copy of the REF event (below)
  logic [1:0] fb_since_ref;    // FB events since the last REF event (saturates at 3)
  logic [1:0] ref_since_fb;    // REF events since the last FB event (saturates at 3)
  localparam int HB = DN_HELD_SAMPLES - 1;
  logic [HB-1:0] dn_prev;      // the previous DN_HELD_SAMPLES - 1 samples of DN
  logic          dn_held;      // DN high at DN_HELD_SAMPLES consecutive samples
  assign dn_held = dn_s & (&dn_prev);
  // The next states take the events last: each is a choice, by the REF and FB events, between terms of
  // registered signals (the events are their synchronisers' XOR, and reach many registers here).
  logic       clr;             // the rules are held cleared: neither Acquire nor Locked
  logic [1:0] fsr_inc, rsf_inc;
  logic       set_stall;       // with a REF event alone: the stall rule fires
  logic       set_fb;          // with an FB event alone: the FB rule fires
  logic       kill_base;       // kill_q held or set without an event
  logic       kill_q;          // the fast path's flop (DNL's second stage), with DN held and gap_on
  assign clr       = !watch && !armed;
  assign fsr_inc   = (fb_since_ref == 2'd3) ? 2'd3 : fb_since_ref + 2'd1;
  assign rsf_inc   = (ref_since_fb == 2'd3) ? 2'd3 : ref_since_fb + 2'd1;
  assign set_stall = armed && !kill && 32'(ref_since_fb) == STALL_REF_EVENTS - 1;
  assign set_fb    = 32'(fb_since_ref) == REFLOSS_FB_EVENTS - 1;
  assign kill_base = kill_q
                     || (armed && dnl_meta)    // DNL through its synchroniser: the fast path
                     || (armed && dn_held)     // DN held: its second guard
                     || (watch && gap_on);     // a REF edge missing: the pump stops at once
  // kill is the OR of three flops, each set and cleared by !clr on the same edges: kill_q (the rules
  // without an event), stall (the stall rule, with a REF event) and fb_lost_ref (the FB rule, with an
  // FB event). One kill flop with all of them (kill <= !clr && (kill || kill_base's terms || the stall
  // rule || the FB rule)) would hold the same value on every cycle, but its input would take the
  // events' XOR and their choice after a flop's clock-to-output; at the ring's clamp with the slow
  // cells at -40 C (flow/ctrl.sdc, the cold corner) that missed setup by 0.737 ns. kill_q's input is
  // a few gates of registered terms; the events stay on stall's and fb_lost_ref's own inputs, where
  // they were already. Each of the three only rises until the rules are cleared, when all three fall
  // on one edge, so the OR makes no pulse into ctrl's outputs or the REF domain's synchroniser.
  assign kill = kill_q || stall || fb_lost_ref;
  always_ff @(posedge ck4 or negedge rst_n)
    if (!rst_n) begin
      dn_prev      <= '0;
      dnl_meta     <= 1'b0;
      fb_since_ref <= 2'd0;
      ref_since_fb <= 2'd0;
      kill_q       <= 1'b0;
      stall        <= 1'b0;
    end else begin
      dn_prev      <= clr ? '0 : HB'({dn_prev, dn_s});
      dnl_meta     <= !clr && dnl_a;
      fb_since_ref <= (clr || ref_ev_b) ? 2'd0 : fb_ev ? fsr_inc : fb_since_ref;   // a REF and an FB event
      ref_since_fb <= (clr || fb_ev)  ? 2'd0 : ref_ev_b ? rsf_inc : ref_since_fb;  // together clear both
      kill_q       <= !clr && kill_base;
      stall        <= !clr && (stall || (ref_ev_b && !fb_ev && set_stall));
    end

  // the FB rule's flag: set with kill by the REFLOSS_FB_EVENTS-th FB event, cleared with the rules.
  // ref_lost leaves the block with half a CK/4 period to its pin (flow/ctrl.sdc), so it is a flop of
  // its own rather than an OR after two: the OR of the next states of fb_lost_ref and gap_lost.
  assign fb_lost_d = !clr && (fb_lost_ref || (fb_ev && !ref_ev_b && set_fb));
  always_ff @(posedge ck4 or negedge rst_n)
    if (!rst_n) fb_lost_ref <= 1'b0;
    else        fb_lost_ref <= fb_lost_d;
  // ref_lost = fb_lost_ref | gap_lost | po_lost, from one flop, reset by rst_n only (function 4 flags
  // while this domain is held cleared; the other two next states are 0 then)
  always_ff @(posedge ck4 or negedge por_n)
    if (!por_n) ref_lost <= 1'b0;
    else        ref_lost <= fb_lost_d || gap_lost_d || po_lost_d;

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
  // Each rule compares the count since the last REF event (`since`: SYNC_CK4 at the event, one more
  // every CK/4 cycle) with a threshold held between windows. At the ring's clamp a 7-bit compare
  // does not fit in a CK/4 cycle after the REF event's own synchroniser, and the event reaches every
  // register here, so every path from the event is a choice between registered terms:
  //  - each compare "since > threshold" is a registered flag, held inverted (le_*: since <=
  //    threshold): at the REF event that restarts the count it is SYNC_CK4 <= threshold (hi_*, kept
  //    with the threshold); on later cycles it clears on the cycle after the count equals the
  //    threshold (e_*) and stays clear until the next restart. Every threshold is below 64 and a flag
  //    once cleared holds, so the count keeps six bits and wraps;
  //  - "the count equals the threshold" is itself registered (eqm_*), from a count one ahead (sp,
  //    since + 1), which restarts one cycle after the event (restart_d, at SYNC_CK4 + 2); on the two
  //    cycles after a restart, before eqm_* holds, it is taken from eq4_* and eq5_* ("the threshold
  //    equals SYNC_CK4", "... SYNC_CK4 + 1"), kept with the thresholds;
  //  - the window's count wraps, with a registered flag (acc_sat) for the saturation that voids the
  //    window, and restarts one cycle after the window's end (win_end_d), at 2;
  //  - the thresholds and the flags that come from them (q_*, g_*, h_*, e4_*) are registered from
  //    the window's count on every cycle; the thresholds, hi_*, eq4_* and eq5_* load from them on the
  //    cycle after a window's end whose count is used (thr_new), and on that cycle the flags that
  //    are read come from h_* and e4_*, and c7_ok counts as set; the restart at the window's end
  //    itself takes g_*, the flags of the count on that cycle;
  //  - registers whose reset value is 1 are held inverted (sp_x, le_*, hi_*, win_ok): the kit's flops
  //    with a set are slower.
  // So ref_lost, gap_on and gap_tog change on the same CK/4 edges as with a 7-bit saturating count
  // compared with each threshold directly.
  localparam logic [5:0] SP0 = 6'(SYNC_CK4 + 1);   // sp at por_n: the count since is SYNC_CK4
  function automatic logic [5:0] gap_of(input logic [6:0] c);   // c7 / 4 + SYNC_CK4 - 1
    return 6'(c[6:2]) + 6'(SYNC_CK4 - 1);
  endfunction
  function automatic logic [5:0] acq_of(input logic [6:0] c);   // c7 / 4 + c7 / 8
    return 6'(c[6:2]) + 6'(c[6:3]);
  endfunction
  logic [2:0] ref_k;           // REF events in the current window, 0 .. RING_AVG_PERIODS - 1
  logic       k_last;          // registered: ref_k == RING_AVG_PERIODS - 1
  logic [6:0] acc;             // CK/4 cycles since the window's first event (wraps; acc_sat marks 127)
  logic       acc_sat;         // registered: the window has counted 127 cycles or more
  logic       win_ok;          // the window spans no gap, and this domain was not cleared in it
  logic       win_end_d;       // the window ended on the last edge: acc restarts
  logic [5:0] sp_x;            // sp XOR SP0 (0 at por_n)
  logic [5:0] sp;              // the count since + 1 (wraps), but on the cycle after a restart
  logic       restart_d;       // the count since restarted on the last edge: it is SYNC_CK4 now
  logic       restart_dd;      // ... on the edge before: it is SYNC_CK4 + 1 now, unless restart_d
  logic       c7_ok;           // thresholds hold a measurement
  logic       thr_new;         // the window ended on the last edge with a count that is used
  logic [5:0] thr_lost;        // c7 / 2: 3.5 REF periods
  logic [5:0] thr_gap;         // c7 / 4 + SYNC_CK4 - 1: 1.75 REF periods from the event
  logic [5:0] thr_acq;         // c7 / 4 + c7 / 8: 2.625 REF periods (Acquire, after a gap)
  logic [5:0] q_lost, q_gap, q_acq;         // each threshold of the count on the last cycle
  logic       g_lost, g_gap, g_acq;         // SYNC_CK4 <= each threshold of the count on this cycle
  logic       h_lost, h_gap, h_acq;         // ... of the count on the last cycle
  logic       e4_lost, e4_gap, e4_acq;      // SYNC_CK4 == each threshold of the count on the last cycle
  logic       le_lost, le_gap, le_acq;      // the count since <= thr_lost, thr_gap, thr_acq
  logic       hi_lost, hi_gap, hi_acq;      // SYNC_CK4 <= thr_lost, thr_gap, thr_acq
  logic       eqm_lost, eqm_gap, eqm_acq;   // registered: sp == thr_* on the last cycle
  logic       eq4_lost, eq4_gap, eq4_acq;   // thr_* == SYNC_CK4
  logic       eq5_lost, eq5_gap, eq5_acq;   // thr_* == SYNC_CK4 + 1
  logic       hi_lost_q, hi_gap_q, hi_acq_q;      // hi_*, from h_* on thr_new
  logic       eq4_lost_q, eq4_gap_q, eq4_acq_q;   // eq4_*, from e4_* on thr_new
  logic       e_lost, e_gap, e_acq;         // the count since equals its threshold this cycle
  logic       w_rdy, win_end, upd, restart, c7_on, fb_two, over_lost, over_gap;
  logic [6:0] acc_1;
  assign acc_1       = acc + 7'd1;   // the count on the next cycle (but where it restarts)
  assign sp          = sp_x ^ SP0;
  assign w_rdy       = k_last && win_ok && !acc_sat;            // the next REF event ends a used window
  assign win_end     = ref_ev && k_last;                        // the window's seventh period ends
  assign upd         = ref_ev && w_rdy;                         // ... and its count gives the thresholds
  assign restart     = ref_ev || !rst_n;   // the count since restarts (and waits while this domain is held cleared)
  assign c7_on       = c7_ok || thr_new;
  assign hi_lost_q   = thr_new ? h_lost : hi_lost;
  assign hi_gap_q    = thr_new ? h_gap  : hi_gap;
  assign hi_acq_q    = thr_new ? h_acq  : hi_acq;
  assign eq4_lost_q  = thr_new ? e4_lost : eq4_lost;
  assign eq4_gap_q   = thr_new ? e4_gap  : eq4_gap;
  assign eq4_acq_q   = thr_new ? e4_acq  : eq4_acq;
  assign e_lost      = restart_d ? eq4_lost_q : restart_dd ? eq5_lost : eqm_lost;
  assign e_gap       = restart_d ? eq4_gap_q  : restart_dd ? eq5_gap  : eqm_gap;
  assign e_acq       = restart_d ? eq4_acq_q  : restart_dd ? eq5_acq  : eqm_acq;
  assign fb_two      = !watch || fb_since_ref[1];               // fb_since_ref >= 2
  assign over_gap    = c7_on && fb_two && !le_gap;
  assign over_lost   = c7_on && fb_two && (!le_lost || (watch && !armed && gap_on && !le_acq));
  always_ff @(posedge ck4 or negedge por_n)
    if (!por_n) begin
      ref_k      <= 3'd0;
      k_last     <= 1'b0;
      acc        <= 7'd0;
      acc_sat    <= 1'b0;
      win_ok     <= 1'b0;
      win_end_d  <= 1'b0;
      sp_x       <= 6'd0;
      restart_d  <= 1'b0;
      restart_dd <= 1'b0;
      c7_ok      <= 1'b0;
      thr_new    <= 1'b0;
      thr_lost   <= 6'd0;
      thr_gap    <= 6'd0;
      thr_acq    <= 6'd0;
      q_lost     <= 6'd0;
      q_gap      <= 6'd0;
      q_acq      <= 6'd0;
      g_lost     <= 1'b0;
      g_gap      <= 1'b0;
      g_acq      <= 1'b0;
      h_lost     <= 1'b0;
      h_gap      <= 1'b0;
      h_acq      <= 1'b0;
      e4_lost    <= 1'b0;
      e4_gap     <= 1'b0;
      e4_acq     <= 1'b0;
      hi_lost    <= 1'b0;      // thresholds 0: SYNC_CK4 > each (SYNC_CK4 > 0)
      hi_gap     <= 1'b0;
      hi_acq     <= 1'b0;
      le_lost    <= 1'b0;
      le_gap     <= 1'b0;
      le_acq     <= 1'b0;
      eqm_lost   <= 1'b0;      // sp = SYNC_CK4 + 1, thresholds 0
      eqm_gap    <= 1'b0;
      eqm_acq    <= 1'b0;
      eq4_lost   <= 1'b0;
      eq4_gap    <= 1'b0;
      eq4_acq    <= 1'b0;
      eq5_lost   <= 1'b0;
      eq5_gap    <= 1'b0;
      eq5_acq    <= 1'b0;
    end else begin
      // the count since, one ahead, and its compares
      restart_d  <= restart;
      restart_dd <= restart_d;
      sp_x       <= restart_d ? 6'(SYNC_CK4 + 2) ^ SP0 : (sp + 6'd1) ^ SP0;
      eqm_lost   <= sp == thr_lost;
      eqm_gap    <= sp == thr_gap;
      eqm_acq    <= sp == thr_acq;
      if (ref_ev) begin
        le_lost  <= w_rdy ? g_lost : hi_lost_q;
        le_gap   <= w_rdy ? g_gap  : hi_gap_q;
        le_acq   <= w_rdy ? g_acq  : hi_acq_q;
      end else if (!rst_n) begin
        le_lost  <= hi_lost_q;
        le_gap   <= hi_gap_q;
        le_acq   <= hi_acq_q;
      end else begin
        le_lost  <= le_lost && !e_lost;
        le_gap   <= le_gap  && !e_gap;
        le_acq   <= le_acq  && !e_acq;
      end
      // the window's count and what it gives, every cycle
      if (ref_ev) ref_k <= k_last ? 3'd0 : ref_k + 3'd1;
      if (ref_ev) k_last <= !k_last && 32'(ref_k) == RING_AVG_PERIODS - 2;
      if (win_end) win_ok <= rst_n;
      else if (over_gap || po_lost || !rst_n) win_ok <= 1'b0;
      win_end_d  <= win_end;
      acc        <= win_end_d ? 7'd2 : acc_1;
      acc_sat    <= !win_end_d && (acc_sat || acc == 7'h7e);
      q_lost     <= acc[6:1];
      q_gap      <= gap_of(acc);
      q_acq      <= acq_of(acc);
      g_lost     <= acc_1[6:1]    >= 6'(SYNC_CK4);
      g_gap      <= gap_of(acc_1) >= 6'(SYNC_CK4);
      g_acq      <= acq_of(acc_1) >= 6'(SYNC_CK4);
      h_lost     <= g_lost;
      h_gap      <= g_gap;
      h_acq      <= g_acq;
      e4_lost    <= acc[6:1]    == 6'(SYNC_CK4);
      e4_gap     <= gap_of(acc) == 6'(SYNC_CK4);
      e4_acq     <= acq_of(acc) == 6'(SYNC_CK4);
      // a used window's thresholds, on the cycle after its end
      thr_new    <= upd;
      c7_ok      <= rst_n && c7_on;
      hi_lost    <= hi_lost_q;
      hi_gap     <= hi_gap_q;
      hi_acq     <= hi_acq_q;
      eq4_lost   <= eq4_lost_q;
      eq4_gap    <= eq4_gap_q;
      eq4_acq    <= eq4_acq_q;
      if (thr_new) begin
        thr_lost <= q_lost;
        thr_gap  <= q_gap;
        thr_acq  <= q_acq;
        eq5_lost <= q_lost == 6'(SYNC_CK4 + 1);
        eq5_gap  <= q_gap  == 6'(SYNC_CK4 + 1);
        eq5_acq  <= q_acq  == 6'(SYNC_CK4 + 1);
      end
    end

  // ---- 3. the flags: gap_on and gap_lost say REF is missing now, and clear when a REF event arrives;
  // each gap is also one event for the REF domain (gap_tog, reset by rst_n only, so that clearing this
  // domain makes no event), which it reads on the REF edges after the gap, however short the gap was.
  // gap_tog also toggles when the count passes 1.75 periods on the very cycle of the REF event that ends
  // the gap (gap_on, which cuts the pump, is not set then): with c7 / 4 floored, 2 T can hold just as
  // many CK/4 cycles (at CK/4 = 315 MHz, 12 of 12.6), and a single missing edge was then never an event
  assign gap_lost_d = !ref_ev_b && (gap_lost || over_lost);
  always_ff @(posedge ck4 or negedge rst_n)
    if (!rst_n) begin
      gap_on   <= 1'b0;
      gap_lost <= 1'b0;
    end else begin
      gap_on   <= !ref_ev_b && (gap_on || over_gap);
      gap_lost <= gap_lost_d;
    end
  always_ff @(posedge ck4 or negedge por_n)
    if (!por_n)                              gap_tog <= 1'b0;
    else if ((over_gap && !gap_on) || (po_lost_d && !po_lost)) gap_tog <= ~gap_tog;

  // ---- 4. reference loss by the power-on domain's count, where function 3 has no measurement (c7_ok
  // low: this domain held cleared through Reset, or Settle before its first used window), so that a
  // reference that never started, or stopped in Reset or early in Settle, is flagged too. Reset by rst_n
  // only; REF through u_ref (reset by rst_n only, from a toggle cleared by rst_n only), so it runs through
  // Reset and from the first REF edge after rst_n. The ring there runs at band 4 with VCTRL at VPRE
  // (CK/4 134 to 328 MHz over the corners) or on its way there from where Reset found it, so:
  //  - po_pc counts CK/4 cycles since the last REF event (0 on the event's edge, saturating); po_pm
  //    keeps its value at each REF event (the period's count less 1);
  //  - at each REF event po_pd loads the threshold and counts down to 0; the flag rises on the edge
  //    after it reads 0 with no REF event, PO_ADD + 1 cycles after the period's length (so no flag while
  //    the period grows by up to PO_ADD counts in two periods: a ring restarting from a preset);
  //  - the threshold is po_pm + PO_ADD (registered, po_thr), the period before last's count, once two
  //    whole periods have been counted (po_nev); before that PO_FIRST, which stands for the first REF
  //    event after rst_n (at most 1 REF period and 3 cycles later) up to CK/4 = PO_FIRST / T = 350 MHz;
  //  - flagged (worst phase) ceil(T * f) + 6 cycles after the last REF edge: 3.4 REF periods at 134 MHz,
  //    2.4 at the nominal 231 MHz; with no REF after rst_n, PO_FIRST + 3 cycles after rst_n (3.7 periods
  //    at 134 MHz). The flag clears on the next REF event, sets ref_lost, toggles gap_tog (so Settle
  //    goes back to Reset when REF returns, as with function 3) and voids the window it falls in.
  // Every compare is against a registered value (po_pd == 0 from flops); the REF event comes last, from
  // a third copy of u_ref's last sample (ref_ev_p, equal to ref_ev on every cycle, as ref_ev_b is), so
  // that function 3's event keeps its own load (with function 4 on ref_ev, the slow corner's setup
  // missed by 0.219 ns at u_ring.win_ok, through ref_ev's buffers).
  always_ff @(posedge ck4 or negedge por_n)
    if (!por_n) ref_last_p <= 1'b0;
    else        ref_last_p <= ref_s && por_n;     // the AND keeps synthesis from merging the copy
  assign ref_ev_p = ref_s ^ ref_last_p;
  localparam logic [4:0] PO_FIRST = 5'd7;
  localparam logic [4:0] PO_ADD   = 5'd3;
  always_ff @(posedge ck4 or negedge por_n)
    if (!por_n) begin
      po_nev  <= 2'd0;
      po_pc   <= 5'd0;
      po_pm   <= 5'd0;
      po_thr  <= PO_FIRST;
      po_pd   <= PO_FIRST;
      po_lost <= 1'b0;
    end else begin
      po_thr  <= (po_pm > 5'd31 - PO_ADD) ? 5'd31 : po_pm + PO_ADD;
      if (ref_ev_p) begin
        po_nev <= (po_nev == 2'd2) ? 2'd2 : po_nev + 2'd1;
        po_pc  <= 5'd0;
        po_pm  <= po_pc;
        po_pd  <= (po_nev == 2'd2) ? po_thr : PO_FIRST;
      end else begin
        po_pc  <= (po_pc == 5'd31) ? 5'd31 : po_pc + 5'd1;
        po_pd  <= (po_pd == 5'd0) ? 5'd0 : po_pd - 5'd1;
      end
      po_lost <= po_lost_d;
    end
  assign po_lost_d = !ref_ev_p && !c7_ok && (po_lost || po_pd == 5'd0);

endmodule
