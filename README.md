# unaring

unaring is a 0.8 to 1.0 GHz integer-N charge-pump PLL, product IP that clocks the SAR ADC of a
SKY130 mixed-signal chip: 50 MHz reference, N = 16, 18 or 20 (800, 900, 1000 MHz), 2 MHz loop
bandwidth, 1.8 V ± 5 %, −40 to 125 °C. Its divider ports a published 28 nm FD-SOI DCVSL/C2MOS
programmable divider to bulk SKY130: a DCVSL divide-by-2, then three resettable 2/3 cells, the first
DCVSL and the others C2MOS (N = 2·(8 + n), 16 to 30). Every analog block is a hand-written SPICE
subcircuit of the kit's devices (`blocks/`); the controller is synthesisable SystemVerilog
(`logic/rtl/`); the loop model is NumPy and SciPy (`model/`). The divider's front, the DCVSL
divide-by-2 and the first 2/3 cell, is drawn in Magic from the kit's device generators (`layout/`,
one short Tcl script a cell) and every bench that holds it simulates it extracted.

```
 REF 50 MHz ─┬─► PFD ─UP/DN─► CP (replica, limiter, 3-bit IC) ──► VCTRL ─┬─► REG (5T OTA + PMOS pass, clamp) ──► VREG ──► RING (3 inverters, 8 bands)
             │    ▲    │                     ▲ IBCP = (VDD/6)/R         │ LPF     ▲ PRE, VPRE (PHI: two levels)                  │ 0..VREG
             │    │    └─► PWFLAG (UPL, DNL: UP or DN over ~1 ns)       │          │                                              ▼
             │    └──── FB ◄── DIV: DCVSL ÷2 ─► 2/3 DCVSL ─► 2/3 C2MOS ─► 2/3 C2MOS ◄────────── CK/CKB ◄── LVL (AC-coupled restorer, 1.8 V)
             │                                                                                        │            │
             ▼                                                                        CKDIV4 (never reset) ─► CK4  ▼
           CTRL (SystemVerilog, three clock domains: REF, CK4, bus): sequencer, band search and IC            GATE (sync, latch, NAND,
           calibration, phase lock detector, fast reference-loss path, stall rule, watchdogs, registers         tapered buffer) ──► CLK_OUT
           ──► band, n, ic, div_rst, pre, phi, cp_en, lim, gate_en, gate_rst; ◄── REF, FB, DN, UPL, DNL, CK4, CLOSED        (100 fF)
           BIAS: beta multiplier with start-up (regulator), VDD fraction across the filter's resistor (pump), VPRE
```

## Results

Every row of the specification at every corner, from the CI check of commit 7b12272 (`.ci/run` on a
clean clone, HOME empty: `make test`, both sign-offs; each figure is the named bench's at that corner).
That run ends **SIGNOFF FAIL** for the PLL: not signed off. Its one failure outside the pending rows was
signoff/pending's own line for the stretch row supply_pushing_stretch (a stretch row's miss is a note,
not a failure), taken out in b81e58c, which was not run through CI again here. Every row it misses (bold below) stands in
signoff/pending with its figure and reason: the pump's static offset across the window and its
limiter's pass at ff and ff_hot (the pump's redesign), the supply rows (the regulator's redesign), and
the controller's flow at the slow and cold corners and its power. The drawn front reads **SIGNOFF
PASS** (`signoff run signoff/divfront.toml`). The datasheet (doc/datasheet.md) is generated from the
same run and has every row with its margin and view, the pins, registers, power-up and programming,
the integration notes and the limitations in one place. Source: **T** transistors (schematic with wire
loads; **X**: with the drawn front, div2 and div23_dcvsl, extracted: the divider bench, the loop bench's
transistor pair and the model bench), **M** the loop model fed by that corner's block measurements
(for loop_lock: the settling run's behavioural ring, restorer and divider, fitted at the corner), **L**
the RTL in Icarus around the event model, **R** the routed controller (flow/, OpenROAD on sky130hd).
Corners: tt (1.80 V, 27 °C), ss (1.71 V, 125 °C, high R and C), ff (1.89 V, −40 °C, low R and C),
ff_hot (1.89 V, 125 °C), ss_cold (1.71 V, −40 °C, high R and C). A missed figure is in bold.

| row (bench.figure) | limit | src | tt | ss | ff | ff_hot | ss_cold |
|---|---|---|---|---|---|---|---|
| band_cover (vco.cover_margin_pct) | ≥ 0 % | T | 47.96 | 40.46 | 25.63 | 29.52 | 43.57 |
| band_overlap (vco.overlap_min_pct) | ≥ 20 % | T | 85.51 | 81.36 | 88.19 | 87.20 | 83.80 |
| band_top (vco.top_ghz) | ≥ 1.05 GHz | T | 1.858 | 1.270 | 2.685 | 2.010 | 1.458 |
| divider_ratios (divider.ratios_ok, 1.25 GHz) | 8 of 8 | X |  | 8 |  |  |  |
| divider_overspeed (divider.overspeed_ok) | 8 of 8 | X | 8 | 8 | 8 | 8 | 8 |
| divider_change (divider.bad_cycles) | ≤ 0 | X | 0 | 0 | 0 | 0 | 0 |
| pulse_width (gate.min_pulse_ps) | ≥ 400 ps | T | 457.4 | 461.5 | 448.2 | 461.5 | 450.2 |
| pulse_width_mismatch (gate.min_pulse_ps, 8 mismatch samples at ff) | ≥ 400 ps, every sample | T | | | 438.8 (worst; 438.8 to 458.8) | | |
| lock_time (model.lock_us) | ≤ 30 µs | M+L | 16.62 | 17.16 | 15.64 | 16.24 | 16.88 |
| lock_phase (model.lock_phase_ps, from the lock flag on) | ≤ 100 ps | M+L | 10.91 | 33.87 | 41.00 | 47.50 | 53.38 |
| hold_drift (model.drift_pct, each CK/4 period over 10 µs, the kick included) | ≤ 2 % | M+L | 0.573 | 0.601 | 0.665 | 0.611 | 0.649 |
| jitter (model.jitter_ps, estimate) | ≤ 12 ps (stretch 9) | M | 4.33 | 5.01 | 3.47 | 3.63 | 5.24 |
| ref_spur (pump.spur_dbc, the worst of the six lock points) | ≤ −35 dBc | T | −42.9 | −45.9 | −41.7 | −44.2 | −38.6 |
| pump_offset (pump.offset_worst_ps, the worst of the six lock points) | ≤ 50 ps | T | **148.0** | **167.3** | **118.9** | **192.2** | **262.0** |
| ref_spur_mismatch (match.spur_dbc, 8 samples at ss_cold, at the worst of the six lock points) | ≤ −35 dBc | T | | | | | −59.2 (worst; −62.5 to −59.2) |
| supply_pushing (supply.pushing_ps_per_mv, worst over 0.3 to 30 MHz; stretch 0.5) | ≤ 1.5 ps/mV | T+M | **3.52** | **3.18** | **3.92** | **2.69** | **5.54** |
| supply_step (supply.step_ps, 50 mV with a 1 ns edge) | ≤ 60 ps | T+M | **142.1** | **133.5** | **158.4** | **110.4** | **227.4** |
| loop_lock_typical, loop_lock (loop.freq_error_ppm, the loop bench's settling run: behavioural ring, restorer and divider fitted at the corner) | ≤ 100 ppm | T+M | 0.040 | 3.604 | 1.431 | 0.477 | 0.166 |
| loop_count (loop.count_errors, transistor pair) | ≤ 0 | X | 0 | 0 | 0 | 0 | 0 |
| loop_correction (loop.correction_ok) | ≥ 1 | X | 1 | 1 | 1 | 1 | 1 |
| model_match (loop.model_error_pct, to 1.3 × the model's peak time) | ≤ 20 % | X vs M | 2.48 | 2.60 | 2.71 | 2.15 | 2.37 |
| loop_bandwidth (model.fc_error_pct) | ≤ 30 % | M | 1.16 | 14.63 | 11.05 | 15.07 | 13.54 |
| loop_margin (model.phase_margin_deg) | ≥ 50° | M | 58.2 | 56.6 | 56.2 | 56.4 | 57.1 |
| power (loop.power_mw, transistor pair) | ≤ 16 mW | X | 6.11 |  |  |  |  |
| refloss_flag (logic.refloss_periods, Locked) | ≤ 4 | L | 3.752 (one run) | | | | |
| logic_failures (logic.failures) | ≤ 0 | L | 0 (one run) | | | | |
| flow_setup (flow.setup_slack_ns; ck4 at the clamp: 2.649 ns slow, 1.370 ns fast; 5 % derate) | ≥ 0 ns | R | **−0.218** slow, 0.240 fast (one run) | | | | |
| flow_hold (flow.hold_slack_ns) | ≥ 0 ns | R | 0.112 slow, 0.016 fast (one run) | | | | |
| flow_drc (flow.drc_violations: router + Magic on the GDS) | ≤ 0 | R | 0 (one run) | | | | |
| logic_area (flow.area_um2, die) | reported | R | 49706.7 µm² (cells 24343.3) | | | | |

Project rows (signoff/unaring.toml), same check:

| row (bench.figure) | limit | src | tt | ss | ff | ff_hot | ss_cold |
|---|---|---|---|---|---|---|---|
| flow_gl_reset (flow.gl_reset_ok: routed netlist, reset and release) | ≥ 1 | R | 1 (one run) | | | | |
| flow_setup_cold (flow.setup_slack_cold_ns: the slow Liberty at −40 °C, ck4 2.203 ns) | ≥ 0 ns | R | **−1.044** (one run) | | | | |
| flow_hold_cold (flow.hold_slack_cold_ns) | ≥ 0 ns | R | 0.017 (one run) | | | | |
| ctrl_power (flow.ctrl_power_mw, report_power at the lock's rates) | ≤ 1 mW | R | **4.356** (registers 2.286, clock tree 1.864, logic 0.206; one run) | | | | |
| refloss_any_flag (logic.refloss_any_periods: reset release, Reset, Settle, band search, a count, Acquire, Locked) | ≤ 4 | L | 3.752 (one run) | | | | |
| fast_path_margin (logic.cut_margin_ns_worst: cut to the next FB edge, N = 16) | ≥ 0 ns | L | 8.151 (one run) | | | | |
| model_match_test (compare.least_error_pct, the comparison's known-answer test) | ≥ 7 % | M | 7.93 (one run) | | | | |
| lock_reduction_test (compare.lock_reduction_ok: a ratio that never locks prints no figure) | ≥ 1 | M | 1 (one run) | | | | |
| model_match_sep (loop.model_separation_pct: the least one-figure-wrong model's reading less the right one's) | ≥ 2 points | X vs M | 5.30 | 5.20 | 2.65 | 4.67 | 5.16 |
| loop_one_sided (loop.one_sided_max_ps: the pair's largest one-sided time after the step) | ≤ 250 ps | X | 104.4 | 127.3 | 115.4 | 118.8 | 162.3 |
| settle_count (startup.settle_periods) | ≤ 162 | T | 107 | 141 | 81 | 79 | 162 |
| startup_bias (startup.bias_ok, ramps and a 1 µs dip to 1.0 V) | ≥ 1 | T | 1 | 1 | 1 | 1 | 1 |
| servo_margin (startup.servo_pm_deg: the bias servo's phase margin) | ≥ 60° | T | 84.1 | 86.1 | 82.4 | 85.1 | 84.0 |
| lock_flag_up / _dn (pwflag delay) | 0.6 to 1.5 ns | T | 1.048 | 1.275 | 0.859 | 0.885 | 1.152 |
| lock_flag_short (pwflag.short_peak_v) | ≤ 0.5 V | T | 0.007 | 0.008 | 0.006 | 0.009 | 0.005 |
| pfd_overlap (pwflag.pfd_overlap_ps: the PFD's reset overlap in lock, driving the pump) | 150 to 300 ps | T | 203.4 | 256.0 | 164.5 | 173.5 | 269.6 |
| pump_gain (pump.gain_ratio_50ps) | 0.8 to 1.2 | T | 1.097 | 1.143 | 1.068 | 1.123 | 1.106 |
| limiter_cut_min (pump.cut_min_ns) | ≥ 0.15 ns | T | 0.501 | 0.653 | 0.394 | 0.454 | 0.589 |
| limiter_cut_max (pump.cut_max_ns) | ≤ 0.8 ns | T | 0.509 | 0.673 | 0.396 | 0.464 | 0.607 |
| limiter_pass (pump.pass_pct: the worst of twelve pairs, 0.15, 0.20 and 0.25 ns, both sides, codes 0 and 7) | ≤ 10 % | T | 8.06 | 3.69 | **51.07** | **59.48** | 3.79 |
| refloss_kick (refloss.kick_pct: the last DN pulse's kick on transistors, per CK/4 period) | ≤ 2 % | T | 0.586 | 0.610 | 0.632 | 0.600 | 0.645 |
| refloss_model (refloss.kick_model_error_pct: the event model's kick from its own cut against the transistors') | ≤ 30 % | T vs M | 4.17 | 4.60 | 5.33 | 5.10 | 3.02 |
| vctrl_leak (leak.leak_na: everything on VCTRL across the window, pump tristated; stretch 10) | ≤ 60 nA | T | 0.0012 | 0.0254 | 0.0014 | 0.0258 | 0.0010 |

The drawn front alone (`signoff run signoff/divfront.toml`, same CI check): **SIGNOFF PASS**; DRC clean
in Magic and KLayout, LVS 27 and 60 devices, extracted wiring 40.5 and 110.5 fF, area 229.4 and
527.0 µm²; the planted layout fault (a via left out of div2) caught by LVS. The front bench (each cell
alone, driven through kit inverters from a chirp, loaded by its next cell), input GHz, extracted, and
the same bench on the schematics with the old 5 fF wire loads (c4f2350's, `--schematic`, outside CI):

| figure | limit (target) | tt | ss | ff | ff_hot | ss_cold |
|---|---|---|---|---|---|---|
| div2_speed (front.div2_fmax_ghz), extracted | ≥ 1.25 (1.8) | 3.137 | 2.381 | 4.059 | 4.177 | 2.417 |
| div2, schematic with wire loads | | 3.497 | 2.660 | 4.542 | 4.739 | 2.697 |
| div23_speed (front.div23_fmax_ghz), extracted | ≥ 0.625 (0.9) | 1.687 | 1.127 | 2.330 | 2.029 | 1.278 |
| div23, schematic with wire loads | | 2.438 | 1.687 | ≥ 3.005 (chirp's top) | 2.930 | 1.879 |
| div2_speed_mismatch (8 mismatch samples at ss), extracted | ≥ 1.25, every sample | | 2.336 (worst; to 2.381) | | | |
| div23_speed_mismatch (8 mismatch samples at ss), extracted | ≥ 0.625, every sample | | 1.085 (worst; to 1.127) | | | |

Extraction costs div2 about 10 % and div23_dcvsl about 31 % (its latch nodes carry 5.9 to 9.3 fF and
its clock pins 13 fF of wiring against the old 5 and 0: doc/wire_loads.md). The whole divider's chirp
at ss: 1.86 GHz extracted against 2.08 GHz on the schematic (divider bench). The layout, div2 left,
div23_dcvsl right (`make plots`):

![drawn divider front](doc/plots/layout.png)

Behind the rows (the CI check of a528470): the controller's band at N = 20 (model bench) is 3 at tt, 0 at ss
and ss_cold, 7 at ff and ff_hot; Kvco there 1.66 (ff_hot) to 3.46 GHz/V (ss_cold); the ring's clamp
runs 1.51 (ss) to 2.92 GHz (ff) (vco bench); the divider's chirp at ss, with the front extracted,
counts every cycle right below 1.86 GHz with the ratio stepped each cycle, and each ratio is seen
counting at 1.68 GHz or above (divider bench; the schematic with wire loads met the 1.8 GHz target
there: 2.08 and 1.87 GHz in the CI check of c4f2350); Icp·R is (3 + k)·VDD/90 at every corner; the PFD
+ pump's gain near lock is 1.07 to 1.14 × Icp (pump bench), and the model uses its own measurement of
it (1.02 to 1.12, with the static offset; fc 1.80 to 2.30 MHz over N = 16, 18, 20). In Locked the
pump's limiter passes 0.39 to 0.67 ns of one-sided time (one side on while the other is off), so the
last DN pulse after a reference loss kicks the ring by 0.59 to 0.65 % on transistors (refloss bench),
and the event model, which carries the limiter from the lock flag on, reads hold_drift 0.57 to 0.67 %
with that kick. The fast path cuts cp_en and gate_en 5.8 to 11.2 ns after the held DN rises, at least
8.15 ns before the next FB edge (logic bench, slow-corner PFD delay). The jitter figures are estimates
from simulated sensitivities and device noise (.noise at the ring cycle's bias points and the ISF
from 48 charge kicks), not a transient-noise run; at tt they split as regulator and bias 2.82 ps,
filter resistor 2.40, ring white 1.60, ring flicker 1.43, pump 0.60, reference 0.31, divider and PFD
0.11, restorer, gate and buffer 0.07. The phase-noise plot below was drawn from the tt run's saved
arrays of the CI check of 9553acd (regulator and bias 2.83 ps there).

**make loop** (use case 1): the whole transistor loop (every block on transistors, kit cells in the
PFD and gate, the drawn front extracted, 100 fF on CLK_OUT, N = 20) from the preset (VCTRL = VPRE,
band and IC code as model/rules.py chooses them from the bench's own ring counts), REF's first edge
2 to 3 ns ahead of FB's, 3 µs; at each corner `LOOP_WHOLE=1 signoff sim sweeps/loop.toml loop
--corner C` (sweeps/loop.toml: the project's configuration with patience = 2, a 120-minute time-out,
so that CI's loop bench keeps its own 60 minutes), the five corners side by side, one ngspice thread
each. freq_error_ppm is CLK_OUT's mean frequency over the last microsecond against 1 GHz, printed
only when the phase error has stayed within 100 ps from a REF edge at least 1 µs before the run's
end (else no value, and the row reads not measured); settle_us is from the preset's end to the REF
edge after which REF − FB stays within 100 ps; power_mw is the mean supply power over the last
microsecond. The target's exit status judges the rows: it fails on any row signoff prints as missed,
on a row of the whole run (loop_lock at every corner, loop_lock_typical and power at tt) not measured
or with no figure, and on a corner whose signoff sim failed. loop_count, loop_correction and
model_match are on figures that only the loop bench's transistor pair prints, so make loop names
them as not measured by this run; signoff sim exits 1 whenever a row is not measured, so a corner's
exit 1 passes only with the bench run to its end and those rows alone unmet.

The run of `make loop JOBS=5` on 9ec739d (blocks, model and logic as in fb1f886; the five corners
at once, started together), exit status 0, every row of the whole run met:

| corner | commit | band, IC | freq_error_ppm | settle_us | phase_error_end_ps | power_mw | duty_pct | cpu_s | wall s | rows |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 9ec739d | 3, 2 | 1.066 | 0.314 | −31.82 | 6.106 | 51.03 | 1810 | 2005 | loop_lock_typical met, loop_lock met, power met |
| ss | 9ec739d | 0, 3 | 18.983 | 1.417 | −27.94 | 5.457 | 49.47 | 1720 | 1933 | loop_lock met |
| ff | 9ec739d | 7, 2 | 0.458 | 0.851 | −28.37 | 7.023 | 52.08 | 1921 | 2132 | loop_lock met |
| ff_hot | 9ec739d | 7, 4 | 1.887 | 0.414 | −37.05 | 8.372 | 51.18 | 1774 | 1983 | loop_lock met |
| ss_cold | 9ec739d | 0, 1 | 17.373 | 1.457 | 4.28 | 4.609 | 50.33 | 1670 | 1878 | loop_lock met |

cpu_s is the bench's own (its ngspice runs included; `/usr/bin/time` read 4 to 5 s more each). The
machine (8 cores) was shared throughout: other runs of the loop bench (at tt and ss_cold, two
ngspice decks each), pump, reference-loss and match bench runs, 9 to 12 ngspice processes at once
at the start (load average up to 11.4), so each corner's CPU time and wall time read above the
1700 s that one corner takes alone. signoff sim judges every row at the corner it runs, so it also
printed loop_lock_typical and power as met at the other four corners (power 4.61 to 8.37 mW), though
their limits hold at tt only. Every corner locks well inside the run: settled 1.48 µs or more before
the end. At ss and ss_cold the ring in the chosen band runs 7 and 11 % slow at VPRE (0.932 and 0.890
GHz), so FB falls behind by up to 4.75 ns (ss) and 14.96 ns (ss_cold, three quarters of a REF
period, no cycle slipped) before VCTRL catches up, and the phase error then decays with the loop's
slow time constant (about 0.3 µs); the last microsecond still holds about 20 ps of that tail, which is
the 17 to 19 ppm. At ff the ring runs 11 % fast at VPRE and FB leads by up to 9.50 ns. The loop ends
at −37 to +4 ps of phase, the pump's static offset (see signoff/pending).

![lock transient at tt](doc/plots/lock_tt.png)

![lock transient at ss_cold](doc/plots/lock_ss_cold.png)

The lock transients above are that run at tt and at ss_cold, the corner that settles last (`make
plots RUN="make loop on 9ec739d"` draws both; the phase error is carried across REF periods where it
passes half a period).

loop_lock and loop_lock_typical in CI (the results table above) come from the loop bench's settling
run: the ring, restorer and divider as one behavioural phase model fitted at the corner, the PFD,
pump, filter, regulator and bias on transistors (schematic with wire loads). They do not come from
the extracted front nor from make loop, which runs outside CI.

**The loop bench's transistor pair** (model_match, loop_count, loop_correction, power): every block
on transistors, N = 20, started from the corner's settled operating point (the regulator in its
loaded state, VCTRL for a 20 ns FB period from two short start runs, REF's first edge at FB's plus the
PFD + pump's zero-charge offset), run twice with a +100 ps and a −100 ps REF step after the third REF
edge, each to the step plus 1.3 times the model's peak time at the corner's fc (at least 0.35 µs).
Half their difference is the step response; model/compare.py compares it at every FB edge after the
step with the sampled-loop model built from the model bench's own fits (band curve, the filter's and
the regulator's AC fits, Kpd), and model_error_pct is printed only while no one-sided time after the
step reaches the limiter's cut. The same response is read against each one-figure-wrong model of the
corner's own fits (Kvco, Kpd and R × 0.7 and × 1.3, C1 × 0.5 and × 2, C2 and the regulator's pole × 0.5
and × 2 where they move the margin by more than 2°): the project row model_match_sep holds the least of
those readings at least 2 points of the step above the right model's, so the comparison can tell a
wrong model at that corner; the compare bench keeps the comparison's known-answer test on fixed tt
figures (model_match_test) and the lock figures' reduction over the ratios (lock_reduction_test: a
ratio that never locks prints no figure). The settling run (loop_lock) lasts 4 µs, and freq_error_ppm is printed only when its
phase error has stayed within 100 ps from at least 1 µs before the end.

![step response at tt](doc/plots/step_tt.png)

The step response above is the loop bench's tt run on 681b47a (`python3 benches/plot_step.py RUN_FOLDER doc/plots/step_tt.png TITLE`).

| tuning curves (vco bench) | phase noise by source (model bench, tt) |
|---|---|
| ![tt](doc/plots/vco_tt.png) | ![phase noise](doc/plots/phase_noise_tt.png) |
| ![ss](doc/plots/vco_ss.png) | ![ff](doc/plots/vco_ff.png) |

The tuning curves and the phase-noise plot are drawn from the vco and model benches' runs in the CI
check of 7b12272 (`make plots-signoff RUN="CI check of 7b12272" PLOT_OUT=...`). The datasheet
(doc/datasheet.md, generated by `make datasheet RUN="CI check of 7b12272"` from that check's out
folders) has every row at every corner with its margin and view; the port report (doc/port_report.md,
figures from `make port` in doc/port_figures.md) sets the divider against the published 28 nm FD-SOI
divider.

CPU time of CI (`.ci/run` on a clean clone, HOME empty, `/usr/bin/time`, on this 8-core machine):
the CI check of 7b12272 took 9684 s user + 168 s system, **164.2 core-minutes**, in 42.9 minutes of
wall time, within the 200 core-minutes and the hour that CI has; the CI check of 3f2d70c before it, on a
quiet machine, 146.5 core-minutes in 37.8 minutes (a528470: 197.4 in 56.6; the planted leak on VCTRL
then reran the whole model bench, and now runs the leak bench). `make test` runs signoff with at most
five benches at once (SIGNOFF_JOBS), one ngspice process each. Each bench's CPU in the CI check of 7b12272
(s, tt / ss / ff / ff_hot / ss_cold, its own figure with its ngspice runs): loop 557 / 502 / 626 / 536 / 543 (2764), model 149 / 171 / 253 / 214 / 191 (979), pump 171 / 163 / 202 / 172 / 197 (906), vco 142 / 148 / 148 / 138 / 157 (732), divider 89 / 176 / 92 / 88 / 92 (537), gate 44 / 43 / 49 / 43 / 42 and 469 for its 8 samples (691), refloss 79 / 65 / 88 / 81 / 78 (391), supply 75 / 50 / 69 / 57 / 51 (303), match 633 for its 8 samples (633), flow 747 (747), logic 129 (129); leak, pwflag,
startup, compare and the drawn front's sign-off the rest.

## Commands

```
make loop    # the whole transistor loop from the preset with a phase error at every corner, side by side; fails on a row missed or not measured
make test    # the drawn front's GDS, both sign-offs (every bench at every corner, the planted faults), then signoff/pending
```

Both set up what they need on a fresh machine first (`make setup`: the Python packages of
requirements.txt, numpy, matplotlib, scipy and cocotb). They need tools that come with the machine:
**signoff**, the project's sign-off command, which runs every bench at every corner, judges the
specification's rows and plants the faults; ngspice; Icarus Verilog; and Magic (the layouts; signoff
runs Magic, KLayout and Netgen for DRC, LVS and extraction). Only the last line
`SIGNOFF PASS` of `signoff run` is signed off. `SIGNOFF OPEN` means every failure is listed in
`signoff/pending`, which `make test` prints; `SIGNOFF FAIL` or `ERROR` of either configuration fails
CI (`.ci/run` runs `make test`).

Other targets: `make layout` (use case 4: the drawn front built from `layout/*.tcl`, then
`signoff run signoff/divfront.toml`: the kit's DRC in Magic and KLayout, LVS in Netgen, extraction,
the front bench at every corner and the planted layout fault), `make safety` (use case 2: the logic bench around the model, then the gate and
divider benches on transistors at every corner, each through `signoff sim`; it fails on any row that
signoff prints as missed or not measured), `make plots RUN="make loop on
1a2b3c4"` (the lock transient of the last `make loop` at tt and at the corner that settles last into
`doc/plots/lock_tt.png` and `doc/plots/lock_CORNER.png`, and the layout plot `doc/plots/layout.png`
from the GDS), `make flow` (the controller through the kit's OpenROAD flow at its slow, fast and
cold corners: slack, DRC, area, power, the routed netlist's reset case; it fails on a missed row; ORFS's own `make lvs` fails as installed and is not
run), `make port` (the port report's figures), `make crossings` (each block's shortest bench at the
crossings of the specification's ranges that CI does not run; outside CI), `make supply-ripple` (the
supply bench against a long open-loop transient with VDD rippled and stepped; outside CI), `make
datasheet RUN="..."`; `make help` lists every target with a line each.
One bench at one corner while
designing: `signoff sim signoff/unaring.toml BENCH --corner tt`.

## Where things are

| path | what |
|---|---|
| `blocks/` | one leaf block a file (bias, pfd, pwflag, cp, lpf, reg, ring, lvl, div2, div23_dcvsl, div23_c2mos, ckdiv4, gate) and the parents `divider` and `unaring_pll` |
| `benches/` | the block benches: `vco.py`, `divider.py`, `gate.py`, `pump.py`, `startup.py`, `pwflag.sp`, `refloss.py` (the reference loss on transistors), `match.py` (the spur and the static offset in lock with mismatch, 8 samples at ss_cold); `loop.py` (the whole loop, `make loop`); `ideal.spice` (behavioural stand-ins); plot scripts (`plot_step.py`: the loop bench's step response) |
| `model/` | the loop model: `bench.py` (the model and loop benches), `linear.py` (H(s), crossover, step response), `noise.py` (noise by source), `blocks.py` (the block measurements at the corner), `event.py` (the time-domain event model around the RTL), `rules.py` (the controller's arithmetic, which writes `logic/rtl/ctrl_pkg.sv`), `loopbench.py` (the loop bench), `compare.py` (the loop bench's comparison of the model with the transistor pair, and its known-answer test: the compare bench) |
| `logic/` | `rtl/` the controller; `bench.py`, `cases.py`, `test_ctrl.py` the logic bench (Icarus through cocotb, around the event model) |
| `layout/` | the drawn front: `div2.tcl`, `div23_dcvsl.tcl` (Magic, the kit's device generators, wires drawn by hand; `make gds` writes build/gds), `plot.py` (the layout plot), `wirecap.py` (extracted wiring per net against the old wire loads, doc/wire_loads.md) |
| `tests/faults/` | the planted faults: each a patch that signoff applies to a copy of the project |
| `signoff/` | the configurations that CI runs whole with `signoff run` (`unaring.toml`, the PLL; `divfront.toml`, the drawn front alone), the locked limits (`unaring.limits.toml`, `divfront.limits.toml`, and `ring.limits.toml` for the ring once drawn) and `pending` |
| `sweeps/` | the configurations that only make targets use, outside CI: `crossings.toml` and `crossings_front.toml` (the project's and the drawn front's configurations plus the crossings of the specification's ranges, `make crossings`), `port.toml` (the whole divider's power, `make port`), `loop.toml` (the project's configuration with patience = 2: `make loop`'s whole-loop runs, a 120-minute time-out) |
| `flow/` | the controller's OpenROAD flow: `config.mk`, `ctrl.sdc` (three clock domains and every crossing; ck4 and FB at each corner's ring clamp), `corners.tcl` and `scenes.tcl` (each Liberty corner in a mode of its own), `post_cts.tcl`, `conb_pad.tcl`, `bench.py` (the flow bench) |
| `doc/` | the datasheet (`datasheet.md`, from `datasheet.in.md` by `datasheet.py`), the port report (`port_report.md`, `port_figures.md`), the review table (`design_review.rst`), design failures met (`failures.md`), the wire loads against the extraction (`wire_loads.md`), plots |
