# Port report: unaring's divider against the published 28 nm FD-SOI divider

unaring's feedback divider ports a published programmable divider from 28 nm FD-SOI into bulk SKY130
(the specification, use case 5). This report sets the two side by side and gives the reason for every
change. The original is the published programmable frequency divider in 28 nm FD-SOI CMOS, as the
specification names it (the stored text of the paper begins at its abstract and carries no title line),
cited by section below. "A Multigigahertz Multimodulus Frequency Divider in 90-nm CMOS" is the reference for
switched-load power saving.

Every unaring figure names its run. The figures of the front's speed, the divider's power and the area
come from `make port` (benches/port.py, which writes doc/port_figures.md with the commit it ran on);
the whole divider's counting figures come from the divider bench and the drawn front's sign-off, as
the design review's entry DR11 records them.

## Side by side

| | original (28 nm FD-SOI) | unaring (SKY130) | unaring's run |
|---|---|---|---|
| architecture | a DCVSL divide-by-2, then a cascade of modular divide-by-2/3 cells with only local feedback (section IV, Fig. 2 and 4: four D-latches and three AND gates a cell) | the same: blocks/divider.spice = div2 (DCVSL) -> div23_dcvsl -> div23_c2mos -> div23_c2mos, the last MI tied high; each 2/3 cell a prescaler flip-flop and an end-of-cycle flip-flop, the AND/NOR logic folded into the DCVSL pull-down trees (div23_dcvsl) or into an AOI21 and a clocked NAND (div23_c2mos) | blocks/*.spice |
| cell count | six 2/3 cells (section IV) | three 2/3 cells | blocks/divider.spice |
| ratios | even, 128 to 254 (section IV) | even, 16 to 30 (N = 2 (8 + n), n = 0..7); the ADC uses 16, 18, 20 | divider bench, divider_ratios 8 of 8 at 1.25 GHz at ss, front extracted (DR11) |
| latch styles | DCVSL divide-by-2 and first 2/3 cell; the rest C2MOS (section IV-A, IV-B) | the same split: div2 and div23_dcvsl are DCVSL (cross-coupled PMOS loads, clocked NMOS hold pair); both later cells C2MOS (clocked inverters, static NOR with RST, clocked feedback) | blocks/div2.spice, div23_dcvsl.spice, div23_c2mos.spice |
| reset | every cell resettable (section IV-B) | every latch resettable, asynchronous (set branches cut in DCVSL; a NOR in every C2MOS latch) | blocks/*.spice |
| body bias | forward body bias on every cell, NMOS bodies at the supply and PMOS at ground (section IV-A, IV-B) | none: every bulk on VDD or VSS | blocks/*.spice |
| device flavours | FD-SOI devices with forward body bias for the lowest threshold (section IV-A) | DCVSL pull-downs, clock footers and hold pairs nfet_01v8_lvt (W >= 0.42 um); PMOS loads, resets, output inverters and all of the C2MOS cells nfet_01v8 / pfet_01v8 | blocks/div2.spice, div23_dcvsl.spice |
| sizing for speed | not given in the text | div2: set branches 2.0 um lvt against 1.2 um PMOS loads (about 3:1 at ss), clock footer 2.4 um one per branch; div23_dcvsl: 4-stack set branches 2.0 um (about 1.4x the 1.0 um PMOS load at ss), MO flip-flop's stack 1.5 um; buffered outputs so the next cell's clock load stays off the toggle loop | the blocks' comments; front bench (below) |
| supply | 1 V (section V, table I) | 1.8 V +-5 % (1.71 V at ss) | specification |
| corner of the speed figure | typical, 120 C, 1 V (section V) | tt 27 C 1.8 V; ss 125 C 1.71 V and ff_hot 125 C 1.89 V are the hot corners | sweeps/port.toml, signoff/divfront.limits.toml |
| highest input frequency | 20 GHz, every ratio, post-layout (section V, table I) | front, extracted: 3.137 GHz at tt, 2.254 at ss, 4.057 at ff_hot; bare schematic: 5.140 at tt, 3.900 at ss, >= 6.075 at ff_hot (chirp's top) | make port: `signoff sim signoff/divfront.toml front --corner C [--schematic]` (doc/port_figures.md) |
| highest input frequency, whole divider, every ratio | (the 20 GHz above) | 1.86 GHz at ss with the front extracted, 2.08 GHz on the schematic with wire loads | divider bench at ss (design review DR11, CI check of f86b4b3); not rerun by make port |
| power | 4.35 mW at 20 GHz, 1 V (section V, table I) | at N = 20 with a 1.0 GHz input: 0.627 mW at tt, 0.591 mW at ss (extracted front), 0.423 and 0.402 mW on the schematic; at N = 30 with 1.8 GHz in: 1.020 and 0.939 mW extracted, 0.696 and 0.656 mW on the schematic; every run counting right | make port: `PORT_N=N PORT_FIN_GHZ=F signoff sim sweeps/port.toml power --corner C [--schematic]` (doc/port_figures.md) |
| area | 1815 um2, 33 um x 55 um (section V, table I) | 771.9 um2: div2 229.4 (16.00 x 14.34 um, GDS) + div23_dcvsl 527.0 (24.90 x 21.17 um, GDS) + 2 x div23_c2mos 7.7 (device-area estimate, a lower bound with no wiring) | make port (klayout on build/gds; W x L over blocks/div23_c2mos.spice) |
| output swing | rail to rail (table I) | rail to rail, 1.8 V | blocks/*.spice |

## Every change and its reason

- **Three 2/3 cells, not six.** The ADC needs 800, 900 and 1000 MHz from a 50 MHz reference, so N = 16,
  18 and 20; three cells with a divide-by-2 in front give every even ratio 16 to 30, which covers them
  with the divider tested at all eight (specification; architecture, Blocks). Six cells would give 128 to
  254, which no output frequency needs, and three more cells of power and area.
- **No body bias.** The specification sets it ("The design uses no body bias"). SKY130 is bulk: an NMOS
  body is the shared p-substrate and cannot be raised without a deep n-well and a bias generator, and a
  forward-biased bulk junction at 1.8 V would conduct. The original's own reason for body bias was speed
  (section IV-A), and unaring needs 1.25 GHz where the original needed 20 GHz.
- **nfet_01v8_lvt and sizing in place of forward body bias.** The low-threshold device takes the place of
  the threshold that forward body bias lowered (section IV-A): the DCVSL pull-downs, clock footers and
  hold pairs are lvt (specification; architecture, div2 row). Their widths are at least 0.42 um, since the
  kit has no lvt model below it (kit notes). The rest of the speed comes from sizing, each size from a
  recorded failure (the failures note, divider first cut): a 0.55 um PMOS load gave a 200 ps DCVSL rise and
  failed 1.8 GHz at ss, and 1.0 um failed 2.6 GHz, so the loads are 1.2 um against 2.0 um lvt set branches.
- **1.8 V supply, not 1 V.** The chip's supply is 1.8 V +-5 % (specification); SKY130's core devices are
  1.8 V devices.
- **One clock footer per branch.** A footer shared by both branches shorted the two latch nodes while both
  inputs were high, and div2 stuck at mid-level after reset (failures note, divider first cut). The
  original's DCVSL latch (section IV-A, Fig. 3b) is drawn with both clocked branches; the blocks keep a
  footer each.
- **Each latch driven straight from the other latch's nodes.** With inverters between the latches, the
  state "both nodes low" fed itself and the divider stalled after an overspeed (4 GHz at tt); driving the
  pull-downs from the other latch's nodes, as the original does, fixed it (failures note; the design
  review's DR8).
- **Buffered outputs.** div2's Q and QB and div23_dcvsl's O, OB and MO come through inverters, so the next
  cell's clock load stays off the toggle loop and QB lags Q by one inverter only (blocks/div2.spice,
  div23_dcvsl.spice comments). The original's text does not say how its cells drive each other.
- **The cell logic folded into the latches.** The original's 2/3 cell is four D-latches and three AND gates
  (section IV-B, Fig. 4); unaring folds the gates into the DCVSL pull-down trees of the first cell and into
  an AOI21 and a clocked NAND in the C2MOS cells, so no gate delay sits inside the flip-flop loop that sets
  the speed (blocks/div23_dcvsl.spice, div23_c2mos.spice).
- **MO re-timed on the falling clock edge in the C2MOS cells.** At ss, 1.8 GHz, the second cell's MO
  arrived one input period after its output rose and raced the first cell's sampling edge, so P0 was
  applied to the wrong cycle on a ratio change; a re-time latch on the falling edge gives 2 to 3 periods
  of margin (failures note; blocks/div23_c2mos.spice). The ratio changes at any time in unaring (a register
  write), where the original's text says nothing of changing the ratio in operation.
- **Wire loads on the undrawn C2MOS cells.** A drawn block is simulated extracted and an undrawn one carries
  explicit wire capacitors (architecture, Wire loads); the C2MOS cells' latch and output nodes carry 7 fF and
  their clock pins 13 fF, raised from the plan's 5 fF to what the drawn front's extraction showed (the wire
  loads note).
- **Layout.** Two cells are drawn (div2, div23_dcvsl: layout/*.tcl from the kit's device generators); the
  C2MOS cells are not (specification, use case 4). The drawn first 2/3 cell has two tiers, each flip-flop with
  its own PMOS row and channel, after one top row of PMOS gave the MO latch 12.4 fF and lost MO at 0.85 GHz
  at ss (design failures note, the drawn divider front); its latch tracks are mirrored so each pair's nodes weigh alike.
- **No switched load.** The 90 nm divider's switched-load technique saves power in CML stages whose current
  flows all the time ("A Multigigahertz Multimodulus Frequency Divider in 90-nm CMOS", sections II and III:
  the first three stages draw 87.5 % of the power, so later stages need no switching). unaring's latches are
  rail-to-rail DCVSL and C2MOS with no static current, so their power already follows their switching
  activity and there is no load to switch; the technique is not used. The C2MOS later cells are the
  original's own choice to save area and power where the speed is lower (section IV-B).

## The figures

### Highest input frequency

The original divides every ratio up to 20 GHz at 1 V and 120 C, post-layout (section V). unaring's front
(the two drawn cells, each alone, driven through inverters the size of its real drivers, loaded by the cell
that follows) reaches, extracted, 3.137 GHz at tt, 2.254 GHz at ss and 4.057 GHz at ff_hot; div2 alone
3.137, 2.381 and 4.177 GHz, and div23_dcvsl alone 1.687, 1.127 and 2.029 GHz, so at ss and ff_hot the first
2/3 cell sets the front's figure (twice its own). The bare schematic gives 5.140, 3.900 and at least 6.075
GHz: the drawn cells' schematics carry no wire loads (a drawn block loses them), so it is the devices
alone. The limits are the drawn front's rows (1.25 GHz for div2 and 0.625 GHz for div23_dcvsl, targets 1.8
and 0.9): met at every corner run. The ratio of about 6 to 9 against the original is the process (bulk
150 nm gates at 1.8 V against 28 nm FD-SOI with forward body bias at 1 V) and the need: unaring's divider
must count 1.25 GHz at ss and 10 % above the ring's ceiling at each corner (1.68 GHz at ss to 3.22 GHz at ff,
blocks/divider.spice).

The whole divider, every ratio, is slower than its front: the C2MOS cells set it. The divider bench counts
all eight ratios to 1.86 GHz at ss with the front extracted (2.08 GHz on the schematic with wire loads;
design review DR11, CI check of f86b4b3). `make port` does not rerun that bench.

### Power

At the operating point (N = 20, 1.0 GHz in) the whole divider draws 0.627 mW at tt and 0.591 mW at ss with
the front extracted, 0.423 and 0.402 mW on the schematic: under the plan's 2 mW budget for the divider
(architecture, Budgets). The original's 4.35 mW is at 20 GHz and 1 V (table I). Scaled as C V^2 f to the
same frequency and supply, a figure cannot be read across: the two run twenty times apart in frequency on
different devices, so only the measured figures are set side by side.

At N = 30 with 1.8 GHz in, below the 1.86 GHz up to which the whole divider counts every ratio at ss with
the front extracted, it draws 1.020 mW at tt and 0.939 mW at ss extracted, 0.696 and 0.656 mW on the
schematic, every FB period counted right. Extraction adds about half: the two views differ only in the drawn
front, extracted with its wiring (40.5 and 110.5 fF, the drawn front's sign-off) against the bare schematic. The figure is not taken
at the front's own highest frequency (3.137 GHz at tt): the C2MOS cells behind the front do not follow it
there, so the whole divider's power at that input would be that of a divider that does not count.

### Area

unaring's divider is 771.9 um2 as drawn + estimated: div2 229.4 um2 and div23_dcvsl 527.0 um2 (bounding
boxes of their GDS), and the two C2MOS cells 7.7 um2 each as the sum of W x L over their devices, a lower
bound with no wiring, wells or contacts. The original's 1815 um2 is its whole laid-out divider, seven cells
(33 um x 55 um, section V). The two drawn cells alone are 756 um2 in SKY130 against the original's seven cells
in 28 nm; a drawn C2MOS cell would add far more than its 7.7 um2 estimate.

## What of the original's text is not mapped

- The title: the stored text begins at the abstract; the paper is named as the specification names it.
- The comparison in table I with other dividers ([16], [17], [19]: CML and TSPC) and section III's reasons
  against CML and TSPC: unaring keeps the original's choice (rail-to-rail DCVSL and C2MOS, resettable), so
  there is nothing to port; the other works' figures are not set against unaring's.
- Section II (FD-SOI device features) has no SKY130 counterpart beyond the lvt device above.
- Fig. 6's waveform at 20 GHz and N = 254 has no unaring counterpart in this report.
- The original's device sizes are not in its text, so unaring's sizes are set against its own failures,
  not against the original's.
