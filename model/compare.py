#!/usr/bin/env python3
"""The loop model against a measured response to a REF phase step, as the loop bench reads it, and the
comparison's own test (`python3 model/compare.py`, signoff bench "compare").

The model is model/linear.py's sampled loop (phase_step_sampled) with the parameters p of that module:
FB edge k after a step of `step` seconds on REF edge 0 (t = 0) is displaced by d_k. The measured
response is the same displacement at each FB edge after the step (the loop bench: half the difference
of its +step and -step transistor runs). The comparison reads

    error_pct = max over those edges |d_model(t_k) - d_measured(t_k)| / step * 100

over a window that runs past the response's peak: to WINDOW_PEAKS times the model's peak time, and
at least WINDOW_MIN_S after the step (the specification's row model_match: over the response's peak
and at least 0.35 us after the step).

One-figure-wrong models (wrong_models): the model with Kvco x0.7 and x1.3, the PFD + pump's gain (Kpd,
which stands for Icp in the model's gains) x0.7 and x1.3, R x0.7 and x1.3, C1 x0.5 and x2 (WRONG), and
C2 and the regulator's pole x0.5 and x2 (the capacitor's factors) where that moves the phase margin by
more than MARGIN_MOVE_DEG (WRONG_IF_MARGIN). The loop bench builds them from its corner's own fits,
reads each against the transistor response as it reads the right model, and prints the least reading
and its separation from the right model's reading (separation(): the project row model_match_sep,
which fails under SEPARATION_PTS points of the step).

This bench (main) tests the comparison's code, not the loop, at no SPICE corner and with no transistor:
  known answer  the model at TYPICAL (fixed tt fits of one loop bench run, below) read as the
                measurement, against each of the eight WRONG models over the same window and FB edges:
                each must read above KNOWN_BAR_PCT (least_error_pct, row model_match_test). The C2 and
                pole models that wrong_models keeps at TYPICAL are read too and printed, not judged
                (C2 x0.5 moves the margin by 4.5 deg and reads 5.3 %). It shows that the window and the
                measure can tell these models apart; it does not show that the right model reads low
                against the transistors, nor anything at another corner: row model_match_sep does that,
                per corner, in the loop bench.
  selection     wrong_models keeps at TYPICAL exactly the C2 and pole models that move linear.crossover's
                margin by more than MARGIN_MOVE_DEG, and always the eight WRONG models.
  separation    separation() on stubbed readings: the least wrong reading less the right model's, and
                no figure when a reading is missing or not finite.
  lock          the model bench's reduction over the ratios (modelbench.lock_report), fed stubbed lock
                runs: with N = 18 and 20 never locking (nan, as event.lock_figures gives for a run with no
                lock flag) it must print no lock_us and no lock_phase_ps and report the problem that makes
                the model bench exit 1; with every ratio locked, the largest of each, as before.
Prints a line a case, least_error_pct, selection_ok, separation_ok and lock_reduction_ok; exits 1 if a
case fails.
"""

import math
import sys

import numpy as np

import linear

WINDOW_PEAKS = 1.3        # the window runs to 1.3 times the model's peak time after the step
WINDOW_MIN_S = 0.35e-6    # and at least this long
PEAK_SEARCH_S = 1.5e-6    # the peak is looked for over this span after the step, on a 1 ns grid
KNOWN_BAR_PCT = 7.0       # the known-answer test's bar (row model_match_test): the eight WRONG models read
                          # at least this against TYPICAL's own response (7.93 %, C1 x2, least)
MARGIN_MOVE_DEG = 2.0     # C2 and the regulator's pole join the wrong models where they move the margin this much
SEPARATION_PTS = 2.0      # row model_match_sep: the least wrong model reads at least this many points of the
                          # step above the right one. About five times the largest move of the right model's
                          # reading between two CI checks at one corner (model_match 1.96 / 2.83 / 3.22 / 2.07
                          # / 4.32 % at tt / ss / ff / ff_hot / ss_cold on 681b47a and 6eab43e, 2.26 / 2.50 /
                          # 3.05 / 2.16 / 4.71 % in the CI check of a528470: 0.39 points at most), and nine
                          # times the move that a new start of the pair alone gave at tt (2.26 % on 1c808da,
                          # 2.48 % with the loop bench's start from the staircase). At tt the least wrong
                          # model is C2 x0.5: 7.79 % against the right model's 2.48 %, 5.30 points (signoff
                          # sim signoff/unaring.toml loop --corner tt on fab84e6). The review's figures at ss
                          # and ss_cold (C1
                          # x2 against the right model 6.22 and 6.19 %, the right model against the
                          # transistors 2.50 and 4.71 %) leave room for under 2 points there

# The tt figures: the loop bench at tt (signoff sim signoff/unaring.toml loop --corner tt --samples 0) on
# commit 8939757, the model bench's own fits at N = 20: Kvco from the band's staircase at its 1 GHz point,
# R, C1, C2 and the regulator's pole from the AC fits, Kpd from the PFD + pump's charge against phase
# (icp_ua, model_kvco_ghz_per_v, filter_r_kohm, filter_c1_pf, filter_c2_pf, reg_pole_mhz, kpd_ua as printed).
TYPICAL = dict(icp=40.321e-6, kpd=41.810e-6, kvco=2.4120e9, n=20, r=2.4981e3, c1=130.905e-12, c2=5.4650e-12,
               f_ref=50e6, f_reg=74.31e6)
STEP = 100e-12

WRONG = (("kvco", 0.7), ("kvco", 1.3), ("kpd", 0.7), ("kpd", 1.3), ("r", 0.7), ("r", 1.3), ("c1", 0.5), ("c1", 2.0))
WRONG_IF_MARGIN = (("c2", 0.5), ("c2", 2.0), ("f_reg", 0.5), ("f_reg", 2.0))


def case_name(key, factor):
    """kvco_x0p7, c1_x2, freg_x0p5: a wrong model's name in printed figures."""
    return f"{key.replace('_', '')}_x{f'{factor:g}'.replace('.', 'p')}"


def wrong_models(p):
    """The one-figure-wrong models of p: (kept, skipped). kept: [(name, p_wrong, margin shift in deg)], the
    eight WRONG models always, then each WRONG_IF_MARGIN model whose phase margin (linear.crossover) lies
    more than MARGIN_MOVE_DEG from p's; skipped: [(name, margin shift)] of the others."""
    _, margin = linear.crossover(p)
    kept, skipped = [], []
    for key, factor in WRONG + WRONG_IF_MARGIN:
        wrong = dict(p, **{key: p[key] * factor})
        shift = linear.crossover(wrong)[1] - margin
        if (key, factor) in WRONG or abs(shift) > MARGIN_MOVE_DEG:
            kept.append((case_name(key, factor), wrong, shift))
        else:
            skipped.append((case_name(key, factor), shift))
    return kept, skipped


def separation(readings, right):
    """(name, least reading, least - right) over the wrong models' readings ({name: %}), or None when there
    is none, or a reading or the right model's is missing or not finite."""
    values = list(readings.values()) + [right]
    if not readings or any(not isinstance(v, (int, float)) or not math.isfinite(v) for v in values):
        return None
    name = min(readings, key=readings.get)
    return name, readings[name], readings[name] - right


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


def known_answer():
    """The eight WRONG models, and the C2 and pole models kept at TYPICAL, against TYPICAL's own response:
    (readings of the eight, readings of the others, margin shifts); prints each."""
    span = window(TYPICAL)
    edges = np.arange(int(math.floor(span * TYPICAL["f_ref"] + 1e-9)) + 1) / TYPICAL["f_ref"]
    fc, margin = linear.crossover(TYPICAL)
    print(f"typical_fc_mhz = {fc / 1e6:.4f}")
    print(f"typical_phase_margin_deg = {margin:.2f}")
    print(f"typical_peak_ns = {peak_time(TYPICAL) * 1e9:.1f}")
    print(f"window_ns = {span * 1e9:.1f}")
    print(f"fb_edges = {edges.size}")
    print(f"right_error_pct = {error_pct(edges, response(edges, TYPICAL), TYPICAL):.2f}")
    kept, skipped = wrong_models(TYPICAL)
    eight = {case_name(key, factor) for key, factor in WRONG}
    readings, others = {}, {}
    for name, wrong, shift in kept:
        value = error_pct(edges, response(edges, wrong), TYPICAL)
        (readings if name in eight else others)[name] = value
        print(f"{name}_error_pct = {value:.2f}")
        print(f"{name}_margin_shift_deg = {shift:.2f}")
    for name, shift in skipped:
        print(f"{name}_margin_shift_deg = {shift:.2f}")
    return readings, others, kept, skipped


# What wrong_models must keep of WRONG_IF_MARGIN: at TYPICAL (margin shifts +4.45, -7.41, -1.50, +0.75 deg)
# and with TYPICAL's regulator pole at 30 MHz (where halving it costs more than 2 deg)
SELECTION = ((74.31e6, {"c2_x0p5", "c2_x2"}), (30e6, {"c2_x0p5", "c2_x2", "freg_x0p5"}))


def selection_case():
    failures = []
    for f_reg, expected in SELECTION:
        kept, skipped = wrong_models(dict(TYPICAL, f_reg=f_reg))
        names = {name for name, _, _ in kept} - {case_name(key, factor) for key, factor in WRONG}
        if names != expected or len(kept) != len(WRONG) + len(expected) or len(kept) + len(skipped) != 12:
            failures.append(f"with the pole at {f_reg / 1e6:g} MHz wrong_models kept {sorted(names)}, not {sorted(expected)}")
    return failures


def separation_case():
    failures = []
    cases = ((({"a": 5.0, "b": 3.0}, 1.0), ("b", 3.0, 2.0)), (({"a": 5.0, "b": math.nan}, 1.0), None),
             (({"a": 5.0}, math.nan), None), (({}, 1.0), None), (({"a": 0.5}, 1.0), ("a", 0.5, -0.5)))
    for (readings, right), expected in cases:
        got = separation(readings, right)
        if got != expected:
            failures.append(f"separation({readings}, {right}) gave {got}, not {expected}")
    return failures


def lock_case():
    """The model bench's reduction over the ratios on stubbed lock runs (event.lock_figures' dicts)."""
    import modelbench
    nan = math.nan
    never = dict(locked=False, lock_us=nan, phase_err_max_ps_after_lock=nan, phase_err_end_ps=nan)
    locked = {16: dict(locked=True, lock_us=16.6, phase_err_max_ps_after_lock=10.9, phase_err_end_ps=-1.0),
              18: dict(locked=True, lock_us=17.2, phase_err_max_ps_after_lock=33.9, phase_err_end_ps=2.0),
              20: dict(locked=True, lock_us=15.6, phase_err_max_ps_after_lock=41.0, phase_err_end_ps=3.0)}
    failures = []
    for stub in ({**locked, 18: never, 20: never}, {**locked, 16: never}, {**locked, 20: never}):
        lines, problems = modelbench.lock_report(stub)
        printed = [line for line in lines if line.split(" = ")[0] in ("lock_us", "lock_phase_ps") or line.endswith("nan")]
        print(f"never_locked_{'_'.join(str(n) for n in sorted(stub) if not stub[n]['locked'])}_figures = {len(printed)}")
        if printed or not problems:
            failures.append(f"lock_report with {sorted(n for n in stub if not stub[n]['locked'])} never locking printed "
                            f"{printed} and reported {len(problems)} problems")
    lines, problems = modelbench.lock_report(locked)
    if problems or "lock_us = 17.200" not in lines or "lock_phase_ps = 41.00" not in lines:
        failures.append(f"lock_report with every ratio locked gave {lines}, problems {problems}")
    return failures


def main():
    readings, others, kept, skipped = known_answer()
    least = min(readings.values())
    print(f"least_error_pct = {least:.2f}")
    failures = []
    low = [name for name, value in readings.items() if value <= KNOWN_BAR_PCT]
    if low:
        failures.append(f"{', '.join(low)} read at or below {KNOWN_BAR_PCT:g} % against TYPICAL's own response")
    checks = (("selection_ok", selection_case()), ("separation_ok", separation_case()),
              ("lock_reduction_ok", lock_case()))
    for name, found in checks:
        print(f"{name} = {int(not found)}")
        failures += found
    for failure in failures:
        print(f"compare: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
