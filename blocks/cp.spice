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
*   LIM       in   1.8 V logic, 1 = the one-sided limiter is armed: a side that runs alone (UP high
*                  while DN is low, or the reverse) is cut at the switch drivers after 0.4 to 0.7 ns
*                  of charge over Icp (pump bench: cut_up_ns, cut_dn_ns); from then on until the PFD resets
*                  both the source and the sink are steered to vd, so the other side's rise adds
*                  nothing (in charge the same as both running and cancelling). A pair whose other
*                  side rises before the cut passes whole. The PFD's UP and DN are not cut. 0 = no
*                  effect
*   IC0..IC2  in   1.8 V logic, Icp = (3 + k) x IB, k = IC0 + 2 IC1 + 4 IC2: 24 to 80 uA at tt
*   IB        in   bias: the pump's reference, 8 uA at tt (VDD/6 across 15 units of the filter's R,
*                  blocks/bias.spice), flows into this pin from a diode-connected PMOS to VDD in here
*                  (the bias block sinks it); every pump current is mirrored from it, so Icp*R is fixed
*   VCTRL     out  loop-filter node, pump output
*   VDD, VSS       1.8 V supply, ground
* Subunit: PMOS 8/2 um, NMOS 4/2 um, 4 uA each (half an IB); a unit of 8 uA is m=2. L = 2 um keeps
* the UP/DN mismatch within 5 % across VCTRL = 0.8 V .. VDD - 0.6 V. Multiples are m=.
* Supply current at tt: pump core 24 to 80 uA, replica 428 uA, limiter ramps 120 uA, bias copies 16 uA.
.subckt cp UP UPB DN DNB EN LIM IC0 IC1 IC2 IB VCTRL VDD VSS
* ---- bias
XPB IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; IB diode: 2 subunits carry the 8 uA from the bias block
XPR vbn IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; 8 uA copy into the NMOS reference diode
XNB vbn vbn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; NMOS reference diode, 2 subunits
* ---- enable and code logic (static, minimum size): enb = not EN, en1 = EN buffered, icNb = not ICN
XI1n enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI1p enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI2n en1 enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; drives four driver gates
XI2p en1 enb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XK0n ic0b IC0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK0p ic0b IC0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XK1n ic1b IC1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK1p ic1b IC1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XK2n ic2b IC2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK2p ic2b IC2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* ---- group gate selectors: a transmission gate passes the bias line when the bit is 1, a clamp
* holds the gate at its rail (device off) when it is 0; minimum size: no DC current
XSp1n IB IC0 gp1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; IC0 group, PMOS gates
XSp1p IB ic0b gp1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSp1c gp1 IC0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSn1n vbn IC0 gn1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; IC0 group, NMOS gates
XSn1p vbn ic0b gn1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSn1c gn1 ic0b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSp2n IB IC1 gp2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; IC1 group
XSp2p IB ic1b gp2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSp2c gp2 IC1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSn2n vbn IC1 gn2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSn2p vbn ic1b gn2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSn2c gn2 ic1b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSp3n IB IC2 gp3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; IC2 group
XSp3p IB ic2b gp3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSp3c gp3 IC2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSn3n vbn IC2 gn3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSn3p vbn ic2b gn3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSn3c gn3 ic2b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- source (into xp) and sink (from xn): base 6 subunits (3 units, always on) + 2 + 4 + 8
XP0 xp IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 m=6 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; base, 24 uA
XP1 xp gp1 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; IC0, 8 uA
XP2 xp gp2 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; IC1, 16 uA
XP3 xp gp3 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 m=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; IC2, 32 uA
XN0 xn vbn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 m=6 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; base, 24 uA
XN1 xn gn1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; IC0
XN2 xn gn2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; IC1
XN3 xn gn3 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; IC2
* ---- one-sided limiter. Each side has a ramp (ru for the source, rd for the sink) that runs only while
* its side is on alone with LIM high: a copy of IB (VDD/R, as the pump's currents) charges the node's
* own capacitance (the detector's gate, the switches' junctions and 5 fF of wiring, about 12 fF), and
* its crossing of the detector's threshold (an NMOS-skewed inverter, near Vtn: the copy is still
* saturated there, where it was not at VDD/2) raises cut. The time is the gates' (UP to the ramp's
* start, the detector, cut and ok, the drivers) plus about C * Vtn / (k VDD / R). The ramp stops when
* the other side rises and holds its charge (it is emptied only when its own side falls, or LIM is
* low): a ramp stopped below the threshold leaves both sides running, one past it holds the cut to the
* PFD's reset, and a small feedback PMOS completes a crossing once begun (without it a ramp stopped at
* the threshold held the drivers half way: -15 % of charge at 0.15 ns at ff). cut acts on both sides'
* drivers, so a lagging side that rises after the cut is steered to vd too: the charge rises with the
* one-sided time up to the cut and then stays. The designs tried before this one (a cut released when
* the other side rose, four-input drivers) and why each was not kept are in doc/failures.md, the hold's
* section. Ramps of 15 subunits each, 60 uA at tt: a faster ramp cuts earlier, into the short pairs
* near lock. The cut falls at 0.39 ns of charge at ff and 0.67 at ss; a 0.15 ns pair reads within
* 3.8 % of its charge with the limiter off (ss_cold, code 0; 1.7 % at ff), and at 0.25 ns the
* limiter's pass row is not met at ff and ff_hot (pending, limiter_pass) (cut_min_ns, cut_max_ns,
* pass_*_150ps_*: pump bench in the CI check of c911fa0).
XLIn limb LIM VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; limb = not LIM
XLIp limb LIM VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLUa ulb UP lua VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; ulb = NAND3(UP, DNB, LIM): low while UP runs alone, armed
XLUb lua DNB lub VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLUm lub LIM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLUp ulb UP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLUq ulb DNB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLUr ulb LIM VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLUo ul ulb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; ul = not ulb
XLUv ul ulb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLUi lsu IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 m=15 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; ramp current: 15 PMOS subunits, 60 uA at tt
XLUs ru ulb lsu VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; into ru while UP runs alone
XLUt VSS ul lsu VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; to VSS otherwise: the copy runs all the time
XLUz ru UPB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; ru emptied while UP is low
XLUy ru limb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; and while LIM is low
XLUw ru rub VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; feedback: a crossing, once begun, completes, so a ramp stopped near the threshold does not hold the detector half way
XLU1n rub ru VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; detector: rub = not ru, threshold near Vtn
XLU1p rub ru VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLDa dlb DN lda VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; dlb = NAND3(DN, UPB, LIM): low while DN runs alone, armed
XLDb lda UPB ldb VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLDm ldb LIM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLDp dlb DN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLDq dlb UPB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLDr dlb LIM VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLDo dl dlb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; dl = not dlb
XLDv dl dlb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLDi lsd IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 m=15 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; ramp current: 15 PMOS subunits, 60 uA at tt
XLDs rd dlb lsd VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; into rd while DN runs alone
XLDt VSS dl lsd VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; to VSS otherwise
XLDz rd DNB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; rd emptied while DN is low
XLDy rd limb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; and while LIM is low
XLDw rd rdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; feedback, as ru's
XLD1n rdb rd VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; detector: rdb = not rd, threshold near Vtn
XLD1p rdb rd VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLCa cut rub lca VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; cut = NAND(rub, rdb): either ramp past its threshold
XLCb lca rdb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLCp cut rub VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; cut's rise drives the drivers' cut devices (12 + 5 um PMOS, 1 + 1.5 um NMOS): 3 um, scaled with them (2 um, with ok's inverter at 1.5 / 3 um: the cut 0.740 ns at ss, against 0.674 now)
XLCq cut rdb VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XLKn ok cut VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  ; ok = not cut; 2.5 / 5 um for the 5 um ok device in spv's stack, scaled with cut's pull-ups (above)
XLKp ok cut VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* ---- switch drivers, EN and the cut folded in, one stage each from the aligned UP/UPB (DN/DNB) pair:
* spv = NAND3(UP, en1, ok) (low: source to VCTRL); spd = NOR3(UPB, enb, cut) (low: source to vd);
* snv = NOR3(DNB, enb, cut) (high: sink from VCTRL); snd = NAND3(DN, en1, ok) (high: sink from vd).
* The pulse input (UP, UPB, DN, DNB) sits next to the output in each stack, the static ones (EN, the cut)
* behind it. Make before break: each driver's edge that turns its switch on is strong and the edge that
* turns it off is weak, so one switch of a pair is on before the other goes off. With both off for 50 ps
* (equal edges), the current source charged xp (xn) by 60 to 130 mV, which then settled back through
* VCTRL for 150 to 300 ps: a short pulse delivered a charge that grew faster than Icp x width (the pump
* alone gave 1.1 to 1.7 x Icp per ps of width at 200 to 300 ps). At a cut the sink's VCTRL switch goes
* off from cut and its vd switch comes on a stage later from ok (xn, left off for a stage, settles into
* vd, not VCTRL); the source's vd switch comes on from cut and its VCTRL switch goes off from ok.
XG1a spv UP g1a VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58  ; spv's fall turns the source to VCTRL on: strong, 3 x 5.0 um in series (3.0: xp settled later, gain near lock 1.163 against 1.146 at ss, code 7)
XG1b g1a en1 g1b VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XG1c g1b ok VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XG1d spv UP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  ; spv's rise turns it off at the pulse's end: 0.6 um, weak (later; 1.0 with snv's 0.42 / 0.45 moved the offset at ss_cold, code 0, 25 ps further down)
XG1e spv en1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG1f spv ok VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  ; at a cut: a stage after the vd switch; 2.5 um for spv's 5 um pull-down drains (1.5 um: the source's cut 0.758 ns at ss, 0.738 with 2.5)
XG2a spd UPB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; spd's fall turns the source to vd on: 1.0 um, strong
XG2b spd enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG2c spd cut VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG2d spd UPB g2a VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58  ; spd's rise turns it off: 3 x 5.0 um in series, weaker than spv's fall (later); 3.0 um left xp's step to settle through VCTRL at the pulse's end: gain near lock 1.142 at ff_hot, code 0 (1.116 now)
XG2e g2a enb g2b VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XG2f g2b cut VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XG3a snv DNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; snv's fall turns the sink from VCTRL off at the pulse's end: 0.42 / 0.15 um, weak (later); with snv's 9 um pull-up it was 0.42 / 0.45 (0.5 / 0.15 then gave 1.24 at ss), with the 12 um pull-up 0.42 / 0.45 read 1.179 at ss, code 7, and 0.42 / 0.3 1.163
XG3b snv enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XG3c snv cut VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  ; at a cut: at once; 1.5 um for the 12 um pull-up's drain on snv (1.0 um: the sink's cut 0.728 ns at ss, 0.696 with 1.5)
XG3d snv DNB g3a VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  ; snv's rise turns it on: 3 x 12 um in series, strong: with 9 um snv neared VDD 250 ps after DN rose, xn followed it and recharged through VCTRL, so the sink still ran at 1.2 to 1.8 x Icp when the lagging pulse ended (gain near lock 1.295 at ss_cold, code 0; 1.052 with 12 um; 6.0 um: 1.15 x Icp per ps at code 0, ss_cold)
XG3e g3a enb g3b VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XG3f g3b cut VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XG4a snd DN g4a VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  ; snd's fall turns the sink from vd off: 3 x 2.5 um in series, weak (later; 1.5 um: the gain near lock 1.24 at ss, code 0, with the junction areas)
XG4b g4a en1 g4b VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XG4c g4b ok VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XG4d snd DN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; snd's rise turns it on: 2.0 um, strong
XG4e snd en1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG4f snd ok VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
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
XT tail vbn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 m=32 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; tail 128 uA (32 subunits): gm for a fast trim (a 64 uA tail left 28 mV at ss)
XM1 dm VCTRL tail VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; pair, VCTRL side (mirror diode); lvt keeps the tail in saturation at VCTRL = 0.8 V; L = 1 for gain
XM2 g vd tail VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; pair, vd side (output g): g rises when vd is below VCTRL
XL1 dm dm VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; mirror diode, lvt: dm near 1 V keeps M1 saturated at the window's top (standard Vt left it at 0.6 V)
XL2 g dm VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; mirror output
XF VDD g vd VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 m=9 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; follower, native (Vgs -0.25 V at ff_hot to +0.05 V at ss_cold): g near vd sits mid-range at every corner (an lvt's g = vd + 0.6 V ran out of headroom at ss_cold)
XS vd vbn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 m=75 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; follower bias and sink, 75 subunits: 300 uA at tt (240 uA at ss)
XCg g VCTRL sky130_fd_pr__cap_mim_m3_1 w=5 l=5  ; about 55 fF on g: damps the loop (without it, it rings at about 1 GHz); to VCTRL, not VSS, so g also follows VCTRL's slew at once (1 to 2 mV less lag)
XCd vd VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22  ; vd reservoir, about 1 pF: the switching edges' charge
* ---- wire loads (the project's rule: >= 5 fF on switching nets, >= 2 fF elsewhere)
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
Cw15 tail VSS 2f
Cw16 dm VSS 2f
Cw17 g VSS 2f
Cw18 vd VSS 5f
Cw19 VCTRL VSS 5f
Cw20 IB VSS 2f
Cw21 spv VSS 5f
Cw22 spd VSS 5f
Cw23 snv VSS 5f
Cw24 snd VSS 5f
Cw25 g1a VSS 2f
Cw26 g1b VSS 2f
Cw27 g2a VSS 2f
Cw28 g2b VSS 2f
Cw29 g3a VSS 2f
Cw30 g3b VSS 2f
Cw31 g4a VSS 2f
Cw32 g4b VSS 2f
Cw33 limb VSS 2f
Cw34 ulb VSS 5f
Cw35 lua VSS 2f
Cw36 lub VSS 2f
Cw37 ul VSS 5f
Cw38 lsu VSS 2f
Cw39 ru VSS 5f
Cw40 rub VSS 5f
Cw41 dlb VSS 5f
Cw42 lda VSS 2f
Cw43 ldb VSS 2f
Cw44 dl VSS 5f
Cw45 lsd VSS 2f
Cw46 rd VSS 5f
Cw47 rdb VSS 5f
Cw48 cut VSS 5f
Cw49 ok VSS 5f
Cw50 lca VSS 2f
.ends cp
