#!/usr/bin/env python3
"""Judges the front bench's two chirp runs (benches/front.sp), every output period of each cell.

Run by signoff after each run of the deck (post), in the project's root; the runs' raw files are in
$SIGNOFF_DIR. Each count is the input phase (in input cycles, exact from the chirp) between two output
edges; the cell's own delay moves by less than 0.05 cycle over one output period on these chirps, so
a count is right when it rounds to the expected whole number and lies within 0.25 of it.

div2: every Q period (rising edge to the next) counts 2, from the first after the reset is released.
div23_dcvsl: every period of MI (rising edge to the next) counts 4 + P (P as MI rises: the cell
divides by 2 and then, when P is high, by 3 once the next cell's MI has been high), every O period
counts 2 or 3, and MO rises once in each MI period, its periods counting as the MI period that holds
its rise.

A cell's fmax is the input frequency at the end of the last right period before the first wrong
one, a missing edge (no output edge for more than the longest right period and two cycles more) or
the end of the run: every output period up to it counted right. When no period was wrong the figure
is the chirp's top and only a lower bound: a comment line says so.
Printed: div2_fmax_ghz, div2_periods (judged), div2_first_bad_ghz (when one was wrong), and the same
for div23; comment lines (#) describe the first wrong period.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rawfile  # noqa: E402

RELEASE = 1.05e-9       # the reset's release in front.sp
TOLERANCE = 0.25        # a count within this of its whole number


def fail(message):
    print(f"front bench: {message}", file=sys.stderr)
    sys.exit(1)


def at(time, wave, t):
    return float(np.interp(t, time, wave))


def fmax(name, time, ph, fr, edges, expected, longest):
    """Walks the output edges: expected(k, t0, t1) gives the right count of the period from edges[k]
    to edges[k + 1], or a string that says what else was wrong in it. Returns (fmax in Hz, periods judged, first bad frequency or nan, notes)."""
    notes = []
    start = at(time, ph, RELEASE)
    if edges.size == 0 or at(time, ph, edges[0]) - start > 2 * longest + 40:
        notes.append(f"{name}: no output edge within {2 * longest + 40} input cycles of the reset's release")
        return at(time, fr, RELEASE), 0, at(time, fr, RELEASE), notes
    good_until = edges[0]
    for k in range(edges.size - 1):
        count = at(time, ph, edges[k + 1]) - at(time, ph, edges[k])
        want = expected(k, edges[k], edges[k + 1])
        if isinstance(want, str) or abs(count - want) > TOLERANCE:
            bad = at(time, fr, edges[k])
            notes.append(f"{name}: period {k + 1} from {bad / 1e9:.4f} GHz counted {count:.3f} input cycles"
                         + (f": {want}" if isinstance(want, str) else f", {want} expected"))
            return at(time, fr, good_until), k, bad, notes
        good_until = edges[k + 1]
    tail = ph[-1] - at(time, ph, edges[-1])
    if tail > longest + 2:
        bad = at(time, fr, edges[-1])
        notes.append(f"{name}: no output edge over the run's last {tail:.1f} input cycles, from {bad / 1e9:.4f} GHz")
        return at(time, fr, good_until), edges.size - 1, bad, notes
    notes.append(f"{name}: every period counted right up to the chirp's top: the figure is a lower bound")
    return at(time, fr, edges[-1]), edges.size - 1, math.nan, notes


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not folder.is_dir() or math.isnan(vdd):
        fail("$SIGNOFF_DIR or $SIGNOFF_VDD is not set: run it through signoff (signoff sim signoff/divfront.toml front)")
    half = vdd / 2
    out = []

    wave = rawfile.read(folder / "front_div2.raw")
    time, ph, fr = wave["time"], wave["v(pha)"], wave["v(fra)"]
    rises = rawfile.crossings(time, wave["v(q)"], half)
    rises = rises[rises > RELEASE]
    f, judged, bad, notes = fmax("div2", time, ph, fr, rises, lambda k, a, b: 2, 2)
    out += [f"div2_fmax_ghz = {f / 1e9:.4f}", f"div2_periods = {judged}"]
    if not math.isnan(bad):
        out.append(f"div2_first_bad_ghz = {bad / 1e9:.4f}")
    out += [f"# {note}" for note in notes]

    wave = rawfile.read(folder / "front_div23.raw")
    time, ph, fr = wave["time"], wave["v(phb)"], wave["v(frb)"]
    mi = rawfile.crossings(time, wave["v(mi)"], half)
    mi = mi[mi > RELEASE]
    o_rise = rawfile.crossings(time, wave["v(o)"], half)
    mo_rise = rawfile.crossings(time, wave["v(mo)"], half)
    swallow = lambda t: 1 if at(time, wave["v(p)"], t + 0.1e-9) > half else 0   # P just after MI rose

    def mi_period(k, a, b):
        o_counts = np.diff([at(time, ph, t) for t in o_rise[(o_rise > a) & (o_rise < b)]])
        if np.any(np.abs(o_counts - np.round(o_counts)) > TOLERANCE) or np.any((np.round(o_counts) < 2) | (np.round(o_counts) > 3)):
            return "an O period in it counted " + ", ".join(f"{c:.2f}" for c in o_counts) + " (2 or 3 expected)"
        mo_count = np.count_nonzero((mo_rise > a) & (mo_rise <= b))
        if mo_count != 1:
            return f"MO rose {mo_count} times in it (once expected)"
        return 4 + swallow(a)

    f, judged, bad, notes = fmax("div23", time, ph, fr, mi, mi_period, 5)
    # MO's own periods, up to the same point: each counts as the MI period that holds its rise
    held = mo_rise[(mo_rise > mi[0]) & (mo_rise < (mi[judged] if judged < mi.size else time[-1]))] if mi.size else []
    for k in range(len(held) - 1):
        a = mi[mi < held[k]][-1]
        count = at(time, ph, held[k + 1]) - at(time, ph, held[k])
        if abs(count - (4 + swallow(a))) > TOLERANCE:
            bad_mo = at(time, fr, held[k])
            notes.append(f"div23: MO period from {bad_mo / 1e9:.4f} GHz counted {count:.3f} input cycles, "
                         f"{4 + swallow(a)} expected")
            f, bad = min(f, at(time, fr, held[k])), bad_mo if math.isnan(bad) else min(bad, bad_mo)
            break
    out += [f"div23_fmax_ghz = {f / 1e9:.4f}", f"div23_periods = {judged}"]
    if not math.isnan(bad):
        out.append(f"div23_first_bad_ghz = {bad / 1e9:.4f}")
    out += [f"# {note}" for note in notes]
    print("\n".join(out))


if __name__ == "__main__":
    main()
