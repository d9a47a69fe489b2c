* pwflag: the PFD's long-pulse flags for the phase lock detector (unaring)
* UPL rises about 1 ns after UP rises if UP is still high, and falls with UP; DNL likewise from DN.
* A pulse shorter than the delay (the PFD's reset overlap, 163 to 266 ps, pwflag bench) gives no UPL
* pulse at all.
* Each side: an input inverter; a PMOS that charges a PMOS gate capacitor through a high-po
* resistor (slow rise) and an NMOS that empties the capacitor at once when the input falls (fast
* reset); a sense inverter skewed to a low threshold; a NOR of the inverted input and the sensed
* capacitor, so the flag is UP AND delayed(UP) and falls two gates (0.13-0.20 ns) after UP.
* Delay = gates + RC ln(VDD/(VDD-Vth)). Why these parts (pwflag bench, five corners, schematic):
*   - a MIM capacitor follows the cap corner (+-12 %) and with the resistor spread the delay
*     2.06x (1.00 to 2.07 ns); a thin-oxide gate capacitor moves 2 % over the corners: 1.65x;
*   - a mid-rail sense inverter's threshold rises with temperature (0.47 to 0.53 VDD), which adds
*     to the resistor's own rise; an NMOS-skewed one sits near Vtn, which falls with temperature,
*     and leaves ln(VDD/(VDD-Vth)) within 0.38-0.45 over the corners: 1.48x (0.86 to 1.28 ns,
*     commit 7d13e8b, with junction areas; 1.47x, 0.84 to 1.24 ns, without them).
*   What is left is the high-po sheet (325 +-14 % ohm/sq, +0.5e-3/K: 1.36x from ff to ss) and the
*   gates. The model's xhigh_po has no temperature coefficient in ngspice (its body resistor is a
*   behavioural expression that drops the model's tc1), so it is not used to cancel temperature.
* Ports (all 1.8 V CMOS levels):
*   UP   in   PFD UP (also drives the pump; here one small inverter, 1.9-2.3 fF at the rails by .ac)
*   DN   in   PFD DN (likewise)
*   UPL  out  UP has been high for longer than about 1 ns (to the controller's upl input)
*   DNL  out  DN has been high for longer than about 1 ns (to the controller's dnl input)
*   VDD, VSS  1.8 V supply and ground
.subckt pwflag UP DN UPL DNL VDD VSS
* ---- UP side ----
* upb = not UP: small, so UP sees about 2 fF of gate, yet it drives upb's 13 fF within 40-70 ps;
* 2:1 p:n for a mid-rail threshold
XUi1n upb UP VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XUi1p upb UP VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
* charge switch: 2 um so its on-resistance (about 1.5 kohm) is small beside the 18 kohm resistor
* (4 um was run: the delay's spread did not change)
XUcp upa upb VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* delay resistor: high-po 0.35 um x 17 um (17.25 x 0.326 um as the kit takes it: 52.9 squares of
* 325 ohm plus its 0.69 kohm head, 17.9 kohm at tt; 15.3 at ff, 20.8 at ss); the length centres the
* delay in 0.7-1.5 ns
XUr upa upc VSS sky130_fd_pr__res_high_po_0p35 l=17
* delay capacitor: PMOS gate 4 x 2 um to VDD (about 60 fF while the node is below 0.3 V, within
* 2 % over the corners); inverted from 0 V, where an NMOS gate is not. Near 0.7 V it falls at
* ss_cold (30 fF), which shortens the slowest corner's delay
XUc VDD upc VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* reset switch: 1 um empties 60 fF in about 0.1 ns when UP falls, so every pulse starts from 0 V
XUdn upc upb VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sense inverter skewed to a threshold near Vtn (0.59-0.64 V): NMOS 2 um, PMOS 0.42 x 1 um.
* Vtn's fall with temperature offsets the resistor's rise; the weak PMOS only restores ups
* (within 1.5 ns of UP falling, ss), off the delay's path
XUs1n ups upc VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUs1p ups upc VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* UPL = NOR(upb, ups): high only while UP is high and the capacitor is past the threshold.
* series PMOS 2 um each (rising edge into the controller's flop), NMOS 0.65 um each
XUn1 UPL upb VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XUn2 UPL ups VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XUp1 upm upb VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUp2 UPL ups upm VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- DN side: the same ----
XDi1n dnb DN VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XDi1p dnb DN VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XDcp dna dnb VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDr dna dnc VSS sky130_fd_pr__res_high_po_0p35 l=17
XDc VDD dnc VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDdn dnc dnb VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDs1n dns dnc VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDs1p dns dnc VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDn1 DNL dnb VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XDn2 DNL dns VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XDp1 dnm dnb VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDp2 DNL dns dnm VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* wire loads (the project's rule: >= 5 fF on nets that switch at the 50 MHz edges, >= 2 fF elsewhere)
Cw1 upb VSS 5f
Cw2 upa VSS 2f
Cw3 upc VSS 2f
Cw4 ups VSS 5f
Cw5 upm VSS 2f
Cw6 UPL VSS 5f
Cw7 dnb VSS 5f
Cw8 dna VSS 2f
Cw9 dnc VSS 2f
Cw10 dns VSS 5f
Cw11 dnm VSS 2f
Cw12 DNL VSS 5f
.ends
