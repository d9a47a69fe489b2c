#!/usr/bin/env python3
"""The supply bench: what VDD does to CLK_OUT, path by path, at the N = 20 lock point of one corner.

Run by signoff as a command bench (signoff sim signoff/unaring.toml supply --corner tt); it reads
$SIGNOFF_HEADER (the corner's models, .temp and vdd), $SIGNOFF_NETLIST (bias, pfd, cp, lpf, reg, ring,
lvl, the divider's cells, the drawn ones extracted, and gate) and works in $SIGNOFF_DIR. Every figure
comes from this run's own simulations and the loop model's equations (model/linear.py) fed with them.

One VDD feeds the bias, pump, regulator, restorer, divider, gate and buffer (and the ADC beside the
PLL). It reaches CLK_OUT by five paths (the architecture's supply budget):
  VREG      the regulator's VDD -> VREG transfer (bias, pump and filter on the same VDD) times the
            band's Kvco: a frequency disturbance inside the loop, high-passed by it (E = 1 / (1 + G));
  bits      the band bits (1.8 V logic) drive the bank's switches: with VREG held, the ring's
            frequency moves with VDD (0 in band 0, whose bits are all low): inside the loop;
  restorer  the level restorer's delay from the ring's OUT to CK (and the little its input moves the
            ring's frequency): inside the loop, E;
  divider   the divider's delay from CK to FB: the loop locks FB, so CK moves by -H = -G / (1 + G)
            of it: low-passed, lasting at DC;
  gate      the clock gate's and buffer's delay from CK to CLK_OUT: outside the loop, unfiltered.
CLK_OUT's excess time (late > 0) for a VDD disturbance v(s):
    x(s) = E (-(Kvco Hreg(s) + Kbits + Klvl) v / (s f0) + d_lvl v) - H d_div v + d_gate v,
with f0 = 1 GHz, Hreg = VREG / VDD, K* in Hz/V and d* in s/V.

The runs (one ngspice process at a time, one thread, each oscillator in decks of its own):
1. bands.sp: the ring of every band on an ideal VREG at VPRE (10/18 VDD) and at the upper preset level
   (11/18 VDD), OUT loaded as by the restorer (7 fF): the band and IC code the controller chooses for
   N = 20 (model/rules.py, the RTL's arithmetic) and a first guess of the lock point.
2. pairN.sp: ring + restorer (CK and CKB loaded by the divider's, gate's and ckdiv4's pins and wiring as
   capacitors) on an ideal VREG at the guess -+ 10 mV: Kvco, the ring's mean current and its slope
   (the ring as a load, fitted from these two short transients: an .op of a ring sits at its
   non-oscillating midpoint); the lock point moved to 1 GHz and the pair run again if the guess was
   more than LOCK_TOL off. bits.sp: the pair's upper run with the band bits at VDD + DV_BITS (skipped
   in band 0, whose bits are low): Kbits.
3. ac.sp: at the lock point, bias + pump (EN = 1, UP and DN off, the chosen code) + filter (held at the
   lock point at DC by a 1 MH inductor) + regulator (PRE = 0) + the ring's fitted load, VDD's AC into
   all of them: Hreg (copy 0); the same with VDD's AC into the bias alone (copy 1: the bias's share);
   the regulator's VCTRL -> VREG response (copy 2: its pole); the filter's impedance (R, C1, C2 fitted).
   Before the AC, an operating point of bias + pump with UP held and with DN held into the lock
   point: Icp at the chosen code. The loop model: Icp, the filter's fit, Kvco, N = 20, the PFD's
   sampling delay and the regulator's pole (model/linear.py; Icp stands for the PFD + pump's gain).
4. chain0.sp, chainup.sp, chaindn.sp: ring (ideal VREG at the lock point, band bits from their own source), restorer, the
   divider at N = 20 (the drawn cells extracted), the clock gate (EN high) and buffer into 100 fF, CK
   also loaded by ckdiv4 (4 fF of pins and 3 fF of wiring as a capacitor), FB by the PFD's and
   logic's pins (5 fF); one run at VDD, one each with every VDD pin (bits included) stepped by the
   corner's DC steps: +50 mV below the nominal 1.8 V (the 1.71 V corners), -50 mV above it (1.89 V),
   both at it (tt): the step row's direction; VREG held. Against the run at VDD, edge by edge from the same start (so the
   floating plates' creep, the same in both, cancels): the ring's frequency, the restorer's delay
   (ring OUT at VREG / 2 to CK at VDD / 2), the divider's (CK to FB) and the gate's and buffer's (CK
   to CLK_OUT), each at its own supply's half. The slopes are the chords of those steps.

Printed:
- pushing_ps_per_mv: |x| per mV of sinusoidal VDD ripple, the worst over 0.3 to 30 MHz (every path
  summed with its phase), pushing_worst_mhz, and at that frequency each path's share
  (pushing_vreg_ps_per_mv, _bits_, _restorer_, _divider_, _gate_); pushing_at_1mhz, _3mhz, _10mhz;
  each band of the datasheet's condition (0.3 to 3, 3 to 30, 30 to 300 MHz): its worst
  (pushing_band_0p3_3_ps_per_mv, ...) and the ripple that moves CLK_OUT by 1 ps (ripple_1ps_..._mv);
- step_ps: the largest |x(t)| after a 50 mV VDD step with a 1 ns edge (a rise at 1.71 V, a fall at
  1.89 V, both at tt: step_rise_ps, step_fall_ps), its time, its lasting part, and each path's peak
  (step_vreg_ps, ...);
- the figures they came from: band, ic, lock_vreg_v, f_lock_ghz, kvco_ghz_per_v, ring_ma,
  ring_ms, kbits_mhz_per_v, d_lvl_ps_per_mv, d_div_ps_per_mv, d_gate_ps_per_mv, klvl_mhz_per_v,
  vreg_db_1mhz, _3mhz, _10mhz, _30mhz, vreg_bias_db_3mhz, icp_ua, filter R C1 C2, reg_pole_mhz,
  fc_mhz, phase_margin_deg; cpu_s (the simulations' CPU time).

With the argument `ripple` (the supply_ripple bench, make supply-ripple; outside CI, about 10 to 12
CPU-minutes a corner) the bench goes on to a long transient that checks it: the oscillator open loop at
the lock point with every block on transistors and on one VDD (bias, pump with both sides off, filter
held at the lock point at DC, regulator, ring, restorer, divider, gate and buffer into 100 fF), a quiet
run, a run with 10 mV of VDD ripple at 1, 3 and 10 MHz at once, and a run for each of the bench's 50 mV
steps; each run's FB and CLK_OUT edges against the quiet run's (the runs are the same up to the
disturbance), through this corner's loop model as CLK_OUT - H FB, beside the bench's paths driven by the
same VDD over the same window. It prints long_ripple_<f>mhz_ps_per_mv (each tone's amplitude by a fit)
beside long_ripple_<f>mhz_bench_ps_per_mv and the bench's steady-state figure, and for each run the
largest shift, its end and the rms difference from the bench's paths; long_*.txt holds the edges.
"""

import math
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import rawfile  # noqa: E402
from spicerun import fail, need, kit_cells, ngspice  # noqa: E402
import raw  # noqa: E402  (model/raw.py: reads the AC run's complex vectors)
import linear  # noqa: E402
import rules  # noqa: E402
from blocks import fit_filter, fit_pole  # noqa: E402

N = 20
F0 = N * rules.F_REF          # 1 GHz
STEP_V = 0.05                 # the step row's 50 mV
EDGE_S = 1e-9                 # with a 1 ns edge
DV_PAIR = 0.010               # the pair's VREG -+ 10 mV
DV_BITS = 0.010               # the band bits' step
LOCK_TOL = 0.006              # a guess more than 6 mV from the 1 GHz point runs the pair again
BAND_F = (0.3e6, 30e6)        # pushing_ps_per_mv: the worst over this band
COND_BANDS = ((0.3e6, 3e6, "0p3_3"), (3e6, 30e6, "3_30"), (30e6, 300e6, "30_300"))
LOAD_RING = 7e-15             # the restorer's input on OUT, in the bands deck (as the gate bench)
LOAD_CK_PAIR = 33.1e-15       # pair decks: the drawn divide-by-2 (6.9 fF pins, 2.7 wiring), the gate (11.5 fF
                              # pins, 5 wiring) and ckdiv4 (4 fF pins, 3 wiring) on CK
LOAD_CKB = 9.8e-15            # the drawn divide-by-2 on CKB (6.9 fF pins, 2.9 wiring)
LOAD_CK4 = 7e-15              # chain decks: ckdiv4 (4 fF TSPC input, 3 wiring) beside the real divider and gate
LOAD_FB = 5e-15               # two kit flop pins (PFD and logic) and wire
C_OUT = 100e-15               # the ADC's clock input
T_BANDS = (6e-9, 10e-9)       # bands deck: settle, then count
T_PAIR = (6e-9, 12e-9)        # pair decks: settle, then count (12 cycles at 1 GHz)
T_CHAIN = 50e-9               # chain decks: the divider's reset ends at T_RELEASE; its first FB edge comes 27
T_RELEASE = 1e-9              # periods later (28.9 ns at tt), the next 20 ns after it: two FB edges
T_SKIP = 4e-9                 # chain decks: the ring's and restorer's start, not compared
STEPS = 60                    # at least 60 time steps a ring period (the vco bench's 0.06 % at 1 GHz)
DF = 20e3                     # the step's frequency grid: a 50 us window (the loop settles in a few us)
FMAX = 2e9


def run(deck, name, folder):
    ngspice(deck, name, folder)
    return rawfile.read(folder / f"{name}.raw")


def tran(probes, tstop, step, name):
    return [".option method=trap", f".save {' '.join(probes)}", ".control", "set filetype=binary",
            f"tran {step:.4g} {tstop + 13e-12:.6g} 0 {step:.4g}",        # stop off the step grid (kit notes)
            f"write {name}.raw {' '.join(probes)}", ".endc", ".end"]


def bits(prefix, band, level):
    return [f"V{prefix}{bit} {prefix}{bit} 0 {level * ((band >> bit) & 1):.5g}" for bit in range(3)]


def bands(folder, preamble, vdd):
    """Every band on an ideal VREG at VPRE and at the upper preset level: {(band, level): Hz}, nan where
    the ring does not run."""
    levels = (vdd * rules.VPRE_FRAC[0], vdd * rules.VPRE_FRAC[1])
    cases = [(band, level) for band in range(8) for level in levels]
    lines = [preamble]
    for k, (band, volts) in enumerate(cases):
        lines += [*bits(f"b{k}_", band, vdd), f"Vr{k} vr{k} 0 {volts:.5f}",
                  f"Xring{k} vr{k} ro{k} b{k}_0 b{k}_1 b{k}_2 0 ring", f"Cl{k} ro{k} 0 {LOAD_RING:.3g}"]
    probes = [f"v(ro{k})" for k in range(len(cases))]
    lines += [".ic " + " ".join(f"v(ro{k})=0" for k in range(len(cases)))]
    wave = run("\n".join(lines + tran(probes, sum(T_BANDS), 10e-12, "bands")), "bands", folder)
    found = {}
    for k, (band, volts) in enumerate(cases):
        rises = rawfile.crossings(wave["time"], wave[f"v(ro{k})"], volts / 2)
        rises = rises[rises >= T_BANDS[0]]
        found[(band, volts)] = (rises.size - 1) / (rises[-1] - rises[0]) if rises.size >= 3 else math.nan
    return levels, found


def pair_deck(preamble, vdd, band, vreg, bit_level, name):
    """Ring + restorer on an ideal VREG, OUT's restorer and its capacitive loads."""
    lines = [preamble, f"Vdd vdd 0 {vdd}", *bits("b", band, bit_level), f"Vr vr 0 {vreg:.6f}",
             "Xring vr ro b0 b1 b2 0 ring", "Xlvl ro ck ckb vdd 0 lvl",
             f"Cck ck 0 {LOAD_CK_PAIR:.4g}", f"Cckb ckb 0 {LOAD_CKB:.4g}", ".ic v(ro)=0"]
    return "\n".join(lines + tran(["v(ro)", "i(vr)"], sum(T_PAIR), 1 / F0 / STEPS, name))


def pair_read(wave, vreg):
    """(frequency over the count, the ring's mean current over whole periods there) of a pair run."""
    time = wave["time"]
    rises = rawfile.crossings(time, wave["v(ro)"], vreg / 2)
    rises = rises[rises >= T_PAIR[0]]
    if rises.size < 5:
        fail(f"the ring does not run at VREG = {vreg:.4f} V ({rises.size} rises counted)")
    span = (time >= rises[0]) & (time <= rises[-1])
    tt, ii = time[span], -wave["i(vr)"][span]
    return (rises.size - 1) / (rises[-1] - rises[0]), float(np.sum(0.5 * (ii[1:] + ii[:-1]) * np.diff(tt)) / (tt[-1] - tt[0])), rises


def lock_pair(folder, preamble, vdd, band, guess):
    """The pair at guess -+ DV_PAIR, moved once to the 1 GHz point if the guess was off by more than
    LOCK_TOL: (lock VREG, Kvco Hz/V, ring current A, its slope S, the upper run's (f, rises), the
    upper run's VREG, tries)."""
    for attempt in range(3):
        got = []
        for sign in (-1, 1):
            volts = guess + sign * DV_PAIR
            name = f"pair{attempt}_{'lo' if sign < 0 else 'hi'}"
            got.append((volts, *pair_read(run(pair_deck(preamble, vdd, band, volts, vdd, name), name, folder), volts)))
        (v_lo, f_lo, i_lo, _), (v_hi, f_hi, i_hi, r_hi) = got
        kvco = (f_hi - f_lo) / (v_hi - v_lo)
        if not kvco > 0:
            fail(f"band {band}: the ring does not speed up with VREG at {guess:.4f} V ({f_lo / 1e9:.4f}, {f_hi / 1e9:.4f} GHz)")
        lock = guess + (F0 - (f_lo + f_hi) / 2) / kvco
        if abs(lock - guess) <= LOCK_TOL:
            return lock, kvco, (i_lo + i_hi) / 2 + (lock - guess) * (i_hi - i_lo) / (v_hi - v_lo), \
                (i_hi - i_lo) / (v_hi - v_lo), (f_hi, r_hi), v_hi, attempt + 1
        guess = lock
    fail(f"band {band}: no 1 GHz point within {LOCK_TOL * 1e3:.0f} mV after three pairs (last {guess:.4f} V)")


def ac_deck(preamble, vdd, vlock, i_ring, g_ring, code):
    """Operating point (Icp at the code: bias + pump with UP held and with DN held into the lock point),
    then AC: copy 0 VDD's AC into bias, pump, regulator (and the filter through the pump); copy 1 into
    the bias alone; copy 2 the regulator's VCTRL -> VREG; the filter's impedance."""
    lines = [preamble, f"Vdd vdd 0 dc {vdd} ac 1", f"Vdq vdq 0 dc {vdd}", "Vlo lo 0 0",
             *bits("ic", code, vdd)]
    # copies 0 and 1: bias VDD (ac) and the rest's VDD (ac in copy 0, quiet in copy 1)
    for j, rest in ((0, "vdd"), (1, "vdq")):
        lines += [f"Xb{j} vdd 0 ibcp{j} ib{j} vpre{j} lo bias",
                  f"Xcp{j} lo {rest} lo {rest} {rest} {rest} ic0 ic1 ic2 ibcp{j} vc{j} {rest} 0 cp",
                  f"Vh{j} vh{j} 0 {vlock:.6f}", f"Lh{j} vh{j} vc{j} 1e6", f"Xlpf{j} vc{j} 0 lpf",
                  f"Xreg{j} vc{j} vreg{j} lo vpre{j} ib{j} {rest} 0 reg",
                  f"Gl{j} vreg{j} 0 vreg{j} 0 {g_ring:.6g}", f"Il{j} vreg{j} 0 {i_ring - g_ring * vlock:.6g}"]
    # copy 2: the regulator's VCTRL -> VREG with the same load (its pole, for the loop model)
    lines += ["Xb2 vdq 0 ibcp2 ib2 vpre2 lo bias", "Vibcp2 vdq ibcp2 0",
              f"Vc2 vc2 0 dc {vlock:.6f} ac 1", "Xreg2 vc2 vreg2 lo vpre2 ib2 vdq 0 reg",
              f"Gl2 vreg2 0 vreg2 0 {g_ring:.6g}", f"Il2 vreg2 0 {i_ring - g_ring * vlock:.6g}",
              "Iz 0 vz dc 0 ac 1", "Xlpfz vz 0 lpf", "Rdc vz 0 1e12"]
    # Icp: UP held (source) and DN held (sink), EN = 1, LIM = 0, into the lock point
    for side, (up, dn) in (("u", (1, 0)), ("d", (0, 1))):
        h, l = "vdq", "lo"
        lines += [f"Xbp{side} vdq 0 ibcp{side} ibr{side} vpre{side} lo bias", f"Vibr{side} vdq ibr{side} 0",
                  f"Xcp{side} {h if up else l} {l if up else h} {h if dn else l} {l if dn else h} {h} lo "
                  f"ic0 ic1 ic2 ibcp{side} vcp{side} vdq 0 cp", f"Vm{side} vk vcp{side} 0"]
    lines += [f"Vk vk 0 {vlock:.6f}"]
    vectors = ["v(vreg0)", "v(vreg1)", "v(vreg2)", "v(vz)", "v(vc0)"]
    lines += [".option gmin=1e-15", f".save {' '.join(vectors)} i(vmu) i(vmd)", ".control", "set filetype=binary",
              "op", "write op.raw i(vmu) i(vmd) v(vreg0) v(vreg1) v(vc0)",
              "ac dec 20 1k 1g", f"write ac.raw {' '.join(vectors)}", ".endc", ".end"]
    return "\n".join(lines)


def chain_deck(preamble, vdd, band, vreg, dv, name, tstop=T_CHAIN):
    """Ring (ideal VREG), restorer, divider at N = 20, gate and buffer into 100 fF; every VDD pin (the
    band bits' level too) at vdd + dv."""
    v = vdd + dv
    n_code = (N - 16) // 2
    lines = [preamble, f"Vd vd 0 {v:.5f}", f"Vr vr 0 {vreg:.6f}", *bits("b", band, v),
             *(f"Vn{bit} n{bit} 0 {v * ((n_code >> bit) & 1):.5g}" for bit in range(3)),
             f"Vrst rst 0 pwl(0 {v:.5f} {T_RELEASE:.4g} {v:.5f} {T_RELEASE + 50e-12:.4g} 0)",
             "Xring vr ro b0 b1 b2 0 ring", "Xlvl ro ck ckb vd 0 lvl",
             "Xdiv ck ckb rst n0 n1 n2 fb vd 0 divider", f"Cfb fb 0 {LOAD_FB:.4g}",
             f"Cck4 ck 0 {LOAD_CK4:.4g}",
             "Xgate ck vd 0 out closed vd 0 gate", f"Cout out 0 {C_OUT:.4g}", "Ccl closed 0 2f",
             ".ic v(ro)=0"]
    return "\n".join(lines + tran(["v(ro)", "v(ck)", "v(fb)", "v(out)"], tstop, 1 / F0 / STEPS, name))


def chain_edges(wave, vreg, vdd):
    time = wave["time"]
    return {"ro": rawfile.crossings(time, wave["v(ro)"], vreg / 2),
            "ck": rawfile.crossings(time, wave["v(ck)"], vdd / 2),
            "fb": rawfile.crossings(time, wave["v(fb)"], vdd / 2),
            "out": rawfile.crossings(time, wave["v(out)"], vdd / 2)}


def preceding(later, earlier):
    """For each edge of `later`, the index of the last edge of `earlier` before it."""
    return np.searchsorted(earlier, later) - 1


def nearest(edges, times):
    """For each of times, the nearest of edges (sorted), and its distance."""
    j = np.clip(np.searchsorted(edges, times), 1, edges.size - 1)
    pick = np.where(np.abs(edges[j - 1] - times) < np.abs(edges[j] - times), j - 1, j)
    return edges[pick], np.abs(edges[pick] - times)


def chain_slopes(base, moved, dv):
    """Against base from the same start: the ring's frequency and the three delays of the moved run, per
    volt of its step dv. A delay is read on the base run's pairs of edges (each late edge and the last
    early edge before it); in the moved run each edge of a pair is the one nearest its base edge (the
    moves are tens of ps, the period 1 ns; an edge with no partner within a quarter period, such as the
    gate's first pulse, which may open a period later, is left out)."""
    period = 1 / F0

    def delay(a, b, name):
        late = base[a][base[a] >= T_SKIP]
        idx = np.searchsorted(base[b], late) - 1
        late, early = late[idx >= 0], base[b][idx[idx >= 0]]
        m_late, gap_late = nearest(moved[a], late)
        m_early, gap_early = nearest(moved[b], early)
        use = (gap_late < period / 4) & (gap_early < period / 4)
        if not np.any(use):
            fail(f"the chain runs have no {name} edge to compare")
        change = (m_late - m_early) - (late - early)
        return float(np.mean(change[use])) / dv, float(np.mean((late - early)[use])), int(np.sum(use))

    r_b, r_m = base["ro"][base["ro"] >= T_SKIP], moved["ro"][moved["ro"] >= T_SKIP]
    m_r, gap = nearest(r_m, r_b)
    if np.any(gap > period / 4):
        fail("the ring's edges of the chain runs part by over a quarter period")
    f_b = (r_b.size - 1) / (r_b[-1] - r_b[0])
    f_m = (r_b.size - 1) / (m_r[-1] - m_r[0])
    return dict(kf=(f_m - f_b) / dv, f=f_b, lvl=delay("ck", "ro", "restorer"), div=delay("fb", "ck", "FB"),
                gate=delay("out", "ck", "CLK_OUT"))


def interp_h(f, fr, h):
    """A complex response at f, log-log in magnitude and linear in unwrapped phase over log f."""
    lf = np.log(np.clip(f, fr[0], fr[-1]))
    mag = np.exp(np.interp(lf, np.log(fr), np.log(np.abs(h))))
    ph = np.interp(lf, np.log(fr), np.unwrap(np.angle(h)))
    return mag * np.exp(1j * ph)


def paths(f, p, fr, hreg, s):
    """Each path's CLK_OUT excess time per volt of VDD at f (complex, s/V), as the module's docstring."""
    w = 2j * math.pi * np.asarray(f, dtype=float)
    e = linear.error_transfer(f, p)
    h = 1 - e
    return {"vreg": -e * p["kvco"] * interp_h(f, fr, hreg) / (w * F0),
            "bits": -e * s["kbits"] / (w * F0) + 0 * w,
            "restorer": e * (s["d_lvl"] - s["klvl"] / (w * F0)),
            "divider": -h * s["d_div"] + 0 * w,
            "gate": s["d_gate"] + 0 * w}


def step_response(p, fr, hreg, s, dv):
    """x(t) of each path after a VDD step dv with an EDGE_S ramp: the parts the loop brings back to zero by
    FFT on a grid of DF, the lasting parts (the gate's, and the divider's -d_div) added in time."""
    grid = np.arange(0, FMAX + DF / 2, DF)
    grid[0] = DF * 1e-3                    # the limit at DC: every part below is finite there
    w = 2j * math.pi * grid
    ramp = dv * (1 - np.exp(-w * EDGE_S)) / (EDGE_S * w * w)      # V(s) of the ramped step
    e = linear.error_transfer(grid, p)
    count = 2 * (grid.size - 1)
    t = np.arange(count) / (count * DF)
    v_t = dv * np.clip(t / EDGE_S, 0, 1)

    def back(x_f):
        return np.fft.irfft(x_f, n=count) * count * DF

    parts = {"vreg": back(-e * p["kvco"] * interp_h(grid, fr, hreg) * ramp / (w * F0)),
             "bits": back(-e * s["kbits"] * ramp / (w * F0)),
             "restorer": back(e * (s["d_lvl"] - s["klvl"] / (w * F0)) * ramp),
             "divider": back(e * s["d_div"] * ramp) - s["d_div"] * v_t,          # -H = E - 1
             "gate": s["d_gate"] * v_t}
    use = t < 0.8 * t[-1]                  # the FFT window's end wraps round
    return t[use], {name: x[use] for name, x in parts.items()}


def measure(folder, preamble, vdd, corner):
    """The bench's runs 1 to 4 and the loop model: a dict of what the paths need."""

    # ---- 1. the band and code the controller chooses for N = 20, and a first guess of the lock point
    levels, found = bands(folder, preamble, vdd)
    at_vpre = [found[(b, levels[0])] for b in range(8)]
    band = rules.choose_band(at_vpre, F0)
    f_lo, f_hi = found[(band, levels[0])], found[(band, levels[1])]
    if not (f_lo > 0 and f_hi > f_lo):
        fail(f"band {band} has no gain between the preset levels ({f_lo / 1e9:.4f}, {f_hi / 1e9:.4f} GHz)")
    code = rules.choose_ic(f_lo, f_hi, (N - 16) // 2)
    guess = levels[0] + (F0 - f_lo) * (levels[1] - levels[0]) / (f_hi - f_lo)

    # ---- 2. the lock point, Kvco and the ring as a load; the band bits' drive
    vlock, kvco, i_ring, g_ring, (f_up, r_up), v_up, tries = lock_pair(folder, preamble, vdd, band, guess)
    if band & 7:
        wave = run(pair_deck(preamble, vdd, band, v_up, vdd + DV_BITS, "bits"), "bits", folder)
        f_bits, _, r_bits = pair_read(wave, v_up)
        count = min(r_bits.size, r_up.size)
        kbits = ((count - 1) / (r_bits[count - 1] - r_bits[0]) - (count - 1) / (r_up[count - 1] - r_up[0])) / DV_BITS
    else:
        kbits = 0.0                        # band 0: every bit low, at VSS, not VDD

    # ---- 3. VDD -> VREG, the regulator's pole, the filter, Icp: the loop model at this corner
    ngspice(ac_deck(preamble, vdd, vlock, i_ring, g_ring, code), "ac", folder)
    op = raw.read(folder / "op.raw")
    icp = float((-np.real(op["i(vmu)"][0]) + np.real(op["i(vmd)"][0])) / 2)
    if not icp > 0:
        fail(f"the pump gives no current at code {code} (UP {-np.real(op['i(vmu)'][0]):.3g} A, DN {np.real(op['i(vmd)'][0]):.3g} A)")
    ac = raw.read(folder / "ac.raw")
    fr = np.real(ac["frequency"])
    hreg, hbias = ac["v(vreg0)"], ac["v(vreg1)"]
    r, c1, c2 = fit_filter(fr, ac["v(vz)"])
    f_reg, _, _ = fit_pole(fr, ac["v(vreg2)"])
    p = dict(icp=icp, kvco=kvco, n=N, r=r, c1=c1, c2=c2, f_ref=rules.F_REF, f_reg=f_reg)
    fc, margin = linear.crossover(p)

    # ---- 4. the direct paths: the chain at VDD and at the step's DC levels, VREG held
    # the step row's direction: a rise below the nominal supply, a fall above it, both at it
    steps = (STEP_V,) if vdd < rules.VDD_NOM - 1e-6 else (-STEP_V,) if vdd > rules.VDD_NOM + 1e-6 else (STEP_V, -STEP_V)
    base = chain_edges(run(chain_deck(preamble, vdd, band, vlock, 0.0, "chain0"), "chain0", folder), vlock, vdd)
    slopes = {}
    for dv in steps:
        name = f"chain{'up' if dv > 0 else 'dn'}"
        moved = chain_edges(run(chain_deck(preamble, vdd, band, vlock, dv, name), name, folder), vlock, vdd + dv)
        slopes[dv] = chain_slopes(base, moved, dv)
    direct = {dv: dict(kbits=kbits, klvl=slopes[dv]["kf"] - kbits, d_lvl=slopes[dv]["lvl"][0],
                       d_div=slopes[dv]["div"][0], d_gate=slopes[dv]["gate"][0]) for dv in steps}
    # ripple about VDD: the chords' mean (at tt the two steps give the central difference)
    s_rip = {key: float(np.mean([direct[dv][key] for dv in steps])) for key in direct[steps[0]]}
    return dict(band=band, code=code, vlock=vlock, kvco=kvco, i_ring=i_ring, g_ring=g_ring, tries=tries,
                kbits=kbits, p=p, fc=fc, margin=margin, fr=fr, hreg=hreg, hbias=hbias, op=op, icp=icp,
                steps=steps, slopes=slopes, direct=direct, s_rip=s_rip)


def report(m):
    """The bench's figures from measure()'s dict."""
    p, fr, hreg, s_rip, steps, slopes, direct = m["p"], m["fr"], m["hreg"], m["s_rip"], m["steps"], m["slopes"], m["direct"]
    kbits, vlock = m["kbits"], m["vlock"]
    f = np.logspace(math.log10(0.1e6), math.log10(300e6), 601)
    parts = paths(f, p, fr, hreg, s_rip)
    total = sum(parts.values())
    per_mv = np.abs(total) * 1e12 * 1e-3
    inside = (f >= BAND_F[0] * (1 - 1e-9)) & (f <= BAND_F[1] * (1 + 1e-9))
    k = int(np.argmax(np.where(inside, per_mv, -1)))
    print(f"pushing_ps_per_mv = {per_mv[k]:.4f}")
    print(f"pushing_worst_mhz = {f[k] / 1e6:.4g}")
    for name, x in parts.items():
        print(f"pushing_{name}_ps_per_mv = {abs(x[k]) * 1e9:.4f}")
    for name, x in parts.items():
        print(f"pushing_{name}_worst_ps_per_mv = {float(np.max(np.abs(x[inside]))) * 1e9:.4f}")
    for at in (1e6, 3e6, 10e6):
        j = int(np.argmin(np.abs(np.log(f / at))))
        print(f"pushing_at_{at / 1e6:.0f}mhz_ps_per_mv = {per_mv[j]:.4f}")
    for lo, hi, tag in COND_BANDS:
        sel = (f >= lo * (1 - 1e-9)) & (f <= hi * (1 + 1e-9))
        worst = float(np.max(per_mv[sel]))
        print(f"pushing_band_{tag}_ps_per_mv = {worst:.4f}")
        print(f"ripple_1ps_{tag}_mv = {1 / worst:.4f}")

    worst_step = None
    for dv in steps:
        t, xs = step_response(p, fr, hreg, direct[dv], dv)
        x = sum(xs.values())
        j = int(np.argmax(np.abs(x)))
        tag = "rise" if dv > 0 else "fall"
        print(f"step_{tag}_ps = {abs(x[j]) * 1e12:.3f}")
        print(f"step_{tag}_peak_us = {t[j] * 1e6:.4f}")
        print(f"step_{tag}_lasting_ps = {x[np.searchsorted(t, 30e-6)] * 1e12:.3f}")
        for name, xp in xs.items():
            print(f"step_{tag}_{name}_ps = {float(np.max(np.abs(xp))) * 1e12:.3f}")
        if worst_step is None or abs(x[j]) > worst_step[0]:
            worst_step = (abs(x[j]), tag, xs)
    print(f"step_ps = {worst_step[0] * 1e12:.3f}")
    for name, xp in worst_step[2].items():
        print(f"step_{name}_ps = {float(np.max(np.abs(xp))) * 1e12:.3f}")

    print(f"band = {m['band']}")
    print(f"ic = {m['code']}")
    print(f"lock_vreg_v = {vlock:.4f}")
    print(f"lock_pairs = {m['tries']}")
    print(f"f_chain_ghz = {slopes[steps[0]]['f'] / 1e9:.4f}")
    print(f"kvco_ghz_per_v = {m['kvco'] / 1e9:.4f}")
    print(f"ring_ma = {m['i_ring'] * 1e3:.4f}")
    print(f"ring_ms = {m['g_ring'] * 1e3:.4f}")
    print(f"kbits_mhz_per_v = {kbits / 1e6:.3f}")
    for dv in steps:
        c, tag = slopes[dv], ("up" if dv > 0 else "dn")
        print(f"klvl_{tag}_mhz_per_v = {(c['kf'] - kbits) / 1e6:.3f}")
        for key, label in (("lvl", "restorer"), ("div", "divider"), ("gate", "gate")):
            print(f"d_{label}_{tag}_ps_per_mv = {c[key][0] * 1e12 * 1e-3:.4f}")
            print(f"d_{label}_ps = {c[key][1] * 1e12:.2f}")
            print(f"d_{label}_{tag}_edges = {c[key][2]}")
    for at in (1e6, 3e6, 10e6, 30e6):
        print(f"vreg_db_{at / 1e6:.0f}mhz = {20 * math.log10(abs(interp_h(np.array([at]), fr, hreg)[0])):.2f}")
    for at in (100e6, 300e6):
        print(f"vreg_db_{at / 1e6:.0f}mhz = {20 * math.log10(abs(interp_h(np.array([at]), fr, hreg)[0])):.2f}")
    print(f"vreg_bias_db_3mhz = {20 * math.log10(abs(interp_h(np.array([3e6]), fr, m['hbias'])[0])):.2f}")
    print(f"vreg_minus_vctrl_mv = {(float(np.real(m['op']['v(vreg0)'][0])) - vlock) * 1e3:.3f}")
    print(f"icp_ua = {m['icp'] * 1e6:.3f}")
    print(f"filter_r_kohm = {p['r'] / 1e3:.4f}")
    print(f"filter_c1_pf = {p['c1'] * 1e12:.3f}")
    print(f"filter_c2_pf = {p['c2'] * 1e12:.4f}")
    print(f"reg_pole_mhz = {p['f_reg'] / 1e6:.2f}")
    print(f"fc_mhz = {m['fc'] / 1e6:.4f}")
    print(f"phase_margin_deg = {m['margin']:.2f}")


# ---------------------------------------------------------------- the long transient (make supply-ripple)

RIPPLE_V = 0.010              # 10 mV of VDD ripple at each of RIPPLE_F at once (each tone read by its own fit)
RIPPLE_F = (1e6, 3e6, 10e6)
T_RIPPLE = 0.6e-6             # the ripple run after its start (0.6 of a 1 MHz period: the bench's paths are
                              # compared on the same window, onset included, not in a steady state)
T_STEP_RUN = 0.3e-6           # each step run after the step (the bench puts the largest shift 25 ns after it)
T0 = 40e-9                    # the disturbance starts here; every run is the same before it
LONG_STEPS = 40               # time steps a ring period in the long runs
GRID = 0.5e-9                 # the closed loop's grid


def long_deck(preamble, vdd, m, supply, tstop, name):
    """Bias, pump (EN = 1, UP and DN off, the chosen code), filter (held at the lock point at DC by a 1 MH
    inductor), regulator, ring, restorer, divider at N = 20, gate and buffer into 100 fF, every block and
    logic level on VDD (the element `supply`), open loop: the oscillator as it sits in the PLL at the lock point."""
    level = lambda name, bit: f"B{name} {name} 0 V = v(vdd)" if bit else f"V{name} {name} 0 0"
    n_code = (N - 16) // 2
    vctrl = m["vlock"] - m["offset"]       # VREG at the lock point (the regulator's own DC error taken off)
    lines = [preamble, supply, "Vlo lo 0 0",
             *(level(f"ic{k}", (m["code"] >> k) & 1) for k in range(3)),
             *(level(f"b{k}", (m["band"] >> k) & 1) for k in range(3)),
             *(level(f"n{k}", (n_code >> k) & 1) for k in range(3)),
             f"Vrst rst 0 pwl(0 {vdd} {T_RELEASE:.4g} {vdd} {T_RELEASE + 50e-12:.4g} 0)",
             "Xb vdd 0 ibcp ib vpre lo bias",
             "Xcp lo vdd lo vdd vdd vdd ic0 ic1 ic2 ibcp vc vdd 0 cp",
             f"Vh vh 0 {vctrl:.6f}", "Lh vh vc 1e6", "Xlpf vc 0 lpf",
             "Xreg vc vreg lo vpre ib vdd 0 reg",
             "Xring vreg ro b0 b1 b2 0 ring", "Xlvl ro ck ckb vdd 0 lvl",
             "Xdiv ck ckb rst n0 n1 n2 fb vdd 0 divider", f"Cfb fb 0 {LOAD_FB:.4g}", f"Cck4 ck 0 {LOAD_CK4:.4g}",
             "Xgate ck vdd 0 out closed vdd 0 gate", f"Cout out 0 {C_OUT:.4g}", "Ccl closed 0 2f", ".ic v(ro)=0"]
    return "\n".join(lines + tran(["v(vdd)", "v(fb)", "v(out)", "v(vreg)"], tstop, 1 / F0 / LONG_STEPS, name))


def long_edges(wave):
    """FB's and CLK_OUT's rising edges at half of VDD as it moves (the PFD's and the ADC's threshold)."""
    time, half = wave["time"], wave["v(vdd)"] / 2
    return {key: rawfile.crossings(time, wave[f"v({key})"] - half, 0.0) for key in ("fb", "out")}


def excess(moved, quiet, name):
    """Edge k of the disturbed run less edge k of the quiet run (the runs are the same before T0)."""
    count = min(moved.size, quiet.size)
    early = quiet[:count] < T0
    if count < 2 or np.max(np.abs(moved[:count][early] - quiet[:count][early]), initial=0) > 1e-12:
        fail(f"the long runs' {name} edges part before the disturbance starts")
    return quiet[:count], moved[:count] - quiet[:count]


def filtered(t, x, transfer):
    """A causal filter's answer on a uniform grid t to x (zero before its first value): FFT with padding."""
    count = 8 * t.size
    f = np.fft.rfftfreq(count, t[1] - t[0])
    f[0] = f[1] * 1e-3
    return np.fft.irfft(np.fft.rfft(x, n=count) * transfer(f), n=count)[:t.size]


def closed(t_fb, x_fb, t_out, x_out, p, tstop):
    """CLK_OUT's excess time in the closed loop from the open-loop run: x_out - H x_fb (the loop locks FB,
    H = G / (1 + G) of this corner's model), at CLK_OUT's edges."""
    grid = np.arange(0, tstop, GRID)
    fb = np.interp(grid, t_fb, x_fb, left=0.0)
    return x_out - np.interp(t_out, grid, filtered(grid, fb, lambda f: linear.closed_loop(f, p)))


def predicted(m, s, disturbance, t_out, tstop):
    """The bench's paths (this run's slopes s) applied to the same VDD disturbance, at CLK_OUT's edges."""
    grid = np.arange(0, tstop, GRID)
    total = lambda f: sum(paths(f, m["p"], m["fr"], m["hreg"], s).values())
    return np.interp(t_out, grid, filtered(grid, disturbance(grid), total))


def tones(t, x):
    """Each of RIPPLE_F's amplitude in x(t) from T0 on: a least-squares fit of a constant and a sine and
    cosine of each tone."""
    use = t >= T0
    phase = [2 * math.pi * f * (t[use] - T0) for f in RIPPLE_F]
    basis = np.column_stack([np.ones(np.sum(use))] + [fn(ph) for ph in phase for fn in (np.sin, np.cos)])
    coef = np.linalg.lstsq(basis, x[use], rcond=None)[0]
    return [math.hypot(coef[1 + 2 * i], coef[2 + 2 * i]) for i in range(len(RIPPLE_F))]


def ripple(folder, preamble, vdd, corner, m):
    """The long transient: the quiet run, 10 mV of ripple at 1, 3 and 10 MHz at once, and the 50 mV steps
    with a 1 ns edge (as the bench's), each read edge by edge against the quiet run and put through the
    loop, beside the bench's paths driven by the same disturbance."""
    m = dict(m, offset=float(np.real(m["op"]["v(vreg0)"][0])) - m["vlock"])
    longest = max(T_RIPPLE, T_STEP_RUN)
    quiet = long_edges(run(long_deck(preamble, vdd, m, f"Vdd vdd 0 {vdd}", T0 + longest, "long_quiet"), "long_quiet", folder))
    sines = " + ".join(f"{RIPPLE_V} * sin({2 * math.pi * f:.8g} * (time - {T0:.4g}))" for f in RIPPLE_F)
    runs = [("ripple", f"Bdd vdd 0 V = {vdd} + u(time - {T0:.4g}) * ({sines})", T0 + T_RIPPLE, m["s_rip"],
             lambda g: sum(RIPPLE_V * np.sin(2 * math.pi * f * np.clip(g - T0, 0, None)) for f in RIPPLE_F))]
    for dv in m["steps"]:
        runs.append((f"step_{'rise' if dv > 0 else 'fall'}",
                     f"Vdd vdd 0 pwl(0 {vdd} {T0:.4g} {vdd} {T0 + EDGE_S:.4g} {vdd + dv:.5f})",
                     T0 + T_STEP_RUN, m["direct"][dv], lambda g, dv=dv: dv * np.clip((g - T0) / EDGE_S, 0, 1)))
    for name, supply, tstop, s, disturbance in runs:
        moved = long_edges(run(long_deck(preamble, vdd, m, supply, tstop, f"long_{name}"), f"long_{name}", folder))
        t_fb, x_fb = excess(moved["fb"], quiet["fb"], "FB")
        t_out, x_out = excess(moved["out"], quiet["out"], "CLK_OUT")
        x_cl = closed(t_fb, x_fb, t_out, x_out, m["p"], tstop)
        x_bench = predicted(m, s, disturbance, t_out, tstop)
        np.savetxt(folder / f"long_{name}.txt", np.column_stack([t_out, x_out, x_cl, x_bench]),
                   header="CLK_OUT edge (s), open-loop excess (s), closed-loop excess (s), the bench's paths (s)")
        after = t_out >= T0
        print(f"long_{name}_max_ps = {float(np.max(np.abs(x_cl[after]))) * 1e12:.3f}")
        print(f"long_{name}_max_at_us = {float(t_out[after][np.argmax(np.abs(x_cl[after]))] - T0) * 1e6:.4f}")
        print(f"long_{name}_bench_max_ps = {float(np.max(np.abs(x_bench[after]))) * 1e12:.3f}")
        print(f"long_{name}_end_ps = {float(x_cl[-1]) * 1e12:.3f}")
        print(f"long_{name}_bench_end_ps = {float(x_bench[-1]) * 1e12:.3f}")
        print(f"long_{name}_rms_difference_ps = {float(np.sqrt(np.mean((x_cl[after] - x_bench[after]) ** 2))) * 1e12:.3f}")
        if name == "ripple":
            for f, a, b in zip(RIPPLE_F, tones(t_out, x_cl), tones(t_out, x_bench)):
                steady = abs(sum(paths(np.array([f]), m["p"], m["fr"], m["hreg"], s).values())[0])
                tag = f"{f / 1e6:.0f}mhz"
                print(f"long_ripple_{tag}_ps_per_mv = {a / RIPPLE_V * 1e9:.4f}")
                print(f"long_ripple_{tag}_bench_ps_per_mv = {b / RIPPLE_V * 1e9:.4f}")
                print(f"long_ripple_{tag}_bench_steady_ps_per_mv = {steady * 1e9:.4f}")


def main():
    header, netlist, folder = need("SIGNOFF_HEADER"), need("SIGNOFF_NETLIST"), Path(need("SIGNOFF_DIR"))
    vdd = float(need("SIGNOFF_VDD"))
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    cells = Path(netlist).read_text()
    parts = ["* unaring supply bench", f'.include "{header}"', f'.include "{netlist}"']
    if not re.search(r"^\.subckt\s+sky130_fd_sc_hd__", cells, re.M | re.I):   # the kit cells the gate uses
        (folder / "kit_cells.spice").write_text(kit_cells([cells]))
        parts.append('.include "kit_cells.spice"')
    preamble = "\n".join(parts + [(ROOT / "blocks" / "divider.spice").read_text()])
    m = measure(folder, preamble, vdd, corner)
    report(m)
    if sys.argv[1:] == ["ripple"]:
        ripple(folder, preamble, vdd, corner, m)
    elif sys.argv[1:]:
        fail(f"unknown argument {' '.join(sys.argv[1:])} (none, or ripple)")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")


if __name__ == "__main__":
    main()
