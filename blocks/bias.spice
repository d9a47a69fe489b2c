* bias: beta-multiplier current reference (nfet_01v8 / pfet_01v8, res_high_po) with a start-up that
* carries no current once the core runs, two 10 uA sinks, and the preset level VPRE.
* VDD, VSS : 1.8 V supply, ground.
* IBCP     : sinks 10 uA at tt out of the pin (NMOS mirror output) for the pump's diode-connected PMOS;
*            holds from pin voltage 0.3 V to VDD (slope about 7 %/V). Spread: 9.3 (ff) to 14 uA (ff_hot).
* IBREG    : sinks 10 uA the same way, for the regulator's diode-connected PMOS.
* VPRE     : preset level for VCTRL, 5/9 of VDD (1.00 V at 1.80 V, 0.95 V at 1.71 V, 1.05 V at 1.89 V);
*            high impedance (about 90 kOhm), to a follower's gate only.
* PHI: interim port (not yet connected inside): 1 will raise VPRE to its upper level
.subckt bias VDD VSS IBCP IBREG VPRE PHI
* ---- core: I = n Vt ln(K) / R with K = 4 (moderate inversion); PTAT, so it rises with temperature
XM1 VNG VNG VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=4 m=16  ; reference diode, W/L = 20 (moderate inversion), L = 4: outputs copy it to a few %
XM2 VPG VNG NS VSS sky130_fd_pr__nfet_01v8 w=5 l=4 m=64  ; K = 4 times M1
XR NS VSS VSS sky130_fd_pr__res_high_po_0p35 l=4.5  ; about 4.3 kOhm: sets 10 uA at tt
XM3 VPG VPG VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 m=4  ; PMOS mirror diode, W/L = 20 keeps VSG near 1.0 V (headroom at 1.71 V)
XM4 VNG VPG VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 m=4  ; PMOS mirror output into M1
* ---- outputs: copies of M1
XO1 IBCP VNG VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=4 m=16  ; 10 uA sink to the pump; VDSAT about 0.1 V: correct down to 0.3 V
XO2 IBREG VNG VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=4 m=16  ; 10 uA sink to the regulator
* ---- start-up: X starts at 0 V and XCX holds it there while VDD rises, so XST injects into VNG and the
* core leaves its zero state; the running core's copy XSP then charges X to VDD, after which XSP has no
* drain voltage and XST no gate drive: no static current (measured below 1e-13 A at every corner)
XSP X VPG VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1  ; copy of the core current (a few uA), charges X
XCX X VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10  ; about 0.2 pF: holds X low during a 100 us ramp
XST VNG X VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1  ; start-up injector, off once X = VDD
* ---- preset level: 5 : 4 divider of nine equal units (about 40 kOhm each, 5 uA)
XD1 VDD P1 VSS sky130_fd_pr__res_high_po_0p35 l=43  ; divider unit, equal units for ratio accuracy
XD2 P1 P2 VSS sky130_fd_pr__res_high_po_0p35 l=43  ; divider unit
XD3 P2 P3 VSS sky130_fd_pr__res_high_po_0p35 l=43  ; divider unit
XD4 P3 VPRE VSS sky130_fd_pr__res_high_po_0p35 l=43  ; divider unit (4 above VPRE)
XD5 VPRE P5 VSS sky130_fd_pr__res_high_po_0p35 l=43  ; divider unit (5 below VPRE)
XD6 P5 P6 VSS sky130_fd_pr__res_high_po_0p35 l=43  ; divider unit
XD7 P6 P7 VSS sky130_fd_pr__res_high_po_0p35 l=43  ; divider unit
XD8 P7 P8 VSS sky130_fd_pr__res_high_po_0p35 l=43  ; divider unit
XD9 P8 VSS VSS sky130_fd_pr__res_high_po_0p35 l=43  ; divider unit
* ---- wire loads
Cw1 VNG VSS 2f
Cw2 VPG VSS 2f
Cw3 NS VSS 2f
Cw4 IBCP VSS 2f
Cw5 IBREG VSS 2f
Cw6 X VSS 2f
Cw7 VPRE VSS 2f
Cw8 P1 VSS 2f
Cw9 P2 VSS 2f
Cw10 P3 VSS 2f
Cw11 P5 VSS 2f
Cw12 P6 VSS 2f
Cw13 P7 VSS 2f
Cw14 P8 VSS 2f
.ends bias
