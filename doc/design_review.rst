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
       hold_drift; gate bench (held UP with the limiter). STATUS_DR1
   * - DR2
     - The window 0.5 V to VDD − 0.4 V is not usable: the OTA, the ring's PMOS and the restorer
       fail at its ends.
     - high
     - Window per corner measured (about 0.8 V to VDD − 0.6 V); band edges count only where VREG
       tracks VCTRL within 10 mV and the restorer toggles.
     - Bench vco (window_lo_v, window_hi_v, VREG − VCTRL, band edges). STATUS_DR2
   * - DR3
     - A count-based lock detector resolves only 1/W, so the lock flag would mean about 1 %.
     - medium
     - Phase lock detector: UP and DN each shorter than about 1 ns for K REF periods; the model
       checks the phase error stays within 100 ps from the flag on.
     - Logic bench (lock flag against the event model's phase error); model bench lock_us.
       STATUS_DR3
   * - DR4
     - Gate and divider benches driven from ideal sources hid duty errors and CK/CKB skew.
     - medium
     - Gate bench on ring + restorer + gate + buffer; divider driven through the restorer with its
       real loads; vco bench prints the duty.
     - Benches gate, divider and vco. STATUS_DR4
   * - DR5
     - Leakage onto VCTRL taken from the pump alone.
     - medium
     - Every device on VCTRL (pump switches, replica input, regulator input and PRE switch, filter)
       in the pump bench's and the model's leakage.
     - Bench pump (leak_na, ff_hot worst); model bench hold_drift. STATUS_DR5
   * - DR6
     - Leaving Locked switched band and preset while the gate still passed pulses.
     - high
     - Every exit from Locked drops gate_en and waits for the gate's CLOSED first.
     - Logic bench asserts the order on every exit. STATUS_DR6
   * - DR7
     - The register allowed N = 22 to 30, which cannot lock at ss and narrows the pulse.
     - medium
     - The register accepts N = 16, 18, 20 only and sets ratio_error otherwise; Acquire has a
       timeout. The divider is still tested at 16 to 30.
     - Logic bench (every refused ratio, an Acquire timeout); divider bench at every ratio.
       STATUS_DR7
   * - DR8
     - A stalled or overdriven divider reads as a slow ring and runs the loop away.
     - high
     - VREG clamp bounds the ring; the divider counts every ratio 10 % above the ring's ceiling;
       FB watchdog; timeouts on every handshake.
     - Divider bench (overspeed_ok, every corner); logic bench (FB stopped, FB miscounting).
       STATUS_DR8
   * - DR9
     - Kvco of a supply-tuned ring spreads fc over 0.8 to 3 MHz with too little margin.
     - high
     - Programmable pump set by the band search from Kvco counted at two preset levels; zero at
       fc/4 to fc/6, pole at 6·fc; the model carries the sampling delay and the regulator's pole.
     - Model bench (fc_error_pct, phase_margin_deg over N = 16, 18, 20); loop bench model_match.
       STATUS_DR9
   * - DR10
     - The loop bench was CI's critical path.
     - medium
     - The loop bench starts from the model's band, ic and VCTRL, runs no ISF or .noise and
       carries no planted fault.
     - CPU time of every bench in the closing note; no [[fault]] names a loop row. STATUS_DR10
   * - DR11
     - A 1.5 GHz divider target leaves too little for extraction.
     - medium
     - Target 1.8 GHz at ss on the schematic with wire loads; the drawn front must meet the rows
       extracted.
     - Divider bench (schematic); the drawn front's configuration (next issue). STATUS_DR11
   * - case 1
     - A binary band search can end on a band that misses the target when bands overlap.
     - medium
     - After the binary search, count the bands either side of the target at VPRE and keep the
       nearer.
     - Logic bench (target swept across a whole band step). STATUS_C1
   * - case 2
     - After a long reference loss the ring stops and the ring-clocked logic cannot restart it.
     - high
     - REF-domain watchdog of the ring clock clears the ring domain asynchronously and goes to
       Reset, whose preset restarts the ring.
     - Logic bench (long loss, 20 ms). STATUS_C2
   * - case 3
     - No corner covered slow silicon when cold.
     - medium
     - Corner ss_cold (ss, 1.71 V, −40 °C, high R and C); now locked in the specification's
       limits.
     - Every bench at ss_cold. STATUS_C3
   * - case 4
     - No transistor bench powered up the bias or the preset.
     - medium
     - Start-up bench: VDD ramped in 1 µs and 100 µs, then PRE stepped with the whole filter; its
       settling time sets the Settle count with 50 % margin.
     - Bench startup (settle_us, settle_periods); the controller's Settle count. STATUS_C4
   * - DR12
     - Icp·R follows absolute temperature (PTAT bias, res_high_po filter), which the band search
       cannot see.
     - high
     - The pump's reference is a fraction of VDD across a res_high_po resistor matched to the
       filter's; the IC code has three bits.
     - Bench pump (Icp·R at every code and corner); model bench loop_bandwidth, loop_margin.
       STATUS_DR12
   * - DR13
     - The settling run still switched the restorer, gate and buffer at 1 GHz and cost as much as
       the whole loop.
     - medium
     - Settling run with the ring, restorer and divider as one behavioural phase model fitted at
       the corner; gate and buffer left out; only the 50 MHz and DC blocks on transistors.
     - Loop bench (settling run); CPU time per bench in the closing note. STATUS_DR13
   * - DR14
     - The transistor run started "in lock" still carried its own start transient when the step came.
     - medium
     - Two transistor runs from the same start, +100 ps and −100 ps; the step response is half
       their difference.
     - Loop bench (correction_ok, model_error_pct from the pair). STATUS_DR14
   * - DR15
     - At ff_hot a held DN moves the ring 0.11 % a ns, so a synchronised fast path spends the hold
       budget.
     - high
     - A transistor-level limiter, armed in Locked, cuts any UP or DN pulse longer than about
       2.5 ns at the pump's switch drivers until the PFD resets.
     - Bench pump (limit_up_ns, limit_dn_ns at every corner); model bench hold_drift; logic bench
       (reference loss at swept phases). STATUS_DR15
   * - DR16
     - A stalled divide-by-2 stops a CK/4 taken from the divider; a held UP then speeds the ring
       while the gate is open.
     - high
     - ckdiv4, its own never-reset divide-by-4 on the restorer's CK; the limiter cuts a held UP; in
       Locked, two REF events with no FB event drop gate_en and cp_en.
     - Bench vco (ck4_ok at the ring's clamp); logic bench (FB stopped in Locked); gate bench (held
       UP). STATUS_DR16
