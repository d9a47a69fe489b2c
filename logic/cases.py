"""The logic bench's cases and their checks (used by logic/bench.py).

Each case is a dict for model/event.py's simulate (t_end, actions at fixed times, after_lock actions
timed from the first lock flag, ring_scale, ring_fixed, leak_a, ref_jitter_s, ref_ppm); each check
takes the trace and returns (met, reason, extra figures). Every case also checks the invariants:
no unknown (x or z) output, read during reset and after every clock edge; while the gate is open
(CLOSED low) none of band, n, ic, pre, phi, div_rst changes and cp_en never rises; n changes only
while div_rst holds the divider; gate_en rises only with the lock flag; after gate_en falls, none of
band, n, ic, pre, phi, div_rst moves (nor cp_en rises) before CLOSED has risen and two REF rises have
carried it through the synchroniser (DR6).
Cases: reset; lock at N = 16, 18, 20; reference loss in Locked at 8 phases (N = 20) and 8 (N = 16)
with REF back after 5 us; 20 ms losses (the ring running, and the ring stopped by 20 nA of leakage);
reference loss in Acquire; ratio changes 20 -> 16 -> 18, a write while one is pending, a write
during the band search, refused writes; FB stopped in Locked and in Acquire; FB miscounting in
Locked, once and for good; an Acquire timeout (ring held off target); no band holding the target;
the band search's target swept across a band step in 12 steps at N = 20 and N = 16; REF jittered
and off frequency; REF and FB at a non-integer ratio, jittered.
"""
import math

import event
import rules

T = 20e-9
F_REF = 50e6
RR = event.RESET_RELEASE
DEFAULTS = dict(band=rules.RESET_BAND, n=rules.RESET_N, ic=rules.RESET_IC, div_rst=1, pre=1, phi=0, cp_en=0,
                lim=0, gate_en=0, gate_rst=1, locked=0, ref_lost=0, fb_lost=0, timeout=0, ratio_error=0)


# ---- trace helpers
def ch(tr, name):
    return [(t, v) for t, nm, v in tr["out"] if nm == name]


def value_at(tr, name, t):
    v = DEFAULTS.get(name)
    for tc, vc in ch(tr, name):
        if tc <= t:
            v = vc
        else:
            break
    return v


def rises(tr, name, after=0.0, before=math.inf):
    return [t for t, v in ch(tr, name) if v == 1 and after <= t < before]


def falls(tr, name, after=0.0, before=math.inf):
    return [t for t, v in ch(tr, name) if v == 0 and after <= t < before]


def open_intervals(tr):
    out, t_open = [], None
    for t, v in tr["closed"]:
        if v == 0 and t_open is None:
            t_open = t
        elif v == 1 and t_open is not None:
            out.append((t_open, t))
            t_open = None
    if t_open is not None:
        out.append((t_open, math.inf))
    return out


def invariants(tr):
    bad = []
    if tr["xz"]:
        bad.append(f"unknown output {tr['xz'][0][1]} at {tr['xz'][0][0] * 1e6:.3f} us")
    for t0, t1 in open_intervals(tr):
        for t, nm, v in tr["out"]:
            if t0 < t < t1 and (nm in ("band", "n", "ic", "pre", "phi", "div_rst") or (nm == "cp_en" and v == 1)):
                bad.append(f"{nm} -> {v} at {t * 1e6:.3f} us while the gate is open")
    # DR6: after gate_en falls, nothing else moves before CLOSED has risen and crossed into the REF
    # domain (two REF rises after it)
    refs = tr["ref"]
    prev = 0
    for t, v in ch(tr, "gate_en"):
        if v == 0 and prev == 1:
            tc = [x for x, c in tr["closed"] if c == 1 and x >= t]
            if tc:
                after = [x for x in refs if x > tc[0]]
                t_ok = after[1] if len(after) > 1 else math.inf
            else:
                t_ok = math.inf
            for x, nm, val in tr["out"]:
                if t < x < t_ok and (nm in ("band", "n", "ic", "pre", "phi", "div_rst") or (nm == "cp_en" and val == 1)):
                    bad.append(f"{nm} -> {val} at {x * 1e6:.3f} us before CLOSED was seen (gate_en fell at "
                               f"{t * 1e6:.3f} us)")
                    break
        prev = v
    for t, v in ch(tr, "n"):
        if value_at(tr, "div_rst", t) != 1:
            bad.append(f"n changed at {t * 1e6:.3f} us with the divider running")
    for t in rises(tr, "gate_en"):
        if value_at(tr, "locked", t) != 1:
            bad.append(f"gate_en rose at {t * 1e6:.3f} us without the lock flag")
    return bad


def result(tr, problems, extra=None):
    problems = invariants(tr) + problems
    return (not problems, "; ".join(problems[:3]), extra or {})


def expected_band_ic(fig, n, scale=1.0):
    vlo, vhi = fig["vpre"]
    freqs = [scale * event.Ring(fig["band_curves"], fig["window"])._freq(b, vlo) for b in range(8)]
    counts = [rules.count_of(f) for f in freqs]
    band = rules.choose_band(counts, rules.target_count(n))
    f_lo = freqs[band]
    f_hi = scale * event.Ring(fig["band_curves"], fig["window"])._freq(band, vhi)
    return band, rules.choose_ic(f_lo, f_hi, n), counts, rules.count_of(f_lo), rules.count_of(f_hi)


def band_ok(fig, n, scale, got_band, got_ic):
    """The RTL's band and ic against rules.py; a difference is accepted only where the counts' own
    resolution (+-2 counts of the CK/4 count: one at each end of the window) allows the other answer."""
    band, ic, counts, c_lo, c_hi = expected_band_ic(fig, n, scale)
    why = []
    tc = rules.target_count(n)
    if got_band != band:
        near = abs(abs(counts[got_band] - tc) - abs(counts[band] - tc)) <= 2 or abs(counts[band] - tc) <= 2
        if not near:
            why.append(f"band {got_band}, rules.py {band}")
    if got_ic != ic and got_band == band:
        alts = {rules.choose_ic_counts(int(round(c_lo)) + a, int(round(c_hi)) + b, n) for a in (-2, 0, 2)
                for b in (-2, 0, 2)}
        if got_ic not in alts:
            why.append(f"ic {got_ic}, rules.py {ic}")
    return why


# ---- checks
def check_reset(tr, case, fig):
    probs = []
    f = tr["final"]
    if not (f["div_rst"] == 1 and f["pre"] == 1 and f["cp_en"] == 0 and f["gate_en"] == 0):
        probs.append("not in Reset or Settle")
    return result(tr, probs)


def check_lock(n):
    def check(tr, case, fig):
        lk = event.lock_figures(tr)
        probs = []
        if not lk["locked"]:
            probs.append("no lock")
        else:
            if lk["lock_us"] > 30:
                probs.append(f"lock {lk['lock_us']:.2f} us > 30 us")
            if not lk["phase_err_max_ps_after_lock"] <= event.LOCK_WINDOW_PS:
                probs.append(f"phase error {lk['phase_err_max_ps_after_lock']:.1f} ps after the lock flag")
            if falls(tr, "locked", lk["t_lock"]):
                probs.append("lock flag fell")
        f = tr["final"]
        probs += band_ok(fig, (n - 16) // 2, case.get("ring_scale", 1.0), f["band"], f["ic"])
        return result(tr, probs, dict(lock_us=lk["lock_us"], pe_ps=lk["phase_err_max_ps_after_lock"]))
    return check


def refloss_common(tr, probs, t_stop):
    """ref_lost within 4 REF periods of the last REF rise; cp_en and gate_en cut before the next FB
    rise after the held DN began (the plan's latest bound); band and ic kept."""
    refs = [t for t in tr["ref"] if t <= t_stop]
    t_last = refs[-1]
    extra = {}
    rl = rises(tr, "ref_lost", t_last)
    if not rl:
        probs.append("no ref_lost")
        extra["refloss_periods"] = math.nan
    else:
        per = (rl[0] - t_last) / T
        extra["refloss_periods"] = per
        if per > 4:
            probs.append(f"ref_lost {per:.2f} periods after the last REF edge")
    dn_held = [t for t in tr["dn_rise"] if t > t_last + T / 2]
    cut = [t for t in tr["kill"] if t > t_last]
    if not dn_held:
        probs.append("no held DN after the last REF edge")
    elif not cut:
        probs.append("cp_en never cut")
    else:
        fb_after = [t for t in tr["fb"] if t > dn_held[0]]
        extra["cut_ns"] = (cut[0] - dn_held[0]) * 1e9
        if fb_after:
            extra["cut_margin_ns"] = (fb_after[0] - cut[0]) * 1e9
        if fb_after and cut[0] > fb_after[0]:
            probs.append(f"cp_en cut {extra['cut_ns']:.1f} ns after DN rose, after the next FB edge")
        g = falls(tr, "gate_en", t_last)
        if not g or g[0] > cut[0] + 1e-12:
            probs.append("gate_en did not fall with cp_en")
    return t_last, extra


def check_refloss(back_s, expect_reset=False):
    def check(tr, case, fig):
        probs = []
        t_lock = rises(tr, "locked")
        if not t_lock:
            return result(tr, ["no first lock"])
        t_stop = [t for t, w in tr["notes"] if w == "ref_stop"][0]
        t_last, extra = refloss_common(tr, probs, t_stop)
        t_back = [t for t, w in tr["notes"] if w == "ref_start"]
        relock = rises(tr, "locked", t_back[0]) if t_back else []
        if not relock:
            probs.append("no lock after REF returned")
        else:
            extra["relock_us"] = (relock[0] - t_back[0]) * 1e6
            if extra["relock_us"] > 30:
                probs.append(f"relock {extra['relock_us']:.1f} us after REF returned")
        pre_again = rises(tr, "pre", t_stop)
        if expect_reset and not pre_again:
            probs.append("no Reset after a long loss with the ring stopped")
        if not expect_reset and pre_again:
            probs.append("band search after a short loss")
        return result(tr, probs, extra)
    return check


def check_ratio_change(tr, case, fig):
    probs = []
    lk = rises(tr, "locked")
    if len(lk) < 3:
        return result(tr, [f"{len(lk)} locks of 3 (N = 20, then 16, then 18)"])
    for k, t_write, code in case["_writes"]:
        t_w = lk[k] + t_write
        g = falls(tr, "gate_en", t_w)
        nch = [t for t, v in ch(tr, "n") if t > t_w and v == code]
        if not g or not nch:
            probs.append(f"write {code}: no gate close or no n change")
            continue
        closed = [t for t, v in tr["closed"] if v == 1 and t > g[0]]
        if not closed or nch[0] < closed[0]:
            probs.append(f"write {code}: n changed before CLOSED")
        relock = [t for t in lk if t > nch[0]]
        if not relock:
            probs.append(f"write {code}: no lock at the new ratio")
    f = tr["final"]
    if f["n"] != 1:
        probs.append(f"final n {f['n']}, written 1")
    probs += band_ok(fig, 1, 1.0, f["band"], f["ic"])
    return result(tr, probs)


def check_refused(tr, case, fig):
    probs = []
    lk = rises(tr, "locked")
    if not lk:
        return result(tr, ["no lock"])
    t0 = lk[0]
    moved = [(t, nm, v) for t, nm, v in tr["out"] if t > t0 and nm in ("n", "band", "ic", "pre", "div_rst", "gate_en",
                                                                       "cp_en", "locked")]
    if moved:
        t, nm, v = moved[0]
        probs.append(f"{nm} -> {v} at {t * 1e6:.3f} us after a refused write")
    re = ch(tr, "ratio_error")
    if not re or re[0][1] != 1:
        probs.append("ratio_error not set")
    elif tr["final"]["ratio_error"] != 0:
        probs.append("ratio_error not cleared by the write of 1")
    return result(tr, probs)


def check_fb_stall_locked(tr, case, fig):
    probs = []
    lk = rises(tr, "locked")
    if not lk:
        return result(tr, ["no first lock"])
    t_stall = [t for t, w in tr["notes"] if w == "fb_stall"][0]
    fb_last = max(t for t in tr["fb"] if t <= t_stall)
    cut = [t for t in tr["kill"] if t > t_stall]
    extra = {}
    if not cut:
        probs.append("cp_en not cut")
    else:
        extra["cut_periods"] = (cut[0] - fb_last) / T
        if extra["cut_periods"] > 3:          # two REF events with no FB, through the synchroniser
            probs.append(f"cut {extra['cut_periods']:.2f} periods after the last FB")
        g = falls(tr, "gate_en", t_stall)
        if not g or g[0] > cut[0] + 1e-12:
            probs.append("gate_en did not fall with cp_en")
    if not rises(tr, "fb_lost", t_stall):
        probs.append("fb_lost not set")
    if not rises(tr, "pre", t_stall):
        probs.append("no Reset")
    if len(lk) < 2:
        probs.append("no relock after the divider's reset")
    return result(tr, probs, extra)


def check_fb_miscount(persistent):
    def check(tr, case, fig):
        probs = []
        lk = rises(tr, "locked")
        if not lk:
            return result(tr, ["no first lock"])
        t_bad = [t for t, w in tr["notes"] if w == "fb_miscount"][0]
        left = falls(tr, "locked", t_bad)
        if not left:
            probs.append("still locked with FB miscounting")
        elif left[0] - t_bad > (rules.M + 2 * rules.COUNT_TIMEOUT + 8) * T:
            probs.append(f"left Locked {(left[0] - t_bad) * 1e6:.2f} us after the miscount")
        if not rises(tr, "pre", t_bad):
            probs.append("no Reset")
        if persistent:
            # a divider that keeps miscounting is never left locked: every lock ends within one check
            for t in rises(tr, "locked", t_bad):
                f = falls(tr, "locked", t)
                if not f or f[0] - t > (2 * rules.M + 2 * rules.COUNT_TIMEOUT + 8) * T:
                    probs.append(f"locked at {t * 1e6:.2f} us with a miscounting divider and not left")
                    break
        elif len(lk) < 2:
            probs.append("no relock after the divider's reset")
        return result(tr, probs)
    return check


def check_fb_stall_acquire(tr, case, fig):
    probs = []
    t_stall = [t for t, w in tr["notes"] if w == "fb_stall"][0]
    if value_at(tr, "cp_en", t_stall) != 1 or value_at(tr, "locked", t_stall) != 0:
        probs.append("the stall did not fall in Acquire")
    fl = rises(tr, "fb_lost", t_stall)
    if not fl:
        probs.append("fb_lost not set")
    elif fl[0] - t_stall > (rules.FB_WATCHDOG + 6) * T:
        probs.append(f"fb_lost {(fl[0] - t_stall) / T:.1f} periods after the stall")
    if not rises(tr, "locked", t_stall):
        probs.append("no lock after the divider's reset")
    return result(tr, probs)


def check_timeout(tr, case, fig):
    probs = []
    if rises(tr, "locked"):
        probs.append("locked with the ring held off target")
    to = rises(tr, "timeout")
    acq = rises(tr, "cp_en")
    if not to:
        probs.append("no timeout")
    elif acq and abs(to[0] - acq[0] - rules.ACQUIRE_PERIODS * T) > 4 * T:
        probs.append(f"timeout {(to[0] - acq[0]) / T:.0f} periods after Acquire began")
    if to and not rises(tr, "pre", to[0]):
        probs.append("no Reset after the timeout")
    if rises(tr, "gate_en"):
        probs.append("gate opened")
    return result(tr, probs)


def check_no_band(tr, case, fig):
    probs = []
    if rises(tr, "locked") or rises(tr, "gate_en"):
        probs.append("locked or gate opened with no band holding the target")
    if not (rises(tr, "timeout") or rises(tr, "fb_lost")):
        probs.append("neither timeout nor fb_lost")
    b = [v for t, v in ch(tr, "band")]
    band, ic, counts, _, _ = expected_band_ic(fig, rules.RESET_N, case["ring_scale"])
    if band not in b:
        probs.append(f"band {band} (nearest, rules.py) never chosen")
    return result(tr, probs)


def check_sweep(n):
    def check(tr, case, fig):
        # the band and ic as set when the calibration ended (pre falls at Acquire)
        t_acq = falls(tr, "pre")
        if not t_acq:
            return result(tr, ["calibration did not end"])
        band = value_at(tr, "band", t_acq[0])
        ic = value_at(tr, "ic", t_acq[0])
        why = band_ok(fig, n, case["ring_scale"], band, ic)
        return result(tr, why, dict(band=band, ic=ic))
    return check


def check_jitter_lock(tr, case, fig):
    lk = event.lock_figures(tr)
    probs = []
    if not lk["locked"]:
        probs.append("no lock")
    else:
        if lk["lock_us"] > 30:
            probs.append(f"lock {lk['lock_us']:.2f} us")
        if falls(tr, "locked", lk["t_lock"]):
            probs.append("lock flag fell")
        if not lk["phase_err_max_ps_after_lock"] <= event.LOCK_WINDOW_PS:
            probs.append(f"phase error {lk['phase_err_max_ps_after_lock']:.1f} ps after the lock flag")
    return result(tr, probs, dict(pe_ps=lk["phase_err_max_ps_after_lock"]))


def check_nonint(tr, case, fig):
    probs = []
    if rises(tr, "locked") or rises(tr, "gate_en"):
        probs.append("locked with REF and FB at a non-integer ratio")
    if not rises(tr, "timeout"):
        probs.append("no timeout")
    t_acq = falls(tr, "pre")
    if t_acq and value_at(tr, "ic", t_acq[0]) != 7:
        probs.append("ic not 7 with no gain measured")
    return result(tr, probs)


# ---- the cases
def groups(nominal_fig):
    fig = nominal_fig()
    lock_t = 16.1e-6   # about the nominal lock at N = 20 (for fixed times): 16.12 us in the logic bench
                       # with SETTLE_PERIODS = 162 and PHI_WAIT = 56 (model/rules.py)
    cs = []
    cs.append((dict(name="reset", t_end=1.0e-6, seed=1), check_reset))
    for n in (16, 18, 20):
        c = event.lock_case(n, seed=1, t_end=32e-6)
        c["end_after_lock"] = 3e-6
        cs.append((c, check_lock(n)))
    # reference loss at 8 phases of the period, each back after 5 us (short)
    for k in range(8):
        c = dict(name=f"refloss_phase{k}", seed=10 + k, t_end=34e-6, ref_offset_s=3.3e-9 + k * 0.61e-9,
                 after_lock=[(2e-6 + k * T / 8 + 0.37e-9, "ref_stop"), (7e-6 + k * T / 8, "ref_start")])
        cs.append((c, check_refloss(5e-6)))
    # the same at N = 16, where CK/4 is slowest (200 MHz) and the flag latest
    # (the REF offset moves CK/4's phase against FB by about 0.6 ns a step: eight steps span a CK/4 period)
    for k in range(8):
        c = dict(name=f"refloss_N16_phase{k}", seed=40 + k, t_end=34e-6, ref_offset_s=3.3e-9 + k * 0.55e-9,
                 actions=[(RR + 0.2e-6, "write", 0, 0)],
                 after_lock=[(2e-6 + k * T / 8 + 0.37e-9, "ref_stop"), (7e-6 + k * T / 8, "ref_start")])
        cs.append((c, check_refloss(5e-6)))
    # long losses: 20 ms. Nominal leakage (the ring still runs, slower), and 20 nA (VCTRL leaks to 0
    # and the ring stops: the REF-domain watchdog must clear the ring domain and go to Reset)
    for name, leak, reset in (("refloss_20ms", None, False), ("refloss_20ms_ring_stops", -20e-9, True)):
        c = dict(name=name, seed=20, t_end=20e-3 + 90e-6,
                 after_lock=[(2e-6 + 0.3e-9, "ref_stop"), (3e-6, "skip", 20e-3), (3.2e-6, "ref_start")])
        if leak is not None:
            c["after_lock"].insert(0, (1.9e-6, "leak", leak))
        cs.append((c, check_refloss_long(reset)))
    # reference lost in Acquire (0.6 us before the nominal lock), back after 3 us
    cs.append((dict(name="refloss_acquire", seed=21, t_end=40e-6,
                    actions=[(lock_t - 0.6e-6, "ref_stop"), (lock_t + 2.4e-6, "ref_start")]), check_refloss_acquire))
    # ratio changes: 20 -> 16 -> 18, each written 1 us after a lock
    c = dict(name="ratio_change", seed=3, t_end=3 * 16e-6 + 8e-6,
             on_lock=[[(1e-6, "write", 0, 0)], [(1e-6, "write", 0, 1)], []])
    c["_writes"] = [(0, 1e-6, 0), (1, 1e-6, 1)]
    cs.append((c, check_ratio_change))
    # a second write while the first change is pending is refused; a write during the band search
    # restarts it at the new ratio
    cs.append((dict(name="ratio_busy", seed=14, t_end=2 * 16e-6 + 4e-6,
                    on_lock=[[(1e-6, "write", 0, 0), (1.1e-6, "write", 0, 1)]]), check_ratio_busy))
    cs.append((dict(name="ratio_during_search", seed=15, t_end=24e-6, actions=[(5e-6, "write", 0, 1)]),
               check_ratio_search))
    # refused ratios while locked: n = 3..7 and a write with bit 3 set; then ratio_error cleared
    acts = [(1e-6 + 0.2e-6 * i, "write", 0, v) for i, v in enumerate((3, 4, 5, 6, 7, 0x0A))]
    acts.append((2.6e-6, "write", 1, 0x10))
    cs.append((dict(name="ratio_refused", seed=4, t_end=lock_t + 6e-6, after_lock=acts), check_refused))
    # FB stopped in Locked (stalled divider), and in Acquire
    cs.append((dict(name="fb_stall_locked", seed=5, t_end=2 * lock_t + 8e-6, after_lock=[(1e-6 + 3.1e-9, "fb_stall")]),
               check_fb_stall_locked))
    cs.append((dict(name="fb_stall_acquire", seed=6, t_end=2 * lock_t + 6e-6,
                    actions=[(lock_t - 0.6e-6, "fb_stall")]), check_fb_stall_acquire))
    # FB miscounting in Locked: two extra input periods a cycle, until the divider's reset, and for good
    cs.append((dict(name="fb_miscount_locked", seed=7, t_end=2 * lock_t + 8e-6,
                    after_lock=[(1e-6, "fb_miscount", 2)]), check_fb_miscount(False)))
    cs.append((dict(name="fb_miscount_persistent", seed=8, t_end=2 * lock_t + 10e-6, persist_miscount=True,
                    after_lock=[(1e-6, "fb_miscount", 2)]), check_fb_miscount(True)))
    # Acquire timeout: the ring held at 1.03 GHz whatever VCTRL (it cannot lock)
    cs.append((dict(name="acquire_timeout", seed=9, t_end=36e-6, ring_fixed=1.03e9), check_timeout))
    # a calibration that cannot succeed: every band at half speed (the fastest reaches 0.93 GHz)
    cs.append((dict(name="no_band_holds_target", seed=11, t_end=36e-6, ring_scale=0.5), check_no_band))
    # the band search's target swept across a whole band step (8 % in 12 steps), N = 20 and N = 16
    for n, code in ((20, 2), (16, 0)):
        for j in range(12):
            s = 1.08 ** (j / 12)
            c = dict(name=f"band_sweep_N{n}_{j:02d}", seed=30 + j, t_end=lock_t - 0.3e-6, ring_scale=s,
                     actions=[] if code == rules.RESET_N else [(RR + 0.2e-6, "write", 0, code)])
            cs.append((c, check_sweep(code)))
    # REF with seeded jitter (10 ps rms) and 300 ppm off 50 MHz: locks and stays within 100 ps
    c = event.lock_case(20, seed=12, t_end=32e-6)
    c.update(name="ref_jitter_offset", ref_jitter_s=10e-12, ref_ppm=300.0, end_after_lock=4e-6)
    cs.append((c, check_jitter_lock))
    # REF and FB at a non-integer ratio, jittered: the ring held at 1.013 GHz; never locks, times out
    cs.append((dict(name="nonint_ratio_jitter", seed=13, t_end=36e-6, ring_fixed=1.013e9, ref_jitter_s=20e-12,
                    ref_ppm=-150.0), check_nonint))
    return [("all", fig, cs)]


def check_refloss_long(expect_reset):
    def check(tr, case, fig):
        probs = []
        if not rises(tr, "locked"):
            return result(tr, ["no first lock"])
        t_stop = [t for t, w in tr["notes"] if w == "ref_stop"][0]
        t_last, extra = refloss_common(tr, probs, t_stop)
        t_back = [t for t, w in tr["notes"] if w == "ref_start"][0]
        relock = rises(tr, "locked", t_back)
        if not relock:
            probs.append("no lock after REF returned")
        else:
            extra["relock_us"] = (relock[0] - t_back) * 1e6
            if extra["relock_us"] > 60:
                probs.append(f"relock {extra['relock_us']:.1f} us after REF returned")
        if expect_reset and not rises(tr, "pre", t_back):
            probs.append("no Reset after the ring stopped")
        return result(tr, probs, extra)
    return check


def check_refloss_acquire(tr, case, fig):
    probs = []
    t_stop = [t for t, w in tr["notes"] if w == "ref_stop"][0]
    if value_at(tr, "cp_en", t_stop) != 1 or value_at(tr, "locked", t_stop) != 0:
        return result(tr, ["the loss did not fall in Acquire"])
    refs = [t for t in tr["ref"] if t <= t_stop]
    t_last = refs[-1]
    extra = {}
    rl = rises(tr, "ref_lost", t_last)
    if not rl:
        probs.append("no ref_lost")
    else:
        # outside Locked FB is not aligned with REF: the bound is the rule's own, the flag before the
        # fourth FB rise after the last REF rise (refloss_periods, the specification's row, is Locked's)
        extra["acq_refloss_periods"] = (rl[0] - t_last) / T
        fb4 = [t for t in tr["fb"] if t > t_last][3:4]
        if fb4 and rl[0] > fb4[0]:
            probs.append(f"ref_lost {extra['acq_refloss_periods']:.2f} periods after the last REF edge, "
                         "after the fourth FB edge")
        cut = [t for t in tr["kill"] if t > t_last]
        if not cut or cut[0] > rl[0] + 1e-12:
            probs.append("cp_en not cut with ref_lost")
    t_back = [t for t, w in tr["notes"] if w == "ref_start"][0]
    if not rises(tr, "locked", t_back):
        probs.append("no lock after REF returned")
    if rises(tr, "pre", t_stop):
        probs.append("band search after a loss in Acquire")
    return result(tr, probs, extra)


def check_ratio_busy(tr, case, fig):
    probs = []
    lk = rises(tr, "locked")
    if len(lk) < 2:
        return result(tr, [f"{len(lk)} locks of 2"])
    f = tr["final"]
    if f["n"] != 0:
        probs.append(f"final n {f['n']}: the first write (0) should stand")
    if not rises(tr, "ratio_error", lk[0]):
        probs.append("the second write, made while the first was pending, did not set ratio_error")
    if [t for t, v in ch(tr, "n") if v == 1]:
        probs.append("the refused write changed n")
    probs += band_ok(fig, 0, 1.0, f["band"], f["ic"])
    return result(tr, probs)


def check_ratio_search(tr, case, fig):
    probs = []
    lk = rises(tr, "locked")
    if not lk:
        return result(tr, ["no lock"])
    nch = [t for t, v in ch(tr, "n") if v == 1]
    if not nch or nch[0] > lk[0]:
        probs.append("n not applied before the lock")
    f = tr["final"]
    probs += band_ok(fig, 1, 1.0, f["band"], f["ic"])
    return result(tr, probs)
