# unaring: datasheet

unaring is an integer-N charge-pump PLL on SKY130 that clocks a SAR ADC. This sheet is what the ADC
team needs before it instantiates the IP. Every figure below comes from a named sign-off run or from
the project's sources, which the generator reads each time (its first line names both).

## Features

- Output {{outputs_mhz}} from a {{f_ref_mhz}} MHz reference: N = {{ratios}}, chosen by register
  (code n = {{ratio_codes}}, N = 2·(8 + n)).
- A three-stage inverter ring on a regulated rail, {{n_bands}} bands in a binary switched MIM bank,
  chosen after reset by an on-chip band search against the reference.
- Loop bandwidth calibrated toward {{fc_mhz}} MHz at every band, ratio and corner: the band search
  counts the chosen band at two preset levels ({{vpre_levels}} of VDD), which gives the ring's gain,
  and sets the 3-bit pump code (Icp = {{icp_range}} at the filter's design resistance; the pump's
  reference holds Icp·R at every corner).
- The divider ports a published 28 nm FD-SOI divider: a DCVSL divide-by-2, then three resettable
  divide-by-2/3 cells (the first DCVSL, the others C2MOS), even ratios {{divider_ratios}}; no body
  bias; the DCVSL latches use nfet_01v8_lvt. The divide-by-2 and the first 2/3 cell are drawn in
  Magic and simulated extracted. The register accepts only N = {{ratios}}; the divider is tested at
  every ratio.
- Glitch-free clock gate into the ADC: no clock until the loop is locked, and no output pulse
  narrower than {{bound:pulse_width}} (row pulse_width) during gate-on, gate-off and a ratio change.
- Reference-loss detection: a fast path in the ring's own clock domain cuts the pump and the gate
  without waiting for a reference edge; the loss is flagged within {{bound:refloss_flag}} reference
  periods (row refloss_flag), and the ring then holds its frequency within {{bound:hold_drift}} over
  10 µs (row hold_drift), so relock needs no band search.
- A register block of two addresses on an 8-bit bus in its own clock domain.
- Built only from the kit (sky130A): the devices {{devices}} in the analog blocks, the standard cells
  {{std_cells}} of sky130_fd_sc_hd inside them, and sky130_fd_sc_hd for the controller.

## Block diagram

{{readme_diagram}}

The filter voltage VCTRL is the regulator's reference, so the regulated rail VREG follows it and
tunes the ring. The ring swings 0 to VREG; the level restorer LVL makes a full-swing complementary
pair CK/CKB for the divider, the gate and CK/4. The ADC's clock is the ring's, gated; the divider's
output FB goes only to the PFD and the controller.

## Conditions of use

| condition | value | where it comes from |
|---|---|---|
| supply VDD | {{vdd_nom}} V nominal, {{vdd_min}} to {{vdd_max}} V | the corners of the locked limits (below); one supply for the analog top and the controller's standard cells |
| temperature | {{temp_min}} to {{temp_max}} °C | the corners of the locked limits |
| reference REF | {{f_ref_mhz}} MHz, full-swing (0 to VDD) square wave; the PFD and the controller act on its rising edges only, and the benches drive it high for half a period | model/rules.py (F_REF) |
| reference edges | the benches drive REF with {{ref_edge_ps}} ps edges; the jitter estimate takes the reference's phase noise as a floor of {{ref_floor_dbc}} dBc/Hz | benches/loop.py (ref_source), model/noise.py (REF_FLOOR_DBC) |
| register bus clock bus_clk | {{bus_limit}} | the controller's flow |
| output load on CLK_OUT | {{c_load_ff}} fF, the ADC's clock input as every bench loads it | benches/gate.py (C_OUT), the whole loop's deck |
| reset rst_n | asynchronous, active low; each clock domain releases it two of its own clock edges after rst_n rises, so REF and bus_clk must run, and the ring domain leaves reset once CK4 runs | logic/rtl/reset_sync.sv |

Nothing outside these was simulated: a slower or noisier reference, a larger load or a faster bus
clock is outside this sheet. The sign-off corners:

{{corners}}

## Pins

unaring comes as two parts: the analog top `unaring_pll` (blocks/unaring_pll.spice, every block
wired as in the diagram) and the controller `ctrl` (logic/rtl/ctrl.sv, synthesisable
SystemVerilog for sky130_fd_sc_hd). Every logic pin swings 0 to VDD. The SoC connects REF, CLK_OUT,
VDD and VSS of the top and rst_n, the bus and the status outputs of ctrl; every other pin is
internal, wired between the top and ctrl as the last column says.

### The analog top, unaring_pll

| pin | dir | level | meaning | connects to |
|---|---|---|---|---|
| `REF` | in | logic | the {{f_ref_mhz}} MHz reference | SoC (also ctrl `ref_clk`) |
| `CLK_OUT` | out | logic, into {{c_load_ff}} fF | the gated ADC clock, N × REF; low while the gate is closed | SoC: the ADC's clock input |
| `VDD` `VSS` | supply | {{vdd_nom}} V, ground | supply and ground (also the wells of the kit cells inside) | SoC |
| `B0` `B1` `B2` | in | logic | ring band, B0 the least significant bit; code 0 is the fastest band | ctrl `band[2:0]` |
| `N0` `N1` `N2` | in | logic | divider ratio code n, N0 the least significant bit: N = 2·(8 + n); may change at any time (each output cycle is then {{divider_ratios}} input periods, never a stall) | ctrl `n[2:0]` |
| `IC0` `IC1` `IC2` | in | logic | pump current code, IC0 the least significant bit: Icp = ({{icp_base}} + code) × {{icp_unit_ua}} µA at the filter's design resistance | ctrl `ic[2:0]` |
| `DIV_RST` | in | logic | 1 holds every divider cell in reset | ctrl `div_rst` |
| `PRE` | in | logic | 1 ties VCTRL to the preset level VPRE | ctrl `pre` |
| `PHI` | in | logic | 1 raises VPRE from {{vpre_lo}} to {{vpre_hi}} of VDD (the band search's second count) | ctrl `phi` |
| `CP_EN` | in | logic | 1 runs the pump; 0 tristates both sides at once | ctrl `cp_en` |
| `LIM` | in | logic | 1 (Locked) arms the pump's pulse limiter | ctrl `lim` |
| `GATE_EN` | in | logic, asynchronous to the ring | 1 opens the clock gate | ctrl `gate_en` |
| `GATE_RST` | in | logic | 1 shuts the gate at once (the pulse in progress and at most one more complete) | ctrl `gate_rst` |
| `CLOSED` | out | logic | 1 once the gate has shut (needs the ring's clock) | ctrl `closed` |
| `FB` | out | logic | the divider's output, REF's frequency when locked | ctrl `fb` |
| `UP` `DN` | out | logic | the PFD's outputs | `DN` to ctrl `dn`; `UP` to no ctrl pin (observation only) |
| `UPL` `DNL` | out | logic | 1 while UP (DN) has been high for over about 1 ns: the lock detector's flags | ctrl `upl`, `dnl` |
| `CK4` | out | logic | the ring's CK / 4 (never reset): the controller's ring-domain clock | ctrl `ck4` |
| `VCTRL` `VREG` | out | analog | the filter's voltage and the ring's rail, out for observation only | nothing (leave open, or a high-impedance test probe) |

### The controller, ctrl

| pin | dir | clock domain | meaning | connects to |
|---|---|---|---|---|
| `rst_n` | in | asynchronous | reset of all three domains, active low | SoC |
| `ref_clk` | in | REF | the reference: clocks the sequencer, band search, calibration, lock detector and watchdogs | SoC REF (the same net as the top's `REF`) |
| `bus_clk` | in | bus | the register bus clock | SoC |
| `bus_we` | in | bus | write strobe, sampled on bus_clk's rising edge | SoC |
| `bus_addr` | in | bus | register address, 0 or 1 | SoC |
| `bus_wdata[7:0]` | in | bus | write data | SoC |
| `bus_rdata[7:0]` | out | bus | read data of the addressed register, a direct read (no strobe) | SoC |
| `fb` | in | its own edges | FB: each rising edge toggles a flop, brought into the REF and ring domains as an event | top `FB` |
| `ck4` | in | ring | the ring's CK/4: clocks the reference-loss fast path, the stall rule, the reference-loss count and the band search's counter | top `CK4` |
| `dn` | in | level, sampled in the ring domain | the PFD's DN, for the fast path's second guard | top `DN` |
| `upl` `dnl` | in | their own edges; dnl also a level, sampled in the ring domain | the lock detector's long-pulse flags: each rise is one event; dnl through one synchroniser is the fast path | top `UPL`, `DNL` |
| `closed` | in | level, synchronised into REF | the gate's CLOSED | top `CLOSED` |
| `band[2:0]` | out | REF | ring band | top `B0` `B1` `B2` |
| `n[2:0]` | out | REF | ratio code in use | top `N0` `N1` `N2` |
| `ic[2:0]` | out | REF | pump code | top `IC0` `IC1` `IC2` |
| `div_rst` | out | REF | divider reset | top `DIV_RST` |
| `pre` | out | REF | preset VCTRL to VPRE | top `PRE` |
| `phi` | out | REF | upper preset level | top `PHI` |
| `cp_en` | out | REF level AND NOT the ring domain's cut | pump enable; drops at once on the fast path | top `CP_EN` |
| `lim` | out | REF | arms the pump's limiter (Locked) | top `LIM` |
| `gate_en` | out | REF level AND NOT the ring domain's cut | gate enable; drops at once on the fast path | top `GATE_EN` |
| `gate_rst` | out | REF | gate reset, high in Reset only | top `GATE_RST` |
| `locked` | out | REF level AND NOT the ring domain's cut | 1 in Locked (the gate is open or opening); drops with the fast path | SoC status (also register 1, bit 0) |
| `ref_lost` | out | ring | reference lost; live: set by the FB rule until the sequencer leaves Acquire and Locked, and by the ring's own count while REF is missing | SoC status (sticky copy in register 1, bit 1) |
| `fb_lost` | out | REF | FB stopped, stalled or miscounting | SoC status (sticky copy in register 1, bit 2) |
| `timeout` | out | REF | Acquire or the wait for CLOSED ran out | SoC status (sticky copy in register 1, bit 3) |
| `ratio_error` | out | bus | a ratio write was refused (sticky until cleared) | SoC status (register 1, bit 4) |
| `cal_error` | out | REF | a calibration failed (a dead ring, no band holds the target, or fc at the clamped pump code outside 2 MHz ± 30 %); held until rst_n or an accepted ratio write | SoC status (its cause in register 0, bits 4:3) |

Each status output belongs to the clock domain named: the SoC synchronises it before use, or reads
registers 0 and 1, whose bits are synchronised into the bus domain.

## Registers

Two registers (a one-bit address), 8 bits of data, in the bus_clk domain (logic/rtl/regs.sv). A write takes effect on
the rising edge of bus_clk with bus_we = 1; bus_rdata shows the addressed register at any time.

| address | bits | name | access | reset | meaning |
|---|---|---|---|---|---|
| 0 | 2:0 | n | read, write | {{rule:RESET_N}} (N = {{reset_ratio}}) | ratio code, N = 2·(8 + n). Only n = {{ratio_codes}} are accepted. A read gives the last accepted code, which the sequencer applies at its next Reset |
| 0 | 4:3 | cal_why | read (write 0) | 0 | the last failed calibration's cause: 0 none, {{rule:CAL_DEAD}} a dead ring, {{rule:CAL_NO_BAND}} no band holds the target, {{rule:CAL_FC}} fc at the clamped pump code outside 2 MHz ± 30 %. Nonzero exactly while cal_error is set: until rst_n or an accepted ratio write |
| 0 | 7:5 | why | read (write 0) | 0 | the reason of the last exit to Reset: 0 none since rst_n, {{rule:WHY_RATIO}} a ratio write, {{rule:WHY_LOCK_LOST}} loss of lock, {{rule:WHY_FB_LOST}} FB stopped, stalled or miscounting, {{rule:WHY_TIMEOUT}} a timeout, {{rule:WHY_RING_DEAD}} the ring clock died, {{rule:WHY_REF_LOST}} the reference went missing from Settle to the end of the calibration, {{rule:WHY_CAL_ERROR}} a failed calibration |
| 1 | 0 | locked | read | 0 | 1 while the sequencer is in Locked (live) |
| 1 | 1 | ref_lost | read, write 1 to clear | 0 | sticky: the reference was lost |
| 1 | 2 | fb_lost | read, write 1 to clear | 0 | sticky: FB stopped, stalled or miscounted |
| 1 | 3 | timeout | read, write 1 to clear | 0 | sticky: Acquire ran past its bound, or CLOSED did not come |
| 1 | 4 | ratio_error | read, write 1 to clear | 0 | sticky: a ratio write was refused |
| 1 | 7:5 | band | read | 0, then {{rule:RESET_BAND}} two bus clocks after reset | the ring band in use |

A write of 1 to a sticky bit clears it, but a level that is still high sets it again at once. Writes
to bits 0 and 7:5 of address 1 do nothing. Bits 7:3 of address 0 read status; a write to address 0
must carry 0 there.

**A refused write.** A write to address 0 is refused when n > {{max_ratio_code}}, when any of bits
7:3 is set, or when the previous accepted write has not been applied yet. A refused write sets
ratio_error and changes nothing: the register keeps its code and the loop runs on. An accepted write
goes to the sequencer as an event; the sequencer closes the gate, applies n in Reset and runs the
whole sequence below again, with the gate closed until it is locked at the new ratio. Applied, it also
clears cal_error and the retry count, and starts the sequence again from the wait that follows failed
calibrations (the same n may be written).

## Operating modes and the sequence from reset to lock

The sequencer (logic/rtl/ref_seq.sv) counts in REF periods of {{ref_period_ns}} ns. Every count is
a named constant of model/rules.py, from which logic/rtl/ctrl_pkg.sv is generated; the names are
given with their values. **The ADC sees no clock (CLK_OUT low) in every mode but Locked.**

1. **Reset**, at least RESET_PERIODS = {{rule:RESET_PERIODS}}: divider in reset, VCTRL preset to
   VPRE, pump off, gate shut and reset (gate_rst), band {{rule:RESET_BAND}}, ring-domain logic held
   cleared. A pending ratio write is applied here. Every exit to Reset records why (register 0, bits
   7:5).
2. **Settle**, SETTLE_PERIODS = {{rule:SETTLE_PERIODS}}: bias, VPRE and regulator settle. The count is
   the start-up bench's worst settling time with 50 % margin; the settle_count row below holds the
   start-up bench's figure in this run to it.
3. **Band search**, with VCTRL held at VPRE and the divider still in reset: a binary search on the
   band from band {{rule:RESET_BAND}}; each trial waits BAND_WAIT = {{rule:BAND_WAIT}}, then counts
   CK4 over M = {{rule:M}} REF periods against N·M/4 (a count read by handshake, given up after
   COUNT_TIMEOUT = {{rule:COUNT_TIMEOUT}}: a dead ring counts 0). Then the bands on both sides of the
   target are counted again and the nearer kept; the chosen band is counted once more at PHI = 1
   after PHI_WAIT = {{rule:PHI_WAIT}}, which gives its gain, and the pump code is set from it. PHI
   returns to 0 and the search waits PHI_WAIT again. A calibration that cannot succeed sets
   cal_error and goes to Reset: a ring clock still silent at the end of Settle, or a chosen band that
   counts 0, is a dead ring; the band does not hold the target when the target lies beyond 1.5
   preset steps (VDD/18) from VPRE on the band's line through its two counts (the narrowest VCTRL
   window measured spans about 1.6); and the pump code, computed, then clamped to 0..7, must keep fc
   within 2 MHz ± 30 %, judged from the same two counts (model/rules.py: DC_LOW, DC_HIGH). After
   CAL_RETRIES = {{rule:CAL_RETRIES}} retries the sequencer waits in Reset, pump off and gate shut,
   until rst_n or an accepted ratio write.
4. **Align**, ALIGN_PERIODS = {{rule:ALIGN_PERIODS}}: the preset is released and the divider is
   held, then released on a REF edge; the pump runs from the next edge.
5. **Acquire**, at most ACQUIRE_PERIODS = {{rule:ACQUIRE_PERIODS}}: the loop locks. The lock detector
   wants K = {{rule:K}} consecutive REF periods with neither UPL nor DNL, seen through their
   synchroniser, so it counts K + LOCK_SYNC = K + {{rule:LOCK_SYNC}}. Past the bound: timeout, and
   back to Reset. No FB event for FB_WATCHDOG = {{rule:FB_WATCHDOG}} periods, or FB's count off its
   target by more than 1/{{acq_tol}}, sets fb_lost and goes to Reset; a ring clock silent for
   RING_WATCHDOG = {{rule:RING_WATCHDOG}} periods goes to Reset.
6. **Locked**: gate_en = 1, the pump's limiter armed (it bounds the time one side of the pump runs
   while the other is off, and holds both off until the PFD resets), locked = 1. CLK_OUT runs at N × REF from the
   gate's next complete pulse.
7. **Leaving Locked** (loss of lock: a long UP or DN pulse; FB stopped or off its target by more than
   1/{{lock_tol}}; a ratio write; a dead ring clock): gate_en drops first, and nothing else moves
   until CLOSED (at most CLOSED_TIMEOUT = {{rule:CLOSED_TIMEOUT}}, else timeout); the pulse in
   progress and at most one more complete, none cut short. Then Reset and the whole sequence.
8. **Reference lost**: in Locked, DNL (DN held over about 1 ns) through one synchroniser into CK4
   cuts cp_en and gate_en at once, with no REF edge needed, and so does DN high at DN_HELD_SAMPLES =
   {{rule:DN_HELD_SAMPLES}} consecutive CK4 samples; locked drops with them. REFLOSS_FB_EVENTS =
   {{rule:REFLOSS_FB_EVENTS}} FB events with no REF event between them set ref_lost; STALL_REF_EVENTS
   = {{rule:STALL_REF_EVENTS}} REF events with no FB event between them (a stalled divider), before
   any cut, cut the same way and set fb_lost. The FB rule acts in Acquire too, where the gate is
   already shut. In every state from Settle on the ring domain also counts its own CK4 cycles over
   RING_AVG_PERIODS = {{rule:RING_AVG_PERIODS}} REF periods: a REF edge missing for 1.75 periods is a
   gap (and in Acquire and Locked, after two FB events, cuts the pump), 3.5 periods (2.625 in Acquire
   after a gap) sets ref_lost. That count starts afresh in Reset, so REF lost in Reset or in Settle's
   first 8 to 14 periods, before its first seven-period window, raises no ref_lost: the pump and gate
   are off there and the sequence waits for REF (listed in signoff/pending). A gap from Settle to the end of the calibration discards the count or
   wait it falls in: Reset when REF is back. The reference outranks loss of lock, and both outrank a
   register write. A cut with REF still running (a phase jump) is loss of lock.
   Once CLOSED: pump off, divider held; when REF has run again for REF_BACK_PERIODS =
   {{rule:REF_BACK_PERIODS}}, Align and Acquire follow with the same band and pump code (no band
   search); a gap in Align, Acquire or that wait starts the wait again. If the ring clock died
   meanwhile, Reset.

The sequence from reset release to the lock flag, from these counts:

{{sequence}}

## Electrical characteristics

{{electrical}}

## Plots

Each plot is a committed PNG under doc/plots. The text names the run that drew it; the line under
each plot gives the commit that last changed the file, and says so when the file has changed since
the text was written.

**Tuning curves** (benches/plot_vco.py, from the vco_cases.csv of one vco bench run): the ring's
frequency at CK against VCTRL, every band; filled markers are counted points, where the restorer
toggles and VREG is within 10 mV of VCTRL. They were drawn from the vco bench's runs at tt, ss and
ff in the CI check of 9553acd, whose vco bench is this sheet's run's (`make plots-signoff RUN="CI check of 9553acd"`, which
runs benches/plot_vco.py on each corner's run folder; the run is named in each title). The band figures of this sheet's run are
the rows band_cover, band_overlap and band_top above.

{{plot:vco_tt.png:6b34673}}

{{plot:vco_ss.png:6b34673}}

{{plot:vco_ff.png:6b34673}}

**Lock transient** (benches/plot_lock.py, `make plots`): VCTRL and VREG, CLK_OUT's frequency and
the phase error between REF and FB, from the tt and ss_cold runs of `make loop` on commit 9ec739d
(the whole transistor loop from the preset with a phase error, five corners side by side; ss_cold
settles last; the README gives every corner's figures).

{{plot:lock_tt.png:2baf825}}

{{plot:lock_ss_cold.png:2baf825}}

**Step response** (benches/plot_step.py): FB's shift after the 100 ps REF step, the loop bench's
transistor pair against the model from the model bench's fits, at tt, from `signoff sim` of the loop
bench on commit 681b47a.

{{plot:step_tt.png:75f999f}}

**Phase noise by source** (model/plot_phase_noise.py, from the noise.npz of the model bench's tt
run in the CI check of 9553acd, whose model bench is this sheet's run's, by `make plots-signoff`): each source's
closed-loop phase noise at the output, and in the legend its rms jitter over 10 kHz to 25 MHz; the
legend's total is that check's jitter figure at tt, to set against the jitter row above.

{{plot:phase_noise_tt.png:6b34673}}

**Layout of the drawn divider front** (layout/plot.py, `make plots`, from the GDS that `make gds`
builds from layout/div2.tcl and layout/div23_dcvsl.tcl): div2 left, div23_dcvsl right.

{{plot:layout.png:39264a5}}

## Area by block

{{area}}

## What is not met

Every line of signoff/pending, with its reason as written there; then how the run's own verdicts
stand against that list.

{{not_met}}

## Where the figures come from

{{provenance}}
