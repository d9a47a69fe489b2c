* cp: current-steering charge pump with a replica (unity-gain) amplifier (unaring)
* The source (PMOS, drain xp) and the sink (NMOS, drain xn) run all the time; switches steer
* each either into VCTRL or into the dummy node vd, which the replica amplifier holds at VCTRL,
* so the steered-off current sees the same voltage and no charge is shared when switching.
* Ports:
*   UP, UPB   in   1.8 V, complementary from pfd; UP = 1 sources Icp into VCTRL
*   DN, DNB   in   1.8 V, complementary from pfd; DN = 1 sinks Icp from VCTRL
*   EN        in   1.8 V logic, 1 = run; 0 = source and sink off and both steered to vd:
*                  VCTRL floats (tristate, only junction leakage)
*   IC0, IC1  in   1.8 V logic, Icp = (3 + IC0 + 2*IC1) x 13.3 uA: 40, 53, 67, 80 uA
*   IB        in   bias: 10 uA flows into this pin from a diode-connected PMOS to VDD in here
*                  (the bias block sinks it); every pump current is mirrored from it
*   VCTRL     out  loop-filter node, pump output
*   VDD, VSS       1.8 V supply, ground
* Unit device: PMOS 8/2 um (3.33 uA, Vov about 0.15 V), NMOS 4/2 um (3.33 uA); L = 2 um keeps
* the UP/DN mismatch within 5 % across VCTRL = 0.8 V .. VDD - 0.6 V. Multiples are m=.
* LIM, IC2: interim ports (not yet connected inside): the limiter and the third code bit come next
.subckt cp UP UPB DN DNB EN LIM IC0 IC1 IC2 IB VCTRL VDD VSS
* ---- bias
* IB diode: 3 units carry the 10 uA from the bias block
XPB IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 m=3
* 10 uA copy into the NMOS reference diode
XPR vbn IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 m=3
* NMOS reference diode; 4.08 um (2 % wider than a unit) centres the UP/DN mismatch, which
* otherwise leans 2 % to DN (its copy leg and the sinks work at a larger Vds than the diode)
XNB vbn vbn VSS VSS sky130_fd_pr__nfet_01v8 w=4.08 l=2 m=3
* ---- enable and code logic (static): enb = not EN, en1 = EN buffered
XI1n enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XI1p enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XI2n en1 enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XI2p en1 enb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* e0b = NAND(EN, IC0), e0 = not e0b (minimum size: static)
XA0a e0b en1 a0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XA0b a0 IC0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XA0c e0b en1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XA0d e0b IC0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XA0n e0 e0b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XA0p e0 e0b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* e1b = NAND(EN, IC1), e1 = not e1b
XA1a e1b en1 a1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XA1b a1 IC1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XA1c e1b en1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XA1d e1b IC1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XA1n e1 e1b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XA1p e1 e1b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* ---- group gate selectors: a transmission gate passes the bias line when the group is on,
* a clamp holds the gate at its rail (device off) when it is not; minimum size: no DC current
* base group (40 uA), on with EN
XSp0n IB en1 gp0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSp0p IB enb gp0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XSp0c gp0 en1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XSn0n vbn en1 gn0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSn0p vbn enb gn0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XSn0c gn0 enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* IC0 group (13.3 uA), on with EN and IC0
XSp1n IB e0 gp1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSp1p IB e0b gp1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XSp1c gp1 e0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XSn1n vbn e0 gn1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSn1p vbn e0b gn1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XSn1c gn1 e0b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* IC1 group (26.7 uA), on with EN and IC1
XSp2n IB e1 gp2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSp2p IB e1b gp2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XSp2c gp2 e1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XSn2n vbn e1 gn2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSn2p vbn e1b gn2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XSn2c gn2 e1b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* ---- source (into xp) and sink (from xn): 12 + 4 + 8 units of 3.33 uA (1:4 of the IB diode)
XP0 xp gp0 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 m=12
XP1 xp gp1 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 m=4
XP2 xp gp2 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 m=8
XN0 xn gn0 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 m=12
XN1 xn gn1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 m=4
XN2 xn gn2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 m=8
* ---- switch drivers, EN folded in: spv = NAND(UP,EN) (low: source to VCTRL),
* spd = NOR(UPB,ENB) (low: source to vd), snv = NOR(DNB,ENB) (high: sink from VCTRL),
* snd = NAND(DN,EN) (high: sink from vd). One stage each from the aligned UP/UPB (DN/DNB) pair;
* NAND 1.0 um, NOR 2.0 um series PMOS for similar edges into the switch gates
XG1a spv UP g1 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XG1b g1 en1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XG1c spv UP VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XG1d spv en1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XG2a spd UPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XG2b spd enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XG2c spd enb g2 VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
XG2d g2 UPB VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
XG3a snv DNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XG3b snv enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XG3c snv enb g3 VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
XG3d g3 DNB VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
XG4a snd DN g4 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XG4b g4 en1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XG4c snd DN VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XG4d snd en1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
* ---- steering switches: PMOS 4 um drops < 60 mV at 80 uA (headroom 0.6 V at ss);
* NMOS 2 um likewise; minimum L for the least charge injection
XWpv VCTRL spv xp VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15
XWpd vd spd xp VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15
XWnv VCTRL snv xn VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
XWnd vd snd xn VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
* ---- replica amplifier: 5T OTA as a unity-gain follower, vd = VCTRL
* tail 20 uA (6 units from vbn); it can source/sink the dummy branch's difference current
XT tail vbn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 m=6
* input pair nfet_01v8_lvt 4/0.5: low Vt keeps the tail in saturation at VCTRL = 0.8 V
XM1 o1 VCTRL tail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
XM2 vd vd tail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
* mirror load 2/1: long enough for a few mV of systematic offset
XL1 o1 o1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1
XL2 vd o1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1
* vd reservoir, about 0.8 pF: holds vd while one side is steered to VCTRL (80 uA for 200 ps:
* 20 mV) and sets the follower's dominant pole
XCd vd VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* ---- wire loads (plan: >= 5 fF on switching nets, >= 2 fF elsewhere)
Cw1 vbn VSS 2f
Cw2 enb VSS 2f
Cw3 en1 VSS 2f
Cw4 e0b VSS 2f
Cw5 e0 VSS 2f
Cw6 e1b VSS 2f
Cw7 e1 VSS 2f
Cw8 a0 VSS 2f
Cw9 a1 VSS 2f
Cw10 gp0 VSS 2f
Cw11 gp1 VSS 2f
Cw12 gp2 VSS 2f
Cw13 gn0 VSS 2f
Cw14 gn1 VSS 2f
Cw15 gn2 VSS 2f
Cw16 xp VSS 5f
Cw17 xn VSS 5f
Cw18 spv VSS 5f
Cw19 spd VSS 5f
Cw20 snv VSS 5f
Cw21 snd VSS 5f
Cw22 g1 VSS 5f
Cw23 g2 VSS 5f
Cw24 g3 VSS 5f
Cw25 g4 VSS 5f
Cw26 tail VSS 2f
Cw27 o1 VSS 2f
Cw28 vd VSS 5f
Cw29 VCTRL VSS 5f
Cw30 IB VSS 2f
.ends
