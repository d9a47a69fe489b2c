* reg: supply regulator of the ring. Five-transistor OTA (nfet_01v8_lvt pair, pfet_01v8_lvt mirror)
* driving a pfet_01v8 pass device from VDD to VREG, in unity gain: VREG follows VCTRL.
* VCTRL  in : loop-filter voltage, the reference. Gates only while PRE = 0: about 1 pA in the window at
*             ff_hot, 2.3 nA at VCTRL = 1.7 V, 160 nA at VCTRL = VDD (clamped). About 0.3 pF.
* VREG   out: ring supply. VREG = VCTRL within 10 mV for VCTRL = 0.8 V .. VDD-0.6 V, ring load 0.2-3 mA,
*             except at ss_cold at the window's ceiling (1.11 V), where it holds to about 1.6 mA only
*             (-6.9 mV at 1.2 mA, -13.7 mV at 2 mA, -34 mV at 3 mA): the pass gate reaches the OTA's
*             floor. The ring draws at most 0.69 mA there in the window and 0.95 mA at its clamp
*             (vco bench), where the worst in-window error is -5.1 mV (vreg_minus_vctrl_worst_mv, vco
*             bench in the CI check of c911fa0). A 240 um pass device (a deck outside the benches, not
*             committed; recorded with 565b325) still gave -12.2 mV at 3 mA and cost margin (48.5 deg at
*             0.8 V, 3 mA, ss_cold): not taken.
*             Clamped at VK = 0.718 VDD (a tail-steering pair hands the OTA from VCTRL to VK).
*             Loop (AC decks outside the benches, not committed; recorded with 565b325: broken at the
*             OTA's VREG input, the ring as a current-source load at each band and VCTRL of the vco
*             bench, all five corners): unity gain 70 to 153 MHz, phase margin 69.6 to 75.7 deg. At its lock
*             point the loop bench fits the one pole the loop model carries to VREG's response up to
*             30 MHz: 68.6 MHz at ff_hot to 78.7 at ff; the response itself is 3 dB down at 100 to
*             141 MHz (reg_pole_mhz, reg_3db_mhz: loop bench in the CI check of c911fa0).
*             Decap about 15 pF (nfet gate, 2000 um2) plus a fixed bleed of 50x the bias current (0.5 mA at 10 uA).
* PRE    in : 1.8 V logic, 1 = preset: an internal follower drives VCTRL to VPRE (300 uA slew current);
*             0 = follower off, its switch isolated by a T-switch whose middle node is held at VREG.
* VPRE   in : preset level, high impedance (one follower gate).
* IB     in : 10 uA flows into this pin from a diode-connected pfet to VDD (pin near VDD - 1.1 V);
*             every current here is a copy of it.
* VDD, VSS  : 1.8 V supply, ground.
.subckt reg VCTRL VREG PRE VPRE IB VDD VSS
* ---- bias: IB diode and its copies
XIB IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=4  ; IB diode, 2.5 uA a unit, L = 1 for matching; W/L 10 keeps the pin above 0.6 V
XPN NBD IB VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=4  ; 10 uA into the NMOS bias diode
XNB NBD NBD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; NMOS bias diode (10 uA), long L: tails, bleed and preset copy it
* ---- clamp reference VK = 0.718 VDD (res_high_po, 215.8 kOhm in all at tt, 8.3 uA at 1.80 V). The legs'
* lengths are 7 : 18, but each leg has one 0.7 kOhm head, so the ratio is 155.0 / 215.8, not 18 / 25.
XRK1 VDD VK VSS sky130_fd_pr__res_high_po_0p35 l=60.2  ; upper leg, 60.9 kOhm at tt
XRK2 VK VSS VSS sky130_fd_pr__res_high_po_0p35 l=154.8  ; lower leg, 155.0 kOhm at tt: VK = 0.718 VDD (1.292 V at 1.80 V)
XCK VSS VK VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58  ; 0.19 pF of gate, beside the gates of XS2 and XB2 (0.18 and 0.20 pF): with the legs' 43.7 kOhm in parallel, VK's pole is at 7.4 MHz at tt (7.4 to 7.7 MHz for VCTRL 0.8 to 1.2 V; AC decks outside the benches on commit 7d13e8b, not committed)
* ---- tail steering: VCTRL against VK. Below VK the tail goes to pair A (VREG follows VCTRL), above it to
* pair B (VREG held at VK). A 17.5 uA offset on each side cuts the losing pair's tail to zero well
* before the crossover, so pair B adds no error inside the window.
XST STS NBD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4  ; steering tail, 40 uA
XS1 SB VCTRL STS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58  ; VCTRL side, wide: weak inversion, sharp handover
XS2 SA VK STS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58  ; VK side, same size
XOA SA IB VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=7  ; 17.5 uA offset: diode A carries I(S2) - 17.5 uA
XOB SB IB VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=7  ; 17.5 uA offset: diode B carries I(S1) - 17.5 uA
XDA SA SA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; diode A, lvt: keeps S2's drain high (headroom)
XDB SB SB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; diode B, same
XCA NA SA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; copy of diode A (up to 22.5 uA)
XCB NB SB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; copy of diode B
XNA NA NA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; NMOS diode A
XNB2 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; NMOS diode B
XTA TA NA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16  ; tail A, x16: about 340 uA (sets the OTA's gm)
XTB TB NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16  ; tail B, same
* ---- OTA: feedback inputs (VREG) on the mirror's diode side, references (VCTRL, VK) on its output side
XA1 D1 VREG TA VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=1.0 ad=23.2 as=23.2 pd=160.58 ps=160.58  ; pair A, VREG: wide (weak inversion, gm), L = 1 for gain
XA2 GATE VCTRL TA VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=1.0 ad=23.2 as=23.2 pd=160.58 ps=160.58  ; pair A, VCTRL; lvt keeps the tail up at VCTRL = 0.8 V
XB1 D1 VREG TB VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=1.0 ad=23.2 as=23.2 pd=160.58 ps=160.58  ; pair B, VREG (clamp)
XB2 GATE VK TB VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=1.0 ad=23.2 as=23.2 pd=160.58 ps=160.58  ; pair B, VK (clamp)
XM3 D1 D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=28 l=0.7 ad=8.12 as=8.12 pd=56.58 ps=56.58  ; mirror diode: its VSG centres the pass gate's range (DC error)
XM4 GATE D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=28 l=0.7 ad=8.12 as=8.12 pd=56.58 ps=56.58  ; mirror output: wide enough to stay saturated at ff_hot light load
* lag network on the pass gate: above its zero the OTA sees Rs (gain step), which moves the gate pole
* far above the unity gain; at DC the OTA keeps its full gain (VREG - VCTRL within 10 mV)
XRS GATE NS VSS sky130_fd_pr__res_high_po_5p73 l=7.9  ; Rs 520 Ohm at tt
XCS NS VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=20  ; Cs 16.2 pF: zero at 1 / (2 pi Rs Cs) = 19 MHz
* ---- pass device, decap, bleed
XP VREG GATE VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=16  ; pass, 160 um: 3 mA with 0.6 V drop at ss, gate above the OTA's floor
XCL VSS VREG VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=100  ; decap, 2000 um2 of gate, about 15 pF: the loop's dominant pole
XBL VREG NBD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=50  ; bleed 500 uA: pass never below 0.5 mA, so its gm spans < 4:1
* ---- preset: follower (5T OTA) enabled by PRE, driving VCTRL through a T-switch
XPI PREB PRE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; PRE inverter, pull-up
XNI PREB PRE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; PRE inverter, pull-down
XGN PG PRE NBD VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; passes the bias to the preset tail while PRE = 1
XGP PG PREB NBD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; same, PMOS half
XGD PG PREB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; tail gate grounded while PRE = 0: follower off
XPT PT PG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=30  ; preset tail 300 uA: slews 100 pF at 3 V/us
XP1 PD1 VPRE PT VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58  ; follower pair, VPRE; L = 1 for low offset
XP2 ND VCTRL PT VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58  ; follower pair, fed back from VCTRL (behind the switch: no switch error)
XP3 PD1 PD1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58  ; follower mirror diode
XP4 ND PD1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58  ; follower mirror output, sources up to 300 uA
XPU PD1 PRE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; mirror off while PRE = 0
XS1N ND PRE M VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; T-switch, follower side, NMOS half
XS1P ND PREB M VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; T-switch, follower side, PMOS half (lvt: conducts at 1 V)
XS2N M PRE VCTRL VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; T-switch, VCTRL side: standard VT, low off-state leakage
XS2P M PREB VCTRL VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; T-switch, VCTRL side, PMOS half
XSMN M PREB VREG VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; holds M at VREG (= VCTRL) while PRE = 0: no voltage across XS2
XSMP M PRE VREG VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; same, PMOS half
* ---- wire loads
Cw1 NBD VSS 2f
Cw2 IB VSS 2f
Cw3 VK VSS 2f
Cw4 STS VSS 2f
Cw5 SA VSS 2f
Cw6 SB VSS 2f
Cw7 NA VSS 2f
Cw8 NB VSS 2f
Cw9 TA VSS 5f
Cw10 TB VSS 5f
Cw11 D1 VSS 5f
Cw12 GATE VSS 5f
Cw13 NS VSS 5f
Cw14 VREG VSS 10f
Cw15 PREB VSS 2f
Cw16 PG VSS 2f
Cw17 PT VSS 2f
Cw18 PD1 VSS 2f
Cw19 ND VSS 2f
Cw20 M VSS 2f
Cw21 VCTRL VSS 2f
.ends reg
