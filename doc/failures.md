# unaring: design failures met, with their cause and fix

A few lines each: symptom, cause, fix. The block and the run where it was met come first.

## reg (regulator) and bias, first cut
- Regulator phase margin 0 to 20°. Cause: with 50 pF of decap and a 160 µm pass device, the pass
  gate's pole sat near the loop's unity gain while the pass device's gm spans 15:1 over the ring's
  load. Fix: a series R–C (about 450 Ω, 16 pF MIM) on the pass gate, a smaller decap (15 pF), and a
  fixed 0.5 mA bleed on VREG so the pass current never falls below it.
- VREG − VCTRL up to −35 mV. Cause: the OTA's gain was about 20, and its mirror's zero-input output
  sat far from the pass gate's operating range. Fix: L = 1 µm input pair and an lvt mirror sized to
  centre that output.
- +12.7 mV at ff_hot with a light load. Cause: the lvt mirror output device (24/1) left saturation
  with its gate at 1.46 V. Fix: 28/0.7.
- OTA tail 105 µA instead of about 340 µA. Cause: the standard-Vt PMOS diodes of the clamp's
  steering pair (VSG 1.1 V) pushed the steering device out of saturation. Fix: lvt diodes.
- The clamp's pair added +11 mV inside the window. Cause: a soft handover between VCTRL and the
  clamp reference. Fix: 17.5 µA offset currents and a wide weak-inversion steering pair, so the
  losing side carries nothing well before the crossover.
- The preset took 2.1 µs. Cause: a weak switch (about 5 kΩ at 1 V) with the follower sensing ahead
  of it. Fix: feedback taken from VCTRL itself, and wider switches (now 0.15 to 0.52 µs).
- 4.3 µA onto VCTRL at ff_hot with VCTRL at VDD. Cause: an lvt PMOS in the VCTRL-side preset
  switch. Fix: standard-Vt devices (160 nA there; about 1 pA inside the window).
- Preset follower offset 8 mV at ff_hot. Cause: a short, narrow pair. Fix: L = 1, W = 40 (2.9 mV).
- Bias first gave 2.8 µA (PMOS VSG 1.5 V) and the regulator's IB pin sat at only 0.42 V. Cause:
  undersized beta multiplier and IB diode. Fix: resized both (9.8 µA at tt, IB pin 0.66 V).
- An apparent 4 % drift between two equal bias outputs in a transient. Cause: a measuring voltage
  source's current carries capacitor ringing under trap integration. Fix: measure device currents.

## ring and lvl (level restorer), first cut
- lvl duty 70 % at tt. Cause: the self-biased input inverter's feedback was a long NMOS, which
  conducts one way only as a source follower, so the input sat 0.25 V off its trip point. Fix: a
  linear res_high_po feedback resistor (about 50 kΩ).
- CKB 30 to 50 ps late. Cause: the CKB path's first inverter drove the transmission gate and the
  driver but was sized like the lightly loaded CK-path inverter. Fix: upsized it PMOS-heavy and made
  the cross-coupled pair as strong as the stage it ties to (skew now 2 to 10 ps).
- lvl broke at ss_cold (duty 57 to 61 %, skew up to 128 ps). Cause: a small input inverter on VREG
  swung only 0.24 V at VREG = 0.8 V, and that partial swing met splitter inverters with different
  trip points. Fix: AC-couple the ring node directly, with two restoring inverters before the
  splitter (lvl's VREG port is now unused inside the cell).
- Duty sat at 52 to 55 %. Cause: restoring inverters' PMOS too strong. Fix: 2 to 1.5 µm (48.5 to
  53 % now).

## divider, first cut
- div2 stuck at mid-level after reset. Cause: a clock footer shared by both branches shorted the
  two latch nodes together while both inputs were high. Fix: one footer per branch.
- div2 failed 1.8 GHz at ss. Cause: a 0.55 µm PMOS load gave a 200 ps DCVSL rise. Fix: PMOS 1.2 µm
  against NMOS 2.0 µm (1.0 µm had failed 2.6 GHz at ss).
- The divider stalled after an overspeed (at 4 GHz, tt, div2 sat with both nodes low and gave no FB
  even once the input fell back to 2 GHz). Cause: inverters between the latches let "both nodes low"
  sustain itself around the loop. Fix: drive each latch straight from the other latch's nodes, as
  the published divider does. This is the overspeed case of design-review finding DR8.
- The C2MOS cell's MO buffer formed a latch and MO never rose. Cause: an internal net `mo` and the
  port `MO` are one node, since SPICE ignores case. Fix: renamed the internal net.
- At ss, 1.8 GHz, P0 was applied to the wrong cycle on a ratio change. Cause: the second cell's MO
  arrived one input period after its output rose and raced the first cell's sampling edge. Fix:
  re-time MO on the falling clock edge in the C2MOS cells (2 to 3 periods of margin).
- A first re-time moved the whole MO flip-flop to the falling edge, and P1 and P2 then did nothing.
  Cause: the swallow term was high only around the edge where O falls. Fix: keep the flip-flop on
  the rising edge and add the re-time latch.

## gate (clock gate and buffer), first cut
- OUT followed EN within one cycle, with runts down to 99 ps. Cause: an internal net `en` was the
  port EN, since SPICE ignores case, so the synchroniser was bypassed. Fix: internal nets renamed.
- The first pulse was 260 ps at ss, 1.3 GHz, 45 % duty. Cause: the kit latch (dlxbn_1) takes about
  350 ps from D to Q at ss, and a two-inverter local clock for the flops added about 190 ps, so
  the latch output arrived after CK rose. Fix: flops clocked from CK directly, and an own
  transistor-level latch.
- RST narrowed a pulse by 16 ps, a latch hold race that could have become a runt at a finer phase.
  Cause: RST cleared the second synchroniser flop asynchronously just as the latch shut. Fix: RST
  clears only the first flop; the second is a plain flop.
- Duty error +15 ps and a slow OUT rise with 2:1 PMOS/NMOS ratios everywhere. Fix: NAND PMOS
  1.2 µm and buffer stages 3.5/7 and 9/20 µm (duty error now −3.7 to +1.1 ps).
- CLOSED fell a cycle late: the latch output had only 60 ps left before CK rose (ss, 1.3 GHz,
  55 %). Cause: a weak 0.5 µm stack in the latch. Fix: 1.0 and 1.5 µm stacks and a stronger local
  CK inverter (136 ps left now).

## The loop bench
- The behavioural loop stopped with "timestep too small" near 4 ns. Cause: the behavioural ring's
  phase integrator (a current into a capacitor) has no DC solution, so the operating point left
  it undefined. Fix: an initial condition of zero on that node inside the stand-in.
- A first ring step (every band at three VCTRL points, 24 copies of regulator, ring and restorer)
  ran for over 16 minutes. Cause: each copy forces the smallest time step on all. Fix: every band
  at the window's middle (8 copies), then only the chosen band at three points.
- The transistor loop's frequency error was still 212 ppm after 2 µs in the behavioural loop, and
  the transistor loop was slower still to lock. Cause: REF's first edge fell about 5 ns from FB's
  first edge, and the filter zero's slow tail carried that phase error for microseconds. Fix: the
  ring step also counts the divider's latency from reset, and REF's first edge is placed where
  FB's first edge is due (10 ppm at 2 µs behavioural, 1.75 ppm at 2.5 µs on transistors).
- The ring step failed with "timestep too small" at exactly its stop time. Cause: a stop time on an
  exact multiple of the maximum step leaves ngspice a last sliver of step of about 1e-23 s. Fix: a
  maximum step of 19.7 ps and stop times off that grid.
- The first CI check failed: the loop bench timed out after 60 minutes at tt, ff and ff_hot.
  Cause: 2.5 µs of the whole loop (about 500 transistors with the kit's cells) takes about an hour
  on one thread, longer on a machine loaded with other runs. Fix: the bench's time-out is 110
  minutes; the loop stays at 2.5 µs.
- The transistor pair did not start settled: at ss_cold (CI check of 4025a16) FB came 0.93 ns ahead
  of REF at the first edge and 1.14 ns at the third, and model_match read 25.1 %. Cause: only VCTRL,
  the filter and VREG had initial conditions; the regulator's internal nodes started from the
  operating point with the ring stopped, so when the ring started VREG rose to 1.008 V in 5 ns
  against its 0.975 V level and came back over 50 ns, and the ring ran fast through the divider's
  latency. Fix: an operating-point deck loads the regulator with the ring's supply current and
  gives every internal node of the regulator its loaded value (VREG then stays within 0.5 mV from
  t = 0); two start runs with the pump off give FB's period and first edge either side of the
  curve's 1 GHz point, and the pair starts at the VCTRL of a 20 ns period with REF's first edge at
  FB's plus the PFD + pump's zero-charge offset (loop bench on 8939757: 45 to 19 ps of FB - REF
  before the step at ss_cold, -12 to -25 ps at tt; model_error_pct 4.32 % and 1.96 %).
- That start still drifts by 2 to 14 ps a REF period before the step (FB further ahead each edge).
  Cause: the zero-charge offset comes from the Kpd deck, whose REF and FB are ideal 50 ps ramps and
  whose VCTRL is held; in the loop, at tt FB 14 ps ahead of REF (6 ps beyond that offset) still left
  VCTRL 0.13 mV up after the REF edge, so the loop's own zero-charge offset lies further ahead.
  Not mended: the one-sided time after the step stays at 105 to 162 ps against the limiter's cut
  of 0.49 to 0.52 ns, and half the pair's difference removes what both runs share.

## pfd and cp (phase detector and pump), first cut
- Reset pulse 280 to 505 ps with the usual flop-reset loop. Cause: the kit flop's reset-to-Q is
  slow. Fix: the outputs are gated by an own delayed reset.
- The delay of a gate-only reset path spread about 2× from ff to ss_cold, worse with an NMOS-cap RC.
  Fix: a small poly resistor sets the delay (1.64× spread now).
- The pulse width was the shorter of two race paths (flops cleared by the undelayed reset). Fix:
  flops cleared by the delayed reset.
- Pump currents came out 10/20/20/30 µA. Cause: the kit's `mult=` does not scale a device's
  current. Fix: `m=`.
- The replica follower's node collapsed to 0.07 V. Cause: an internal net `dn` was the port DN
  (SPICE ignores case). Fix: renamed.
- A later revision of both blocks, not yet run in the loop and so not in the project, met three
  more: a static phase offset of −11 to −25 ps (unequal loads on the PFD outputs), 10 to 38 ps of
  pulse distortion in a pass-gate output path, and 150 to 250 ns of wrong-sign pump current after
  EN rose (clamped source gates sharing charge with the bias node).

## Block benches, controller, model (each as met in its bench's runs)

### pump, bias and filter
- IBCP came out 6.8 µA instead of 8 µA at tt. Cause: the pump reference's one-stage amplifier had to
  sit near 0.9 V, where its PMOS pair (inputs at 0.3 V) left saturation. Fix: an NMOS common-source
  second stage with a Miller capacitor (VA within 0.3 mV of VDD/6).
- The pulse limiter cut at 0.97 ns. Cause: the switched ramp current source dumped its channel charge
  into the ramp node. Fix: the source runs all the time and is steered between the ramp node and VSS.
- The limiter's cut spread 1.50 to 3.35 ns over corners with a MIM ramp capacitor. Cause: the
  resistor and MIM corners add. Fix: a gate-oxide capacitor (1.86 to 3.18 ns).
- Replica offset −28 mV at VCTRL = 1.2 V (tt), −42 mV at ss_cold. Cause: a standard-Vt PMOS mirror
  diode pushed the input device into triode. Fix: an lvt mirror (within ±13 mV).
- Net charge +7.2 fC a lock period at ss_cold (spur −38.2 dBc). Cause: in the NOR3 switch drivers the
  pulse input sat farthest from the output, so the sink turned on late. Fix: the pulse input next to
  the output in every stack (−45.2 dBc at ss_cold).
- The replica's dummy node strays 31.0 mV from VCTRL at ff_hot during a 10 ns one-sided pulse (plan
  20 mV); seven amplifier and follower variants were run (84, 70, 41, 48/342, 33, and 31 mV at their
  worst corner). Left open: listed in signoff/pending (cp_dummy_node).
- The pump bench took 215 s a corner. Cause: each DC point costs about 0.17 s under signoff's
  start-up file, and there were 18 sweeps of 17 points. Fix: 5 points a sweep (about 130 s).
- The start-up bench read bias_ok = 0 on the 100 µs ramp. Cause: figures read before VDD finished its
  ramp. Fix: read 2 µs after the ramp ends.

### divider and gate benches
- Eight divider copies in one deck took 181 s at tt, 63 s of it in subcircuit expansion, which grows
  faster than the copy count. Fix: one divider a run, the ratios walked in sequence.
- The bench's behavioural ratio sequencer ran to 1e6 V. Cause: no initial condition on its
  integrator and a 1 ps reset too fast for trap. Fix: `.ic` at 0 and 25 to 50 ps resets.
- Late ratio changes never fired (ratios_ok = 7 at ss in one run). Cause: delays past the cycle's
  end, and a ramp that took FB's fall as exactly 2 input periods after its rise (it is 2.2). Fix:
  delays capped at N − 0.1 periods, the ramp timed from FB's rise.
- The ring's ceiling read high by up to 1 %. Cause: at the operating point the held ring draws
  2.4 mA against 1.5 mA running, so VREG settles for tens of ns. Fix: a start run gives the running
  current, drawn from VREG at the start.
- The gate bench found no 1 GHz point at ss_cold. Cause: band 0 at 0.8 V runs 0.41 GHz there, too
  few edges in a 10 ns count. Fix: five VREG points and a fit through the three nearest 1 GHz.
- The first planted gate fault was not caught at ss (450.8 ps). Cause: with only the latch's phase
  swapped, the synchroniser's clock-to-Q near T/2 left the pulse almost whole. Fix: the patch also
  bypasses the synchroniser (fails at all five corners).

### controller and event model
- The fast path acted about 50 ns late in every reference-loss case. Cause: the event model never
  wrote DN's rising edge to the RTL. Fix: the model writes DN on its rise.
- Lock at N = 16 searched with N = 20's target. Cause: a register write 10 ns after reset release
  was dropped by the bus domain's reset synchroniser. Fix: the bench writes 0.2 µs after release
  (datasheet: writes in the first two bus clocks after reset are dropped).
- fb_lost was not set when the divider stalled in Locked. Cause: the long-pulse event reached the
  sequencer before the synchronised stall flag. Fix: while waiting for CLOSED, a stall or the FB
  watchdog sets fb_lost and goes to Reset.
- The bench's DR6 order check first passed a sequencer that never waited for CLOSED. Cause: the gate
  model closes within 3 ring cycles, inside one REF period. Fix: nothing may move until CLOSED has
  crossed into the REF domain.
- After the start-up bench's Settle count (162 periods) and preset wait went into the RTL, 26 cases
  missed: their fixed times assumed the old 13.5 µs lock. Fix: the cases' lock time is now 16.1 µs,
  as the bench measures.

### lock detector flags (pwflag)
- Delay 1.00 to 2.07 ns over corners (2.06×) with a MIM capacitor. Cause: MIM and resistor corners
  move together. Fix: a PMOS gate capacitor (1.65×).
- The delay still rose 17 to 19 % from cold to hot. Cause: a mid-rail sense inverter's threshold
  rises with temperature. Fix: an NMOS-skewed inverter near the NMOS threshold (0.84 to 1.24 ns,
  1.47×).

### model bench
- ISF kicks all landed between 0.15 and 0.45 of the cycle. Cause: golden-ratio offsets cancelled
  against each node's 2/3-period shift. Fix: kicks stepped evenly through each node's own cycle.
- One operating point of 19 bias and pump copies took 89 s. Cause: Newton and gmin stepping fail and
  source stepping grows faster than the copy count. Fix: 5 copies with the code as a nested sweep.
- Picoamperes of false leakage with a slope in VCTRL. Cause: the default gmin of 1e-12 S across every
  junction. Fix: `gmin=1e-15` in the leakage deck.
- The model saw no limiter cut and ran hold_drift with none (10.2 % at tt). Cause: the limiter check
  read the pump current with the wrong sign, then took the first sample before the current had turned
  on. Fix: the current's sign as it enters the measuring source, and the cut sought after turn-on
  (2.34 ns at tt; hold_drift 1.25 %).
- The model bench stopped at ss and ss_cold with "Pclm is not positive" in the ring's band switches,
  which every other bench ran. Cause: it wrote a .spiceinit of its own into each deck's folder, which
  ngspice reads instead of signoff's start-up file, so its decks ran without the kit's
  ngbehavior=hsa and with the model check on. Fix: no local .spiceinit (the model bench now runs at
  ss: 1.65 % drift, 58.0°).

### the first whole CI check of the block benches (commit 58c35eb)
- The loop bench's transistor pair gave no value at ss_cold: "source stepping failed". Cause: with the
  reworked PFD and pump, Newton's default 100 iterations let both gmin and source stepping fail, and
  the bench (rightly) refuses the transient fallback, which drops the .ic. Fix: `itl1=1000` in the
  whole loop's deck; true gmin stepping then completes.
- The planted leak on VCTRL was not counted as caught at ss: the model bench's leakage deck stopped on
  "singular matrix" at the planted diode-connected nfet's internal drain node (gmin 1e-15), a crash,
  which is no catch. Fix: the planted leak is a 1 MOhm res_high_po (hold_drift 12.5 % at ss, 21.4 % at
  ss_cold on a patched copy).
- The start-up and pwflag benches were not run by `signoff run`: a bench that no row reads is skipped.
  Fix: rows of the project's own for them (settle_count, startup_bias, lock_flag_up, lock_flag_dn,
  lock_flag_short), and pump_gain for the PFD + pump's gain near lock.
- `make loop` at all five corners on 58c35eb gave nothing: each run was stopped by the loop bench's
  60-minute time-out. Cause: they ran at low priority beside the CI check, at about half a core
  each, and the whole loop needs 25 to 32 CPU minutes a corner. Fix: none in the design; the tt run
  on c4f2350 ran alone at normal priority (1902 s CPU). make loop now runs through a configuration of
  its own (sweeps/loop.toml: the project's with patience = 2, 120 minutes a corner; CI's loop bench
  keeps 60): on 9ec739d the five corners ran at once beside other benches in 1878 to 2132 s wall.
- make loop exited 0 whatever its corners gave (its output went through tee and echo), so use case 1
  was never judged. Fix: each corner's signoff sim exit status is kept and signoff's row verdicts are
  collected; a missed row, an unmeasured row of the whole run, or a failed run fails the target.

## The drawn divider front (layout/div2.tcl, layout/div23_dcvsl.tcl)
- div2, n-well rules nwell.2a and hvi.5 under the p row's gate contacts (Magic DRC). Cause: each pfet
  generator draws its own well, which reached below the drawn well and left narrow notches. Fix: the
  drawn well starts 0.675 um below the p diffusions.
- div2, met1.2 between the RST via and XRp's gate contact (0.145 um). Fix: the RST track moved.
- div2 at 2.20 GHz at ss (front bench) with the first track order s, m, mb, sb. Cause: m and mb side by
  side coupled 1.93 fF, which a complement's swing counts twice. Fix: the static RST track between
  m and mb and minimum-width tracks (0.95 fF): 2.36 GHz at ss.
- div23_dcvsl lost MO at 0.85 GHz at ss (front bench), under the 0.9 GHz target. Cause: every pfet in
  one top row gave the MO latch 12.4 fF on mm and 13 fF on osb (18 um tracks and 8 um metal3
  risers). Fix: two tiers, each flip-flop with its own pfets and channel, 0.14 um tracks: 1.13 GHz.
- div23_dcvsl, nwell.1, nwell.2a and diff/tap.10. Cause: the n-tap drawn wider than its well. Fix:
  the tap 0.3 um inside the well.
- div23_dcvsl, met1.5 and met1.2/met2.2 after the risers and tracks were thinned to 0.14 um. Cause: the
  contact overlap had come from the wide riser; thin stretches between close pads left notches. Fix:
  full overlap at each contact, short pieces drawn full width; met2.2 between two via pads on the
  RST track (0.135 um): the RST and CKB metal3 risers moved.
- Extracted, div23_dcvsl fails in its MO flip-flop first (MO missing, or a swallow cycle counting 4),
  at 1.13 GHz at ss; the schematic comment had said that flip-flop had a whole period of slack.
  Not changed (the rows need 0.625 GHz, the target 0.9): a front-bench deck at ss outside the benches (not committed; recorded with 39264a5) with XD1 to XD4 at 2.0 um
  and XMp1/XMp2 at 1.0 um held MO to 1.32 GHz, the O flip-flop then failing near 1.39 GHz.
- The front bench's first load for div23_dcvsl was the next cell itself (a div23_c2mos, not drawn):
  signoff then judged both rows "met on the schematic" and failed them, since a deck that holds a
  schematic cell is no extracted figure. Fix: the next cell's clock pins as the same gates with their
  channels on the rails, and its clock wiring as a capacitor (benches/front.sp).
- div23_dcvsl's latch pairs were mirrored but unequal: om's track 9 um against omb's 13, mm's 9 against
  mmb's 13, and the heavier node of each pair was the longer track. Cause: tracks ended where each
  node's last device sat. Fix: each channel's tracks mirrored about its middle, both tracks of a pair
  over one span, risers between the tiers of equal length; the heavier node is now the one the
  schematic hangs more on (front bench at ss unchanged, 1.127 GHz).
- Then met2.2 (Magic) and m2.2 (KLayout) near (15.0, 17.35) um. Cause: osb's new metal3 riser pad and
  XSp1's gate pad, of different heights, left a 0.095 um notch. Fix: metal2 fill between them.
- CI check of f86b4b3: loop_correction 0 and model_match 111.8 % at ff_hot. Cause: the pair's operating
  point left the PFD's DN flip-flop set; DN held from t = 0 to REF's first edge (37 ns) pulled VCTRL
  16 mV down, the ring ran 2.7 % slow, FB fell 2 ns behind REF and the PFD paired it with the next REF
  edge (a cycle slip), so both runs drifted alike. Fix: in the pair the pump stays off until 0.8 ns
  after REF's first edge (benches/loop.py); the loop bench then met every row at every corner
  (signoff sim at each corner: model_match 1.76 to 4.80 %).

## The controller's flow (flow/)
- The flow stopped at detailed placement with DPL-0039. Cause: `set_placement_padding -masters` was
  given Liberty cell objects, where it takes master names. Fix: the tie cell's name,
  sky130_fd_sc_hd__conb_1 (flow/conb_pad.tcl).
- Magic's DRC of 6_final.gds found 88 licon.8a errors, all inside the cells clkdlybuf4s15_1 (2 each)
  and a2111oi_0 (1 each). Cause: the flow's platform copy of sky130_fd_sc_hd.gds differs from the
  kit's, whose cells are clean in the same deck. Fix: the GDS streamed with the kit's cell GDS
  (flow/config.mk, GDS_FILES).
- Setup at the slow corner 0.01 ns with no repair margin, on CK/4's 10-bit count (3.08 ns). Fix:
  SETUP_SLACK_MARGIN 0.2 gave 0.07 ns (0.3 gave -0.013 ns, 0.2 with 50 % utilisation -0.04 ns,
  MATCH_CELL_FOOTPRINT = 0 no change): flow bench, `signoff sim signoff/unaring.toml flow --corner tt`.

- With ck4 timed at the ring's clamp (2.65 ns at the slow Liberty, 1.37 ns at the fast), the CK/4
  count's 10-bit increment, its compare with 10'h3ff and the window's level feeding all its registers
  missed setup at the slow corner by 0.64 ns before the clock tree and 0.47 ns after a trial repair
  (-0.087 ns routed with a first split into halves). Fix: two 5-bit halves with registered all-ones and
  saturation flags, run_s only enabling the registers (logic/rtl/ring_domain.sv; a miter of it and the
  10-bit count proved equal by k-induction; logic bench 0 failures). Variants tried, each routed:
  halves with decoded enables +0.015 ns, a count trailing the window by one edge -0.085 ns, that with
  a registered high-half increment +0.003 ns, a 2 + 3 + 5-bit count with registered increments
  -0.020 ns (+0.053 ns with the mapping below), its registers without reset -0.207 ns (mapped to the
  slow edfxtp); placement and repair move each by about 0.1 ns.
- The halves then met by -0.008 ns (cnt_hold, the publish mux). Cause: ABC maps with the typical
  Liberty, and sky130's OR gates and half-adder cells are slow at ss_100C_1v60 (an or3_4 of 0.96 ns,
  ha_4 of 0.36 to 0.49 ns in the count's paths). Fix: no OR cells and no adder map (flow/config.mk):
  +0.029 ns at slow, cells 14042 um2 instead of 14609.
- ORFS's CORNERS puts both Liberty corners in one mode, where ck4 has one period. Fix: a mode and a
  scene for each corner (flow/corners.tcl, flow/scenes.tcl). Met on the way, in this OpenROAD: a
  Liberty read after the design has no masters (CTS-0118 at the clock tree); set_layer_rc before the
  scenes existed made the estimator stop on an assertion; set_mode does not return to an existing
  mode and set_scene calls a missing command (the command mode follows sta::set_cmd_scene); a mode
  made after a scene retimed that scene with the new mode's constraints; report_power asks for a
  scene, so ORFS's metrics reports are skipped; signoff's sdc.tcl keeps one record of reference-pin
  input delays for the session and refused the second mode's (kept per mode in flow/scenes.tcl).
- ref_lost's output budget read -0.55 ns in the flow's own timing and +0.18 ns in the bench's. Cause:
  the constraints were read before the scenes existed, so at_mean_arrival found no register and the
  budget had no reference pin. Fix: modes, then scenes, then the constraints (flow/scenes.tcl).

- On the RTL with the ring's own reference-loss count (commit f5c6052) the flow bench stopped at
  check_setup: cal_error, a new REF output, had no output delay. locked, now locked_seq & ~kill, was
  timed as a REF output from the kill flop (setup -11.1 ns at slow; the flow's repair spent itself on
  it), and dnl_meta's D, fed by the port dnl, which is also a clock, was timed from dnl to CK/4 (hold
  -0.33 ns in the flow's repair). Fix (flow/ctrl.sdc): cal_error with the REF outputs; locked bounded
  as cp_en and gate_en are (from the REF clock, since synthesis merges locked_seq with gate_en_seq,
  and from kill); false paths to dnl_meta and to the new synchronisers' first stages (u_seq.u_gap,
  u_regs.u_w0..u_w2, u_c0, u_c1).
- With those constraints the routed block of f5c6052 missed setup at the slow corner by 2.47 ns
  (fast -0.20 ns): the count since the last REF event compared with its three thresholds as 7-bit
  magnitude compares mapped to maj3 chains (0.65 ns a cell at ss_100C_1v60), the thresholds loaded
  behind a four-input enable with a mux2 of 0.62 ns, the 7-bit counts, and ref_lost's OR before its
  pin (-0.23 ns against half a CK/4 period). Fix (logic/rtl/ring_domain.sv, same outputs on the same
  CK/4 edges): each compare a registered flag, set from "equals", itself registered from a count one
  ahead, with flags for the two cycles after a restart; thresholds and their flags registered from the
  window's count on every cycle and loaded the cycle after a window's end; ref_lost one flop; the REF
  and FB events last on every path, the REF event from two XORs. Logic bench: all 220 figures as on
  f5c6052; co-simulated against f5c6052's ring domain with random events, gaps and resets (8 seeds,
  10^6 CK/4 cycles each, no output differed). Worst slow setup on the way, estimated after the
  clock tree with placement parasitics: compare flags with the equality in the same cycle -0.49 ns;
  registers with a reset value of 1 held inverted (dfstp's clock-to-output 1.09 to 1.26 ns, dfrtp's
  0.76 to 0.9 ns) -0.51 ns; the count since restarted a cycle late -0.45 ns; the equality one cycle
  ahead with the thresholds loaded at the window's end -0.69 ns (that load's enable reached 17
  registers), loaded a cycle later -0.72 ns (their flags then came through the count's compares);
  those flags registered from the count on every cycle, without mux2 cells, -0.16 ns, routed
  +0.012 ns; with the REF event's second XOR -0.16 ns, routed +0.048 ns (-0.002 ns with mux2 cells,
  flow/config.mk).
  Met on the routed block of e1fa3b5: setup 0.048 ns slow, 0.244 ns fast; hold 0.190 and 0.050 ns;
  DRC 0; die 46113 um2, cells 22040 um2 (30299 and 14042 before the new RTL); gl_reset_ok 1; the flow
  bench took 642 CPU s and 414 s wall (557 CPU s on the previous RTL), the logic bench 84 CPU s
  (78 on f5c6052).
- Not mended: the slow Liberty at -40 C (ss_n40C_1v60) with the ring's clamp at the crossing ss,
  1.71 V, -40 C, R and C low (1.816 GHz, ck4 2.20 ns) misses setup by 0.737 ns on the block of
  e1fa3b5 (one OpenROAD session as the flow bench times a corner, min RC rules; u_ring.kill; -0.67 ns
  on the previous RTL). The flow times the slow Liberty at 100 C with the ss corner's clamp only.
- The cold corner in the flow bench (the slow Liberty at -40 C, min RC rules, ck4 at 2.20 ns; rows
  flow_setup_cold and flow_hold_cold). On 1c808da it missed setup on 30 endpoints, all in the ring
  domain, from -0.737 ns (u_ring.kill) to -0.416 ns. Cause: at ss_n40C_1v60 a dfrtp's clock-to-output
  reads about 1.0 ns and its setup 0.37 ns, so with the clock's 0.1 ns uncertainty and the tree's skew
  a CK/4 cycle of 2.20 ns leaves about 0.6 ns of logic; the events (each synchroniser's XOR, 0.48 ns
  there) and thr_new reach registers through three or four more cells. Fix, for the kill flop only:
  kill is the OR of three flops set on the same edges as the one flop was (kill_q for the rules without
  an event, stall for the stall rule, fb_lost_ref for the FB rule), so no event reaches kill_q's input
  (logic/rtl/ring_domain.sv; the logic bench gives every one of its 220 figures as on 1c808da, the
  cut times too: N = 16 11.237 ns, 18 9.715 ns, 20 9.243 ns; `signoff sim signoff/unaring.toml logic
  --corner tt` on 1c808da and on c5dbc51). kill_q then met by +0.018 ns cold; the corner still misses
  by 0.706 ns on the other paths (flow bench on 35b7abd), which need their events or thr_new registered
  a cycle earlier: not mended (signoff/pending, flow_setup_cold).
- With the cold corner also repaired by the flow (a third mode and scene, UNARING_CORNERS), the flow
  bench on c5dbc51 read setup -0.108 ns at the slow corner (thr_new to eq5_lost; +0.048 ns on
  1c808da without it), -0.766 ns cold, and 837 CPU s: the repair cannot close paths that miss by
  0.7 ns, and its moves for them cost the slow corner. Fix: the flow repairs slow and fast only; the
  bench times cold (flow/config.mk).
- ctrl's power (row ctrl_power, at most 1 mW) reads 3.97 mW at REF 50 MHz and CK/4 250 MHz (typical
  Liberty; flow bench on 35b7abd): registers 1.99 mW, clock tree 1.89, logic 0.09. Cause: the ring
  domain's 146 flops and their tree run at 250 MHz from Settle on, about 10 uW a flop for its clock
  pin alone (1.50 mW for those flops on the block of 1c808da). Not mended (signoff/pending,
  ctrl_power): the ring domain's clock gated where its functions idle, or fewer flops there.

## The crossings outside CI (make crossings)
Each block's shortest bench at six crossings of the specification's ranges that CI does not run
(sweeps/crossings.toml, which stood in signoff/ on that tree), on the tree of 401cbe1. Two failures, both at ss devices, 1.71 V, -40 C, R
and C low (ss_rc_low_cold); both listed in signoff/pending, neither mended yet.
- divider_change: 51 bad cycles at 1.997 GHz (1.1 x the ring's clamp there, 1.816 GHz): FB high for
  0.12 to 0.67 input periods instead of 2, first FB edge 44.9 periods after the reset (27 to 29 at the
  other crossings). Cause: low band capacitance raises the ring's clamp while the divider, with no MIM
  capacitance, does not speed up: the extracted divider's chirp reaches 1.857 GHz there (1.676 GHz
  with every ratio). The clamp is within reach of the divider (the design review, DR8). Tried: a
  probed rerun of the bench's deck (the restorer's CK regular, 41 % duty, peaks at 1.58 V; FB pulses
  0.13 ns wide). Fixes not yet tried: a lower regulator clamp (band_top at ss has 0.22 GHz of margin,
  1.270 against 1.05 GHz), or a faster first 2/3 cell (its MO flip-flop fails first, extracted) and
  C2MOS cells.
- vco bench: band rows not measured. The counted run of band 0 at VCTRL = 1.045 V starts with a
  0.513 mA load on VREG (from the start run) and has no DC operating point (gmin and source stepping
  fail); ngspice's fallback starts VREG at -0.21 V, and it stays near 0.25 V with the ring stopped.
  Tried: accepting the failed source stepping (band 0 reads as not running), and a .nodeset of VREG at
  1.04 V (the same). The same case's start run, without the load, converges and runs (VREG 1.01 to
  1.04 V), and the startup bench starts bias and regulator at this crossing (114 periods), so a
  bench fault is the likelier cause; not yet tried: the start load switched on after the operating
  point.

## The controller's loss and calibration rules (logic/rtl, logic bench)
- REF lost in Acquire at N = 16 and 18: ref_lost 4.10 to 4.22 REF periods after the last REF edge
  (limit 4), by the FB rule and by a first ring-count rule alike. Cause: in Acquire the pump runs
  unlimited, so the DN held after the last FB edge slows the ring by up to a quarter (its
  proportional kick) until something cuts it, and both rules count the slowed ring. Fix: a REF edge
  missing for 1.75 periods (the ring's own count) cuts the pump in Acquire and Locked, and in Acquire
  ref_lost follows once the count passes 2.625 periods: 3.24 to 3.66 periods (logic bench cases and
  twelve loss points at N = 16, 18, 20 run alone).
- A single missing REF edge inside the count at PHI = 1 was never seen by the sequencer. Cause: the
  ring domain's gap flag, cleared by the next REF event, lived about 5 ns, between two REF edges, so
  the REF domain never sampled it. Fix: each gap is an event (toggle + event_sync), which the REF
  domain reads two edges later however short the gap (case refloss_phi_count_edge).
- After a 20 ms loss that left the ring at 0.44 GHz, REF back at one of eight phases: Acquire cut the
  pump, waited for the reference again and went to Reset. Cause: the ring, pulled up fast from 0.44
  GHz in Acquire, ran over 1.75 times the count its last seven REF periods had measured, which read as
  a missing REF edge. Fix: where FB runs the ring-count rules also wait for two FB events with no REF
  event; a measurement made before Reset clears the ring domain is dropped (Reset's preset moves the
  ring) (case refloss_20ms_ring_slowed).
- The logic bench's CPU time grew from 74 s to 121 s with 82 cases, 37 s of it outside the cases.
  Cause: the cocotb test rewrote every trace so far after each case (quadratic in the cases). Fix:
  one JSON line appended a case; 70 to 80 s with 83 cases.

## PFD and the analog repairs (pfd, bias, reg, lvl, pwflag, gate, ckdiv4)
- pfd: the reset-delay capacitor did nothing. Cause: an NMOS with its gate on VSS (drain on rc, no
  junction area) is no capacitor; the overlap was set by the gates alone. Fix: removed; the pwflag
  bench now measures the overlap in lock with the PFD on transistors (163 ps at ff to 266 ps at
  ss_cold; the resistor left in the reset path adds 14 to 20 ps with rc's own load).
- pfd: with junction areas the PFD + pump gain near lock rose from 1.179 to 1.193 Icp at ff_hot and
  from 1.150 to 1.176 at ss (pump bench; pump_gain allows 1.2). Cause: the drains of the output
  NANDs' two 4 um PMOS slowed nu's rise, which ends the pulse (the pump bench's gain deck, copied and edited outside the benches, not committed; recorded with 208d730: without those
  junction areas 1.183, without the NMOS ones 1.190). Fix: the PMOS on rcd 6 um, the one on qu,
  which only holds nu between pulses, 1 um, and the rcd driver scaled to its load: 1.168 and 1.153.
  Both PMOS at 5 or 6 um gave only 1.192 and 1.189.
- bias: the servo's phase margin 44 to 58 deg (startup bench, AC on transistors). Cause: the Miller
  capacitor's right-half-plane zero, gm(XC2) / 2 pi Cc = 6 MHz, near unity gain (3 to 7 MHz). Fix: a
  30.8 kOhm nulling resistor (about 1 / gm(XC2)): 82 to 86 deg. 61 and 91 kOhm were run at tt: the
  loop gain past unity gain then rests near gm(XA1) Rz (0.68, and above 1 up to 78 MHz).
- bias: the start-up could not re-arm. With the core held stopped through a 1 us dip to 1.0 V, the
  core stayed stopped after VDD returned (IBREG 0 at the run's end, tt and ss_cold): XCX kept X at
  VDD and XST off. A plain 1.0 V dip did not show it: the core keeps 80 nA (ss_cold) to 0.95 uA (tt)
  there and restarts from it (start-up bench decks edited outside the benches, not committed; recorded with 7d13e8b; also with 1 us edges and dips to 0 V at ss_cold). Fix: a
  long NMOS sink on X (gate on the divider's 8/18 tap, 81 to 296 nA) that empties XCX once the core's
  copy XSP stops; the startup bench holds the core stopped through its dip and requires the restart.
- bias: a 5 um XSP (to outweigh the sink) made the preset settle in 167 REF periods at ss_cold (the
  settle_count row allows 162). Cause: X rose sooner and cut XST's injection, which speeds the core and
  the preset follower's tail at start-up. Fix: XSP kept at 1 um, the sink on the 8/18 tap (not 9/18).
- bias: with the sink 0.42 x 20 um, ngspice could not compute the slow ramp's first time point at
  ss_cold (timestep too small, initial timepoint); 0.42 x 16, 0.42 x 19 and 0.5 x 20 um run. Fix:
  0.5 x 20 um.
- pwflag bench: with the PFD's REF as a PULSE delayed 4.975 ns beside the bench's PWL trains, ngspice
  stopped at 42 ns (timestep too small) at every corner but tt, also without the PFD. Fix: the PULSE
  starts at 5 ns.
- Comments against the kit's values at tt (operating points of decks outside the benches, not committed; recorded with 7d13e8b): the beta multiplier's resistor
  is 5.44 kOhm (written 4.3), the PFD's 1.96 kOhm (written 3), the regulator's Rs 520 Ohm (written
  450); VK is 0.718 VDD, not 18/25, as each leg has one 0.7 kOhm head; VK's pole is 7.4 MHz (written
  near 4 MHz), the pair's gates on VK counting with XCK. Fixed in the comments.

## The hold: the pump's one-sided limiter, the model bench's hold and lock figures, the reference-loss bench
Decks outside the benches (not committed; recorded with 2b211eb) of the PFD and pump into a held VCTRL (code 7, offsets of one side 0.05 to 5 ns, limiter
armed and not), then the pump bench; commit 3423450 and the runs named in the report rows.
- The 2.5 ns cut gave a kick of 2.75 % at tt in the event model's hold, read per CK/4 period (model bench at
  tt, 6a90390; hold_drift 2 %). Cause: the kick grows with the one-sided time (about 1.1 % a ns). Fix: a
  limiter on the one-sided time (UP while DN is low, or the reverse), cut at 0.41 to 0.69 ns of charge
  over Icp (pump bench on a598ad7): hold_drift 0.59 to 0.70 % at every corner.
- A cut released when the other side rose (as the event model first had it) delivered 0.06 to 0.08 x Icp
  ns less charge for every pulse past the cut than at the cut (not monotonic). Cause: the released source
  came back to VCTRL while its vd switch was still on (make before break), so it split its current while
  the sink ran whole. Fix: the cut holds both sides on vd until the PFD resets (in charge the same as both
  running and cancelling); the event model holds both off the same way.
- Where the other side rose just as the cut acted, the charge jumped by 0.16 x Icp ns. Cause: the sink
  was blocked a stage (and a weak edge) before the source's VCTRL switch went off. Fix: the cut's edges at
  the VCTRL switches made strong and a stage apart at most (cut, then ok).
- A ramp stopped near its detector's threshold (the other side rising then) held the drivers half way:
  -15 % of charge for a 0.15 ns pair at ff. Fix: a small feedback PMOS completes a crossing once begun.
- A detector at VDD / 2 cut late and spread: the ramp's PMOS copy leaves saturation above about 1.2 V.
  Fix: an NMOS-skewed detector near Vtn.
- Four-input drivers (each side's own detector and the other's) and then the junction areas on every FET
  raised the gain near lock: 1.24 at ss, code 0 (pump bench; limit 1.2), the same with the old limiter
  and junction areas alone (the gain deck outside the benches, not committed; recorded with 2b211eb: 24.0 against 22.2 uA of slope). Cause: xp and xn carry their
  current sources' junctions now, which change the lagging side's short overlap pulse. Fix: three-input
  drivers again and the weak edges at the pulse's end resized (snv's pull-down 0.42 / 0.45 um, snd's
  stack 2.5 um, spv's pull-up 0.6 um): 1.00 to 1.19 over the corners and both codes (ss_cold, code 0,
  the worst; it read 1.27 with snv's 0.42 / 0.3 um). The static offset moved down: -41 to -87 ps at
  code 7, and the event model's lock_phase at ss_cold reads 93 ps (its lock code 1, offset -86 ps).
- Reference-loss bench: the first run read a kick of 0.79 % against the model's 0.54 % (32 %). Cause:
  the ring and regulator, started from rest, still settled by 0.48 % over the lock periods the locked
  frequency was counted on. Fix: six REF edges in lock, the count over the last two (0.008 %); 0.60 %
  against 0.63 % at tt. At ss_cold the ring started 40 % fast and gave seven REF edges where six were
  counted on (the bench stopped); REF is now gated at FB's falls and any count from five on is taken.

## The merged PFD and pump: the gain near lock
The PFD of d318b99 (tuned with the pump before the limiter) and the pump of a598ad7 (tuned with the PFD
before d318b99), merged; the pump bench's gain deck run outside the benches (not committed; recorded with f36653d), then the pump bench at every corner.
- The gain near lock read 1.2074 at ss (code 7) and 1.2948 at ss_cold (code 0), over the pump_gain row's
  1.2. Cause: the new PFD's reset overlap is 25 ps shorter (266 against 292 ps at ss_cold), so the
  lagging side's pulse ends sooner, while the sink is still settling: snv, pulled up through three 9 um
  PMOS in series, neared VDD only 250 ps after DN rose; xn followed snv's gate and recharged through
  VCTRL, so the sink ran at 1.2 to 1.8 x Icp as the lagging pulse ended and each ps of REF - FB offset
  moved 1.2 to 1.3 ps of charge (the PFD before d318b99 with this pump: 1.168 at ss_cold). Fix: the
  switch drivers' edges, the PFD left as it is: snv's pull-up 3 x 12 um (1.052 at ss_cold, code 0;
  1.179 at ss, code 7), its pull-down 0.42 / 0.15 um (a faster sink end; 0.42 / 0.3 um: 1.163 at ss),
  spv's pull-down 3 x 5 um (1.146 at ss) and spd's pull-up 3 x 5 um (xp's step at the source's
  switching settles sooner: 1.142 to 1.116 at ff_hot, code 0).
- With those drivers the limiter cut later: 0.758 and 0.728 ns at ss (0.691 and 0.685 before; the
  limiter_cut_max row allows 0.8). Cause: the larger devices on cut and ok (the drivers' static inputs)
  and their drains on spv and snv loaded the cut's path. Fix: the cut's NAND pull-ups 3 um, ok's inverter
  2.5 / 5 um, spv's ok pull-up 2.5 um and snv's cut pull-down 1.5 um: 0.674 and 0.654 ns at ss, the gain
  near lock unchanged (1.140 at ss, code 7).
- Output NANDs of the PFD with 3 um NMOS (the pump of a598ad7) read 1.08 to 1.10 at every corner, but
  only because the pulse started 30 ps sooner and ended 20 ps later: a 50 ps longer overlap (313 against
  262 ps in the gain deck at ss; 266 ps at ss_cold leaves no such room under the pfd_overlap row's 300).
  Not taken.
- A weaker snd pull-down (1.5 um, the sink's vd switch left on longer) raised the gain (1.200 at ss,
  code 7), and so did a weaker snv pull-down (0.42 / 0.6 um: 1.192).

## The first CI check of this tree's repairs together (CI check of 4c799da)
- SIGNOFF FAIL for unaring (divfront passed): pump_gain 1.2948 at ss_cold (the section above),
  ref_spur_mismatch "there is no bench named match yet", model_match 39.6 % at ss_cold (20 % allowed;
  2.08 % and up, within 20 %, at the other corners). Causes: the match bench is not built yet, and its
  row was not in signoff/pending; the loop bench's transistor pair runs with the limiter armed (LIM = 1),
  whose cut is now 0.59 to 0.62 ns of one-sided time at ss_cold instead of 2.5 ns on the whole pulse,
  and at ss_cold the pair starts with FB 0.79 to 0.96 ns ahead of REF (the review's figures for the CI
  check of 4bab4f3), so its start is slew-limited and half the pair's difference is not the linear
  step response. Fix: ref_spur_mismatch and model_match listed in signoff/pending with their reasons;
  the pair's start from the settled operating point is not built yet.
- pwflag bench (read again after the drivers' resize): the PFD in lock drove 12 fF a pin, while the
  pump's inputs had grown to about 15 um of gate on DNB (the 12 um snv pull-up) and 8 um on UPB. Cause:
  a fixed stand-in for the pump's load, set when its gates were smaller. Fix: the bench's PFD drives
  the pump itself (bias, EN = 1, LIM = 1, code 0): pfd_overlap 203.4 / 256.0 / 164.5 / 173.5 / 269.6 ps
  at tt / ss / ff / ff_hot / ss_cold, 1 to 4 ps above the 12 fF figures (pwflag bench on bccea65).

## The match bench (mismatch in lock)
- Its first loop runs read the ring's spur 17 dB above its settled figure (-42.7 dBc against -59 to
  -60 dBc at ss_cold, no mismatch): VCTRL rose 2.5 mV in the first nanoseconds and VREG 25 mV, and both
  settled over about 60 ns, into the measured periods. Cause: the start's .ic held the pump's dummy node
  (and VREG) during the operating point; released, the replica amplifier's g moved and its g-to-VCTRL
  capacitor put about 30 fC on VCTRL with the pump off, which then settled through the filter's R C2.
  Fix: the loop deck holds only VCTRL, the filter's inner node and the ring's node; the dummy node and
  VREG come from the operating point, and the figures come from REF periods 5 to 7 (the ring's spur there
  within 0.3 dB of its figure from 140 ns on in a 210 ns run of that deck outside the benches, not committed; recorded with 07deff9). The reference-loss bench's hold
  run holds the dummy node and VREG the same way.
- Its ring decks first fed the bias block's IBCP from a short to VDD and stepped VCTRL 12 ns apart: the
  lock point read 8.6 mV high and the loop's ring ran 2.8 % fast. Cause: VREG still creeping 20 ns after
  each VCTRL step (the 12 ns count read it low). Fix: 60 ns for the first setting and 30 ns after each
  VCTRL step (the IBCP load made no difference: the same figures with the pump's IB diode there).

## CI over its CPU budget (CI check of 89e7a4e)
- `.ci/run` took 249.7 core-minutes, over the 200 that CI is to stay within; the release run of 2c36ba2
  had read 206.9 (and about 8.8 for the drawn front). Causes: signoff runs the benches side by side on
  every core (8 here), and the loop, model, vco and divider benches ran two ngspice processes a run
  folder, so up to twice as many processes as cores: the same band deck read 8.15 s of CPU alone,
  7.9 to 9.2 s with eight copies at once and 10.4 s on average with sixteen (28 % more). The model
  and loop benches' Kpd deck held seven PFD + pump copies in one transient, whose edges at seven times
  set every copy's time steps (67 s at tt). Fix: one ngspice process a run folder in every bench; the
  Kpd decks one offset a deck at a 9.87 ps step (43 s at tt; Kpd 1.1 % higher, fc_error at tt 2.149 to
  1.155 %, model bench at tt); and ngspice's KLU solver for every simulation ([spice] options in both
  configurations): the loop bench's start run at tt took 30.7 s against 39.3 s with the same time
  points and edges within 1e-4 fs, a band deck 9.55 against 10.50 s, a Kpd deck 6.21 against 7.70 s,
  the PFD deck 11.8 against 16.6 s (one run each, this machine, load about 2).
- A coarser step for the loop bench's transistor pair was tried and not taken: 39.4 ps instead of
  19.7 ps cut the pair's time points from 24322 to 13736 a run but its CPU only from about 275 to 220 s
  a run, and moved the half difference of the two runs by up to 1.9 ps (1.9 % of the step) at tt.
- With KLU the match bench's spur moved (ss_cold, 8 samples: -61.2 to -58.2 dBc against -63.3 to
  -59.0 in the release run of 2c36ba2; static_offset_ps unchanged, 32.9 to 83.6 ps). Cause: its loop
  deck has XSPICE parts (the divider by 20, the bridges), whose events set the analog time steps, so a
  different solver's rounding takes other steps and CK's edges part by up to 2.5 ps over the run
  (sample 7, the same deck with and without KLU); and the figure sits at the numerical floor of CK's
  edge times: the rises' residual after the quadratic fit is 342 to 360 fs rms against a component at
  f_ref of 327 to 389 fs (-59.7 and -58.2 dBc). So spur_dbc here is a bound at that floor, 23 dB
  inside ref_spur_mismatch's -35 dBc, not a resolved spur. Not mended: a finer step on that deck
  would resolve it at several times the CPU. The pure-analog decks (the loop bench's start run and
  pair) read the same edges with either solver.
- With those fixes the CI check of 1711801 still took 223.5 core-minutes (39 minutes, eight benches at
  once), and the same benches read more CPU than when run with few others beside them (the model bench
  at tt 206 s there, 169 s with a few runs beside it). Cause: this machine's eight cores give the speed
  of about four: eight copies of the loop bench's start run at once read 46.6 s of CPU each on average,
  four at once 36.5 s and one alone 35.5 s. Fix: `make test` runs signoff with at most five benches at
  once (SIGNOFF_JOBS); with six, the CI check of 6bdf52e took 204.2 core-minutes in 44 minutes, with
  five that of a528470 197.4 in 56.6 minutes.

## The pump across the window (pump bench's six lock points, the limiter's twelve pairs, the match bench)
Runs: `signoff sim signoff/unaring.toml pump --corner C`, one corner a run, on 0cb7a32 and on 95385ba;
the same at tt on 2cadca7 and b235555, two measuring variants each undone by the next commit;
`signoff sim signoff/unaring.toml match --corner ss_cold` (its 8 samples) on 0cb7a32, 32fb4b7 and 406d46d.
- Offset decks with the held VCTRL stepped inside the run: the bench's first cut started the floor's and
  ceiling's decks at VPRE and stepped VCTRL to their level. Run so again (b235555: VPRE's operating point,
  a 1 ns ramp ending 2 ns before the first edge, two periods at zero offset), the nulls at tt moved from
  -150.93 to -217.65 ps at the floor, code 0, from -1.92 to -29.81 ps at code 7, and by 9.8 and 9.9 ps at
  the ceiling (against 0cb7a32). Cause: what the step disturbs has not settled 14 ns later, when the first
  lead comes (the pump's bias lines, long mirrors fed by 8 uA, are its slow nodes; not probed). Fix: a deck
  for each VCTRL level, each from its own operating point, as the loop sits still in lock.
- The limiter's pairs after a held pulse: with each side's held pulse right after its pairs (2cadca7, tt),
  the 0.15 ns DN pair after the held UP read -11.240 % of its charge against the twin without the limiter
  at code 0 and -2.128 % at code 7, against -1.820 % and -0.056 % with the held pulses last (0cb7a32);
  limiter_pass read 11.240 % there, 8.056 % on 0cb7a32. Cause: the held 3 ns pulse's recovery reaches
  into the next 8 ns period. Fix: the held pulses last in each limiter run.
- The offset decks' 9.7 ps largest step: at 1.97 ps (2cadca7, tt) gain_ratio_50ps read 1.0988 against
  1.0974 and every null lay within 2.2 ps of 0cb7a32's, for 153 against 45 s of the six decks' CPU. Kept.
- A null read off a line across zero reads a far null short: the charge per period jumps at zero offset,
  where the side ahead changes from DN to UP (their switches' fixed charges differ). At ss_cold, the
  ceiling, code 0, the match bench's search line through -50 and +50 ps read 144.5 to 197.6 ps over its
  8 samples where its bracketed nulls lie at 240.3 to 302.0 ps (406d46d). Both benches read a null from
  leads on its own side; the search's line only ranks the six points (it picks the ceiling, code 0, on
  every sample).
- The match bench's static offset off a line through two leads, moved around its own null at most three
  times (bab4954's rule), lay outside its own leads at ss_cold (0cb7a32): sample 7's last deck read
  +9.813 and +13.244 fC at 348.3 and 398.3 ps and gave 205.28 ps; sample 2's read -0.420 and -0.026 fC at
  241.4 and 291.4 ps and gave 294.68 ps; the loop run at those offsets left -26.62 to +135.03 ps unbalanced
  (loop_residual_ps) and read -59.052 to -54.968 dBc. Cause: at the ceiling, code 0, the charge per period
  flattens and then rises steeply from about 0.25 to 0.3 ns, where the limiter starts to act (sample 4:
  -1.306 fC at 287.9 ps, +8.545 fC at 337.9 ps), so a line through two leads extrapolates far off. Fix
  (32fb4b7): the offset decks bracket the null by their own charges (five leads 50 ps apart, moved towards
  the zero, then leads 10 ps apart between the pair that brackets it) and fail without a bracket. On
  32fb4b7 sample 7 then failed: its fine deck read -0.275 fC at 284.9 ps and -0.303 fC at 294.9 ps (flat
  below the onset) and the bench wanted a strictly rising charge; fix (406d46d): it fails only when the
  charge changes sign more than once along a deck. On 406d46d the static offsets are 240.32 to 301.95 ps,
  the loop leaves -4.73 to -0.51 ps unbalanced and reads -62.541 to -59.199 dBc; 592 CPU s for the 8
  samples (71 to 77 s each).
- The pump bench read a null beyond its outer lead (100 ps) off the outer line: at ss_cold, the ceiling,
  code 0, 221.95 ps, at ff_hot, the floor, code 0, -227.19 ps (0cb7a32). Cause as above: the charge's
  slope grows where the limiter starts to act. Fix (95385ba): a second deck on the null's side at 125 to
  350 ps, 25 ps apart; the nulls there read 262.00 ps (slope 2.32 times Icp) and -192.16 ps (2.86 times),
  and the other corners' worst moved by 2.9 to 5.9 ps (tt 150.93 to 148.01, ss 173.13 to 167.28, ff 121.97 to
  118.94 ps). 10.8 to 12.9 s a far deck; the bench took 143.0 to 181.9 CPU s a corner.
- Not mended (the pump's redesign is a later order): pump_offset misses at every corner, worst 262.00 ps
  at ss_cold (95385ba; code 7 alone 21.21 to 89.85 ps); limiter_pass misses at ff (51.067 %, UP ahead by
  0.25 ns, code 7) and ff_hot (59.478 %, DN ahead by 0.25 ns, code 0), where the armed pump's pair carries
  more charge than its twin's: at ff, code 0, a 0.25 ns UP pair reads 0.3935 ns of Icp, the held pulse's
  cut (0.3943 ns at code 7). The nulls of both benches lie where the limiter starts to act, and
  offset_in_pass (the worst null against the held pulse's cut at VPRE, code 7) reads 1 at every corner.
- The six points' spur with REF and FB together (the net charge per period left in) reads -38.553 dBc at
  ss_cold (ceiling, code 7) where the same point's spur at its null reads -55.314 dBc (0cb7a32 and
  95385ba), and the match bench's closed loop -62.541 to -59.199 dBc at its worst point (406d46d).
  ref_spur keeps the larger figure; the transistor loop in lock sits at the null.

## The supply bench (benches/supply.py) and its long transient (make supply-ripple)

- supply_pushing and supply_step are not met at any corner run: 3.52, 5.54 and 2.69 ps/mV at tt,
  ss_cold and ff_hot (worst over 0.3 to 30 MHz, near 3 to 5 MHz), and 142.1, 227.4 and 110.4 ps after
  a 50 mV step (`signoff sim signoff/unaring.toml supply --corner C` on 928a07a). Cause: the VREG path
  is most of both. The regulator rejects VDD by only 33 to 36 dB at 3 MHz and about 20 dB from 30 to
  100 MHz (its pass device's own gain, about 11, with the loop's gain gone), and Kvco is 1.75 to
  3.52 GHz/V; near the PLL's bandwidth the loop does not take the ring's frequency error out. A step's
  1 ns edge reaches VREG through the pass device before the regulator's loop answers, so CLK_OUT's
  largest shift comes 24 to 29 ns after the step and stays until the PLL takes it out over
  microseconds. Next after it: the restorer (0.27 to 0.83 ps/mV of delay, inside the loop), the
  divider (0.21 to 0.60 ps/mV, a lasting shift) and the gate and buffer (0.16 to 0.44 ps/mV, outside
  the loop); the band bits drive the bank's switches from VDD (-8.8 MHz/V at tt, band 3; -9.6 at
  ff_hot, band 6; nothing in band 0). Not mended here: the regulator's redesign is the next analog
  order (the architecture's per-path budget); signoff/pending holds the figures and shares.
- The bench's first cut paired the chain runs' edges by their index: at tt, with VDD 50 mV low, the
  clock gate opened one CK period later than at VDD, so every CLK_OUT edge was read against the next
  period's: d_gate read -20.3 ps/mV and step_fall 1141 ps (signoff sim ... supply --corner tt on the
  uncommitted first cut). Fix: each edge of the moved run is the one nearest its partner in the run at
  VDD (the moves are tens of ps, the period 1 ns), and an edge with none within a quarter period is left
  out (the gate's first pulse); the long transient, whose runs are the same up to the disturbance,
  pairs by index and fails if they part before it.
- The long transient costs more than planned: 721 and 556 CPU-s at tt and ss_cold (the supply bench
  itself included, about 45 and 40 s), 21 CPU-minutes for make supply-ripple, at about 2.7 ns of
  simulated time a CPU-second for the whole open-loop oscillator. Its runs were cut to fit: the three
  tones at once in one 0.6 µs run (a fit per tone), the steps 0.3 µs each; so the tones' figures
  include the onset and are compared with the bench's paths over the same window, not with its
  steady-state figures.

## Loop checks that could not fail (fourth review: model_match_bar, lock_us, refloss_model)
Runs: `signoff sim signoff/unaring.toml loop --corner tt` on 1c808da (before) and fab84e6 (after), the
refloss bench at tt on 1c808da and fab84e6, the model and compare benches at tt on fab84e6.
- model_match_bar held the loop bench's model_error_pct to 7 %, the least reading of the compare bench's
  known-answer test on fixed tt fits (8939757); on each corner's own fits a model with C1 doubled read
  6.22 % at ss and 6.19 % at ss_cold against the right model (CI run of 2d9a275), under the bar, so a
  model that wrong could have passed it there. Cause: the bar came from one corner and compared models
  with each other, never a wrong model with the transistors. Fix: the loop bench reads the transistor
  pair's response against each one-figure-wrong model of its own corner's fits (Kvco, Kpd, R x0.7 and
  x1.3, C1 x0.5 and x2, C2 and the regulator's pole x0.5 and x2 where they move the margin by more than
  2 deg) and row model_match_sep fails when the least of them reads less than 2 points of the step
  above the right model. At tt: C2 x0.5 (+4.49 deg) the least, 7.79 % against 2.48 %, 5.30 points; the
  others 8.16 (C2 x2) to 18.26 % (Kvco and Kpd x0.7). The compare bench still tests the comparison's code
  on the fixed tt fits (least 7.93 %, C1 x2); there C2 x0.5 reads only 5.26 %, so the step response
  tells C2 apart least of all. Not run at ss, ss_cold, ff or ff_hot: the review's figures leave room for
  under 2 points at ss_cold.
- The regulator's pole halved reads 1.13 % against the transistors at tt, less than the right model's
  2.26 % (step_response.txt of the loop bench at tt on 1c808da, read with model/compare.py): the pair
  sits nearer a pole of 37 MHz than the AC fit's 74.3 MHz (its -3 dB point is 125.9 MHz). Halving the
  pole moves the margin 1.52 deg, so by the 2 deg rule it is no wrong model there; not mended.
- lock_us and lock_phase_ps took max() over N = 16, 18 and 20, and Python's max() skips a nan that is not
  first (max([16.6, nan, nan]) = 16.6): with N = 18 and 20 never locking the model bench printed
  lock_us = 16.600 and both rows passed (review R4-M2). Fix: modelbench.lock_report prints neither
  figure unless every ratio locked with a finite figure (worst_over_ratios), prints no "= nan" line, and
  the model bench then exits 1; drift_pct likewise. The compare bench feeds stubbed never-locking runs
  to lock_report (row lock_reduction_test).
- refloss_model drove the event model's kick with the transistor run's own held DN charge, so an error
  in the model's cut could not show (review R4-M3). Fix: the model's kick from the model's cut, the held
  DN charge of the model bench's Kpd deck at this bench's lock point and code, with the transistor
  run's charge printed beside it: 20.444 against 20.355 fC at tt (+0.44 %). Found with it: the model
  rounded the DN pulse to its 5 ps step (1 % of a 0.5 ns cut), so that 0.44 % more charge gave the same
  kick to four digits (0.6083 %); the pulse's share of each step is now counted: 0.6106 % against the
  transistors' 0.5862 %, refloss_model 4.168 % (3.767 % before).
- CPU. The loop bench's curve run measured the chosen band a second time beside the model's staircase:
  the bench now takes the band's curve and the IC code from the staircase (as the model bench takes the
  code) and the divider's latency from the model bench's divider deck; at tt that gave the same band and
  code, a pair VCTRL 0.02 mV away (1.00490 against 1.00492 V) and model_error_pct 2.48 against 2.26 %.
  The curve run took 21.6 s of wall time at tt, the divider deck 6.4 s; the whole bench read 738 s of
  CPU before and 856 and 800 s after at tt, at a load of 2 to 6 and then 7 to 8 on this machine, so the
  saving (about 2 % of the bench) is below what the load moves. The refloss bench's kick window went
  from 300 to 120 ns (the kick peaks 29 ns after REF's last edge and is at -0.046 % of its -0.586 % by
  100 ns, at tt): 108.6 s of CPU at tt against 151 s, beside the same other runs.

## The controller at its edges (fourth review, logic)
Figures from `signoff sim signoff/unaring.toml logic --corner tt` on aefc531 (103 cases, all met,
160.4 CPU s), and from the same cases run around the RTL of 1c808da (the logic bench's cases and event
model of aefc531, logic/rtl of 1c808da).
- A reference absent at reset release, stopped in Reset, or stopped 7 or 12 REF periods into Settle
  raised no ref_lost while it lasted (1c808da: all four cases "no ref_lost while REF was absent").
  Cause: the ring domain is held cleared through Reset, and its seven-period count needs a used window
  first; with REF never started the REF domain is never released, so ring_clr stays high. Fix: REF's
  toggle cleared by rst_n alone, REF's synchroniser into CK/4 (u_ring.u_ref) reset by rst_n only, and
  a power-on count (ring_domain, function 4) where the ring's count has no measurement: the CK/4
  cycles since the last REF event against the period before last's count plus 3 (7 before two whole
  periods are counted); ref_lost's flop reset by rst_n only. Flagged at 2.14 (never started, from
  rst_n's release), 1.92 (Reset), 2.08 (Settle 7) and 3.56 REF periods (Settle 12, where the ring's
  own count already held its window). At the corners' CK/4 in Reset (134 to 328 MHz) the worst phase
  gives 3.4 periods at 134 MHz and no flag at power-up up to 350 MHz (arithmetic in ring_domain.sv).
- Moving u_ref to the power-on reset moved the ring count's windows (they now also count REF events in
  Reset), and refloss_phi_count_edge (one REF edge missing in the count at PHI = 1) then missed: no
  gap event. Cause: the gap rule flags 1.75 periods from the event with c7 / 4 floored, and at CK/4 =
  315 MHz (c7 = 44, threshold 14) the flag came on the very cycle of the returning REF event, which
  suppressed it (12 cycles of a 12.6-cycle 2 T); on 1c808da the window's alignment happened to give a
  threshold of 13. Fix: gap_tog (the sequencer's event, not the pump's cut) also toggles on that cycle.
  A late-read rule at the returning event against the last period's count was tried first and not
  taken: a faster ring (band 4 to 3 with PHI's step) read as a missing edge in the band search.
- FB's toggle crossed into REF once a period: fb_ref_skew (FB - REF at the pins 3 ps rms about 0, +3,
  -3, +20, -20 ps, 100 us each, N = 16) left Locked 9.32 us after the lock flag in its 0 ps stretch on
  1c808da. Fix: one FB event every second FB rise (fb_cnt[1]); FB_WATCHDOG stays 8 (events 1 to 3
  periods apart). aefc531: no exit in 500 us; measured means -19.52, -2.56, +0.53, +3.48, +20.52 ps,
  rms 2.98 to 3.02 ps.
- One skipped REF edge in Locked went to Reset and a band search (1c808da: skip1 cases at N = 20 and
  16, every phase); two skipped edges already went back to Acquire. Fix: a cut in Locked without a
  stall goes back to Acquire with the same band and ic (the lock detector's run restarts at Align).
  aefc531: relock 1.86 to 1.88 us after REF's return, phase within 0.90 ps from the relock flag.
- The band check accepted any band when the expected band's count was within 2 of the target. Fix:
  exact (floor or ceil of each count); 3 of 64 (band, code) pairs pass at the worst sweep point (a band
  tie), 1 or 2 elsewhere.
- n moved on the REF edge that raised div_rst (ratio_change, 17.443 and 34.803 us on 1c808da, caught by
  the tightened invariant). Fix: n applied only with div_rst already high.
- Not mended (the fast path's cut is being re-timed for the cold corner): with DNL dead the DN-held
  guard alone cuts 0.595 ns after the next FB edge at N = 16 (REF offset 3.3 + 5 x 0.55 ns; margins
  -0.595 to 3.78 ns over eight phases, 0.043 ns at the next phase; one Icarus run of the eight cases on
  aefc531). At N = 20 it cuts 14.4 ns after DN with 5.0 ns to spare (refloss_dn_guard cases), and
  without the guard those cases cut 36 to 38 ns after DN, after the next FB edge.

## The leak bench at ss_cold (benches/leak.sp)
- vctrl_leak read 7320.9 nA at ss_cold, at the sweep's point VCTRL = 0.924 V only (fA at the other five;
  `signoff sim signoff/unaring.toml leak --corner ss_cold` on b636539). Cause: under signoff's HSPICE
  compatibility each .dc point is solved from scratch; with gmin at 1e-15 S dynamic gmin stepping failed
  at that point and true gmin stepping settled on another operating point. The same deck swept in 10 mV
  steps from one point to the next reads below 2 fA everywhere. Fix: ngspice's default gmin (1e-12 S),
  whose own current is 1.0 to 1.4 pA at tt, ss_cold and ff and 25 pA at ss and ff_hot, against the
  row's 60 nA: every corner then solves at all six points (same command at each corner on the fix).

## The supply bench's Reset deck at ss_cold (benches/supply.py, run 5)
- The first version of reset.sp (the analog top in Reset, with .ic on the ring's OUT, VREG, the
  regulator's pass gate and its lag network's node) found no operating point at ss_cold: dynamic and
  true gmin stepping and source stepping all failed, and ngspice's transient fallback ran for 17
  CPU-minutes before it was stopped (`signoff sim signoff/unaring.toml supply --corner ss_cold` on
  36e317e with that first version, not committed; tt had passed). Cause not isolated: the loop bench's
  whole deck, the same top with its .ic held, fails the same way there. Fix: the loop bench's options,
  itl1=1000 and a
  1 TOhm shunt on every node (1 pA at 1 V against the top's 1.9 to 4.0 mA): dynamic gmin stepping
  completes at ss_cold; reset_ma and reset_ring_ghz at tt read the same to the printed digits with
  and without them (2.8310 mA, 0.8896 GHz).
- Started from an operating point alone (the ring held at OUT = 0), the regulator's lag network
  (520 Ohm, 16.2 pF) took about 50 ns to bring VREG within 0.3 mV of its level (27 mV high at the
  start at tt), which would have cost about 15 more CPU-seconds of the whole top (its deck run for 93
  against 43 ns: 32.9 against 17.7 s at tt). The deck now starts VREG, the pass gate and that node from
  a 60 ns start-up of the regulator and ring alone (1.7 CPU-seconds at tt); the window's VREG then
  moves 0.02 to 0.09 mV between its two REF periods (7917b71, tt, ss_cold, ff_hot).

## The ring domain at the cold corner and in Locked (fourth review: the cold corner, ctrl's power)
Each figure from the flow bench, `signoff sim signoff/unaring.toml flow --corner tt`, and the logic bench,
`signoff sim signoff/unaring.toml logic --corner tt`, on the commit named. Setup and hold in ns at the
slow / fast / cold corners; power in mW at the lock's rates (flow/bench.py, 4b).
- Met first on edb5f7a (the main line after the controller's edges and the power-on count were
  merged): setup -0.218 / +0.240 / -1.044, so the locked row flow_setup was missed as well (slow: the
  REF event to u_ring.k_last, and function 4's po_pd to gap_tog at -0.138); cold: 125 endpoints below
  zero, the worst po_pd[2] to gap_tog, the REF event to k_last (-1.002), thr_new to the thresholds and
  le_* (-0.88), function 4's counts (-0.84), the 7-bit window count acc (-0.53); hold 0.112 / 0.016 /
  0.017; power 4.356 (registers 2.286, clock tree 1.864, logic 0.206), of which the ring domain's 170
  flops 1.78 and its tree 1.28 (report_power per instance on that block); 820.6 CPU s. Cause: at
  ss_n40C_1v60 a flop's clock-to-output (0.85 to 1.07 ns) and setup (0.35 ns) leave about 0.6 ns of a
  2.20 ns cycle, and the events' XOR, the buffers of their fanout (0.25 to 0.33 ns each) and thr_new's
  fanout took it; the cold corner was not repaired by the flow; every ring-domain flop ran at 250 MHz
  in Locked.
- Attempt 1 (52233a1): the REF and FB events registered (rev_1, rev_w, rev_f, fev: one cycle later,
  the count since the REF event started at S0 = SYNC_CK4 + 1 so that every flag keeps its edge);
  thr_new's choices replaced by registers loaded at the window's end (hx_*, ex_*, c7_on); function 4's
  zero registered (po_z); gap_tog toggled from a registered pulse; functions 3 and 4 on a clock gated
  shut in Locked (they only repeat the fast path, the DN-held guard and the FB rule there; on the first
  edge after Locked function 3 restarts its count since and voids its window, function 4 restarts as
  from por_n), cnt_hold and done_tog on a clock open only for the publishing edge, the rest behind an
  always open gate (clk_gate: the kit's dlclkp_1); the flow repairs the cold corner too; the clock tree
  balanced through the gates (-balance_levels) with clkbuf_4 and clkbuf_8; the power session set to
  the lock's activity (rst_n high, CLOSED low, DN one pulse a period, the gates as in Locked). A first
  draft with the FB rule on fev flagged ref_lost late in Locked at N = 16, and with function 4's counts
  held through Locked flagged with REF running after an exit to Reset (which drops armed with the
  state); both were mended before the commit. Logic bench: 103 cases met, refloss_any 3.989 (Acquire,
  N = 16: fb_two a cycle later), fast_path_margin 8.151, 140.7 CPU s. Flow: -0.198 / +0.227 / -0.907
  (107 endpoints below zero at cold: function 4's event -0.91 to -0.52, the gates' enables from
  registers behind the gates -0.51 and -0.33, the count's run_s -0.47, acc and sp_x -0.35 to -0.03),
  hold 0.125 / 0.020 / 0.007; power printed 9.367, since set_power_activity's -density is in the
  Liberty's time unit (1e8 became 1e17 transitions a second); 1.79 on the same block with the
  densities so read (report_power with flow/bench.py's settings of d682258); DRC 0, gl_reset_ok 1,
  956.2 CPU s.
- Attempt 2 (d682258): the FB rule and its count back on the synchroniser's XORs (refloss_any 3.752);
  the synchronisers, event registers and the gates' enables on ck4 itself, ahead of the gates;
  function 4's event from four copies. Flow: -0.418 / +0.243 / -1.108, hold 0.274 / 0.101 / 0.149,
  power 1.971 (registers 0.912, clock tree 0.942, logic 0.118), 957.7 CPU s. Cause: the tree
  balanced those registers later than the gated ones (1.48 ns against 1.32 ns at cold), and their
  fanout took buffer chains; not kept.
- Attempt 3 (25fe504): every register behind its gate again; function 4 from a synchroniser of its
  own on the gated clock (u_ring.u_ref4). Logic bench 103 met, refloss_any 3.752, 128.4 CPU s. Flow:
  -0.013 / +0.238 / -0.693, hold 0.243 / 0.081 / 0.125; power 1.850 (registers 0.813, clock tree
  0.918, logic 0.119): the ring domain's 182 flops 0.317 (those behind the shut gate at zero), ck4's
  tree up to the gates 0.304, the open gate's branch 0.120, the REF domain's 157 flops 0.328 and tree
  0.159, the bus domain's 36 flops 0.153 and tree 0.076, logic 0.197 (report_power per instance);
  633.2 CPU s. Slow missed on fb_lost_ref to cp_en (the 2 ns bound: kill's NOR drove the three output
  gates, the REF domain's synchroniser and the stall rule through two buffers) and on this domain's
  reset read as data by le_* (-0.007; -0.693 cold).
- Attempt 4 (c5f1ebd): function 3 reads the reset as data from a register of its own clock (rst_m);
  the REF domain reads a register of kill. Logic bench 103 met, 132.7 CPU s. Flow: +0.007 / +0.248 /
  -0.703, hold 0.080 / 0.020 / -0.029; power 1.843 (registers 0.819, clock tree 0.916, logic 0.108);
  die 49047 um2, cells 25162 um2; DRC 0, gl_reset_ok 1; 696.4 CPU s. Cold: function 4's synchroniser
  into its counts (-0.70 to -0.60: its output drives eight loads through buffers) and po_pd's 5-bit
  decrement (-0.675); the hold miss was the removal check of this domain's reset at cnt_hold, the
  reset_sync on ck4 ahead of the gates.
- Attempt 5 (d57d8e0): this domain's two reset_syncs on the always open gate's clock (ck_a). Logic
  bench 103 met, refloss_any 3.752, fast_path_margin 8.151, 118.8 CPU s. Flow: +0.032 / +0.226 /
  -0.680, hold 0.201 / 0.056 / 0.150; power 1.534 (registers 0.800, clock tree 0.628, logic 0.106):
  the ring domain 0.59 (its 184 flops 0.303, ck4's tree up to the gates 0.158, the open branch 0.130,
  the shut branch 0), the REF domain 0.49 (157 flops 0.329, tree 0.159), the bus domain 0.23 (36 flops
  0.153, tree 0.073), logic 0.115 (report_power per instance on that block, flow/bench.py's settings);
  die 49047 um2, cells 25243 um2; DRC 0; gl_reset_ok 1; 634.3 CPU s. The planted fault
  logic_no_fast_path, redrawn on this ring domain, applied to a copy of d57d8e0: logic_failures 41,
  fast_path_margin -34.982 ns (the FB rule cuts 48 to 50 ns after DN rose).
- Not mended (signoff/pending): the cold corner misses by 0.680 ns on d57d8e0, 111 endpoints below
  zero, all in the ring domain: function 4's countdown po_pd (its 5-bit decrement, -0.68) and its
  synchroniser into its counts (-0.62), shut_m into function 4's registers (the resume's restart,
  -0.61), the window count acc and the thresholds' adders (-0.56 to -0.04), the count's halves (-0.37),
  the armed and watch levels into the rules (-0.53 to -0.19), the kill flop itself (-0.217 from
  armed), the gate's enable (shut_m to u_cg_m, -0.358) and the kill flops to cp_en (-0.059 against the
  2 ns bound). Each would need its own registered look-ahead (as thr_new's flags), the counts split as
  the CK/4 count was, and the enables from registers clocked ahead of the gates (which the tree
  balanced away in attempt 2). ctrl's power misses by 0.534 mW: with the ring domain's idle functions
  stopped, the REF domain (at 50 MHz, 157 flops, most of them the band search's and calibration's,
  idle in Locked) and the bus domain at its 100 MHz limit take 0.72 mW; their clocks would need the
  same gating (the calibration's registers outside the band search, the bus's write path outside a
  write), and the ring domain's open branch fewer flops (the DN-held guard, the count's halves).

## The gated ring domain taken back out (CI check of 3f2d70c)
- The CI check of 3f2d70c (the ring domain of d57d8e0: registered events, gated clocks) ended SIGNOFF
  FAIL: at ss_cold the model bench's event model never locked at N = 16, 18 or 20 and printed no lock
  or hold figure. The controller went back to Reset every 5 us with why = 6 (the reference lost from
  Settle to the end of the calibration), 140 ns after the band search moved the band from 4 to 2. The
  same job (the model bench's event_lock_20 at ss_cold) locks at 16.98 us on edb5f7a and on every
  commit before 52233a1, and fails on 52233a1 and each later commit of that work. Cause: at ss_cold
  band 4 runs 533 MHz at VPRE, so CK/4 gives about 2.7 cycles a REF period and the gap rule's
  threshold (c7 / 4 + SYNC_CK4 - 1) holds a few cycles; after 52233a1 that rule flags one CK/4 cycle
  earlier than before (with the threshold one higher the same job ran as on edb5f7a: a test on that
  work's tree, not committed and not taken), and the faster band after the step then reads as a missing REF edge. The
  logic bench runs its cases at the nominal figures (CK/4 at 200 MHz or more) and did not see it.
  Fix: the ring domain, ctrl, the flow's files, the event model's file list and the no-fast-path fault
  as on edb5f7a; flow_setup_cold and ctrl_power back to that tree's figures (pending). The registering
  and the gating are to be redone with the event model's lock run at every corner's figures beside the
  logic bench.
- Then tried for flow_setup at the slow corner (u_ring.u_ref's second stage to k_last, -0.218 ns): function
  3's measurement took its REF event from a second stage of its own (a flop on u_ref's first stage,
  reset by por_n). The logic bench met every case (103, fast_path_margin 8.151 ns) and every corner's
  event-model lock job of the CI check of 3f2d70c locked at N = 16, 18 and 20, but the flow's detailed
  router was still at 11 violations in its stubborn-tile iterations after 21 CPU-minutes and was
  stopped (flow bench on an uncommitted copy of that change; recorded with 3375398): not taken; flow_setup stays pending.
