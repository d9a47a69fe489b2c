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
| VDD ripple | for at most 1 ps (peak) of CLK_OUT's edge shift, locked at 1 GHz (N = 20): 0.19 mV (peak) of VDD ripple from 0.3 to 3 MHz, 0.18 mV from 3 to 30 MHz and 0.40 mV from 30 to 300 MHz (5.2, 5.5 and 2.5 ps of shift per mV at ss_cold, the worst of the corners run); a 50 mV step with a 1 ns edge moves the edges by up to 227 ps | the supply bench (benches/supply.py: each path of VDD to CLK_OUT on transistors through the corner's loop model), `signoff sim signoff/unaring.toml supply --corner C` at tt, ss_cold and ff_hot on 928a07a (ss and ff not run there); the worst over each band of its figures ripple_1ps_0p3_3_mv, ripple_1ps_3_30_mv, ripple_1ps_30_300_mv |
| reset rst_n | asynchronous, active low; each clock domain releases it two of its own clock edges after rst_n rises, so REF and bus_clk must run, and the ring domain leaves reset once CK4 runs | logic/rtl/reset_sync.sv |

Nothing outside these was simulated: a slower or noisier reference, a larger load or a faster bus
clock is outside this sheet. Every bench but the supply bench holds VDD steady, so the
jitter and lock_phase figures of this sheet hold on a VDD whose ripple stays within the row above
(see the limitations); the specification's supply_pushing and supply_step rows are not met (What is
not met). The sign-off corners:

{{corners}}

## Pins

unaring comes as two parts: the analog top `unaring_pll` (blocks/unaring_pll.spice, every block
wired as in the diagram) and the controller `ctrl` (logic/rtl/ctrl.sv, synthesisable
SystemVerilog for sky130_fd_sc_hd). Every logic pin swings 0 to VDD. The SoC connects REF, CLK_OUT,
VDD and VSS of the top and rst_n, the bus and the status outputs of ctrl; every other pin is
internal, wired between the top and ctrl as the last column says.

### The analog top, unaring_pll

The column "in reset" gives each pin while rst_n is low, with ctrl's outputs at their reset values
(read from logic/rtl by the generator) and REF running; the analog top has no reset of its own.

| pin | dir | domain | level | in reset (rst_n low) | meaning | connects to |
|---|---|---|---|---|---|---|
| `REF` | in | its own (REF) | logic | must run: REF and bus_clk clock ctrl out of reset | the {{f_ref_mhz}} MHz reference | SoC (also ctrl `ref_clk`) |
| `CLK_OUT` | out | ring (gated CK) | logic, into {{c_load_ff}} fF | low once CK runs (GATE_RST = {{reset:gate_rst}}, GATE_EN = {{reset:gate_en}}); it can be high while VDD ramps, before CK runs | the gated ADC clock, N × REF; low while the gate is closed | SoC: the ADC's clock input |
| `VDD` `VSS` | supply | – | {{vdd_nom}} V, ground | supplied | supply and ground (also the wells of the kit cells inside) | SoC |
| `B0` `B1` `B2` | in | REF (ctrl) | logic | band {{reset:band}} | ring band, B0 the least significant bit; code 0 is the fastest band | ctrl `band[2:0]` |
| `N0` `N1` `N2` | in | REF (ctrl) | logic | n = {{reset:n}} (N = {{reset_ratio}}) | divider ratio code n, N0 the least significant bit: N = 2·(8 + n); may change at any time (each output cycle is then {{divider_ratios}} input periods, never a stall) | ctrl `n[2:0]` |
| `IC0` `IC1` `IC2` | in | REF (ctrl) | logic | code {{reset:ic}} | pump current code, IC0 the least significant bit: Icp = ({{icp_base}} + code) × {{icp_unit_ua}} µA at the filter's design resistance | ctrl `ic[2:0]` |
| `DIV_RST` | in | REF (ctrl) | logic | {{reset:div_rst}}: the divider held, FB low | 1 holds every divider cell in reset | ctrl `div_rst` |
| `PRE` | in | REF (ctrl) | logic | {{reset:pre}}: VCTRL at VPRE | 1 ties VCTRL to the preset level VPRE | ctrl `pre` |
| `PHI` | in | REF (ctrl) | logic | {{reset:phi}} | 1 raises VPRE from {{vpre_lo}} to {{vpre_hi}} of VDD (the band search's second count) | ctrl `phi` |
| `CP_EN` | in | REF (ctrl), cut by the ring domain | logic | {{reset:cp_en}}: pump off | 1 runs the pump; 0 tristates both sides at once | ctrl `cp_en` |
| `LIM` | in | REF (ctrl) | logic | {{reset:lim}} | 1 (Locked) arms the pump's pulse limiter | ctrl `lim` |
| `GATE_EN` | in | REF (ctrl), asynchronous to the ring | logic | {{reset:gate_en}} | 1 opens the clock gate | ctrl `gate_en` |
| `GATE_RST` | in | REF (ctrl) | logic | {{reset:gate_rst}} | 1 shuts the gate at once (the pulse in progress and at most one more complete) | ctrl `gate_rst` |
| `CLOSED` | out | ring (CK) | logic | 1 once the ring runs (the gate shut; it needs CK) | 1 once the gate has shut (needs the ring's clock) | ctrl `closed` |
| `FB` | out | ring (divided) | logic | low (DIV_RST = {{reset:div_rst}}) | the divider's output, REF's frequency when locked | ctrl `fb` |
| `UP` `DN` | out | REF and FB edges | logic | UP high from REF's first rising edge (FB held low never resets the PFD), DN low; the pump is off | the PFD's outputs | `DN` to ctrl `dn`; `UP` to no ctrl pin (observation only) |
| `UPL` `DNL` | out | REF and FB edges | logic | UPL high (UP held), DNL low; the sequencer ignores them outside Acquire and Locked | 1 while UP (DN) has been high for over about 1 ns: the lock detector's flags | ctrl `upl`, `dnl` |
| `CK4` | out | ring (CK / 4) | logic | runs: the ring runs at band {{reset:band}} with VCTRL at VPRE; {{ck4_reset}} | the ring's CK / 4 (never reset): the controller's ring-domain clock | ctrl `ck4` |
| `VCTRL` `VREG` | out | – | analog | VPRE ({{vpre_lo}} of VDD), VREG following it | the filter's voltage and the ring's rail, out for observation only | nothing (leave open, or a high-impedance test probe) |

### The controller, ctrl

The column "in reset" is each output's value while rst_n is low, read by the generator from the
reset branches of logic/rtl (ref_seq.sv, ring_domain.sv, regs.sv, and ctrl.sv's output gates): every
flop there is reset asynchronously, so these hold from rst_n's fall with no clock running. Each domain
leaves reset two of its own clock edges after rst_n rises (logic/rtl/reset_sync.sv).

| pin | dir | clock domain | in reset (rst_n low) | meaning | connects to |
|---|---|---|---|---|---|
| `rst_n` | in | asynchronous | low | reset of all three domains, active low | SoC |
| `ref_clk` | in | REF | must run for the REF domain to leave reset | the reference: clocks the sequencer, band search, calibration, lock detector and watchdogs | SoC REF (the same net as the top's `REF`) |
| `bus_clk` | in | bus | must run for the bus domain to leave reset | the register bus clock | SoC |
| `bus_we` | in | bus | ignored | write strobe, sampled on bus_clk's rising edge | SoC |
| `bus_addr` | in | bus | selects the read | register address, 0 or 1 | SoC |
| `bus_wdata[7:0]` | in | bus | ignored | write data | SoC |
| `bus_rdata[7:0]` | out | bus | {{reset:rdata0}} at address 0, {{reset:rdata1}} at address 1 | read data of the addressed register, a direct read (no strobe) | SoC |
| `fb` | in | its own edges | (top: low) | FB: each rising edge toggles a flop, brought into the REF and ring domains as an event | top `FB` |
| `ck4` | in | ring | (top: runs) | the ring's CK/4: clocks the reference-loss fast path, the stall rule, the reference-loss count and the band search's counter | top `CK4` |
| `dn` | in | level, sampled in the ring domain | (top: low) | the PFD's DN, for the fast path's second guard | top `DN` |
| `upl` `dnl` | in | their own edges; dnl also a level, sampled in the ring domain | (top: UPL high) | the lock detector's long-pulse flags: each rise is one event; dnl through one synchroniser is the fast path | top `UPL`, `DNL` |
| `closed` | in | level, synchronised into REF | (top: high) | the gate's CLOSED | top `CLOSED` |
| `band[2:0]` | out | REF | {{reset:band}} | ring band | top `B0` `B1` `B2` |
| `n[2:0]` | out | REF | {{reset:n}} | ratio code in use | top `N0` `N1` `N2` |
| `ic[2:0]` | out | REF | {{reset:ic}} | pump code | top `IC0` `IC1` `IC2` |
| `div_rst` | out | REF | {{reset:div_rst}} | divider reset | top `DIV_RST` |
| `pre` | out | REF | {{reset:pre}} | preset VCTRL to VPRE | top `PRE` |
| `phi` | out | REF | {{reset:phi}} | upper preset level | top `PHI` |
| `cp_en` | out | REF level AND NOT the ring domain's cut | {{reset:cp_en}} | pump enable; drops at once on the fast path | top `CP_EN` |
| `lim` | out | REF | {{reset:lim}} | arms the pump's limiter (Locked) | top `LIM` |
| `gate_en` | out | REF level AND NOT the ring domain's cut | {{reset:gate_en}} | gate enable; drops at once on the fast path | top `GATE_EN` |
| `gate_rst` | out | REF | {{reset:gate_rst}} | gate reset, high in Reset only | top `GATE_RST` |
| `locked` | out | REF level AND NOT the ring domain's cut | {{reset:locked}} | 1 in Locked (the gate is open or opening); drops with the fast path | SoC status (also register 1, bit 0) |
| `ref_lost` | out | ring | {{reset:ref_lost}} | reference lost; live: set by the FB rule until the sequencer leaves Acquire and Locked, and while REF is missing by the ring's own count or the power-on count (before the ring's count has a window) | SoC status (sticky copy in register 1, bit 1) |
| `fb_lost` | out | REF | {{reset:fb_lost}} | FB stopped, stalled or miscounting | SoC status (sticky copy in register 1, bit 2) |
| `timeout` | out | REF | {{reset:timeout}} | Acquire or the wait for CLOSED ran out | SoC status (sticky copy in register 1, bit 3) |
| `ratio_error` | out | bus | {{reset:ratio_error}} | a ratio write was refused (sticky until cleared) | SoC status (register 1, bit 4) |
| `cal_error` | out | REF | {{reset:cal_error}} | a calibration failed (a dead ring, no band holds the target, or fc at the clamped pump code outside 2 MHz ± 30 %); held until rst_n or an accepted ratio write | SoC status (its cause in register 0, bits 4:3) |

Each status output belongs to the clock domain named: the SoC synchronises it before use, or reads
registers 0 and 1, whose bits are synchronised into the bus domain.

## Registers

Two registers (a one-bit address), 8 bits of data, in the bus_clk domain (logic/rtl/regs.sv). A write takes effect on
the rising edge of bus_clk with bus_we = 1; bus_rdata shows the addressed register at any time.

| address | bits | name | access | reset | meaning |
|---|---|---|---|---|---|
| 0 | 2:0 | n | read, write | {{reset:n_pend}} (N = {{reset_ratio}}) | ratio code, N = 2·(8 + n). Only n = {{ratio_codes}} are accepted. A read gives the last accepted code, which the sequencer applies at its next Reset |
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
   after a gap) sets ref_lost. Where that count has no window yet (at rst_n's release, in Reset and in
   Settle's first periods) a power-on count of CK4 cycles since the last REF event, with its own REF
   synchroniser, flags a reference that never started or stopped (within 4 REF periods in the logic
   bench's cases). A gap from Settle to the end of the calibration discards the count or wait it falls
   in: Reset when REF is back. The reference outranks loss of lock, and both outrank a register write.
   A cut in Locked without a stalled divider (one or two skipped REF edges, or a phase jump with REF
   running) goes back to Acquire with the same band and pump code, as below.
   Once CLOSED: pump off, divider held; when REF has run again for REF_BACK_PERIODS =
   {{rule:REF_BACK_PERIODS}}, Align and Acquire follow with the same band and pump code (no band
   search); a gap in Align, Acquire or that wait starts the wait again. If the ring clock died
   meanwhile, Reset.

The sequence from reset release to the lock flag, from these counts:

{{sequence}}

## Power-up, reset and programming

### Power-up and rst_n

ctrl has no power-on reset of its own: rst_n is the SoC's, and it is to be low while VDD ramps. While
rst_n is low every output of ctrl holds its reset value (the pin tables: pre = {{reset:pre}}, cp_en =
{{reset:cp_en}}, gate_en = {{reset:gate_en}} and gate_rst = {{reset:gate_rst}}, div_rst =
{{reset:div_rst}}), with no clock needed, so the bias starts, the preset charges the filter and the
ring runs at band {{reset:band}}. The gate takes CLK_OUT low within the ring's first CK cycles (its
second synchroniser stage clears at CK's first rising edge, the latch in the CK-low phase after it)
and keeps it low while rst_n is low. Before then, while VDD ramps, CLK_OUT is not held low: GATE_RST
clears only the gate's first synchroniser stage at once, and the latch keeps its power-up state
while CK sits high, so CLK_OUT can follow VDD. An ADC that must see no edge should ignore its clock
until VDD has crossed {{startup_threshold_pct}} % of its value and the ring runs. Release rst_n once VDD has crossed
{{startup_threshold_pct}} % of its value (and is within {{vdd_min}} to {{vdd_max}} V), with REF and
bus_clk running: the REF and bus domains leave reset two of their own clock edges later, the ring
domain once CK4 runs (it runs from the preset). From its release the sequencer counts Settle,
SETTLE_PERIODS = {{rule:SETTLE_PERIODS}} REF periods, which covers the bias's and the preset's start
from that crossing with 50 % margin at every corner (row settle_count): no other delay is needed. A
release before VDD has crossed that level is outside what was simulated.

{{power_up}}

After a dip of VDD below its range, pull rst_n low and release it as at power-up. The bench shows the
bias starting again by itself after a {{dip_us}} µs dip to {{dip_v}} V, but the controller, the ring
and the divider were not simulated through a dip (see the limitations).

### Changing the ratio, step by step

1. Write address 0 with the code in bits 2:0 and 0 in bits 7:3: {{ratio_writes}}.
2. Read address 1. Bit 4 (ratio_error) = 1: the write was refused (a code above
   {{max_ratio_code}}, a bit of 7:3 set, or the previous accepted write not yet applied); nothing
   changed and the loop runs on at the old ratio. Clear the bit by writing 0x10 to address 1, and
   write again once the previous write has been applied (locked has fallen).
3. An accepted write: in Locked the sequencer drops gate_en, so CLK_OUT stops after the pulse in
   progress and at most one more (no short pulse) and locked (address 1, bit 0) falls; after CLOSED it
   goes to Reset (address 0, bits 7:5 then read {{rule:WHY_RATIO}}, a ratio write), applies the code
   there and runs the whole sequence above, CLK_OUT low throughout. A write that comes outside Locked
   goes to Reset at the next REF edge the same way.
4. Poll address 1, bit 0 until it reads 1: CLK_OUT then runs at the new N × REF. The sequence's
   table above gives the usual time; the latest is {{lock_wait_periods}} REF periods
   ({{lock_wait_us}} µs: the wait for CLOSED, every count's read handshake at its timeout and
   Acquire at its bound ACQUIRE_PERIODS, from model/rules.py; the synchronisers add a few). A SoC that has waited that long reads the status (next table).
5. Locked: address 0 reads the new code in bits 2:0, {{rule:WHY_RATIO}} in bits 7:5 and 0 in bits 4:3;
   address 1, bits 7:5 give the band the search chose. Write 0x1E to address 1 to clear the sticky bits
   that earlier events left.

The same ratio may be written again: it is accepted and runs the whole sequence (band search and
calibration) again, which is also how the SoC leaves the wait after failed calibrations.

### What the controller does on each event, and what the SoC reads

| event | what the controller does | CLK_OUT | what the registers say | what the SoC does |
|---|---|---|---|---|
| reference lost in Locked | the fast path cuts the pump and the gate at once, with no REF edge; it waits until REF has run REF_BACK_PERIODS = {{rule:REF_BACK_PERIODS}} periods, then Align and Acquire with the same band and pump code (no band search) | stops (the pulse in progress and at most one more), low until locked again | address 1: ref_lost (bit 1, sticky) within {{bound:refloss_flag}} REF periods, locked 0; address 0's why unchanged (no Reset) | nothing: it relocks by itself once REF is back; clear bit 1 |
| reference lost in Acquire | the same, the gate already shut | low | ref_lost | nothing |
| reference lost from Settle to the end of the calibration | the count or wait it falls in is discarded; Reset when REF is back | low | ref_lost; why = {{rule:WHY_REF_LOST}} | nothing |
| reference absent at rst_n's release, or lost in Reset or in Settle's first periods | the power-on count flags it (within 4 REF periods in the logic bench's four start cases); the sequence waits for REF | low | ref_lost | nothing |
| the ring clock died during a long loss | Reset, whose preset restarts the ring | low | why = {{rule:WHY_RING_DEAD}} | nothing |
| loss of lock in Locked (a long UP pulse; a long DN pulse cuts through the fast path first and goes back to Acquire with the same band and ic, as a skipped REF edge does) | gate closed, then Reset and the whole sequence | stops, low until locked | why = {{rule:WHY_LOCK_LOST}}, locked 0 | nothing; if it repeats, look at REF and VDD |
| FB stopped, stalled or miscounting | gate closed (a stall cuts at once), Reset | stops | fb_lost (bit 2); why = {{rule:WHY_FB_LOST}} | nothing; clear bit 2 |
| Acquire past ACQUIRE_PERIODS, or no CLOSED within CLOSED_TIMEOUT | Reset | low | timeout (bit 3); why = {{rule:WHY_TIMEOUT}} | nothing; clear bit 3 |
| a failed calibration (a dead ring, no band holds the target, fc out of range) | Reset and retry; after CAL_RETRIES = {{rule:CAL_RETRIES}} retries it waits in Reset, pump off and gate shut | low | cal_error (ctrl output); address 0: bits 4:3 the cause ({{rule:CAL_DEAD}} dead ring, {{rule:CAL_NO_BAND}} no band, {{rule:CAL_FC}} fc), why = {{rule:WHY_CAL_ERROR}} | write the ratio again (step 1) or pulse rst_n; a failure that stays means the ring does not reach the ratio at this supply and temperature |
| a refused ratio write | nothing changes | unchanged | ratio_error (bit 4) | correct the write; clear bit 4 |

Each sticky bit of address 1 holds until written 1; the live ctrl outputs (ref_lost, fb_lost,
timeout, cal_error, ratio_error) follow the conditions as the ctrl pin table says.

## Integration notes

### Supply and decoupling

One VDD feeds the bias, the pump, the regulator (whose pass device makes the ring's rail VREG), the
restorer, the divider, the gate and buffer, and ctrl's standard cells. The figures below are an
**estimate**, not a transient: one AC analysis in the model bench (model/blocks.py, supply_deck: an AC
source on VDD into the bias, the pump with both sides off, the regulator and the filter at the lock
point of N = 20, the ring as the regulator's load) gives H(f) = VREG / VDD. The ring moves by
Kvco · VREG, and the loop (model/linear.py, the model bench's own fits) passes a disturbance inside
the oscillator by E = 1 / (1 + G): after a VDD step ΔV the output's edges move by
x(t), X(s) = −E(s) · Kvco · H(s) · ΔV / (f0 · s²) (an ideal step, inverted by FFT to 1 GHz), and VDD
ripple of amplitude a at f moves them by |E · Kvco · H| · a / (2π f · f0). That estimate holds the
VREG path alone. The restorer's delay against VDD is not outside the loop: CK feeds both the divider
and the gate, so the loop sees the restorer's delay in FB and takes it out as it takes out the ring's
own phase (high-passed by E), like the band bits' drive of the bank's switches. The divider's delay
from CK to FB passes through the loop (CK moves by −H of it: low-passed, lasting at DC), and only the
gate's and buffer's delay from CK to CLK_OUT is outside the loop, unfiltered. The PFD's and the
pump's own supply sensitivity is in neither the estimate nor the supply bench.

{{supply}}

The supply bench (benches/supply.py, a command bench at every corner; rows supply_pushing,
supply_pushing_stretch and supply_step) measures every path on transistors at the N = 20 lock point
and puts each through the corner's loop model (model/linear.py, fed with the bench's own Icp, filter
fit, regulator pole and Kvco): VREG by an AC analysis of the bias, pump, filter and regulator with the
ring as a load fitted from two short transients at VREG ± 10 mV; the band bits, the restorer, the
divider and the gate and buffer from runs of the ring, restorer, divider, gate and buffer into 100 fF
with VREG held and every VDD pin stepped by the step row's 50 mV, read edge by edge against a run at
VDD. Where the model bench's estimate above and the supply bench differ, the supply bench stands. Its
figures (`signoff sim signoff/unaring.toml supply --corner C` on 928a07a):

| figure | unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| band, VREG at 1 GHz | –, V | 3, 1.0035 | 0, 0.9745 | 6, 1.0417 |
| Kvco against VREG (`kvco_ghz_per_v`) | GHz/V | 2.434 | 3.515 | 1.749 |
| VREG / VDD at 3 MHz (`vreg_db_3mhz`) | dB | −35.0 | −35.7 | −32.8 |
| at 10 MHz | dB | −25.1 | −25.4 | −24.1 |
| at 100 MHz | dB | −19.3 | −20.2 | −18.3 |
| band bits' drive, VREG held (`kbits_mhz_per_v`) | MHz/V | −8.8 | 0 (band 0) | −9.6 |
| restorer's delay (`d_restorer_*_ps_per_mv`) | ps/mV | −0.43 (rise), −0.48 (fall) | −0.83 | −0.27 |
| divider's delay, CK to FB | ps/mV | −0.33, −0.38 | −0.60 | −0.21 |
| gate's and buffer's delay, CK to CLK_OUT | ps/mV | −0.24, −0.27 | −0.44 | −0.16 |
| **CLK_OUT per mV of ripple, worst over 0.3 to 30 MHz** (`pushing_ps_per_mv`) | ps/mV | 3.52 (5.4 MHz) | 5.54 (5.3 MHz) | 2.69 (3.3 MHz) |
| its VREG share at that frequency | ps/mV | 2.74 | 3.91 | 2.56 |
| at 1 MHz, 3 MHz, 10 MHz | ps/mV | 2.08, 3.39, 3.20 | 3.35, 5.21, 4.84 | 1.61, 2.69, 2.43 |
| **largest shift after a 50 mV step, 1 ns edge** (`step_ps`) | ps | 142.1 (fall), 139.7 (rise) | 227.4 (rise) | 110.4 (fall) |
| its VREG share | ps | 123.7 | 173.2 | 107.8 |
| loop: fc, phase margin (the bench's own fits) | MHz, ° | 1.91, 58.4 | 2.04, 58.4 | 2.04, 56.7 |

The step's largest shift comes 24 to 29 ns after it: VDD reaches VREG through the pass device before
the regulator's loop answers (VREG / VDD about −20 dB from 30 to 100 MHz), and the ring's phase keeps
what it gained until the PLL takes it out over microseconds; the divider's delay leaves a lasting
shift (d_div · 50 mV). Both rows are missed at every corner run, by the VREG path most.

Outside CI, `make supply-ripple` (benches/supply.py ripple, the supply_ripple bench of
signoff/unaring.toml, at tt and ss_cold) checks these paths against a long transient: the
oscillator open loop at the bench's lock point with every block on transistors and on one VDD (bias,
pump with both sides off, the filter held at the lock point, regulator, ring, restorer, divider, gate
and buffer into 100 fF), VDD rippled by 10 mV at 1, 3 and 10 MHz at once for 0.6 µs, or stepped by
50 mV with a 1 ns edge; FB's and CLK_OUT's edges are read one by one against a quiet run from the
same start and put through the loop model (CLK_OUT − H · FB), beside the bench's paths driven by the
same VDD over the same window (the ripple's onset included: not the steady-state figures above).
`signoff sim signoff/unaring.toml supply_ripple --corner C` on 928a07a, tt then ss_cold (721 and 556
CPU-s):

| figure | tt, transient | tt, bench's paths | ss_cold, transient | ss_cold, bench's paths |
|---|---|---|---|---|
| each tone in CLK_OUT's shift (a fit over the run): 1 MHz, ps/mV | 1.42 | 1.45 | 2.47 | 3.01 |
| 3 MHz, ps/mV | 2.89 | 2.99 | 4.40 | 4.76 |
| 10 MHz, ps/mV | 2.93 | 3.09 | 4.60 | 4.71 |
| largest shift during the ripple, ps | 77.8 | 80.2 | 119.4 | 131.4 |
| rms difference over the ripple run, ps | 2.1 | | 5.8 | |
| largest shift after the 50 mV rise, ps | 128.5 | 139.7 | 218.9 | 227.4 |
| after the 50 mV fall, ps | 139.0 | 142.1 | – | – |

The bench's paths read 2 to 9 % above the transient at tt and 2 to 22 % above it at ss_cold (most at
1 MHz, whose fit spans 0.6 of its period): the bench errs high.

### CLK_OUT

{{clk_out}}

CLK_OUT's rise and fall times into {{c_load_ff}} fF are printed by no bench: see the limitations.

### Phase noise

{{phase_noise}}

### Area

The section "Area by block" below: the filter's C1 is most of it.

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
The switched-off bank's plates float, so a running ring creeps as they charge: +516 ppm at tt in
band 3 and +883 ppm at ss_cold in band 0 over 2 µs with VREG flat (the fourth design review's runs,
R4-S1). The vco bench counts 16 to 36 ns after its start, so its band figures read up to 0.09 % low
against a ring that has run for microseconds. The quiet runs of `make supply-ripple` (regulated VREG,
its mean flat within 14 µV) read the same creep: +94 ppm at tt in band 3 and +179 ppm at ss_cold in
band 0 from the 0.06–0.16 µs window to the 0.58–0.68 µs one (supply_ripple at tt and ss_cold on
928a07a).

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

## Limitations and what is not verified

{{limitations}}
- **Random jitter and phase noise are estimates** from simulated sensitivities and device noise: the
  ring's impulse sensitivity from charge kicks and its devices' .noise at bias points over a cycle,
  the regulator's, bias's, pump's and filter resistor's .noise, through the linear loop; the divider
  and PFD and the restorer, gate and buffer from the ring's own jitter per stage times a count of gate
  delays; the reference as a floor of {{ref_floor_dbc}} dBc/Hz (model/noise.py). No transient-noise
  simulation was run.
- **Jitter and lock_phase hold on a quiet supply only.** Every bench but the supply bench holds VDD
  steady; VDD ripple adds its own edge shift, 2.7 to 5.5 ps per mV near 3 to 5 MHz at
  the corners run (the supply bench), so they hold only on a VDD within the conditions of use (about
  0.2 mV for 1 ps). supply_pushing and supply_step are not met.
- **The supply figures are the supply bench's**: small-signal paths (an AC analysis of the regulator,
  DC slopes of the other paths over the 50 mV step) through the linear loop model, not a transient of
  the closed loop. Outside CI, `make supply-ripple` runs the oscillator open loop with every block on
  transistors, VDD rippled or stepped, and puts its edges through the loop model beside the bench's
  paths (Integration notes); the PLL's closed loop was never run on transistors with VDD disturbed.
- **The controller runs against the event model, not the transistor blocks.** The logic bench runs
  the RTL in Icarus around model/event.py, and the model bench's lock figures are that event model
  fed with the corner's block measurements; the routed netlist passes the reset case only (row
  flow_gl_reset). The transistor loop (loop bench, `make loop`) starts from a preset that
  model/rules.py computes as the RTL would, with no controller in it.
- **Three controller edges, by reading logic/rtl (no bench case).** Pulling rst_n low while the
  PLL runs moves band, ic, n and PRE to their reset values at once, while gate_rst shuts the gate (the
  pulse in progress and at most one more complete): that last pulse may come from a ring whose band is
  already moving, and pulse_width does not judge it; where the ADC needs a clean last pulse, stop the
  clock by a ratio write, which closes the gate before anything else moves. With the ring dead (the
  ring watchdog's exit) the sequencer goes to Reset without waiting for CLOSED, so band and preset move
  before CLOSED; no CK runs then, so no pulse can be cut. The ring domain's flops reset by rst_n only
  (the power-on count and the ring's own count's measurement) read that domain's clearing reset as
  data, and its assertion comes asynchronously from the REF domain: on that one CK/4 edge they may take
  either value, so a count restarts one CK/4 cycle (about 4 ns) earlier or later, while the domain is
  being cleared and its measurement is not used.
- **Power-up**: CLK_OUT is not held low while VDD ramps, before CK runs: this is a failing case. A
  ramp of VDD through the whole analog top on transistors at tt, with ctrl's reset values on its
  pins (a run outside the project's benches), shows CLK_OUT high during the ramp before CK runs;
  "Power-up and rst_n" gives the cause and what the ADC should do. No bench of the project
  ramps the gate: the start-up bench holds the bias, the regulator and the filter only. The
  controller was not simulated through a VDD ramp, nor the controller, the ring, the divider and
  the gate through a dip, and there is no power-on reset inside.
- **Not measured**: ctrl's supply current on transistors or in a simulation of its netlist: the loop
  bench's and the supply bench's currents (locked, and in Reset) hold the analog blocks only, and ctrl's
  is OpenROAD's estimate on the routed block (row ctrl_power: the flow bench's report_power, typical
  Liberty, REF at 50 MHz, CK/4 at 250 MHz, the ring's lock rate at 1 GHz), to be added to them; ctrl's
  power in Reset;
  CLK_OUT's rise and fall times (no bench prints them); the power at N = 16 and 18 (the loop bench's
  transistor pair runs N = 20).
- **Open items**: every line of signoff/pending, in the next section.

## What is not met

Every line of signoff/pending, with its reason as written there; then how the run's own verdicts
stand against that list.

{{not_met}}

## Where the figures come from

{{provenance}}
