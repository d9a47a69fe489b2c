unaring: the project's review table
===================================

The project's one review table. It holds every finding of the plan's design review (shared design
review page, first round, DR1 to DR11), every case of the second review of the plan (cases 1 to 4),
and every finding of the review of the revised plan (same page, DR12 to DR16): the failing case in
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
       hold_drift; gate bench (held UP with the limiter). Status: fixed. The fast path is in the ring domain (logic/rtl/ring_domain.sv: DN high at two CK/4 samples in Locked drops cp_en and gate_en); ref_lost within 3.78 REF periods worst; the pump's limiter cuts at 1.9 to 3.2 ns; hold_drift and pulse_width are met at every corner. Open: the cut comes 12.8 to 20.2 ns after DN rises, not within T/4 as first written (refloss_fast_path_margin in signoff/pending).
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
       (reference loss at swept phases). Status: fixed. The limiter (cp, LIM = 1 in Locked) cuts a held UP and a held DN at 1.9 to 3.2 ns at every corner (pump bench); hold_drift with the limiter's charge is met at every corner.
   * - DR16
     - A stalled divide-by-2 stops a CK/4 taken from the divider; a held UP then speeds the ring
       while the gate is open.
     - high
     - ckdiv4, its own never-reset divide-by-4 on the restorer's CK; the limiter cuts a held UP; in
       Locked, two REF events with no FB event drop gate_en and cp_en.
     - Bench vco (ck4_ok at the ring's clamp); logic bench (FB stopped in Locked); gate bench (held
       UP). Status: fixed. ckdiv4 (own TSPC toggles) counts 1.25 to 1.5 times the ring's clamp at every corner (vco bench ck4_ok); the stall rule cuts 2.43 REF periods after the last FB edge (logic bench); the gate bench's held UP shows no pulse under 400 ps.
