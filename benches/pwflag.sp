pwflag bench: the PFD long-pulse flags' delay, no flag from short pulses, and the PFD's reset overlap
* 1. Drives UP and DN of one pwflag cell through 200 ohm with 50 ps edges, one pulse each in every
*    20 ns period (50 MHz):
*      periods 0, 1   UP and DN together for 0.3 ns: must give no flag
*      periods 2-8    UP at 2 ns and DN at 12 ns, widths 0.5, 0.7, 1.0, 1.5, 2.0, 3.0, 3.0 ns
*      periods 9, 10  UP and DN together for 0.3 ns again, after the long pulses
* 2. The PFD in lock: REF and FB rise together (50 ps edges, from 5 ns) every 20 ns, so UP and DN are both the
*    reset overlap; they drive a second pwflag cell and the pump itself (its bias block, EN = 1, LIM = 1
*    as in Locked, code 0, VCTRL held at 1.0 V), so each PFD output carries the pump's gates as they are
*    (the overlap is the time UP and DN are both above VDD/2).
* Pulse widths are at 50 %. Figures (.meas):
*   upl_delay_ns    UP rise to UPL rise, both at VDD/2, on the last 3 ns pulse (period 8)
*   dnl_delay_ns    DN rise to DNL rise, likewise
*   pfd_overlap_ps  the PFD's reset overlap in lock: UP and DN both above VDD/2, at the REF edges at
*                   45 ns and at 205 ns, the longer of the two
*   pfd_up_ps, pfd_dn_ps  UP's and DN's own widths at the edge at 205 ns
*   short_peak_v    highest UPL or DNL voltage in periods 0, 1, 9 and 10 of part 1, and of the flags
*                   that the PFD's lock pulses drive over the whole run (above VDD/2 is a false event)
* signoff supplies the models, .temp, the vdd parameter, the pwflag, pfd, cp and bias cells and the
* kit's flip-flop that pfd instantiates.

Vdd vdd 0 {vdd}

* unit pulse trains, scaled to {vdd} by the E sources below
Vpu pu 0 PWL(0 0
+ 2n 0 2.05n 1 2.3n 1 2.35n 0
+ 22n 0 22.05n 1 22.3n 1 22.35n 0
+ 42n 0 42.05n 1 42.5n 1 42.55n 0
+ 62n 0 62.05n 1 62.7n 1 62.75n 0
+ 82n 0 82.05n 1 83n 1 83.05n 0
+ 102n 0 102.05n 1 103.5n 1 103.55n 0
+ 122n 0 122.05n 1 124n 1 124.05n 0
+ 142n 0 142.05n 1 145n 1 145.05n 0
+ 162n 0 162.05n 1 165n 1 165.05n 0
+ 182n 0 182.05n 1 182.3n 1 182.35n 0
+ 202n 0 202.05n 1 202.3n 1 202.35n 0)
Vpd pd 0 PWL(0 0
+ 2n 0 2.05n 1 2.3n 1 2.35n 0
+ 22n 0 22.05n 1 22.3n 1 22.35n 0
+ 52n 0 52.05n 1 52.5n 1 52.55n 0
+ 72n 0 72.05n 1 72.7n 1 72.75n 0
+ 92n 0 92.05n 1 93n 1 93.05n 0
+ 112n 0 112.05n 1 113.5n 1 113.55n 0
+ 132n 0 132.05n 1 134n 1 134.05n 0
+ 152n 0 152.05n 1 155n 1 155.05n 0
+ 172n 0 172.05n 1 175n 1 175.05n 0
+ 182n 0 182.05n 1 182.3n 1 182.35n 0
+ 202n 0 202.05n 1 202.3n 1 202.35n 0)
Eu su 0 pu 0 {vdd}
Ed sd 0 pd 0 {vdd}
Rsu su up 200
Rsd sd dn 200

Xdut up dn upl dnl vdd 0 pwflag
* the controller's flop clock pin and its wire on each flag
Clu upl 0 5f
Cld dnl 0 5f

* 2. the PFD in lock, driving the pump and a second pwflag cell
Vlock lock 0 PULSE(0 {vdd} 5n 50p 50p 9.95n 20n)
Xpfd lock lock pup pupb pdn pdnb vdd 0 pfd
* the pump as in Locked: LIM rises after the operating point (as in the model bench's Kpd deck)
Vhi hi 0 {vdd}
Vlo lo 0 0
Vlim lim 0 PWL(0 0 2n 0 2.05n {vdd})
Xb vdd 0 ibcp ibr vpre lo bias
Vibr vdd ibr 0
Xcp pup pupb pdn pdnb hi lim lo lo lo ibcp vc vdd 0 cp
Vc vc 0 1.0
Xflag pup pdn pupl pdnl vdd 0 pwflag
Cpul pupl 0 5f
Cpdl pdnl 0 5f

.tran 5p 219.7n 0 10p
.option method=trap

.meas tran t_up  WHEN v(up)={vdd/2}  RISE=1 TD=160n
.meas tran t_upl WHEN v(upl)={vdd/2} RISE=1 TD=160n
.meas tran t_dn  WHEN v(dn)={vdd/2}  RISE=1 TD=170n
.meas tran t_dnl WHEN v(dnl)={vdd/2} RISE=1 TD=170n
.meas tran upl_delay_ns PARAM='(t_upl-t_up)*1e9'
.meas tran dnl_delay_ns PARAM='(t_dnl-t_dn)*1e9'
.meas tran pk_u1 MAX v(upl) FROM=0 TO=40n
.meas tran pk_d1 MAX v(dnl) FROM=0 TO=40n
.meas tran pk_u2 MAX v(upl) FROM=180n TO=219n
.meas tran pk_d2 MAX v(dnl) FROM=180n TO=219n
.meas tran pk_pu MAX v(pupl) FROM=0 TO=219n
.meas tran pk_pd MAX v(pdnl) FROM=0 TO=219n
.meas tran short_peak_v PARAM='max(max(max(pk_u1,pk_d1),max(pk_u2,pk_d2)),max(pk_pu,pk_pd))'
* the PFD's overlap: both outputs high from the later rise to the earlier fall
.meas tran a_ur WHEN v(pup)={vdd/2} RISE=1 TD=40n
.meas tran a_dr WHEN v(pdn)={vdd/2} RISE=1 TD=40n
.meas tran a_uf WHEN v(pup)={vdd/2} FALL=1 TD=40n
.meas tran a_df WHEN v(pdn)={vdd/2} FALL=1 TD=40n
.meas tran b_ur WHEN v(pup)={vdd/2} RISE=1 TD=200n
.meas tran b_dr WHEN v(pdn)={vdd/2} RISE=1 TD=200n
.meas tran b_uf WHEN v(pup)={vdd/2} FALL=1 TD=200n
.meas tran b_df WHEN v(pdn)={vdd/2} FALL=1 TD=200n
.meas tran pfd_up_ps PARAM='(b_uf-b_ur)*1e12'
.meas tran pfd_dn_ps PARAM='(b_df-b_dr)*1e12'
.meas tran pfd_overlap_ps PARAM='max(min(a_uf,a_df)-max(a_ur,a_dr),min(b_uf,b_df)-max(b_ur,b_dr))*1e12'
.end
