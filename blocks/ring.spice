* ring: three-stage inverter ring oscillator on the regulated rail, 8 bands.
* VREG  supply of the ring (0.8 V .. VDD-0.6 V from the regulator; tunes the frequency;
*       the ring's only supply). Mean current in the window 0.12 mA (ss_cold, 0.8 V) to 1.72 mA
*       (ff, 1.29 V), the same in every band (the frequency goes as 1/C); 0.53-0.88 mA near 1 GHz.
*       Kvco at 1 GHz 1.73 (ff_hot) to 3.48 GHz/V (ss_cold) over the five corners; 1.31-3.83 GHz/V
*       over every band and corner (vco bench, signoff sim ... vco, every corner).
* OUT   ring node 3, swings 0..VREG; in the window 0.18 GHz (ss_cold, band 7, 0.8 V) to 2.68 GHz (ff,
*       band 0, 1.29 V); at the regulator's clamp (band 0) 1.51 (ss) to 2.92 GHz (ff) (same runs).
*       Drives the level restorer lvl (about 5 fF).
* B0 B1 B2  band bits, 1.8 V logic, 1 = that bank capacitance in (weights 1, 2, 4);
*       band b = B0 + 2*B1 + 4*B2, band 0 fastest, band 7 slowest. Gates only, no DC current.
* VSS   ground.
* Each ring node carries: inverter (nfet_01v8_lvt / pfet_01v8_lvt), a binary bank of
* cap_mim_m3_1 units (3 x 3 um, about 20 fF each) switched to VSS by nfet_01v8, and its wire load.
.subckt ring VREG OUT B0 B1 B2 VSS

* ---- stage 1: OUT -> n1
* nfet lvt, L = 0.3 (2 x Lmin, flicker), W = 16 in 4 fingers: sets fall delay; band 0 reaches 1.27 GHz at the
* ss ceiling (1.11 V) with the real loads (vco bench; band_top asks 1.05)
Xn1 n1 OUT VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.3 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* pfet lvt at its minimum L = 0.35 (no lvt model below), W = 2 x Wn for equal rise and fall delay (duty)
Xp1 n1 OUT VREG VREG sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
* band bank on n1: 1, 2, 4 units of 3 x 3 um MIM; switch W = 1 um per unit (Ron*Cu about 10 ps)
XC1a n1 b1a sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XS1a b1a B0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC1b1 n1 b1b sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC1b2 n1 b1b sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XS1b b1b B1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XC1c1 n1 b1c sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC1c2 n1 b1c sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC1c3 n1 b1c sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC1c4 n1 b1c sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XS1c b1c B2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
* wire loads: ring node 10 fF; bank bottom plates swing at the ring frequency when off: 5 fF
Cw1 n1 VSS 10f
Cw1a b1a VSS 5f
Cw1b b1b VSS 5f
Cw1c b1c VSS 5f

* ---- stage 2: n1 -> n2 (same sizes as stage 1)
Xn2 n2 n1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.3 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
Xp2 n2 n1 VREG VREG sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
XC2a n2 b2a sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XS2a b2a B0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC2b1 n2 b2b sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC2b2 n2 b2b sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XS2b b2b B1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XC2c1 n2 b2c sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC2c2 n2 b2c sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC2c3 n2 b2c sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC2c4 n2 b2c sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XS2c b2c B2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
Cw2 n2 VSS 10f
Cw2a b2a VSS 5f
Cw2b b2b VSS 5f
Cw2c b2c VSS 5f

* ---- stage 3: n2 -> OUT (same sizes as stage 1)
Xn3 OUT n2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.3 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
Xp3 OUT n2 VREG VREG sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
XC3a OUT b3a sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XS3a b3a B0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC3b1 OUT b3b sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC3b2 OUT b3b sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XS3b b3b B1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XC3c1 OUT b3c sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC3c2 OUT b3c sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC3c3 OUT b3c sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC3c4 OUT b3c sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XS3c b3c B2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
Cw3 OUT VSS 10f
Cw3a b3a VSS 5f
Cw3b b3b VSS 5f
Cw3c b3c VSS 5f
.ends ring
