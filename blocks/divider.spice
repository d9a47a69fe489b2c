* divider: programmable divider, N = 2*(8 + n), n = N0 + 2*N1 + 4*N2 (16 to 30, even).
* div2 (DCVSL) -> div23_dcvsl -> div23_c2mos -> div23_c2mos (last cell's MI tied high).
* Holds no devices, only the wire loads of its own nets; decks include the four block files.
* CK, CKB  : complementary 1.8 V input clock from the level restorer, 0.8 GHz up to the ring's clamp
*            frequency; the divider bench counts every ratio 10 % above that (1.68 GHz at ss to
*            3.22 GHz at ff, through the restorer) and finds 2.08 GHz at ss from ideal inverters.
* RST      : 1.8 V, active high; resets every cell (FB low); the first FB rising edge comes
*            a fixed number of input periods after release.
* N0,N1,N2 : ratio bits, 1.8 V levels (N0 = LSB of n); may change at any time: each output
*            cycle is then 16 to 30 input periods, never a stall.
* FB       : divided output, 1.8 V rail to rail: the first 2/3 cell's modulus output (buffered),
*            one pulse per output cycle, high for exactly 2 input periods (duty 2/N); the PFD
*            uses its rising edge.
* VDD, VSS : 1.8 V supply and ground.
.subckt divider CK CKB RST N0 N1 N2 FB VDD VSS
X0 CK CKB RST q0 qb0 VDD VSS div2
X1 q0 qb0 N0 mi1 RST FB o1 ob1 VDD VSS div23_dcvsl
X2 o1 ob1 N1 mi2 RST mi1 o2 ob2 VDD VSS div23_c2mos
X3 o2 ob2 N2 VDD RST mi2 o3 ob3 VDD VSS div23_c2mos
* wire loads of the parent's nets (the project's rule: >= 5 fF above 100 MHz), on top of the cells' own
Cw1 q0  VSS 5f
Cw2 qb0 VSS 5f
Cw3 o1  VSS 5f
Cw4 ob1 VSS 5f
Cw5 mi1 VSS 5f
Cw6 o2  VSS 5f
Cw7 ob2 VSS 5f
Cw8 mi2 VSS 5f
Cw9 FB  VSS 5f
Cw10 o3 VSS 5f
Cw11 ob3 VSS 5f
.ends divider
