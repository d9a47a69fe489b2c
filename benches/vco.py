#!/usr/bin/env python3
"""The vco bench: regulator + ring + level restorer with their real loads, every band across the
VCTRL window, at one corner.

Run by signoff as a command bench (signoff sim signoff/unaring.toml vco --corner tt); it reads
$SIGNOFF_HEADER (the corner's models, .temp and vdd), $SIGNOFF_NETLIST (bias, reg, ring, lvl,
ckdiv4) and works in $SIGNOFF_DIR.

Each case (band, VCTRL) is one copy of the oscillator as it sits in the PLL: VCTRL from an ideal
source (the loop filter's place), a bias block whose IBREG feeds the regulator's IB and whose VPRE
feeds its VPRE, PRE = 0, the regulator, the ring on VREG, the restorer on the ring's OUT, and on CK
the real ckdiv4 plus a capacitor equal to the divider's first stage and the clock gate, on CKB a
capacitor equal to the divider's first stage (see LOAD_CK, LOAD_CKB). Each case runs in decks of
its own (an oscillator on its own time grid: one deck of many copies shares every copy's steps and
Newton iterations and cost several times as much), one ngspice process at a time, one thread:
a short start run gives the ring's running current; the counted run then starts with that current
drawn from VREG at the operating point and ramped off as the ring starts (so the regulator starts
loaded and settles within T_SETTLE), and counts over T_COUNT (a slow ring: T_SETTLE_SLOW, T_COUNT_SLOW).
The VCTRL points of a band: the window's floor and ceiling (the band's edges, which the rows read) and
VPRE and the upper preset level (where the band search counts); four points, within the plan's CPU
line of 14 core-minutes over the five corners. A fifth point between the floor and VPRE shaped only
the cubic (Kvco and the VCTRL of 1 GHz, printed, no row) and cost about a fifth of the bench.

A case counts only where VREG tracks VCTRL within 10 mV (mean VREG over the counted periods) and the restorer
toggles (CK crosses 10 % and 90 % of VDD on every counted cycle). A band's edges are its lowest and
highest counted VCTRL points inside the window; the window is the design's, 0.8 V to VDD - 0.6 V
(the pump's compliance, measured by the pump bench, is not part of this bench).

Printed, every figure from the counted edges of this run:
- cover_margin_pct: 0.8, 0.9 and 1.0 GHz each inside a band; for each target the best band's least
  distance to its nearer edge, in % of that band's width; the least over the three targets;
- overlap_min_pct: the least overlap of adjacent bands, in % of the wider band's width;
- top_ghz: band 0 (fastest) at its highest counted point, the window's ceiling where it tracks;
- window_lo_v, window_hi_v; bandB_lo_ghz, bandB_hi_ghz, bandB_kvco_ghz_per_v (at 1 GHz if the band
  holds it, else at mid-band: the slope of a cubic through its counted points), bandB_lo_v, bandB_hi_v;
- vreg_minus_vctrl_worst_mv (largest |VREG - VCTRL| in the window, sign kept), duty_ck_worst_pct
  (duty at CK furthest from 50 %), duty_ck_1ghz_pct (the case nearest 1 GHz);
- clamp_ghz and clamp_vreg_v (band 0, VCTRL = VDD, above the clamp), ck4_ok (1 if ckdiv4's output
  edges over the count are a quarter of CK's, within one, on that copy; every copy carries ckdiv4 and
  ck4_failed_copies counts those where it miscounts), ck4_fastest_counted_ghz and ck4_margin_pct
  (ckdiv4 alone from a source with 30 ps edges at CK4_RATIOS times the clamp frequency);
- band_1ghz, vctrl_1ghz_v (the band of best margin for 1 GHz and its VCTRL, cubic through its points);
- bandB_vpre_ghz and bandB_vup_ghz: each band at VPRE (5/9 VDD) and at the upper preset level
  (11/18 VDD), VCTRL driven there from the source (the levels the band search counts at);
- cpu_s: the CPU time of the simulations (ngspice, user and system).
Every case is written to vco_cases.csv in the run folder, which benches/plot_vco.py plots.
"""

import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rawfile  # noqa: E402
from spicerun import fail, need, kit_cells, ngspice  # noqa: E402

BANDS = 8
FLOOR = 0.8                    # the VCTRL window: 0.8 V to VDD - 0.6 V
HEADROOM = 0.6
TRACK_MV = 10.0                # VREG must be within 10 mV of VCTRL for a point to count
TARGETS = (0.8e9, 0.9e9, 1.0e9)
# The restorer's loads in the PLL, as equal capacitors from the charge per edge of div2's and the
# gate's clock pins at tt: 6.9 fF on div2's CK and CKB, 11.5 fF on the gate's CK. ckdiv4 is the real block on every copy, with 10 fF
# of the logic's clock tree on its output.
LOAD_CK = 26.1e-15             # div2 (6.9 fF pins + 2.7 drawn wiring) + gate (11.5 fF pins + 5 wiring)
LOAD_CKB = 9.8e-15             # div2 (6.9 fF pins + 2.9 drawn wiring)
T_SETTLE = 16e-9               # ring start-up and the regulator's settling from a loaded start
T_COUNT = 20e-9                # counted span: 8 cycles at 0.4 GHz to 24 or more (COUNT_CYCLES); crossings interpolated, so
                               # the period resolves to about 1 ps over the span (< 0.01 %), not to a
                               # whole cycle.
SLOW_GHZ = 0.4                 # a ring under 0.4 GHz in its start run settles for T_SETTLE_SLOW and is
T_SETTLE_SLOW = 60e-9          # counted over T_COUNT_SLOW: >= 6 cycles at 0.15 GHz (8 at 0.4 GHz over
T_COUNT_SLOW = 40e-9           # T_COUNT). Its VREG settles slower: band 7 at 0.8 V, ss_cold, 0.18 GHz,
                               # so it is counted later
COUNT_CYCLES = 24              # a fast ring is counted over 24 cycles, at least T_COUNT_MIN
T_COUNT_MIN = 10e-9
T_START = 6e-9                 # start run: ring current averaged over whole periods in its second half;
T_START_SLOW = 18e-9           # a second, longer one where the first holds under two periods there
CK4_RATIOS = (1.0, 1.1, 1.25, 1.5)  # ckdiv4 driven from a source at these multiples of the clamp frequency
T_MAX = 19.7e-12               # largest time step, and at least STEPS_PER_PERIOD steps a ring period:
STEPS_PER_PERIOD = 60          # a fast ring with too few steps a period reads slow
T_MAX_SLOW = 39.7e-12          # largest step for a slow ring (still >= 60 steps a period under 0.4 GHz)


def deck(preamble, vdd, cases, tstop, start_load=None, step=None):
    """One deck: a copy of bias + reg + ring + lvl + ckdiv4 + loads for each case (band, VCTRL).
    start_load (A, one a case): a current drawn from VREG at the operating point and ramped
    to zero over the ring's first nanosecond: the ring's running current less its current at the
    operating point, from the start run, so that the regulator starts loaded as it will run (without
    it VREG starts tens of mV off and the pass gate's lag network, about 10 ns, spoils the count)."""
    lines = [preamble, "Vdd vdd 0 {vdd}", "Vlo lo 0 0"]
    for k, (band, volts) in enumerate(cases):
        lines += [*(f"Vb{k}_{bit} b{k}_{bit} 0 {vdd * ((band >> bit) & 1):g}" for bit in range(3)),
                  f"Vc{k} vc{k} 0 {volts:.5f}",
                  f"Xbias{k} vdd 0 ibcp{k} ib{k} vpre{k} lo bias",
                  f"Vibcp{k} ibcp{k} 0 0.9",       # the pump's bias sink, held at a pin voltage in its range
                  f"Xreg{k} vc{k} vreg{k} lo vpre{k} ib{k} vdd 0 reg",
                  f"Vm{k} vreg{k} vr{k} 0",         # the ring's supply current, measured
                  f"Xring{k} vr{k} ro{k} b{k}_0 b{k}_1 b{k}_2 0 ring",
                  f"Xlvl{k} ro{k} ck{k} ckb{k} vdd 0 lvl",
                  f"Cck{k} ck{k} 0 {LOAD_CK:.4g}", f"Cckb{k} ckb{k} 0 {LOAD_CKB:.4g}"]
        # the ring starts from its operating point (every node at its trip point) on a 30 fC kick into
        # OUT; an .ic on OUT instead held stage 3's PMOS fully on through the operating point (mA)
        lines.append(f"Ikick{k} 0 ro{k} pwl(0 0 10p 0.5m 60p 0.5m 70p 0)")
        if start_load is not None:
            lines.append(f"Ist{k} vreg{k} 0 pwl(0 {start_load[k]:.5g} 0.2n {start_load[k]:.5g} 1.2n 0)")
        lines += [f"Xck4_{k} ck{k} ck4_{k} vdd 0 ckdiv4", f"Cck4_{k} ck4_{k} 0 10f"]
    probes = [f"v(ck{k})" for k in range(len(cases))] + [f"v(vreg{k})" for k in range(len(cases))]
    probes += [f"i(vm{k})" for k in range(len(cases))] + [f"v(ck4_{k})" for k in range(len(cases))]
    lines += [".option method=trap", f".save {' '.join(probes)}", ".control", "set filetype=binary",
              f"tran {step or T_MAX:.4g} {tstop + 13e-12:.6g} 0 {step or T_MAX:.4g}",   # stop off the step grid (kit notes)
              f"write vco.raw {' '.join(probes)}", ".endc", ".end"]
    return "\n".join(lines)


def run_case(preamble, vdd, case, k, clamp, folder):
    """One case in its own decks (each oscillator on its own time grid: in one deck of many copies the
    shared steps and Newton iterations cost several times as much): a start run for the ring's running
    current, then the counted run started loaded by it. For the clamp copy, also ckdiv4 from a source
    at CK4_RATIOS times the clamp frequency of its counted run. Returns the counted run's waves, the
    probe run's waves (or None) and the probe frequencies."""
    for length in (T_START, T_START_SLOW):
        ngspice(deck(preamble, vdd, [case], length).replace("vco.raw", f"start{k}.raw"), f"start{k}", folder)
        wave = rawfile.read(folder / f"start{k}.raw")
        rises = rawfile.crossings(wave["time"], wave["v(ck0)"], vdd / 2)
        rises = rises[rises >= length / 2]
        if rises.size >= 3:       # at least two whole periods in the second half: a frequency to go on
            break
    rough = (rises.size - 1) / (rises[-1] - rises[0]) if rises.size >= 2 else 0.0
    slow = rough < SLOW_GHZ * 1e9  # a longer settle and count
    # VREG and the ring's current over whole periods in the second half (all of it when slow)
    span = (wave["time"] >= rises[0]) & (wave["time"] <= rises[-1]) if rises.size >= 2 else wave["time"] >= length / 2
    # the running current less what the ring draws at its operating point (its trip point), at VREG as
    # it will run: the start run's VREG sags 20 to 50 mV (it starts unloaded), and the ring's current
    # goes about as VREG^3.5 (3.7 at tt over the window: 0.24 mA at 0.8 V, 1.09 mA at 1.2 V)
    sag = case[1] / mean(wave["time"][span], wave["v(vreg0)"][span]) if case[1] < vdd else 1.0
    load = mean(wave["time"][span], wave["i(vm0)"][span]) * sag ** 3.5 - wave["i(vm0)"][0]
    load = max(load, 0.0)         # a ring that does not run draws no more than at rest: no start load,
                                  # and its count shows it not toggling
    step = T_MAX if rough == 0 else min(T_MAX if not slow else T_MAX_SLOW, 1 / rough / STEPS_PER_PERIOD)
    settle, count = (T_SETTLE, min(T_COUNT, max(T_COUNT_MIN, COUNT_CYCLES / rough))) if not slow else (T_SETTLE_SLOW, T_COUNT_SLOW)
    ngspice(deck(preamble, vdd, [case], settle + count, [load], step).replace("vco.raw", f"vco{k}.raw"),
            f"vco{k}", folder)
    counted = rawfile.read(folder / f"vco{k}.raw")
    if k != clamp:
        return counted, None, ()
    rises = rawfile.crossings(counted["time"], counted["v(ck0)"], vdd / 2)
    rises = rises[rises >= T_SETTLE]
    if rises.size < 5:
        fail("the clamp copy (band 0, VCTRL = VDD) does not run")
    probe = [(rises.size - 1) / (rises[-1] - rises[0]) * ratio for ratio in CK4_RATIOS]
    lines = [preamble, "Vdd vdd 0 {vdd}"]
    for j, freq in enumerate(probe):
        period = 1 / freq
        lines += [f"Vpk{j} pk{j} 0 pulse(0 {{vdd}} 0.1n 30p 30p {period / 2 - 30e-12:.5g} {period:.5g})",
                  f"Xpk{j} pk{j} pk4_{j} vdd 0 ckdiv4", f"Cpk{j} pk4_{j} 0 10f"]
    probes = " ".join(f"v(pk4_{j})" for j in range(len(probe)))
    lines += [".option method=trap", f".save {probes}", ".control", "set filetype=binary",
              f"tran 5p {T_SETTLE + T_COUNT + 13e-12:.6g} 0 5p", f"write ck4probe.raw {probes}", ".endc", ".end"]
    ngspice("\n".join(lines), "ck4probe", folder)
    return counted, rawfile.read(folder / "ck4probe.raw"), probe


def mean(time, wave):
    return float(np.sum(0.5 * (wave[1:] + wave[:-1]) * np.diff(time)) / (time[-1] - time[0]))


def measure(wave, k, vdd, vctrl):
    """Frequency, duty, mean VREG - VCTRL and toggling of case k from its waveforms."""
    time = wave["time"]
    # a slow ring's run is the longer one (T_SETTLE_SLOW + T_COUNT_SLOW): count after its own settle
    settle = T_SETTLE_SLOW if time[-1] > T_SETTLE_SLOW else T_SETTLE
    span = time >= settle
    ck = wave[f"v(ck{k})"]
    rises = rawfile.crossings(time, ck, vdd / 2)
    falls = rawfile.crossings(time, ck, vdd / 2, rising=False)
    rises = rises[rises >= settle]
    if rises.size >= 2:          # VREG and the ring's current over whole periods (their ripple is large)
        span = (time >= rises[0]) & (time <= rises[-1])
    vreg = mean(time[span], wave[f"v(vreg{k})"][span])
    result = {"ck4_ok": False, "vreg": vreg, "ring_ma": mean(time[span], wave[f"i(vm{k})"][span]) * 1e3, "track_mv": (vreg - vctrl) * 1e3, "freq": math.nan, "duty": math.nan, "toggles": False,
              "rises": rises}
    if rises.size < 5:          # at least four whole periods in the count
        return result
    # full swing on every counted cycle: below 10 % and above 90 % of VDD between successive rises
    full = True
    for a, b in zip(rises[:-1], rises[1:]):
        seg = ck[(time >= a) & (time <= b)]
        full &= seg.size > 0 and seg.min() < 0.1 * vdd and seg.max() > 0.9 * vdd
    period = (rises[-1] - rises[0]) / (rises.size - 1)
    highs = [falls[falls > t][0] - t for t in rises[:-1] if np.any(falls > t)]
    # ckdiv4 on this copy: a quarter of CK's rises over the same span, within one
    quarter = rawfile.crossings(time, wave[f"v(ck4_{k})"], vdd / 2)
    quarter = quarter[(quarter >= rises[0]) & (quarter <= rises[-1])]
    result.update(freq=1 / period, duty=float(np.mean(highs)) / period * 100, toggles=bool(full),
                  ck4_ok=abs(quarter.size - (rises.size - 1) / 4) <= 1 and quarter.size >= 1)
    return result


def cubic_at(points, freqs, volts):
    fit = np.polyfit(points, freqs, min(3, len(points) - 1))
    return fit, float(np.polyval(fit, volts)), float(np.polyval(np.polyder(fit), volts))


def main():
    header, netlist, folder = need("SIGNOFF_HEADER"), need("SIGNOFF_NETLIST"), Path(need("SIGNOFF_DIR"))
    vdd = float(need("SIGNOFF_VDD"))
    cells = Path(netlist).read_text()
    (folder / "kit_cells.spice").write_text(kit_cells([cells]))
    preamble = "\n".join(["* unaring vco bench", f'.include "{header}"', f'.include "{netlist}"', '.include "kit_cells.spice"'])

    floor, ceiling = FLOOR, vdd - HEADROOM
    vpre, vup = vdd * 5 / 9, vdd * 11 / 18
    # four VCTRL points a band: the window's floor and ceiling, and the two preset levels; the curves are
    # smooth (a cubic through them, for Kvco and 1 GHz)
    grid = [round(v, 5) for v in (floor, vpre, vup, ceiling)]
    cases = [(band, volts) for band in range(BANDS) for volts in grid] + [(0, vdd)]
    clamp = len(cases) - 1

    # every case in its own decks, one after another (one ngspice process a run folder: signoff runs the
    # benches side by side on every core)
    runs = [run_case(preamble, vdd, cases[k], k, clamp, folder) for k in range(len(cases))]
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_s = cpu.ru_utime + cpu.ru_stime

    results = {k: measure(runs[k][0], 0, vdd, cases[k][1]) for k in range(len(cases))}
    # ckdiv4 from a source: counted correctly at each probe frequency (a quarter of the input's rises, within one)
    _, waves, probe = runs[clamp]
    ck4_fast = 0.0
    for j, freq in enumerate(probe):
        out = rawfile.crossings(waves["time"], waves[f"v(pk4_{j})"], vdd / 2)
        out = out[out >= T_SETTLE]
        expected = T_COUNT * freq / 4
        if not (out.size >= 4 and abs(out.size - expected) <= 1.5 and abs((out.size - 1) / (out[-1] - out[0]) - freq / 4) < 1e-3 * freq):
            break                 # the fastest counted is the last before the first miss
        ck4_fast = freq

    # ---- every case as measured, for the plotter (benches/plot_vco.py) and for reading
    with open(folder / "vco_cases.csv", "w") as table:
        table.write(f"# vco bench, corner {os.environ.get('SIGNOFF_CORNER', '?')}, VDD {vdd:g} V, window {floor:.4f} to {ceiling:.4f} V,"
                    f" VPRE {vpre:.4f} V, upper preset {vup:.4f} V; counted = toggles and |VREG - VCTRL| <= {TRACK_MV:g} mV\n")
        table.write("band,vctrl_v,freq_ghz,vreg_minus_vctrl_mv,duty_pct,toggles,ring_ma,counted\n")
        for k, (band, volts) in enumerate(cases):
            r = results[k]
            table.write(f"{band},{volts:.5f},{r['freq'] / 1e9:.6f},{r['track_mv']:.3f},{r['duty']:.3f},{int(r['toggles'])},{r['ring_ma']:.4f},"
                        f"{int(r['toggles'] and abs(r['track_mv']) <= TRACK_MV and floor - 1e-6 <= volts <= ceiling + 1e-6)}\n")

    # ---- per band: counted points inside the window
    lines, bands = [], {}
    worst_track, worst_duty, near_1g = 0.0, 50.0, None
    for band in range(BANDS):
        pts = []
        for k, (b, volts) in enumerate(cases[:-1]):
            if b != band:
                continue
            r = results[k]
            if floor - 1e-6 <= volts <= ceiling + 1e-6 and abs(r["track_mv"]) > abs(worst_track):
                worst_track = r["track_mv"]
            if r["toggles"] and abs(r["duty"] - 50) > abs(worst_duty - 50):
                worst_duty = r["duty"]
            if r["toggles"] and (near_1g is None or abs(r["freq"] - 1e9) < abs(near_1g[0] - 1e9)):
                near_1g = (r["freq"], r["duty"])
            good = r["toggles"] and abs(r["track_mv"]) <= TRACK_MV and floor - 1e-6 <= volts <= ceiling + 1e-6
            pts.append((volts, r["freq"], good, r))
        counted = [(v, f) for v, f, good, _ in pts if good]
        if len(counted) < 2:
            bands[band] = None
            continue
        volts_c, freqs_c = np.array([p[0] for p in counted]), np.array([p[1] for p in counted])
        lo, hi = freqs_c.min(), freqs_c.max()
        if lo <= 1e9 <= hi:
            fit = np.polyfit(volts_c, freqs_c, min(3, len(counted) - 1))
            roots = [r.real for r in np.roots(fit - np.array([0] * (len(fit) - 1) + [1e9]))
                     if abs(r.imag) < 1e-9 and volts_c.min() - 1e-3 <= r.real <= volts_c.max() + 1e-3]
            at = roots[0] if roots else float(np.mean(volts_c))
        else:
            at = float(np.mean(volts_c))
        fit, _, slope = cubic_at(volts_c, freqs_c, at)
        bands[band] = {"lo": lo, "hi": hi, "lo_v": volts_c.min(), "hi_v": volts_c.max(), "kvco": slope, "fit": fit,
                       "pts": pts}

    if bands.get(0) is None:
        fail("band 0 has fewer than two counted points in the window: no top, no cover")
    # ---- rows
    covers, best_for = [], {}
    for target in TARGETS:
        best = None
        for band, info in bands.items():
            if info is None:
                continue
            width = info["hi"] - info["lo"]
            margin = min(target - info["lo"], info["hi"] - target) / width * 100
            if best is None or margin > best[0]:
                best = (margin, band)
        covers.append(best[0])
        best_for[target] = best
    overlaps = []
    for band in range(BANDS - 1):
        fast, slow = bands[band], bands[band + 1]
        if fast is None or slow is None:
            overlaps.append(-100.0)
            continue
        overlaps.append((slow["hi"] - fast["lo"]) / max(fast["hi"] - fast["lo"], slow["hi"] - slow["lo"]) * 100)
    window_lo = min(info["lo_v"] for info in bands.values() if info)
    window_hi = max(info["hi_v"] for info in bands.values() if info)

    print(f"cover_margin_pct = {min(covers):.3f}")
    print(f"overlap_min_pct = {min(overlaps):.3f}")
    print(f"top_ghz = {bands[0]['hi'] / 1e9:.4f}")
    print(f"window_lo_v = {window_lo:.4f}")
    print(f"window_hi_v = {window_hi:.4f}")
    for target, cover in zip(TARGETS, covers):
        print(f"cover_{target / 1e6:.0f}mhz_pct = {cover:.3f}")
        print(f"cover_{target / 1e6:.0f}mhz_band = {best_for[target][1]}")
    for band in range(BANDS - 1):
        print(f"overlap_band{band}_{band + 1}_pct = {overlaps[band]:.3f}")
    for band in range(BANDS):
        info = bands[band]
        if info is None:
            print(f"band{band}_counted_points = 0")
            continue
        print(f"band{band}_lo_ghz = {info['lo'] / 1e9:.4f}")
        print(f"band{band}_hi_ghz = {info['hi'] / 1e9:.4f}")
        print(f"band{band}_lo_v = {info['lo_v']:.4f}")
        print(f"band{band}_hi_v = {info['hi_v']:.4f}")
        print(f"band{band}_kvco_ghz_per_v = {info['kvco'] / 1e9:.4f}")
        for volts, freq, good, r in info["pts"]:
            for name, level in (("vpre", vpre), ("vup", vup)):
                if abs(volts - round(level, 5)) < 1e-9:
                    if not r["toggles"]:
                        fail(f"band {band} does not run at {name} = {volts:.4f} V")
                    print(f"band{band}_{name}_ghz = {freq / 1e9:.4f}")
    b1 = best_for[1e9][1]
    info = bands[b1]
    fit = info["fit"]
    roots = [r.real for r in np.roots(fit - np.array([0] * (len(fit) - 1) + [1e9]))
             if abs(r.imag) < 1e-9 and info["lo_v"] - 1e-3 <= r.real <= info["hi_v"] + 1e-3]
    print(f"band_1ghz = {b1}")
    if roots:
        print(f"vctrl_1ghz_v = {roots[0]:.4f}")
    print(f"vpre_v = {vpre:.4f}")
    print(f"vup_v = {vup:.4f}")
    print(f"vreg_minus_vctrl_worst_mv = {worst_track:.3f}")
    print(f"duty_ck_worst_pct = {worst_duty:.3f}")
    if near_1g:
        print(f"duty_ck_1ghz_pct = {near_1g[1]:.3f}")
    r = results[clamp]
    if not r["toggles"]:
        fail("the clamp copy (band 0, VCTRL = VDD) does not toggle")
    print(f"clamp_ghz = {r['freq'] / 1e9:.4f}")
    print(f"clamp_vreg_v = {r['vreg']:.4f}")
    print(f"ck4_ok = {int(r['ck4_ok'])}")
    print(f"ck4_failed_copies = {sum(1 for k in results if results[k]['toggles'] and not results[k]['ck4_ok'])}")
    print(f"ck4_fastest_counted_ghz = {ck4_fast / 1e9:.4f}")
    print(f"ck4_margin_pct = {(ck4_fast / r['freq'] - 1) * 100:.1f}")
    print(f"cases = {len(cases)}")
    print(f"cpu_s = {cpu_s:.1f}")


if __name__ == "__main__":
    main()
