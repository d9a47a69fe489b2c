#!/usr/bin/env python3
"""The loop bench of unaring at one corner (`python3 model/bench.py loop`, run by signoff).

It reads $SIGNOFF_HEADER (the corner's models, .temp and vdd), $SIGNOFF_NETLIST (the leaf blocks and
the kit cells they use) and works in $SIGNOFF_DIR. With LOOP_WHOLE=1 it runs `make loop`'s whole
transistor loop from the preset instead (benches/loop.py, main()). Otherwise the runs below and the
figures they need (CI's CPU budget). Each row's figure names its run: freq_error_ppm is the settling
run's; correction_ok, model_error_pct, count_errors and power_mw are the transistor pair's.

0. The ring run (benches/loop.py, ring_run): regulator + ring + restorer at this corner, every band
   at VPRE as the band search counts it, and the bias's upper VPRE; model/rules.py chooses the band
   from those counts as the controller does. Then (characterise) the chosen band's staircase
   (blocks.band_deck, the model bench's deck) and the divider's latency from its reset
   (blocks.divider_deck): rules.py chooses the IC code from the staircase at the two preset levels,
   as the model bench does; the VCTRL of 1 GHz on the staircase (the start's first guess); quadratic
   fits of the band's frequency and ring current against VREG through the staircase's points near
   the span from VPRE to that point (the settling run's behavioural ring and the regulator's load).
   make loop's curve run, which measured the chosen band a second time, is not run here.
   The operating-point deck (op): the pump's Icp at the chosen code (UP held, DN held, VCTRL at that
   guess, each on its own transistor bias), and the regulator with its bias loaded by the ring's
   supply current against VREG (the curve runs' fit) at VCTRL START_SPAN either side of the guess:
   VREG and every internal node of the regulator in that loaded state.
1. The model's figures, with the model bench's own functions and decks (model/blocks.py): the chosen
   band's staircase (band_deck, run in step 0; curve and lock_point: the PCHIP through its points, the
   VCTRL of 1 GHz on it and Kvco there; ring_load: the ring's load there), the filter's and regulator's AC (ac_deck;
   fit_filter: R, C1, C2; fit_pole: the regulator's pole) and the PFD + pump's charge against phase
   with the held sides (kpd_decks, an offset a deck; kpd_results: Kpd and q0; held_results: the limiter's cut, as one-sided
   time at Kpd, as the event model takes it). The pair's model is linear.py's sampled loop with these.
2. The settling run: PFD, pump, filter, regulator and bias on transistors; the ring, restorer and
   divider as one behavioural phase model fitted to this corner's band (frequency and supply current
   against VREG) that gives FB directly; gate and buffer left out. It starts from the preset (PRE
   held for PRESET_TIME, VCTRL = VPRE, the chosen band and IC code) with FB's first edge
   PHASE_ERROR behind REF's, and runs SETTLE_TSTOP. Prints settle_us (from the end of the preset to
   the REF edge after which the phase error stays within 100 ps, loop.SETTLED_PS), and freq_error_ppm
   (FB's mean frequency times N over the last microsecond against 1 GHz) only when that edge comes
   at least 1 us before the run's end; otherwise no value, and why on stderr. The phase error at
   each REF edge goes to settle_errors.txt.
3. The start runs: the transistor pair's deck (every block on transistors, blocks/unaring_pll.spice,
   N = 20, 100 fF on CLK_OUT, gate open, LIM = 1 raised at 5 ns) at VCTRL START_SPAN either side of
   the guess, both filter nodes at VCTRL, VREG and the regulator's internal nodes at the op deck's
   loaded state (so the regulator starts settled: with VREG alone set, its internal nodes started from
   the unloaded ring's operating point and VREG rose 30 mV above its level in the first 5 ns, at
   ss_cold), the pump off, no REF: FB's first START_EDGES edges after the divider's reset. FB's period
   and first edge, interpolated in VCTRL between the two, give the VCTRL of a 20 ns FB period and
   when FB's first edge comes there.
4. The transistor pair: that deck at that VCTRL (the regulator's nodes interpolated likewise), REF's
   first edge at FB's first edge plus the PFD + pump's settled offset (q0 / Kpd: FB - REF where the
   charge a REF period is zero), the pump on 0.8 ns after it; run twice from that start with REF's
   edges from edge STEP_EDGE on (after the third) moved by +100 ps and by -100 ps, each run to the
   step plus compare.window: 1.3 times the model's peak time, at least 0.35 us. Prints FB - REF at each
   edge before the step (pair_phase_error_edge<k>_ps), the largest one-sided time (UP high without DN,
   DN without UP, at the PFD's outputs) in any REF period after the step in either run, correction_ok,
   model_error_pct (model/compare.py, error_pct: the largest |model - transistor| FB shift over every FB
   edge after the step, % of the step; half the pair's difference is the transistors' response) only
   while each side's one-sided time stays below the limiter's cut (the pair is linear; else no value,
   and why on stderr), model_error_ct_pct (the same against the continuous-time phase_step, for
   comparison), wrong_<case>_error_pct (the same comparison for each one-figure-wrong model built from
   this corner's fits, compare.wrong_models: Kvco, Kpd and R x0.7 and x1.3, C1 x0.5 and x2, C2 and the
   regulator's pole x0.5 and x2 where that moves the margin by more than 2 deg, each one's shift
   printed as wrong_<case>_margin_shift_deg), model_wrong_least_pct (the least of those) and
   model_separation_pct (that less model_error_pct, points of the step; row model_match_sep), the
   last two under the same condition as model_error_pct; one_sided_max_ps (the larger of
   one_sided_up_ps and one_sided_dn_ps, row loop_one_sided), count_errors (FB periods of both runs
   that are not exactly N CLK_OUT periods, of fb_periods) and power_mw (mean supply power over both
   runs from the step to their end). The response, per FB edge, goes to step_response.txt (benches/plot_step.py draws it).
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
import blocks  # noqa: E402  (model/blocks.py: the model bench's decks and fits)
import compare  # noqa: E402  (model/compare.py: the model against a measured step response)
import linear  # noqa: E402
import loop  # noqa: E402  (benches/loop.py)
import rawfile  # noqa: E402
from loop import F_REF, N_RATIO, F_TARGET, fail, bits, subckt_nets  # noqa: E402

STEP = compare.STEP       # the REF phase step of the transistor pair (spec: model_match), 100 ps
STEP_EDGE = 3             # REF edges before the step: edges 0..2 unmoved, the step from edge 3 on
START_SPAN = 4e-3         # the start runs: VCTRL this far either side of the curve's 1 GHz point (about
                          # 0.8 to 1.4 % of frequency, so the 20 ns period lies between them)
START_EDGES = 2           # FB edges each start run counts: its first edge and one period
SETTLE_TSTOP = 4.0e-6     # the settling run: VCTRL = VPRE leaves a frequency error of up to 7 % (ss: the nearest
                          # band 6.6 % slow at VPRE). At 3 us (CI check of 4025a16) ss and ss_cold came within
                          # 100 ps at 1.55 and 1.61 us but were still in the slow tail of the filter's zero
                          # (R C1 about 0.4 us) over the last microsecond: 39 to 21 ps and 72 to 51 ps of
                          # phase error, toward their zero-charge offsets of +15 and +50 ps, so freq_error_ppm
                          # read that approach (18.6 and 21.6 ppm). At 4 us (ss_cold, this bench on 8939757)
                          # the last microsecond wanders within 38 to 53 ps with no trend, and freq_error_ppm
                          # (13.7 ppm) is that wander of the first and last FB edges counted
SETTLE_STEP = 0.1e-9      # its largest time step, with gear integration: the +-100 ps step response then
                          # carries +-4 ps of numerical phase noise (about 5 ppm over 1 us); trap at 0.1 ns
                          # gave +-20 ps, trap at 0.02 ns none (at four times the CPU)
FB_SHARPNESS = 300        # the behavioural FB's edge: tanh(300 sin(2 pi phase)), about 25 ps 10-90 %


def run_jobs(jobs):
    """Runs callables one at a time (one ngspice process a run folder: signoff runs the benches side by
    side on every core); returns their results."""
    return [job() for job in jobs]


def blocks_run(deck, name, folder):
    """One of the model bench's decks, in its own subfolder; a failure fails the bench."""
    try:
        return blocks.run(deck, name, folder)
    except blocks.SimulationError as error:
        fail(str(error))


# ---- 0. the operating-point deck: Icp, and the regulator's loaded state ----

def op_deck(corner, fig):
    vdd, v = corner.vdd, fig["v_lock"]
    poly = fig["curve"].i_of_vreg
    reg_nets = subckt_nets(Path(corner.netlist).read_text(), "reg")
    lines = ["Vdd vdd 0 {vdd}", *bits("ic", fig["code"], 3, vdd), "Vhi hi 0 {vdd}", "Vlo lo 0 0",
             # the pump with UP held (copy u) and with DN held (copy d), each on its own transistor bias
             "Xbu vdd 0 ibu vdd vpu 0 bias", "Xbd vdd 0 ibd vdd vpd 0 bias",
             "Xcpu hi 0 0 hi hi 0 ic0 ic1 ic2 ibu vcu vdd 0 cp", f"Vcu vcu 0 {v:.5f}",
             "Xcpd 0 hi hi 0 hi 0 ic0 ic1 ic2 ibd vcd vdd 0 cp", f"Vcd vcd 0 {v:.5f}"]
    prints = ["i(vcu)", "i(vcd)"]
    for j, dv in enumerate((-START_SPAN, START_SPAN)):
        # the regulator and its bias as in the loop (PRE = 0, PHI = 0), VCTRL from a source, the ring's
        # supply current at VREG as its load (the curve runs' quadratic fit)
        load = f"{poly[0]:.6e}*v(vreg{j})*v(vreg{j}) + {poly[1]:.6e}*v(vreg{j}) + {poly[2]:.6e}"
        lines += [f"Xbr{j} vdd 0 ibc{j} ibr{j} vpr{j} lo bias", f"Vibc{j} vdd ibc{j} 0",
                  f"Vrc{j} rc{j} 0 {v + dv:.5f}", f"Xreg{j} rc{j} vreg{j} lo vpr{j} ibr{j} vdd 0 reg",
                  f"Bring{j} vreg{j} 0 I = {load}"]
        prints += [f"v(vreg{j})"] + [f"v(xreg{j}.{net})" for net in reg_nets]
    lines += [".control", "op", *(f"print {name}" for name in prints), ".endc"]
    return corner.deck("the operating point: Icp, the regulator loaded by the ring", lines), reg_nets


def op_figures(log, reg_nets):
    found = {name.lower(): float(value) for name, value in re.findall(r"(?im)^\s*(\S+)\s*=\s*(\S+)\s*$", log)}
    try:
        icp_up, icp_dn = float(found["i(vcu)"]), -float(found["i(vcd)"])   # UP sources into VCTRL's source
        states = [{"vreg": found[f"v(vreg{j})"], **{net: found[f"v(xreg{j}.{net})"] for net in reg_nets}}
                  for j in range(2)]
    except KeyError as missing:
        fail(f"op deck: {missing} was not printed")
    return dict(icp_up=icp_up, icp_dn=icp_dn, icp=(icp_up + icp_dn) / 2, states=states)


def state_at(op, share):
    """The regulator's loaded state at VCTRL = guess + (2 share - 1) START_SPAN: linear between the op
    deck's two copies (share 0: the lower, 1: the upper)."""
    lo, hi = op["states"]
    return {key: lo[key] + share * (hi[key] - lo[key]) for key in lo}


def state_ic(state):
    """.ic terms for the regulator's internal nodes in the whole deck."""
    return " ".join(f"v(xpll.xreg.{net})={value:.6f}" for net, value in state.items() if net != "vreg")


# ---- 0. the band and code: the ring run, then the model bench's staircase in place of a curve run ----

CURVE_SPAN = 0.1          # the settling run's behavioural ring and the regulator's load: quadratic fits
                          # through the staircase's points within this of the VCTRL span from VPRE to the
                          # 1 GHz point (the settling run moves VCTRL over that span)


def env_of(corner):
    return dict(header=corner.header, netlist=corner.netlist)


def characterise(corner, folder):
    """The ring run (loop.ring_run: every band at VPRE through the regulator's preset, as the band search
    counts them, and the bias's upper VPRE) and the band rules.choose_band takes from it; then the chosen
    band's staircase (blocks.band_deck, the model bench's deck, which also gives the pair's model its
    Kvco) and the divider's latency from its reset (blocks.divider_deck, the model bench's deck, on an
    ideal 1 GHz clock): the IC code from the staircase at the two preset levels (rules.choose_ic, as the
    model bench takes it), the VCTRL of 1 GHz on the staircase's PCHIP, and the band's frequency and ring
    current against VREG near the settling run's span. Returns the figures and the staircase's folder.
    Replaces the curve run of benches/loop.py (make loop keeps it), which measured the chosen band a
    second time."""
    import rules
    vdd = corner.vdd
    at_vpre, vpre0, ibreg, vpre1 = loop.ring_run(corner, folder)
    f_vpre = [f for f, _, _, _ in at_vpre]
    band = int(rules.choose_band(list(f_vpre), F_TARGET))
    if not 0 <= band <= 7 or math.isnan(f_vpre[band]):
        fail(f"rules.choose_band chose band {band}, which does not run at the preset level")
    if vpre1 - vpre0 < 0.05:
        fail(f"the bias's PHI = 1 gives VPRE = {vpre1:.4f} V against {vpre0:.4f} V at PHI = 0: no upper preset level")
    env = env_of(corner)
    band_folder, divider_folder = run_jobs([lambda: blocks_run(blocks.band_deck(env, [band], vdd), "band", folder),
                                            lambda: blocks_run(blocks.divider_deck(env, vdd), "divider", folder)])
    points = blocks.bands(band_folder, [band], vdd)[band]
    good, fit = blocks.curve(points)
    f_lo, f_hi = blocks.at(fit, good, vpre0), blocks.at(fit, good, vpre1)
    if math.isnan(f_lo) or math.isnan(f_hi):
        fail(f"band {band}'s staircase does not hold both preset levels ({vpre0:.4f}, {vpre1:.4f} V) in its valid span")
    code = int(rules.choose_ic(f_lo, f_hi, loop.RATIO_CODE))   # rules takes the register code n (N = 2 * (8 + n))
    locked = blocks.lock_point(fit, good, F_TARGET)
    if locked is None:
        fail(f"band {band}'s staircase does not reach {F_TARGET / 1e9:.3f} GHz inside the window")
    v_lock = locked[0]
    lo, hi = min(vpre0, v_lock) - CURVE_SPAN, max(vpre0, v_lock) + CURVE_SPAN
    near = [(q["f"], q["vctrl"], q["vreg"], q["i_ring"]) for q in points if q["ok"] and lo <= q["vctrl"] <= hi]
    if len(near) < 3:
        fail(f"band {band}'s staircase has {len(near)} valid points within {lo:.3f} to {hi:.3f} V (3 needed for its curve)")
    try:
        latency = blocks.divider_latency(divider_folder, vdd)
    except blocks.SimulationError as error:
        fail(str(error))
    _, _, vreg_lock = blocks.ring_load(points, v_lock)
    fig = dict(band=band, code=code, vpre=(vpre0, vpre1), f_lo=f_lo, f_hi=f_hi, curve=loop.BandCurve(near),
               v_lock=v_lock, latency=latency, ibreg=ibreg, f_at_vpre=f_vpre, vreg_lock=vreg_lock, points=len(near))
    for b in range(8):
        print(f"ring_band{b}_vpre_ghz = {f_vpre[b] / 1e9:.4f}")
    print(f"vpre_v = {vpre0:.4f}")
    print(f"vpre_phi1_v = {vpre1:.4f}")
    print(f"band = {band}")
    print(f"band_vpre_ghz = {f_lo / 1e9:.4f}")              # the staircase at the two preset levels
    print(f"band_vpre_phi1_ghz = {f_hi / 1e9:.4f}")
    print(f"ic_code = {code}")
    print(f"vreg_minus_vctrl_lock_mv = {(vreg_lock - v_lock) * 1e3:.2f}")
    print(f"band_curve_points = {len(near)}")
    print(f"band_fit_error_pct = {fig['curve'].fit_error * 100:.4f}")
    print(f"divider_latency_periods = {latency:.3f}")
    print(f"ibreg_ua = {ibreg * 1e6:.3f}")
    return fig, band_folder


# ---- 1. the model's figures: the model bench's decks and fits ----


def band_figures(band_folder, fig, vdd):
    """The chosen band's staircase as the model bench reads it: its 1 GHz point, Kvco there, the ring's load."""
    points = blocks.bands(band_folder, [fig["band"]], vdd)[fig["band"]]
    good, fit = blocks.curve(points)
    locked = blocks.lock_point(fit, good, F_TARGET)
    if locked is None:
        fail(f"band {fig['band']}'s staircase does not reach {F_TARGET / 1e9:.3f} GHz inside the window")
    vlock, kvco = locked
    i_ring, g_ring, vreg = blocks.ring_load(points, vlock)
    return dict(vctrl=vlock, kvco=kvco, i_ring=i_ring, g_ring=g_ring, vreg=vreg)


def model_figures(corner, fig, band, folder):
    """Jobs for the AC fits and for Kpd with its held sides (the model bench's decks, at the staircase's
    1 GHz point)."""
    env, vdd = env_of(corner), corner.vdd
    return (lambda: blocks_run(blocks.ac_deck(env, vdd, [(band["vctrl"], band["i_ring"], band["g_ring"])]), "ac", folder),
            [lambda job=job: blocks_run(job[0], job[1], folder) for job in blocks.kpd_decks(env, vdd, band["vctrl"], fig["code"])])


def model_results(ac_folder, kpd_folders, band, icp):
    ac = blocks.ac_results(ac_folder, 1)
    f_reg, _, f_3db = ac["reg"][0]
    try:
        kpd = blocks.kpd_read(kpd_folders)
        held = kpd["held"]
    except blocks.SimulationError as error:
        fail(str(error))
    p = dict(icp=icp, kpd=kpd["kpd"], kvco=band["kvco"], n=N_RATIO, r=ac["r"], c1=ac["c1"], c2=ac["c2"],
             f_ref=F_REF, f_reg=f_reg)
    # the limiter's cut as one-sided time: each held side's charge over Kpd (the event model's cut)
    return dict(p=p, f_3db=f_3db, kpd=kpd, cut=(held[0] / kpd["kpd"], held[1] / kpd["kpd"]),
                offset=-kpd["q0"] / kpd["kpd"])


# ---- 2. the settling run ----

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
               settled_before_end_us=(time[-1] - settled) * 1e6 if not math.isnan(settled) else math.nan,
               errors=errors)
    last = time >= time[-1] - 1e-6
    out["vctrl_end_v"] = loop.mean(time[last], wave["v(vctrl)"][last])
    tail = errors[errors[:, 0] >= time[-1] - 1e-6]
    out["phase_error_last_us_ps"] = float(np.max(np.abs(tail[:, 1]))) * 1e12
    return out


# ---- 3. the start runs: FB's edges from the settled start, pump off ----

def start_stop(fig):
    """The start runs' end: FB's START_EDGES-th edge after the divider's reset, with 3 ns to spare."""
    return loop.RELEASE + fig["latency"] / F_TARGET + (START_EDGES - 1) / F_REF + 3e-9


def pair_start_deck(corner, fig, op, share, tstop, edges, title, raw):
    """The whole deck from the settled start at VCTRL = guess + (2 share - 1) START_SPAN."""
    vctrl0 = fig["v_lock"] + (2 * share - 1) * START_SPAN
    state = state_at(op, share)
    deck, _ = loop.whole_deck(corner, fig, tstop, edges, vctrl0, False, title, vreg0=state["vreg"], lim=1,
                              raw=raw, extra_ic=state_ic(state))
    return deck, vctrl0


def start_decks(corner, fig, op):
    tstop = start_stop(fig)
    none = np.array([tstop + 10e-9])                  # no REF edge inside the run: the pump stays off
    return [pair_start_deck(corner, fig, op, share, tstop, none, f"the start run at VCTRL {'-+'[share]}{START_SPAN * 1e3:g} mV",
                            f"start{share}.raw") for share in (0, 1)]


def start_figures(corner, folder, vctrls):
    """FB's first edge and period in each start run; the VCTRL share of a 1 / F_REF period, and FB's first
    edge there (linear in VCTRL between the two runs)."""
    firsts, periods = [], []
    for share in (0, 1):
        wave = rawfile.read(folder / f"start{share}.raw")
        fb = rawfile.crossings(wave["time"], wave["v(fb)"], corner.vdd / 2)
        fb = fb[fb > loop.RELEASE]
        if fb.size < START_EDGES:
            fail(f"start run {share}: {fb.size} FB edges after the divider's reset, {START_EDGES} expected")
        firsts.append(float(fb[0]))
        periods.append(float(fb[START_EDGES - 1] - fb[0]) / (START_EDGES - 1))
    if not periods[1] < 1 / F_REF < periods[0]:
        print(f"loop bench: the start runs' FB periods {periods[0] * 1e9:.4f} and {periods[1] * 1e9:.4f} ns do not "
              "bracket 20 ns: their VCTRL is extrapolated", file=sys.stderr)
    share = (periods[0] - 1 / F_REF) / (periods[0] - periods[1])
    if not -1 <= share <= 2:
        fail(f"the start runs put the 20 ns FB period {share:.2f} of their span away (periods "
             f"{periods[0] * 1e9:.4f}, {periods[1] * 1e9:.4f} ns)")
    first = firsts[0] + share * (firsts[1] - firsts[0])
    return dict(share=share, first=first, vctrl=vctrls[0] + share * (vctrls[1] - vctrls[0]), periods=periods,
                firsts=firsts)


# ---- 4. the transistor pair ----

def pair_decks(corner, fig, op, start, model):
    """REF's first edge at FB's settled first edge plus the settled offset (REF = FB + q0 / Kpd), each run to
    the step plus the comparison's window."""
    span = compare.window(model["p"], STEP)
    first_ref = start["first"] - model["offset"]
    base = loop.ref_edges(first_ref, first_ref + STEP_EDGE / F_REF + span + 2e-9)
    step_at = base[STEP_EDGE]
    tstop = step_at + span + 2e-9
    decks = []
    for sign, name in ((1, "plus"), (-1, "minus")):
        edges = np.where(np.arange(base.size) >= STEP_EDGE, base + sign * STEP, base)
        deck, _ = pair_start_deck(corner, fig, op, start["share"], tstop, edges,
                                  f"the transistor pair, REF stepped by {sign * STEP * 1e12:+.0f} ps", f"{name}.raw")
        decks.append((deck, name))
    return decks, base, step_at, span


def high_spans(time, wave, level, start, stop):
    """(rise, fall) of a logic wave's high spans that overlap [start, stop], clipped to it."""
    rises = rawfile.crossings(time, wave, level)
    falls = rawfile.crossings(time, wave, level, rising=False)
    if wave[0] > level:
        rises = np.concatenate([[time[0]], rises])
    spans = []
    for t in rises:
        after = falls[falls > t]
        end = after[0] if after.size else time[-1]
        if end > start and t < stop:
            spans.append((max(t, start), min(end, stop)))
    return spans


def alone(a, b):
    """Time in spans a that no span of b covers."""
    total = sum(y - x for x, y in a)
    for x, y in a:
        for u, v in b:
            total -= max(0.0, min(y, v) - max(x, u))
    return total


def one_sided(runs, vdd, refs):
    """Largest UP-without-DN and DN-without-UP time in a REF period (from half a period before each REF edge
    to half after) from the step on, over both runs: (up_alone, dn_alone) in s."""
    worst = [0.0, 0.0]
    for w, edges in zip(runs, refs):
        t = w["time"]
        for edge in edges[STEP_EDGE:]:
            lo, hi = edge - 0.5 / F_REF, min(edge + 0.5 / F_REF, t[-1])
            up = high_spans(t, w["v(up)"], vdd / 2, lo, hi)
            dn = high_spans(t, w["v(dn)"], vdd / 2, lo, hi)
            worst[0] = max(worst[0], alone(up, dn))
            worst[1] = max(worst[1], alone(dn, up))
    return worst


def pulses(time, wave, vdd, start, stop):
    """Total width at VDD/2 of the pulses that rise between start and stop."""
    rises = rawfile.crossings(time, wave, vdd / 2)
    falls = rawfile.crossings(time, wave, vdd / 2, rising=False)
    total = 0.0
    for t in rises[(rises >= start) & (rises <= stop)]:
        after = falls[falls > t]
        total += (after[0] if after.size else time[-1]) - t
    return total


def pair_figures(corner, model, base, step_at, span, folder):
    vdd = corner.vdd
    p = model["p"]
    runs = [rawfile.read(folder / f"{name}.raw") for name in ("plus", "minus")]
    refs = [np.where(np.arange(base.size) >= STEP_EDGE, base + sign * STEP, base) for sign in (1, -1)]
    fbs = [rawfile.crossings(w["time"], w["v(fb)"], vdd / 2) for w in runs]
    fbs = [f[f > loop.RELEASE] for f in fbs]
    count = min(f.size for f in fbs)
    if count < 11:
        fail(f"transistor pair: only {count} FB edges in a run (ten REF cycles or more are needed)")
    fb_p, fb_m = fbs[0][:count], fbs[1][:count]
    # FB - REF at each edge before the step and at the step's edge (both runs alike there), unmoved REF
    errors = []
    for edge in base[:STEP_EDGE + 1]:
        near = fb_p[np.abs(fb_p - edge) < 0.5 / F_REF]
        errors.append(float(near[0] - edge) if near.size else math.nan)
    half = (fb_p - fb_m) / 2                                  # the FB shift of the step response
    before = fb_p < step_at - 0.5 / F_REF
    pre_step = float(np.max(np.abs(half[before]))) if np.any(before) else math.nan
    # every FB edge from the step's own edge on, to the window's end
    t_after = (fb_p + fb_m) / 2 - step_at
    after = (t_after > -0.5 / F_REF) & (t_after <= span + 1e-9)
    t_after, measured = t_after[after], half[after]
    index = np.round(t_after * F_REF).astype(int)
    model_error = compare.error_pct(t_after, measured, p, STEP)
    model_ct_error = compare.error_pct(t_after, measured, p, STEP, continuous=True)
    # the one-figure-wrong models of this corner's fits, read against the same edges as the right one
    kept, skipped = compare.wrong_models(p)
    wrong = {name: (compare.error_pct(t_after, measured, pw, STEP), shift) for name, pw, shift in kept}
    sampled = compare.model_at(t_after, p, STEP)
    continuous = compare.model_at(t_after, p, STEP, continuous=True)
    fc, margin = linear.crossover(dict(p, kpd=None))          # with Icp, the pump's current
    fc_kpd, margin_kpd = linear.crossover(p)                  # with Kpd
    up_alone, dn_alone = one_sided(runs, vdd, refs)
    # the correction: the pump's net UP - DN time in the REF period that meets the step, VCTRL just
    # after it, and FB's shift at the window's end, each as half the pair's difference
    net = []
    for w in runs:
        t = w["time"]
        net.append(pulses(t, w["v(up)"], vdd, step_at - 2e-9, step_at + 0.5 / F_REF)
                   - pulses(t, w["v(dn)"], vdd, step_at - 2e-9, step_at + 0.5 / F_REF))
    net_half = (net[0] - net[1]) / 2
    grid = np.arange(step_at, step_at + 1 / F_REF, 0.1e-9)
    kick = (np.interp(grid, runs[0]["time"], runs[0]["v(vctrl)"]) - np.interp(grid, runs[1]["time"], runs[1]["v(vctrl)"])) / 2
    kick_charge = float(np.min(kick)) * p["c2"]               # the first kick lands on C2 (R holds C1 off)
    probe = step_at + 1 / F_REF
    dv = (np.interp(probe, runs[0]["time"], runs[0]["v(vctrl)"]) - np.interp(probe, runs[1]["time"], runs[1]["v(vctrl)"])) / 2
    end_shift = float(measured[-1])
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
    clk = clk[clk > step_at]
    return dict(model_error_pct=model_error, model_ct_error_pct=model_ct_error, wrong=wrong, skipped=skipped,
                correction_ok=correction,
                fc_kpd=fc_kpd, margin_kpd=margin_kpd, count_errors=bad, fb_periods=periods,
                power_mw=float(np.mean(power)) * 1e3, pre_step_ps=pre_step * 1e12, net_pump_ps=net_half * 1e12,
                dvctrl_mv=dv * 1e3, end_shift_ps=end_shift * 1e12, fc=fc, margin=margin,
                kick_ratio=kick_charge / (-p["icp"] * STEP), errors=errors, up_alone=up_alone, dn_alone=dn_alone,
                clk_ghz=(clk.size - 1) / (clk[-1] - clk[0]) / 1e9, edges_compared=int(t_after.size),
                response=np.column_stack([index, t_after, measured, sampled, continuous]))


def main():
    if os.environ.get("LOOP_WHOLE") == "1":
        return loop.main()
    corner = loop.Corner()
    folder, vdd = corner.folder, corner.vdd
    cpu = {}
    fig, band_folder = characterise(corner, folder)
    cpu["characterise"] = loop.cpu_seconds()
    deck, reg_nets = op_deck(corner, fig)
    op = op_figures(loop.ngspice(deck, "op", folder), reg_nets)
    starts = start_decks(corner, fig, op)
    run_jobs([lambda job=job, share=share: loop.ngspice(job[0], f"start{share}", folder)
              for share, job in enumerate(starts)])
    cpu["start"] = loop.cpu_seconds()
    band = band_figures(band_folder, fig, vdd)
    settle_deck, release, offset = settling_run(corner, fig, folder)
    ac_job, kpd_jobs = model_figures(corner, fig, band, folder)
    ac_folder, *kpd_folders, _ = run_jobs([ac_job, *kpd_jobs, lambda: loop.ngspice(settle_deck, "settle", folder)])
    cpu["model_settle"] = loop.cpu_seconds()
    model = model_results(ac_folder, kpd_folders, band, op["icp"])
    start = start_figures(corner, folder, [start[1] for start in starts])
    pair, base, step_at, span = pair_decks(corner, fig, op, start, model)
    run_jobs([lambda job=job: loop.ngspice(job[0], job[1], folder) for job in pair])
    cpu["pair"] = loop.cpu_seconds()
    settle = settling_figures(corner, release, offset, folder)
    out = pair_figures(corner, model, base, step_at, span, folder)
    np.savetxt(folder / "step_response.txt", out["response"],
               header=f"{corner.name}: FB edge k after the REF step of +-{STEP * 1e12:.0f} ps (k = 0 at the step's edge); "
                      "t_after_step_s, fb_shift_transistor_s (half the +step and -step runs' difference), "
                      "fb_shift_model_s (linear.phase_step_sampled with this corner's fits), "
                      "fb_shift_continuous_model_s (linear.phase_step)")
    np.savetxt(folder / "settle_errors.txt", settle["errors"], header="ref_edge_s fb_minus_ref_s")
    p = model["p"]

    # the model's figures (the model bench's functions)
    print(f"icp_ua = {op['icp'] * 1e6:.3f}")
    print(f"icp_mismatch_pct = {(op['icp_up'] / op['icp_dn'] - 1) * 100:.3f}")
    print(f"model_vctrl_lock_v = {band['vctrl']:.4f}")
    print(f"model_kvco_ghz_per_v = {p['kvco'] / 1e9:.4f}")
    print(f"filter_r_kohm = {p['r'] / 1e3:.4f}")
    print(f"filter_c1_pf = {p['c1'] * 1e12:.3f}")
    print(f"filter_c2_pf = {p['c2'] * 1e12:.4f}")
    print(f"reg_pole_mhz = {p['f_reg'] / 1e6:.2f}")
    if not math.isnan(model["f_3db"]):
        print(f"reg_3db_mhz = {model['f_3db'] / 1e6:.2f}")
    # the PFD + pump's charge per unit of phase near lock against Icp (1 for an ideal PFD and pump)
    print(f"kpd_ua = {p['kpd'] * 1e6:.3f}")
    print(f"kpd_ratio = {p['kpd'] / op['icp']:.4f}")
    print(f"kpd_q0_fc = {model['kpd']['q0'] * 1e15:.4f}")
    print(f"kpd_residual_fc = {model['kpd']['residual'] * 1e15:.4f}")
    print(f"settled_offset_ps = {model['offset'] * 1e12:.2f}")        # FB - REF where the charge a period is zero
    print(f"limit_up_ns = {model['cut'][0] * 1e9:.4f}")               # the limiter's cut as one-sided time at Kpd
    print(f"limit_dn_ns = {model['cut'][1] * 1e9:.4f}")
    print(f"model_fc_mhz = {out['fc'] / 1e6:.4f}")
    print(f"model_phase_margin_deg = {out['margin']:.2f}")
    print(f"model_fc_kpd_mhz = {out['fc_kpd'] / 1e6:.4f}")
    print(f"model_phase_margin_kpd_deg = {out['margin_kpd']:.2f}")
    print(f"model_peak_ns = {compare.peak_time(p, STEP) * 1e9:.1f}")
    print(f"window_ns = {span * 1e9:.1f}")
    # settling run
    print(f"settle_phase_error_start_ps = {settle['phase_error_start_ps']:.1f}")
    print(f"settle_phase_error_end_ps = {settle['phase_error_end_ps']:.2f}")
    print(f"settle_phase_error_last_us_ps = {settle['phase_error_last_us_ps']:.2f}")
    if math.isnan(settle["settle_us"]):
        print("loop bench: the settling run's phase error is outside 100 ps at its end: no settle_us, no freq_error_ppm",
              file=sys.stderr)
    else:
        print(f"settle_us = {settle['settle_us']:.3f}")
        print(f"settle_before_end_us = {settle['settled_before_end_us']:.3f}")
        if settle["settled_before_end_us"] >= 1.0:
            print(f"freq_error_ppm = {settle['freq_error_ppm']:.3f}")
        else:
            print(f"loop bench: freq_error_ppm not printed: the settling run's phase error came within "
                  f"{loop.SETTLED_PS} ps only {settle['settled_before_end_us']:.3f} us before its end (1 us needed)",
                  file=sys.stderr)
    print(f"settle_vctrl_end_v = {settle['vctrl_end_v']:.4f}")
    print(f"settle_fb_phase_residue = {settle['fb_phase_residue']:.6f}")
    # the start runs and the pair's start
    print(f"start_fb_period0_ns = {start['periods'][0] * 1e9:.5f}")
    print(f"start_fb_period1_ns = {start['periods'][1] * 1e9:.5f}")
    print(f"pair_vctrl_v = {start['vctrl']:.5f}")
    print(f"pair_vctrl_from_lock_point_mv = {(start['vctrl'] - fig['v_lock']) * 1e3:.3f}")
    print(f"pair_vreg_v = {state_at(op, start['share'])['vreg']:.5f}")
    print(f"pair_first_fb_ns = {start['first'] * 1e9:.4f}")
    for k, error in enumerate(out["errors"]):
        print(f"pair_phase_error_edge{k}_ps = {error * 1e12:.2f}")
    # transistor pair
    print(f"correction_ok = {out['correction_ok']}")
    print(f"step_pump_net_ps = {out['net_pump_ps']:.1f}")
    print(f"step_dvctrl_mv = {out['dvctrl_mv']:.4f}")
    # the step's first kick on C2 against Icp times the step (1 for a pump that gives Icp for exactly
    # the phase difference): how far the pump's charge per phase departs from Icp
    print(f"step_kick_per_icp_step = {out['kick_ratio']:.3f}")
    print(f"step_end_shift_ps = {out['end_shift_ps']:.2f}")
    print(f"pair_pre_step_ps = {out['pre_step_ps']:.4f}")
    print(f"one_sided_up_ps = {out['up_alone'] * 1e12:.1f}")
    print(f"one_sided_dn_ps = {out['dn_alone'] * 1e12:.1f}")
    print(f"one_sided_max_ps = {max(out['up_alone'], out['dn_alone']) * 1e12:.1f}")
    print(f"edges_compared = {out['edges_compared']}")
    # the one-figure-wrong models against the transistors (compare.wrong_models): each reading, the margin
    # shift that kept or skipped C2 and the regulator's pole, the least reading and its separation from
    # the right model's (row model_match_sep)
    for name, (reading, shift) in out["wrong"].items():
        print(f"wrong_{name}_error_pct = {reading:.2f}")
    for name, (reading, shift) in out["wrong"].items():
        if not name.startswith(("c2", "freg")):
            continue
        print(f"wrong_{name}_margin_shift_deg = {shift:.2f}")
    for name, shift in out["skipped"]:
        print(f"wrong_{name}_margin_shift_deg = {shift:.2f}")
    if out["skipped"]:
        print(f"loop bench: wrong models left out (margin moved {compare.MARGIN_MOVE_DEG:g} deg or less): "
              + ", ".join(f"{name} ({shift:+.2f} deg)" for name, shift in out["skipped"]), file=sys.stderr)
    linear_pair = out["up_alone"] < model["cut"][0] and out["dn_alone"] < model["cut"][1]
    sep = compare.separation({name: reading for name, (reading, _) in out["wrong"].items()}, out["model_error_pct"])
    if linear_pair:
        print(f"model_error_pct = {out['model_error_pct']:.2f}")
        if sep is None:
            print("loop bench: model_separation_pct not printed: a wrong model's reading is not finite", file=sys.stderr)
        else:
            print(f"model_wrong_least_pct = {sep[1]:.2f}")
            print(f"model_separation_pct = {sep[2]:.2f}")
            print(f"loop bench: the least reading of a wrong model is {sep[0]}'s", file=sys.stderr)
    else:
        print(f"loop bench: model_error_pct and model_separation_pct not valid: a REF period after the step has "
              f"{out['up_alone'] * 1e12:.0f} ps of UP alone and {out['dn_alone'] * 1e12:.0f} ps of DN alone, against "
              f"the limiter's cut of {model['cut'][0] * 1e12:.0f} and {model['cut'][1] * 1e12:.0f} ps: the pair is "
              f"not linear (it read {out['model_error_pct']:.2f} %)", file=sys.stderr)
    print(f"model_error_ct_pct = {out['model_ct_error_pct']:.2f}")
    print(f"count_errors = {out['count_errors']}")
    print(f"fb_periods = {out['fb_periods']}")
    print(f"power_mw = {out['power_mw']:.4f}")
    print(f"pair_clk_ghz = {out['clk_ghz']:.5f}")
    previous = 0.0
    for stage, seconds in cpu.items():
        print(f"cpu_{stage}_s = {seconds - previous:.0f}")
        previous = seconds
    print(f"cpu_s = {loop.cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
