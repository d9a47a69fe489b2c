#!/usr/bin/env python3
"""The divider bench: the programmable divider driven through the level restorer, at one corner.

Run by signoff as a command bench (signoff sim signoff/unaring.toml divider --corner ss); it reads
$SIGNOFF_HEADER (the corner's models, .temp and vdd), $SIGNOFF_NETLIST (bias, reg, ring, lvl, div2,
div23_dcvsl, div23_c2mos) and works in $SIGNOFF_DIR. The parent blocks/divider.spice is included.

1. The ring's ceiling (ring_start.sp, ring.sp): bias + regulator + ring + restorer as in the PLL, top
   band (band 0), VCTRL = VDD, so VREG sits at its clamp; a second copy at the window's floor (VCTRL =
   0.8 V). A start run of 8 ns gives each copy's mean supply current, which the counted run draws from
   VREG at its start (so the regulator starts loaded as it runs); that run settles 15 ns and counts
   15 ns: the frequency at CK, and the swing (lowest and highest level) and 10-90 % edges of the
   ring's OUT. The ceiling is the clamp copy's frequency.
2. The divider runs (div_over.sp, and at ss div_r125.sp): one divider, its CK and CKB from a restorer
   (lvl) whose IN is driven by a trapezoid source at the test frequency with the ring's swing and
   edges (the clamp copy's; at a test frequency between the two copies, interpolated between them).
   The restorer carries its real loads: the divider itself, plus on CK the clock gate's input (11.5
   fF, its port comment, and 5 fF of its own wiring) and ckdiv4's (4 fF, 7 fC an edge at tt in the vco
   bench, and 3 fF of wiring); FB carries the phase
   detector's and the logic's flop pins (5 fF). The divider's reset is released 3 ns in, then the
   ratio bits are walked through a sequence of codes by a behavioural sequencer that watches FB:
   change i is made in output cycle 2 + 3i, a delay theta_i after that cycle's FB rising edge, with
   theta_i swept across the cycle (0.01 + 0.98 i / (n - 1) of it, moved by up to 0.15 input period in
   golden-ratio steps, kept 0.1 ns after the FB edge and 0.1 input period before the next), so the
   changes land at phases spread over the output cycle and over the input period (asynchronous to
   the clock: RUN_change_clock_gap). The bits move together with about 100 ps edges.
   - every corner, at 1.1 x the ceiling: 16 changes, codes 0 7 1 6 2 5 3 4 7 0 6 1 5 2 4 3 0, every
     ratio reached twice (overspeed_ok, bad_cycles);
   - at ss also at 1.25 GHz: 7 changes, codes 0 7 1 6 2 5 3 4, every ratio once (ratios_ok).
   Each cycle is FB rising edge to the next, in input periods (the source's period, exact). The cycle
   holding a change and the one after it span it (the first cell takes its bit at the cycle's start,
   the last cell during the cycle before: a change can reach two cycles); every other cycle is clean
   and must count 16 + 2n for the code n in force. A bad cycle: a clean cycle that does not; a cycle
   that spans a change and is not an even count from 16 to 30; any count off a whole number by more
   than 0.1; an FB pulse high for less than 1.75 input periods (its 2 periods, less a quarter for the
   difference between FB's rise and fall delays); a stall (no FB edge within 64 input periods of the
   reset's release, none for more than 34 between two edges, or none in the run's last 32). A ratio
   is counted when it has at least one clean cycle in the run and every one of its clean cycles
   counts right. No FB edge at all counts as one bad cycle.
3. At ss only, the divider's highest input frequency (benches/divider_speed.sp: one divider from ideal
   inverters, a falling chirp, the ratio stepped every cycle): fmax_ghz, against the schematic target
   of 1.8 GHz at ss (room for extraction's loss), and fmax_all_ratios_ghz.

Printed, every figure from this run's simulations: ceiling_ghz (the ring's top band at its clamp),
clamp_vreg_v, ring_swing_v, ring_rise_ps, ring_fall_ps, floor_ghz, over_ghz (1.1 x ceiling);
overspeed_ok (of 8) and, at ss, ratios_ok (of 8, at 1.25 GHz); for each run (over, r125):
RUN_nN_cycles and RUN_nN_periods for each ratio N (its clean cycles, and the clean count furthest from
N), RUN_test_ghz, RUN_changes (made), RUN_change_phase_min and _max (of the output cycle that holds
each change), RUN_change_clock_gap (the largest gap between the changes' phases of the input period),
RUN_bad_cycles, RUN_fb_high_min_periods, RUN_latency_periods (reset release to the first
FB edge); bad_cycles (all runs), changes (all runs), at ss fmax_ghz and fmax_all_ratios_ghz, and
cpu_s (the simulations' CPU time). Comment lines (#) list the counts seen in spanning cycles and
every bad cycle.
"""

import math
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rawfile  # noqa: E402
from spicerun import fail, need, ngspice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
WINDOW_FLOOR = 0.8          # the VCTRL window's floor (V): 0.8 V to VDD - 0.6 V
OVERSPEED = 1.1             # divider_overspeed: 10 % above the ring's ceiling
F_RATIOS = 1.25e9           # divider_ratios: 1.25 GHz at ss
LOAD_CK = 23.5e-15          # the gate's CK input (11.5 fF pins, 5 fF own wiring) and ckdiv4's (4 + 3), beside the divider
LOAD_FB = 5e-15             # two kit flop pins (PFD and logic, about 2 fF each) and wire
RELEASE = 3e-9              # the divider's reset ends here (the restorer has settled)
SEQ_OVER = [0, 7, 1, 6, 2, 5, 3, 4, 7, 0, 6, 1, 5, 2, 4, 3, 0]   # 16 changes, each code reached twice
SEQ_RATIOS = [0, 7, 1, 6, 2, 5, 3, 4]                             # 7 changes, each code once
GAP = 3                     # output cycles from one change to the next: holding, spanning, clean
T_START = 8e-9              # ring start run: its supply current averaged over the second half
T_SETTLE = 15e-9            # ring counted run: settling, then
T_COUNT = 15e-9             # the counted span (10 to 35 cycles)
STEPS = 25                  # largest time step: 1/25 of the input period


def ring_deck(preamble, cases, tstop, name, start_load=None):
    """Bias + regulator + ring (band 0) + restorer, one copy a VCTRL in cases. start_load (A, one a
    copy): drawn from VREG at the operating point and ramped off over the ring's first nanosecond, so
    the regulator starts loaded as it runs (else VREG starts tens of mV off and settles over tens of ns)."""
    lines = [preamble, "Vdd vdd 0 {vdd}", "Vlo lo 0 0"]
    for k, volts in enumerate(cases):
        lines += [f"Vc{k} vc{k} 0 {volts:.4f}",
                  f"Xbias{k} vdd 0 ibcp{k} ib{k} vpre{k} lo bias",
                  f"Vibcp{k} ibcp{k} 0 0.9",                 # the pump's bias sink, held in its range
                  f"Xreg{k} vc{k} vreg{k} lo vpre{k} ib{k} vdd 0 reg",
                  f"Vm{k} vreg{k} vr{k} 0",                  # the ring's supply current, measured
                  f"Xring{k} vr{k} ro{k} lo lo lo 0 ring",    # band 0, the fastest
                  f"Xlvl{k} ro{k} ck{k} ckb{k} vdd 0 lvl",
                  f"Cck{k} ck{k} 0 33.1f",                    # the drawn divide-by-2 (6.9 fF pins, 2.7 wiring) and LOAD_CK
                  f"Cckb{k} ckb{k} 0 9.8f"]                   # the drawn divide-by-2 (6.9 fF pins, 2.9 wiring)
        if start_load is not None:
            lines.append(f"Ist{k} vreg{k} 0 pwl(0 {start_load[k]:.5g} 0.2n {start_load[k]:.5g} 1.2n 0)")
    probes = " ".join(f"v(ro{k}) v(ck{k}) v(vreg{k}) i(vm{k})" for k in range(len(cases)))
    lines += [".ic " + " ".join(f"v(ro{k})=0" for k in range(len(cases))), ".option method=trap",
              f".save {probes}", ".control", "set num_threads=1", "set filetype=binary",
              f"tran 10p {tstop + 13e-12:.6g} 0 10p", f"write {name}.raw {probes}", ".endc", ".end"]
    return "\n".join(lines)


def ring(folder, preamble, vdd):
    """Band 0 at the clamp (VCTRL = VDD) and at the window's floor: per copy the frequency at CK and
    OUT's swing and 10-90 % edges, as dict(f, lo, hi, rise, fall, vreg). A start run of T_START gives
    each copy's mean supply current (its second half), which the counted run draws at its start."""
    cases = [vdd, WINDOW_FLOOR]
    ngspice(ring_deck(preamble, cases, T_START, "ring_start"), "ring_start", folder)
    wave = rawfile.read(folder / "ring_start.raw")
    half = wave["time"] >= T_START / 2
    # the running ring's mean current less what the copy draws at the operating point (where .ic
    # holds OUT at 0 and one inverter conducts against it)
    load = [float(np.mean(wave[f"i(vm{k})"][half]) - wave[f"i(vm{k})"][0]) for k in range(len(cases))]
    ngspice(ring_deck(preamble, cases, T_SETTLE + T_COUNT, "ring", load), "ring", folder)
    wave = rawfile.read(folder / "ring.raw")
    time = wave["time"]
    span = time >= T_SETTLE
    found = []
    for k, volts in enumerate(cases):
        out = wave[f"v(ro{k})"]
        lo, hi = out[span].min(), out[span].max()
        rises = rawfile.crossings(time, wave[f"v(ck{k})"], vdd / 2)
        rises = rises[rises >= T_SETTLE]
        if rises.size < 6 or hi - lo < 0.3:
            fail(f"the ring does not run in band 0 at VCTRL = {volts:.3f} V (CK edges {rises.size}, OUT swing {hi - lo:.3f} V)")
        a, b = lo + 0.1 * (hi - lo), lo + 0.9 * (hi - lo)
        ra, rb = (rawfile.crossings(time, out, level) for level in (a, b))
        fb, fa = (rawfile.crossings(time, out, level, rising=False) for level in (b, a))
        ra, fb = ra[ra >= T_SETTLE], fb[fb >= T_SETTLE]
        rise = np.mean([rb[rb > t][0] - t for t in ra if np.any(rb > t)])
        fall = np.mean([fa[fa > t][0] - t for t in fb if np.any(fa > t)])
        found.append(dict(f=(rises.size - 1) / (rises[-1] - rises[0]), lo=lo, hi=hi, rise=rise, fall=fall,
                          vreg=float(np.mean(wave[f"v(vreg{k})"][span]))))
    return found


def source_at(freq, top, floor):
    """The ring's swing and edges at freq: the clamp copy's at or above the ceiling, the floor copy's
    at or below its frequency, linear in frequency between them."""
    x = min(1.0, max(0.0, (freq - floor["f"]) / (top["f"] - floor["f"])))
    return {key: floor[key] + x * (top[key] - floor[key]) for key in ("lo", "hi", "rise", "fall")}


def divider_deck(preamble, freq, shape, seq, name):
    """One restorer and divider at freq, the ratio walked through seq by the FB-watching sequencer.
    Returns the deck and its plan (period, reset release, codes, cycles and delays of the changes,
    stop time)."""
    period = 1 / freq
    rise, fall = shape["rise"] / 0.8, shape["fall"] / 0.8          # 10-90 % edges to whole ramps
    scale = min(1.0, 0.8 * period / (rise + fall))                  # ramps fill at most 80 % of a period
    rise, fall = rise * scale, fall * scale
    width = period / 2 - (rise + fall) / 2                          # 50 % duty at mid-swing
    changes = len(seq) - 1
    cycle = [2 + GAP * i for i in range(changes)]
    ratio = [16 + 2 * code for code in seq]
    # change i at (0.01 + 0.98 i / (n - 1)) of its cycle, moved by up to +-0.15 input period (golden-ratio
    # steps), kept 0.1 ns after the cycle's FB edge and 0.1 input period before the next
    theta = [min((ratio[i] - 0.1) * period, max(0.1e-9, ((0.01 + 0.98 * i / (changes - 1)) * ratio[i]
                                                       + 0.3 * ((0.618034 * i) % 1 - 0.5)) * period)) for i in range(changes)]
    release = RELEASE + 0.3 * period
    lines = [preamble, "Vdd vdd 0 {vdd}",
             f"Vin in 0 pulse({shape['lo']:.4f} {shape['hi']:.4f} 0 {rise:.4g} {fall:.4g} {width:.4g} {period:.6g})",
             f"Vrst rst 0 pwl(0 {{vdd}} {release:.5g} {{vdd}} {release + 30e-12:.5g} 0)",
             "Xlvl in ck ckb vdd 0 lvl", f"Cck ck 0 {LOAD_CK:.4g}",
             "Xdiv ck ckb rst n0 n1 n2 fb vdd 0 divider", f"Cfb fb 0 {LOAD_FB:.4g}",
             "* ---- behavioural sequencer (no load on FB): cycle counter a (= k in output cycle k), ramp q",
             "* (ns since FB rose, while FB is high; reset while it is low), ramp r (follows q while FB is",
             "* high, then runs on: ns since FB rose, while FB is low), set-only latches d_i (change i",
             "* made), the code's bits from them through 1k / 25 fF",
             "Bfbc fbc 0 V = v(fb)",
             "Ba 0 ca I = 0.01*(v(cb) + 1 - v(ca))*u(v(fbc) - 0.5*{vdd})", "Cca ca 0 1p", "Rca ca 0 1e9",
             "Bb 0 cb I = 0.05*(v(ca) - v(cb))*u(0.5*{vdd} - v(fbc))", "Ccb cb 0 1p", "Rcb cb 0 1e9",
             "Bq 0 q I = 1e-3*u(v(fbc) - 0.5*{vdd}) - 0.02*v(q)*u(0.5*{vdd} - v(fbc))", "Cq q 0 1p", "Rq q 0 1e9",
             "Br 0 r I = 1e-3*u(0.5*{vdd} - v(fbc)) + 0.04*(v(q) - v(r))*u(v(fbc) - 0.5*{vdd})", "Cr r 0 1p", "Rr r 0 1e9"]
    for i in range(changes):
        at = theta[i] * 1e9
        if theta[i] < 2 * period:    # inside FB's high time
            cond = f"u(v(fbc) - 0.5*{{vdd}})*u(v(q) - {at:.5f})"
        else:                        # after it
            cond = f"u(0.5*{{vdd}} - v(fbc))*u(v(r) - {at:.5f})"
        lines += [f"Bd{i} 0 d{i} I = 0.02*(1 - v(d{i}))*u(v(ca) - {cycle[i] - 0.5})*{cond}", f"Cd{i} d{i} 0 1p", f"Rd{i} d{i} 0 1e9"]
    lines.append("Bidx idx 0 V = " + " + ".join(f"v(d{i})" for i in range(changes)))
    for bit in range(3):
        terms = [str((seq[0] >> bit) & 1)] + [f"v(d{i})*({((seq[i + 1] >> bit) & 1) - ((seq[i] >> bit) & 1)})"
                                               for i in range(changes) if (seq[i + 1] >> bit) & 1 != (seq[i] >> bit) & 1]
        lines += [f"Bn{bit} nb{bit} 0 V = {{vdd}}*({' + '.join(terms)})", f"Rn{bit} nb{bit} n{bit} 1k", f"Cn{bit} n{bit} 0 25f"]
    # stop after the planned cycles: the one holding a change at the old ratio, the next at the new
    # (a mixed cycle may run longer: then the run loses at most its last clean cycle, of code 0)
    planned = [ratio[0]]
    for i in range(changes):
        planned += [ratio[i], ratio[i + 1], ratio[i + 1]]      # holding, spanning, clean (GAP = 3)
    tstop = release + (32 + sum(planned) + 8) * period
    probes = "v(fb) v(idx) v(ca)"
    lines += [".ic v(ca)=0 v(cb)=0 v(q)=0 v(r)=0 " + " ".join(f"v(d{i})=0" for i in range(changes)),
              ".option method=trap", f".save {probes}", ".control", "set num_threads=1", "set filetype=binary",
              f"tran {period / STEPS:.4g} {tstop + 13e-12:.6g} 0 {period / STEPS:.4g}", f"write {name}.raw {probes}",
              ".endc", ".end"]
    return "\n".join(lines), dict(period=period, release=release, seq=seq, cycle=cycle, theta=theta, tstop=tstop)


def judge(wave, plan, vdd):
    """Every output cycle of one run: returns dict(bad, per_ratio {N: [clean counts]}, phases, spanning
    counts, fb_high_min, latency, changes, notes)."""
    period, seq = plan["period"], plan["seq"]
    time = wave["time"]
    rises = rawfile.crossings(time, wave["v(fb)"], vdd / 2)
    falls = rawfile.crossings(time, wave["v(fb)"], vdd / 2, rising=False)
    rises = rises[rises > plan["release"]]
    idx = wave["v(idx)"]
    made = [rawfile.crossings(time, idx, i + 0.5)[0] for i in range(len(seq) - 1) if np.any(idx > i + 0.5)]
    notes, bad = [], 0
    per_ratio = {16 + 2 * code: [] for code in range(8)}
    if rises.size < 2:
        return dict(bad=1, per_ratio=per_ratio, phases=[], spanning=set(), fb_high_min=math.nan, latency=math.nan,
                    changes=len(made), notes=["no FB cycle at all: the divider stalled"])
    # stalls: from the release to the first edge, between edges, from the last edge to the end
    gaps = [(rises[0] - plan["release"]) / period - 32, *(np.diff(rises) / period - 2), (time[-1] - rises[-1]) / period]
    for gap in gaps:
        if gap > 32:
            bad += 1
            notes.append(f"stall: no FB edge for {gap:.1f} input periods")
    phases, spanning, highs = [], set(), []
    clock = np.sort([(t / period) % 1 for t in made])     # the source's rising edges are at whole periods
    holder = {}
    for i, t in enumerate(made):
        k = int(np.searchsorted(rises, t, side="right")) - 1     # the cycle [rises[k], rises[k+1]) holding it
        if 0 <= k < rises.size - 1:
            phases.append((t - rises[k]) / (rises[k + 1] - rises[k]))
        holder[i] = k
    spans = {k + j for k in holder.values() for j in (0, 1)}
    for k in range(rises.size - 1):
        count = (rises[k + 1] - rises[k]) / period
        later = falls[falls > rises[k]]
        if later.size and later[0] < rises[k + 1]:
            high = (later[0] - rises[k]) / period
            highs.append(high)
            if high < 1.75:
                bad += 1
                notes.append(f"cycle {k + 1}: FB high for {high:.2f} input periods")
        whole = round(count)
        if abs(count - whole) > 0.1:
            bad += 1
            notes.append(f"cycle {k + 1}: {count:.2f} input periods, not a whole count")
            continue
        if k in spans:
            spanning.add(whole)
            if whole % 2 or not 16 <= whole <= 30:
                bad += 1
                notes.append(f"cycle {k + 1} spans a change: {whole} input periods")
            continue
        done = sum(1 for t in made if t < rises[k])
        expected = 16 + 2 * seq[done]
        per_ratio[expected].append(whole)
        if whole != expected:
            bad += 1
            notes.append(f"cycle {k + 1}: {whole} input periods, {expected} expected")
    if len(made) < len(seq) - 1:
        notes.append(f"only {len(made)} of {len(seq) - 1} ratio changes were made")
    gap = max(np.max(np.diff(clock)), clock[0] + 1 - clock[-1]) if clock.size > 1 else math.nan
    return dict(bad=bad, per_ratio=per_ratio, phases=phases, spanning=spanning, clock_gap=gap,
                fb_high_min=min(highs) if highs else math.nan,
                latency=(rises[0] - plan["release"]) / period, changes=len(made), notes=notes)


def main():
    header, netlist, folder = need("SIGNOFF_HEADER"), need("SIGNOFF_NETLIST"), Path(need("SIGNOFF_DIR"))
    vdd, corner = float(need("SIGNOFF_VDD")), need("SIGNOFF_CORNER")
    preamble = "\n".join(["* unaring divider bench", f'.include "{header}"', f'.include "{netlist}"',
                          (ROOT / "blocks" / "divider.spice").read_text()])
    top, floor = ring(folder, preamble, vdd)
    over = OVERSPEED * top["f"]
    runs = [("over", over, SEQ_OVER)] + ([("r125", F_RATIOS, SEQ_RATIOS)] if corner == "ss" else [])
    jobs = []
    for name, freq, seq in runs:
        text, plan = divider_deck(preamble, freq, source_at(freq, top, floor), seq, f"div_{name}")
        jobs.append((name, text, plan))
    if corner == "ss":
        speed = (ROOT / "benches" / "divider_speed.sp").read_text()
        jobs.append(("speed", preamble + "\n" + speed.split("\n", 1)[1], None))
    # one deck after another (one ngspice process a run folder); the speed deck ends its loop over FB edges
    # where the search for the next one fails
    logs = {job[0]: ngspice(job[1], f"div_{job[0]}", folder,
                            r"measure\s+tn\s+when\(WHEN\) : out of interval" if job[0] == "speed" else None)
            for job in jobs}
    results = {name: judge(rawfile.read(folder / f"div_{name}.raw"), plan, vdd) for name, _, plan in jobs if plan}
    speed = {}
    if "speed" in logs:
        for key in ("fmax_ghz", "fmax_all_ratios_ghz"):
            found = re.findall(rf"\b{key} = ([0-9.eE+-]+)", logs["speed"])
            if not found:
                fail(f"div_speed.sp printed no {key}; see {folder / 'div_speed.log'}")
            speed[key] = float(found[-1])

    print(f"ceiling_ghz = {top['f'] / 1e9:.4f}")
    print(f"clamp_vreg_v = {top['vreg']:.4f}")
    print(f"ring_swing_v = {top['hi'] - top['lo']:.4f}")
    print(f"ring_rise_ps = {top['rise'] * 1e12:.1f}")
    print(f"ring_fall_ps = {top['fall'] * 1e12:.1f}")
    print(f"floor_ghz = {floor['f'] / 1e9:.4f}")
    print(f"over_ghz = {over / 1e9:.4f}")
    for name, freq, _ in runs:
        result = results[name]
        good = 0
        for ratio, counts in result["per_ratio"].items():
            worst = max(counts, key=lambda c: abs(c - ratio)) if counts else math.nan
            good += bool(counts) and all(c == ratio for c in counts)
            print(f"{name}_n{ratio}_cycles = {len(counts)}")
            if counts:
                print(f"{name}_n{ratio}_periods = {worst}")
        print(f"{'overspeed_ok' if name == 'over' else 'ratios_ok'} = {good}")
        print(f"{name}_test_ghz = {freq / 1e9:.4f}")
        print(f"{name}_changes = {result['changes']}")
        if result["phases"]:
            print(f"{name}_change_phase_min = {min(result['phases']):.4f}")
            print(f"{name}_change_phase_max = {max(result['phases']):.4f}")
        if not math.isnan(result.get("clock_gap", math.nan)):
            print(f"{name}_change_clock_gap = {result['clock_gap']:.4f}")
        print(f"{name}_bad_cycles = {result['bad']}")
        for key in ("fb_high_min", "latency"):
            if not math.isnan(result[key]):
                print(f"{name}_{key}_periods = {result[key]:.3f}")
        print(f"# {name}: counts seen in spanning cycles: {sorted(result['spanning'])}")
        for note in result["notes"]:
            print(f"# {name}: {note}")
    for key, value in speed.items():
        print(f"{key} = {value:.4f}")
    print(f"bad_cycles = {sum(result['bad'] for result in results.values())}")
    print(f"changes = {sum(result['changes'] for result in results.values())}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    main()
