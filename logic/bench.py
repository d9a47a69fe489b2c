#!/usr/bin/env python3
"""The logic bench: the controller's RTL (logic/rtl) in Icarus through cocotb, around the event model
(model/event.py), self-checking. A command bench with no corners (signoff/unaring.toml: logic).

Prints one line per case ("case_NAME = 1" met, "= 0" a listed miss, its reason on stderr), the
figures behind the cases (NAME_lock_us, NAME_refloss_periods, NAME_cut_ns: cp_en cut after the held
DN rose, NAME_relock_us after REF returned, and the worst of each as KEY_worst; cut_margin_ns_worst is
the least time between that cut and the next FB rise, the latest the cut may come; cut_ns_worst_N<N> and
cut_margin_ns_worst_N<N> the same at each ratio; start_refloss_periods for a reference absent at reset,
in Reset or early in Settle; skip_relock_us and skip_pe_ps after skipped REF edges; guard_cut_ns and
guard_cut_margin_ns for the DN-held guard alone; the FB - REF skew case's measured mean and rms at each
stated mean; band_pairs_accepted_worst, the band check's known answer), then failures, cases,
refloss_periods (the worst, over the reference-loss cases in Locked, of the time from the last REF
rise to ref_lost, in REF periods), refloss_any_periods (the same over the reference-loss cases in every
state: reset release, Reset, Settle, the band search, a count, Acquire and Locked), and logic_cpu_s. Exits non-zero when the
simulator cannot run (no iverilog or cocotb, a crash, a case that did not finish): a check that
cannot run fails. Cases that ran and missed are counted in failures; the exit code is then 0, so
that signoff reads the figure.

The parameter set is nominal and written here, not measured: ring bands like the first loop's at tt
(loop bench, ring step: band 3 holds 1 GHz at VCTRL = 1.00 V with Kvco 2.40 GHz/V), bands 8 % apart
(the ring's binary MIM bank as planned), Kvco of each band in proportion to its frequency; the VCTRL
window 0.8 to 1.2 V (the design's window at 1.8 V); Icp(k) = 8 uA * (3 + k) (the pump's code table);
R 2.58 kOhm, C1 131 pF, C2 5.45 pF (blocks/lpf.spice); the regulator's pole at 60 MHz (the floor for its unity gain); 1 nA of leakage pulling VCTRL down (the leakage target is 10 nA at ff_hot); VPRE 1.0 and 1.1 V (10/18 and 11/18 of 1.8 V); the limiter's bound on the
one-sided pump time at 0.3 ns (the pump's design figure);
the divider's first FB rise 22 input periods after its reset at N = 20 (a stand-in: the model bench
passes the measured latency).
The PFD's figures are each at the end that is worst for the cases whose verdict they move: REF rise
to UP and FB rise to DN 0.66 ns (an estimate of the slow corner's flip-flop clock-to-output and output
gates: the later DN rises, the later the fast path cuts it, and the less margin to the next FB edge);
the long-pulse flags' delay 1.275 ns (lock_flag_up and lock_flag_dn at ss, the longest over the
corners, pwflag bench at commit d318b99: the fast path's cut waits for DNL, and the lock detector
passes the longest pulses); the reset overlap 0.36 ns (above the longest the pwflag bench measures,
0.266 ns at ss_cold, same run). The longest flags are also the lock detector's most lenient, so the
lock, near-lock, non-integer-ratio and timeout cases judge it there too.
The logic bench prints, on stderr, the eight cases that took the most CPU.
"""
import math
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "logic"))

T_REF = 20e-9
V_POINTS = np.linspace(0.8, 1.2, 9)


def band_f(b, v, scale=1.0):
    return scale * 1e9 * 1.08 ** (3 - b) * (1 + 2.4 * (v - 1.0))


def nominal_fig(scale=1.0, leak=-1e-9):
    return dict(f_ref=50e6, vdd=1.8, band_curves=[[(float(v), band_f(b, v, scale)) for v in V_POINTS] for b in range(8)],
                icp=[8e-6 * (3 + k) for k in range(8)], r=2580.0, c1=131e-12, c2=5.45e-12, f_reg=60e6,
                leak_a=leak, vpre=[1.0, 1.1], limit_ns=0.3, div_latency=22.0, window=[0.8, 1.2],
                pfd_delay_ns=[0.66, 0.66], t_rst_ns=0.36, long_ns=[1.275, 1.275])


def main():
    start = time.time()
    try:
        import event
        import rules
        import cocotb  # noqa: F401
        import cocotb_tools.runner  # noqa: F401
    except ImportError as exc:
        print(f"logic bench: cannot run: {exc}", file=sys.stderr)
        return 2
    try:
        subprocess.run(["iverilog", "-V"], capture_output=True, check=False)
    except FileNotFoundError:
        print("logic bench: cannot run: iverilog is not on PATH", file=sys.stderr)
        return 2
    # the generated package must match rules.py
    pkg = ROOT / "logic" / "rtl" / "ctrl_pkg.sv"
    if not pkg.exists() or pkg.read_text() != rules.sv_package():
        print("logic bench: logic/rtl/ctrl_pkg.sv differs from `python3 model/rules.py --sv`", file=sys.stderr)
        pkg_ok = False
    else:
        pkg_ok = True
    work = (Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "logic") / "logic_bench"
    import cases as C
    results = []
    case_cpu = []
    try:
        for group, fig, case_list in C.groups(nominal_fig):
            traces = event.run_job(event._fig_json(fig), [c for c, _ in case_list], work / group)
            for (case, check), tr in zip(case_list, traces):
                results.append((case["name"],) + check(tr, case, fig))
                case_cpu.append((tr.get("cpu_s", math.nan), case["name"]))
    except Exception as exc:      # the simulator did not run or a case did not finish
        print(f"logic bench: simulation failed: {exc}", file=sys.stderr)
        return 2
    results.append(("ctrl_pkg_generated", pkg_ok, "" if pkg_ok else "ctrl_pkg.sv is not what rules.py writes", None))
    results.append(("band_check_known_answer",) + C.band_check_known_answer(nominal_fig))
    failures = 0
    refloss = []
    refloss_any = []
    for name, ok, why, extra in results:
        print(f"case_{name} = {1 if ok else 0}")
        if not ok:
            failures += 1
            print(f"logic bench: MISS {name}: {why}", file=sys.stderr)
        if extra and "refloss_periods" in extra:
            refloss.append(extra["refloss_periods"])
        for key in ("refloss_periods", "acq_refloss_periods", "held_refloss_periods", "start_refloss_periods"):
            if extra and key in extra:
                refloss_any.append(extra[key])
    # the figures behind the cases (worst over the cases that give them)
    for key, unit, pick in (("lock_us", "us", max), ("pe_ps", "ps", max), ("cut_ns", "ns", max),
                            ("relock_us", "us", max), ("cut_periods", "periods", max),
                            ("cut_margin_ns", "ns", min), ("start_refloss_periods", "periods", max),
                            ("skip_relock_us", "us", max), ("skip_pe_ps", "ps", max),
                            ("guard_cut_margin_ns", "ns", min)):
        vals = [e[key] for _, _, _, e in results if e and key in e and e[key] == e[key]]
        if vals:
            print(f"{key}_worst = {pick(vals):.3f}")
    for n in (16, 18, 20):
        for key, pick in (("cut_ns", max), ("cut_margin_ns", min)):
            vals = [e[key] for _, _, _, e in results if e and e.get("n") == n and key in e and e[key] == e[key]]
            if vals:
                print(f"{key}_worst_N{n} = {pick(vals):.3f}")
    for name, ok, why, extra in results:
        for key in ("lock_us", "refloss_periods", "acq_refloss_periods", "held_refloss_periods", "cut_ns",
                    "cut_margin_ns", "relock_us", "cut_periods", "start_refloss_periods", "skip_relock_us",
                    "skip_pe_ps", "guard_cut_ns", "guard_cut_margin_ns", "band_pairs_accepted_worst"):
            if extra and key in extra and extra[key] == extra[key]:
                print(f"{name}_{key} = {extra[key]:.3f}")
        for key in sorted(k for k in (extra or {}) if k.startswith("skew_")):
            print(f"{name}_{key} = {extra[key]:.3f}")
    print(f"failures = {failures}")
    print(f"cases = {len(results)}")
    if refloss and all(r == r for r in refloss):
        print(f"refloss_periods = {max(refloss):.3f}")
    else:
        print("logic bench: refloss_periods not printed: a reference-loss case gave no flag", file=sys.stderr)
    if refloss_any and all(r == r for r in refloss_any):
        print(f"refloss_any_periods = {max(refloss_any):.3f}")
    else:
        print("logic bench: refloss_any_periods not printed: a reference-loss case gave no flag", file=sys.stderr)
    slow = sorted((c for c in case_cpu if c[0] == c[0]), reverse=True)[:8]
    print("logic bench: slowest cases (CPU s): " + ", ".join(f"{n} {c:.1f}" for c, n in slow), file=sys.stderr)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    me = resource.getrusage(resource.RUSAGE_SELF)
    print(f"logic_cpu_s = {used.ru_utime + used.ru_stime + me.ru_utime + me.ru_stime:.1f}")
    print(f"logic bench: {time.time() - start:.0f} s wall", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
