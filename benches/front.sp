front bench: the drawn divider front, each cell alone, driven with real edges up a slow chirp
* Two devices under test, each run alone while the other's source is held still:
*  1. div2, driven as the level restorer drives it: two inverters the size of the restorer's output
*     drivers (nfet 2, pfet 4.8 um) from ideal complementary pulses with 40 ps edges; CK carries the
*     clock gate's and ckdiv4's inputs beside it (23.5 fF with their own wiring, as in the divider bench) and each clock
*     wire 5 fF. Q and QB drive the first 2/3 cell (div23_dcvsl), through the divider's 5 fF wires.
*  2. div23_dcvsl, driven as div2 drives it: an inverter the size of div2's Q driver (pfet 2, nfet
*     1 um) from an ideal pulse with 40 ps edges gives CK, and a second one gives CKB = not CK (QB
*     lags Q by one inverter in div2). O and OB drive the next cell's clock pins (div23_c2mos: its
*     clocked gates and its own clock wiring) through the divider's 5 fF wires; MO carries FB's load
*     (the phase detector's and the logic's flop pins and wire, 10 fF). MI and P come from an ideal counter of O's falling edges: MI is high for
*     one O period in two (as the next cell gives it when it divides by 2), and P changes at every
*     second rise of MI (P high for two MI periods, low for two), so the cell divides by 4 or 5 in
*     each MI period and swallows with P high. MI and P move about 60 ps after O falls, as the C2MOS
*     cell's MO does (it changes just after its CK falls).
* The input frequency rises geometrically (a chirp: ph(t), in input cycles, is known exactly at every
* instant); benches/front.py reads the two runs (front_div2.raw, front_div23.raw) and prints
* div2_fmax_ghz and div23_fmax_ghz: the input frequency up to which every output period counted
* right. signoff supplies the models, .temp, the vdd parameter and the cells (extracted where drawn).

.option method=trap
Vdd vdd 0 {vdd}
* the next cell's own clock wiring, as blocks/div23_c2mos.spice carries it (Cwck, Cwckb)
.param c2mos_ck_wire=13f

* ---- chirp 1 (div2): f(t) = f0 exp(t/tau), ph(t) = f0 tau (exp(t/tau) - 1); 40 ps edges ----
Vf0a f0a 0 dc 0
Vtaua taua 0 dc 1
Bpha pha 0 V = v(f0a)*v(taua)*(exp(time/v(taua)) - 1)
Bfra fra 0 V = v(f0a)*exp(time/v(taua))
Baa aa 0 V = {vdd}*max(0, min(1, min((v(pha)-floor(v(pha)))/(40e-12*v(fra)+1e-9), (0.5 + 40e-12*v(fra) - (v(pha)-floor(v(pha))))/(40e-12*v(fra)+1e-9))))
Bab ab 0 V = {vdd} - v(aa)
* the restorer's output drivers (blocks/lvl.spice: Xa3, Xb3)
Xda_n ckb2 aa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
Xda_p ckb2 aa vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 nf=2
Xdb_n ck2 ab 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
Xdb_p ck2 ab vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 nf=2
Cck2 ck2 0 28.5f
Cckb2 ckb2 0 5f
Vrst rst 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
Xdut2 ck2 ckb2 rst q qb vdd 0 div2
Cq q 0 5f
Cqb qb 0 5f
* its load: the first 2/3 cell, running (P = 0, MI = 0), its outputs on their wires
Xload2 q qb 0 0 rst mo2 o2 ob2 vdd 0 div23_dcvsl
Cmo2 mo2 0 10f
Co2 o2 0 5f
Cob2 ob2 0 5f

* ---- chirp 2 (div23_dcvsl) ----
Vf0b f0b 0 dc 0
Vtaub taub 0 dc 1
Bphb phb 0 V = v(f0b)*v(taub)*(exp(time/v(taub)) - 1)
Bfrb frb 0 V = v(f0b)*exp(time/v(taub))
Bba ba 0 V = {vdd}*max(0, min(1, min((v(phb)-floor(v(phb)))/(40e-12*v(frb)+1e-9), (0.5 + 40e-12*v(frb) - (v(phb)-floor(v(phb))))/(40e-12*v(frb)+1e-9))))
* div2's output inverters (blocks/div2.spice: XQp/XQn, XQBp/XQBn): CK = not ba, CKB = not CK
Xdc_n ck3 ba 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xdc_p ck3 ba vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
Xdd_n ckb3 ck3 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xdd_p ckb3 ck3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
Cck3 ck3 0 5f
Cckb3 ckb3 0 5f
Xdut3 ck3 ckb3 p mi rst mo o ob vdd 0 div23_dcvsl
Cmo mo 0 10f
Co o 0 5f
Cob ob 0 5f
* its load: the next 2/3 cell's clock pins (div23_c2mos, not drawn, so not instantiated: a schematic
* cell here would leave the rows met only on the schematic), as the same gates with their channels
* on the rails: on CK the pfets 1 + 0.42 + 0.84 + 0.42 + 0.84 um and the nfets 0.42 + 0.5 + 0.42 +
* 0.5 + 0.42 um, on CKB the pfets 0.42 + 1 + 0.42 + 1 + 0.42 and the nfets 0.5 + 0.42 + 0.64 +
* 0.42 + 0.42 um; and the cell's own clock wiring, which its schematic carries (Cwck, Cwckb)
Xlo_p vdd o vdd vdd sky130_fd_pr__pfet_01v8 w=3.52 l=0.15
Xlo_n 0 o 0 0 sky130_fd_pr__nfet_01v8 w=2.26 l=0.15
Xlob_p vdd ob vdd vdd sky130_fd_pr__pfet_01v8 w=3.26 l=0.15
Xlob_n 0 ob 0 0 sky130_fd_pr__nfet_01v8 w=2.4 l=0.15
Cwo o 0 {c2mos_ck_wire}
Cwob ob 0 {c2mos_ck_wire}
* ideal counter of O's falling edges (0..7): ca takes cb + 1 while O is low, cb takes ca while O is high
Btrka 0 ca I = 0.05*(v(cb) + 1 - 8*floor((v(cb) + 1.5)/8) - v(ca))*u({vdd}/2 - v(o))
Ctrka ca 0 1p
Rtrka ca 0 1e9
Btrkb 0 cb I = 0.05*(v(ca) - v(cb))*u(v(o) - {vdd}/2)
Ctrkb cb 0 1p
Rtrkb cb 0 1e9
* MI high while the count is even; P high while it is 0 to 3 (it changes as MI rises); RC edges
Bmi mib 0 V = {vdd}*(1 - (floor(v(ca) + 0.5) - 2*floor((floor(v(ca) + 0.5))/2)))
Rmi mib mi 1k
Cmi mi 0 25f
Bp pbh 0 V = {vdd}*(1 - floor((floor(v(ca) + 0.5))/4))
Rp pbh p 1k
Cp p 0 25f
.ic v(ca)=0 v(cb)=0

.control
set num_threads=1
set filetype=binary
* run 1: div2 from 1 to 6 GHz over 250 input cycles (0.7 % a cycle); chirp 2 held still
let f0 = 1e9
let f1 = 6e9
let tau = 250/(f1 - f0)
let tstop = tau*ln(f1/f0) + 1.5e-9
let tmax = 1/(20*f1)
alter vf0a dc = $&f0
alter vtaua dc = $&tau
alter vf0b dc = 0
tran $&tmax $&tstop 0 $&tmax
write front_div2.raw v(pha) v(fra) v(q) v(qb) v(ck2) v(rst)
* run 2: div23_dcvsl from 0.5 to 3 GHz over 300 input cycles (0.6 % a cycle); chirp 1 held still
let f0 = 0.5e9
let f1 = 3e9
let tau = 300/(f1 - f0)
let tstop = tau*ln(f1/f0) + 1.5e-9
let tmax = 1/(20*f1)
alter vf0a dc = 0
alter vf0b dc = $&f0
alter vtaub dc = $&tau
tran $&tmax $&tstop 0 $&tmax
write front_div23.raw v(phb) v(frb) v(o) v(mo) v(mi) v(p) v(ck3) v(rst)
.endc
.end
