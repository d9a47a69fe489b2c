// ref_seq: the part of ctrl clocked by REF: the sequencer (modes 1 to 10, below), the band search
// with the nearer-band rule, the IC calibration and its checks (a dead ring, no band holding the
// target, fc at the clamped code outside 2 MHz +- 30 %: cal_error, at most CAL_RETRIES retries, then a
// wait in Reset), the phase lock detector, the FB watchdog and the divider's frequency check, the
// watchdog of the ring domain's clock, and the reaction to a REF gap the ring domain has seen: from
// Settle to the end of the calibration every count and wait that spans one is discarded (back to
// Reset); in Align, Acquire and the wait for the reference the sequencer waits for the reference
// again with the same band and ic (S_RLOST); in Locked it leaves as from a reference loss. Every exit
// to Reset records why (`why`, register 0). model/rules.py mirrors the arithmetic; ctrl_pkg (generated from it)
// holds every count.
// A REF-clocked domain cannot see REF stop: it learns of a loss on the REF edges after the loss,
// through what the ring domain raised meanwhile (kill, and a gap event), two REF edges after REF returns.
// Crossings into this domain: levels through sync2 (kill, stall, closed); events through toggle +
// event_sync (FB, the ring domain's done and alive bits and REF gaps, the long-pulse flags, the
// register write);
// the ring domain's cnt_hold and the bus domain's n_pend are multi-bit values read only on their
// handshake's event, when they have been stable for two REF periods.
module ref_seq import ctrl_pkg::*; (
  input  logic       ref_clk,
  input  logic       rst_n,       // this domain's reset (reset_sync)
  input  logic       kill_a,      // ring domain: fast path fired
  input  logic       stall_a,     // ring domain: ... because the divider stalled
  input  logic       gap_tog_a,   // ring domain: toggles when it finds a REF edge missing
  input  logic       closed_a,    // gate: CLOSED
  input  logic       alive_a,     // ring domain: alive bit (toggles while CK/4 runs)
  input  logic       fb_tog_a,    // FB domain: toggles on every second FB rise (ctrl's fb_cnt[1])
  input  logic       done_tog_a,  // ring domain: cnt_hold loaded
  input  logic [9:0] cnt_hold_a,  // ring domain: the window's count
  input  logic       upl_tog_a,   // toggles when UP has been high over ~1 ns
  input  logic       dnl_tog_a,   // toggles when DN has been high over ~1 ns
  input  logic       req_tog_a,   // bus domain: a ratio write was accepted
  input  logic [2:0] n_pend_a,    // bus domain: the accepted ratio code
  output logic [2:0] band,
  output logic [2:0] n,
  output logic [2:0] ic,
  output logic       div_rst,
  output logic       pre,
  output logic       phi,
  output logic       cp_en_seq,   // ANDed with ~kill at ctrl's output
  output logic       lim,
  output logic       gate_en_seq, // ANDed with ~kill at ctrl's output
  output logic       gate_rst,
  output logic       armed,       // to the ring domain: Locked
  output logic       watch,       // to the ring domain: Acquire or Locked
  output logic       cnt_run,     // to the ring domain: count window open
  output logic       ring_clr,    // asynchronous clear of the ring domain (held in Reset)
  output logic       ack_tog,     // to the bus domain: the ratio write was applied
  output logic       locked,
  output logic       fb_lost,
  output logic       timeout,
  output logic       cal_error,   // a calibration failed; held until rst_n or an accepted ratio write
  output logic [2:0] why,         // the last exit to Reset's reason (WHY_* of ctrl_pkg)
  output logic [1:0] cal_why      // the last failed calibration's cause (CAL_*), 0 with cal_error low
);
  // ---- crossings
  logic kill, stall, gap, closed, fb_ev, done_ev, alive_ev, upl_ev, dnl_ev, req_ev;
  sync2      u_kill  (.clk(ref_clk), .rst_n(rst_n), .d(kill_a),   .q(kill));
  sync2      u_stall (.clk(ref_clk), .rst_n(rst_n), .d(stall_a),  .q(stall));
  event_sync u_gap   (.clk(ref_clk), .rst_n(rst_n), .tog(gap_tog_a),  .ev(gap));
  sync2      u_clsd  (.clk(ref_clk), .rst_n(rst_n), .d(closed_a), .q(closed));
  event_sync u_fb    (.clk(ref_clk), .rst_n(rst_n), .tog(fb_tog_a),   .ev(fb_ev));
  event_sync u_done  (.clk(ref_clk), .rst_n(rst_n), .tog(done_tog_a), .ev(done_ev));
  event_sync u_alive (.clk(ref_clk), .rst_n(rst_n), .tog(alive_a),    .ev(alive_ev));
  event_sync u_upl   (.clk(ref_clk), .rst_n(rst_n), .tog(upl_tog_a),  .ev(upl_ev));
  event_sync u_dnl   (.clk(ref_clk), .rst_n(rst_n), .tog(dnl_tog_a),  .ev(dnl_ev));
  event_sync u_req   (.clk(ref_clk), .rst_n(rst_n), .tog(req_tog_a),  .ev(req_ev));

  typedef enum logic [3:0] {
    S_RESET, S_SETTLE, S_WAIT, S_COUNT, S_PHI_BACK, S_ALIGN, S_ALIGN2, S_ACQUIRE, S_LOCKED, S_CLOSE, S_RLOST
  } state_t;
  state_t st;

  // ---- watchdogs and the lock detector's run of clean periods
  logic [4:0]  ring_wd;   // REF periods since the alive bit last moved (saturates)
  logic [3:0]  fb_wd;     // REF periods since the last FB event (saturates); FB events, one every second
                          // FB rise, come one to three REF periods apart, so FB_WATCHDOG (8) is over four
  logic [6:0]  consec;    // consecutive REF periods without a long UP or DN pulse (saturates)
  logic        long_ev, ring_dead, fb_dead;
  assign long_ev   = upl_ev | dnl_ev;
  assign ring_dead = (32'(ring_wd) >= RING_WATCHDOG);
  assign fb_dead   = (32'(fb_wd) >= FB_WATCHDOG);
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      ring_wd <= '0;
      fb_wd   <= '0;
      consec  <= '0;
    end else begin
      if (alive_ev || st == S_RESET) ring_wd <= '0;
      else if (ring_wd != '1)        ring_wd <= ring_wd + 1'b1;
      if (fb_ev || st == S_ALIGN2)   fb_wd <= '0;
      else if (fb_wd != '1)          fb_wd <= fb_wd + 1'b1;
      if (long_ev || st == S_ALIGN2) consec <= '0;
      else if (consec != '1)         consec <= consec + 1'b1;
    end

  // ---- count engine: cnt_run high for M REF periods, then the ring domain's done event or a timeout
  logic       eng_start, eng_busy, eng_read, eng_valid, eng_tol_lock;
  logic [9:0] eng_val;
  logic [6:0] eng_t;
  logic       mon;        // Acquire and Locked: the engine runs the divider's frequency check
  assign mon = (st == S_ACQUIRE) || (st == S_LOCKED);
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      eng_busy <= 1'b0; eng_read <= 1'b0; eng_valid <= 1'b0; cnt_run <= 1'b0;
      eng_t <= '0; eng_val <= '0; eng_tol_lock <= 1'b0;
    end else begin
      eng_valid <= 1'b0;
      if (st == S_RESET || st == S_CLOSE || st == S_RLOST) begin
        eng_busy <= 1'b0; eng_read <= 1'b0; cnt_run <= 1'b0;
      end else if (!eng_busy) begin
        if (eng_start || (mon && !eng_valid)) begin
          eng_busy <= 1'b1; eng_read <= 1'b0; cnt_run <= 1'b1; eng_t <= '0;
          eng_tol_lock <= (st == S_LOCKED);
        end
      end else if (!eng_read) begin
        if (32'(eng_t) == M - 1) begin
          cnt_run <= 1'b0; eng_read <= 1'b1; eng_t <= '0;
        end else eng_t <= eng_t + 1'b1;
      end else begin
        if (done_ev) begin
          eng_val <= cnt_hold_a; eng_valid <= 1'b1; eng_busy <= 1'b0;
        end else if (32'(eng_t) == COUNT_TIMEOUT - 1) begin
          eng_val <= '0; eng_valid <= 1'b1; eng_busy <= 1'b0;     // ring dead: counts as 0
        end else eng_t <= eng_t + 1'b1;
      end
    end

  // ---- the divider's frequency check (FB miscounting), on each window in Acquire and Locked
  logic [9:0] tc, tol, dev;
  logic       miscount;
  assign tc       = target_count(n);
  assign tol      = eng_tol_lock ? (tc >> LOCK_TOL_SHIFT) : (tc >> ACQ_TOL_SHIFT);
  assign dev      = (eng_val >= tc) ? (eng_val - tc) : (tc - eng_val);
  assign miscount = mon && eng_valid && (dev > tol);

  // ---- band search bookkeeping
  logic [2:0]  step;      // 0..2 binary search bits; 3 count band b; 4 count b + 1; 5 count at PHI = 1
  logic [2:0]  sar;       // bits kept so far; after step 2 the search's band b
  logic [9:0]  c_b, c_lo;
  logic [9:0]  err_b, err_b1;
  logic        keep;
  assign keep   = (eng_val >= tc);                         // trial band reaches the target
  assign err_b  = (c_b == 0) ? 10'h3ff : ((c_b >= tc) ? c_b - tc : tc - c_b);
  assign err_b1 = (eng_val == 0) ? 10'h3ff : ((eng_val >= tc) ? eng_val - tc : tc - eng_val);

  // ---- the calibration's checks on the chosen band's counts (model/rules.py: cal_cause), read when the
  // count at PHI = 1 (eng_val) arrives: dc = c_hi - c_lo
  logic signed [11:0] dc;
  logic [9:0]  err_lo;
  logic        hold_ok, fc_ok;
  logic [1:0]  cause;     // 0: the calibration stands; else CAL_DEAD, CAL_NO_BAND or CAL_FC
  assign dc      = $signed({2'b00, eng_val}) - $signed({2'b00, c_lo});
  assign err_lo  = (c_lo >= tc) ? c_lo - tc : tc - c_lo;
  assign hold_ok = (dc > 0) && (13'(HOLD_DEN) * 13'(err_lo) <= 13'(HOLD_NUM) * 13'(dc[10:0]));
  assign fc_ok   = (dc >= $signed({2'b00, dc_low(n)})) && (dc <= $signed({2'b00, dc_high(n)}));
  assign cause   = (c_lo == 0) ? 2'(CAL_DEAD) : !hold_ok ? 2'(CAL_NO_BAND) : !fc_ok ? 2'(CAL_FC) : 2'd0;

  logic [10:0] tmr;
  logic        to_rlost;  // where S_CLOSE goes: 1 RLOST (reference lost), 0 Reset
  logic [2:0]  close_why; // why S_CLOSE goes to Reset
  logic        req_pend;  // a ratio write waits for Reset
  logic [2:0]  n_new;
  logic        halt;      // CAL_RETRIES retries failed: wait in Reset until an accepted ratio write
  logic [1:0]  tries;     // failed calibrations since the last one that stood
  logic        rlost_go;  // S_CLOSE: the reference went missing (and the divider did not stall)
  assign rlost_go = (to_rlost || gap) && !stall;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      st <= S_RESET; tmr <= '0; step <= '0; sar <= '0; c_b <= '0; c_lo <= '0;
      band <= 3'(RESET_BAND); n <= 3'(RESET_N); ic <= 3'(RESET_IC);
      div_rst <= 1'b1; pre <= 1'b1; phi <= 1'b0; cp_en_seq <= 1'b0; lim <= 1'b0;
      gate_en_seq <= 1'b0; gate_rst <= 1'b1; armed <= 1'b0; watch <= 1'b0; ring_clr <= 1'b1; ack_tog <= 1'b0;
      locked <= 1'b0; fb_lost <= 1'b0; timeout <= 1'b0; to_rlost <= 1'b0; close_why <= 3'(WHY_NONE);
      req_pend <= 1'b0; n_new <= 3'(RESET_N); eng_start <= 1'b0;
      halt <= 1'b0; tries <= 2'd0; why <= 3'(WHY_NONE); cal_why <= 2'd0; cal_error <= 1'b0;
    end else begin
      eng_start <= 1'b0;
      if (req_ev) begin
        req_pend <= 1'b1;
        n_new    <= n_pend_a;
      end
      case (st)
        // 1. Reset: divider reset, preset, pump off, gate shut and reset, band 4; n applied here. After
        // a failed calibration's last retry (halt) it stays here, the ring domain released after
        // RESET_PERIODS so that a REF loss is still flagged.
        S_RESET: begin
          band <= 3'(RESET_BAND); div_rst <= 1'b1; pre <= 1'b1; phi <= 1'b0; cp_en_seq <= 1'b0;
          lim <= 1'b0; gate_en_seq <= 1'b0; gate_rst <= 1'b1; armed <= 1'b0; watch <= 1'b0;
          ring_clr <= !(halt && 32'(tmr) >= RESET_PERIODS - 1); locked <= 1'b0;
          if (req_pend && !req_ev && div_rst) begin    // div_rst already high: n never moves on
            n <= n_new; req_pend <= 1'b0; ack_tog <= ~ack_tog;  // the REF edge that resets the divider
            halt <= 1'b0; tries <= 2'd0; cal_why <= 2'd0; cal_error <= 1'b0;
          end
          if (!halt && 32'(tmr) >= RESET_PERIODS - 1 && !(req_pend || req_ev)) begin
            st <= S_SETTLE; tmr <= '0; gate_rst <= 1'b0; ring_clr <= 1'b0;
          end else if (tmr != '1) tmr <= tmr + 1'b1;
        end
        // 2. Settle: bias, VPRE and regulator; a ring clock still silent at its end is a dead ring
        S_SETTLE: begin
          if (req_pend) begin st <= S_RESET; tmr <= '0; why <= 3'(WHY_RATIO); end
          else if (gap) begin st <= S_RESET; tmr <= '0; why <= 3'(WHY_REF_LOST); end
          else if (32'(tmr) == SETTLE_PERIODS - 1) begin
            if (ring_dead) begin
              st <= S_RESET; tmr <= '0; why <= 3'(WHY_CAL_ERROR); cal_why <= 2'(CAL_DEAD); cal_error <= 1'b1;
              if (32'(tries) == CAL_RETRIES) halt <= 1'b1; else tries <= tries + 2'd1;
            end else begin
              st <= S_WAIT; tmr <= '0; step <= 3'd0; sar <= 3'd0; band <= 3'b100;
            end
          end else tmr <= tmr + 1'b1;
        end
        // 3. Band search and calibration: wait for the ring, then count. A REF gap discards the count
        // or wait it falls in (the sequencer sees it before the count's handshake can complete)
        S_WAIT: begin
          if (req_pend) begin st <= S_RESET; tmr <= '0; why <= 3'(WHY_RATIO); end
          else if (gap) begin st <= S_RESET; tmr <= '0; why <= 3'(WHY_REF_LOST); end
          else if (32'(tmr) == ((step == 3'd5) ? PHI_WAIT : BAND_WAIT) - 1) begin
            eng_start <= 1'b1; st <= S_COUNT; tmr <= '0;
          end else tmr <= tmr + 1'b1;
        end
        S_COUNT: begin
          if (req_pend) begin st <= S_RESET; tmr <= '0; why <= 3'(WHY_RATIO); end
          else if (gap) begin st <= S_RESET; tmr <= '0; why <= 3'(WHY_REF_LOST); end
          else if (eng_valid) begin
            st <= S_WAIT;
            case (step)
              3'd0, 3'd1: begin                       // binary search: keep the trial bit or not
                sar  <= keep ? band : sar;
                band <= (keep ? band : sar) | (3'b010 >> step);
                step <= step + 3'd1;
              end
              3'd2: begin                             // the search's band b, counted again next
                sar  <= keep ? band : sar;
                band <= keep ? band : sar;
                step <= 3'd3;
              end
              3'd3: begin                             // band b counted; b + 1 next, if there is one
                c_b <= eng_val;
                if (sar == 3'd7) begin
                  c_lo <= eng_val; phi <= 1'b1; step <= 3'd5;
                end else begin
                  band <= sar + 3'd1; step <= 3'd4;
                end
              end
              3'd4: begin                             // nearer of b and b + 1 (b on a tie)
                if (err_b1 < err_b) c_lo <= eng_val;
                else begin
                  c_lo <= c_b; band <= sar;
                end
                phi  <= 1'b1; step <= 3'd5;
              end
              default: begin                          // counted at PHI = 1: set ic, back to PHI = 0
                ic  <= ic_of(n, dc);
                phi <= 1'b0;
                if (cause != 2'd0) begin              // mode 10: Reset, retried CAL_RETRIES times
                  st <= S_RESET; tmr <= '0; why <= 3'(WHY_CAL_ERROR); cal_why <= cause; cal_error <= 1'b1;
                  if (32'(tries) == CAL_RETRIES) halt <= 1'b1; else tries <= tries + 2'd1;
                end else st <= S_PHI_BACK;
              end
            endcase
          end
        end
        S_PHI_BACK: begin
          if (req_pend) begin st <= S_RESET; tmr <= '0; why <= 3'(WHY_RATIO); end
          else if (gap) begin st <= S_RESET; tmr <= '0; why <= 3'(WHY_REF_LOST); end
          else if (32'(tmr) == PHI_WAIT - 1) begin
            st <= S_ALIGN; tmr <= '0; pre <= 1'b0; div_rst <= 1'b1;
          end else tmr <= tmr + 1'b1;
        end
        // divider held, then released on a REF edge; the pump runs from the next edge (Acquire). A REF
        // gap here keeps band and ic and waits for the reference (S_RLOST)
        S_ALIGN: begin
          div_rst <= 1'b1; cp_en_seq <= 1'b0; pre <= 1'b0;
          if (ring_dead) begin st <= S_RESET; tmr <= '0; why <= 3'(WHY_RING_DEAD); end
          else if (gap) begin st <= S_RLOST; tmr <= '0; end
          else if (32'(tmr) == ALIGN_PERIODS - 1) begin
            div_rst <= 1'b0; st <= S_ALIGN2; tmr <= '0;
          end else tmr <= tmr + 1'b1;
        end
        S_ALIGN2: begin
          if (gap) begin div_rst <= 1'b1; st <= S_RLOST; tmr <= '0; end
          else begin cp_en_seq <= 1'b1; watch <= 1'b1; st <= S_ACQUIRE; tmr <= '0; tries <= 2'd0; end
        end
        // 4. Acquire, bounded by ACQUIRE_PERIODS; the lock detector's K clean periods, plus the LOCK_SYNC
        // periods its flags spend in their synchroniser, end it
        S_ACQUIRE: begin
          if (kill || gap) begin                        // reference lost (the gate is shut in Acquire)
            cp_en_seq <= 1'b0; watch <= 1'b0; div_rst <= 1'b1; st <= S_RLOST; tmr <= '0;
          end else if (ring_dead) begin st <= S_RESET; tmr <= '0; why <= 3'(WHY_RING_DEAD); end
          else if (fb_dead || miscount) begin
            fb_lost <= 1'b1; st <= S_RESET; tmr <= '0; why <= 3'(WHY_FB_LOST);
          end
          else if (req_pend) begin st <= S_RESET; tmr <= '0; why <= 3'(WHY_RATIO); end
          else if (32'(tmr) == ACQUIRE_PERIODS - 1) begin
            timeout <= 1'b1; st <= S_RESET; tmr <= '0; why <= 3'(WHY_TIMEOUT);
          end
          else if (!long_ev && 32'(consec) >= K + LOCK_SYNC - 1) begin
            st <= S_LOCKED; tmr <= '0; gate_en_seq <= 1'b1; lim <= 1'b1; armed <= 1'b1;
            locked <= 1'b1; fb_lost <= 1'b0; timeout <= 1'b0;
          end else tmr <= tmr + 1'b1;
        end
        // 5. Locked. Exits, in order of rank: reference lost or stalled divider (the ring domain has
        // already cut cp_en and gate_en), ring clock dead, loss of lock, FB stopped or miscounting,
        // a ratio write. Every exit drops gate_en and waits for CLOSED (S_CLOSE). A cut with no stall
        // goes back to Acquire with the same band and ic (S_RLOST), whether the ring domain's gap event
        // has come or not: one or two skipped REF edges cut through DNL while the gap rule still waits
        // for its second FB event (the last REF and FB events clear each other), and a phase jump with
        // REF running leaves the calibration as good; Acquire's bound catches a loop that cannot relock.
        S_LOCKED: begin
          if (kill || gap) begin
            cp_en_seq <= 1'b0; gate_en_seq <= 1'b0; armed <= 1'b0; watch <= 1'b0; locked <= 1'b0;
            to_rlost <= !stall; fb_lost <= stall; st <= S_CLOSE; tmr <= '0;
            close_why <= stall ? 3'(WHY_FB_LOST) : 3'(WHY_LOCK_LOST);
          end else if (ring_dead || long_ev || fb_dead || miscount || req_pend) begin
            gate_en_seq <= 1'b0; locked <= 1'b0; to_rlost <= 1'b0;
            if (fb_dead || miscount) fb_lost <= 1'b1;
            close_why <= ring_dead ? 3'(WHY_RING_DEAD) : long_ev ? 3'(WHY_LOCK_LOST) :
                         (fb_dead || miscount) ? 3'(WHY_FB_LOST) : 3'(WHY_RATIO);
            st <= S_CLOSE; tmr <= '0;
          end
        end
        // every exit from Locked: gate_en is low; wait for CLOSED before anything else moves
        S_CLOSE: begin
          if (kill && armed) begin cp_en_seq <= 1'b0; armed <= 1'b0; watch <= 1'b0; end
          if ((kill && stall) || fb_dead) begin fb_lost <= 1'b1; close_why <= 3'(WHY_FB_LOST); end
          if (stall) to_rlost <= 1'b0;     // stall's synchroniser may land a REF period after kill's
          else if (gap) to_rlost <= 1'b1;  // and a short gap's a period after the cut it caused
          if (ring_dead) begin st <= S_RESET; tmr <= '0; why <= 3'(WHY_RING_DEAD); end
          else if (closed && !(to_rlost && stall)) begin
            armed <= 1'b0; watch <= 1'b0; tmr <= '0;
            if (rlost_go) begin
              st <= S_RLOST; cp_en_seq <= 1'b0; lim <= 1'b0; div_rst <= 1'b1;
            end else begin
              st <= S_RESET;
              why <= ((kill && stall) || fb_dead) ? 3'(WHY_FB_LOST) : close_why;
            end
          end else if (32'(tmr) == CLOSED_TIMEOUT - 1) begin
            timeout <= 1'b1; st <= S_RESET; tmr <= '0; why <= 3'(WHY_TIMEOUT);
          end else tmr <= tmr + 1'b1;
        end
        // 6. Reference back: REF must run REF_BACK_PERIODS with the pump off, then Acquire with the
        // same band and ic; a new gap restarts the wait; a dead ring clock (long loss) goes to Reset,
        // whose preset restarts it
        S_RLOST: begin
          cp_en_seq <= 1'b0; div_rst <= 1'b1;
          if (ring_dead) begin st <= S_RESET; tmr <= '0; why <= 3'(WHY_RING_DEAD); end
          else if (gap) tmr <= '0;
          else if (32'(tmr) == REF_BACK_PERIODS - 1) begin st <= S_ALIGN; tmr <= '0; end
          else tmr <= tmr + 1'b1;
        end
        default: begin st <= S_RESET; tmr <= '0; end
      endcase
    end
endmodule
