* unaring_pll: the whole PLL, every block wired as in the README's block diagram (a parent:
* no devices of its own; benches include it after the leaf blocks and blocks/divider.spice).
* REF         50 MHz reference in (1.8 V)
* CLK_OUT     the gated ADC clock out (drives the ADC's 100 fF)
* B0 B1 B2    band (1.8 V logic; code 0 fastest)      N0 N1 N2  ratio N = 2*(8 + n)
* IC0 IC1 IC2 pump current code (3 bits)               DIV_RST   divider reset, active high
* PRE         1 ties VCTRL to VPRE                     PHI       1 raises VPRE to its upper level
*                                                                (the band search's second count)
* CP_EN       1 runs the pump, 0 tristates it          LIM       1 (Locked) arms the pulse limiter
* GATE_EN     1 opens the clock gate                   GATE_RST  1 shuts the gate at once
* CLOSED      1 once the gate has shut                 FB UP DN  divider output and PFD outputs
* CK4         the ring's CK / 4 (never reset), the logic's ring-domain clock
* UPL DNL     1 while UP (DN) has been high for over about 1 ns: the lock detector's flags
* VCTRL VREG  loop-filter and ring-supply voltages, out for observation only
.subckt unaring_pll REF CLK_OUT B0 B1 B2 N0 N1 N2 IC0 IC1 IC2 DIV_RST PRE PHI CP_EN LIM GATE_EN
+ GATE_RST CLOSED FB UP DN CK4 UPL DNL VCTRL VREG VDD VSS
Xbias VDD VSS ibcp ibreg vpre PHI bias
Xpfd REF FB UP upb DN dnb VDD VSS pfd
Xpwf UP DN UPL DNL VDD VSS pwflag
Xcp UP upb DN dnb CP_EN LIM IC0 IC1 IC2 ibcp VCTRL VDD VSS cp
Xlpf VCTRL VSS lpf
Xreg VCTRL VREG PRE vpre ibreg VDD VSS reg
Xring VREG ro B0 B1 B2 VSS ring
Xlvl ro ck ckb VDD VSS lvl
Xdiv ck ckb DIV_RST N0 N1 N2 FB VDD VSS divider
Xck4 ck CK4 VDD VSS ckdiv4
Xgate ck GATE_EN GATE_RST CLK_OUT CLOSED VDD VSS gate
.ends
