#!/usr/bin/env python3
"""The reference-loss bench: the last DN pulse's kick on transistors, and the loop model's figure for the same
case, at one corner (signoff sim signoff/unaring.toml refloss --corner tt).

It reads $SIGNOFF_HEADER (the corner's models, .temp and vdd) and $SIGNOFF_NETLIST (bias pfd pwflag cp lpf reg
ring lvl) and works in $SIGNOFF_DIR. Five simulations, all in this run:

1. Bands (bands0.sp to bands7.sp, a deck a band): regulator + ring + restorer, every band with VCTRL at the
   lower preset level (10/18 VDD, the bias block's VPRE): model/rules.py chooses the band from these
   frequencies as the controller does.
2. Points (points.sp): the chosen band at the upper preset level (11/18 VDD; rules.py chooses the IC code from
   the two) and at two VCTRL points POINT_STEP either side of the VCTRL of 1 GHz (estimated from the band's
   frequency at the two preset levels): the band's gain (Kvco), the VCTRL of 1 GHz, the ring's supply current
   there, and VREG - VCTRL.
3. Figures (figures.sp): the chosen code's Icp at the VCTRL of 1 GHz with the transistor bias (UP held, DN
   held), the filter's impedance (R, C1, C2 fitted, model/blocks.py) and the regulator's response from VCTRL to
   VREG with the ring's current as its load (its pole fitted up to 30 MHz, as the model bench fits it).
4. The hold (hold.sp): bias, PFD, lock flags (pwflag), pump, filter, regulator, ring and restorer on transistors,
   N = 20, the chosen band and code, LIM = 1 (Locked). FB is the ring's own phase: the restorer's CK divided by
   20 (an XSPICE divider; its input bridge adds up to one time step, 20 ps, to an edge). In lock REF is FB itself
   (both from the divider, so REF - FB = 0 at every edge: the loop starts in lock, from VCTRL and VREG at the
   points run's values, the pump off until 3 ns after REF's first edge has reset the PFD); REF's last edge is the
   last FB rise before STOP_AFTER REF periods, and then REF stays low. The next FB rise sets DN, which the PFD
   holds; the armed limiter cuts it; cp_en falls at the worst time of the controller's fast path: DNL's rise
   (the lock flag, DN held over about 1 ns) through the two-flop synchroniser into CK/4 and the kill flop,
   KILL_CK4_PERIODS periods of CK/4 after it (the rule: DNL rises at any phase of CK/4; the synchroniser's
   second flop takes it 1 to 2 periods later and the kill flop one more). The run ends KICK_S (120 ns) and
   10 ns after REF's last edge.
5. The model's cut (held6/held6.sp): the model bench's Kpd deck (model/blocks.py, kpd_decks) for its held DN
   pulse (FB 3 ns ahead of REF, the limiter armed, VCTRL held by a source) at this bench's VCTRL of 1 GHz and
   code: the held DN's charge a REF period, as the model bench measures the cut that it gives the event model.

The model's figure for the same case (model/event.py's Analog and Ring, the filter, regulator and ring of the
event model, without the controller's RTL): from VCTRL at REF's last edge (settled: the filter's two
capacitors at one voltage), the ring's phase counted from that edge with the band's measured frequency
against VCTRL (the two points), the next FB rise after 20 ring cycles, the DN pulse from FB's rise plus the
PFD's measured delay (the transistor run's FB to DN), delivering Icp for the model's own cut: the Kpd deck's
held DN charge over Icp (the event model delivers Kpd for that charge over Kpd: the same charge, a pulse
shorter by Kpd / Icp, 1.05 to 1.14, which the CK/4 average does not see), then nothing (the pump's currents
both steered off, as the limiter does; the filter's leakage, pA, left out over KICK_S). The transistor run's
held charge is printed beside it, never fed to the model.

Figures: band, ic_code, kvco_ghz_per_v, vctrl_lock_v, icp_ua, filter_r_kohm, filter_c1_pf, filter_c2_pf,
reg_pole_mhz; f_lock_ghz (the ring over the LOCK_COUNT REF periods before REF's last edge), pre_drift_pct (the
ring's frequency over the last of those periods against the first, a check that the start has settled),
dn_delay_ps (FB's rise to DN's, on the held pulse), dnl_delay_ns (DN's rise to DNL's), cut_after_dn_ns (DN's
rise to cp_en's fall, the rule above), cut_ns (REF's last edge to cp_en's fall: the model bench prints the
event model's as hold_cut_ns), held_ns (the held DN's charge into the filter over Icp, to cp_en's fall: the
limiter's one-sided time), held_fc (that charge), held_model_fc (the model's cut: the Kpd deck's held DN
charge), held_model_ns (over Icp), held_model_error_pct (the model's charge against the transistor run's),
kick_pct (the largest |deviation| of the ring's frequency averaged over each CK/4 period, 4 CK cycles from
the first CK rise after REF's last edge, from f_lock, over the first KICK_S), kick_signed_pct,
kick_model_pct (the model's, the same measure), kick_model_error_pct (|model - transistors| over the
transistors'), refloss_cpu_s.
"""

import math
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import rawfile  # noqa: E402
from spicerun import fail, need, kit_cells, ngspice  # noqa: E402

F_REF = 50e6
N_RATIO = 20
RATIO_CODE = 2                # the register code of N = 20
F_TARGET = F_REF * N_RATIO
RING_RUNS = {"bands": (40e-9, 25e-9), "points": (55e-9, 30e-9)}   # (stop, counted from): the regulator settles
                              # from the ring's start; the band's choice needs the count within 1 %, its gain more
POINT_STEP = 0.04             # the band's gain from two VCTRL points this far either side of its 1 GHz estimate
STOP_AFTER = 6                # about six REF edges in lock, then REF stops: the ring and regulator, started from
                              # rest, settle within 50 ns
LOCK_COUNT = 2                # f_lock: the ring over the last two REF periods before REF's last edge
KICK_S = 120e-9               # the kick: CK/4 periods within the first 120 ns after REF's last edge. The kick
                              # peaks about 29 ns after that edge (FB's next rise, the held DN, the filter's
                              # R C1 C2 / (C1 + C2) of 13 ns and the regulator's pole); by 100 ns it has fallen
                              # to -0.046 % against -0.586 % at its peak and stays within -0.035 to -0.045 % to
                              # 300 ns (this bench at tt on 1c808da, then over 300 ns: hold.raw's CK/4 periods)
KILL_CK4_PERIODS = 3          # the fast path's worst: DNL through two synchroniser flops and the kill flop
EN_AFTER = 3e-9               # the pump on this long after REF's first edge (the PFD reset by then)
STEP = 20e-12                 # the hold run's largest time step (50 a ring cycle)


def window(vdd):
    return 0.8, vdd - 0.6


def ring_copy(k, band, vctrl, vdd):
    """Regulator + ring + restorer on its own bias, VCTRL from an ideal source; the ring's current through Vi<k>."""
    return [*(f"Vb{k}_{bit} b{k}_{bit} 0 {vdd * ((band >> bit) & 1):g}" for bit in range(3)),
            f"Vc{k} vc{k} 0 {vctrl:.5f}", f"Xbias{k} vdd 0 ibcp{k} ib{k} vp{k} 0 bias", f"Vibcp{k} vdd ibcp{k} 0",
            f"Xreg{k} vc{k} vreg{k} 0 vp{k} ib{k} vdd 0 reg", f"Vi{k} vreg{k} vr{k} 0",
            f"Xring{k} vr{k} ro{k} b{k}_0 b{k}_1 b{k}_2 0 ring", f"Xlvl{k} ro{k} ck{k} ckb{k} vdd 0 lvl",
            f"Cck{k} ck{k} 0 30f", f"Cckb{k} ckb{k} 0 30f"]   # the divider's, the gate's and ckdiv4's inputs and wire


def ring_run(folder, preamble, vdd, name, cases, runs=None):
    """[(f at CK, mean VREG, mean ring current)] of each (band, VCTRL) case, counted over RING_RUNS[runs or name]."""
    ring_stop, ring_count = RING_RUNS[runs or name]
    lines = [preamble, f"Vdd vdd 0 {vdd:g}"]
    for k, (band, volts) in enumerate(cases):
        lines += ring_copy(k, band, volts, vdd)
    lines.append(".ic " + " ".join(f"v(ro{k})=0 v(vreg{k})={v:.4f}" for k, (_, v) in enumerate(cases)))
    probes = " ".join(f"v(ck{k}) v(vreg{k}) i(vi{k})" for k in range(len(cases)))
    lines += [".option method=trap", f".save {probes}", ".control", "set num_threads=1", "set filetype=binary",
              f"tran 20p {ring_stop + 13e-12:.6g} 0 19.7p", f"write {name}.raw {probes}", ".endc", ".end"]
    ngspice("\n".join(lines), name, folder)
    wave = rawfile.read(folder / f"{name}.raw")
    time = wave["time"]
    late = time >= ring_count
    out = []
    for k in range(len(cases)):
        rises = rawfile.crossings(time, wave[f"v(ck{k})"], vdd / 2)
        rises = rises[rises >= ring_count]
        f = (rises.size - 1) / (rises[-1] - rises[0]) if rises.size >= 6 else math.nan
        out.append((f, mean(time[late], wave[f"v(vreg{k})"][late]), mean(time[late], wave[f"i(vi{k})"][late])))
    return out


def mean(time, wave):
    return float(np.sum(0.5 * (wave[1:] + wave[:-1]) * np.diff(time)) / (time[-1] - time[0]))


def characterise(folder, preamble, vdd):
    """Band and code as the controller chooses them (rules.py), the VCTRL of 1 GHz, Kvco there, the ring's
    current and VREG - VCTRL there."""
    import rules
    vpre = (vdd * 10 / 18, vdd * 11 / 18)
    # a deck a band (bands0.sp .. bands7.sp): the eight rings, each on its own bias, in one transient shared
    # its time steps and cost 47 s at tt, the eight decks 15 s, with the same band, code, Kvco and VCTRL of
    # 1 GHz (this bench at tt through signoff sim, on 4025a16 and with this change)
    at_vpre = [ring_run(folder, preamble, vdd, f"bands{b}", [(b, vpre[0])], runs="bands")[0] for b in range(8)]
    freqs = [f for f, _, _ in at_vpre]
    band = int(rules.choose_band(freqs, F_TARGET))
    if not 0 <= band <= 7 or math.isnan(freqs[band]):
        fail(f"rules.choose_band chose band {band}, which does not run at the preset level")
    f_lo = freqs[band]
    # the band's 1 GHz point, estimated from the lower preset level with a first gain of 2.5 GHz/V, then measured
    guess = vpre[0] + (F_TARGET - f_lo) / 2.5e9
    lo, hi = window(vdd)
    guess = min(max(guess, lo + POINT_STEP), hi - POINT_STEP)
    pts = [guess - POINT_STEP, guess + POINT_STEP]
    found = ring_run(folder, preamble, vdd, "points", [(band, vpre[1]), (band, pts[0]), (band, pts[1])])
    f_hi = found[0][0]
    code = int(rules.choose_ic(f_lo, f_hi, RATIO_CODE))
    (fa, va, ia), (fb, vb, ib) = found[1], found[2]
    if math.isnan(fa) or math.isnan(fb) or fb <= fa:
        fail(f"band {band} does not run, or its frequency does not rise, between {pts[0]:.3f} and {pts[1]:.3f} V")
    kvco = (fb - fa) / (pts[1] - pts[0])
    v_lock = pts[0] + (F_TARGET - fa) / kvco
    if not pts[0] - 2 * POINT_STEP <= v_lock <= pts[1] + 2 * POINT_STEP:
        fail(f"band {band}'s 1 GHz point, {v_lock:.3f} V, is far from the points measured")
    share = (v_lock - pts[0]) / (pts[1] - pts[0])
    return dict(band=band, code=code, kvco=kvco, v_lock=v_lock, points=[(pts[0], fa), (pts[1], fb)],
                i_ring=ia + share * (ib - ia), g_ring=(ib - ia) / (vb - va),
                vreg=va + share * (vb - va))


def figures(folder, preamble, vdd, ch):
    """Icp of the chosen code at the VCTRL of 1 GHz; the filter's R, C1, C2; the regulator's pole."""
    import blocks
    v = ch["v_lock"]
    lines = [preamble, f"Vdd vdd 0 {vdd:g}", f"Vhi hi 0 {vdd:g}",
             *(f"Vi{b} i{b} 0 {vdd * ((ch['code'] >> b) & 1):g}" for b in range(3)),
             "Xbu vdd 0 ibu vdd vpu 0 bias", "Xbd vdd 0 ibd vdd vpd 0 bias",
             "Xcpu hi 0 0 hi hi 0 i0 i1 i2 ibu vcu vdd 0 cp", f"Vcu vcu 0 {v:.5f}",
             "Xcpd 0 hi hi 0 hi 0 i0 i1 i2 ibd vcd vdd 0 cp", f"Vcd vcd 0 {v:.5f}",
             "Iz 0 vz dc 0 ac 1", "Xlpf vz 0 lpf", f"Vzdc vzdc 0 {v:.5f}", "Rzdc vz vzdc 1e12",
             "Xbr vdd 0 ibr2 ibr vpr 0 bias", "Vibr2 vdd ibr2 0", f"Vrc rc 0 dc {v:.5f} ac 1",
             "Xreg rc vreg 0 vpr ibr vdd 0 reg",
             f"Gl vreg 0 vreg 0 {ch['g_ring']:.6g}", f"Il vreg 0 {ch['i_ring'] - ch['g_ring'] * ch['vreg']:.6g}",
             ".control", "set num_threads=1", "op", "print i(vcu) i(vcd)",
             "ac dec 20 1k 1g", "wrdata figures_ac.txt v(vz) v(vreg)", ".endc", ".end"]
    log = ngspice("\n".join(lines), "figures", folder)
    import re
    found = dict(re.findall(r"(?im)^i\((vc[ud])\)\s*=\s*(\S+)", log))
    if set(found) != {"vcu", "vcd"}:
        fail("figures.sp: the pump's currents were not printed")
    icp = 0.5 * (float(found["vcu"]) - float(found["vcd"]))   # UP sources into its source's + node, DN draws
    if not icp > 0:
        fail(f"figures.sp: no pump current ({found})")
    table = np.loadtxt(folder / "figures_ac.txt")
    f = table[:, 0]
    r, c1, c2 = blocks.fit_filter(f, table[:, 1] + 1j * table[:, 2])
    f_reg, _, _ = blocks.fit_pole(f, table[:, 4] + 1j * table[:, 5])
    return dict(icp=icp, r=r, c1=c1, c2=c2, f_reg=f_reg)


def hold_run(folder, preamble, vdd, ch):
    """The transistor run: lock (REF = FB), REF stopped, the held DN cut, cp_en dropped by the rule."""
    t_ck4 = 4 / F_TARGET
    t_stop = (STOP_AFTER - 0.25) / F_REF + 2e-9          # REF's last edge is FB's last rise before the FB fall that
                                                          # takes run low (the ring starts up to 40 % fast: 6 or 7 edges)
    stop = t_stop + KICK_S + 10e-9                       # REF's last edge is 15 ns before t_stop
    bits = lambda name, value: [f"V{name}{b} {name}{b} 0 {vdd * ((value >> b) & 1):g}" for b in range(3)]
    lines = [preamble, f"Vdd vdd 0 {vdd:g}", *bits("b", ch["band"]), *bits("i", ch["code"]),
             "Xb vdd 0 ibcp ibreg vpre 0 bias",
             "Xpfd ref fb up upb dn dnb vdd 0 pfd", "Xpwf up dn upl dnl vdd 0 pwflag",
             "Xcp up upb dn dnb en lim i0 i1 i2 ibcp vcp vdd 0 cp", "Vm vcp vctrl 0",
             "Xlpf vctrl 0 lpf", "Vpre pre 0 0", "Xreg vctrl vreg pre vpre ibreg vdd 0 reg",
             "Xring vreg ro b0 b1 b2 0 ring", "Xlvl ro ck ckb vdd 0 lvl",
             "Cck ck 0 30f", "Cckb ckb 0 30f",                       # as in the ring runs
             "Cfb fb 0 5f", "Cref ref 0 5f", "Cupl upl 0 5f", "Cdnl dnl 0 5f",   # the controller's inputs
             # LIM after the operating point (the armed limiter has no DC solution at ss_cold in the loop's deck)
             f"Vlim lim 0 pwl(0 0 0.3n 0 0.35n {vdd:g})",
             # REF runs until t_stop; the pump is armed for the kill only after it
             f"Vrun run 0 pwl(0 {vdd:g} {t_stop:.6g} {vdd:g} {t_stop + 50e-12:.6g} 0)",
             f"Varm arm 0 pwl(0 0 {t_stop:.6g} 0 {t_stop + 50e-12:.6g} {vdd:g})",
             "Aad [ck dnl run arm] [ckd dnld rund armd] adc",
             f".model adc adc_bridge(in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=1e-12 fall_delay=1e-12)",
             # FB: the ring's CK divided by 20; REF: the same edges while run is high
             "Adiv ckd fbd div20",
             f".model div20 d_fdiv(div_factor={N_RATIO} high_cycles={N_RATIO // 2} i_count=0 rise_delay=1e-12 fall_delay=1e-12)",
             # run, taken at FB's falls, so REF never gets a cut pulse
             "Afbn fbd fbn inv", ".model inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)",
             "Arun rund fbn zero zero runq runqn dff_set",
             ".model dff_set d_dff(ic=1 clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)",
             "Aref [fbd runq] refd and2",
             ".model and2 d_and(rise_delay=1e-12 fall_delay=1e-12)",
             # the pump's enable: on EN_AFTER after REF's first edge (a flop clocked by REF's first rise, delayed),
             # off at DNL's rise after the stop plus KILL_CK4_PERIODS periods of CK/4 (a set-only flop: kill)
             f"Aenb refd refx dly_en", f".model dly_en d_buffer(rise_delay={EN_AFTER:.6g} fall_delay=1e-12)",
             "Aon one refx zero zero onq onqn dff", "Adnl dnld dnlx dly_kill",
             f".model dly_kill d_buffer(rise_delay={KILL_CK4_PERIODS * t_ck4:.6g} fall_delay=1e-12)",
             "Atrig [dnlx armd] trig and2", "Akill one trig zero zero kq kqn dff",
             ".model dff d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)",
             "Aen [onq kqn] end and2",
             "Aone one pullup", ".model pullup d_pullup", "Azero zero pulldown", ".model pulldown d_pulldown",
             "Ada [fbd refd end] [fb ref en] dac",
             f".model dac dac_bridge(out_low=0 out_high={vdd:g} t_rise=30e-12 t_fall=30e-12)",
             f".ic v(vctrl)={ch['v_lock']:.5f} v(xlpf.nz)={ch['v_lock']:.5f} v(vreg)={ch['vreg']:.5f} "
             f"v(xcp.vd)={ch['v_lock']:.5f} v(ro)=0",
             ".option method=trap itl1=1000 rshunt=1e12",
             ".save v(ck) v(ref) v(fb) v(up) v(dn) v(dnl) v(en) v(vctrl) v(vreg) i(vm)",
             ".control", "set num_threads=1", "set filetype=binary",
             f"tran {STEP:.3g} {stop + 7e-12:.6g} 0 {STEP * 0.97:.4g}",
             "write hold.raw v(ck) v(ref) v(fb) v(up) v(dn) v(dnl) v(en) v(vctrl) v(vreg) i(vm)", ".endc", ".end"]
    ngspice("\n".join(lines), "hold", folder)
    return rawfile.read(folder / "hold.raw")


def ck4_deviation(ck_rises, t_from, t_to, f_lock):
    """(end time, deviation) of each CK/4 period (4 CK cycles) from the first CK rise after t_from, up to t_to."""
    ck = ck_rises[ck_rises > t_from]
    groups = ck[::4]
    groups = groups[groups <= t_to]
    if groups.size < 2:
        return np.array([]), np.array([])
    f = 4.0 / np.diff(groups)
    return groups[1:], f / f_lock - 1


def model_cut(folder, header, netlist, vdd, ch):
    """The model's own cut, as the model bench gives it to the event model: the held DN's charge into VCTRL
    in the model bench's Kpd deck (blocks.kpd_decks, the DN-alone one of its held pulses: FB 3 ns ahead of
    REF, the limiter armed, VCTRL held) at this bench's 1 GHz point and code, counted as held_results
    counts it (C, > 0). Only that deck is run: the event model delivers Kpd for held / Kpd, the same charge."""
    import blocks
    decks = blocks.kpd_decks(dict(header=header, netlist=netlist), vdd, ch["v_lock"], ch["code"], "held")
    deck, name = decks[len(blocks.KPD_OFFSETS_PS) + 1]        # the offsets, then UP alone, then DN alone
    try:
        where = blocks.run(deck, name, folder)
    except blocks.SimulationError as error:
        fail(str(error))
    wave = blocks.raw.read(where / f"{name}.raw")
    q = -blocks.period_charge(wave["time"], wave["i(vkc)"], blocks.KPD_EDGES_NS[-1])
    if not q > 0:
        fail(f"the Kpd deck's held DN gave no charge out of VCTRL ({q * 1e15:.3f} fC)")
    return q


def model_kick(ch, fig, v0, d_dn, held):
    """The event model's analogue part for the same case: returns the CK/4-averaged deviations over KICK_S.
    held: the DN pulse's length at Icp (the model's cut charge over Icp)."""
    import event
    fig = dict(fig, window=window(fig["vdd"]))
    an = event.Analog(fig, v0)
    ring = event.Ring([ch["points"]], fig["window"])
    f_lock = ring.freq(0, an.vreg)
    dt = 5e-12
    t, phase, f_prev = 0.0, 0.0, f_lock
    t_dn = None
    rises = []
    next_cycle = 1.0
    while t < KICK_S + 20e-9:
        if t_dn is None and phase >= N_RATIO:          # FB's next rise, 20 cycles after REF's (and FB's) last
            t_dn = t + d_dn
        # the DN pulse's share of this step, so that the charge is Icp * held exactly (a whole step on or
        # off would round the pulse to 5 ps: 1 % of a 0.5 ns cut)
        on = 0.0 if t_dn is None else max(0.0, min(t + dt, t_dn + held) - max(t, t_dn)) / dt
        an.advance(dt, -fig["icp"] * on, False, v0)
        f = ring.freq(0, an.vreg)
        phase += 0.5 * (f + f_prev) * dt
        f_prev = f
        t += dt
        while phase >= next_cycle:
            rises.append(t - (phase - next_cycle) / f)
            next_cycle += 1.0
    _, dev = ck4_deviation(np.array(rises), -1e-12, KICK_S, f_lock)
    return dev


def main():
    header, netlist_path, folder = need("SIGNOFF_HEADER"), need("SIGNOFF_NETLIST"), Path(need("SIGNOFF_DIR"))
    vdd = float(need("SIGNOFF_VDD"))
    netlist = Path(netlist_path).read_text()
    (folder / "kit_cells.spice").write_text(kit_cells([netlist]))
    preamble = "\n".join(["* unaring reference-loss bench", f'.include "{header}"', f'.include "{netlist_path}"',
                          '.include "kit_cells.spice"'])
    ch = characterise(folder, preamble, vdd)
    fg = figures(folder, preamble, vdd, ch)
    print(f"band = {ch['band']}")
    print(f"ic_code = {ch['code']}")
    print(f"kvco_ghz_per_v = {ch['kvco'] / 1e9:.4f}")
    print(f"vctrl_lock_v = {ch['v_lock']:.4f}")
    print(f"icp_ua = {fg['icp'] * 1e6:.3f}")
    print(f"filter_r_kohm = {fg['r'] / 1e3:.4f}")
    print(f"filter_c1_pf = {fg['c1'] * 1e12:.3f}")
    print(f"filter_c2_pf = {fg['c2'] * 1e12:.4f}")
    print(f"reg_pole_mhz = {fg['f_reg'] / 1e6:.2f}")

    wave = hold_run(folder, preamble, vdd, ch)
    time = wave["time"]
    half = vdd / 2
    ck = rawfile.crossings(time, wave["v(ck)"], half)
    ref = rawfile.crossings(time, wave["v(ref)"], half)
    fb = rawfile.crossings(time, wave["v(fb)"], half)
    dn = rawfile.crossings(time, wave["v(dn)"], half)
    dnl = rawfile.crossings(time, wave["v(dnl)"], half)
    en_fall = rawfile.crossings(time, wave["v(en)"], half, rising=False)
    if ref.size < STOP_AFTER - 1:
        fail(f"REF has {ref.size} rising edges, {STOP_AFTER - 1} or more expected")
    t_last = ref[-1]
    fb_next = fb[fb > t_last + 1e-9]
    if not fb_next.size:
        fail("no FB rise after REF's last edge: the ring or the divider stopped")
    t_fb = fb_next[0]
    dn_after = dn[(dn > t_fb) & (dn < t_fb + 2e-9)]
    if not dn_after.size:
        fail("the FB rise after REF's last edge raised no DN")
    t_dn = dn_after[0]
    dnl_after = dnl[(dnl > t_dn) & (dnl < t_dn + 3e-9)]
    kill = en_fall[en_fall > t_dn]
    if not dnl_after.size or not kill.size:
        fail("the held DN raised no DNL, or cp_en did not fall")
    t_kill = kill[0]
    before = ck[(ck > t_last - LOCK_COUNT / F_REF) & (ck <= t_last)]
    f_lock = (before.size - 1) / (before[-1] - before[0])
    first = ck[(ck > t_last - LOCK_COUNT / F_REF) & (ck <= t_last - (LOCK_COUNT - 1) / F_REF)]
    last = ck[(ck > t_last - 1 / F_REF) & (ck <= t_last)]
    pre = ((last.size - 1) / (last[-1] - last[0])) / ((first.size - 1) / (first[-1] - first[0])) - 1
    # the held DN's charge into the filter, from FB's rise to cp_en's fall, over Icp (the meter: pump to filter)
    keep = (time >= t_fb - 0.2e-9) & (time <= t_kill)
    q = float(np.sum(0.5 * (wave["i(vm)"][keep][1:] + wave["i(vm)"][keep][:-1]) * np.diff(time[keep])))
    held = -q / fg["icp"]
    t_end, dev = ck4_deviation(ck, t_last, t_last + KICK_S, f_lock)
    if dev.size < int(KICK_S * F_TARGET / 4 * 0.8):
        fail(f"only {dev.size} CK/4 periods in the {KICK_S * 1e9:.0f} ns after REF's last edge")
    kick = dev[np.argmax(np.abs(dev))]
    print(f"f_lock_ghz = {f_lock / 1e9:.5f}")
    print(f"pre_drift_pct = {pre * 100:.4f}")
    print(f"dn_delay_ps = {(t_dn - t_fb) * 1e12:.1f}")
    print(f"dnl_delay_ns = {(dnl_after[0] - t_dn) * 1e9:.4f}")
    print(f"cut_after_dn_ns = {(t_kill - t_dn) * 1e9:.4f}")
    print(f"cut_ns = {(t_kill - t_last) * 1e9:.4f}")
    print(f"held_ns = {held * 1e9:.4f}")
    print(f"kick_signed_pct = {kick * 100:.4f}")
    print(f"kick_pct = {abs(kick) * 100:.4f}")

    # the model: VCTRL at REF's last edge, the bench's own figures, and the model's own cut (the Kpd deck's
    # held DN charge), with the transistor run's charge printed beside it
    q_model = model_cut(folder, header, netlist_path, vdd, ch)
    print(f"held_fc = {-q * 1e15:.3f}")
    print(f"held_model_fc = {q_model * 1e15:.3f}")
    print(f"held_model_ns = {q_model / fg['icp'] * 1e9:.4f}")
    print(f"held_model_error_pct = {(q_model / -q - 1) * 100:.2f}")
    v0 = float(np.interp(t_last, time, wave["v(vctrl)"]))
    fig = dict(vdd=vdd, r=fg["r"], c1=fg["c1"], c2=fg["c2"], f_reg=fg["f_reg"], icp=fg["icp"])
    mdev = model_kick(ch, fig, v0, t_dn - t_fb, q_model / fg["icp"])
    mkick = mdev[np.argmax(np.abs(mdev))]
    print(f"kick_model_signed_pct = {mkick * 100:.4f}")
    print(f"kick_model_pct = {abs(mkick) * 100:.4f}")
    print(f"kick_model_error_pct = {abs(abs(mkick) / abs(kick) - 1) * 100:.3f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"refloss_cpu_s = {used.ru_utime + used.ru_stime + own.ru_utime + own.ru_stime:.1f}")


if __name__ == "__main__":
    main()
