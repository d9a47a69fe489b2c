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
//     REF and FB reach this domain as events (toggle + synchroniser; the stall rule and function 3
//     take them from a register of the event, rev_* and fev below); neither samples the other.
//     A REF and an FB event seen in the same CK/4 cycle clear both counts (order unknown).
//  2. The CK/4 counter of the band search and of the divider's frequency check: counts while the
//     sequencer's `cnt_run` (a level, synchronised here) is high; when it falls, the count is copied
//     into `cnt_hold` and `done_tog` toggles. The REF domain reads `cnt_hold` only after that event
//     (handshake), and gives up after its own timeout if this clock is dead.
//  3. Reference loss by the ring's own count, from Settle on, outside Locked (the
//     measurement has its own reset from rst_n, but a measurement made before this domain was last
//     cleared is not used, since Reset's preset moves the ring): the
//     CK/4 count over RING_AVG_PERIODS = 7 REF periods (c7) and the count since the last REF event,
//     started at S0 = SYNC_CK4 + 1 for the cycles the REF edge spends in its toggle, synchroniser and
//     event register and the flag's own flop. The count since passing c7 / 2 (3.5 REF periods) sets
//     `gap_lost`, which is ref_lost; passing c7 / 4 + SYNC_CK4 - 1 (a REF edge missing, 1.75 periods)
//     sets `gap_on` and toggles `gap_tog`, an event the sequencer reads however short the gap (a count
//     or a wait that spans a gap is discarded); in Acquire gap_on sets `kill`. In Acquire the pump
//     runs unlimited, so the DN held after the last FB edge
//     slows the ring by up to a quarter until that cut, and this count and the FB rule with it
//     (about 0.45 REF periods at N = 16): there, once a gap is seen, the count since passing
//     c7 / 4 + c7 / 8 (2.625 periods) also sets `gap_lost`, so the flag stays within 4 periods.
//     Where FB runs (Acquire) these rules also wait for two FB events with no REF event, so
//     a ring whose frequency moves fast in Acquire (from a preset, or after a long loss) cannot trip
//     them on its own. gap_on and gap_lost say that REF is missing now: each clears when a REF event
//     arrives.
//     A window of seven periods that spans a gap is not used.
//  Also `alive`: the top bit of a free counter, which the REF-domain watchdog watches for this clock.
//
// Clock gating (the lock's power): functions 3 and 4 run on a gated copy of CK/4 (ck_m), stopped in
// Locked (function 3 holds a measurement by then: Settle alone spans 23 windows): there FB runs, and
// the fast path, the DN-held guard, the
// FB rule and the stall rule (function 1, never gated) cut and flag a reference loss, so function 3's
// rules only repeat them, and function 4 idles whenever function 3 holds a measurement. Their registers
// hold meanwhile; on the first edge after Locked (`resume`) function 3 restarts its count since the
// last REF event as at a REF event and voids the window it is in, keeping its thresholds (the ring
// runs at the lock's frequency throughout Locked; after a reference loss it is slower, so the
// thresholds flag later, never early); function 4 restarts as from por_n.
// cnt_hold and done_tog run on a copy gated open only on the edge that publishes a window's count.
// Every other register of the domain runs on a third copy, always open, so that each register sits
// one gate from ck4 and the clock tree balances the three. The gates' enables are registers
// (shut_m, en_p).
//
//  Every path here is one flop to the next through a small counter, a shift or a compare against a
//  registered value (the domain is timed at the ring's clamp, and at the cold corner a kit flop's
//  clock-to-output and setup take about 1.3 ns of the 2.20 ns cycle): the REF and FB events come from
//  registers of their own (rev_*, fev, one cycle after the synchroniser's XOR, a copy for each group
//  of loads) and come last on each path, except the FB rule's (two XORs into fb_since_ref and the
//  flag) and function 4's, whose event stays the XOR of its own copies of the synchroniser's last
//  sample (a cycle later, a REF that never starts would be flagged after 4 REF periods at the slowest
//  ring).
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
  output logic       kill_r,    // kill one CK/4 cycle later, a register: the REF domain's copy
  output logic       stall,     // 1: kill came from the stall rule
  output logic       ref_lost,  // 1: reference lost (live: the FB rule's flag, cleared when the sequencer
                                //    leaves Acquire and Locked, or function 3's or 4's, cleared by a REF
                                //    event); reset by rst_n only, so it may hold its last value while
                                //    CK/4 is stopped, until CK/4 runs again
  output logic       gap_tog,   // toggles when function 3 or 4 finds a REF edge missing (an event)
  output logic [9:0] cnt_hold,  // last window's count (stable between done events)
  output logic       done_tog,  // toggles when cnt_hold has been loaded
  output logic       alive,     // top bit of a free counter: toggles every 2^(ALIVE_BITS-1) cycles
  output logic       ck_a       // CK/4 through the always open gate: the clock of this domain's two
                                // reset_syncs in ctrl, so that their releases reach the registers
                                // behind the gates with the tree balanced (on ck4 itself, the removal
                                // check to cnt_hold missed by 0.029 ns at the cold corner on c5f1ebd)
);
  // ---- the three copies of CK/4
  logic ck_m, ck_p;           // functions 3 and 4; the count's publication (ck_a: always open)
  logic en_m, en_p;           // their enables (registers, below)
  clk_gate u_cg_a (.clk(ck4), .en(1'b1), .gclk(ck_a));
  clk_gate u_cg_m (.clk(ck4), .en(en_m), .gclk(ck_m));
  clk_gate u_cg_p (.clk(ck4), .en(en_p), .gclk(ck_p));

  logic armed, watch, dn_s, ref_ev, fb_ev, run_s, run_prev;
  logic ref_s;
  sync2      u_armed (.clk(ck_a), .rst_n(rst_n), .d(armed_a),   .q(armed));
  sync2      u_watch (.clk(ck_a), .rst_n(rst_n), .d(watch_a),   .q(watch));
  sync2      u_dn    (.clk(ck_a), .rst_n(rst_n), .d(dn_a),      .q(dn_s));
  event_sync u_ref   (.clk(ck_a), .rst_n(por_n), .tog(ref_tog_a), .ev(ref_ev), .s(ref_s));
  event_sync u_fb    (.clk(ck_a), .rst_n(rst_n), .tog(fb_tog_a),  .ev(fb_ev), .s());
  // function 4's own synchroniser of REF's toggle (reset by rst_n only, as u_ref): its events may come
  // a cycle apart from u_ref's, which function 4 never compares with them
  logic ref4_s, ref4_ev;
  event_sync u_ref4  (.clk(ck_m), .rst_n(por_n), .tog(ref_tog_a), .ev(ref4_ev), .s(ref4_s));
  sync2      u_run   (.clk(ck_a), .rst_n(rst_n), .d(run_a),     .q(run_s));
  // The events, registered: each is high for the one cycle after its synchroniser's XOR was, so the
  // rules that take them see REF and FB one CK/4 cycle later than the XOR, both alike (the FB rule and
  // its count take the XORs, below). The REF event reaches
  // about thirty registers here, so it has three copies: rev_1 for the stall rule,
  // rev_w for function 3's window and thresholds, rev_f for function 3's count since and its flags.
  // Each copy's AND with its reset changes nothing (the flop is held reset while it is low); it keeps
  // synthesis from merging the copies.
  logic rev_1, rev_w, rev_f, fev;
  always_ff @(posedge ck_a or negedge rst_n)
    if (!rst_n) begin
      rev_1 <= 1'b0;
      fev   <= 1'b0;
    end else begin
      rev_1 <= ref_ev;
      fev   <= fb_ev;
    end
  always_ff @(posedge ck_a or negedge por_n)
    if (!por_n) begin
      rev_w <= 1'b0;
      rev_f <= 1'b0;
    end else begin
      rev_w <= ref_ev;
      rev_f <= ref_ev && por_n;
    end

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
  logic       po_z;                    // registered: po_pd == 0
  logic       ref_last_c, ref_ev_c;    // function 4's own copies of the REF event (below)
  logic       ref_last_m, ref_ev_m;
  logic       ref_last_d, ref_ev_d;
  logic       ref_ev_f;
  logic [1:0] fb_since_ref;    // FB events since the last REF event (saturates at 3)
  logic [1:0] ref_since_fb;    // REF events since the last FB event (saturates at 3)
  localparam int HB = DN_HELD_SAMPLES - 1;
  logic [HB-1:0] dn_prev;      // the previous DN_HELD_SAMPLES - 1 samples of DN
  logic          dn_held;      // DN high at DN_HELD_SAMPLES consecutive samples
  assign dn_held = dn_s & (&dn_prev);
  // The next states take the events last: each is a choice, by the REF and FB events, between terms of
  // registered signals.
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
  // events and their choice after a flop's clock-to-output; at the ring's clamp with the slow
  // cells at -40 C (flow/ctrl.sdc, the cold corner) that missed setup by 0.737 ns. kill_q's input is
  // a few gates of registered terms; the events stay on stall's and fb_lost_ref's own inputs, where
  // they were already. Each of the three only rises until the rules are cleared, when all three fall
  // on one edge, so the OR makes no pulse into ctrl's outputs or the REF domain's synchroniser.
  assign kill = kill_q || stall || fb_lost_ref;
  // the REF domain reads a register of kill, so that the OR before ctrl's three output gates drives
  // them and the stall rule only (flow/ctrl.sdc bounds kill's flops to those pins by 2 ns)
  always_ff @(posedge ck_a or negedge rst_n)
    if (!rst_n) kill_r <= 1'b0;
    else        kill_r <= kill;
  always_ff @(posedge ck_a or negedge rst_n)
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
      fb_since_ref <= (clr || ref_ev) ? 2'd0 : fb_ev ? fsr_inc : fb_since_ref;  // a REF and an FB event
      ref_since_fb <= (clr || fev)  ? 2'd0 : rev_1 ? rsf_inc : ref_since_fb;    // together clear both
      kill_q       <= !clr && kill_base;
      stall        <= !clr && (stall || (rev_1 && !fev && set_stall));
    end

  // the FB rule's flag: set with kill by the REFLOSS_FB_EVENTS-th FB event, cleared with the rules.
  // ref_lost leaves the block with half a CK/4 period to its pin (flow/ctrl.sdc), so it is a flop of
  // its own rather than an OR after two: the OR of the next states of fb_lost_ref and gap_lost.
  // The FB rule and its count (fb_since_ref, also read by function 3 as fb_two) take the events from
  // the synchroniser's XOR, not from rev_1 and fev: with fb_since_ref on those, fb_two came one CK/4
  // cycle later, and the logic bench read ref_lost 3.989 REF periods after the last REF edge in
  // Acquire at N = 16 (at most 4; `signoff sim signoff/unaring.toml logic --corner tt` on 52233a1),
  // 3.651 with the XORs (d682258). Only the stall rule's count and flag take the registered events.
  assign fb_lost_d = !clr && (fb_lost_ref || (fb_ev && !ref_ev && set_fb));
  always_ff @(posedge ck_a or negedge rst_n)
    if (!rst_n) fb_lost_ref <= 1'b0;
    else        fb_lost_ref <= fb_lost_d;
  // ref_lost = fb_lost_ref | gap_lost | po_lost, from one flop, reset by rst_n only (function 4 flags
  // while this domain is held cleared; the other two next states are 0 then)
  always_ff @(posedge ck_a or negedge por_n)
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
  always_ff @(posedge ck_a or negedge rst_n)
    if (!rst_n) begin
      cnt_lo   <= 5'd0;
      cnt_hi   <= 5'd0;
      lo_full  <= 1'b0;
      hi_full  <= 1'b0;
      cnt_sat  <= 1'b0;
    end else begin
      if (run_s) begin                                           // window open: count
        cnt_lo  <= run_prev ? lo_next : 5'd1;                    // its first edge counts 1
        cnt_hi  <= run_prev ? hi_next : 5'd0;
        lo_full <= run_prev & lo_full_next;
        hi_full <= run_prev & hi_full_next;
        cnt_sat <= run_prev & lo_full_next & hi_full_next;
      end
    end
  // the publication: ck_p is open on the second edge after the window's last (run_s low, run_prev
  // high on the edge before), when the count still holds (it steps only while run_s is high, and the
  // REF domain opens the next window only after reading this one); en_p is a register, so that the
  // gate's enable is a flop's output.
  always_ff @(posedge ck_a or negedge rst_n)
    if (!rst_n) begin
      run_prev <= 1'b0;
      en_p     <= 1'b0;
    end else begin
      run_prev <= run_s;
      en_p     <= !run_s && run_prev;
    end
  always_ff @(posedge ck_p or negedge rst_n)
    if (!rst_n) begin
      cnt_hold <= 10'd0;
      done_tog <= 1'b0;
    end else begin
      cnt_hold <= {cnt_hi, cnt_lo};
      done_tog <= ~done_tog;
    end

  // ---- the alive bit for the REF-domain watchdog of this clock
  logic [ALIVE_BITS-1:0] alive_cnt;
  always_ff @(posedge ck_a or negedge rst_n)
    if (!rst_n) alive_cnt <= '0;
    else        alive_cnt <= alive_cnt + 1'b1;
  assign alive = alive_cnt[ALIVE_BITS-1];

  // ---- functions 3 and 4 on ck_m: stopped in Locked once function 3 holds a measurement
  // shut_m: ck_m is shut on the next edge (armed on the last); shut_d: shut_m on the last edge. ck_m
  // stops from the second edge after armed rises and runs again from the second after it falls;
  // resume marks that first edge.
  logic shut_m, shut_d;
  logic resume;                // ck_m's first edge after Locked
  logic c7_ok;                 // thresholds hold a measurement (ck_m, below)
  assign en_m   = !shut_m;
  assign resume = shut_d && !shut_m;
  always_ff @(posedge ck_a or negedge rst_n)
    if (!rst_n) begin
      shut_m <= 1'b0;
      shut_d <= 1'b0;
    end else begin
      shut_m <= armed;
      shut_d <= shut_m;
    end

  // ---- 3. reference loss by the ring's own count: the measurement (reset by rst_n only; a window
  // and the thresholds are dropped when this domain is cleared, since Reset's preset moves the ring)
  // Each rule compares the count since the last REF event (`since`: S0 at the registered event, one
  // more every CK/4 cycle, so that it counts the cycles since the REF edge as before the event had a
  // register) with a threshold held between windows. At the ring's clamp a 7-bit compare
  // does not fit in a CK/4 cycle after the REF event, and the event reaches every
  // register here, so every path from the event is a choice between registered terms:
  //  - each compare "since > threshold" is a registered flag, held inverted (le_*: since <=
  //    threshold): at the REF event that restarts the count it is S0 <= threshold (hx_*, loaded
  //    with the threshold); on later cycles it clears on the cycle after the count equals the
  //    threshold (e_*) and stays clear until the next restart. Every threshold is below 64 and a flag
  //    once cleared holds, so the count keeps six bits and wraps;
  //  - "the count equals the threshold" is itself registered (eqm_*), from a count one ahead (sp,
  //    since + 1), which restarts one cycle after the event (restart_d, at S0 + 2); on the two
  //    cycles after a restart, before eqm_* holds, it is taken from ex_* and eq5_* ("the threshold
  //    equals S0", "... S0 + 1"), kept with the thresholds;
  //  - the window's count wraps, with a registered flag (acc_sat) for the saturation that voids the
  //    window, and restarts one cycle after the window's end (win_end_d), at 2;
  //  - the thresholds (q_*) are registered from the window's count on every cycle, and the flags of
  //    the count on this cycle (g_*: S0 <= threshold, e4_*: S0 == threshold) from the count one
  //    ahead; at a window's end whose count is used (upd) hx_*, ex_* and c7_on load from g_* and
  //    e4_*, so they hold the flags of the thresholds in force from the next cycle on, and on the
  //    cycle after (thr_new) the thresholds and eq5_* load; the restart at the window's end itself
  //    takes g_*;
  //  - registers whose reset value is 1 are held inverted (sp_x, le_*, win_ok): the kit's flops
  //    with a set are slower.
  // So ref_lost, gap_on and gap_tog change on the same CK/4 edges as with a 7-bit saturating count
  // compared with each threshold directly (gap_tog one edge later, from its own registered pulse).
  localparam int S0 = SYNC_CK4 + 1;                // the count since at the registered REF event
  localparam logic [5:0] SP0 = 6'(S0 + 1);         // sp at por_n: the count since is S0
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
  logic       win_ok;          // the window spans no gap nor Locked, and this domain was not cleared in it
  logic       win_end_d;       // the window ended on the last edge: acc restarts
  logic [5:0] sp_x;            // sp XOR SP0 (0 at por_n)
  logic [5:0] sp;              // the count since + 1 (wraps), but on the cycle after a restart
  logic       restart_d;       // the count since restarted on the last edge: it is S0 now
  logic       restart_dd;      // ... on the edge before: it is S0 + 1 now, unless restart_d
  logic       c7_on;           // thresholds in force hold a measurement (c7_ok, or loading one)
  logic       thr_new, thr_new_b;   // the window ended on the last edge with a count that is used (two copies)
  logic [5:0] thr_lost;        // c7 / 2: 3.5 REF periods
  logic [5:0] thr_gap;         // c7 / 4 + SYNC_CK4 - 1: 1.75 REF periods from the REF edge
  logic [5:0] thr_acq;         // c7 / 4 + c7 / 8: 2.625 REF periods (Acquire, after a gap)
  logic [5:0] q_lost, q_gap, q_acq;         // each threshold of the count on the last cycle
  logic       g_lost, g_gap, g_acq;         // S0 <= each threshold of the count on this cycle
  logic       e4_lost, e4_gap, e4_acq;      // S0 == each threshold of the count on this cycle
  logic       le_lost, le_gap, le_acq;      // the count since <= thr_lost, thr_gap, thr_acq
  logic       hx_lost, hx_gap, hx_acq;      // S0 <= the thresholds in force
  logic       ex_lost, ex_gap, ex_acq;      // S0 == the thresholds in force
  logic       eqm_lost, eqm_gap, eqm_acq;   // registered: sp == thr_* on the last cycle
  logic       eq5_lost, eq5_gap, eq5_acq;   // thr_* == S0 + 1
  logic       e_lost, e_gap, e_acq;         // the count since equals its threshold this cycle
  logic       gt;                           // registered: gap_tog toggles on the next edge
  // rst_m: this domain's reset as a register of ck_m, for function 3's terms that read it as data
  // (cleared with rst_n, set on the first edge after rst_n's release): rst_n itself leaves reset_sync
  // on ck4 and reaches every register's reset, and at the cold corner its path into le_* missed by
  // 0.69 ns (flow bench on 25fe504). Function 3 so stays held cleared one edge longer.
  logic       rst_m;
  always_ff @(posedge ck_m or negedge rst_n)
    if (!rst_n) rst_m <= 1'b0;
    else        rst_m <= 1'b1;
  logic       w_rdy, win_end, upd, restart, fb_two, over_lost, over_gap;
  logic [6:0] acc_1;
  assign acc_1       = acc + 7'd1;   // the count on the next cycle (but where it restarts)
  assign sp          = sp_x ^ SP0;
  assign w_rdy       = k_last && win_ok && !acc_sat;            // the next REF event ends a used window
  assign win_end     = rev_w && k_last;                         // the window's seventh period ends
  assign upd         = rev_w && w_rdy;                          // ... and its count gives the thresholds
  // the count since restarts at a REF event, waits while this domain is held cleared, and restarts
  // on the first edge after Locked (the last REF edge was about four cycles before: the sequencer
  // leaves Locked on a REF edge, armed crosses in two and shut_m takes one more; that edge's own
  // event arrives on the same cycle or the next)
  assign restart     = rev_f || !rst_m || resume;
  assign e_lost      = restart_d ? ex_lost : restart_dd ? eq5_lost : eqm_lost;
  assign e_gap       = restart_d ? ex_gap  : restart_dd ? eq5_gap  : eqm_gap;
  assign e_acq       = restart_d ? ex_acq  : restart_dd ? eq5_acq  : eqm_acq;
  assign fb_two      = !watch || fb_since_ref[1];               // fb_since_ref >= 2
  assign over_gap    = c7_on && fb_two && !le_gap;
  assign over_lost   = c7_on && fb_two && (!le_lost || (watch && !armed && gap_on && !le_acq));
  always_ff @(posedge ck_m or negedge por_n)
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
      c7_on      <= 1'b0;
      c7_ok      <= 1'b0;
      thr_new    <= 1'b0;
      thr_new_b  <= 1'b0;
      thr_lost   <= 6'd0;
      thr_gap    <= 6'd0;
      thr_acq    <= 6'd0;
      q_lost     <= 6'd0;
      q_gap      <= 6'd0;
      q_acq      <= 6'd0;
      g_lost     <= 1'b0;
      g_gap      <= 1'b0;
      g_acq      <= 1'b0;
      e4_lost    <= 1'b0;
      e4_gap     <= 1'b0;
      e4_acq     <= 1'b0;
      hx_lost    <= 1'b0;      // thresholds 0: S0 > each (S0 > 0)
      hx_gap     <= 1'b0;
      hx_acq     <= 1'b0;
      ex_lost    <= 1'b0;
      ex_gap     <= 1'b0;
      ex_acq     <= 1'b0;
      le_lost    <= 1'b0;
      le_gap     <= 1'b0;
      le_acq     <= 1'b0;
      eqm_lost   <= 1'b0;      // sp = S0 + 1, thresholds 0
      eqm_gap    <= 1'b0;
      eqm_acq    <= 1'b0;
      eq5_lost   <= 1'b0;
      eq5_gap    <= 1'b0;
      eq5_acq    <= 1'b0;
    end else begin
      // the count since, one ahead, and its compares
      restart_d  <= restart;
      restart_dd <= restart_d;
      sp_x       <= restart_d ? 6'(S0 + 2) ^ SP0 : (sp + 6'd1) ^ SP0;
      eqm_lost   <= sp == thr_lost;
      eqm_gap    <= sp == thr_gap;
      eqm_acq    <= sp == thr_acq;
      if (rev_f) begin
        le_lost  <= w_rdy ? g_lost : hx_lost;
        le_gap   <= w_rdy ? g_gap  : hx_gap;
        le_acq   <= w_rdy ? g_acq  : hx_acq;
      end else if (!rst_m || resume) begin
        le_lost  <= hx_lost;
        le_gap   <= hx_gap;
        le_acq   <= hx_acq;
      end else begin
        le_lost  <= le_lost && !e_lost;
        le_gap   <= le_gap  && !e_gap;
        le_acq   <= le_acq  && !e_acq;
      end
      // the window's count and what it gives, every cycle
      if (rev_w) ref_k <= k_last ? 3'd0 : ref_k + 3'd1;
      if (rev_w) k_last <= !k_last && 32'(ref_k) == RING_AVG_PERIODS - 2;
      if (win_end) win_ok <= rst_m && !resume;
      else if (over_gap || po_lost || !rst_m || resume) win_ok <= 1'b0;
      win_end_d  <= win_end;
      acc        <= win_end_d ? 7'd2 : acc_1;
      acc_sat    <= !win_end_d && (acc_sat || acc == 7'h7e);
      q_lost     <= acc[6:1];
      q_gap      <= gap_of(acc);
      q_acq      <= acq_of(acc);
      g_lost     <= acc_1[6:1]    >= 6'(S0);
      g_gap      <= gap_of(acc_1) >= 6'(S0);
      g_acq      <= acq_of(acc_1) >= 6'(S0);
      e4_lost    <= acc_1[6:1]    == 6'(S0);
      e4_gap     <= gap_of(acc_1) == 6'(S0);
      e4_acq     <= acq_of(acc_1) == 6'(S0);
      // a used window's flags at its end, its thresholds on the cycle after
      c7_on      <= (rst_m && c7_on) || upd;
      c7_ok      <= rst_m && c7_on;
      thr_new    <= upd;
      thr_new_b  <= upd && por_n;   // the AND keeps synthesis from merging the copy
      if (upd) begin
        hx_lost  <= g_lost;
        hx_gap   <= g_gap;
        hx_acq   <= g_acq;
        ex_lost  <= e4_lost;
        ex_gap   <= e4_gap;
        ex_acq   <= e4_acq;
      end
      if (thr_new) begin
        thr_lost <= q_lost;
        eq5_lost <= q_lost == 6'(S0 + 1);
      end
      if (thr_new_b) begin
        thr_gap  <= q_gap;
        thr_acq  <= q_acq;
        eq5_gap  <= q_gap  == 6'(S0 + 1);
        eq5_acq  <= q_acq  == 6'(S0 + 1);
      end
    end

  // ---- 3. the flags: gap_on and gap_lost say REF is missing now, and clear when a REF event arrives;
  // each gap is also one event for the REF domain (gap_tog, reset by rst_n only, so that clearing this
  // domain makes no event), which it reads on the REF edges after the gap, however short the gap was.
  // gap_tog also toggles when the count passes 1.75 periods on the very cycle of the REF event that ends
  // the gap (gap_on, which cuts the pump, is not set then): with c7 / 4 floored, 2 T can hold just as
  // many CK/4 cycles (at CK/4 = 315 MHz, 12 of 12.6), and a single missing edge was then never an event.
  // gap_tog toggles on the edge after its pulse gt, so that its input is a flop and an XOR.
  assign gap_lost_d = !rev_f && (gap_lost || over_lost);
  always_ff @(posedge ck_m or negedge rst_n)
    if (!rst_n) begin
      gap_on   <= 1'b0;
      gap_lost <= 1'b0;
    end else begin
      gap_on   <= !rev_f && (gap_on || over_gap);
      gap_lost <= gap_lost_d;
    end
  always_ff @(posedge ck_m or negedge por_n)
    if (!por_n) begin
      gt      <= 1'b0;
      gap_tog <= 1'b0;
    end else begin
      gt      <= (over_gap && !gap_on) || (po_lost_d && !po_lost);
      gap_tog <= gap_tog ^ gt;
    end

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
  // Every compare is against a registered value (po_z: po_pd == 0, registered); the REF event comes
  // last, from function 4's own synchroniser u_ref4 (on ck_m) and three more copies of its last
  // sample (ref_ev_c, _m, _d, each equal to u_ref4's event ref_ev_f on every cycle), so that no copy
  // drives more than about six registers. On ck_m it stops with function 3 in Locked, where it idles (c7_ok);
  // on the first edge after Locked (resume) it restarts as from por_n, since its counts are stale and
  // the sequencer may clear this domain one REF edge later (an exit to Reset drops armed with the
  // state, and a stale countdown then flags with REF running); the
  // ring there runs at the lock's frequency or slower (a REF period is at most 5 CK/4 cycles), so
  // PO_FIRST holds until two periods are counted again.
  always_ff @(posedge ck_m or negedge por_n)
    if (!por_n) begin
      ref_last_c <= 1'b0;
      ref_last_m <= 1'b0;
      ref_last_d <= 1'b0;
    end else begin                      // por_n's terms keep synthesis from merging the copies
      ref_last_c <= ref4_s && por_n;
      ref_last_m <= ref4_s || !por_n;
      ref_last_d <= ref4_s ^ !por_n;
    end
  assign ref_ev_c = ref4_s ^ ref_last_c;  // po_pc
  assign ref_ev_m = ref4_s ^ ref_last_m;  // po_pm
  assign ref_ev_d = ref4_s ^ ref_last_d;  // po_pd
  assign ref_ev_f = ref4_ev;              // po_nev, po_z, po_lost (and through it ref_lost, gt)
  localparam logic [4:0] PO_FIRST = 5'd7;
  localparam logic [4:0] PO_ADD   = 5'd3;
  always_ff @(posedge ck_m or negedge por_n)
    if (!por_n) begin
      po_nev  <= 2'd0;
      po_pc   <= 5'd0;
      po_pm   <= 5'd0;
      po_thr  <= PO_FIRST;
      po_pd   <= PO_FIRST;
      po_z    <= 1'b0;
      po_lost <= 1'b0;
    end else if (resume) begin         // after Locked: counted afresh, as from por_n
      po_nev  <= 2'd0;
      po_pc   <= 5'd0;
      po_pm   <= 5'd0;
      po_thr  <= PO_FIRST;
      po_pd   <= PO_FIRST;
      po_z    <= 1'b0;
      po_lost <= 1'b0;
    end else begin
      po_thr  <= (po_pm > 5'd31 - PO_ADD) ? 5'd31 : po_pm + PO_ADD;
      if (ref_ev_f) po_nev <= (po_nev == 2'd2) ? 2'd2 : po_nev + 2'd1;
      if (ref_ev_c) po_pc  <= 5'd0;
      else          po_pc  <= (po_pc == 5'd31) ? 5'd31 : po_pc + 5'd1;
      if (ref_ev_m) po_pm  <= po_pc;
      if (ref_ev_d) po_pd <= (po_nev == 2'd2) ? po_thr : PO_FIRST;   // both nonzero
      else          po_pd <= po_z ? 5'd0 : po_pd - 5'd1;
      po_z    <= !ref_ev_f && po_pd[4:1] == 4'd0;
      po_lost <= po_lost_d;
    end
  assign po_lost_d = !ref_ev_f && !c7_ok && (po_lost || po_z);

endmodule
