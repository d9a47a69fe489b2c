* div23_c2mos: later divide-by-2/3 cell (Vaucher-style), two C2MOS master-slave flip-flops:
* each latch is a clocked gate, a NOR with RST and a clocked feedback inverter (static). On each
* CK rising edge:
*   O  <= not O and not (mq and P)      (AOI21, then the O flip-flop)
*   mq <= O and MI                      (clocked NAND as the MO master's input)
* and MO is mq re-timed by a latch open while CK is low, so it changes just after CK falls
* (= just after the previous cell's sampling edge) and that cell samples it 2-3 of its CK
* periods later; taken straight from mq, it arrived only one of the previous cell's CK periods
* after O rose and raced the first cell's sampling edge at ss.
* so the cell divides by 3 in the output cycle where MI = 1 and P = 1, else by 2.
* CK, CKB : complementary 1.8 V input clock (the previous cell's O, OB), up to ~0.6 GHz.
* P       : programming bit, 1.8 V static level; 1 = swallow one CK period when MI is high.
* MI      : modulus input from the next cell (1.8 V); tie high in the last cell.
* RST     : 1.8 V, active high; forces O = 0 and MO = 0 asynchronously (NOR in every latch).
* MO      : modulus output to the previous cell's MI, 1.8 V, high one CK period once a cycle,
*           changing just after CK falls.
* O, OB   : output clock pair: O high one CK period, low one or two; OB lags O by one inverter.
* VDD, VSS: 1.8 V supply and ground (also the bulks).
.subckt div23_c2mos CK CKB P MI RST MO O OB VDD VSS
* ===== prescaler flip-flop (O) =====
* dn = not (O or (mq and P)); mq is the MO flip-flop's state (MO is its re-timed copy): AOI21
XAp1 an1 O   VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=3.0 ps=3.0   $ AOI21 pull-up: O in series with (mq || P), 2-stack at 2x
XAp2 dn  mq  an1 VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=3.0 ps=3.0   $
XAp3 dn  P   an1 VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=3.0 ps=3.0   $
XAn1 dn  O   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4  $ pull-down: O, or (mq and P)
XAn2 dn  mq  an2 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.9 ps=1.9 $ 2-stack at 1.5x
XAn3 an2 P   VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.9 ps=1.9 $
* master: clocked inverter dn -> xo (transparent while CK is low), qo = nor(xo, RST), feedback while CK high
XB1  b1  dn  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6     $ clocked inverter, 2-stack P at 1.0
XB2  xo  CK  b1  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6     $
XB3  xo  CKB b2  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6   $
XB4  b2  dn  VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6   $
XB5  b3  qo  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4  $ feedback clocked inverter: minimum, only holds
XB6  xo  CKB b3  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4  $
XB7  xo  CK  b4  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4  $
XB8  b4  qo  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4  $
XB9  b5  xo  VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=3.0 ps=3.0   $ NOR(xo, RST): 2-stack P at 1.2
XB10 qo  RST b5  VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=3.0 ps=3.0   $
XB11 qo  xo  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4  $
XB12 qo  RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ reset forces qo = 0
* slave: clocked inverter qo -> xs (transparent while CK is high), O = nor(xs, RST), feedback while CK low
XC1  c1  qo  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6     $ clocked inverter
XC2  xs  CKB c1  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6     $
XC3  xs  CK  c2  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6   $
XC4  c2  qo  VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6   $
XC5  c3  O   VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4  $ feedback clocked inverter, minimum
XC6  xs  CK  c3  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4  $
XC7  xs  CKB c4  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4  $
XC8  c4  O   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4  $
XC9  c5  xs  VDD VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.7 as=0.7 pd=5.4 ps=5.4     $ NOR(xs, RST) drives O: next cell's CK, AOI, NAND, OB inverter, wire (~15 fF)
XC10 O   RST c5  VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.7 as=0.7 pd=5.4 ps=5.4     $
XC11 O   xs  VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.8 ps=1.8   $
XC12 O   RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ reset forces O = 0
* ===== end-of-cycle flip-flop (MO) =====
* master: clocked NAND (o, MI) -> xm (transparent while CK low), qm = nor(xm, RST), feedback while CK high
XD1  d1  O   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3  $ clocked NAND: parallel P
XD2  d1  MI  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3  $
XD3  xm  CK  d1  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3  $
XD4  xm  CKB d2  VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.9 ps=1.9  $ 3-stack N at 1.5x
XD5  d2  O   d3  VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.9 ps=1.9  $
XD6  d3  MI  VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.9 ps=1.9  $
XD7  d4  qm  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4  $ feedback, minimum
XD8  xm  CKB d4  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4  $
XD9  xm  CK  d5  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4  $
XD10 d5  qm  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4  $
XD11 d6  xm  VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=3.0 ps=3.0   $ NOR(xm, RST)
XD12 qm  RST d6  VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=3.0 ps=3.0   $
XD13 qm  xm  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4  $
XD14 qm  RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $
* slave: clocked inverter qm -> xn (transparent while CK high), mq = nor(xn, RST), feedback while CK low
XE1  e1  qm  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6     $ clocked inverter
XE2  xn  CKB e1  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6     $
XE3  xn  CK  e2  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6   $
XE4  e2  qm  VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6   $
XE5  e3  mq  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4  $ feedback, minimum
XE6  xn  CK  e3  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4  $
XE7  xn  CKB e4  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4  $
XE8  e4  mq  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4  $
XE9  e5  xn  VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=3.0 ps=3.0   $ NOR(xn, RST): drives AOI, re-time latch
XE10 mq  RST e5  VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=3.0 ps=3.0   $
XE11 mq  xn  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4  $
XE12 mq  RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $
* ===== outputs =====
XOb_p OB  O   VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.6 ps=3.6  $ OB = not O: next cell's CKB and wire
XOb_n OB  O   VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.22 as=0.22 pd=2.1 ps=2.1 $
* ===== MO re-time latch: clocked inverter mq -> xr (transparent while CK low), MO = nor(xr, RST) =====
XR1  r1  mq  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3  $ clocked inverter
XR2  xr  CK  r1  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3  $
XR3  xr  CKB r2  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4  $
XR4  r2  mq  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4  $
XR5  r3  MO  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4  $ feedback, minimum
XR6  xr  CKB r3  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4  $
XR7  xr  CK  r4  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4  $
XR8  r4  MO  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4  $
XR9  r5  xr  VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.8 ps=3.8   $ NOR(xr, RST) drives MO: previous cell's MI (~5 fF) and wire (~10 fF)
XR10 MO  RST r5  VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.8 ps=3.8   $
XR11 MO  xr  VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6   $
XR12 MO  RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ reset forces MO = 0
* ===== wire loads: the rule for undrawn blocks (5 fF on every net above 100 MHz), raised where the drawn front's
* extraction (doc/wire_loads.md) showed it low: the latch, gate-output and output nodes to 7 fF (the drawn DCVSL
* cells' latch nodes carry 5.0 to 9.3 fF, 6.6 on average), and the clock pins' own wiring across the
* cell, which had none, to 13 fF (the drawn first 2/3 cell's CK and CKB carry 13.5 and 13.3 fF) =====
Cwck  CK  VSS 13f
Cwckb CKB VSS 13f
Cw1  dn  VSS 7f
Cw2  an1 VSS 5f
Cw3  an2 VSS 5f
Cw4  xo  VSS 7f
Cw5  qo  VSS 7f
Cw6  xs  VSS 7f
Cw7  O   VSS 7f
Cw8  xm  VSS 7f
Cw9  qm  VSS 7f
Cw10 xn  VSS 7f
Cw11 mq  VSS 7f
Cw12 xr  VSS 7f
Cw13 OB  VSS 7f
Cw14 MO  VSS 7f
Cw15 b1  VSS 5f
Cw16 b2  VSS 5f
Cw17 b3  VSS 5f
Cw18 b4  VSS 5f
Cw19 b5  VSS 5f
Cw20 c1  VSS 5f
Cw21 c2  VSS 5f
Cw22 c3  VSS 5f
Cw23 c4  VSS 5f
Cw24 c5  VSS 5f
Cw25 d1  VSS 5f
Cw26 d2  VSS 5f
Cw27 d3  VSS 5f
Cw28 d4  VSS 5f
Cw29 d5  VSS 5f
Cw30 d6  VSS 5f
Cw31 e1  VSS 5f
Cw32 e2  VSS 5f
Cw33 e3  VSS 5f
Cw34 e4  VSS 5f
Cw35 e5  VSS 5f
Cw36 r1  VSS 5f
Cw37 r2  VSS 5f
Cw38 r3  VSS 5f
Cw39 r4  VSS 5f
Cw40 r5  VSS 5f
.ends div23_c2mos
