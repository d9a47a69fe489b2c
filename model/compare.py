#!/usr/bin/env python3
"""The loop model against a measured response to a REF phase step (the loop bench's model_match), and
the known-answer test of that comparison (`python3 model/compare.py`, signoff bench "compare").

The model is model/linear.py's sampled loop (phase_step_sampled) with the parameters p of that module:
FB edge k after a step of `step` seconds on REF edge 0 (t = 0) is displaced by d_k. The measured
response is the same displacement at each FB edge after the step (the loop bench: half the difference
of its +step and -step transistor runs). The comparison reads

    error_pct = max over those edges |d_model(t_k) - d_measured(t_k)| / step * 100

over a window that runs past the response's peak: to WINDOW_PEAKS times the model's peak time, and
at least WINDOW_MIN_S after the step (the specification's row model_match: over the response's peak
and at least 0.35 us after the step).

Known-answer test (main): the model at TYPICAL (the tt figures below) read as the measurement, against
the model with one figure wrong: Kvco x0.7 and x1.3, the PFD + pump's gain (Kpd, which stands for Icp
in the model's gains) x0.7 and x1.3, R x0.7 and x1.3, C1 x0.5 and x2. Each must read above BAR_PCT,
the project's bar on the loop bench's model_error_pct (signoff/unaring.toml, row model_match_bar):
a comparison that passes the transistors at that bar tells each of these models from the right one.
Prints one line a case and least_error_pct; exits 1 if any case reads at or below BAR_PCT.
"""

import math
import sys

import numpy as np

import linear

WINDOW_PEAKS = 1.3        # the window runs to 1.3 times the model's peak time after the step
WINDOW_MIN_S = 0.35e-6    # and at least this long
PEAK_SEARCH_S = 1.5e-6    # the peak is looked for over this span after the step, on a 1 ns grid
BAR_PCT = 7.0             # the project's bar on model_error_pct (row model_match_bar): below the least
                          # reading of the known-answer test on the figures below (7.93 %, C1 x2)

# The tt figures: the loop bench at tt (signoff sim signoff/unaring.toml loop --corner tt --samples 0) on
# commit 8939757, the model bench's own fits at N = 20: Kvco from the band's staircase at its 1 GHz point,
# R, C1, C2 and the regulator's pole from the AC fits, Kpd from the PFD + pump's charge against phase
# (icp_ua, model_kvco_ghz_per_v, filter_r_kohm, filter_c1_pf, filter_c2_pf, reg_pole_mhz, kpd_ua as printed).
TYPICAL = dict(icp=40.321e-6, kpd=41.810e-6, kvco=2.4120e9, n=20, r=2.4981e3, c1=130.905e-12, c2=5.4650e-12,
               f_ref=50e6, f_reg=74.31e6)
STEP = 100e-12

CASES = (("kvco_x0p7", "kvco", 0.7), ("kvco_x1p3", "kvco", 1.3), ("icp_x0p7", "kpd", 0.7),
         ("icp_x1p3", "kpd", 1.3), ("r_x0p7", "r", 0.7), ("r_x1p3", "r", 1.3), ("c1_x0p5", "c1", 0.5),
         ("c1_x2", "c1", 2.0))


def response(t_s, p, step=STEP):
    """The sampled model's FB displacement at times t_s (>= 0) after the step (s)."""
    shift, _ = linear.phase_step_sampled(np.asarray(t_s, dtype=float), p, step)
    return shift


def peak_time(p, step=STEP):
    """The time after the step of the sampled model's largest FB displacement (s)."""
    grid = np.arange(0.0, PEAK_SEARCH_S, 1e-9)
    shift = response(grid, p, step)
    return float(grid[int(np.argmax(shift * math.copysign(1.0, step)))])


def window(p, step=STEP):
    """How long after the step the comparison runs: WINDOW_PEAKS times the model's peak time, at
    least WINDOW_MIN_S (s)."""
    return max(WINDOW_PEAKS * peak_time(p, step), WINDOW_MIN_S)


def error_pct(t_after, measured, p, step=STEP, continuous=False):
    """Largest |model - measured| FB displacement over the given FB edges, % of the step. t_after: the
    edges' times after the step (s), measured: their displacements (s). With continuous, the model is
    linear.phase_step (the continuous-time loop with its sampling delay as a Pade term) instead."""
    t_after = np.asarray(t_after, dtype=float)
    measured = np.asarray(measured, dtype=float)
    if t_after.size == 0 or t_after.shape != measured.shape:
        raise ValueError("compare: no FB edges, or edges and displacements of different lengths")
    model = model_at(t_after, p, step, continuous)
    return float(np.max(np.abs(model - measured))) / abs(step) * 100


def model_at(t_after, p, step=STEP, continuous=False):
    """The model's FB displacement at the given times after the step (s)."""
    t = np.maximum(np.asarray(t_after, dtype=float), 0.0)
    if not continuous:
        return response(t, p, step)
    grid = np.arange(0.0, float(np.max(t)) + 2e-9, 0.5e-9)    # phase_step takes an even grid from 0
    shift, _ = linear.phase_step(grid, p, step)
    return np.interp(t, grid, shift)


def main():
    span = window(TYPICAL)
    edges = np.arange(int(math.floor(span * TYPICAL["f_ref"] + 1e-9)) + 1) / TYPICAL["f_ref"]
    fc, margin = linear.crossover(TYPICAL)
    print(f"typical_fc_mhz = {fc / 1e6:.4f}")
    print(f"typical_phase_margin_deg = {margin:.2f}")
    print(f"typical_peak_ns = {peak_time(TYPICAL) * 1e9:.1f}")
    print(f"window_ns = {span * 1e9:.1f}")
    print(f"fb_edges = {edges.size}")
    readings = {}
    for name, key, factor in CASES:
        wrong = dict(TYPICAL, **{key: TYPICAL[key] * factor})
        readings[name] = error_pct(edges, response(edges, wrong), TYPICAL)
        print(f"{name}_error_pct = {readings[name]:.2f}")
    least = min(readings.values())
    print(f"least_error_pct = {least:.2f}")
    low = [name for name, value in readings.items() if value <= BAR_PCT]
    if low:
        print(f"compare: {', '.join(low)} read at or below the bar of {BAR_PCT:g} %: the comparison does not tell "
              "that model from the right one", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
