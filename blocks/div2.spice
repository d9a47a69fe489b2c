* div2: DCVSL divide-by-2, the divider's first stage (master-slave flip-flop of two DCVSL
* latches, cross-coupled PMOS loads and a clocked NMOS hold pair, nfet_01v8_lvt pull-downs).
* CK, CKB : complementary 1.8 V input clock (0.8 to about 2 GHz); the flip-flop toggles on CK rising.
* RST     : 1.8 V, active high; forces Q = 0, QB = 1 (asynchronous on the slave, and the master's
*           set branch is cut, so it holds with the clock running or stopped).
* Q, QB   : complementary 1.8 V outputs at half the input frequency (duty 45-50 %), buffered so
*           the next cell's clock load stays off the toggle loop; QB lags Q by one inverter.
* VDD, VSS: 1.8 V supply and ground (also the bulks).
.subckt div2 CK CKB RST Q QB VDD VSS
* ---- master latch: transparent while CK is low; D = sb (toggle). Each latch's pull-downs are
*      driven straight from the other latch's two nodes, as in the paper: with inverters in
*      between, the state 'both nodes low' fed itself through both latches and the divider
*      stalled after an overspeed (kept as a design failure) ----
* m, mb: master outputs (m follows D = sb while transparent)
XMd   mb  sb  md1 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6  $ set branch: 2.0 lvt against the 1.2 PMOS load, ~3:1 at ss
XMr   md1 rstb mf VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.6 ps=6.6 $ reset cut in the set branch, 1.5x XMd so the 3-stack keeps its speed
XMdb  m   s   mg  VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6  $ as XMd
XMe   mf  CKB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.15 ad=0.7 as=0.7 pd=5.4 ps=5.4 $ clock footer, one per branch (a shared one shorts the two nodes); 2.4 of clock gate a pin
XMe2  mg  CKB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.15 ad=0.7 as=0.7 pd=5.4 ps=5.4 $ clock footer, one per branch (a shared one shorts the two nodes); 2.4 of clock gate a pin
XMh1  mb  m   mh  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ hold pair: minimum, only keeps the state
XMh2  m   mb  mh  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ hold pair
XMhe  mh  CK  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ hold footer, on while the master holds
XMp1  m   mb  VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=3 ps=3     $ cross-coupled load: its rise (~110 ps at ss) sets the speed; 0.55 failed 1.8 GHz, 1.0 failed 2.6 GHz at ss
XMp2  mb  m   VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=3 ps=3     $ cross-coupled load: its rise (~110 ps at ss) sets the speed; 0.55 failed 1.8 GHz, 1.0 failed 2.6 GHz at ss
XMrs  m   RST VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.41 as=0.41 pd=3.4 ps=3.4      $ reset: pulls m low against one 1.2 PMOS (~2:1 at ss)
* ---- slave latch: transparent while CK is high; D = m ----
XSd   sb  m   sf  VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6  $ as XMd
XSdb  s   mb  sg  VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6  $ as XMd
XSe   sf  CK  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.15 ad=0.7 as=0.7 pd=5.4 ps=5.4 $ clock footer, one per branch (a shared one shorts the two nodes); 2.4 of clock gate a pin
XSe2  sg  CK  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.15 ad=0.7 as=0.7 pd=5.4 ps=5.4 $ clock footer, one per branch (a shared one shorts the two nodes); 2.4 of clock gate a pin
XSh1  sb  s   sh  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ hold pair
XSh2  s   sb  sh  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ hold pair
XShe  sh  CKB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ hold footer
XSp1  s   sb  VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=3 ps=3     $ cross-coupled load: its rise (~110 ps at ss) sets the speed; 0.55 failed 1.8 GHz, 1.0 failed 2.6 GHz at ss
XSp2  sb  s   VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=3 ps=3     $ cross-coupled load: its rise (~110 ps at ss) sets the speed; 0.55 failed 1.8 GHz, 1.0 failed 2.6 GHz at ss
XSrs  s   RST VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.41 as=0.41 pd=3.4 ps=3.4      $ asynchronous reset of the output state, as XMrs
* ---- outputs: Q = not sb rises on the fast (NMOS) fall of sb; QB = not Q, so Q and QB
*      overlap by one inverter only (QB taken from s would overlap by the DCVSL rise-fall
*      difference, ~100 ps, and race the next cell's latches) ----
XQp   Q   sb  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6       $ drives the first 2/3 cell's CK (~10 fF), XQBp/n and wire
XQn   Q   sb  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6       $ 2:1 P:N
XQBp  QB  Q   VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6       $ drives the first 2/3 cell's CKB (~10 fF) and wire
XQBn  QB  Q   VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6       $
* ---- reset inverter (static) ----
XRp   rstb RST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3   $ static, minimum-ish
XRn   rstb RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4   $
* No wire loads: the block is drawn (layout/div2.tcl) and simulated from its extracted netlist.
.ends div2
