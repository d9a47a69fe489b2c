#!/usr/bin/env python3
"""The gate bench: ring + restorer + clock gate + buffer into 100 fF at this corner's VREG for 1 GHz.

Run by signoff as a command bench (signoff sim signoff/unaring.toml gate --corner tt); it reads
$SIGNOFF_HEADER (the corner's models, .temp and vdd), $SIGNOFF_NETLIST (bias, reg, ring, lvl, gate)
and works in $SIGNOFF_DIR. The pulse_width row, and the gate's order, loss and held-pump cases below.

1. The 1 GHz point (bands.sp, points.sp): the ring on an ideal VREG source, its OUT loaded by 7 fF (the
   restorer's input: its 20 fF coupling capacitor in series with the self-biased node), every band at
   the window's middle; the band nearest 1 GHz is then run at five VREG points across the window
   (0.8 V to VDD - 0.6 V). A quadratic through the three running points nearest 1 GHz gives the VREG
   of 1 GHz, the oscillator gain there (kvco) and the ring's mean supply current (the main run's
   start load, see below).
2. The main run (gate.sp): bias + regulator + ring + restorer + gate as in the PLL, VCTRL driven from
   a source at that VREG (the regulator makes VREG follow it; f_gate_ghz shows where the ring runs),
   OUT into 100 fF, CK also loaded by the divider's first stage (6.9 fF) and
   ckdiv4 (4 fF), CKB by the divider's first stage. The regulator starts loaded by the ring's mean
   current, ramped off over the first nanosecond (else VREG settles over tens of ns). RST is held
   for the first 8 ns. Then, in order:
   A. EN switched 24 times, on and off for 1 to 8 CK periods, each edge at its own phase of CK
      (the 24 phases (7k mod 24 + 0.5) / 24 of the period);
   B. with EN high, RST asserted three times for 3 periods at swept phases, released at others;
   C. a held UP as 2.5 ns of one-sided pump time would move VCTRL: ICP_MAX * 2.5 ns / C2 (80 uA,
      5.45 pF: 37 mV) in 2.5 ns, then back with the filter's tau (R C1 C2 / (C1 + C2)) to the share
      left on C1 + C2, while the gate stays open; EN falls two REF periods later (the stall rule);
      then the same for a held DN (reference loss), EN falling T_REF / 4 + 5 ns later (the fast path).
      The pump's limiter cuts a held pulse at 0.3 to 0.6 ns of one-sided time (pump bench, cut_up_ns
      and cut_dn_ns), so this is a step about five times harder than a held pulse gives;
   D. the frequency stepped as a ratio change from N = 20 to 16 would move it, with the gate open:
      VCTRL stepped in 5 ns to 0.8 GHz's level (from the search; the band's lowest running point in
      the window if it does not reach 0.8 GHz), held, and back, EN switched twice at the low
      frequency;
   E. the band switched only after CLOSED: EN falls, the band moves one step 12 CK periods
      later, EN rises at the new band, falls, the band returns, EN rises.
   Every edge of EN and RST and the band bits (about 100 ps edges, as from the logic's flops) comes
   from a behavioural sequencer that watches CK (no load on it): event i fires after its coarse time
   at its phase of CK, taken from a ramp that runs while CK is high (phases in the high half) or one
   that runs while CK is low. The bench fails if any planned edge of EN, RST or the band bits is
   missing from the run.

Printed, every figure from this run's simulations: min_pulse_ps (the narrowest complete pulse at OUT,
high or low, at VDD / 2, or a runt's width at 20 / 80 % of VDD if one appears), min_low_ps (narrowest
low time between pulses), min_high_ps, runts, pulses (counted at OUT), band_1ghz, bandB_mid_ghz, vctrl_1ghz_v,
kvco_ghz_per_v, f_gate_ghz (CK before A), f_up_max_ghz (highest CK frequency over a period during C),
vctrl_low_v and f_low_ghz (CK during D's low step), duty_out_pct (OUT, open stretches before C), en_edges, en_phase_gap_max (largest gap between the
measured phases of EN's edges, of a CK period), closed_at_switch (1 if CLOSED was high and OUT low at
every band switch), cpu_s (the simulations' CPU time).
"""

import math
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rawfile  # noqa: E402
from spicerun import fail, need, kit_cells, ngspice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
F_TARGET = 1e9              # the gate runs at this corner's VREG for 1 GHz
F_LOW = 0.8e9               # N = 16 on the 50 MHz reference
WINDOW_FLOOR = 0.8          # the VCTRL window's nominal ends: 0.8 V to VDD - 0.6 V
ICP_MAX = 80e-6             # the pump's largest current
LIMIT = 2.5e-9              # one-sided pump time of case C: about five times the limiter's cut (a harder step)
R_F, C1_F, C2_F = 2.58e3, 131e-12, 5.45e-12   # the loop filter (blocks/lpf.spice, design values)
T_REF = 20e-9               # 50 MHz
C_OUT = 100e-15             # the ADC's clock input
LOAD_CK = 16.6e-15          # the drawn divide-by-2 (6.9 fF pins, 2.7 wiring) and ckdiv4 (4 fF TSPC input, 3 wiring) on CK
LOAD_CKB = 9.8e-15          # the drawn divide-by-2 on CKB (6.9 fF pins, 2.9 wiring)
LOAD_RING = 7e-15           # the restorer's input, in the ring-only search decks
T_SEARCH = 6e-9             # search decks: settle, then
T_SEARCH_COUNT = 10e-9      # count (8 to 20 cycles)


def simulate(deck, name, folder):
    """One deck run (spicerun.ngspice), then its raw file."""
    ngspice(deck, name, folder)
    return rawfile.read(folder / f"{name}.raw")


def rings(folder, preamble, vdd, cases, name):
    """Ring copies on ideal VREG sources, one a case (band, VREG): (frequency, mean supply current,
    supply current at the operating point) each; nan where the ring does not run."""
    lines = [preamble, "Vdd vdd 0 {vdd}"]
    for k, (band, volts) in enumerate(cases):
        lines += [*(f"Vb{k}_{bit} b{k}_{bit} 0 {vdd * ((band >> bit) & 1):g}" for bit in range(3)),
                  f"Vr{k} vr{k} 0 {volts:.5f}", f"Xring{k} vr{k} ro{k} b{k}_0 b{k}_1 b{k}_2 0 ring",
                  f"Cl{k} ro{k} 0 {LOAD_RING:.3g}"]
    probes = " ".join(f"v(ro{k}) i(vr{k})" for k in range(len(cases)))
    lines += [".ic " + " ".join(f"v(ro{k})=0" for k in range(len(cases))), ".option method=trap",
              f".save {probes}", ".control", "set num_threads=1", "set filetype=binary",
              f"tran 10p {T_SEARCH + T_SEARCH_COUNT + 13e-12:.6g} 0 10p", f"write {name}.raw {probes}", ".endc", ".end"]
    wave = simulate("\n".join(lines), name, folder)
    time = wave["time"]
    span = time >= T_SEARCH
    found = []
    for k, (band, volts) in enumerate(cases):
        rises = rawfile.crossings(time, wave[f"v(ro{k})"], volts / 2)
        rises = rises[rises >= T_SEARCH]
        if rises.size < 3:
            found.append((math.nan, math.nan, math.nan))
            continue
        current = -wave[f"i(vr{k})"]                 # into the ring
        found.append(((rises.size - 1) / (rises[-1] - rises[0]), float(np.mean(current[span])), float(current[0])))
    return found


def one_ghz(folder, preamble, vdd):
    """The band nearest 1 GHz at the window's middle, then its VREG of 1 GHz (quadratic through three
    points), the gain there (Hz/V), the VREG of F_LOW (or of the band's lowest running point), and the
    start load (A)."""
    ceiling = vdd - 0.6
    middle = (WINDOW_FLOOR + ceiling) / 2
    bands = rings(folder, preamble, vdd, [(band, middle) for band in range(8)], "bands")
    running = [band for band in range(8) if not math.isnan(bands[band][0])]
    if not running:
        fail("no band of the ring runs at the window's middle")
    band = min(running, key=lambda b: abs(math.log(bands[b][0] / F_TARGET)))
    points = list(np.linspace(WINDOW_FLOOR, ceiling, 5))
    found = rings(folder, preamble, vdd, [(band, volts) for volts in points], "points")
    running = [k for k in range(5) if not math.isnan(found[k][0])]
    if len(running) < 3 or not min(found[k][0] for k in running) <= F_TARGET <= max(found[k][0] for k in running):
        fail(f"band {band} does not hold 1 GHz inside the window: " + ", ".join(f"{f / 1e9:.3f} GHz at {v:.3f} V" for (f, _, _), v in zip(found, points)))
    # F_LOW's level: linear between the running points (the lowest running one if the band stops above)
    low = float(np.interp(F_LOW, [found[k][0] for k in running], [points[k] for k in running]))
    near = sorted(sorted(running, key=lambda k: abs(found[k][0] - F_TARGET))[:3])   # the three running points nearest 1 GHz
    found = [found[k] for k in near]
    points = [points[k] for k in near]
    freqs = [f for f, _, _ in found]
    fit = np.polyfit(points, freqs, 2)

    def level(target):
        roots = [r.real for r in np.roots(fit - np.array([0, 0, target])) if abs(r.imag) < 1e-9 and points[0] - 1e-3 <= r.real <= points[-1] + 1e-3]
        return roots[0] if roots else None

    vreg = level(F_TARGET)
    if vreg is None:
        fail(f"band {band}: no VREG of 1 GHz on the fitted curve")
    load = float(np.interp(vreg, points, [mean - at_op for _, mean, at_op in found]))
    return band, vreg, float(np.polyval(np.polyder(fit), vreg)), low, load, bands


def schedule(period, vreg, vlow, band):
    """The main run's events: EN, RST and band-bit edges as (coarse time, phase of CK, signal, value),
    VCTRL as PWL points, the stop time, and the times of C's held UP and D's low step. Times in s."""
    events, t = [], 15e-9
    # A: 24 EN edges, on/off spans in CK periods, each at its own phase
    spans = [5, 2, 7, 1, 4, 6, 2, 3, 8, 1, 5, 3, 6, 2, 4, 7, 1, 5, 3, 6, 2, 4, 5, 3]
    for k, span in enumerate(spans):
        events.append((t, ((7 * k) % 24 + 0.5) / 24, "en", k % 2 == 0))
        t += span * period
    # B: EN high, RST asserted three times at swept phases
    t += 2 * period
    events.append((t, 0.37, "en", True))
    t += 8 * period
    for k, (on, off) in enumerate([(0.12, 0.81), (0.55, 0.30), (0.88, 0.62)]):
        events.append((t, on, "rst", True))
        events.append((t + 3 * period, off, "rst", False))
        t += 12 * period
    # C: held UP, then held DN, each as LIMIT of one-sided pump time; VCTRL from its PWL below
    tau = R_F * C1_F * C2_F / (C1_F + C2_F)
    jump = ICP_MAX * LIMIT / C2_F
    rest = ICP_MAX * LIMIT / (C1_F + C2_F)
    vctrl = [(0, vreg)]
    t_up = t
    t_dn = t_up + 2 * T_REF + 12 * period
    for start, sign in ((t_up, 1), (t_dn, -1)):
        vctrl += [(start, vreg), (start + LIMIT, vreg + sign * jump)]
        for after in (2, 5, 10, 15, 20, 30):
            vctrl.append((start + LIMIT + after * 1e-9, vreg + sign * (rest + (jump - rest) * math.exp(-after * 1e-9 / tau))))
        vctrl.append((start + LIMIT + 31e-9, vreg))   # the loop has pulled back the rest
    events.append((t_up + 2 * T_REF, 0.41, "en", False))              # the stall rule: two REF events, no FB
    events.append((t_dn - 6 * period, 0.66, "en", True))
    events.append((t_dn + T_REF / 4 + 5e-9, 0.19, "en", False))       # the fast path
    t = max(t_up + LIMIT + 31e-9, t_dn + LIMIT + 31e-9)
    # D: the ratio change's frequency step with the gate open
    events.append((t, 0.73, "en", True))
    t_step = t + 6 * period
    vctrl += [(t_step, vreg), (t_step + 5e-9, vlow), (t_step + 25e-9, vlow), (t_step + 30e-9, vreg)]
    events.append((t_step + 12e-9, 0.27, "en", False))
    events.append((t_step + 16e-9, 0.94, "en", True))
    t = t_step + 42e-9
    # E: band switched only after CLOSED
    other = band + 1 if band < 7 else band - 1
    events.append((t, 0.48, "en", False))
    events.append((t + 12 * period, 0.60, "band", other))
    events.append((t + 16 * period, 0.08, "en", True))
    events.append((t + 30 * period, 0.52, "en", False))
    events.append((t + 42 * period, 0.33, "band", band))
    events.append((t + 46 * period, 0.85, "en", True))
    tstop = t + 58 * period
    vctrl.append((tstop, vreg))
    return events, sorted(vctrl), tstop, dict(up=t_up, low=(t_step + 10e-9, t_step + 25e-9))


def main_deck(preamble, vdd, period, band, vctrl, events, load, tstop):
    """bias + reg + ring + lvl + gate with the sequencer; returns the deck."""
    lines = [preamble, "Vdd vdd 0 {vdd}", "Vlo lo 0 0",
             "Vc vc 0 pwl(" + " ".join(f"{t:.6g} {v:.5f}" for t, v in vctrl) + ")",
             "Xbias vdd 0 ibcp ib vpre lo bias", "Vibcp ibcp 0 0.9",     # the pump's bias sink, held in its range
             "Xreg vc vreg lo vpre ib vdd 0 reg",
             f"Ist vreg 0 pwl(0 {load:.5g} 0.2n {load:.5g} 1.2n 0)",
             "Xring vreg ro b0 b1 b2 0 ring",
             "Xlvl ro ck ckb vdd 0 lvl", f"Cck ck 0 {LOAD_CK:.3g}", f"Cckb ckb 0 {LOAD_CKB:.3g}",
             "Xgate ck en rst out closed vdd 0 gate", f"Cout out 0 {C_OUT:.3g}", "Ccl closed 0 2f",
             "* ---- behavioural sequencer (no load on CK): q runs 1 V/ns while CK is high, r while it is low,",
             "* each reset while the other half runs; event i sets its latch d_i once its coarse time has",
             "* passed and its ramp crosses its phase (a 60 ps window, then the latch holds itself)",
             "Bckc ckc 0 V = v(ck)",
             "Bq 0 q I = 1e-3*u(v(ckc) - 0.5*{vdd}) - 0.04*v(q)*u(0.5*{vdd} - v(ckc))", "Cq q 0 1p", "Rq q 0 1e9",
             "Br 0 r I = 1e-3*u(0.5*{vdd} - v(ckc)) - 0.04*v(r)*u(v(ckc) - 0.5*{vdd})", "Cr r 0 1p", "Rr r 0 1e9"]
    value = {"en": 0, "rst": 0, "band": band}
    terms = {"en": [], "rst": ["1", "(-1)*u(time - 8e-9)"], "b0": [str(band & 1)], "b1": [str((band >> 1) & 1)], "b2": [str((band >> 2) & 1)]}
    for i, (coarse, phase, signal, new) in enumerate(events):
        theta = phase * period
        if theta < 0.4 * period:
            window = f"u(v(ckc) - 0.5*{{vdd}})*u(v(q) - {theta * 1e9:.5f})*u({(theta + 60e-12) * 1e9:.5f} - v(q))"
        else:
            at = max(0.02e-9, theta - period / 2)
            window = f"u(0.5*{{vdd}} - v(ckc))*u(v(r) - {at * 1e9:.5f})*u({(at + 60e-12) * 1e9:.5f} - v(r))"
        lines += [f"Bd{i} 0 d{i} I = 0.04*(1 - v(d{i}))*(u(time - {coarse:.6g})*{window} + u(v(d{i}) - 0.3))",
                  f"Cd{i} d{i} 0 1p", f"Rd{i} d{i} 0 1e9"]
        if signal == "band":
            for bit in range(3):
                step = ((int(new) >> bit) & 1) - ((value["band"] >> bit) & 1)
                if step:
                    terms[f"b{bit}"].append(f"({step})*v(d{i})")
            value["band"] = int(new)
        else:
            step = int(new) - value[signal]
            if step:
                terms[signal].append(f"({step})*v(d{i})")
            value[signal] = int(new)
    for signal, parts in terms.items():
        lines += [f"Bs_{signal} s_{signal} 0 V = {{vdd}}*max(0, min(1, {' + '.join(parts) if parts else '0'}))",
                  f"Rs_{signal} s_{signal} {signal} 1k", f"Cs_{signal} {signal} 0 25f"]
    probes = "v(out) v(ck) v(en) v(rst) v(closed) v(b0) v(b1) v(b2) v(vreg)"
    lines += [".ic v(ro)=0 v(q)=0 v(r)=0 " + " ".join(f"v(d{i})=0" for i in range(len(events))),
              ".option method=trap", f".save {probes}", ".control", "set num_threads=1", "set filetype=binary",
              f"tran {period / 50:.4g} {tstop + 13e-12:.6g} 0 {period / 50:.4g}", f"write gate.raw {probes}", ".endc", ".end"]
    return "\n".join(lines)


def pulses(time, out, vdd):
    """Complete high and low pulses at VDD / 2 (widths, s), and runts: excursions past 20 % (or below
    80 %) of VDD that turn back before VDD / 2, with their widths at that level."""
    rises = rawfile.crossings(time, out, vdd / 2)
    falls = rawfile.crossings(time, out, vdd / 2, rising=False)
    highs = [falls[falls > t][0] - t for t in rises if np.any(falls > t)]
    lows = [rises[rises > t][0] - t for t in falls if np.any(rises > t)]
    runts = []
    for level, up in ((0.2 * vdd, True), (0.8 * vdd, False)):
        a = rawfile.crossings(time, out, level, rising=up)
        b = rawfile.crossings(time, out, level, rising=not up)
        for t in a:
            later = b[b > t]
            if not later.size:
                continue
            mid = rises if up else falls
            if not np.any((mid > t) & (mid < later[0])):
                runts.append(later[0] - t)
    return rises, falls, highs, lows, runts


def main():
    header, netlist, folder = need("SIGNOFF_HEADER"), need("SIGNOFF_NETLIST"), Path(need("SIGNOFF_DIR"))
    vdd = float(need("SIGNOFF_VDD"))
    cells = Path(netlist).read_text()
    (folder / "kit_cells.spice").write_text(kit_cells([cells]))
    preamble = "\n".join(["* unaring gate bench", f'.include "{header}"', f'.include "{netlist}"', '.include "kit_cells.spice"'])

    band, vreg, kvco, vlow, load, bands = one_ghz(folder, preamble, vdd)
    period = 1 / F_TARGET
    events, vctrl, tstop, marks = schedule(period, vreg, vlow, band)
    wave = simulate(main_deck(preamble, vdd, period, band, vctrl, events, load, tstop), "gate", folder)
    time, out, ck = wave["time"], wave["v(out)"], wave["v(ck)"]
    start = 10e-9                                    # after the initial reset
    keep = time >= start
    rises, falls, highs, lows, runts = pulses(time[keep], out[keep], vdd)
    if rises.size < 20:
        fail(f"OUT gave {rises.size} pulses: the gate never opened, or the ring is dead")
    widths = highs + lows + runts
    ck_rises = rawfile.crossings(time, ck, vdd / 2)

    def frequency(t0, t1):
        edges = ck_rises[(ck_rises >= t0) & (ck_rises <= t1)]
        return (edges.size - 1) / (edges[-1] - edges[0]) if edges.size > 2 else math.nan

    first, t_up = events[0][0], marks["up"]
    periods = np.diff(ck_rises)
    up_span = (ck_rises[:-1] >= t_up) & (ck_rises[:-1] <= t_up + 40e-9)
    f_low = frequency(*marks["low"])
    # every planned edge of EN, RST and the band bits must have happened
    planned = {"en": sum(1 for e in events if e[2] == "en"), "rst": 1 + sum(1 for e in events if e[2] == "rst")}
    now = band
    for bit in range(3):
        planned[f"b{bit}"] = 0
    for e in events:
        if e[2] == "band":
            for bit in range(3):
                planned[f"b{bit}"] += ((now ^ int(e[3])) >> bit) & 1
            now = int(e[3])
    for signal, count in planned.items():
        seen = sum(rawfile.crossings(time, wave[f"v({signal})"], vdd / 2, rising=up).size for up in (True, False))
        if seen != count:
            fail(f"{signal} made {seen} edges, {count} planned: the sequencer missed an event; see {folder / 'gate.log'}")
    # EN's edges and their measured phases of CK
    en = wave["v(en)"]
    en_edges = np.sort(np.concatenate([rawfile.crossings(time, en, vdd / 2), rawfile.crossings(time, en, vdd / 2, rising=False)]))
    phases = []
    for t in en_edges:
        before = ck_rises[ck_rises <= t]
        after = ck_rises[ck_rises > t]
        if before.size and after.size:
            phases.append((t - before[-1]) / (after[0] - before[-1]))
    ordered = np.sort(phases)
    gap = max(np.max(np.diff(ordered)), ordered[0] + 1 - ordered[-1]) if len(ordered) > 1 else 1.0
    # band switches: CLOSED high and OUT low at each
    closed_ok = 1
    for bit in ("b0", "b1", "b2"):
        for t in np.concatenate([rawfile.crossings(time, wave[f"v({bit})"], vdd / 2),
                                 rawfile.crossings(time, wave[f"v({bit})"], vdd / 2, rising=False)]):
            i = np.searchsorted(time, t)
            if wave["v(closed)"][i] < vdd / 2 or out[i] > 0.1 * vdd:
                closed_ok = 0
    # duty at OUT: every pulse whose next rise follows within 1.5 periods (the gate open), before C
    runs = [(r0, r1) for r0, r1 in zip(rises[:-1], rises[1:]) if r1 - r0 < 1.5 * period and r1 < t_up]
    duty_pct = 100 * np.mean([(falls[falls > r0][0] - r0) / (r1 - r0) for r0, r1 in runs]) if runs else math.nan
    print(f"min_pulse_ps = {min(widths) * 1e12:.1f}")
    print(f"min_low_ps = {min(lows) * 1e12:.1f}")
    print(f"min_high_ps = {min(highs) * 1e12:.1f}")
    print(f"runts = {len(runts)}")
    print(f"pulses = {rises.size}")
    print(f"band_1ghz = {band}")
    for b in range(8):
        if not math.isnan(bands[b][0]):
            print(f"band{b}_mid_ghz = {bands[b][0] / 1e9:.4f}")
    print(f"vctrl_1ghz_v = {vreg:.4f}")
    print(f"kvco_ghz_per_v = {kvco / 1e9:.4f}")
    f_up = 1 / periods[up_span].min() if np.any(up_span) else math.nan
    for name, value in (("f_gate_ghz", frequency(5e-9, first) / 1e9), ("f_up_max_ghz", f_up / 1e9),
                        ("vctrl_low_v", vlow), ("f_low_ghz", f_low / 1e9), ("duty_out_pct", duty_pct)):
        if not math.isnan(value):                    # a figure that was not measured is not printed
            print(f"{name} = {value:.4f}")
    print(f"en_edges = {len(phases)}")
    print(f"en_phase_gap_max = {gap:.4f}")
    print(f"closed_at_switch = {closed_ok}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    main()
