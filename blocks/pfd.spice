* pfd: tri-state phase-frequency detector (unaring)
* Two kit flip-flops (sky130_fd_sc_hd__dfrtp_4, D tied high) clocked by REF and FB. Their AND
* (r = NAND of the two Q) is delayed by a poly-resistor / gate-capacitor RC and two inverters;
* the delayed reset both gates the outputs off and clears the flops, so the overlap pulse is set
* by own gates and the RC, not by the flop's slow reset-to-Q (no dead zone, 150-300 ps).
* Every output edge is sharp (about 30 ps) so that the shortest pulse, the lagging side's reset
* overlap, reaches both rails: a runt pulse whose height grows with its width made the net UP - DN
* width grow 1.3 to 1.8 ps per ps of REF - FB offset near lock (the loop's gain 2 to 3 x Icp).
* Ports (all 1.8 V CMOS levels):
*   REF  in   50 MHz reference, rising edge active
*   FB   in   divider output, rising edge active
*   UP   out  1 = pump sources current into VCTRL (REF leads)
*   UPB  out  complement of UP, edge-aligned with it (for current steering)
*   DN   out  1 = pump sinks current from VCTRL (FB leads)
*   DNB  out  complement of DN, edge-aligned with it
*   VDD, VSS  1.8 V supply and ground
* The deck includes the kit standard-cell netlist (sky130_fd_sc_hd.spice); this file does not.
.subckt pfd REF FB UP UPB DN DNB VDD VSS
* state flip-flops; cleared by rcf (delayed reset). Drive 4: its Q rises in about 60 ps into the two
* NANDs (drive 1 took 200 ps, and a slow qu made nu, and so the pulse, slow and width-dependent)
XFU REF VDD rcf VSS VSS VDD VDD qu sky130_fd_sc_hd__dfrtp_4
XFD FB  VDD rcf VSS VSS VDD VDD qd sky130_fd_sc_hd__dfrtp_4
* r = NAND(qu, qd): 1.0 um devices drive the RC quickly, so the RC and not this gate sets the delay
XNa r qu na VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XNb na qd VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XPa r qu VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XPb r qd VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
* reset delay: high-po resistor (about 3 kohm with its heads) into an NMOS gate capacitor
* (2 x 2 um, about 30 fF); an RC spreads less over corners (1.15x) than gates (1.8-2x)
XR r rc VSS sky130_fd_pr__res_high_po_0p35 l=1.0
XC rc VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2
* rcb = not rc: restores the slow RC edge; 2:1 p:n for a mid-rail threshold
XD1n rcb rc VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XD1p rcb rc VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
* rcd = delayed reset for the output gates (drives two NAND inputs of 2 + 4 um: 2 / 4 um, a 20 ps edge)
XD2n rcd rcb VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15
XD2p rcd rcb VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15
* rcf = delayed reset for the flops' RESET_B, on its own driver so it does not load rcd
XD3n rcf rcb VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XD3p rcf rcb VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
* output gates nu = NAND(qu, rcd), nd = NAND(qd, rcd): UP = qu and not reset. NMOS 2.0 um in series,
* PMOS 4.0 um: nu drives about 30 fF (the two output paths); its rising edge ends the pulse (with
* 2.0 um PMOS it took 100 ps and the pulse's end moved with the pulse's height)
XGu1 nu qu gu VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15
XGu2 gu rcd VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15
XGu3 nu qu VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15
XGu4 nu rcd VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15
XGd1 nd qd gd VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15
XGd2 gd rcd VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15
XGd3 nd qd VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15
XGd4 nd rcd VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15
* complementary drivers: UPB = nu through two inverters; UP = nu through an always-on
* transmission gate (matching the first inverter's delay) and one inverter. First stage 1.3 / 2.0 um,
* output stage 2.6 / 4.0 um: about 25 ps edges into the pump's three gate inputs (about 12 fF);
* the old 0.65 / 1.0 um output stage made 150 ps edges and UP peaked at 1.2 V at zero offset
XUa ua nu VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
XUb ua nu VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
XUc UPB ua VSS VSS sky130_fd_pr__nfet_01v8 w=2.6 l=0.15
XUd UPB ua VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15
XUe nu VDD ub VSS sky130_fd_pr__nfet_01v8 w=1.1 l=0.15
XUf nu VSS ub VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
XUg UP ub VSS VSS sky130_fd_pr__nfet_01v8 w=2.6 l=0.15
XUh UP ub VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15
XVa va nd VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
XVb va nd VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
XVc DNB va VSS VSS sky130_fd_pr__nfet_01v8 w=2.6 l=0.15
XVd DNB va VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15
XVe nd VDD vb VSS sky130_fd_pr__nfet_01v8 w=1.1 l=0.15
XVf nd VSS vb VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
XVg DN vb VSS VSS sky130_fd_pr__nfet_01v8 w=2.6 l=0.15
XVh DN vb VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15
* wire loads (plan: >= 5 fF on fast nets, >= 2 fF elsewhere)
Cw1 qu VSS 5f
Cw2 qd VSS 5f
Cw3 r VSS 5f
Cw4 rc VSS 5f
Cw5 rcb VSS 5f
Cw6 rcd VSS 5f
Cw7 rcf VSS 5f
Cw8 nu VSS 5f
Cw9 nd VSS 5f
Cw10 na VSS 2f
Cw11 gu VSS 2f
Cw12 gd VSS 2f
Cw13 ua VSS 5f
Cw14 ub VSS 5f
Cw15 va VSS 5f
Cw16 vb VSS 5f
Cw17 UP VSS 5f
Cw18 UPB VSS 5f
Cw19 DN VSS 5f
Cw20 DNB VSS 5f
.ends
