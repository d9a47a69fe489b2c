* cp: current-steering charge pump with a replica amplifier and a pulse limiter (unaring)
* The source (PMOS, drain xp) and the sink (NMOS, drain xn) run all the time; switches steer
* each either into VCTRL or into the dummy node vd, which the replica amplifier holds at VCTRL,
* so the steered-off current sees the same voltage and no charge is shared when switching.
* Ports:
*   UP, UPB   in   1.8 V, complementary from pfd; UP = 1 sources Icp into VCTRL
*   DN, DNB   in   1.8 V, complementary from pfd; DN = 1 sinks Icp from VCTRL
*   EN        in   1.8 V logic, 1 = run; 0 = both source and sink steered to vd at once, whatever
*                  UP and DN do: VCTRL floats (tristate). The currents keep running into vd, so EN
*                  moves no bias node and its rise gives no wrong-sign current.
*   LIM       in   1.8 V logic, 1 = the pulse limiter is armed: an UP (DN) pulse longer than about
*                  2.5 ns is cut at the switch drivers (source or sink steered to vd) until UP (DN)
*                  falls, which re-arms it; 0 = no effect
*   IC0..IC2  in   1.8 V logic, Icp = (3 + k) x IB, k = IC0 + 2 IC1 + 4 IC2: 24 to 80 uA at tt
*   IB        in   bias: the pump's reference, 8 uA at tt (VDD/6 across 15 units of the filter's R,
*                  blocks/bias.spice), flows into this pin from a diode-connected PMOS to VDD in here
*                  (the bias block sinks it); every pump current is mirrored from it, so Icp*R is fixed
*   VCTRL     out  loop-filter node, pump output
*   VDD, VSS       1.8 V supply, ground
* Subunit: PMOS 8/2 um, NMOS 4/2 um, 4 uA each (half an IB); a unit of 8 uA is m=2. L = 2 um keeps
* the UP/DN mismatch within 5 % across VCTRL = 0.8 V .. VDD - 0.6 V. Multiples are m=.
* Supply current at tt: pump core 24 to 80 uA, replica 428 uA, limiters 32 uA, bias copies 16 uA.
.subckt cp UP UPB DN DNB EN LIM IC0 IC1 IC2 IB VCTRL VDD VSS
* ---- bias
XPB IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 m=2  ; IB diode: 2 subunits carry the 8 uA from the bias block
XPR vbn IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 m=2  ; 8 uA copy into the NMOS reference diode
XNB vbn vbn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 m=2  ; NMOS reference diode, 2 subunits
* ---- enable and code logic (static, minimum size): enb = not EN, en1 = EN buffered, icNb = not ICN
XI1n enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XI1p enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XI2n en1 enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15  ; drives four driver gates
XI2p en1 enb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XK0n ic0b IC0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XK0p ic0b IC0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XK1n ic1b IC1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XK1p ic1b IC1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XK2n ic2b IC2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XK2p ic2b IC2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* ---- group gate selectors: a transmission gate passes the bias line when the bit is 1, a clamp
* holds the gate at its rail (device off) when it is 0; minimum size: no DC current
XSp1n IB IC0 gp1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15  ; IC0 group, PMOS gates
XSp1p IB ic0b gp1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XSp1c gp1 IC0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XSn1n vbn IC0 gn1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15  ; IC0 group, NMOS gates
XSn1p vbn ic0b gn1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XSn1c gn1 ic0b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSp2n IB IC1 gp2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15  ; IC1 group
XSp2p IB ic1b gp2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XSp2c gp2 IC1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XSn2n vbn IC1 gn2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSn2p vbn ic1b gn2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XSn2c gn2 ic1b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSp3n IB IC2 gp3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15  ; IC2 group
XSp3p IB ic2b gp3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XSp3c gp3 IC2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XSn3n vbn IC2 gn3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSn3p vbn ic2b gn3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XSn3c gn3 ic2b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* ---- source (into xp) and sink (from xn): base 6 subunits (3 units, always on) + 2 + 4 + 8
XP0 xp IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 m=6  ; base, 24 uA
XP1 xp gp1 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 m=2  ; IC0, 8 uA
XP2 xp gp2 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 m=4  ; IC1, 16 uA
XP3 xp gp3 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 m=8  ; IC2, 32 uA
XN0 xn vbn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 m=6  ; base, 24 uA
XN1 xn gn1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 m=2  ; IC0
XN2 xn gn2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 m=4  ; IC1
XN3 xn gn3 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 m=8  ; IC2
* ---- pulse limiter, one per side. A 16 uA copy of IB (so VDD/R, as the pump) runs all the time, steered
* into ru while UP and LIM are both 1 and to VSS otherwise (a switched source dumped its channel charge
* into ru at the start: cuts at 1 ns). ru (about 35 fF: a gate-oxide capacitor and the nodes' own)
* crossing the inverter's threshold (about VDD/2) cuts the source at its drivers: the time is about
* R * Cox, R +-14 % and tox +-4 % over corners (a MIM capacitor, +-11 %, spread the cuts 1.5 to 3.35 ns).
* UP or LIM low discharges ru at once: the end of the pulse re-arms it.
XLUn ulb UP lu VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15  ; ulb = NAND(UP, LIM)
XLUm lu LIM VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XLUp ulb UP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XLUq ulb LIM VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XLUo ul ulb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15  ; ul = AND(UP, LIM)
XLUv ul ulb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XLUi lsu IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 m=4  ; ramp current, 4 subunits: 16 uA
XLUs ru ulb lsu VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15  ; steered into ru while UP and LIM
XLUt VSS ul lsu VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15  ; steered to VSS otherwise
XLUr ru ulb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15  ; ramp reset
XLUc ru VDD ru VSS sky130_fd_pr__nfet_01v8 w=2 l=1.2  ; ramp capacitor, gate oxide (about 20 fF): tox moves 4 % over corners, MIM 11 %
XLU1n rub ru VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15  ; detector: rub = not ru
XLU1p rub ru VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XLU2n cu rub VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15  ; cu = cut the source
XLU2p cu rub VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XLDn dlb DN ld VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15  ; dlb = NAND(DN, LIM)
XLDm ld LIM VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XLDp dlb DN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XLDq dlb LIM VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XLDo dl dlb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15  ; dl = AND(DN, LIM)
XLDv dl dlb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XLDi lsd IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 m=4  ; ramp current, 16 uA
XLDs rd dlb lsd VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15  ; steered into rd while DN and LIM
XLDt VSS dl lsd VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15  ; steered to VSS otherwise
XLDr rd dlb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15  ; ramp reset
XLDc rd VDD rd VSS sky130_fd_pr__nfet_01v8 w=2 l=1.2  ; ramp capacitor
XLD1n rdb rd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15  ; rdb = not rd
XLD1p rdb rd VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XLD2n cd rdb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15  ; cd = cut the sink
XLD2p cd rdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* ---- switch drivers, EN and the limiter folded in, one stage each from the aligned UP/UPB
* (DN/DNB) pair: spv = NAND3(UP, en1, rub) (low: source to VCTRL); spd = NOR3(UPB, enb, cu) (low:
* source to vd); snv = NOR3(DNB, enb, cd) (high: sink from VCTRL); snd = NAND3(DN, en1, rdb)
* (high: sink from vd). The pulse input (UP, UPB, DN, DNB) sits next to the output in each stack, the
* static ones (EN, cut) behind it. Make before break: each driver's edge that turns its switch on is
* strong and the edge that turns it off is the old weak one, so one switch of a pair is on before the
* other goes off. With both off for 50 ps (equal edges), the current source charged xp (xn) by 60 to
* 130 mV, which then settled back through VCTRL for 150 to 300 ps: a short pulse delivered a charge that
* grew faster than Icp x width (the pump alone gave 1.1 to 1.7 x Icp per ps of width at 200 to 300 ps).
XG1a spv UP g1a VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.15  ; spv's fall turns the source to VCTRL on: strong, 3 x 3.0 um in series
XG1b g1a en1 g1b VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.15
XG1c g1b rub VSS VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.15
XG1d spv UP VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15  ; spv's rise turns it off: 1.0 um, weak (later)
XG1e spv en1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XG1f spv rub VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XG2a spd UPB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15  ; spd's fall turns the source to vd on: 1.0 um, strong
XG2b spd enb VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XG2c spd cu VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XG2d spd UPB g2a VDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.15  ; spd's rise turns it off: 3 x 3.0 um in series, weak (later)
XG2e g2a enb g2b VDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.15
XG2f g2b cu VDD VDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.15
XG3a snv DNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15  ; snv's fall turns the sink from VCTRL off: 0.5 um, weak (later)
XG3b snv enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XG3c snv cd VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XG3d snv DNB g3a VDD sky130_fd_pr__pfet_01v8 w=9.0 l=0.15  ; snv's rise turns it on: 3 x 9.0 um in series, strong (6.0: the sink gave 1.15 x Icp per ps at code 0, ss_cold)
XG3e g3a enb g3b VDD sky130_fd_pr__pfet_01v8 w=9.0 l=0.15
XG3f g3b cd VDD VDD sky130_fd_pr__pfet_01v8 w=9.0 l=0.15
XG4a snd DN g4a VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15  ; snd's fall turns the sink from vd off: 3 x 1.5 um in series, weak (later)
XG4b g4a en1 g4b VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
XG4c g4b rdb VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
XG4d snd DN VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15  ; snd's rise turns it on: 2.0 um, strong
XG4e snd en1 VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
XG4f snd rdb VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
* ---- steering switches, minimum L for the least charge injection. PMOS 8 um; NMOS lvt 12 um: a standard
* NMOS 4 um with its source near VCTRL (1 V) had 0.1 to 0.2 V of overdrive, dropped 125 mV at 40 uA and
* let xn settle in 200 ps after each switching (the sink's charge grew 1.7 x Icp per ps of width); an lvt
* 8 um dropped 30 mV but still left 1.2 x Icp per ps near lock at code 0, ss_cold; 12 um, 1.05. The VCTRL-side drains carry their junctions (ad, pd), which are the pump's share of the
* node's leakage; off, their gates sit a full VCTRL beyond the source (the lvt too is then far off).
XWpv VCTRL spv xp VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 pd=16.58 as=2.32 ps=16.58
XWpd vd spd xp VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 pd=16.58 as=2.32 ps=16.58
XWnv VCTRL snv xn VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 pd=24.58 as=3.48 ps=24.58
XWnd vd snd xn VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 pd=24.58 as=3.48 ps=24.58
* ---- replica amplifier, vd = VCTRL: a one-stage amplifier drives the gate g of a native NMOS source
* follower that is the output. The follower's own transconductance (about 4 mS) holds vd at once when a
* one-sided pulse starts and the dummy branch gains or loses Icp; the amplifier then trims the error.
* Drive: the follower sources as g rises (well over 160 uA) and the 300 uA bias sinks, so vd is driven
* both ways with at least twice the largest Icp (240 uA at ss). Static current 428 uA at tt.
XT tail vbn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 m=32  ; tail 128 uA (32 subunits): gm for a fast trim (a 64 uA tail left 28 mV at ss)
XM1 dm VCTRL tail VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1  ; pair, VCTRL side (mirror diode); lvt keeps the tail in saturation at VCTRL = 0.8 V; L = 1 for gain
XM2 g vd tail VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1  ; pair, vd side (output g): g rises when vd is below VCTRL
XL1 dm dm VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1  ; mirror diode, lvt: dm near 1 V keeps M1 saturated at the window's top (standard Vt left it at 0.6 V)
XL2 g dm VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1  ; mirror output
XF VDD g vd VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 m=9  ; follower, native (Vgs -0.25 V at ff_hot to +0.05 V at ss_cold): g near vd sits mid-range at every corner (an lvt's g = vd + 0.6 V ran out of headroom at ss_cold)
XS vd vbn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 m=75  ; follower bias and sink, 75 subunits: 300 uA at tt (240 uA at ss)
XCg g VCTRL sky130_fd_pr__cap_mim_m3_1 w=5 l=5  ; about 55 fF on g: damps the loop (without it, it rings at about 1 GHz); to VCTRL, not VSS, so g also follows VCTRL's slew at once (1 to 2 mV less lag)
XCd vd VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22  ; vd reservoir, about 1 pF: the switching edges' charge
* ---- wire loads (plan: >= 5 fF on switching nets, >= 2 fF elsewhere)
Cw1 vbn VSS 2f
Cw2 enb VSS 2f
Cw3 en1 VSS 2f
Cw4 ic0b VSS 2f
Cw5 ic1b VSS 2f
Cw6 ic2b VSS 2f
Cw7 gp1 VSS 2f
Cw8 gp2 VSS 2f
Cw9 gp3 VSS 2f
Cw10 gn1 VSS 2f
Cw11 gn2 VSS 2f
Cw12 gn3 VSS 2f
Cw13 xp VSS 5f
Cw14 xn VSS 5f
Cw15 spv VSS 5f
Cw16 spd VSS 5f
Cw17 snv VSS 5f
Cw18 snd VSS 5f
Cw19 g1a VSS 2f
Cw20 g1b VSS 2f
Cw21 g2a VSS 2f
Cw22 g2b VSS 2f
Cw23 g3a VSS 2f
Cw24 g3b VSS 2f
Cw25 g4a VSS 2f
Cw26 g4b VSS 2f
Cw27 ulb VSS 5f
Cw28 lu VSS 2f
Cw29 lsu VSS 2f
Cw30 ru VSS 5f
Cw31 rub VSS 5f
Cw32 cu VSS 5f
Cw33 dlb VSS 5f
Cw34 ld VSS 2f
Cw35 lsd VSS 2f
Cw36 rd VSS 5f
Cw37 rdb VSS 5f
Cw38 cd VSS 5f
Cw39 tail VSS 2f
Cw40 dm VSS 2f
Cw41 g VSS 2f
Cw43 vd VSS 5f
Cw44 VCTRL VSS 5f
Cw45 IB VSS 2f
Cw46 ul VSS 2f
Cw47 dl VSS 2f
.ends cp
