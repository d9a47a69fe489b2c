#!/usr/bin/env python3
"""The match bench: the reference spur and the static phase offset in lock with device mismatch, at one
corner (signoff sim signoff/unaring.toml match --corner ss_cold; signoff runs it once a mismatch sample, 8
fixed-seed samples at ss_cold for the row ref_spur_mismatch).

What it runs and measures, at the worst of the pump's six lock points (the pump bench's pump_offset points:
VCTRL at the window's floor, at VPRE and at its ceiling, codes 0 and 7), found on this sample's own devices:
a short offset run at each point gives the REF - FB offset that nulls the PFD + pump's charge per period
(the static offset: the loop locks there), and the point whose null is largest, of those where a band of
this sample's ring runs within 0.9 to 1.1 GHz, is the worst (a point where no band runs near 1 GHz is no
lock point); there the ring chooses the band nearest 1 GHz, and offset decks whose leads bracket the null
give the static offset; then the whole analogue loop on transistors (bias, PFD, flags, pump, filter,
regulator, ring, restorer; FB the ring's CK divided by 20 in XSPICE, REF the same edge leading FB by that
offset) runs LOOP_PERIODS REF periods from that point at that code, and the last two give the ripple on
VCTRL and VREG and the ring's own phase modulation at f_ref: the spur. The loop runs at the ring's own
frequency with VCTRL at the point (the band nearest 1 GHz there: f_band_ghz, f_ring_ghz), not exactly at 1
GHz.

The window is the design's, 0.8 V to VDD - 0.6 V: the pump bench measures it at each corner (the regulator's
DC tracking and the restorer) and found all of it at each of the five corners (window_lo_v 0.800 V,
window_hi_v VDD - 0.6 V: signoff sim signoff/unaring.toml pump --corner C, one corner a run, on 0cb7a32);
here the loop run's VREG - VCTRL at the point (vreg_minus_vctrl_mv) shows that the regulator tracks there on
this sample.

It reads $SIGNOFF_HEADER (the corner's models, .temp, vdd and, for a sample, the kit's mismatch switch and
the sample's seed) and $SIGNOFF_NETLIST (bias reg ring lvl pfd pwflag cp lpf) and works in $SIGNOFF_DIR.

One sample's mismatch in every deck: the bench relies on ngspice drawing a device's mismatch as it expands
the netlist, one draw after another in the order of the instances, so that decks whose block instances come
first and in the same order give those blocks the same devices (no committed run of this bench checks it).
Every deck here places its blocks in one order: bias, regulator, ring, restorer, then PFD, lock flags, pump,
then filter (RING_ORDER, PUMP_ORDER, FILTER_ORDER). The decks, run one after another:

1. The search (search.sp, one run, a transient a point, VCTRL and the code altered between them): the
   first seven blocks, the ring's supply grounded (a still ring), LIM = 1 (Locked), the code of the point,
   VCTRL held at the point's level by a source from the operating point on; REF and FB every OFFSET_PERIOD
   with 30 ps edges, REF ahead of FB by -50 and +50 ps (SEARCH_OFFSETS); the charge of each period into
   the source, and the null on the line through the two.
2. Bands (bands_hi.sp, bands_lo.sp or bands_pre.sp): bias, regulator, ring and restorer (the first four),
   VCTRL from a source at the worst point's level, the eight bands in turn in one transient
   (BAND_SETTINGS); model/rules.py chooses the band nearest 1 GHz from these frequencies as the controller
   does at VPRE. If it runs outside 0.9 to 1.1 GHz, the next worst point's level is tried.
3. The offset (offset.sp, then offset2.sp and offset3.sp if needed, and offset_fine.sp): as the search at
   the worst point, a period at zero offset, then REF ahead by the search's null plus COARSE_OFFSETS (-50 to
   +150 ps, 50 ps apart, away from zero), moved by 200 ps towards the zero until two neighbouring offsets
   bracket it; then the offsets between those two, FINE_STEP apart: the zero on the line through the two
   that bracket it is the static offset, that line's slope kpd. No bracket within COARSE_RUNS decks, none
   in the fine deck, or a charge that changes sign more than once along a deck's offsets fails the bench: the
   null is never read off a line extrapolated beyond its leads.
4. The loop (loop.sp): all eight, N = 20, the chosen band, the worst point's code, LIM = 1. FB and REF are both the ring's
   own CK divided by 20 (an XSPICE divider; its input bridge moves both by the same time step), REF through
   DELAY_BASE and FB through DELAY_BASE plus the static offset, so REF leads FB by the static offset at
   every edge and the loop runs in lock at its own frequency with no net charge. VCTRL and the filter's inner
   node start at the lock point, the ring from rest, the pump off until EN_AFTER after REF's first edge.
   LOOP_PERIODS REF periods; the figures come from the last RIPPLE_PERIODS.

Figures: search_<L>_k<K>_ps (the search's null at each point, L = lo, pre, hi, K = 0, 7), reach_<L>_ghz
(a worse point's band nearest 1 GHz, outside 0.9 to 1.1 GHz), worst_point (0 floor, 1 VPRE, 2 ceiling),
band, ic_code (the worst point's code), vctrl_lock_v (its level), f_band_ghz and vreg_lock_v (the band
there, from 2);
offset_runs (offset decks run, the fine one included), lead_lo_ps, lead_hi_ps, q_lo_fc, q_hi_fc (the two
leads of the fine deck that bracket the zero and their charges per period), kpd_ua (the charge per second of
offset between them: Icp times the gain ratio where the charge is linear; larger where the limiter starts to
act), static_offset_ps (REF ahead of FB at which the net charge
per period is zero; positive: REF leads, so FB lags REF in lock); from the loop: f_ring_ghz (CK over the
measured periods), f_ref_mhz, loop_residual_ps (the loop's mean net charge per period into the filter over
kpd: the offset the loop still leaves unbalanced), drift_mv_per_us (VCTRL's linear drift), ripple_mv
(VCTRL's peak to peak, the drift removed), ripple_fref_uv and vreg_fref_uv (VCTRL's and VREG's components
at f_ref), vreg_minus_vctrl_mv (mean VREG - VCTRL over the same periods), phase_fref_ps (the amplitude at
f_ref of the deviation of CK's rises from a quadratic in their count), spur_dbc (20 log10(beta / 2), beta
that phase modulation in radians at the carrier: the spur of the ring on transistors, with all that VCTRL
and VREG carry into it); <deck>_cpu_s (each deck's
ngspice CPU) and cpu_s (this process and every ngspice run).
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
from spicerun import fail, need, kit_cells  # noqa: E402
from spicerun import ngspice as _ngspice  # noqa: E402

DECK_CPU = {}                 # CPU seconds of each deck's ngspice run, printed as <deck>_cpu_s


def children_cpu():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def ngspice(deck, name, folder):
    """spicerun.ngspice, its CPU time kept under the deck's name."""
    before = children_cpu()
    log = _ngspice(deck, name, folder)
    DECK_CPU[name] = DECK_CPU.get(name, 0.0) + children_cpu() - before
    return log


F_REF = 50e6
N_RATIO = 20
F_TARGET = F_REF * N_RATIO
BAND_SETTINGS = (60e-9, 12e-9, 8e-9)    # the bands run: the first band this long (the ring starts from rest and
                              # the regulator settles), each further band the second, CK counted over each band's
                              # last 8 ns
SEARCH_CODES = (0, 7)         # the six points: VCTRL at the window's floor, VPRE and ceiling, codes 0 and 7
SEARCH_OFFSETS = (-50e-12, 50e-12)   # REF leads of the search (no warm period): the null on their line, to rank
                              # the six points; the offset decks then bracket the worst one's null with leads on
                              # its own side (the charge jumps at zero offset, so the line across it reads a far
                              # null short: at ss_cold, the ceiling, code 0, 144.5 to 197.6 ps over the 8 samples
                              # against the bracketed 240.3 to 302.0 ps, signoff sim signoff/unaring.toml match
                              # --corner ss_cold on 406d46d). 9.7 ps largest steps, as every offset deck
SEARCH_STEP = 9.7e-12
BAND_REACH = (0.9e9, 1.1e9)   # a point counts if a band runs within this there (the loop divides CK by 20: REF
                              # within 10 % of 50 MHz)
COARSE_OFFSETS = (-50e-12, 0.0, 50e-12, 100e-12, 150e-12)   # the first offset deck: the search's null plus these
                              # (away from zero: the search's line across zero reads a far null short)
COARSE_RUNS = 3               # at most this many coarse decks, each moved by its width towards the zero
FINE_STEP = 10e-12            # the fine deck: leads this far apart between the coarse pair that brackets the zero
OFFSET_PERIOD = 6e-9          # the offset deck's REF period, as the pump bench's
OFFSET_T0 = 2e-9              # the offset runs' first edge (LIM high from the operating point on, as in the pump
                              # bench's offset decks)
OFFSET_EDGE = 30e-12          # REF and FB edges there, as the loop's dac_bridge gives them
DELAY_BASE = 500e-12          # REF's delay after the divider's edge; FB's is this plus the static offset (> -500 ps)
LOOP_PERIODS = 6              # REF periods in the loop run (VREG settles after the ring starts from rest; the
                              # figures come from the last RIPPLE_PERIODS); 5 leave 3 REF edges, too few
RIPPLE_PERIODS = 2            # the last of them, for the figures
EN_AFTER = 3e-9               # the pump on this long after REF's first edge (the PFD reset by then)
STEP = 20e-12                 # the loop run's largest time step (50 a ring cycle)

# The blocks in one order in every deck (the mismatch draws follow it): the ring's decks hold the first four,
# the offset decks the first seven (the ring's supply there grounded: a still ring), the loop all eight.
RING_ORDER = ["Xb vdd 0 ibcp ibreg vpre 0 bias",
              "Xreg {vctrl} {vreg} pre vpre ibreg vdd 0 reg",
              "Xring {ring} ro b0 b1 b2 0 ring",
              "Xlvl ro ck ckb vdd 0 lvl"]
PUMP_ORDER = ["Xpfd {ref} {fb} up upb dn dnb vdd 0 pfd",
              "Xpwf up dn upl dnl vdd 0 pwflag",
              "Xcp up upb dn dnb {en} lim i0 i1 i2 ibcp {out} vdd 0 cp"]
FILTER_ORDER = ["Xlpf {vctrl} 0 lpf"]


def window(vdd):
    return 0.8, vdd - 0.6


def blocks(count, **nets):
    """The deck's first count block instances, always in the order above."""
    return [line.format(**nets) for line in (RING_ORDER + PUMP_ORDER + FILTER_ORDER)[:count]]


def bit_sources(name, value, vdd):
    return [f"V{name}{b} {name}{b} 0 {vdd * ((value >> b) & 1):g}" for b in range(3)]


def mean(time, wave):
    return float(np.sum(0.5 * (wave[1:] + wave[:-1]) * np.diff(time)) / (time[-1] - time[0]))


def integral(time, wave):
    return float(np.sum(0.5 * (wave[1:] + wave[:-1]) * np.diff(time)))


def steps(values, first, seg, edge):
    """A PWL holding each value for its setting (the first for first, the others for seg), edge-long steps."""
    pts, t = [f"0 {values[0]:.5f}"], first
    for value in values[1:]:
        pts += [f"{t:.6g} {pts[-1].split()[1]}", f"{t + edge:.6g} {value:.5f}"]
        t += seg
    return "pwl(" + " ".join(pts) + ")", t


def ring_settings(folder, preamble, vdd, name, cases, settings):
    """The loop's own ring, regulator, restorer and bias, VCTRL from a source, in one transient: each case
    (band, VCTRL) held in turn (settings: the first case's time, each other's, the count at the end of each);
    [(f at CK, mean VREG)] over each case's count."""
    first, seg, count = settings
    band_pwl = []
    for b in range(3):
        wave, stop = steps([vdd * ((band >> b) & 1) for band, _ in cases], first, seg, 100e-12)
        band_pwl.append(f"Vb{b} b{b} 0 {wave}")
    vc_pwl, stop = steps([volts for _, volts in cases], first, seg, 1e-9)
    lines = [preamble, f"Vdd vdd 0 {vdd:g}", *band_pwl, f"Vc vc 0 {vc_pwl}", "Vpre pre 0 0",
             *blocks(4, vctrl="vc", vreg="vreg", ring="vreg"),
             # the pump's reference input, as the pump's own IB diode loads it in the loop deck; after the
             # blocks, so it takes no draw from them
             "Xibd ibcp ibcp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58",
             "Cck ck 0 30f", "Cckb ckb 0 30f",           # the divider's, the gate's and ckdiv4's inputs and wire
             f".ic v(ro)=0 v(vreg)={cases[0][1]:.5f}", ".option method=trap", ".save v(ck) v(vreg)",
             ".control", "set num_threads=1", "set filetype=binary",
             f"tran 20p {stop + 13e-12:.6g} 0 19.7p", f"write {name}.raw v(ck) v(vreg)", ".endc", ".end"]
    ngspice("\n".join(lines), name, folder)
    wave = rawfile.read(folder / f"{name}.raw")
    time = wave["time"]
    rises = rawfile.crossings(time, wave["v(ck)"], vdd / 2)
    out = []
    for k in range(len(cases)):
        end = first + k * seg
        counted = rises[(rises >= end - count) & (rises <= end)]
        late = (time >= end - count) & (time <= end)
        f = (counted.size - 1) / (counted[-1] - counted[0]) if counted.size >= 3 else math.nan
        out.append((f, mean(time[late], wave["v(vreg)"][late])))
    return out


def search(folder, preamble, vdd):
    """The six points (VCTRL at the window's floor, VPRE and ceiling; codes 0 and 7) on this sample's
    devices, in one run (search.sp, a transient a point, VCTRL and the code altered between them):
    {(level tag, code): (VCTRL, null, slope)}."""
    lo, hi = window(vdd)
    points = [(tag, level, code) for code in SEARCH_CODES
              for tag, level in (("lo", lo), ("pre", vdd * 10 / 18), ("hi", hi))]
    waves = offset_run(folder, preamble, vdd, [(level, code) for _, level, code in points], SEARCH_OFFSETS,
                       "search", SEARCH_STEP, warm=0)
    found = {}
    for (tag, level, code), (off, q) in zip(points, waves):
        zero, slope = line_zero(off, q, f"search.sp at {level:.3f} V, code {code}")
        found[(tag, code)] = (level, zero, slope)
    return found


def band_at(folder, preamble, vdd, level, name):
    """The band nearest 1 GHz with VCTRL at level (rules.py's choice from the eight bands' frequencies there,
    as the controller makes it at VPRE), on this sample's ring: (band, its frequency, VREG)."""
    import rules
    found = ring_settings(folder, preamble, vdd, name, [(b, level) for b in range(8)], BAND_SETTINGS)
    freqs = [f for f, _ in found]
    band = int(rules.choose_band(freqs, F_TARGET))
    if not 0 <= band <= 7 or math.isnan(freqs[band]):
        fail(f"rules.choose_band chose band {band}, which does not run at {level:.3f} V")
    return band, freqs[band], found[band][1]


def line_zero(off, q, deck):
    """The zero of the charge on the line through the two neighbouring offsets that bracket it (beyond the
    outermost, the outer two on its side): (zero, slope); the search's estimate. The charge jumps at zero
    offset, where the side ahead changes from DN to UP (their fixed charges differ), so a line across it
    reads a far null short: it ranks the points, and static_offset brackets the worst one's null."""
    order = np.argsort(off)
    off, q = off[order], q[order]
    if np.any(np.diff(q) <= 0):
        fail(f"{deck}: the charge per period does not rise with REF's lead: "
             + ", ".join(f"{o * 1e12:.0f} ps {c * 1e15:.2f} fC" for o, c in zip(off, q)))
    a = int(np.clip(np.searchsorted(q, 0.0) - 1, 0, off.size - 2))
    slope = (q[a + 1] - q[a]) / (off[a + 1] - off[a])
    return off[a] - q[a] / slope, slope


def edges(times, vdd, width=2e-9):
    """A PWL of rising edges at the given times, each pulse 2 ns wide (the PFD acts on rising edges)."""
    pts = ["0 0"]
    for t in times:
        pts += [f"{t - OFFSET_EDGE / 2:.6g} 0", f"{t + OFFSET_EDGE / 2:.6g} {vdd:g}",
                f"{t + width - OFFSET_EDGE / 2:.6g} {vdd:g}", f"{t + width + OFFSET_EDGE / 2:.6g} 0"]
    return "pwl(" + " ".join(pts) + ")"


def static_offset(folder, preamble, vdd, ch, estimate):
    """The REF - FB offset of zero net charge per period at the worst point (this sample's bias, PFD, flags and
    pump, VCTRL held there), bracketed by the charges themselves: a coarse deck at the search's null plus
    COARSE_OFFSETS (away from zero), moved by its own width towards the zero until one offset's charge is at or
    below zero and the next one's at or above (offset.sp, offset2.sp, at most COARSE_RUNS), then a fine deck
    at FINE_STEP between those two (offset_fine.sp); the zero on the line through the two fine offsets that
    bracket it. Fails if no coarse deck brackets it, the fine deck does not, or the charge changes sign more
    than once along a deck. Returns (zero, the slope
    between those two leads, the two leads, their charges, decks run)."""
    sign = 1.0 if estimate >= 0 else -1.0
    leads = np.sort(estimate + sign * np.array(COARSE_OFFSETS))
    moved = 0.0
    for run in range(1, COARSE_RUNS + 1):
        name = "offset" if run == 1 else f"offset{run}"
        (off, q), = offset_run(folder, preamble, vdd, [(ch["v_lock"], ch["code"])], leads, name)
        rising(off, q, f"{name}.sp")
        if q[0] <= 0 <= q[-1]:
            break
        step = (leads[-1] - leads[0]) * (1.0 if q[-1] < 0 else -1.0)
        if moved * step < 0:
            fail(f"{name}.sp: the charge per period changes sign between offset decks (leads "
                 + ", ".join(f"{o * 1e12:.1f} ps {c * 1e15:.3f} fC" for o, c in zip(off, q)) + ")")
        moved = step
        leads = leads + step
    else:
        fail(f"no REF lead of zero charge per period within {COARSE_RUNS} offset decks (the last: "
             + ", ".join(f"{o * 1e12:.1f} ps {c * 1e15:.3f} fC" for o, c in zip(off, q)) + ")")
    j = int(np.nonzero(q >= 0)[0][0])
    if j == 0:
        return float(off[0]), float((q[1] - q[0]) / (off[1] - off[0])), off[:2], q[:2], run
    fine = off[j - 1] + FINE_STEP * np.arange(int(round((off[j] - off[j - 1]) / FINE_STEP)) + 1)
    (off, q), = offset_run(folder, preamble, vdd, [(ch["v_lock"], ch["code"])], fine, "offset_fine")
    rising(off, q, "offset_fine.sp")
    if not q[0] <= 0 <= q[-1]:
        fail("offset_fine.sp: the fine offsets do not bracket the coarse deck's zero ("
             + ", ".join(f"{o * 1e12:.1f} ps {c * 1e15:.3f} fC" for o, c in zip(off, q)) + ")")
    j = max(int(np.nonzero(q >= 0)[0][0]), 1)
    slope = (q[j] - q[j - 1]) / (off[j] - off[j - 1])
    return float(off[j - 1] - q[j - 1] / slope), float(slope), off[j - 1:j + 1], q[j - 1:j + 1], run + 1


def rising(off, q, deck):
    """Fails unless the charge per period changes sign at most once, from below zero to above it, as REF's
    lead grows: one null. Just below the limiter's onset the charge can stay flat (at ss_cold, the ceiling,
    code 0, sample 7: -0.275 fC at 284.9 ps, -0.303 fC at 294.9 ps, +0.351 fC at 304.9 ps, signoff sim
    signoff/unaring.toml match --corner ss_cold on 32fb4b7), which moves no zero."""
    above = q >= 0
    if np.any(above[:-1] & ~above[1:]):
        fail(f"{deck}: the charge per period changes sign more than once as REF's lead grows: "
             + ", ".join(f"{o * 1e12:.1f} ps {c * 1e15:.3f} fC" for o, c in zip(off, q)))


def offset_run(folder, preamble, vdd, points, offsets_run, name, tmax=9.7e-12, warm=1):
    """The first seven blocks (bias, regulator, ring and restorer, the ring still; PFD, flags, pump), LIM = 1,
    VCTRL held by a source from the operating point on, in one run: a transient for each point (VCTRL, code), the source and the code altered between
    them (each transient from its own operating point); warm periods at zero offset, then one a REF lead.
    [(offsets, charge of each period)] a point."""
    offsets = [0.0] * warm + list(offsets_run)
    ref = [OFFSET_T0 + n * OFFSET_PERIOD for n in range(len(offsets))]
    fb = [t + off for t, off in zip(ref, offsets)]
    stop = OFFSET_T0 + len(offsets) * OFFSET_PERIOD - 1e-9
    level, code = points[0]
    lines = [preamble, f"Vdd vdd 0 {vdd:g}", *bit_sources("i", code, vdd),
             f"Vref ref 0 {edges(ref, vdd)}", f"Vfb fb 0 {edges(fb, vdd)}", f"Ven en 0 {vdd:g}",
             f"Vlim lim 0 {vdd:g}",
             *blocks(7, vctrl="vc", vreg="vregx", ring="0", ref="ref", fb="fb", en="en", out="vc"),
             f"Vg vc 0 {level:.5f}",                         # VCTRL held at the point
             "Ir vregx 0 0.5m", "Vb0 b0 0 0", "Vb1 b1 0 0", "Vb2 b2 0 0", "Vpre pre 0 0",   # the ring still
             "Cfb fb 0 5f", "Cref ref 0 5f", "Cupl upl 0 5f", "Cdnl dnl 0 5f",   # the controller's inputs
             ".option method=trap", ".save i(vg)",
             ".control", "set num_threads=1", "set filetype=binary"]
    runs = [name] if len(points) == 1 else [f"{name}{j}" for j in range(len(points))]
    for j, (level, code) in enumerate(points):
        if j:
            lines += [f"alter vg dc={level:.5f}", *(f"alter vi{b} dc={vdd * ((code >> b) & 1):g}" for b in range(3))]
        lines += [f"tran 5p {stop + 7e-12:.6g} 0 {tmax:.4g}", f"write {runs[j]}.raw i(vg)"]
    lines += [".endc", ".end"]
    ngspice("\n".join(lines), name, folder)
    out = []
    for run in runs:
        wave = rawfile.read(folder / f"{run}.raw")
        time, current = wave["time"], wave["i(vg)"]      # i(vg): from vc through the source, the pump's output
        charge = []
        for n in range(warm, len(offsets)):
            begin = OFFSET_T0 + n * OFFSET_PERIOD - 1.5e-9
            keep = (time >= begin) & (time <= begin + OFFSET_PERIOD)
            charge.append(integral(time[keep], current[keep]))
        out.append((np.array(offsets_run), np.array(charge)))
    return out


def loop_run(folder, preamble, vdd, ch, offset):
    """The loop on transistors in lock at the static offset: REF = FB's divider edge delayed by DELAY_BASE,
    FB the same edge delayed by DELAY_BASE + offset (REF leads by the offset)."""
    period = 1 / F_REF
    stop = (LOOP_PERIODS + 0.5) * period
    d_fb = DELAY_BASE + offset
    if d_fb <= 1e-12:
        fail(f"the static offset {offset * 1e12:.1f} ps is beyond the loop deck's delay base")
    v = ch["v_lock"]
    lines = [preamble, f"Vdd vdd 0 {vdd:g}", *bit_sources("b", ch["band"], vdd), *bit_sources("i", ch["code"], vdd),
             f"Vlim lim 0 pwl(0 0 0.3n 0 0.35n {vdd:g})", "Vpre pre 0 0",
             *blocks(8, vctrl="vctrl", vreg="vreg", ring="vreg", ref="ref", fb="fb", en="en", out="vcp"),
             "Vm vcp vctrl 0",
             "Cck ck 0 30f", "Cckb ckb 0 30f",                               # as in the ring runs
             "Cfb fb 0 5f", "Cref ref 0 5f", "Cupl upl 0 5f", "Cdnl dnl 0 5f",   # the controller's inputs
             "Aad [ck] [ckd] adc",
             f".model adc adc_bridge(in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=1e-12 fall_delay=1e-12)",
             "Adiv ckd fbd div20",
             f".model div20 d_fdiv(div_factor={N_RATIO} high_cycles={N_RATIO // 2} i_count=0 "
             "rise_delay=1e-12 fall_delay=1e-12)",
             "Aref fbd refd dref", f".model dref d_buffer(rise_delay={DELAY_BASE:.6g} fall_delay={DELAY_BASE:.6g})",
             "Afb fbd fbx dfb", f".model dfb d_buffer(rise_delay={d_fb:.6g} fall_delay={d_fb:.6g})",
             # the pump's enable: a flop clocked by REF's first rise, EN_AFTER later
             "Aenb refd refx dly_en", f".model dly_en d_buffer(rise_delay={EN_AFTER:.6g} fall_delay=1e-12)",
             "Aon one refx zero zero onq onqn dff",
             ".model dff d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)",
             "Aone one pullup", ".model pullup d_pullup", "Azero zero pulldown", ".model pulldown d_pulldown",
             "Ada [fbx refd onq] [fb ref en] dac",
             f".model dac dac_bridge(out_low=0 out_high={vdd:g} t_rise=30e-12 t_fall=30e-12)",
             # the filter's two nodes at the lock point; VREG and the pump's dummy node from the operating point
             # (not held: a held node's release would kick VCTRL through the replica's g-to-VCTRL capacitor)
             f".ic v(vctrl)={v:.5f} v(xlpf.nz)={v:.5f} v(ro)=0",
             ".option method=trap itl1=1000 rshunt=1e12",
             ".save v(ck) v(ref) v(fb) v(vctrl) v(vreg) i(vm)",
             ".control", "set num_threads=1", "set filetype=binary",
             f"tran {STEP:.3g} {stop + 7e-12:.6g} 0 {STEP * 0.97:.4g}",
             "write loop.raw v(ck) v(ref) v(fb) v(vctrl) v(vreg) i(vm)", ".endc", ".end"]
    ngspice("\n".join(lines), "loop", folder)
    return rawfile.read(folder / "loop.raw")


def fref_amplitude(time, wave, start, stop, f_ref):
    """Amplitude of wave's component at f_ref over [start, stop] (whole periods), its linear drift removed;
    also the drift (per s) and the peak to peak of what is left."""
    keep = (time >= start) & (time <= stop)
    t, w = time[keep], wave[keep]
    trend = np.polyfit(t - start, w, 1)
    rest = w - np.polyval(trend, t - start)
    phasor = np.sum(0.5 * (rest[1:] * np.exp(-2j * np.pi * f_ref * t[1:])
                           + rest[:-1] * np.exp(-2j * np.pi * f_ref * t[:-1])) * np.diff(t)) * 2 / (stop - start)
    return abs(phasor), trend[0], float(np.max(rest) - np.min(rest))


def main():
    header, netlist_path, folder = need("SIGNOFF_HEADER"), need("SIGNOFF_NETLIST"), Path(need("SIGNOFF_DIR"))
    vdd = float(need("SIGNOFF_VDD"))
    netlist = Path(netlist_path).read_text()
    (folder / "kit_cells.spice").write_text(kit_cells([netlist]))
    preamble = "\n".join(["* unaring match bench", f'.include "{header}"', f'.include "{netlist_path}"',
                          '.include "kit_cells.spice"'])
    found = search(folder, preamble, vdd)
    for (tag, code), (_, zero, _) in found.items():
        print(f"search_{tag}_k{code}_ps = {zero * 1e12:.2f}")
    # the worst point at which a band runs near 1 GHz: the bands at its level, else the next worst level's
    tried = {}
    for key in sorted(found, key=lambda key: -abs(found[key][1])):
        level = found[key][0]
        if level not in tried:
            tried[level] = band_at(folder, preamble, vdd, level, f"bands_{key[0]}")
            if not BAND_REACH[0] <= tried[level][1] <= BAND_REACH[1]:
                print(f"reach_{key[0]}_ghz = {tried[level][1] / 1e9:.4f}")
        band, f_band, vreg = tried[level]
        if BAND_REACH[0] <= f_band <= BAND_REACH[1]:
            worst = key
            break
    else:
        fail("no band runs within 0.9 to 1.1 GHz at any of the window's three levels")
    level, estimate, _ = found[worst]
    ch = dict(band=band, code=worst[1], v_lock=level)
    print(f"worst_point = {['lo', 'pre', 'hi'].index(worst[0])}")
    print(f"band = {band}")
    print(f"ic_code = {worst[1]}")
    print(f"vctrl_lock_v = {level:.4f}")
    print(f"f_band_ghz = {f_band / 1e9:.5f}")
    print(f"vreg_lock_v = {vreg:.4f}")

    zero, kpd, off, q, runs = static_offset(folder, preamble, vdd, ch, estimate)
    print(f"offset_runs = {runs}")
    if zero + DELAY_BASE <= 1e-12:
        fail(f"the static offset {zero * 1e12:.1f} ps is beyond the loop deck's delay base")
    for side, o, c in zip(("lo", "hi"), off, q):     # the last offset deck's two leads and charges
        print(f"lead_{side}_ps = {o * 1e12:.1f}")
        print(f"q_{side}_fc = {c * 1e15:.4f}")
    print(f"kpd_ua = {kpd * 1e6:.3f}")
    print(f"static_offset_ps = {zero * 1e12:.2f}")

    wave = loop_run(folder, preamble, vdd, ch, zero)
    time = wave["time"]
    half = vdd / 2
    ref = rawfile.crossings(time, wave["v(ref)"], half)
    ck = rawfile.crossings(time, wave["v(ck)"], half)
    if ref.size < RIPPLE_PERIODS + 2:
        fail(f"REF has {ref.size} rising edges in the loop run, {RIPPLE_PERIODS + 2} or more expected")
    start, stop = ref[-1 - RIPPLE_PERIODS] - 1e-9, ref[-1] - 1e-9
    f_ref = RIPPLE_PERIODS / (ref[-1] - ref[-1 - RIPPLE_PERIODS])
    # the net charge per period into the filter (the meter: pump to filter), over kpd
    per = [integral(time[(time >= a - 1e-9) & (time <= b - 1e-9)], wave["i(vm)"][(time >= a - 1e-9) & (time <= b - 1e-9)])
           for a, b in zip(ref[-1 - RIPPLE_PERIODS:-1], ref[-RIPPLE_PERIODS:])]
    residual = float(np.mean(per)) / kpd
    v_fref, drift, ripple = fref_amplitude(time, wave["v(vctrl)"], start, stop, f_ref)
    r_fref, _, _ = fref_amplitude(time, wave["v(vreg)"], start, stop, f_ref)
    # the ring's own phase: CK's rises in the window against a quadratic (the drift's frequency ramp)
    rises = ck[(ck >= start) & (ck <= stop)]
    if rises.size < 10 * RIPPLE_PERIODS:
        fail(f"only {rises.size} CK rises over the last {RIPPLE_PERIODS} REF periods")
    n = np.arange(rises.size)
    fit = np.polyfit(n, rises, 2)
    err = rises - np.polyval(fit, n)                 # s, each rise's deviation
    period_ck = fit[1] + 2 * fit[0] * n.mean()
    phasor = np.mean(err * np.exp(-2j * np.pi * f_ref * rises)) * 2
    phase_amp = abs(phasor)                          # s
    beta = 2 * np.pi * phase_amp / period_ck         # rad at the carrier
    keep = (time >= start) & (time <= stop)
    track = mean(time[keep], wave["v(vreg)"][keep]) - mean(time[keep], wave["v(vctrl)"][keep])
    print(f"f_ring_ghz = {1 / period_ck / 1e9:.5f}")
    print(f"f_ref_mhz = {f_ref / 1e6:.4f}")
    print(f"loop_residual_ps = {residual * 1e12:.2f}")
    print(f"drift_mv_per_us = {drift * 1e-6 * 1e3:.4f}")
    print(f"ripple_mv = {ripple * 1e3:.4f}")
    print(f"ripple_fref_uv = {v_fref * 1e6:.4f}")
    print(f"vreg_fref_uv = {r_fref * 1e6:.4f}")
    print(f"vreg_minus_vctrl_mv = {track * 1e3:.2f}")
    print(f"phase_fref_ps = {phase_amp * 1e12:.4f}")
    print(f"spur_dbc = {20 * math.log10(beta / 2):.3f}")
    for name, seconds in DECK_CPU.items():
        print(f"{name}_cpu_s = {seconds:.1f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu_s = {used.ru_utime + used.ru_stime + own.ru_utime + own.ru_stime:.1f}")


if __name__ == "__main__":
    main()
