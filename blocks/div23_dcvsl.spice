* div23_dcvsl: first divide-by-2/3 cell (Vaucher-style), two DCVSL flip-flops with the cell's
* AND/NOR logic folded into the masters' nfet_01v8_lvt pull-down trees. On each CK rising edge:
*   O  <= not O and not (MO and P)      (prescaler: toggles, holds O low one extra period to swallow)
*   MO <= O and MI                      (end of cycle: MI re-clocked, high one CK period a cycle)
* so the cell divides by 3 in the output cycle where MI = 1 and P = 1, else by 2.
* CK, CKB : complementary 1.8 V input clock (the divide-by-2's Q, QB), up to ~1.1 GHz.
* P       : programming bit, 1.8 V static level; 1 = swallow one CK period when MI is high.
* MI      : modulus input from the next cell (1.8 V, high for one O period a cycle).
* RST     : 1.8 V, active high; forces O = 0 and MO = 0 (asynchronous; the set branches are cut).
* MO      : modulus output, 1.8 V, high for exactly one CK period (2 input periods) once per
*           division cycle; buffered, it is the divider's FB (rising edge = cycle start).
* O, OB   : output clock pair to the next cell: O high one CK period, low one or two; O rises
*           one inverter after the CK edge's fast DCVSL fall; OB lags O by one inverter.
* VDD, VSS: 1.8 V supply and ground (also the bulks).
.subckt div23_dcvsl CK CKB P MI RST MO O OB VDD VSS
* ===== prescaler flip-flop (O) =====
* Every pull-down is driven straight from the other latches' nodes (os/osb, ms/msb, om/omb,
* mm/mmb), as in the paper: inverters in between let 'both nodes low' sustain itself (stall).
* master om/omb, transparent while CK is low: set (omb low) when osb and (msb or pb) and rstb
XA1  omb osb a1  VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6     $ 4-stack set branch: 2.0 each keeps it ~1.4x the 1.0 PMOS load at ss
XA2  a1  msb a2 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6     $ not MO (swallow disabled)
XA3  a1  pb  a2  VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6     $ or not P
XA4  a2  rstb a3 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6     $ reset cut
XA5  a3  CKB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6     $ clock footer, set branch
* reset branch (om low) when os or (ms and P)
XB1  om  os  b2  VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.6 ps=3.6  $ O high: next O low
XB2  om  ms  b1  VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6     $ MO and P: swallow, 2-stack so wider
XB3  b1  P   b2  VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6     $
XB4  b2  CKB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6     $ clock footer, reset branch (own footer: a shared one shorts om to omb)
XOh1 omb om  oh  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ hold pair, minimum
XOh2 om  omb oh  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ hold pair
XOhe oh  CK  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ hold footer
XOp1 om  omb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6         $ cross-coupled load, as div2
XOp2 omb om  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6         $ cross-coupled load
XOr1 om  RST VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=3.0 ps=3.0       $ reset, about 2:1 against the PMOS
* slave os/osb, transparent while CK is high: os follows om
XC1  osb om  c1  VSS sky130_fd_pr__nfet_01v8_lvt w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.8 ps=3.8   $ set branch, as div2
XC2  c1  CK  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.8 ps=3.8   $ footer
XC3  os  omb c2 VSS sky130_fd_pr__nfet_01v8_lvt w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.8 ps=3.8   $ reset branch
XC4  c2  CK  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.8 ps=3.8   $ footer
XSh1 osb os  sh  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ hold pair
XSh2 os  osb sh  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ hold pair
XShe sh  CKB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ hold footer
XSp1 os  osb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6         $ cross-coupled load
XSp2 osb os  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6         $ cross-coupled load
XSr1 os  RST VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=3.0 ps=3.0       $ asynchronous reset of O
* ===== end-of-cycle flip-flop (MO) =====
* master mm/mmb, transparent while CK is low: set (mmb low) when os and MI and rstb
XD1  mmb os  d1  VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.6 ps=3.6  $ 4-stack, 1.5 each: extracted, this flip-flop fails first (front bench, 1.13 GHz at ss against 0.625); the wider stack tried is in doc/failures.md
XD2  d1  MI  d2  VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.6 ps=3.6  $
XD3  d2  rstb d3 VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.6 ps=3.6  $ reset cut
XD4  d3  CKB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.6 ps=3.6  $ footer
XE1  mm  osb e1  VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6     $ reset branch: O low
XE2  mm  mib e1  VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6     $ or MI low
XE3  e1  CKB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.6 ps=3.6  $ footer
XMh1 mmb mm  mh  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ hold pair
XMh2 mm  mmb mh  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ hold pair
XMhe mh  CK  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ hold footer
XMp1 mm  mmb VDD VDD sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.2 as=0.2 pd=2.0 ps=2.0         $ cross-coupled load, lighter than the O flip-flop's (1.0)
XMp2 mmb mm  VDD VDD sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.2 as=0.2 pd=2.0 ps=2.0         $
XMr1 mm  RST VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6         $ reset
* slave ms/msb, transparent while CK is high
XF1  msb mm  f1  VSS sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad=0.35 as=0.35 pd=3.0 ps=3.0   $ set branch
XF2  f1  CK  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad=0.35 as=0.35 pd=3.0 ps=3.0   $ footer
XF3  ms  mmb f2 VSS sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad=0.35 as=0.35 pd=3.0 ps=3.0   $ reset branch
XF4  f2  CK  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad=0.35 as=0.35 pd=3.0 ps=3.0   $ footer
XNh1 msb ms  nh  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ hold pair
XNh2 ms  msb nh  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ hold pair
XNhe nh  CKB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ hold footer
XNp1 ms  msb VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.23 as=0.23 pd=2.2 ps=2.2       $ cross-coupled load: ms feeds the O master's swallow term
XNp2 msb ms  VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.23 as=0.23 pd=2.2 ps=2.2       $
XNr1 ms  RST VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=3.0 ps=3.0       $ asynchronous reset of MO
* ===== static inverters for the slow inputs =====
XPp  pb   P   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3   $ static
XPn  pb   P   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4   $
XJp  mib  MI  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3   $ MI moves once a cycle, a CK period ahead of use
XJn  mib  MI  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4   $
XRp  rstb RST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3   $ static
XRn  rstb RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4   $
* ===== outputs =====
XOo_p O   osb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6      $ O = not osb: rises on the fast fall of osb; drives the next cell's CK (~6 fF), XOb and wire
XOo_n O   osb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6      $ 2:1
XOb_p OB  O   VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.6 ps=3.6    $ OB = not O: next cell's CKB and wire
XOb_n OB  O   VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.22 as=0.22 pd=2.1 ps=2.1   $
XMo_p MO  msb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6     $ MO = not msb, rises on the fast fall of msb: FB to the PFD flip-flop (3 fF) and a long wire
XMo_n MO  msb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6     $ 2:1
* No wire loads: the block is drawn (layout/div23_dcvsl.tcl) and simulated from its extracted netlist.
.ends div23_dcvsl
