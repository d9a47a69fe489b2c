* ckdiv4: never-reset divide-by-4 of the restorer's CK, the logic's ring-domain clock (DR16).
* First cut: two ripple toggle flops of the kit (sky130_fd_sc_hd__dfxbp_1, D = QB); no reset, so a
* stalled divider or a held reset cannot stop it. Its speed against the ring's clamp frequency at
* every corner is shown by the vco bench.
* CK   in  1.8 V clock from the level restorer (0.8 to 1.5 GHz)
* OUT  out CK / 4, 1.8 V, drives the logic's clock tree (about 10 fF)
* VDD VSS  1.8 V supply and ground
.subckt ckdiv4 CK OUT VDD VSS
Xt1 CK q1b VSS VSS VDD VDD q1 q1b sky130_fd_sc_hd__dfxbp_1  $ toggle at CK: CK/2
Xt2 q1 q2b VSS VSS VDD VDD OUT q2b sky130_fd_sc_hd__dfxbp_1 $ toggle at CK/2: CK/4
Cw1 q1 VSS 5f
Cw2 q1b VSS 5f
Cw3 q2b VSS 5f
Cw4 OUT VSS 5f
.ends ckdiv4
