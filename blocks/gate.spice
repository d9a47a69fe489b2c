* gate: glitch-free output clock gate and tapered buffer (unaring).
* Two-flop synchroniser of EN on CK's rising edge, a latch open while CK is low, NAND with CK,
* three inverters tapered into the ADC's 100 fF clock load. CLOSED is a third flop that samples
* the latch's complement (lb) on CK's rising edge, half a period after the last pulse has left OUT.
* CK     in  1.8 V ring clock from the level restorer, 0.8 to 1.3 GHz, duty 45 to 55 %; ~11.5 fF.
* EN     in  1.8 V level, asynchronous to CK, 1 = gate open (gate_en from the logic).
* RST    in  1.8 V, active high, asynchronous: clears the first synchroniser stage at once, the
*            second at the next CK rise; the latch takes the 0 in the CK-low phase after that, so
*            the pulse in progress and at most one more complete, and no pulse is ever cut short.
* OUT    out CLK_OUT, 0 / 1.8 V clock into 100 fF, in phase with CK; low while closed.
* CLOSED out 1.8 V level, 1 = gate shut (rises one CK rising edge after the latch closed, i.e.
*            after the last pulse has left OUT; falls at the CK edge of the first pulse). Needs CK.
* VDD VSS    1.8 V supply and ground (also the kit cells' wells).
* Kit standard cells: the deck includes sky130_fd_sc_hd.spice.
.subckt gate CK EN RST OUT CLOSED VDD VSS
* reset polarity for the kit flops
Xrsti RST VSS VSS VDD VDD rstb sky130_fd_sc_hd__inv_1        $ static level, smallest cell
* local inverted clock for the latch only (the flops take CK itself, no buffer delay)
Xcki1n ckn CK VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ drives two latch gates (~4 fF + wire)
Xcki1p ckn CK VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ 2x n; its rise opens the latch's n path
* two-flop synchroniser of the asynchronous EN. RST clears the first stage at once and the second
* at the next CK rise: an asynchronous clear of the second stage could reach the latch as it shuts
Xs1 CK EN rstb VSS VSS VDD VDD q1 sky130_fd_sc_hd__dfrtp_1  $ first stage, may go metastable
Xs2 CK q1 VSS VSS VDD VDD q2 sky130_fd_sc_hd__dfxtp_1       $ second stage, a full period to resolve
* latch open while CK is low (own transistors: the kit latch's D-to-Q, ~350 ps at ss, is too slow).
* lat must settle before CK rises: stacks sized for CK fall -> lat ~190 ps at ss, which leaves
* >= 126 ps to the next CK rise at 1.3 GHz, 55 % high, ss_cold (0.5 um n stack: ~60 ps at ss).
* clocked inverter q2 -> lb while CK low, inverter lb -> lat, clocked keeper lat -> lb while CK high
Xlf1 lfp q2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58     $ forward pull-up, data device
Xlf2 lb CK lfp VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58      $ forward pull-up, open while CK low
Xlf3 lb ckn lfn VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ forward pull-down, open while CK low
Xlf4 lfn q2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ forward pull-down, data device
Xlo1 lat lb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    $ output inverter: NAND gate + keeper
Xlo2 lat lb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94    $ 2x n
Xlk1 lkp lat VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ keeper, minimum: only holds lb
Xlk2 lb ckn lkp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ keeper on while CK high
Xlk3 lb CK lkn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ keeper on while CK high
Xlk4 lkn lat VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ keeper, minimum
* CLOSED: the latch's complement taken at the rising edge after the latch has shut
Xc CK lb VSS VSS VDD VDD CLOSED sky130_fd_sc_hd__dfxtp_1   $ plain flop: never rises early on RST
* NAND of CK and the latched enable (lat); CK on the device next to the output (last to switch, fastest)
Xnan1 gn CK nx VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ series pair at 2x ~ one 0.5 um device
Xnan2 nx lat VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ static input, bottom of the stack
Xnap1 gn CK VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98     $ 1.2: sets the duty error to ~0 (1.0: +23 ps)
Xnap2 gn lat VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98     $ holds gn high while closed; as Xnap1
* tapered buffer, fanout about 3.5 a stage into 100 fF; NAND and buffer p/n ratios set the duty
* error (all 2:1 gave +15 ps; these give -4 to +1 ps over the five corners)
Xb1n b1 gn VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ stage 1, load ~ stage 2 gate (16 fF)
Xb1p b1 gn VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ p = 2x n for equal edges
Xb2n b2 b1 VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58      $ stage 2, load ~ stage 3 gate (45 fF)
Xb2p b2 b1 VDD VDD sky130_fd_pr__pfet_01v8 w=7.0 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58      $ p = 2x n
Xb3n OUT b2 VSS VSS sky130_fd_pr__nfet_01v8 w=9.0 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58     $ final stage: 100 fF + wire, fall <= 75 ps at ss
Xb3p OUT b2 VDD VDD sky130_fd_pr__pfet_01v8 w=20.0 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58    $ p = 2.2x n: rise <= 90 ps at ss (16: 103 ps)
* wire loads (the rule for undrawn blocks): >= 5 fF on nets above 100 MHz, >= 2 fF on the rest
* CK's own wiring across the cell, which the wire-load rule left out (doc/wire_loads.md): CK reaches its inverter, three kit flip-flops, the latch and the NAND across the cell; the drawn divide-by-2 carries 2.7 fF on CK to three footers, the drawn first 2/3 cell 13.0 fF to six
Cwck CK VSS 5f
Cwrstb rstb VSS 2f
Cwckn ckn VSS 5f
Cwq1 q1 VSS 2f
Cwq2 q2 VSS 2f
Cwlat lat VSS 2f
Cwlb lb VSS 2f
Cwlfp lfp VSS 5f
Cwlfn lfn VSS 5f
Cwlkp lkp VSS 5f
Cwlkn lkn VSS 5f
Cwcl CLOSED VSS 2f
Cwnx nx VSS 5f
Cwgn gn VSS 5f
Cwb1 b1 VSS 5f
Cwb2 b2 VSS 5f
Cwout OUT VSS 5f
.ends gate
