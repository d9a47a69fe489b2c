unaring: the project's review table
===================================

The project's one review table. It holds every finding of the plan's design review (shared design
review page, first round, DR1 to DR11), every case of the second review of the plan (cases 1 to 4),
every finding of the review of the revised plan (same page, DR12 to DR16), and every finding of the
review of the built design (same page, section "Review of the built design", R3-M1 to R3-P6), and
every finding of the review across the operating space and of the plan revised for it (same page, R4
rows R4-A1 to R4-S1, and R4-P1 to R4-P5), and the project's own findings (O rows): the failing case in
short, its severity, the fix or the reason for none, the test or run that covers it, and its status.

Severity: **high**, the PLL can hand the ADC a wrong clock or fail a row of the specification;
**medium**, a row is at risk or a check would not see a fault; **low**, cost or margin only.

"Bench X" means the project's bench of that name in ``signoff/unaring.toml``, run by ``make test``
at every corner; its figures are in the README's table with the run that made them. A status that
says "pending" names the row of ``signoff/pending`` that holds it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 6 30 28

   * - id
     - failing case
     - severity
     - fix (or reason for none)
     - test or run that covers it; status
   * - DR1
     - Reference stops while locked: DN is held until a REF-clocked flag, the pump and the resistor's
       kick move the ring 3 to 5 % and the gate stays open.
     - high
     - Fast path in the never-reset ring ÷4 domain (DN high over T/4 in Locked drops cp_en and
       gate_en); ref_lost within 4 REF periods; PFD held in reset until REF is back; the pump's
       limiter (DR15).
     - Logic bench (reference loss at swept phases: refloss_periods, failures); model bench
       hold_drift; gate bench (held UP with the limiter). Status: fixed, one part pending. The fast path is in the ring domain (logic/rtl/ring_domain.sv: DNL through one synchroniser in Locked drops cp_en and gate_en, DN high at consecutive CK/4 samples as a second guard); ref_lost within 3.75 REF periods worst in Locked (logic bench, refloss_periods); the pump's limiter bounds the one-sided time at 0.41 to 0.69 ns (R3-P1); hold_drift and pulse_width are met at every corner. Pending: the cut comes 5.8 to 11.2 ns after DN rises, not within T/4 as first written, always before the next FB edge (refloss_fast_path_margin).
   * - DR2
     - The window 0.5 V to VDD − 0.4 V is not usable: the OTA, the ring's PMOS and the restorer
       fail at its ends.
     - high
     - Window per corner measured (about 0.8 V to VDD − 0.6 V); band edges count only where VREG
       tracks VCTRL within 10 mV and the restorer toggles.
     - Bench vco (window_lo_v, window_hi_v, VREG − VCTRL, band edges). Status: fixed. The vco bench measures the window at each corner (0.80 to 1.11 V at ss and ss_cold, to 1.29 V at ff); every point inside it tracks within 10 mV and toggles, so each band's edges are the window's.
   * - DR3
     - A count-based lock detector resolves only 1/W, so the lock flag would mean about 1 %.
     - medium
     - Phase lock detector: UP and DN each shorter than about 1 ns for K REF periods; the model
       checks the phase error stays within 100 ps from the flag on.
     - Logic bench (lock flag against the event model's phase error); model bench lock_us.
       Status: fixed. Phase lock detector on the PFD side's long-pulse flags (pwflag cell, 0.84 to 1.24 ns over the corners, its own deck bench) for K = 64 REF periods; the logic bench checks the phase error within 100 ps after the flag (45 ps worst, with 10 ps of REF jitter).
   * - DR4
     - Gate and divider benches driven from ideal sources hid duty errors and CK/CKB skew.
     - medium
     - Gate bench on ring + restorer + gate + buffer; divider driven through the restorer with its
       real loads; vco bench prints the duty.
     - Benches gate, divider and vco. Status: fixed. The gate and divider benches run the ring (or a source of its swing and edges) through the restorer with its real loads; the vco bench prints the duty at CK (48.5 to 53.2 %).
   * - DR5
     - Leakage onto VCTRL taken from the pump alone.
     - medium
     - Every device on VCTRL (pump switches, replica input, regulator input and PRE switch, filter)
       in the pump bench's and the model's leakage.
     - Bench pump (leak_na, ff_hot worst); model bench hold_drift. Status: fixed. The pump bench's leakage is that of the whole VCTRL node with EN low (pump, replica, regulator input and PRE switch, filter); the model's hold_drift uses its own measurement of the same node. The planted fault model_leak_vctrl (a leaky device on VCTRL) fails hold_drift.
   * - DR6
     - Leaving Locked switched band and preset while the gate still passed pulses.
     - high
     - Every exit from Locked drops gate_en and waits for the gate's CLOSED first.
     - Logic bench asserts the order on every exit. Status: fixed. Every exit from Locked drops gate_en and waits for CLOSED to cross into the REF domain before anything moves; the logic bench checks the order in every case, and a copy of the RTL that skipped the wait was caught in 4 cases.
   * - DR7
     - The register allowed N = 22 to 30, which cannot lock at ss and narrows the pulse.
     - medium
     - The register accepts N = 16, 18, 20 only and sets ratio_error otherwise; Acquire has a
       timeout. The divider is still tested at 16 to 30.
     - Logic bench (every refused ratio, an Acquire timeout); divider bench at every ratio.
       Status: fixed. regs.sv accepts n = 0..2 only and sets ratio_error otherwise (logic bench: every refused ratio, nothing moved); Acquire times out after 1024 REF periods (logic bench: acquire_timeout). The divider bench still counts every ratio 16 to 30.
   * - DR8
     - A stalled or overdriven divider reads as a slow ring and runs the loop away.
     - high
     - VREG clamp bounds the ring; the divider counts every ratio 10 % above the ring's ceiling;
       FB watchdog; timeouts on every handshake.
     - Divider bench (overspeed_ok, every corner); logic bench (FB stopped, FB miscounting).
       Status: fixed. The divider counts every ratio 10 % above the ring's clamp at every corner (divider_overspeed); the FB watchdog and stall rule are in the REF and ring domains (logic bench: FB stopped and miscounting, in Locked and Acquire).
   * - DR9
     - Kvco of a supply-tuned ring spreads fc over 0.8 to 3 MHz with too little margin.
     - high
     - Programmable pump set by the band search from Kvco counted at two preset levels; zero at
       fc/4 to fc/6, pole at 6·fc; the model carries the sampling delay and the regulator's pole.
     - Model bench (fc_error_pct, phase_margin_deg over N = 16, 18, 20); loop bench model_match.
       Status: fixed. Three-bit pump code (24 to 80 µA) set by the band search from the band's counts at the two preset levels (PHI); the model computes fc and margin per ratio with the measured PFD + pump gain, the sampling delay and the regulator's pole (loop_bandwidth, loop_margin met at every corner); the loop bench compares the sampled model with the transistor pair (model_match).
   * - DR10
     - The loop bench was CI's critical path.
     - medium
     - The loop bench starts from the model's band, ic and VCTRL, runs no ISF or .noise and
       carries no planted fault.
     - CPU time of every bench in the closing note; no [[fault]] names a loop row. Status: holds. The loop bench runs no ISF or .noise and carries no fault; the CPU time of every bench and corner is recorded with each CI check (README, Results).
   * - DR11
     - A 1.5 GHz divider target leaves too little for extraction.
     - medium
     - Target 1.8 GHz at ss on the schematic with wire loads; the drawn front must meet the rows
       extracted.
     - Divider bench (schematic); the drawn front's configuration. Status: fixed. The front is drawn and every bench that holds it simulates it extracted: divider_ratios 8 of 8 at 1.25 GHz at ss, overspeed and change rows met at every corner; signoff/divfront.toml signs off (SIGNOFF PASS, CI check of f86b4b3): div2 2.38 GHz and div23_dcvsl 1.13 GHz at ss against 1.25 and 0.625 (targets 1.8 and 0.9); the whole divider's chirp at ss reaches 1.86 GHz extracted (2.08 on the schematic with wire loads).
   * - case 1
     - A binary band search can end on a band that misses the target when bands overlap.
     - medium
     - After the binary search, count the bands either side of the target at VPRE and keep the
       nearer.
     - Logic bench (target swept across a whole band step). Status: fixed. model/rules.py and ref_seq.sv keep the nearer of the binary search's band and its neighbour; the logic bench sweeps the target across a whole band step at N = 16 and 20 (24 cases).
   * - case 2
     - After a long reference loss the ring stops and the ring-clocked logic cannot restart it.
     - high
     - REF-domain watchdog of the ring clock clears the ring domain asynchronously and goes to
       Reset, whose preset restarts the ring.
     - Logic bench (long loss, 20 ms). Status: fixed. The REF-domain watchdog of the ring clock clears the ring domain and goes to Reset; logic bench: a 20 ms loss with the ring stopped relocks through Reset in 13.6 µs.
   * - case 3
     - No corner covered slow silicon when cold.
     - medium
     - Corner ss_cold (ss, 1.71 V, −40 °C, high R and C); now locked in the specification's
       limits.
     - Every bench at ss_cold. Status: fixed. ss_cold is one of the five locked corners; every bench runs there.
   * - case 4
     - No transistor bench powered up the bias or the preset.
     - medium
     - Start-up bench: VDD ramped in 1 µs and 100 µs, then PRE stepped with the whole filter; its
       settling time sets the Settle count with 50 % margin.
     - Bench startup (settle_us, settle_periods); the controller's Settle count. Status: fixed. The start-up bench (VDD ramped in 1 µs and 100 µs, then PRE and PHI stepped with the whole filter) gives 1.03 to 2.15 µs; the controller's Settle count is 162 REF periods (ss_cold with 50 % margin) and its PHI wait 56 periods.
   * - DR12
     - Icp·R follows absolute temperature (PTAT bias, res_high_po filter), which the band search
       cannot see.
     - high
     - The pump's reference is a fraction of VDD across a res_high_po resistor matched to the
       filter's; the IC code has three bits.
     - Bench pump (Icp·R at every code and corner); model bench loop_bandwidth, loop_margin.
       Status: fixed. IBCP is VDD/6 held across 15 units of the filter's own resistor, so Icp·R = (3 + k)·VDD/90 at every corner (18.9 to 21.1 mV a unit, pump bench); the IC code has three bits.
   * - DR13
     - The settling run still switched the restorer, gate and buffer at 1 GHz and cost as much as
       the whole loop.
     - medium
     - Settling run with the ring, restorer and divider as one behavioural phase model fitted at
       the corner; gate and buffer left out; only the 50 MHz and DC blocks on transistors.
     - Loop bench (settling run); CPU time per bench in the closing note. Status: fixed. The loop bench's settling run has the ring, restorer and divider as one behavioural phase model fitted at the corner (its own ring and curve runs); only PFD, pump, filter, regulator and bias are transistors.
   * - DR14
     - The transistor run started "in lock" still carried its own start transient when the step came.
     - medium
     - Two transistor runs from the same start, +100 ps and −100 ps; the step response is half
       their difference.
     - Loop bench (correction_ok, model_error_pct from the pair). Status: fixed. The loop bench runs the pair (+100 ps and −100 ps from the same start); correction_ok and model_error_pct come from half their difference.
   * - DR15
     - At ff_hot a held DN moves the ring 0.11 % a ns, so a synchronised fast path spends the hold
       budget.
     - high
     - A transistor-level limiter, armed in Locked, cuts any UP or DN pulse longer than about
       2.5 ns at the pump's switch drivers until the PFD resets.
     - Bench pump (limit_up_ns, limit_dn_ns at every corner); model bench hold_drift; logic bench
       (reference loss at swept phases). Status: fixed, then changed by R3-P1. The limiter (cp, LIM = 1 in Locked) now bounds the one-sided time (UP while DN is low, or the reverse) at 0.41 to 0.69 ns of charge over Icp at every corner (pump bench: limiter_cut_min, limiter_cut_max), holding both sides on the dummy node until the PFD resets; the 2.5 ns cut on a whole pulse is gone.
   * - DR16
     - A stalled divide-by-2 stops a CK/4 taken from the divider; a held UP then speeds the ring
       while the gate is open.
     - high
     - ckdiv4, its own never-reset divide-by-4 on the restorer's CK; the limiter cuts a held UP; in
       Locked, two REF events with no FB event drop gate_en and cp_en.
     - Bench vco (ck4_ok at the ring's clamp); logic bench (FB stopped in Locked); gate bench (held
       UP). Status: fixed. ckdiv4 (own TSPC toggles) counts 1.25 to 1.5 times the ring's clamp at every corner (vco bench ck4_ok); the stall rule cuts 2.43 REF periods after the last FB edge (logic bench); the gate bench's held UP shows no pulse under 400 ps.
   * - R3-M1
     - model_match compares only the 8 FB edges after the step, while the response peaks about 280 ns after it: models with half C1 or Kvco 30 % off read within the 20 % bar.
     - medium
     - The pair runs past the peak and at least 0.35 µs after the step, with the model bench's fits (the locked row now says so).
     - Loop bench over the new window; compare bench (model/compare.py, the comparison's known-answer
       test: the model at the tt fits against copies with Kvco or Kpd × 0.7 and × 1.3, R × 0.7 and
       × 1.3, C1 × 0.5 and × 2; Kpd stands for Icp, the model's gain being their product with Kvco);
       project rows model_match_test (least reading ≥ 7 %) and model_match_bar (model_error_pct ≤ 7 %).
       Status: fixed. The known-answer test reads 17.56 / 13.55 (Kvco), 13.34 / 11.06 (R), 12.82 / 7.93 %
       (C1), least 7.93 %; model_match 1.96 (tt), 2.83 (ss), 3.22 (ff), 2.07 (ff_hot), 4.32 % (ss_cold)
       (signoff sim of the loop bench on 681b47a at tt, ss, ss_cold and on 6eab43e at ff, ff_hot).
   * - R3-M2
     - hold_drift sampled the ring only at FB rises, so the limiter's cut charge after the last DN pulse (−3.0 to −3.4 % in the event model) fell between samples.
     - high
     - hold_drift over each CK/4 period, the kick included; the limiter bounds the one-sided time to about 0.3 ns (R3-P1), so the kick is 0.6 to 0.7 %.
     - Model bench (hold_drift per CK/4 period, the settled drift at 10 µs beside it); refloss bench (refloss_kick on transistors, refloss_model). Status: fixed. hold_drift 0.58 to 0.67 % over the corners, the settled drift at 10 µs −0.035 to −0.045 % (model bench, CI check of fb1f886); the kick on transistors 0.59 to 0.64 %, the model's within 3.7 to 5.4 % of it (refloss bench, same check).
   * - R3-M3
     - The loop bench fits its own Kvco, Kpd and regulator pole apart from the model bench, so model_match judges a second model.
     - medium
     - One set of fits, the model bench's, used by both.
     - Loop bench. Status: fixed. The loop bench takes the model bench's band curves (blocks.curve,
       lock_point), its AC fits of the filter and the regulator's pole (blocks.fit_filter, fit_pole) and
       its Kpd deck with the held sides; at tt the model bench reads the same filter, pole and Kpd and a
       Kvco of 2.4117 against the loop bench's 2.4120 GHz/V (signoff sim of both at tt on 681b47a).
   * - R3-M4
     - freq_error_ppm is printed whether or not the settling run has settled.
     - medium
     - Printed only when the phase error has settled at least 1 µs before the run's end.
     - Loop bench (settling run, 4 µs); make loop (benches/loop.py, the same rule). Status: fixed. The
       3 µs runs at ss and ss_cold were inside 100 ps but still on the filter zero's tail over their last
       microsecond (39 to 21 ps and 72 to 51 ps), which the 18.6 and 21.6 ppm read; at 4 µs ss reads
       0.058 ppm and ss_cold 13.66 ppm, settled 2.39 and 2.33 µs before the end (loop bench on 681b47a).
   * - R3-M5
     - lock_time's 100 ps hold was never judged, and the event model left out the static offset and took hand values for the overlap and the flag delays.
     - medium
     - Locked row lock_phase; the event model takes this corner's measured PFD delays, overlap, flag delays, Kpd and static offset (pwflag and pump benches).
     - Model bench (lock_phase_ps at every corner). Status: fixed. lock_phase 9.7 (tt) to 60.8 ps (ss_cold), lock_time 15.6 to 17.2 µs (CI check of fb1f886).
   * - R3-L1
     - The ring-domain counter was timed at 1.3 GHz / 4, below the ring's clamp (1.51 GHz at ss): setup fails by about 0.36 ns with the ring at its clamp.
     - high
     - ck4 timed at each Liberty corner's ring clamp (2.649 ns slow, 1.370 ns fast) with the 5 % derate, one STA session a corner; the ring domain rebuilt so every path is a flop, a small counter or a registered compare.
     - Flow bench (flow_setup, flow_hold). Status: fixed. Setup 0.048 ns slow and 0.244 ns fast, hold 0.190 and 0.050 ns, DRC 0 (flow bench, e1fa3b5; rerun in CI check of fb1f886). Outside CI: the slow Liberty at −40 °C with the clamp of the ss, 1.71 V, −40 °C, low R and C crossing misses setup by 0.737 ns (flow_setup_ss_n40C_crossing pending).
   * - R3-L2
     - REF lost in the band search was never flagged, and a gap inside the PHI count gave a wrong ic with nothing flagged.
     - high
     - Mode 9: from Settle on, the ring domain counts its own CK/4 over seven REF periods and flags ref_lost once the count since the last REF event passes 3.5 times a period's; a count or wait that spans a gap is discarded.
     - Logic bench (refloss_settle, refloss_search, refloss_phi_count, refloss_phi_count_edge; refloss_any_periods). Status: fixed. ref_lost within 3.75 REF periods in every state the cases cover (logic bench, CI check of fb1f886); no band or ic from a count that spans a gap. A loss in Reset or in Settle's first 8 to 14 periods, before the first seven-period count, raised no flag (refloss_settle_start) until the power-on count of R4-L1 (below), which flags it.
   * - R3-L3
     - A dead ring, or every band too slow, looped through Reset for ever with every status bit 0.
     - medium
     - Mode 10: cal_error, at most three retries, then a wait in Reset with the pump off and the gate shut; a reason in register 0 on every exit to Reset.
     - Logic bench (ring_never_starts, every_band_too_slow, no_band_holds_target, nonint_ratio_jitter_start). Status: fixed; the datasheet's register table has the reason and calibration-cause bits.
   * - R3-L4
     - At N = 16 the fast path cut 0.04 ns before the next FB edge in the event model, which left out the PFD's 0.66 ns delay.
     - high
     - The fast path takes DNL through one synchroniser; the event model carries the PFD's delay, the reset overlap and the flag delays at the slow corner's figures.
     - Logic bench (cut_ns_worst_N16/18/20, cut_margin_ns_worst, row fast_path_margin). Status: fixed: the cut comes at most 11.24, 9.72 and 9.24 ns after DN rises at N = 16, 18 and 20, at least 8.15 ns before the next FB edge (logic bench, CI check of fb1f886); not within T/4 (refloss_fast_path_margin pending).
   * - R3-L5
     - The routed netlist's reset case checked only the reset values, so a netlist that never leaves reset passed.
     - medium
     - The case also requires the release (gate_rst falls within 5 to 7 REF rises) and the registers' reset values read back on the bus.
     - Logic bench (reset); flow bench (flow_gl_reset on the routed netlist). Status: fixed: gl_reset_ok 1 (CI check of fb1f886).
   * - R3-A1
     - The PFD's reset-delay capacitor had its gate on VSS, so the RC it was meant to add was absent; the overlap read 364 ps at ss_cold.
     - low
     - Removed; the overlap is the gates' and the flip-flop's, measured.
     - Pwflag bench (pfd_overlap, 150 to 300 ps); pump bench. Status: fixed: 164 ps (ff) to 270 ps (ss_cold), the PFD driving the pump itself (CI check of fb1f886).
   * - R3-D1
     - The tuning-curve plots' titles printed a machine path; code and documents named a brief, an issue and helpers.
     - low
     - Titles name the run by commit; the words go; code comments point to no review id or plan.
     - Reading the files; make plots-signoff RUN=... Status: fixed; the plots in doc/plots are drawn from CI check of 9553acd (the vco and model benches unchanged since).
   * - R3-D2
     - make loop always exits 0, so use case 1 is never judged; the whole loop on today's blocks has run at tt only.
     - high
     - make loop judges each corner's rows and fails on a miss; a run at every corner.
     - make loop at five corners. Status: fixed. make loop keeps each corner's signoff sim exit status and
       signoff's row verdicts, and fails on a miss, on a row of the whole run with no figure (loop_lock at
       every corner, loop_lock_typical and power at tt) or on any other exit; the pair's rows are named as
       not measured by it; its own configuration (sweeps/loop.toml, patience 2) doubles the time-out. Its
       five-corner run on 9ec739d (side by side) exited 0: freq_error_ppm 0.46 (ff) to 18.98 (ss), settled
       0.31 (tt) to 1.46 µs (ss_cold) into 3 µs, power 4.61 to 8.37 mW (README, make loop section).
   * - R3-P1
     - The kick after a reference loss is (2π)²·fc·f_pole·t/f_ref for a one-sided pump time t, so C2 and R cannot lower it without costing margin; a 1 ns cut still leaves 1.2 to 1.9 %.
     - high
     - The limiter bounds the one-sided time (DN without UP, or the reverse) at the pump's switch drivers to about 0.3 ns in Locked, both sides held on the dummy node until the PFD resets; the PFD's UP and DN, which the lock flags see, are not cut.
     - Pump bench (limiter_cut_min ≥ 0.15 ns, limiter_cut_max ≤ 0.8 ns, limiter_pass at every corner); refloss bench; model bench hold_drift. Status: fixed: the cut passes 0.39 to 0.67 ns of one-sided time, a 0.15 ns pair passes within 4.4 % (pump bench), the PFD + pump gain near lock 1.07 to 1.14 (pump_gain), CI check of fb1f886.
   * - R3-P2
     - A drawn ring 20 % slower than today's schematic tops out at 1.016 GHz at ss.
     - high
     - Load the schematic with the estimated extracted load and resize before drawing; fallbacks named.
     - Vco bench with the estimated load; the ring configuration. Status: open, not built in this tree (ring pending).
   * - R3-P3
     - Mode 9 with one fixed CK/4 threshold flags late with a slow ring and not at all with a stopped one.
     - high
     - In Acquire the FB rule (three FB periods with no REF edge) and a missing-edge count cut the pump and flag; where FB is held, the threshold is 3.5 times the ring domain's own count of a REF period.
     - Logic bench (refloss_acquire, refloss_acquire_N16, refloss_settle, refloss_search). Status: fixed: flagged within 4 periods in each case (CI check of fb1f886).
   * - R3-P4
     - Mode 10 set cal_error for a computed code of 8 or −1, though clamped it gives an fc inside the row.
     - medium
     - Clamp first; cal_error only when the clamped code's fc is outside 2 MHz ± 30 %.
     - Logic bench (ic_clamped_fc_in_range locks, ic_clamped_fc_low sets cal_error). Status: fixed.
   * - R3-P5
     - The pair's step rules disagreed, and with the peak at 400 ns the pair alone would take most of the loop's budget.
     - low
     - One rule: the step after the third edge, ten or more cycles, the run to the step plus 1.3 times the model's peak time.
     - Loop bench's CPU by corner. Status: fixed: the step after the third REF edge, each run to the step
       plus 1.3 times the model's peak time (at least 0.35 µs), 40 to 42 FB periods counted over the pair;
       the loop bench took 677, 579 and 634 s at tt, ss and ss_cold (signoff sim on 681b47a, other runs
       beside it), within the plan's 13 core-minutes a corner.
   * - R3-P6
     - At ss_cold the pair starts with FB 0.79 to 0.96 ns ahead of REF, so with the 0.3 ns limiter armed its start is slew-limited and half the pair's difference is no longer the linear response.
     - medium
     - The pair starts from the corner's settled operating point and the bench shows no one-sided time past the limiter after the step; the event model carries the limiter from the lock flag on.
     - Loop bench at ss_cold; model lock_time and lock_phase. Status: fixed. The regulator starts from
       its loaded state (VREG within 0.5 mV from t = 0, where it rose to 1.008 V and took 50 ns to return),
       VCTRL from two short start runs for a 20 ns FB period, REF at FB's first edge plus the PFD + pump's
       zero-charge offset: FB − REF 45.1, 43.5, 33.4 ps over the first edges at ss_cold (−12.5 to −19.6 at
       tt); the largest one-sided time after the step 162 ps (up) against a 0.524 ns cut at ss_cold, and
       model_error_pct is printed only while no side reaches its cut (loop bench on 681b47a). The pair
       still drifts 2 to 14 ps a REF period before the step (failures note).
   * - R4-A1
     - The PFD + pump's static offset was judged at N = 20's lock point only; at ss_cold, code 1, the review's decks read +2.0 fC at 0.8 V, −2.33 fC at 1.0 V and −6.35 fC a period at 1.12 V: 74 ps to 232 ps across the window.
     - high
     - Measure first: the pump bench finds the window itself (the regulator's DC tracking, the restorer) and nulls the charge per period at the window's floor, VPRE and ceiling, codes 0 and 7, limiter armed, from short offset decks; a null beyond 100 ps is bracketed by a second deck (125 to 350 ps), and a charge that changes sign more than once fails. The pump's switches and drivers are redesigned in a later order, after the regulator.
     - Pump bench, pump_offset (≤ 50 ps) and ref_spur (the worst of the six points) at every corner. Status: measured, not met (pending, unaring:spec:pump_offset): 148.01, 167.28, 118.94, 192.16 and 262.00 ps at tt, ss, ff, ff_hot and ss_cold (the floor, code 0, except ss_cold: the ceiling, code 0); ref_spur met, worst −38.55 dBc at ss_cold (pump bench at each corner on 95385ba).
   * - R4-A2
     - The limiter's pass was checked at 0.15 ns and code 7 only; at ff, code 0, the review saw 16 % of a 0.2 ns pair lost with UP ahead; the loop's pair reaches 0.15 to 0.2 ns one-sided after its step.
     - medium
     - Measure first: limiter_pass over twelve pairs (0.15, 0.20, 0.25 ns; UP and DN ahead; codes 0 and 7), the pairs before the held pulses; the loop bench prints the pair's largest one-sided time. The limiter's decision at 0.25 ns or more at every corner waits for the pump's redesign.
     - Pump bench, limiter_pass; loop bench, loop_one_sided (≤ 250 ps). Status: measured; limiter_pass not met at ff (51.07 %, UP ahead 0.25 ns, code 7) and ff_hot (59.48 %, DN ahead 0.25 ns, code 0), met at tt, ss and ss_cold (8.06, 3.69, 3.79 %) (pump bench on 95385ba; pending, limiter_pass); loop_one_sided met: 104.4 ps at tt against a 484 ps cut (loop bench on fab84e6), 162.3 ps at ss_cold (edb5f7a).
   * - R4-M1
     - model_match_bar's 7 % came from a known-answer test at tt on fixed figures; on each corner's own fits a model with C1 doubled read 6.22 % at ss and 6.19 % at ss_cold, under the bar.
     - medium
     - The loop bench reads the transistor pair's response against each one-figure-wrong model of its own corner's fits (Kvco, Kpd, R × 0.7 and × 1.3, C1 × 0.5 and × 2, C2 and the regulator's pole × 0.5 and × 2 where they move the margin by more than 2°); row model_match_sep replaces model_match_bar.
     - Loop bench, model_match_sep (the least wrong reading at least 2 points of the step above the right one) at every corner; the compare bench keeps the comparison's known-answer test. Status: fixed: at tt C2 × 0.5 the least, 7.79 % against 2.48 %, 5.30 points (loop bench at tt on fab84e6); at ss_cold 5.16 points, one-sided time 162.3 ps (loop bench at ss_cold on edb5f7a); every corner's figure in the README's table.
   * - R4-M2
     - lock_us and lock_phase_ps took max() over the ratios, which skips a NaN after the first: with N = 18 and 20 never locking the model bench printed lock_us = 16.600 and both rows passed.
     - medium
     - A ratio that never locks prints neither figure and the model bench exits 1.
     - Compare bench, lock_reduction_test (stubbed lock runs). Status: fixed: lock_reduction_ok = 1 (compare bench at tt on fab84e6).
   * - R4-M3
     - refloss_model fed the event model the transistor run's own DN charge, so an error in the model's cut could not show.
     - medium
     - The model's kick from the model's own cut (the Kpd deck's held charge at the bench's lock point and code), the transistor charge printed beside it; the DN pulse's share of each 5 ps step counted.
     - Refloss bench, refloss_model. Status: fixed: 20.444 against 20.355 fC, kick 0.6106 % against 0.5862 %, refloss_model 4.168 % (refloss bench at tt on fab84e6).
   * - R4-M4
     - The planted leak on VCTRL reran the whole model bench at every corner: about 1030 s of a clean CI run's wall time.
     - low
     - A leakage row on a bench of seconds (benches/leak.sp: everything on VCTRL, pump tristated, across the window, codes 0 and 7), the fault moved onto it.
     - Leak bench, vctrl_leak (≤ 60 nA) and vctrl_leak_target (stretch, ≤ 10 nA); fault model_leak_vctrl fails vctrl_leak. Status: fixed: 0.026 nA at ff_hot, the worst corner, in about 7 s of CPU a corner (leak bench on 36e317e); CI's CPU by bench in the README.
   * - R4-L1
     - REF never started, stopped in Reset, or stopped 7 or 12 REF periods into Settle: no ref_lost while it lasted; the status read as a healthy Settle.
     - high
     - REF's toggle and its synchroniser into CK/4 reset by rst_n only; a power-on count of CK/4 cycles since the last REF event (ring_domain, function 4) where the ring's own count has no measurement; ref_lost's flop reset by rst_n only.
     - Logic bench: the four start cases; refloss_any_flag. Status: fixed: flagged at 2.14, 1.92, 2.08 and 3.56 REF periods (logic bench at tt on aefc531); refloss_settle_start left signoff/pending.
   * - R4-L2
     - FB's toggle crossed into the REF domain once a period and in lock sat on REF's sampling edge: with FB − REF jittered 3 ps about 0 ps, FB events were lost and the FB watchdog tripped (an exit to Reset 9.32 µs after the lock flag on 1c808da).
     - high
     - One FB event every second FB rise into the REF domain (fb_cnt[1]), so two toggles never fall between two REF samples; the watchdog's rule counts those events.
     - Logic bench: fb_ref_skew (FB − REF at 3 ps rms about 0, ±3 and ±20 ps, 100 µs each, N = 16). Status: fixed: no exit in 500 µs; measured means −19.52 to +20.52 ps, rms 2.98 to 3.02 ps (logic bench at tt on aefc531).
   * - R4-L3
     - One skipped REF edge in Locked: the fast path cut right, but the exit read as loss of lock and ran a whole band search (16 µs without a clock).
     - medium
     - A cut in Locked without a stall returns to Acquire with the same band and ic; the lock detector's run restarts at Align.
     - Logic bench: one and two skipped edges at three phases, N = 16 and 20. Status: fixed: relock 1.86 to 1.88 µs after REF's return, phase within 0.90 ps from the relock flag (logic bench at tt on aefc531).
   * - R4-L4
     - cases.py accepted any band when the expected band's count was within 2 of the target (58 of 64 band and code pairs passed at N = 20 and 16), and checked the code only when the band matched.
     - medium
     - The band checked exactly (the floor or ceiling of each count), the code against the band chosen.
     - Logic bench's band cases. Status: fixed: 3 of 64 (band, code) pairs pass at the worst sweep point (a band tie), 1 or 2 elsewhere (logic bench at tt on aefc531).
   * - R4-L (lesser)
     - The DN-held guard had no case that failed without it; n and div_rst changed on the same REF edge; ring_rst_n is sampled as data by the power-on flops; with the ring dead the band moves before CLOSED; rst_n moves band and preset while the gate may be open.
     - low
     - n applied only with div_rst already high; refloss_dn_guard cases (DNL dead, N = 20, two phases); the other three in the datasheet's controller notes.
     - Logic bench: ratio_change under the tightened invariant, refloss_dn_guard. Status: fixed in part: with DNL dead the guard alone cuts 14.4 ns after DN with 5.0 ns to spare at N = 20, but 0.595 ns after the next FB edge at N = 16 (one Icarus run of eight phases on aefc531): pending, dn_guard_n16.
   * - R4-L5
     - The flow timed the slow Liberty at 100 °C with ss's clamp only, while the ring is fastest cold (ss, 1.71 V, −40 °C, R and C low: clamp 1.816 GHz): the ring domain missed setup by 0.737 ns at −40 °C on the fast path's kill flop; the divider counts every ratio only to 1.676 GHz there.
     - high
     - A third timing corner in the flow bench (the slow Liberty at −40 °C, min RC, CK/4 at that clamp), rows flow_setup_cold and flow_hold_cold; the kill flop fed by three flops. Five attempts at registering the ring domain's events and thresholds reached −0.680 ns (d57d8e0) but made the event model at ss_cold stop locking, and were taken back out (doc/failures.md). The divider's count at that crossing waits for the regulator's redesign, which sets the cold clamp.
     - Flow bench at its three corners. Status: open: cold setup −1.044 ns, slow setup −0.218 ns (row flow_setup, met at +0.048 ns in the CI check of a528470), fast +0.240 ns, hold met at all three (flow bench on the tree of 3f2d70c with logic/rtl, flow/ and model/event.py as on edb5f7a); pending, flow_setup_cold and flow_setup; fast_path_margin 8.151 ns (logic bench, same tree); the divider at the cold crossing pending (crossing_divider_change_ss_rc_low_cold).
   * - R4-S1
     - One VDD feeds every block and nothing bounded what its noise does to CLK_OUT; the datasheet's estimate held the VREG path alone and said the loop does not see the restorer's delay.
     - high
     - Measure first: the supply bench, every VDD path on transistors at the N = 20 lock point through the corner's loop model; the datasheet's conditions of use; the regulator's redesign is the next analog order.
     - Supply bench, supply_pushing (≤ 1.5 ps/mV), supply_pushing_stretch, supply_step (≤ 60 ps) at every corner; make supply-ripple outside CI. Status: measured, not met (pending): 5.54 ps/mV and 227.4 ps at ss_cold, 3.52 ps/mV and 142.1 ps at tt, 2.69 ps/mV and 110.4 ps at ff_hot (supply bench on 928a07a); the long transient reads 0.03 to 0.54 ps/mV below the bench at 1, 3 and 10 MHz and 3.1 to 11.2 ps below it on the step, at tt and ss_cold (make supply-ripple on 928a07a).
   * - R4-P1
     - The regulator's first target (−45 dB at 3 MHz) left the VREG path alone about 52 of supply_step's 60 ps at ss_cold.
     - medium
     - A per-path budget at ss_cold's Kvco (the plan); the bench prints each path's share.
     - Supply bench's shares. Status: measured (pending, supply rows): VREG 3.91, restorer 1.11, gate and buffer 0.44, divider 0.28 ps/mV at ss_cold; the step's VREG peak 173.2 ps (supply bench at ss_cold on 928a07a).
   * - R4-P2
     - The supply estimate left out the divider, read the ring's .op midpoint, and had no step direction.
     - medium
     - The divider's and the restorer's slopes in the bench; the ring in the AC deck as a load fitted from two short transients at VREG ± 10 mV; a rise at the 1.71 V corners, a fall at 1.89 V, both at tt.
     - Supply bench by path. Status: fixed: the divider's lasting share 34.8 ps of the step at ss_cold; at tt rise 139.7 ps, fall 142.1 ps (supply bench on 928a07a).
   * - R4-P3
     - pump_offset at its limit plus the mismatch measured left 6 ps of lock_phase's 100 ps; the match bench ran at one lock point and read its null off a line through two decks, outside the points it measured.
     - medium
     - The match bench runs at the worst of the six points found on each sample by its own decks, and brackets the null between two measured charges of opposite sign (a coarse deck 50 ps apart, then 10 ps leads); no bracket fails the bench.
     - Match bench at ss_cold, 8 samples. Status: measured: the worst point is the ceiling (1.110 V), code 0, on every sample; static offset 240.32 to 301.95 ps, the loop at that offset left −4.73 to −0.51 ps unbalanced (−26.62 to +135.03 ps with the line, 0cb7a32); ref_spur_mismatch met, −62.54 to −59.20 dBc (match bench at ss_cold on 406d46d); pending, pump_static_offset.
   * - R4-P4
     - The plan's CPU lines summed to 203 core-minutes with no line for the new benches and faults.
     - low
     - Lines for each, closing at 190 core-minutes (head of signoff/unaring.toml); the leak fault on its short bench; the loop bench's curve run and the model bench's DC deck at ff cut.
     - CI's CPU by bench. Status: see the README's table of CI's CPU by bench.
   * - R4-P5
     - Work orders bundled measurement and redesign, in an order where the pump would be proven across a window that the regulator's redesign then moves.
     - low
     - Measure first (the benches that judge the whole window and the model checks; the controller; the supply by path), then redesign (the regulator with the cold clamp; the pump's switches and limiter), then draw the ring.
     - The order of the work. Status: followed: the measuring rows stand; their misses are pending for the redesigns.
   * - R4-D1
     - The power row read the analog blocks only; ctrl (a ring domain at 250 MHz from Settle on) was never counted, and the current in Reset was not given.
     - medium
     - ctrl's power from the flow's report_power at the lock's rates (row ctrl_power, at most 1 mW); the supply current in Reset from a run of the analog top in Reset in the supply bench; the datasheet gives the analog blocks and ctrl side by side. The ring domain's idle functions on a gated clock read 1.534 mW (d57d8e0) and went out with the cold corner's attempt.
     - Flow bench, ctrl_power; supply bench, reset_ma. Status: in part: ctrl_power not met, 4.356 mW (registers 2.286, clock tree 1.864, logic 0.206; flow bench on the tree of 3f2d70c with logic/rtl, flow/ and model/event.py as on edb5f7a; pending, ctrl_power); in Reset the analog blocks draw 2.831 mA at tt, 1.928 at ss_cold and 3.996 at ff_hot (supply bench on 7917b71; every corner in the datasheet); ctrl's power in Reset not measured.
   * - R4-D2
     - doc/port_figures.md came from an old commit with uncommitted changes; plots were said to come from the datasheet's run though the model and vco benches had changed; review figures named no run.
     - low
     - Port figures regenerated from a committed tree; plots redrawn from a named CI run; each figure here names its run.
     - Reading. Status: fixed: doc/port_figures.md from db141bd with a clean tree (PORT_JOBS=1 make port: cp 116 devices, bias 59, pfd 37); the plots' titles name their run.
   * - R4-D3
     - flow/ctrl.sdc sourced signoff's helper by a fixed path and flow/bench.py defaulted PDK_ROOT to one; comments gave scratch-run figures; make flow exited 0 on a miss; make help listed few targets.
     - low
     - Both from the environment, failing clearly when unset; figures with commit and command; make flow judged by signoff sim (non-zero on negative slack, a DRC violation or gl_reset_ok = 0); make help lists every target.
     - Reading; make flow. Status: fixed (c5dbc51, 805bfa3, 09403a4).
   * - O1
     - CLK_OUT can follow VDD during the ramp, before CK runs: GATE_RST clears only the gate's first synchroniser stage.
     - high
     - None in the circuit; the datasheet says so.
     - A whole-top ramp outside the benches. Status: open, in the datasheet.

The same review also found, outside its numbered rows: the lock flag could pulse when REF returned in
Acquire with the consecutive count at K − 2 or K − 1 (fixed: the comparison is with K + LOCK_SYNC
there; logic bench cases refback_acquire_run65 to run67); a false stall after a long loss (fixed: after
a reference loss has cut, a slowed ring's FB is not taken for a stalled divider; refloss_20ms_ring_slowed);
a reference loss in Acquire (refloss_acquire, refloss_acquire_N16); the SDC's comments that FB runs
during the band search (corrected: the divider is held there); the flow bench now fails on any
unconstrained endpoint of check_setup it does not list; make safety keeps each run's exit status.
Each of these ran in the CI check of fb1f886 (logic bench: 83 cases, 0 failures; flow bench).
