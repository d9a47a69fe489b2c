* bias: the loop's references (unaring).
* VDD, VSS : 1.8 V supply, ground.
* IBCP     : the pump's reference. Sinks I = (3/18) VDD / Rb out of the pin, Rb being 15 units of
*            res_high_po 1.41 x 9.64 um, each the same device as the loop filter's R (blocks/lpf.spice):
*            8.0 uA at tt and 1.80 V. So Icp * R = (3 + k) * 8 uA * R = (3 + k) * VDD / 90 follows the
*            supply only (20.0 mV a unit at 1.80 V), not temperature nor the resistor's corner, so fc
*            holds over temperature. The pin is the drain of the servo device, and all of Rb's current leaves
*            through it whatever its voltage, from about VDD/6 + 0.15 V (0.45 V) to VDD (the pump's
*            diode holds it at 0.43 V at ss_cold to 0.84 V at ff_hot).
* IBREG    : sinks 9.6 uA at tt from a beta multiplier (6.9 uA at ss_cold to 13.9 uA at ff_hot: it rises
*            with temperature; startup bench's operating point), for the regulator's diode-connected
*            PMOS; holds from 0.3 V to VDD.
* VPRE     : preset level for VCTRL: 10/18 VDD with PHI = 0 (1.00 V at 1.80 V), 11/18 VDD with PHI = 1
*            (1.10 V). 98.5 kOhm (the divider's 10 and 8 units in parallel): to a follower's gate only.
* PHI      : 1.8 V logic; 1 selects the upper preset level (the band search's second count for Kvco).
.subckt bias VDD VSS IBCP IBREG VPRE PHI
* ---- beta multiplier: I = n Vt ln(K) / R with K = 4 (moderate inversion); PTAT, so it rises with
* temperature. It feeds the regulator, the servo amplifier's tail and its own start-up only.
XM1 VNG VNG VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=16  ; reference diode, W/L = 20 (moderate inversion), L = 4: outputs copy it to a few %
XM2 VPG VNG NS VSS sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=64  ; K = 4 times M1
XR NS VSS VSS sky130_fd_pr__res_high_po_0p35 l=4.5  ; 5.44 kOhm at tt (its 0.7 kOhm head included): 9.5 uA, so n Vt ln(4) = 52 mV (n about 1.45)
XM3 VPG VPG VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4  ; PMOS mirror diode, W/L = 20 keeps VSG near 1.1 V (1.19 V at ss_cold: headroom at 1.71 V)
XM4 VNG VPG VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4  ; PMOS mirror output into M1
XO2 IBREG VNG VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=16  ; 9.6 uA sink to the regulator at tt; VDSAT about 0.1 V: correct down to 0.3 V
* ---- start-up: X starts at 0 V and XCX holds it there while VDD rises, so XST injects into VNG and the
* core leaves its zero state; the running core's copy XSP then charges X to within 8 to 30 mV of VDD,
* where it supplies only the small sink XSK, and XST has no gate drive. XSK re-arms the start-up: if
* the core stops (a supply dip), XSP stops too, XSK empties XCX and XST injects again. Its current is
* the start-up's only static current, 81 nA (ss_cold) to 296 nA (ff_hot), under 1 % of the block's.
* (startup bench, commit 7d13e8b: the core held stopped through a 1 us dip to 1.0 V restarts 0.85 to
* 4.3 us after VDD is back above 95 %; without XSK it stays stopped, X held at VDD by XCX.)
XSP X VPG VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; copy of the core current (1/20 of XM3: 0.34 uA at ss_cold to 0.70 uA at ff_hot), charges X; no larger, as X's rise then cuts XST's injection short and the preset settles later (5 um: 167 REF periods at ss_cold)
XCX X VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10  ; 0.21 pF: holds X low during a 100 us ramp
XST VNG X VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; start-up injector, off while X is within a few tens of mV of VDD
XSK X P8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; re-arm sink, gate on the divider's 8/18 VDD (no core needed): 81 to 296 nA, a quarter to a half of XSP's copy; 0.42 x 20 um stops ngspice's first time point at ss_cold
* ---- one divider of VDD, 18 equal units of res_high_po 0.35 x 21.3 um (22.2 kOhm each at tt, 4.5 uA):
* P3 = 3/18 VDD (the pump reference's voltage), P10 = 10/18 and P11 = 11/18 VDD (the two preset levels).
* Equal units make every tap a ratio of counts, flat in temperature and corner.
XD1 VDD P17 VSS sky130_fd_pr__res_high_po_0p35 l=21.3  ; divider unit
XD2 P17 P16 VSS sky130_fd_pr__res_high_po_0p35 l=21.3  ; divider unit
XD3 P16 P15 VSS sky130_fd_pr__res_high_po_0p35 l=21.3  ; divider unit
XD4 P15 P14 VSS sky130_fd_pr__res_high_po_0p35 l=21.3  ; divider unit
XD5 P14 P13 VSS sky130_fd_pr__res_high_po_0p35 l=21.3  ; divider unit
XD6 P13 P12 VSS sky130_fd_pr__res_high_po_0p35 l=21.3  ; divider unit
XD7 P12 P11 VSS sky130_fd_pr__res_high_po_0p35 l=21.3  ; divider unit (7 above P11)
XD8 P11 P10 VSS sky130_fd_pr__res_high_po_0p35 l=21.3  ; divider unit between the two preset taps
XD9 P10 P9 VSS sky130_fd_pr__res_high_po_0p35 l=21.3  ; divider unit (10 below P10)
XD10 P9 P8 VSS sky130_fd_pr__res_high_po_0p35 l=21.3  ; divider unit
XD11 P8 P7 VSS sky130_fd_pr__res_high_po_0p35 l=21.3  ; divider unit
XD12 P7 P6 VSS sky130_fd_pr__res_high_po_0p35 l=21.3  ; divider unit
XD13 P6 P5 VSS sky130_fd_pr__res_high_po_0p35 l=21.3  ; divider unit
XD14 P5 P4 VSS sky130_fd_pr__res_high_po_0p35 l=21.3  ; divider unit
XD15 P4 P3 VSS sky130_fd_pr__res_high_po_0p35 l=21.3  ; divider unit
XD16 P3 P2 VSS sky130_fd_pr__res_high_po_0p35 l=21.3  ; divider unit (3 below P3)
XD17 P2 P1 VSS sky130_fd_pr__res_high_po_0p35 l=21.3  ; divider unit
XD18 P1 VSS VSS sky130_fd_pr__res_high_po_0p35 l=21.3  ; divider unit
* ---- preset level select: transmission gates from P10 or P11 to VPRE (gate load only: no DC current)
XPI PHIB PHI VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; PHI inverter, pull-up
XNI PHIB PHI VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; PHI inverter, pull-down
XT0N P10 PHIB VPRE VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; P10 to VPRE while PHI = 0 (a few kOhm against 100 kOhm of tap)
XT0P P10 PHI VPRE VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; same, PMOS half
XT1N P11 PHI VPRE VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; P11 to VPRE while PHI = 1
XT1P P11 PHIB VPRE VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; same, PMOS half
* ---- pump reference: a servo holds RB's top (VA) at P3 = VDD/6, so the servo device XS carries
* VDD / (6 Rb) from the IBCP pin. Two stages, as the inputs sit near 0.3 V and XS's gate near 0.9 V:
* a PMOS pair with an NMOS mirror (tail from the beta multiplier, whose PTAT current sets only the
* loop's speed, not the output), then an NMOS common-source stage with a PMOS load, Miller-compensated
* with a nulling resistor. The loop (startup bench, AC on transistors, broken at XA2's gate): unity gain
* 2.7 to 5.1 MHz, phase margin 82 to 86 deg over the corners (commit 7d13e8b); without the resistor the
* Miller capacitor's right-half-plane zero (gm(XC2) / 2 pi Cc, 6 MHz) sat near unity gain (3.3 to
* 6.7 MHz): 44 to 58 deg (the same loop deck on the bias of commit 57d50f5).
XTL TL VPG VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2  ; tail 5 uA, a copy of the core's PMOS (half of XM3)
XA1 O1 P3 TL VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; pair, reference side (output O1); lvt keeps the tail in saturation at 1.71 V
XA2 DA VA TL VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; pair, feedback side (mirror diode): VA below P3 pulls O1 down
XA3 DA DA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; mirror diode, long L: output resistance for the loop's gain
XA4 O1 DA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; mirror output: O1
XC2 GS O1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; second stage, the mirror's size at the same 2.5 uA: no systematic offset
XL2 GS VPG VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  ; its load, 2.5 uA (a quarter of XM3)
XRZ GS CZ VSS sky130_fd_pr__res_high_po_0p35 l=30  ; nulling resistor, 30.8 kOhm at tt, near 1 / gm(XC2) (32.5 kOhm at tt): the zero moves far out. Not larger: above unity gain the loop gain rests near gm(XA1) Rz (AC decks at tt outside the benches, not committed; recorded with 6652203: 61 kOhm left it at 0.68 past unity gain, 91 kOhm above 1 up to 78 MHz)
XCC CZ O1 sky130_fd_pr__cap_mim_m3_1 w=20 l=20  ; Miller capacitor, 0.81 pF: unity gain near gm(XA1) / 2 pi Cc (28 uS: 5.5 MHz, 3.7 MHz with the follower and the zero at tt), below GS's own pole
XS IBCP GS VA VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; servo device, W/L = 10: weak inversion at 8 uA, saturated from Vds = 0.15 V
* Rb: 15 units of the filter resistor's own device (res_high_po 1.41 x 9.64 um, 2.50 kOhm each at tt)
XB1 VA B1 VSS sky130_fd_pr__res_high_po_1p41 l=9.64  ; Rb unit 1 of 15, equal to the filter's R
XB2 B1 B2 VSS sky130_fd_pr__res_high_po_1p41 l=9.64  ; Rb unit
XB3 B2 B3 VSS sky130_fd_pr__res_high_po_1p41 l=9.64  ; Rb unit
XB4 B3 B4 VSS sky130_fd_pr__res_high_po_1p41 l=9.64  ; Rb unit
XB5 B4 B5 VSS sky130_fd_pr__res_high_po_1p41 l=9.64  ; Rb unit
XB6 B5 B6 VSS sky130_fd_pr__res_high_po_1p41 l=9.64  ; Rb unit
XB7 B6 B7 VSS sky130_fd_pr__res_high_po_1p41 l=9.64  ; Rb unit
XB8 B7 B8 VSS sky130_fd_pr__res_high_po_1p41 l=9.64  ; Rb unit
XB9 B8 B9 VSS sky130_fd_pr__res_high_po_1p41 l=9.64  ; Rb unit
XB10 B9 B10 VSS sky130_fd_pr__res_high_po_1p41 l=9.64  ; Rb unit
XB11 B10 B11 VSS sky130_fd_pr__res_high_po_1p41 l=9.64  ; Rb unit
XB12 B11 B12 VSS sky130_fd_pr__res_high_po_1p41 l=9.64  ; Rb unit
XB13 B12 B13 VSS sky130_fd_pr__res_high_po_1p41 l=9.64  ; Rb unit
XB14 B13 B14 VSS sky130_fd_pr__res_high_po_1p41 l=9.64  ; Rb unit
XB15 B14 VSS VSS sky130_fd_pr__res_high_po_1p41 l=9.64  ; Rb unit 15 of 15
* ---- wire loads
Cw1 VNG VSS 2f
Cw2 VPG VSS 2f
Cw3 NS VSS 2f
Cw4 IBCP VSS 2f
Cw5 IBREG VSS 2f
Cw6 X VSS 2f
Cw7 VPRE VSS 2f
Cw8 P3 VSS 2f
Cw9 P10 VSS 2f
Cw10 P11 VSS 2f
Cw11 PHIB VSS 2f
Cw12 TL VSS 2f
Cw13 DA VSS 2f
Cw16 O1 VSS 2f
Cw14 GS VSS 2f
Cw15 VA VSS 2f
Cw17 CZ VSS 2f
.ends bias
