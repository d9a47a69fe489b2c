leak bench: the leakage of everything on VCTRL across the window, the pump tristated
* What holds VCTRL while the pump is off (a lost reference: the controller drops cp_en with the
* limiter armed, and the PFD holds DN) is the node alone. This deck puts on it every device that
* touches it in the PLL (blocks/unaring_pll.spice: cp, lpf and reg are the only blocks on VCTRL), each
* as it sits there, and reads the current that an ideal source needs to hold VCTRL at each point of
* the window:
*   cp   EN = 0, LIM = 1, DN held: the two off switches' drains (XWpv, XWnv: junctions and channels,
*        with xp and xn behind them carrying the steered current into vd), the replica amplifier's
*        input (XM1's gate) and its damping capacitor XCg; its reference from its own bias block.
*        With EN low the drivers hold both VCTRL switches off whatever UP, DN and LIM do
*        (spv = NAND3(UP, en1, ok) high, snv = NOR3(DNB, enb, cut) low), so the code is what moves
*        their leakage: code 7 steers the most current through the vd switches (the most drop from xp
*        and xn to VCTRL across the off switches), code 0 the least; a copy each
*   lpf  the filter: R (res_high_po: poly over field oxide, which the kit models as resistance and
*        plate capacitance, no junction) and the MIM capacitors C1 and C2 (capacitance only in the
*        kit); in the deck, so that any DC path the netlist gives them is read
*   reg  PRE = 0: the OTA's input (XA2), the clamp's steering pair (XS1), the preset follower's
*        feedback input (XP2) and the preset T-switch's VCTRL side (XS2N, XS2P, its middle held at
*        VREG); VREG loaded by 0.5 mA for the ring, so that it sits near VCTRL as in lock
* VCTRL swept over the window, 0.8 V to VDD - 0.6 V, in five steps. Under the kit's HSPICE
* compatibility (signoff's start-up file) a .dc sweep solves each point from scratch with gmin
* stepping: two copies and six points keep the deck to seconds.
* Figures (.meas dc; -i(vmK) is the current that copy K's devices put onto VCTRL, A):
*   lk<K>_hi, lk<K>_lo   its largest and least value over the window
*   leak_na              the largest magnitude over both copies and the window, nA
* signoff supplies the models, .temp, the vdd parameter and the bias, cp, lpf and reg cells.

Vdd vdd 0 {vdd}
Vlo lo 0 0
Vhi hi 0 {vdd}
Vc vc 0 0.8

* 1: DN held, LIM = 1, EN = 0, code 7
Xb1 vdd 0 ibcp1 ibr1 vpre1 lo bias
Xcp1 lo hi hi lo lo hi hi hi hi ibcp1 n1 vdd 0 cp
Xlpf1 n1 0 lpf
Xreg1 n1 vreg1 lo vpre1 ibr1 vdd 0 reg
Ir1 vreg1 0 0.5m
Vm1 vc n1 0

* 2: DN held, LIM = 1, EN = 0, code 0
Xb2 vdd 0 ibcp2 ibr2 vpre2 lo bias
Xcp2 lo hi hi lo lo hi lo lo lo ibcp2 n2 vdd 0 cp
Xlpf2 n2 0 lpf
Xreg2 n2 vreg2 lo vpre2 ibr2 vdd 0 reg
Ir2 vreg2 0 0.5m
Vm2 vc n2 0

* the default gmin (1e-12 S across every junction) would read as pA of leakage of its own
.option gmin=1e-15
.dc Vc 0.8 {vdd-0.6+1e-4} {(vdd-1.4)/5}

.meas dc lk1_hi MAX par('-i(vm1)')
.meas dc lk1_lo MIN par('-i(vm1)')
.meas dc lk2_hi MAX par('-i(vm2)')
.meas dc lk2_lo MIN par('-i(vm2)')
.meas dc leak_na PARAM='max(max(abs(lk1_hi),abs(lk1_lo)),max(abs(lk2_hi),abs(lk2_lo)))*1e9'
.end
