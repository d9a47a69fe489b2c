"""The model bench (signoff bench "model", `python3 model/bench.py model`): every block measured at this
corner through $SIGNOFF_HEADER and $SIGNOFF_NETLIST (model/blocks.py), then the loop model fed with
those figures alone:

1. Bands: regulator + ring + restorer per band, VCTRL stepped across the window (0.8 V to VDD - 0.6 V);
   a point counts where VREG tracks VCTRL within 10 mV. Pump: Icp of every code. Leakage of the whole
   VCTRL node with EN low. Preset levels (PHI = 0, 1). The PFD with the lock flags (pwflag): its pulse
   in lock, each output's delay from its input edge, the reset overlap, and the flags' delays on held
   pulses. The divider's latency from its reset (on an ideal 1 GHz clock).
2. Calibration per ratio N = 16, 18, 20 as the controller makes it (model/rules.py, the Python mirror of
   the RTL: choose_band on the bands' frequencies at the preset level, choose_ic from the chosen band at
   the two preset levels); the lock point on the chosen band; the filter's R, C1, C2 fitted to its AC
   impedance at this corner; the regulator's pole fitted to its VCTRL -> VREG response at each lock point.
   The PFD + pump's charge per unit of phase near lock (Kpd, C/s) at each IC code the ratios use, at
   the lock point of the largest N with that code (blocks.kpd_decks: FB offset from REF by -100 to +100 ps, a deck each,
   VCTRL held, LIM = 1; the loop bench runs the same deck), its charge at zero offset (q0), and in the
   same deck a held UP and a held DN (one side alone for 3 ns): the limiter's cut.
3. The linear loop (model/linear.py) per N: fc and phase margin with Kpd as the PFD + pump's gain, the
   PFD's sampling delay and the regulator's pole; fc_error_pct = largest |fc - 2 MHz| / 2 MHz over N,
   phase_margin_deg = least. kpd_ratio is Kpd / Icp at N = 20; n<N>_fc_icp_mhz the fc with Icp instead.
4. Noise by source at 1 GHz (N = 20), model/noise.py, through the loop with Kpd: the ring's ISF from charge kicks and its devices'
   .noise at bias points over a cycle, the regulator's and bias's .noise at VREG, the filter resistor,
   the pump's .noise, the reference floor, and an estimate for the edge chains. Random jitter is an
   estimate from simulated sensitivities and device noise, not a transient-noise simulation.
   The supply (blocks.supply_deck, one AC analysis at N = 20's lock point: VDD into bias, pump, regulator
   and filter, the ring as its load): VREG / VDD, and through the loop model the output's edge shift
   after a 50 mV VDD step and per mV of VDD ripple (supply_*; an estimate, not a transient).
5. The event model (model/event.py) around the controller's RTL, fed with this corner's figures alone
   (the PFD's delays, reset overlap and flag delays, and per code Kpd / Icp, the static offset and the
   limiter's cut): lock_us and lock_phase_ps (the largest REF - FB phase error from the lock flag to the
   end of the lock run, over N = 16, 18, 20), and the hold at N = 20 (REF stopped 2 us after the lock
   flag): drift_pct (the largest deviation of the ring's frequency averaged over each CK/4 period, over
   the 10 us after the last REF edge), hold_drift_end_pct (the last such period) and hold_kick_pct (the
   largest over the first 300 ns). lock_us and lock_phase_ps are the worst over the ratios only when
   every ratio locked (worst_over_ratios, lock_report): a ratio that never locks prints no figure, and
   the bench prints the others and then exits 1 (the compare bench's case lock_reduction tries it).

Prints "name = number" lines; exits non-zero when a simulation fails or a lock or hold figure is missing. Saves noise.npz in $SIGNOFF_DIR for
model/plot_phase_noise.py.
"""

import json
import math
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

import blocks
from blocks import at, curve, lock_point, ring_load
import linear
import noise
import rules

RATIOS = (16, 18, 20)
NOISE_N = 20                  # jitter is specified at 1 GHz
FC_TARGET = 2e6


def fail(message):
    print(f"model bench: {message}", file=sys.stderr)
    sys.exit(1)


def need(name):
    value = os.environ.get(name)
    if not value:
        fail(f"${name} is not set: run this bench through signoff (signoff sim signoff/unaring.toml model)")
    return value


def main():
    start = time.time()
    env = dict(header=need("SIGNOFF_HEADER"), netlist=need("SIGNOFF_NETLIST"))
    folder = Path(need("SIGNOFF_DIR"))
    vdd = float(need("SIGNOFF_VDD"))
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    try:
        return run(env, folder, vdd, corner, start)
    except blocks.SimulationError as error:
        fail(str(error))


def run(env, folder, vdd, corner, start):
    # ---- 1. blocks, first round: bands (a deck each), DC, PFD
    # One band a deck: four rings in one transient share its time steps and Newton iterations; the two
    # decks of four cost 98 s at tt, the eight of one 71 s, every level's frequency, VREG and ring current
    # within 2e-5 of the two decks' (this bench at tt through signoff sim, on 4025a16 and with this change)
    folders = blocks.run_all([*((blocks.band_deck(env, [b], vdd), f"band{b}") for b in range(8)),
                              *blocks.dc_decks(env, vdd),
                              (blocks.pfd_deck(env, vdd), "pfd"),
                              (blocks.divider_deck(env, vdd), "divider")], folder)
    curves = {b: blocks.bands(folders[b], [b], vdd)[b] for b in range(8)}
    dc = blocks.dc_results(folders[8], folders[9], vdd)
    pfd = blocks.pfd_results(folders[10], vdd)
    t_on = pfd["t_on"]
    latency = blocks.divider_latency(folders[11], vdd)
    lo, hi = blocks.window(vdd)
    print(f"window_lo_v = {lo:.3f}")
    print(f"window_hi_v = {hi:.3f}")
    fits = {}
    for b in range(8):
        good, fit = curve(curves[b])
        fits[b] = (good, fit)
        if good:
            print(f"band{b}_fmin_ghz = {good[0][1] / 1e9:.4f}")
            print(f"band{b}_fmax_ghz = {good[-1][1] / 1e9:.4f}")
        print(f"band{b}_valid_points = {len(good)}")
        if fit is not None:
            vmid = (lo + hi) / 2
            if good[0][0] <= vmid <= good[-1][0]:
                print(f"band{b}_kvco_mid_ghz_per_v = {float(fit.derivative()(vmid)) / 1e9:.4f}")
    print(f"vpre_phi0_v = {dc['vpre'][0]:.4f}")
    print(f"vpre_phi1_v = {dc['vpre'][1]:.4f}")
    print(f"divider_latency_periods = {latency:.3f}")
    print(f"pfd_on_ps = {t_on * 1e12:.1f}")
    print(f"pfd_delay_up_ps = {pfd['delay'][0] * 1e12:.1f}")
    print(f"pfd_delay_dn_ps = {pfd['delay'][1] * 1e12:.1f}")
    print(f"pfd_reset_ps = {pfd['t_rst'] * 1e12:.1f}")
    print(f"flag_up_ns = {pfd['flag'][0] * 1e9:.4f}")
    print(f"flag_dn_ns = {pfd['flag'][1] * 1e9:.4f}")
    icp_at = lambda k, v: float((np.interp(v, dc["v"], dc["icp_up"][k]) + np.interp(v, dc["v"], dc["icp_dn"][k])) / 2)
    for k in range(8):
        vmid = (lo + hi) / 2
        up, dn = np.interp(vmid, dc["v"], dc["icp_up"][k]), np.interp(vmid, dc["v"], dc["icp_dn"][k])
        print(f"icp{k}_ua = {(up + dn) / 2 * 1e6:.3f}")
        mismatch = np.max(np.abs(dc["icp_up"][k] - dc["icp_dn"][k]) / ((dc["icp_up"][k] + dc["icp_dn"][k]) / 2))
        print(f"icp{k}_mismatch_pct = {mismatch * 100:.2f}")

    # ---- 2. calibration per N as the controller makes it (rules.py)
    chosen = {}
    for n in RATIOS:
        target = n * blocks.F_REF
        at_vpre = [at(fits[b][1], fits[b][0], dc["vpre"][0]) for b in range(8)]
        band = rules.choose_band(at_vpre, target)
        f_lo = at(fits[band][1], fits[band][0], dc["vpre"][0])
        f_hi = at(fits[band][1], fits[band][0], dc["vpre"][1])
        ic = rules.choose_ic(f_lo, f_hi, (n - 16) // 2)
        locked = lock_point(fits[band][1], fits[band][0], target)
        print(f"n{n}_band = {band}")
        print(f"n{n}_ic = {ic}")
        if locked is None:
            print(f"model bench: N = {n}: band {band} does not reach {target / 1e9:.3f} GHz inside the window",
                  file=sys.stderr)
            continue
        vlock, kvco = locked
        i_ring, g_ring, vreg = ring_load(curves[band], vlock)
        chosen[n] = dict(band=band, ic=ic, vctrl=vlock, kvco=kvco, icp=icp_at(ic, vlock), i_ring=i_ring,
                         g_ring=g_ring, vreg=vreg, leak=float(np.interp(vlock, dc["v"], dc["leak_a"])))
        print(f"n{n}_vctrl_v = {vlock:.4f}")
        print(f"n{n}_kvco_ghz_per_v = {kvco / 1e9:.4f}")
        print(f"n{n}_icp_ua = {chosen[n]['icp'] * 1e6:.3f}")
        print(f"n{n}_leak_pa = {chosen[n]['leak'] * 1e12:.2f}")
    print("model bench: band and ic from model/rules.py (the RTL's arithmetic) on this corner's band curves",
          file=sys.stderr)
    leak_window = float(np.max(np.abs(dc["leak_a"])))
    print(f"leak_window_max_pa = {leak_window * 1e12:.2f}")

    # ---- 3. filter, regulator pole, ring ISF (second round)
    ns = [n for n in RATIOS if n in chosen]
    jobs = [(blocks.ac_deck(env, vdd, [(chosen[n]["vctrl"], chosen[n]["i_ring"], chosen[n]["g_ring"]) for n in ns]), "ac")]
    nodes = blocks.ring_nodes(env)
    if NOISE_N in chosen:
        c = chosen[NOISE_N]
        isf_text, kicks = blocks.isf_deck(env, vdd, c["band"], c["vreg"], 1 / (NOISE_N * blocks.F_REF), nodes)
        jobs += [(isf_text, "isf"),
                 (blocks.reg_noise_deck(env, vdd, c["vctrl"], c["i_ring"], c["g_ring"]), "regnoise"),
                 (blocks.pump_noise_deck(env, vdd, c["vctrl"], c["ic"]), "pumpnoise"),
                 (blocks.supply_deck(env, vdd, c["vctrl"], c["i_ring"], c["g_ring"], c["ic"]), "supply")]
    # the PFD + pump's charge per unit of phase (Kpd): one deck for each IC code the ratios use, at the lock
    # point of the largest N with that code (the ratios' lock points lie within 10 mV of each other at tt,
    # where Kpd moved by 0.2 % between them, in this bench's run with a deck per ratio)
    codes = {}
    for n in ns:
        codes[chosen[n]["ic"]] = n
    kpd_jobs = {code: blocks.kpd_decks(env, vdd, chosen[n]["vctrl"], code, f"kpd_ic{code}_") for code, n in codes.items()}
    jobs += [job for code in codes for job in kpd_jobs[code]]
    folders = blocks.run_all(jobs, folder)
    by_code, first = {}, len(folders) - sum(len(decks) for decks in kpd_jobs.values())
    for code in codes:
        count = len(kpd_jobs[code])
        by_code[code] = blocks.kpd_read(folders[first:first + count], f"kpd_ic{code}_")
        first += count
    kpd = {n: by_code[chosen[n]["ic"]] for n in ns}
    ac = blocks.ac_results(folders[0], len(ns))
    print(f"filter_r_kohm = {ac['r'] / 1e3:.4f}")
    print(f"filter_c1_pf = {ac['c1'] * 1e12:.3f}")
    print(f"filter_c2_pf = {ac['c2'] * 1e12:.4f}")

    errors, margins, params = [], [], {}
    for j, n in enumerate(ns):
        c = chosen[n]
        f_reg, h0, f3 = ac["reg"][j]
        # the loop's gain from the PFD + pump's measured charge per unit of phase (Kpd), not from Icp
        p = dict(icp=c["icp"], kpd=kpd[n]["kpd"], kvco=c["kvco"], n=n, r=ac["r"], c1=ac["c1"], c2=ac["c2"],
                 f_ref=blocks.F_REF, f_reg=f_reg)
        fc, pm = linear.crossover(p)
        fc_icp, pm_icp = linear.crossover(dict(p, kpd=None))
        params[n] = p
        errors.append(abs(fc - FC_TARGET) / FC_TARGET * 100)
        margins.append(pm)
        print(f"n{n}_reg_pole_mhz = {f_reg / 1e6:.2f}")
        print(f"n{n}_reg_f3db_mhz = {f3 / 1e6:.2f}")
        print(f"n{n}_kpd_ua = {kpd[n]['kpd'] * 1e6:.3f}")
        print(f"n{n}_kpd_ratio = {kpd[n]['kpd'] / c['icp']:.4f}")
        print(f"n{n}_kpd_q0_fc = {kpd[n]['q0'] * 1e15:.4f}")
        # the limiter's cut: a held pulse's charge over Icp (the pump bench's measure) and over Kpd (the
        # one-sided time the event model cuts at, since it delivers Kpd per second of one-sided time)
        held = kpd[n]["held"]
        print(f"n{n}_limit_up_ns = {held[0] / c['icp'] * 1e9:.4f}")
        print(f"n{n}_limit_dn_ns = {held[1] / c['icp'] * 1e9:.4f}")
        print(f"n{n}_fc_mhz = {fc / 1e6:.4f}")
        print(f"n{n}_phase_margin_deg = {pm:.2f}")
        print(f"n{n}_fc_icp_mhz = {fc_icp / 1e6:.4f}")
        print(f"n{n}_phase_margin_icp_deg = {pm_icp:.2f}")
    if NOISE_N in kpd:
        print(f"kpd_ratio = {kpd[NOISE_N]['kpd'] / chosen[NOISE_N]['icp']:.4f}")
    if len(ns) == len(RATIOS):
        print(f"fc_error_pct = {max(errors):.3f}")
        print(f"phase_margin_deg = {min(margins):.3f}")
    else:
        print("model bench: fc_error_pct and phase_margin_deg not printed: a ratio has no lock point", file=sys.stderr)

    # ---- 4. noise by source at 1 GHz
    if NOISE_N in chosen and NOISE_N in params:
        c, p = chosen[NOISE_N], params[NOISE_N]
        phases, h, period, wtime, clean = blocks.isf(folders[1], kicks, nodes, c["vreg"])
        print(f"isf_kicks = {len(h)}")
        print(f"isf_hmax_ps_per_fc = {np.max(np.abs(h)) * 1e12 * 1e-15:.4f}")
        print(f"ring_ideal_supply_ghz = {1 / period / 1e9:.4f}")
        # bias points: one cycle of the free copy, NOISE_SAMPLES times
        rises = {nd: blocks.raw.crossings(wtime, clean[nd], c["vreg"] / 2) for nd in nodes}
        t1 = rises["out"][-2]
        taus = t1 - period + (np.arange(blocks.NOISE_SAMPLES) + 0.5) / blocks.NOISE_SAMPLES * period
        samples_v = [{nd: float(np.interp(tau, wtime, clean[nd])) for nd in nodes} for tau in taus]
        nfold = blocks.run_all([(blocks.ring_noise_deck(env, vdd, c["band"], c["vreg"], samples_v, nodes), "ringnoise")],
                               folder)[0]
        samples = []
        for i, tau in enumerate(taus):
            entry = {}
            for nd in nodes:
                before = rises[nd][rises[nd] <= tau]
                phase = ((tau - before[-1]) / period) % 1.0
                for k in "np":
                    fr, psd = blocks.read_spectrum(nfold / f"s{i}_{nd}{k}.txt")
                    a, b = blocks.flicker_white(fr, psd)
                    entry[f"{nd}_{k}"] = (phase, a, b)
            samples.append(entry)
        ring_white, ring_flicker = noise.ring_coefficients(phases, h, samples)
        fr, s_vreg = blocks.read_spectrum(folders[2] / "reg.txt")
        s_vreg_f = lambda f: np.interp(np.log(f), np.log(fr), s_vreg)
        fz, s_vz = blocks.read_spectrum(folders[2] / "lpf.txt")
        s_vctrl_f = lambda f: np.interp(np.log(f), np.log(fz), s_vz)
        fp, sp = blocks.read_spectrum(folders[3] / "pump.txt")
        pump_ab = blocks.flicker_white(fp, sp)
        sigma_stage = math.sqrt(ring_white * period / 12)
        f0 = NOISE_N * blocks.F_REF
        f, parts = noise.by_source(p, f0, ring_white, ring_flicker, s_vreg_f, s_vctrl_f, c["kvco"], pump_ab, t_on, sigma_stage)
        total = sum(parts.values())
        for name, s_x in parts.items():
            print(f"jitter_{name}_ps = {noise.integrate(f, s_x) * 1e12:.4f}")
        print(f"jitter_ps = {noise.integrate(f, total) * 1e12:.4f}")
        # the free-running ring's phase noise at 1 MHz (open loop), for the datasheet
        w2 = (2 * math.pi * 1e6) ** 2
        open_1m = ring_white / w2 + ring_flicker / (1e6 * w2)
        print(f"ring_open_pn_1mhz_dbc = {float(noise.dbc(f0, open_1m)):.2f}")
        print(f"ring_sigma_stage_fs = {sigma_stage * 1e15:.3f}")
        np.savez(folder / "noise.npz", f=f, corner=corner, f0=f0,
                 **{name: s_x for name, s_x in parts.items()},
                 isf_phase=phases, isf_h=h)
        supply(folders[4], p, f0)
    else:
        print("model bench: jitter_ps not printed: N = 20 has no lock point", file=sys.stderr)

    # ---- 5. the event model around the controller's RTL
    try:
        event_ok = event_model(curves, dc, ac, chosen, kpd, pfd, vdd, lo, hi, latency, folder)
    except Exception as error:             # the event model's simulation (Icarus through cocotb) failed
        fail(f"the event model failed: {error!r}")

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"model_cpu_s = {used.ru_utime + used.ru_stime:.1f}")
    print(f"model bench: {time.time() - start:.0f} s wall", file=sys.stderr)
    if not event_ok:
        print("model bench: fails: the event model's lock or hold has a ratio with no figure (above)", file=sys.stderr)
        return 1
    return 0


def supply(folder, p, f0):
    """The supply's reach at N = 20 (blocks.supply_deck, supply_results): VREG / VDD at a few frequencies
    and its largest; the output's edge shift after a VDD step of 50 mV (its largest, when, and the largest
    frequency deviation averaged over a REF period); and the edge shift per mV of VDD ripple, at its
    worst frequency. An estimate from the loop model and one AC analysis, not a transient."""
    got = blocks.supply_results(folder, p, f0)
    f, h, x, t = got["f"], got["h"], got["x"], got["t"]
    db = 20 * np.log10(np.abs(h))
    for name, at_f in (("1khz", 1e3), ("100khz", 1e5), ("1mhz", 1e6), ("10mhz", 1e7), ("100mhz", 1e8)):
        print(f"supply_vreg_db_{name} = {float(np.interp(math.log(at_f), np.log(f), db)):.2f}")
    k = int(np.argmax(db))
    print(f"supply_vreg_db_max = {db[k]:.2f}")
    print(f"supply_vreg_max_mhz = {f[k] / 1e6:.4g}")
    print(f"supply_vctrl_db_max = {float(np.max(20 * np.log10(np.abs(got['hc'])))):.2f}")
    print(f"supply_open_ppm = {p['kvco'] * abs(h[0]) * blocks.SUPPLY_STEP_V / f0 * 1e6:.2f}")
    use = t < 0.8 * t[-1]                     # the FFT window's end wraps round
    j = int(np.argmax(np.abs(x[use])))
    print(f"supply_step_ps = {abs(x[j]) * 1e12:.3f}")
    print(f"supply_step_peak_us = {t[j] * 1e6:.4f}")
    span = int(round(1 / blocks.F_REF / (t[1] - t[0])))
    dfrac = (x[span:] - x[:-span])[use[span:]] * blocks.F_REF
    print(f"supply_step_ppm = {float(np.max(np.abs(dfrac))) * 1e6:.2f}")
    last = np.abs(x[use & (t > 10e-6)])
    print(f"supply_step_after_10us_ps = {float(np.max(last)) * 1e12 if last.size else math.nan:.4f}")
    for name, at_f in (("100khz", 1e5), ("1mhz", 1e6), ("10mhz", 1e7), ("100mhz", 1e8)):
        value = float(np.interp(math.log(at_f), np.log(f), got["ripple"]))
        print(f"supply_ripple_ps_per_mv_{name} = {value * 1e12 * 1e-3:.4f}")
    m = int(np.argmax(got["ripple"]))
    print(f"supply_ripple_ps_per_mv = {got['ripple'][m] * 1e12 * 1e-3:.4f}")
    print(f"supply_ripple_worst_mhz = {f[m] / 1e6:.4g}")


def event_fig(base, c, k, pfd):
    """The event model's figures for one ratio: the corner's base figures, and the PFD + pump's of the code
    that ratio locks with (c: its chosen dict, k: its Kpd results). offset_ps is the charge at zero REF - FB
    offset (q0) over Kpd less the PFD's own delay difference, which the event model carries apart (it
    raises DN d_dn - d_up after UP when REF and FB come together)."""
    kpd = k["kpd"]
    d_up, d_dn = pfd["delay"]
    return dict(base, kpd_ratio=kpd / c["icp"], offset_ps=(k["q0"] / kpd - (d_dn - d_up)) * 1e12,
                limit_ns=[k["held"][0] / kpd * 1e9, k["held"][1] / kpd * 1e9])


def worst_over_ratios(results, key, ratios=RATIOS):
    """The largest of one figure over the ratios (results: {N: dict}), or None when a ratio has no result
    or no finite value there (a lock run that never locks gives nan). Python's max() is not used on its
    own: it skips a nan that is not first (max([16.6, nan, nan]) = 16.6), so a ratio that never locks
    would leave the others' figure standing."""
    values = [results.get(n, {}).get(key, math.nan) for n in ratios]
    if any(not isinstance(v, (int, float)) or not math.isfinite(v) for v in values):
        return None
    return max(values)


def lock_report(results, ratios=RATIOS):
    """The event model's lock figures over the ratios (results: {N: run_lock's dict}): (lines to print,
    problems). lock_us and lock_phase_ps are printed only when every ratio locked and has its figure
    (worst_over_ratios); otherwise each missing one is a problem, which fails the model bench. A
    ratio's own figure is printed only where it is finite (a line "= nan" is no figure)."""
    lines, problems = [], []
    for n in ratios:
        r = results.get(n, {})
        for name, key in (("lock_us", "lock_us"), ("lock_phase_ps", "phase_err_max_ps_after_lock"),
                          ("lock_phase_end_ps", "phase_err_end_ps")):
            value = r.get(key, math.nan)
            if isinstance(value, (int, float)) and math.isfinite(value):
                lines.append(f"n{n}_{name} = {value:.3f}" if name == "lock_us" else f"n{n}_{name} = {value:.2f}")
            elif name != "lock_phase_end_ps":
                problems.append(f"N = {n}: no {name} (the event model's lock run {'never locked' if not r.get('locked') else 'has no phase error after its lock flag'})")
    for name, key, form in (("lock_us", "lock_us", ".3f"), ("lock_phase_ps", "phase_err_max_ps_after_lock", ".2f")):
        worst = worst_over_ratios(results, key, ratios)
        if worst is None:
            problems.append(f"{name} not printed: a ratio has no figure")
        else:
            lines.append(f"{name} = {worst:{form}}")
    return lines, problems


def event_model(curves, dc, ac, chosen, kpd, pfd, vdd, lo, hi, latency, folder):
    """Runs the event model's lock at every ratio and the hold at N = 20, and prints their figures.
    Returns False when a figure is missing (a ratio with no lock point, a lock run that never locks, a
    hold with no drift figure): the model bench then fails."""
    import event
    if any(n not in chosen or n not in kpd for n in RATIOS):
        print("model bench: a ratio has no lock point: lock_us, lock_phase_ps and drift_pct not printed", file=sys.stderr)
        return False
    j20 = RATIOS.index(20)
    band_curves = [[(p["vctrl"], p["f"]) for p in curves[b] if p["ok"]] for b in range(8)]
    vmid = chosen[20]["vctrl"]
    icp = [float((np.interp(vmid, dc["v"], dc["icp_up"][k]) + np.interp(vmid, dc["v"], dc["icp_dn"][k])) / 2)
           for k in range(8)]
    base = dict(f_ref=blocks.F_REF, vdd=vdd, band_curves=band_curves, icp=icp, r=ac["r"], c1=ac["c1"], c2=ac["c2"],
                f_reg=ac["reg"][j20][0], leak_a=chosen[20]["leak"], vpre=dc["vpre"], div_latency=latency, window=(lo, hi),
                pfd_delay_ns=[x * 1e9 for x in pfd["delay"]], t_rst_ns=pfd["t_rst"] * 1e9,
                long_ns=[x * 1e9 for x in pfd["flag"]])
    figs = {n: event_fig(base, chosen[n], kpd[n], pfd) for n in RATIOS}
    (folder / "event_fig.json").write_text(json.dumps(figs, indent=1))    # what the event model was given
    results = {}
    for n in RATIOS:
        f = figs[n]
        print(f"n{n}_event_offset_ps = {f['offset_ps']:.2f}")
        print(f"n{n}_event_limit_up_ns = {f['limit_ns'][0]:.4f}")
        print(f"n{n}_event_limit_dn_ns = {f['limit_ns'][1]:.4f}")
        work = folder / f"event_lock_{n}"
        work.mkdir(exist_ok=True)
        results[n] = event.run_lock(f, n=n, seed=1, workdir=work)
    lines, problems = lock_report(results)
    for line in lines:
        print(line)
    work = folder / "event_hold"
    work.mkdir(exist_ok=True)
    hold = event.run_hold(figs[20], n=20, seed=1, workdir=work)
    for key, value in hold.items():
        if key not in ("drift_pct", "t_last_ref") and isinstance(value, (int, float)) and not isinstance(value, bool) and value == value:
            print(f"hold_{key} = {value:.4f}")
    if math.isfinite(hold["drift_pct"]):
        print(f"drift_pct = {hold['drift_pct']:.4f}")
    else:
        problems.append("drift_pct not printed: the hold run did not lock, or its trace does not reach 10 us after REF's last edge")
    for problem in problems:
        print(f"model bench: {problem}", file=sys.stderr)
    return not problems
