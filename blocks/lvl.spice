* lvl: level restorer, ring swing (0..VREG) to a complementary 1.8 V clock pair.
* IN    ring node OUT (0..VREG, 0.18-2.92 GHz over the corners, the ring's clamp included). Loaded by
*       the coupling capacitor in series with the first stage's input: 5.2 fF at 1 GHz (tt); no DC path.
* CK    1.8 V clock, in phase with IN (CK rises 0.43 ns after IN rises, tt). Its load in the PLL, about
*       22 fF of pins: div2 6.9 fF, gate 11.5 fF, ckdiv4 4 fF (charge-per-edge decks at tt outside the
*       benches, not committed; recorded with 565b325), and their wiring inside the cells: 2.7 fF (div2, drawn), 5 and 3 fF (gate, ckdiv4).
* CKB   1.8 V clock, complement of CK (crossings within about 10 ps of CK's); drives div2's CKB, 6.9 fF
*       of pins and 2.9 fF of its drawn wiring.
* Duty at CK with those loads, ring + lvl (vco bench, every band and VCTRL point, five corners, CI
* check of f86b4b3): 48.6 % (ss) to 53.1 % (ss_cold); 49.1 to 51.7 % in the case nearest 1 GHz at
* each corner. It toggles at the window's floor (0.8 V) in every band at every corner.
* VDD   1.8 V supply (0.37 mA at tt with 25 fF on each output). VSS ground.
* Chain: MIM coupling capacitor -> self-biased inverter (a linear feedback resistor holds its
* input at its own trip point, so any swing toggles it and the duty is kept) -> two restoring
* inverters (full swing; the first trims the duty) -> splitter: three inverters to CK;
* inverter, always-on transmission gate, inverter to CKB; a cross-coupled pair aligns the phases.
.subckt lvl IN CK CKB VDD VSS

* coupling capacitor 3 x 3 um (about 20 fF): twice the self-biased node's load (about 10 fF),
* so g swings about 0.65 x VREG; small enough that the ring node sees only about 7 fF
XCc IN g sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* self-biased inverter: regular devices, p/n = 2.4 puts its trip point near VDD/2
Xs_n s g VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xs_p s g VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* feedback resistor res_high_po 0.35 x 50 um (50.7 kOhm at tt): linear, so DC(g) = DC(s) exactly
* (a MOS feedback device made g sit 0.25 V off and gave 70 % duty); with g's 30 fF (the 20 fF coupling
* capacitor and about 10 fF of gates and wire) its RC is 1.5 ns, and it passes whole edges
XRf g s VSS sky130_fd_pr__res_high_po_0p35 l=50
* restoring inverter r: pfet 1.5 (not 2) puts its trip point a little below the first stage's,
* which trims the whole chain's duty from about 52.5 % to 50 +/- 2 % over the corners
Xr_n r s VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xr_p r s VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* restoring inverter r2, as the first stage: full swing for the splitter
Xr2_n r2 r VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xr2_p r2 r VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* CK path: two inverters of the same size, then the driver
Xa1_n a1 r2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xa1_p a1 r2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xa2_n a2 a1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xa2_p a2 a1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* output driver: 30 fF (load and wire) with about 30 ps edges at tt
Xa3_n CK a2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xa3_p CK a2 VDD VDD sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 nf=2 ad=0.696 as=1.392 pd=5.38 ps=10.76
* CKB path: b1 larger than a1 (it drives the transmission gate and the driver behind it), pfet-heavy
* so that its rise, which is CKB's falling edge, keeps pace with CK's rise (skew within 10 ps)
Xb1_n b1 r2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78
Xb1_p b1 r2 VDD VDD sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 nf=2 ad=0.638 as=1.276 pd=4.98 ps=9.96
* always-on transmission gate: one inverter's delay without inversion
Xt_n b1 VDD b2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xt_p b1 VSS b2 VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
* output driver, as CK's
Xb3_n CKB b2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xb3_p CKB b2 VDD VDD sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 nf=2 ad=0.696 as=1.392 pd=5.38 ps=10.76
* cross-coupled pair between a2 and b2, as strong as a2 itself: pulls the two phases together
Xx1_n b2 a2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xx1_p b2 a2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xx2_n a2 b2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xx2_p a2 b2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* wire loads, 5 fF on every net it drives (all run above 100 MHz)
Cwg g VSS 5f
Cws s VSS 5f
Cwr r VSS 5f
Cwr2 r2 VSS 5f
Cwa1 a1 VSS 5f
Cwa2 a2 VSS 5f
Cwb1 b1 VSS 5f
Cwb2 b2 VSS 5f
CwCK CK VSS 5f
CwCKB CKB VSS 5f
.ends lvl
