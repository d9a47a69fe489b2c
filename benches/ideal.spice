* Behavioural stand-ins for unaring's blocks, with the transistor blocks' names prefixed "ideal_"
* and the same ports (bias with PHI, cp with LIM and IC2, lvl without VREG, ckdiv4), so that
* benches/loop.py's whole loop (LOOP_WHOLE=1) can close the loop on them and swap in one transistor
* block at a time (LOOP_IDEAL names the blocks that stay behavioural). Never part of the product: the
* block files under blocks/ hold transistors only. Digital parts are XSPICE
* with their delays set (kit notes: the default is 1 ns); the rest are B-sources at 1.8 V levels.

* A smooth step (about 20 mV wide) in place of u(), which stalls the time step.
.func sm(x) {0.5*(1 + tanh(100*x))}

* Bias: two 10 uA sinks and a stiff preset level, 10/18 VDD (PHI = 0) or 11/18 VDD (PHI = 1).
.subckt ideal_bias VDD VSS IBCP IBREG VPRE PHI
Icp IBCP VSS 10u
Ireg IBREG VSS 10u
Bpre VPRE VSS V = v(VDD,VSS)*(10 + sm(v(PHI,VSS)-0.9))/18
.ends

* Tri-state PFD: two D flip-flops with D = 1 and an AND with 200 ps in the reset path.
.subckt ideal_pfd REF FB UP UPB DN DNB VDD VSS
Ain [REF FB] [dref dfb] pfd_adc
Ahi one pfd_one
Alo zero pfd_zero
Aup one dref zero rst dup dupb pfd_ff
Adn one dfb zero rst ddn ddnb pfd_ff
Arst [dup ddn] rst pfd_and
Aout [dup dupb ddn ddnb] [UP UPB DN DNB] pfd_dac
.model pfd_adc adc_bridge(in_low=0.7 in_high=1.1 rise_delay=1p fall_delay=1p)
.model pfd_one d_pullup
.model pfd_zero d_pulldown
.model pfd_ff d_dff(clk_delay=50p set_delay=50p reset_delay=50p rise_delay=10p fall_delay=10p)
.model pfd_and d_and(rise_delay=200p fall_delay=10p)
.model pfd_dac dac_bridge(out_low=0 out_high=1.8 t_rise=20p t_fall=20p)
.ends

* Charge pump: +Icp while UP, -Icp while DN, nothing while EN is low; Icp = 8 uA * (3 + k) with
* k = IC0 + 2*IC1 + 4*IC2 (the agreed code table); IB only loaded; the limiter (LIM) left out.
.subckt ideal_cp UP UPB DN DNB EN LIM IC0 IC1 IC2 IB VCTRL VDD VSS
Bcp VSS VCTRL I = 8u*(3 + sm(v(IC0,VSS)-0.9) + 2*sm(v(IC1,VSS)-0.9) + 4*sm(v(IC2,VSS)-0.9))
+ *(sm(v(UP,VSS)-0.9) - sm(v(DN,VSS)-0.9))*sm(v(EN,VSS)-0.9)
Rib VDD IB 10k
.ends

* Loop filter: the same R, C1 and C2 as blocks/lpf.spice, ideal.
.subckt ideal_lpf VCTRL VSS
R1 VCTRL nz 2.58k
C1 nz VSS 131p
C2 VCTRL VSS 5.45p
.ends

* Regulator: VREG = VCTRL; PRE ties VCTRL to VPRE.
.subckt ideal_reg VCTRL VREG PRE VPRE IB VDD VSS
Ereg VREG VSS VCTRL VSS 1
Spre VCTRL VPRE PRE VSS reg_sw
.model reg_sw sw(vt=0.9 vh=0.1 ron=1k roff=1e12)
Rib VDD IB 10k
.ends

* Ring: f = F0(band)*(1 + 1.5/V*(VREG - 1 V)); its phase, in cycles, integrates on a 1 nF node
* (held at 0 for the operating point, where it has no DC solution).
.subckt ideal_ring VREG OUT B0 B1 B2 VSS
Bf VSS ph I = 1e-9*(1.25e9 - 6e7*(sm(v(B0,VSS)-0.9) + 2*sm(v(B1,VSS)-0.9) + 4*sm(v(B2,VSS)-0.9)))*(1 + 1.5*(v(VREG,VSS) - 1))
Cph ph VSS 1n
.ic v(ph)=0
Bout OUT VSS V = v(VREG,VSS)*(0.5 + 0.5*tanh(20*sin(6.283185307*v(ph,VSS))))
.ends

* Level restorer: a comparator at IN's own mean (an RC of 10 ns, as the AC-coupled restorer sets
* its trip point), 1.8 V complementary outputs.
.subckt ideal_lvl IN CK CKB VDD VSS
Rav IN avg 10k
Cav avg VSS 1p
Bck CK VSS V = v(VDD,VSS)*(0.5 + 0.5*tanh(40*(v(IN,VSS) - v(avg,VSS))))
Bckb CKB VSS V = v(VDD,VSS) - v(CK,VSS)
.ends

* Divider by 20 only (N = 20, the loop bench's ratio): a ten-stage Johnson counter (divide by 2 x 10) on the rising edge of CK; the
* ratio pins are only loaded.
.subckt ideal_divider CK CKB RST N0 N1 N2 FB VDD VSS
Ain [CK RST] [dck drst] div_adc
Alo zero div_zero
A1 q10b dck zero drst q1 q1b div_ff
A2 q1 dck zero drst q2 q2b div_ff
A3 q2 dck zero drst q3 q3b div_ff
A4 q3 dck zero drst q4 q4b div_ff
A5 q4 dck zero drst q5 q5b div_ff
A6 q5 dck zero drst q6 q6b div_ff
A7 q6 dck zero drst q7 q7b div_ff
A8 q7 dck zero drst q8 q8b div_ff
A9 q8 dck zero drst q9 q9b div_ff
A10 q9 dck zero drst q10 q10b div_ff
Aout [q10] [FB] div_dac
.model div_adc adc_bridge(in_low=0.7 in_high=1.1 rise_delay=1p fall_delay=1p)
.model div_zero d_pulldown
.model div_ff d_dff(clk_delay=30p set_delay=30p reset_delay=30p rise_delay=10p fall_delay=10p)
.model div_dac dac_bridge(out_low=0 out_high=1.8 t_rise=30p t_fall=30p)
.ends

* Clock gate: OUT = CK while EN (and not RST); CLOSED is the opposite of the enable.
.subckt ideal_gate CK EN RST OUT CLOSED VDD VSS
Bout OUT VSS V = v(CK,VSS)*sm(v(EN,VSS)-0.9)*sm(0.9-v(RST,VSS))
Bcl CLOSED VSS V = v(VDD,VSS)*(1 - sm(v(EN,VSS)-0.9)*sm(0.9-v(RST,VSS)))
.ends

* Never-reset divide-by-4 of CK: two toggle flops.
.subckt ideal_ckdiv4 CK OUT VDD VSS
Ain [CK] [dck] c4_adc
Alo zero c4_zero
A1 q1b dck zero zero q1 q1b c4_ff
A2 q2b q1b zero zero q2 q2b c4_ff
Aout [q2] [OUT] c4_dac
.model c4_adc adc_bridge(in_low=0.7 in_high=1.1 rise_delay=1p fall_delay=1p)
.model c4_zero d_pulldown
.model c4_ff d_dff(clk_delay=30p set_delay=30p reset_delay=30p rise_delay=10p fall_delay=10p)
.model c4_dac dac_bridge(out_low=0 out_high=1.8 t_rise=30p t_fall=30p)
.ends

* Long-pulse flags: UPL = UP and UP delayed by about 1 ns (an RC into a comparator), DNL likewise.
.subckt ideal_pwflag UP DN UPL DNL VDD VSS
Ru UP ud 1k
Cu ud VSS 1.44p
Rd DN dd 1k
Cd dd VSS 1.44p
Bupl UPL VSS V = v(VDD,VSS)*sm(v(UP,VSS)-0.9)*sm(v(ud,VSS)-0.9)
Bdnl DNL VSS V = v(VDD,VSS)*sm(v(DN,VSS)-0.9)*sm(v(dd,VSS)-0.9)
.ends
