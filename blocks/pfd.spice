* pfd: tri-state phase-frequency detector (unaring)
* Two kit flip-flops (sky130_fd_sc_hd__dfrtp_4, D tied high) clocked by REF and FB. Their AND
* (r = NAND of the two Q) is delayed by a poly resistor into rc's own load and by two inverters;
* the delayed reset both gates the outputs off and clears the flops, so the overlap pulse is set
* by own gates, not by the flop's slow reset-to-Q (no dead zone).
* Reset overlap in lock (REF and FB together, UP and DN both above VDD/2, 12 fF on each output):
* 163 ps at ff, 172 at ff_hot, 202 at tt, 254 at ss, 266 at ss_cold (pwflag bench, commit d318b99).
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
* r = NAND(qu, qd): 1.0 um devices drive the resistor and rc's load quickly
XNa r qu na VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNb na qd VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPa r qu VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPb r qd VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* reset delay: high-po resistor (1.96 kOhm at tt, its 0.7 kOhm head included) into rc's own load,
* the next inverter's gates and 5 fF of wire (about 10 fF): 20 ps of the overlap at ss_cold, 14 ps
* at ff (pwflag bench on this PFD with the resistor shorted: 246 and 150 ps), which keeps ff's
* overlap clear of 150 ps
XR r rc VSS sky130_fd_pr__res_high_po_0p35 l=1.0
* rcb = not rc: restores rc's edge; 2:1 p:n for a mid-rail threshold
XD1n rcb rc VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD1p rcb rc VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* rcd = delayed reset for the output gates (drives two NAND inputs of 2 + 6 um: 2.6 / 5.2 um, scaled
* with that load from 2 / 4 um when the NANDs' reset PMOS grew from 4 to 6 um)
XD2n rcd rcb VSS VSS sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
XD2p rcd rcb VDD VDD sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
* rcf = delayed reset for the flops' RESET_B, on its own driver so it does not load rcd
XD3n rcf rcb VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XD3p rcf rcb VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
* output gates nu = NAND(qu, rcd), nd = NAND(qd, rcd): UP = qu and not reset. NMOS 2.0 um in series.
* nu drives about 30 fF (the two output paths); its rising edge, pulled by the PMOS on rcd, ends the
* pulse, so that PMOS is 6.0 um (2.0 um took 100 ps, and the pulse's end moved with its height). The
* PMOS on qu only holds nu high between pulses (qu falls only after rcd has raised nu), so it is 1.0 um:
* its drain is load on nu. With both PMOS at 4.0 um and their junction areas, the PFD + pump gain near
* lock rose from 1.179 to 1.193 Icp at ff_hot and from 1.150 to 1.176 at ss (pump bench, commit
* 7d13e8b; pump_gain allows 1.2); with these sizes 1.168 and 1.153 with the pump of d318b99, and
* 1.122 and 1.140 with the pump's drivers as resized for this PFD (pump bench, commit 8b39581).
XGu1 nu qu gu VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGu2 gu rcd VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGu3 nu qu VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGu4 nu rcd VDD VDD sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XGd1 nd qd gd VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGd2 gd rcd VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGd3 nd qd VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGd4 nd rcd VDD VDD sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* complementary drivers: UPB = nu through two inverters; UP = nu through an always-on
* transmission gate (matching the first inverter's delay) and one inverter. First stage 1.3 / 2.0 um,
* output stage 2.6 / 4.0 um: about 25 ps edges into the pump's three gate inputs (about 12 fF);
* the old 0.65 / 1.0 um output stage made 150 ps edges and UP peaked at 1.2 V at zero offset
XUa ua nu VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XUb ua nu VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUc UPB ua VSS VSS sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
XUd UPB ua VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUe nu VDD ub VSS sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
XUf nu VSS ub VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUg UP ub VSS VSS sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
XUh UP ub VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XVa va nd VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XVb va nd VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XVc DNB va VSS VSS sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
XVd DNB va VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XVe nd VDD vb VSS sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
XVf nd VSS vb VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XVg DN vb VSS VSS sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
XVh DN vb VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* wire loads (the project's rule: >= 5 fF on fast nets, >= 2 fF elsewhere)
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
