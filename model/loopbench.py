#!/usr/bin/env python3
"""The loop bench of unaring at one corner (`python3 model/bench.py loop`, run by signoff).

It reads $SIGNOFF_HEADER (the corner's models, .temp and vdd), $SIGNOFF_NETLIST (the leaf blocks and
the kit cells they use) and works in $SIGNOFF_DIR. With LOOP_WHOLE=1 it runs `make loop`'s whole
transistor loop from the preset instead (benches/loop.py, main()). Otherwise, two runs and the
figures they need (CI's CPU budget). Each row's figure
names its run: freq_error_ppm is the settling run's; correction_ok, model_error_pct, count_errors
and power_mw are the transistor pair's.

0. The ring run and the curve run (benches/loop.py, characterise): regulator + ring + restorer at
   this corner, every band at VPRE as the band search counts it, the chosen band at the upper
   preset level and at two VCTRL points; model/rules.py chooses the band and the IC code from those
   counts as the controller does. The divider's latency from its reset.
   The figures deck: the chosen code's Icp with the transistor bias at the lock VCTRL (UP held, DN
   held), the filter's R, C1, C2 as the kit gives them at this corner (an AC fit of its impedance),
   and the regulator's pole (VREG over VCTRL, AC, the ring's supply current as its load).
1. The settling run: PFD, pump, filter, regulator and bias on transistors; the ring, restorer and
   divider as one behavioural phase model fitted to this corner's band (frequency and supply current
   against VREG) that gives FB directly; gate and buffer left out. It starts from the preset (PRE
   held for PRESET_TIME, VCTRL = VPRE, the chosen band and IC code) with FB's first edge
   PHASE_ERROR behind REF's, and runs SETTLE_TSTOP. Prints freq_error_ppm (FB's mean frequency times
   N over the last microsecond against 1 GHz), settle_us (from the end of the preset to the REF edge
   after which the phase error stays within 100 ps) and phase_error_end_ps.
2. The transistor pair: every block on transistors (blocks/unaring_pll.spice), N = 20, 100 fF on
   CLK_OUT, gate open, LIM = 1 (Locked; raised at 5 ns, after the operating point), started in lock
   (VCTRL at the 1 GHz point of the curve, REF's first edge where FB's first is due after the
   divider's reset), run twice from the same start with
   REF's edges from the eleventh on moved by +100 ps and by -100 ps; PAIR_TSTOP each, both at once.
   Half their difference is the step response. Prints correction_ok, model_error_pct (largest
   |model - transistor| FB shift at the FB edges after the step, % of the 100 ps step; the model is
   model/linear.py's phase_step_sampled, the sampled loop, with this corner's measured Kvco, Kpd, R,
   C1, C2 and regulator pole), model_error_ct_pct (the same with the continuous-time phase_step, for
   comparison), count_errors (FB periods of both runs that are not exactly N CLK_OUT periods, of
   fb_periods) and power_mw (mean supply power over both runs from the step to their end).
3. The Kpd run (model/blocks.py, kpd_lines; the model bench runs the same deck): bias + PFD + pump at
   the chosen code, LIM = 1, VCTRL held by a source at the lock point, one copy for each FB - REF
   offset in blocks.KPD_OFFSETS_PS (-100 to +100 ps); the charge into VCTRL over the REF period
   after the first edge. Kpd is the least-squares slope of that charge against the offset (C/s);
   prints kpd_ratio = Kpd / Icp (1 for an ideal PFD and pump), kpd_q0_fc (the charge at zero offset)
   and the loop's fc and phase margin with Kpd.
cpu_s is the bench's CPU time (this process and every ngspice run).
"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import blocks  # noqa: E402  (model/blocks.py: the Kpd deck, shared with the model bench)
import loop  # noqa: E402  (benches/loop.py)
import rawfile  # noqa: E402
from loop import F_REF, N_RATIO, F_TARGET, fail, bits, subckt_nets  # noqa: E402

STEP = 100e-12            # the REF phase step of the transistor pair (spec: model_match)
STEP_EDGE = 10            # REF edges before the step: edges 0..9 unmoved, the step from edge 10 on
PAIR_TSTOP = 0.4e-6       # each run of the pair: the step 0.24 us in, then 8 REF periods of response (the
                          # transistors' step response peaks at 80 ns and settles within 0.15 us at tt); about
                          # 4 core-minutes each, which holds the bench within 10 core-minutes a corner
SETTLE_TSTOP = 3.0e-6     # the settling run: VCTRL = VPRE leaves a frequency error of up to 7 % (ss: the nearest
                          # band 6.6 % slow at VPRE), whose slow tail (the zero at fc/4, about 0.4 us) needs
                          # 2.6 us to come within 100 ppm over the last microsecond at ss
SETTLE_STEP = 0.1e-9      # its largest time step, with gear integration: the +-100 ps step response then
                          # carries +-4 ps of numerical phase noise (about 5 ppm over 1 us); trap at 0.1 ns
                          # gave +-20 ps, trap at 0.02 ns none (at four times the CPU)
FB_SHARPNESS = 300        # the behavioural FB's edge: tanh(300 sin(2 pi phase)), about 25 ps 10-90 %


# ---- 0. the figures deck: Icp, the filter's R and C, the regulator's pole ----

def figures_run(corner, fig, folder):
    vdd, v = corner.vdd, fig["v_lock"]
    poly = fig["curve"].i_of_vreg
    load = f"{poly[0]:.6e}*v(vreg)*v(vreg) + {poly[1]:.6e}*v(vreg) + {poly[2]:.6e}"
    lines = ["Vdd vdd 0 {vdd}", *bits("ic", fig["code"], 3, vdd), "Vhi hi 0 {vdd}",
             # the pump with UP held (copy u) and with DN held (copy d), each on its own transistor bias
             "Xbu vdd 0 ibu vdd vpu 0 bias", "Xbd vdd 0 ibd vdd vpd 0 bias",
             "Xcpu hi 0 0 hi hi 0 ic0 ic1 ic2 ibu vcu vdd 0 cp", f"Vcu vcu 0 {v:.5f}",
             "Xcpd 0 hi hi 0 hi 0 ic0 ic1 ic2 ibd vcd vdd 0 cp", f"Vcd vcd 0 {v:.5f}",
             # the filter's impedance: 1 A of AC into VCTRL, its DC level held through 1 TOhm
             "Xlpf vf 0 lpf", "Iac 0 vf dc 0 ac 1", f"Vfdc vfdc 0 {v:.5f}", "Rfdc vf vfdc 1e12",
             # the regulator from VCTRL to VREG, loaded by the ring's supply current at VREG
             "Xbr vdd 0 vdd ibr vpr 0 bias", f"Vrc rc 0 dc {v:.5f} ac 1",
             "Xreg rc vreg 0 vpr ibr vdd 0 reg", f"Bring vreg 0 I = {load}",
             ".control", "op",
             "print i(vcu) i(vcd)",
             "ac dec 40 1e4 1e9",
             "wrdata figures_ac.txt v(vf) v(vreg)",
             ".endc"]
    log = loop.ngspice(corner.deck("the figures: Icp, the filter, the regulator's pole", lines), "figures", folder)
    found = dict(re.findall(r"(?im)^i\((vc[ud])\)\s*=\s*(\S+)", log))
    if set(found) != {"vcu", "vcd"}:
        fail("figures run: the pump currents were not printed")
    icp_up, icp_dn = float(found["vcu"]), -float(found["vcd"])   # UP sources into VCTRL's source, DN draws from it
    table = np.loadtxt(folder / "figures_ac.txt")
    freq = table[:, 0]
    z = table[:, 1] + 1j * table[:, 2]                 # V per A: the filter's impedance
    h = table[:, 4] + 1j * table[:, 5]                 # VREG over VCTRL
    r, c1, c2 = filter_fit(freq, z)
    f_reg, f_3db = regulator_pole(freq, h)
    return dict(icp_up=icp_up, icp_dn=icp_dn, icp=(icp_up + icp_dn) / 2, r=float(r), c1=float(c1), c2=float(c2),
                f_reg=float(f_reg), f_reg_3db=float(f_3db))


def filter_fit(freq, z):
    """R, C1, C2 of Z = (R + 1/(s C1)) || 1/(s C2) from the AC impedance: Y - s C2 = 1/(R + 1/(s C1)),
    so Re(1/(Y - s C2)) = R at every frequency for the right C2; least squares over all three."""
    from scipy import optimize
    s = 2j * math.pi * freq
    y = 1 / z
    c_total = float(np.imag(y[0]) / (2 * math.pi * freq[0]))           # C1 + C2 at the lowest frequency
    c2_guess = float(np.imag(y[-1]) / (2 * math.pi * freq[-1]))        # C2 above the pole
    r_guess = float(np.real(1 / (y[-1] - s[-1] * c2_guess)))

    def misfit(x):
        r, c1, c2 = x[0] * 1e3, x[1] * 1e-12, x[2] * 1e-12
        model = s * c2 + s * c1 / (1 + s * r * c1)
        return np.concatenate([np.real(model / y - 1), np.imag(model / y - 1)])

    best = optimize.least_squares(misfit, [r_guess / 1e3, (c_total - c2_guess) / 1e-12, c2_guess / 1e-12])
    r, c1, c2 = best.x[0] * 1e3, best.x[1] * 1e-12, best.x[2] * 1e-12
    if np.max(np.abs(misfit(best.x))) > 0.02:
        fail(f"figures run: the filter's impedance is not R + C1 with C2 across (misfit {np.max(np.abs(misfit(best.x))):.3f})")
    return r, c1, c2


def regulator_pole(freq, h):
    """The regulator's closed-loop pole as a single pole: the one with the same phase lag as VREG/VCTRL
    at 10 MHz (the loop's phase margin sees the regulator there, around fc to 5 fc), and its -3 dB point."""
    gain = h / h[0]
    at = np.argmin(np.abs(freq - 10e6))
    lag = -np.angle(gain[at])
    if not 0 < lag < math.pi / 2:
        fail(f"figures run: the regulator's phase at 10 MHz is {math.degrees(-lag):.1f} degrees")
    below = np.nonzero(np.abs(gain) < 1 / math.sqrt(2))[0]
    f_3db = float(freq[below[0]]) if below.size else math.nan
    return float(freq[at] / math.tan(lag)), f_3db


# ---- 0b. the PFD + pump's charge per unit of phase (Kpd) ----

def kpd_deck(corner, fig):
    """The PFD + pump with the transistor bias at the chosen code, VCTRL held at the lock point, FB offset
    from REF by each of blocks.KPD_OFFSETS_PS (model/blocks.py, kpd_lines: the same deck as the model
    bench's)."""
    return corner.deck("the PFD + pump's charge against phase (Kpd)",
                       blocks.kpd_body(corner.vdd, fig["v_lock"], fig["code"]))


def kpd_figures(folder):
    wave = rawfile.read(folder / "kpd.raw")
    try:
        return blocks.kpd_results(wave["time"], [wave[name] for name in blocks.kpd_vectors()])
    except blocks.SimulationError as error:
        fail(str(error))


# ---- 1. the settling run ----

def settling_run(corner, fig, folder):
    vdd, curve = corner.vdd, fig["curve"]
    release = loop.PRESET_TIME
    f_vpre = fig["f_at_vpre"][fig["band"]]
    first_fb = release + fig["latency"] / f_vpre
    edges = loop.ref_edges(first_fb - loop.PHASE_ERROR, SETTLE_TSTOP)
    fpoly, ipoly = curve.f_of_vreg, curve.i_of_vreg
    offset = -fig["latency"] / N_RATIO                 # FB's phase at the release: its first edge after the latency
    phase = f"v(ph) + {offset:.6f} + {F_REF:.6e} * max(time - {release:.6e}, 0)"
    freq = f"({fpoly[0]:.8e}*v(vreg)*v(vreg) + {fpoly[1]:.8e}*v(vreg) + {fpoly[2]:.8e})"
    load = f"{ipoly[0]:.6e}*v(vreg)*v(vreg) + {ipoly[1]:.6e}*v(vreg) + {ipoly[2]:.6e}"
    lines = ["Vdd vdd 0 {vdd}", loop.ref_source(edges, vdd),
             *bits("ic", fig["code"], 3, vdd), "Vlim lim 0 0", "Vphi phi 0 0",
             f"Vpre pre 0 pwl(0 {{vdd}} {release - 50e-12:.5g} {{vdd}} {release:.5g} 0)",
             f"Vcpen cp_en 0 pwl(0 0 {release - 50e-12:.5g} 0 {release:.5g} {{vdd}})",
             "Xbias vdd 0 ibcp ibreg vpre phi bias",
             "Xpfd ref fb up upb dn dnb vdd 0 pfd",
             "Xcp up upb dn dnb cp_en lim ic0 ic1 ic2 ibcp vctrl vdd 0 cp",
             "Xlpf vctrl 0 lpf",
             "Xreg vctrl vreg pre vpre ibreg vdd 0 reg",
             # the ring, restorer and divider: the ring's supply current at VREG, and FB's phase in FB
             # cycles advancing at f(VREG) / N from the divider's release. The node ph holds only its
             # difference from F_TARGET / N (1 V a cycle on 1 nF): a node that grew with the whole phase
             # would carry a time-step error in proportion (the kit's tolerances are relative). FB rises
             # at each whole cycle of the phase, held low until a quarter cycle before the first.
             f"Bring vreg 0 I = {load}",
             f"Bph 0 ph I = 1e-9 * ({freq} - {F_TARGET:.6e}) / {N_RATIO} * u(time - {release:.6e})",
             "Cph ph 0 1n",
             f"Bfb fb 0 V = {vdd:g} * 0.5 * (1 + tanh({FB_SHARPNESS} * sin(6.283185307179586 * ({phase}))))"
             f" * 0.5 * (1 + tanh(200 * ({phase} + 0.25)))",
             "Cfbw fb 0 10f",                                 # FB's wire to the PFD and the logic
             f".ic v(ph)=0 v(vctrl)={fig['vpre'][0]:.5f} v(vreg)={fig['vpre'][0]:.5f} "
             + " ".join(f"v(xlpf.{net})={fig['vpre'][0]:.5f}" for net in subckt_nets(Path(corner.netlist).read_text(), "lpf")),
             ".option method=gear",
             ".save v(ref) v(fb) v(ph) v(vctrl) v(vreg) v(up) v(dn)",
             ".control", "set filetype=binary",
             f"tran {SETTLE_STEP:.4g} {SETTLE_TSTOP + 13e-12:.6g} 0 {SETTLE_STEP:.4g}",
             "write settle.raw v(ref) v(fb) v(ph) v(vctrl) v(vreg) v(up) v(dn)", ".endc"]
    return (corner.deck("the settling run: 50 MHz and DC blocks on transistors, a behavioural ring and divider", lines),
            release, offset)


def settling_figures(corner, release, offset, folder):
    vdd = corner.vdd
    wave = rawfile.read(folder / "settle.raw")
    time = wave["time"]
    errors = loop.phase_errors(time, wave["v(ref)"], wave["v(fb)"], vdd, release)
    if errors.shape[0] < 20:
        fail("settling run: fewer than 20 REF edges with an FB edge near them")
    fb = rawfile.crossings(time, wave["v(fb)"], vdd / 2)
    window = fb[fb >= time[-1] - 1e-6]
    f_out = N_RATIO * (window.size - 1) / (window[-1] - window[0])
    # the FB edges against the phase node's whole cycles: the behavioural divider's own accuracy
    whole = np.interp(fb[-1], time, wave["v(ph)"]) + offset + F_REF * (fb[-1] - release)
    settled = loop.settle_time(errors, loop.SETTLED_PS * 1e-12)
    out = dict(freq_error_ppm=abs(f_out / F_TARGET - 1) * 1e6, phase_error_start_ps=errors[0, 1] * 1e12,
               phase_error_end_ps=errors[-1, 1] * 1e12, fb_phase_residue=abs(whole - round(whole)),
               settle_us=(settled - release) * 1e6 if not math.isnan(settled) else math.nan,
               errors=errors)
    last = time >= time[-1] - 1e-6
    out["vctrl_end_v"] = loop.mean(time[last], wave["v(vctrl)"][last])
    tail = errors[errors[:, 0] >= time[-1] - 1e-6]
    out["phase_error_last_us_ps"] = float(np.max(np.abs(tail[:, 1]))) * 1e12
    return out


# ---- 2. the transistor pair ----

def pair_decks(corner, fig):
    vdd = corner.vdd
    release = loop.RELEASE
    first = release + fig["latency"] / F_TARGET            # FB's first edge in lock
    base = loop.ref_edges(first, PAIR_TSTOP)
    step_at = base[STEP_EDGE]
    decks = []
    for sign, name in ((1, "plus"), (-1, "minus")):
        edges = np.where(np.arange(base.size) >= STEP_EDGE, base + sign * STEP, base)
        deck, _ = loop.whole_deck(corner, fig, PAIR_TSTOP, edges, fig["v_lock"], False,
                                  f"the transistor pair, REF stepped by {sign * STEP * 1e12:+.0f} ps",
                                  vreg0=fig["vreg_lock"], lim=1, raw=f"{name}.raw")
        decks.append((deck, name))
    return decks, step_at


def pulses(time, wave, vdd, start, stop):
    """Total width at VDD/2 of the pulses that rise between start and stop."""
    rises = rawfile.crossings(time, wave, vdd / 2)
    falls = rawfile.crossings(time, wave, vdd / 2, rising=False)
    total = 0.0
    for t in rises[(rises >= start) & (rises <= stop)]:
        after = falls[falls > t]
        total += (after[0] if after.size else time[-1]) - t
    return total


def pair_figures(corner, fig, figs, kpd, step_at, folder):
    import linear
    vdd = corner.vdd
    runs = [rawfile.read(folder / f"{name}.raw") for name in ("plus", "minus")]
    fbs = [rawfile.crossings(w["time"], w["v(fb)"], vdd / 2) for w in runs]
    fbs = [f[f > loop.RELEASE] for f in fbs]
    count = min(f.size for f in fbs)
    if count < 15:
        fail(f"transistor pair: only {count} FB edges in a run")
    fb_p, fb_m = fbs[0][:count], fbs[1][:count]
    half = (fb_p - fb_m) / 2                                  # the FB shift of the step response
    before = fb_p < step_at - 1e-9
    after = fb_p > step_at
    pre_step = float(np.max(np.abs(half[before]))) if np.any(before) else math.nan
    # the model: linear.phase_step_sampled (the sampled loop) at the FB edges after the step, with this
    # corner's figures and the PFD + pump's measured charge per unit of phase (Kpd); for comparison the
    # continuous-time linear.phase_step with the same figures and Kpd (model_error_ct_pct)
    p = dict(icp=figs["icp"], kpd=kpd["kpd"], kvco=fig["kvco"], n=N_RATIO, r=figs["r"], c1=figs["c1"], c2=figs["c2"],
             f_ref=F_REF, f_reg=figs["f_reg"])
    t_after = (fb_p[after] + fb_m[after]) / 2 - step_at
    model, _ = linear.phase_step_sampled(np.maximum(t_after, 0.0), p, STEP)
    model_error = float(np.max(np.abs(model - half[after]))) / STEP * 100
    grid = np.arange(0, t_after[-1] + 2e-9, 0.5e-9)           # phase_step takes an even time grid from 0
    shift, _ = linear.phase_step(grid, p, STEP)
    model_ct = np.interp(t_after, grid, shift)
    model_ct_error = float(np.max(np.abs(model_ct - half[after]))) / STEP * 100
    fc, margin = linear.crossover(dict(p, kpd=None))          # with Icp, the pump's current
    fc_kpd, margin_kpd = linear.crossover(p)                  # with Kpd
    # the correction: the pump's net UP - DN time in the REF period that meets the step, VCTRL just
    # after it, and FB's shift at the run's end, each as half the pair's difference
    net = []
    for w in runs:
        t = w["time"]
        net.append(pulses(t, w["v(up)"], vdd, step_at - 2e-9, step_at + 0.5 / F_REF)
                   - pulses(t, w["v(dn)"], vdd, step_at - 2e-9, step_at + 0.5 / F_REF))
    net_half = (net[0] - net[1]) / 2
    grid = np.arange(step_at, step_at + 1 / F_REF, 0.1e-9)
    kick = (np.interp(grid, runs[0]["time"], runs[0]["v(vctrl)"]) - np.interp(grid, runs[1]["time"], runs[1]["v(vctrl)"])) / 2
    kick_charge = float(np.min(kick)) * figs["c2"]            # the first kick lands on C2 (R holds C1 off)
    probe = step_at + 1 / F_REF
    dv = (np.interp(probe, runs[0]["time"], runs[0]["v(vctrl)"]) - np.interp(probe, runs[1]["time"], runs[1]["v(vctrl)"])) / 2
    end_shift = float(half[after][-1])
    correction = int(net_half < -0.5 * STEP and dv < 0 and 0.5 * STEP < end_shift < 1.5 * STEP)
    # the count: CLK_OUT rising edges in each FB period
    bad, periods = 0, 0
    for w, f in zip(runs, fbs):
        clk = rawfile.crossings(w["time"], w["v(clk_out)"], vdd / 2)
        for a, b in zip(f[:-1], f[1:]):
            periods += 1
            bad += int(np.count_nonzero((clk > a) & (clk <= b)) != N_RATIO)
    power = []
    for w in runs:
        t = w["time"]
        keep = t >= step_at
        power.append(-loop.mean(t[keep], w["i(vdd)"][keep]) * vdd)
    clk = rawfile.crossings(runs[0]["time"], runs[0]["v(clk_out)"], vdd / 2)
    clk = clk[clk > step_at + 0.1e-6]
    return dict(correction_ok=correction, model_error_pct=model_error, model_ct_error_pct=model_ct_error,
                fc_kpd=fc_kpd, margin_kpd=margin_kpd, count_errors=bad, fb_periods=periods,
                power_mw=float(np.mean(power)) * 1e3, pre_step_ps=pre_step * 1e12, net_pump_ps=net_half * 1e12,
                dvctrl_mv=dv * 1e3, end_shift_ps=end_shift * 1e12, fc=fc, margin=margin,
                kick_ratio=kick_charge / (-figs["icp"] * STEP),
                clk_ghz=(clk.size - 1) / (clk[-1] - clk[0]) / 1e9,
                response=np.column_stack([t_after, half[after], model, model_ct]))


def main():
    if os.environ.get("LOOP_WHOLE") == "1":
        return loop.main()
    corner = loop.Corner()
    folder = corner.folder
    fig = loop.characterise(corner, folder)
    figs = figures_run(corner, fig, folder)
    settle_deck, release, offset = settling_run(corner, fig, folder)
    pair, step_at = pair_decks(corner, fig)
    loop.ngspice_all([pair[0], pair[1], (settle_deck, "settle"), (kpd_deck(corner, fig), "kpd")], folder, at_once=2)
    settle = settling_figures(corner, release, offset, folder)
    kpd = kpd_figures(folder)
    pair_out = pair_figures(corner, fig, figs, kpd, step_at, folder)
    np.savetxt(folder / "step_response.txt", pair_out["response"],
               header="t_after_step_s fb_shift_transistor_s fb_shift_sampled_model_s fb_shift_continuous_model_s")
    np.savetxt(folder / "settle_errors.txt", settle["errors"], header="ref_edge_s fb_minus_ref_s")

    print(f"icp_ua = {figs['icp'] * 1e6:.3f}")
    print(f"icp_mismatch_pct = {(figs['icp_up'] / figs['icp_dn'] - 1) * 100:.3f}")
    print(f"filter_r_kohm = {figs['r'] / 1e3:.4f}")
    print(f"filter_c1_pf = {figs['c1'] * 1e12:.3f}")
    print(f"filter_c2_pf = {figs['c2'] * 1e12:.4f}")
    print(f"reg_pole_mhz = {figs['f_reg'] / 1e6:.2f}")
    if not math.isnan(figs["f_reg_3db"]):
        print(f"reg_3db_mhz = {figs['f_reg_3db'] / 1e6:.2f}")
    print(f"model_fc_mhz = {pair_out['fc'] / 1e6:.4f}")
    print(f"model_phase_margin_deg = {pair_out['margin']:.2f}")
    # the PFD + pump's charge per unit of phase near lock against Icp (1 for an ideal PFD and pump)
    print(f"kpd_ua = {kpd['kpd'] * 1e6:.3f}")
    print(f"kpd_ratio = {kpd['kpd'] / figs['icp']:.4f}")
    print(f"kpd_q0_fc = {kpd['q0'] * 1e15:.4f}")
    print(f"kpd_residual_fc = {kpd['residual'] * 1e15:.4f}")
    print(f"model_fc_kpd_mhz = {pair_out['fc_kpd'] / 1e6:.4f}")
    print(f"model_phase_margin_kpd_deg = {pair_out['margin_kpd']:.2f}")
    # settling run
    print(f"freq_error_ppm = {settle['freq_error_ppm']:.3f}")
    print(f"settle_phase_error_start_ps = {settle['phase_error_start_ps']:.1f}")
    print(f"settle_phase_error_end_ps = {settle['phase_error_end_ps']:.2f}")
    if math.isnan(settle["settle_us"]):
        print("loop bench: the settling run's phase error is outside 100 ps at its end", file=sys.stderr)
    else:
        print(f"settle_us = {settle['settle_us']:.3f}")
        if settle["settle_us"] * 1e-6 + loop.PRESET_TIME > SETTLE_TSTOP - 1e-6:
            print("loop bench: the settling run settled inside its last microsecond, over which freq_error_ppm is counted",
                  file=sys.stderr)
    print(f"settle_vctrl_end_v = {settle['vctrl_end_v']:.4f}")
    print(f"settle_phase_error_last_us_ps = {settle['phase_error_last_us_ps']:.2f}")
    print(f"settle_fb_phase_residue = {settle['fb_phase_residue']:.6f}")
    # transistor pair
    print(f"correction_ok = {pair_out['correction_ok']}")
    print(f"step_pump_net_ps = {pair_out['net_pump_ps']:.1f}")
    print(f"step_dvctrl_mv = {pair_out['dvctrl_mv']:.4f}")
    # the step's first kick on C2 against Icp times the step (1 for a pump that gives Icp for exactly
    # the phase difference): how far the pump's charge per phase departs from the model's Icp
    print(f"step_kick_per_icp_step = {pair_out['kick_ratio']:.3f}")
    print(f"step_end_shift_ps = {pair_out['end_shift_ps']:.2f}")
    print(f"pair_pre_step_ps = {pair_out['pre_step_ps']:.4f}")
    print(f"model_error_pct = {pair_out['model_error_pct']:.2f}")
    print(f"model_error_ct_pct = {pair_out['model_ct_error_pct']:.2f}")
    print(f"count_errors = {pair_out['count_errors']}")
    print(f"fb_periods = {pair_out['fb_periods']}")
    print(f"power_mw = {pair_out['power_mw']:.4f}")
    print(f"pair_clk_ghz = {pair_out['clk_ghz']:.5f}")
    print(f"cpu_s = {loop.cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
