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
| sb (latch) | 5.81 | 5.0 | CK | 12.96 | - |
| m (latch) | 5.63 | 5.0 | RST | 10.87 | - |
| s (latch) | 5.40 | 5.0 | CKB | 10.84 | - |
| mb (latch) | 5.03 | 5.0 | osb (latch) | 9.73 | 5.0 |
| RST | 4.27 | - | os (latch) | 8.21 | 5.0 |
| CKB | 2.90 | - | rstb | 8.09 | 2.0 |
| CK | 2.73 | - | msb (latch) | 7.35 | 5.0 |
| Q | 2.47 | 5.0 | mm (latch) | 6.77 | 5.0 |
| mf (footer) | 1.78 | 5.0 | om (latch) | 6.46 | 5.0 |
| sf (footer) | 1.67 | 5.0 | omb (latch) | 6.00 | 5.0 |
| mg (footer) | 1.62 | 5.0 | ms (latch) | 5.77 | 5.0 |
| sg (footer) | 1.56 | 5.0 | P | 5.74 | - |
| QB | 1.53 | 5.0 | mmb (latch) | 5.73 | 5.0 |
| rstb | 1.40 | 2.0 | pb | 3.99 | 2.0 |
| md1 (stack) | 1.18 | 5.0 | MO | 3.96 | 5.0 |
| sh (hold foot) | 0.86 | 5.0 | mib | 3.56 | 5.0 |
| mh (hold foot) | 0.83 | 5.0 | MI | 2.68 | - |
| | | | O | 2.37 | 5.0 |
| | | | OB | 1.43 | 5.0 |
| | | | 17 stack and footer nodes | 0.32 to 1.23 | 5.0 |

Total wiring (signoff's pex figure): div2 40.5 fF, div23_dcvsl 110.6 fF.

## What it says about the rule

- **High** on the nodes inside a transistor stack (footers, hold feet, series nodes: 0.3 to 1.8 fF
  against 5) and on inverter outputs that drive the next cell from the cell's edge (Q, QB, O, OB:
  1.4 to 2.5 fF against 5). Those loads stay as they are in the blocks not drawn: a high load only
  makes their benches pessimistic.
- **Low** on cross-coupled latch nodes: 5.0 to 5.8 fF in the compact div2 (16.0 x 14.3 um), 5.7 to
  9.7 fF in div23_dcvsl (24.5 x 21.1 um, two tiers), 6.5 fF on average, against 5.
- **Missing** on a clock pin's own wiring across its cell: 2.7 and 2.9 fF in div2 (three footers a
  phase), 13.0 and 10.8 fF in div23_dcvsl (six clocked gates a phase over two tiers). No schematic
  carried it: the rule counts the wire between blocks, not the one inside.
- Static nets (RST, P, rstb, pb) carry 4 to 11 fF against 2; they move only at reset or a ratio
  change, so the figures that matter (speed, pulse width, lock) do not depend on them.

## What was raised in the blocks that stay schematic

| block | change | why |
|---|---|---|
| div23_c2mos (two cells) | latch, gate-output and output nodes 5 to 7 fF (dn, xo, qo, xs, O, xm, qm, xn, mq, xr, OB, MO); CK and CKB 12 fF each (new) | the same construction and size as div23_dcvsl: its latch nodes' 6.5 fF average, its clock pins' 10.8 to 13.0 fF |
| gate | CK 5 fF (new) | ten clocked gates (an inverter, three kit flip-flops, the latch, the NAND) across the cell |
| ckdiv4 | CK 3 fF (new) | two small TSPC stages; div2's three footers a phase carry 2.7 fF |
| benches' stand-ins for those pins | vco: CK 18.4 to 26.1 fF, CKB 6.9 to 9.8; divider: the restorer's CK 19.7 to 33.1 fF, CKB 6.9 to 9.8, LOAD_CK 15.5 to 23.5; gate: CK 10.9 to 16.6, CKB 6.9 to 9.8; front: CK 20.5 to 28.5 | each capacitor that stands for div2, the gate or ckdiv4 on the restorer's outputs now adds their wiring (div2's drawn, the others' new) |

Left as they were, with the reason: lvl (a chain of inverters, whose outputs the extraction puts under
its 5 fF: Q 2.5, QB 1.5 fF), the ring (10 fF on each node; nothing of its kind is drawn), and the
50 MHz and DC blocks (pfd, pwflag, cp, bias, reg, lpf: nothing of their kind is drawn, and their
speed figures have margins far larger than a few fF: pulse_width, lock_flag delays).

The benches that hold these blocks were rerun: the CI check of the commit that holds this note
(every bench at every corner, the README's results table), and before it, outside CI, the divider
bench at ss and ff with the raised c2mos loads (ratios 8 of 8 at 1.25 GHz, overspeed 8 of 8, no bad
cycle; on the divider's chirp at ss every cycle below 1.86 GHz counts right with the ratio stepped
every cycle, fmax_ghz, and each ratio is seen counting right at 1.68 GHz or above, fmax_all_ratios_ghz;
the schematic with 5 fF wire loads gave 2.08 and 1.87 GHz in the CI check of c4f2350).
