# Wire loads against the drawn front's extraction

The plan (Design budgets, Wire loads) puts explicit wire capacitors on every net of a block that is not
drawn: at least 10 fF on each ring node, 5 fF on other nets above 100 MHz, 2 fF elsewhere. The divider
front is now drawn (layout/div2.tcl, layout/div23_dcvsl.tcl), so its extraction shows what real wiring
of this construction weighs. The figures below come from

    make gds
    signoff extract signoff/divfront.toml div2 div23_dcvsl        # build/extracted/CELL.spice, capacitance only
    python3 layout/wirecap.py build/extracted/div2.spice <(git show c4f2350:blocks/div2.spice)
    python3 layout/wirecap.py build/extracted/div23_dcvsl.spice <(git show c4f2350:blocks/div23_dcvsl.spice)

run on the layout scripts of the commit that holds this note; commit c4f2350 holds the two cells'
last schematics with wire loads. A net's figure is every extracted capacitor with a plate on it (to
ground and to the neighbouring nets), in fF; "-" marks a net whose schematic had no wire load inside
the cell (its ports' wires were the parent's, blocks/divider.spice: 5 fF each between the cells).

| div2 net | extracted | schematic | div23_dcvsl net | extracted | schematic |
|---|---|---|---|---|---|
| sb (latch) | 5.81 | 5.0 | CK | 13.49 | - |
| m (latch) | 5.63 | 5.0 | CKB | 13.26 | - |
| s (latch) | 5.40 | 5.0 | RST | 10.84 | - |
| mb (latch) | 5.03 | 5.0 | osb (latch) | 9.26 | 5.0 |
| RST | 4.27 | - | os (latch) | 8.29 | 5.0 |
| CKB | 2.90 | - | msb (latch) | 7.08 | 5.0 |
| CK | 2.73 | - | om (latch) | 7.00 | 5.0 |
| Q | 2.47 | 5.0 | rstb | 6.64 | 2.0 |
| mf (footer) | 1.78 | 5.0 | mm (latch) | 6.42 | 5.0 |
| sf (footer) | 1.67 | 5.0 | ms (latch) | 6.35 | 5.0 |
| mg (footer) | 1.62 | 5.0 | omb (latch) | 6.14 | 5.0 |
| sg (footer) | 1.56 | 5.0 | mmb (latch) | 5.89 | 5.0 |
| QB | 1.53 | 5.0 | P | 5.85 | - |
| rstb | 1.40 | 2.0 | mib | 2.87 | 5.0 |
| md1 (stack) | 1.18 | 5.0 | MO | 2.87 | 5.0 |
| sh (hold foot) | 0.86 | 5.0 | pb | 2.55 | 2.0 |
| mh (hold foot) | 0.83 | 5.0 | MI | 2.41 | - |
|  |  |  | O | 2.34 | 5.0 |
|  |  |  | OB | 1.38 | 5.0 |
|  |  |  | 17 stack and footer nodes | 0.32 to 1.23 | 5.0 |

Total wiring (the sum of the extracted capacitors): div2 40.5 fF, div23_dcvsl 110.5 fF. Within each
latch pair the heavier node is the one the schematic hangs more on (om and mm: three drains against
one; osb and msb: the output inverter's gate), written in layout/div23_dcvsl.tcl's header; the tracks
of a pair run over the same span with mirrored neighbours.

## What it says about the rule

- **High** on the nodes inside a transistor stack (footers, hold feet, series nodes: 0.3 to 1.8 fF
  against 5) and on inverter outputs that drive the next cell from the cell's edge (Q, QB, O, OB:
  1.4 to 2.5 fF against 5). Those loads stay as they are in the blocks not drawn: a high load only
  makes their benches pessimistic.
- **Low** on cross-coupled latch nodes: 5.0 to 5.8 fF in the compact div2 (16.0 x 14.3 um), 5.9 to
  9.3 fF in div23_dcvsl (24.5 x 21.1 um, two tiers), 6.6 fF on average, against 5.
- **Missing** on a clock pin's own wiring across its cell: 2.7 and 2.9 fF in div2 (three footers a
  phase), 13.5 and 13.3 fF in div23_dcvsl (six clocked gates a phase over two tiers). No schematic
  carried it: the rule counts the wire between blocks, not the one inside.
- Static nets (RST, P, rstb, pb) carry 4 to 11 fF against 2; they move only at reset or a ratio
  change, so the figures that matter (speed, pulse width, lock) do not depend on them.

## What was raised in the blocks that stay schematic

| block | change | why |
|---|---|---|
| div23_c2mos (two cells) | latch, gate-output and output nodes 5 to 7 fF (dn, xo, qo, xs, O, xm, qm, xn, mq, xr, OB, MO); CK and CKB 13 fF each (new) | the same construction and size as div23_dcvsl: its latch nodes' 6.6 fF average, its clock pins' 13.3 to 13.5 fF (the C2MOS cell has five clocked gates a phase) |
| gate | CK 5 fF (new) | CK reaches an inverter, three kit flip-flops, the latch and the NAND across the cell |
| ckdiv4 | CK 3 fF (new) | two small TSPC stages; div2's three footers a phase carry 2.7 fF |
| benches' stand-ins for those pins | vco: CK 18.4 to 26.1 fF, CKB 6.9 to 9.8; divider: the restorer's CK 19.7 to 33.1 fF, CKB 6.9 to 9.8, LOAD_CK 15.5 to 23.5; gate: CK 10.9 to 16.6, CKB 6.9 to 9.8; front: CK 20.5 to 28.5 | each capacitor that stands for div2, the gate or ckdiv4 on the restorer's outputs now adds their wiring (div2's drawn, the others' new) |

Left as they were, with the reason: lvl (a chain of inverters, whose outputs the extraction puts under
its 5 fF: Q 2.5, QB 1.5 fF), the ring (10 fF on each node; nothing of its kind is drawn), and the
50 MHz and DC blocks (pfd, pwflag, cp, bias, reg, lpf: nothing of their kind is drawn, and their
figures have margins far larger than a few fF: the lock-flag delays, ref_spur).

The benches that hold these blocks were rerun: the CI check of the commit that holds this note (every
bench at every corner; the README's results table). Before it, outside CI (`signoff sim ... --corner C`
on the working tree): the divider bench at every corner with the c2mos loads raised (12 fF on its clock
pins in those runs, 13 now) and the restorer's stand-ins not yet raised: divider_ratios 8 of 8 at
1.25 GHz at ss, divider_overspeed 8 of 8 and no bad cycle at every corner; on the divider's chirp at
ss every cycle below 1.86 GHz counts right with the ratio stepped every cycle (fmax_ghz), and each
ratio is seen counting right at 1.68 GHz or above (fmax_all_ratios_ghz), where the schematic with
5 fF wire loads gave 2.08 and 1.87 GHz in the CI check of c4f2350. The gate bench at ff and ss_cold
and the vco bench at ss with every change here: pulse_width 448.0 and 453.4 ps, band_top 1.270 GHz.
