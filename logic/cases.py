"""The logic bench's cases and their checks (used by logic/bench.py).

Each case is a dict for model/event.py's simulate (t_end, actions at fixed times, after_lock actions
timed from the first lock flag, after_output actions timed from an output's change, stop_at_clean,
ring_scale, ring_fixed, ring_fixed_after_cal, leak_a, ref_jitter_s, ref_ppm); each check takes the
trace and returns (met, reason, extra figures). Every case also checks the invariants: no unknown (x
or z) output, read during reset and after every clock edge; while the gate is open (CLOSED low) none of
band, n, ic, pre, phi, div_rst changes and cp_en never rises; n changes only while div_rst holds the
divider; gate_en rises only with the lock flag; after gate_en falls, none of band, n, ic, pre, phi,
div_rst moves (nor cp_en rises) before CLOSED has risen and two REF rises have carried it through the
synchroniser; n changes only with div_rst high since an earlier REF edge (not on the edge that raises
it); ref_lost never rises less than 1.5 REF periods after a REF rise (no flag with REF running).
The band and code checks are exact: the band rules.py chooses from the integer counts the RTL can read
(each band's real count floored or ceiled: two bands only where a comparison is within one count), and
the code rules.py gives for the band the RTL chose (band_ok); band_check_known_answer runs that check
over all 64 (band, code) pairs at N = 16, 18, 20 and the sweep's scales and counts those it accepts.
Cases:
- reset (also the flow bench's, on the routed netlist: ports only): the release, gate_rst falling
  within 5 to 7 REF rises of rst_n's, band, n and ic at their reset values, and both registers read
  back over the bus at theirs;
- lock at N = 16, 18, 20;
- reference loss in Locked at 8 phases at each of N = 20, 16 and 18, REF back after 5 us: ref_lost
  within 4 REF periods, cp_en and gate_en cut before the next FB edge (the fast path's figures at
  each ratio), no band search; 20 ms losses (the ring running, slowed to 0.44 GHz, and stopped by
  20 nA of leakage), with neither a stalled divider nor a REF gap read from the slowed ring after the
  long loss;
- reference loss where FB is held: in Settle, in the band search, inside the count at PHI = 1 (0.2 us,
  and a single missing REF edge): ref_lost within 4 periods for a loss, then Reset (the reason read
  back), no band or ic from the count that spans the gap, and a lock with rules.py's band and ic;
- reference loss in Acquire at N = 20 and 16: ref_lost within 4 periods, cp_en cut at once, no band
  search, no lock flag before the wait for the reference and a new lock detector's run; and REF
  stopped in Acquire at three points of the lock detector's run near its end, back 3 us later: the
  lock flag must not show before the sequencer has gone through the wait for the reference;
- ratio changes 20 -> 16 -> 18, a write while one is pending, a write during the band search, refused
  writes;
- FB stopped in Locked and in Acquire; FB miscounting in Locked, once and for good;
- an Acquire timeout (the ring held off target from the end of the calibration); the ring held off
  target from the start (no gain measured: cal_error, no band holds the target);
- calibration that cannot succeed: a ring that never starts (cal_error, 4 attempts, the wait in Reset,
  then an accepted ratio write restarts it), every band too slow (cal_error, 4 attempts, the wait),
  no band holding the target at half speed; a pump code computed above 7 and clamped, whose fc is in
  range (locks), and one whose fc is not (cal_error);
- the band search's target swept across a band step in 12 steps at N = 20 and N = 16;
- REF jittered and off frequency; REF and FB at a non-integer ratio, jittered (the ring held from the
  start: cal_error; and from the end of the calibration: never locks, times out).
- a reference never started, stopped in Reset, and stopped 7 and 12 REF periods into Settle (before
  the ring domain's first used window): ref_lost within 4 periods (the power-on count), held until
  REF returns, then a lock and the sticky status bit read back;
- FB - REF at the logic's pins jittered by 3 ps rms about 0, +3, -3, +20 and -20 ps, 100 us each in
  lock at N = 16: no exit from Locked, no fb_lost;
- one and two REF edges skipped in Locked at three phases, N = 20 and 16: back to Acquire with the same
  band and ic, relock within 3 us of REF's return, the phase within 100 ps from the relock flag on, no
  ref_lost for one skipped edge;
- reference lost in Locked with DNL dead, N = 20, two phases: the DN-held guard alone cuts before the
  next FB edge.
The cases ring_held_off_target_start (the first Acquire timeout case's stimulus) and
no_band_holds_target kept their stimulus: since calibration checks the band's gain and reach, what
they must show is cal_error, not a timeout.
"""
import itertools
import math

import event
import rules

T = 20e-9
F_REF = 50e6
RR = event.RESET_RELEASE
DEFAULTS = dict(band=rules.RESET_BAND, n=rules.RESET_N, ic=rules.RESET_IC, div_rst=1, pre=1, phi=0, cp_en=0,
                lim=0, gate_en=0, gate_rst=1, locked=0, ref_lost=0, fb_lost=0, timeout=0, ratio_error=0,
                cal_error=0)
WHY = rules.WHY


def reads(tr, addr, after=0.0):
    """bus reads of addr at or after `after`: [(t, value)]"""
    return [(t, v) for t, a, v in tr.get("reads", []) if a == addr and t >= after]


def why_of(value):
    return None if value is None else (value >> 5) & 7


def cal_of(value):
    return None if value is None else (value >> 3) & 3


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
    # after gate_en falls, nothing else moves before CLOSED has risen and crossed into the REF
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
        # held by div_rst since an earlier REF edge, not set on the same one
        if value_at(tr, "div_rst", t - 1e-12) != 1:
            bad.append(f"n changed at {t * 1e6:.3f} us with the divider running (or on div_rst's own edge)")
    refs = tr["ref"]
    for t in rises(tr, "ref_lost"):
        before = [x for x in refs if x <= t]
        if before and t - before[-1] < 1.5 * T:
            bad.append(f"ref_lost rose at {t * 1e6:.3f} us, {(t - before[-1]) / T:.2f} REF periods after a REF edge")
            break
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


def _whole(c):
    """The integer counts the RTL can read for a real count c: CK/4 edges in a window of M REF periods,
    floor(c) or ceil(c) by the ring's phase (a band that does not run: nan, kept)."""
    return (c,) if not c == c else tuple(sorted({math.floor(c), math.ceil(c)}))


def band_choices(fig, n, scale=1.0):
    """The bands rules.py chooses from the integer counts the RTL can read at VPRE (each band's count
    floor or ceil of its real count): one band, or two where a comparison is within one count."""
    _, _, counts, _, _ = expected_band_ic(fig, n, scale)
    tc = rules.target_count(n)
    return {rules.choose_band(list(c), tc) for c in itertools.product(*(_whole(x) for x in counts))}


def ic_choices(fig, n, scale, band):
    """The codes rules.py gives from the integer counts the RTL can read for `band` at both preset levels."""
    vlo, vhi = fig["vpre"]
    ring = event.Ring(fig["band_curves"], fig["window"])
    c_lo, c_hi = (rules.count_of(scale * ring._freq(band, v)) for v in (vlo, vhi))
    return {rules.choose_ic_counts(a, b, n) for a in _whole(c_lo) for b in _whole(c_hi)}


def band_ok(fig, n, scale, got_band, got_ic):
    """The RTL's band and ic against rules.py, exactly: the band must be the one rules.py chooses from
    the integer counts the RTL can read (floor or ceil of each real count; two bands only where a
    comparison is within one count), and the code the one rules.py gives for the band the RTL chose."""
    why = []
    bands = band_choices(fig, n, scale)
    if got_band not in bands:
        why.append(f"band {got_band}, rules.py {sorted(bands)}")
    codes = ic_choices(fig, n, scale, got_band)
    if got_ic not in codes:
        why.append(f"ic {got_ic}, rules.py {sorted(codes)} for band {got_band}")
    return why


# ---- checks
def check_reset(tr, case, fig):
    """Reset and its release, on ports only (the flow bench runs it on the routed netlist): the state
    of Reset and Settle at the end, gate_rst falling within 5 to 7 REF rises of rst_n's release, band,
    n and ic at their reset values, and both registers read back over the bus at theirs."""
    probs = []
    f = tr["final"]
    if not (f["div_rst"] == 1 and f["pre"] == 1 and f["cp_en"] == 0 and f["gate_en"] == 0):
        probs.append("not in Reset or Settle")
    g = falls(tr, "gate_rst")
    if not g:
        probs.append("gate_rst never fell: Reset was not released")
    else:
        k = len([t for t in tr["ref"] if RR < t <= g[0] + 1e-12])
        if not 5 <= k <= 7:
            probs.append(f"gate_rst fell at REF rise {k} after the release, not 5 to 7")
    for name, want in (("band", rules.RESET_BAND), ("n", rules.RESET_N), ("ic", rules.RESET_IC)):
        if f[name] != want:
            probs.append(f"{name} {f[name]}, reset value {want}")
    for addr, want in ((0, rules.RESET_N), (1, rules.RESET_BAND << 5)):
        got = reads(tr, addr)
        if not got:
            probs.append(f"no bus read of address {addr}")
        elif got[-1][1] != want:
            probs.append(f"address {addr} read {got[-1][1]}, reset value {want}")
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


def flag_periods(tr, t_last, probs, extra, key, before=math.inf, none_msg="no ref_lost"):
    """ref_lost's rises after the last REF rise t_last (and not after `before`); the first one's time from
    t_last in REF periods goes in extra[key] (nan if none), with a problem if there is none or it came more
    than 4 periods after t_last. Returns those rises."""
    rl = [t for t in rises(tr, "ref_lost", t_last) if t <= before]
    if not rl:
        probs.append(none_msg)
        extra[key] = math.nan
    else:
        extra[key] = (rl[0] - t_last) / T
        if extra[key] > 4:
            probs.append(f"ref_lost {extra[key]:.2f} periods after the last REF edge")
    return rl


def refloss_common(tr, probs, t_stop, n=None):
    """ref_lost within 4 REF periods of the last REF rise; cp_en and gate_en cut before the next FB
    rise after the held DN began (the latest the cut may come); band and ic kept."""
    refs = [t for t in tr["ref"] if t <= t_stop]
    t_last = refs[-1]
    extra = {} if n is None else {"n": n}
    flag_periods(tr, t_last, probs, extra, "refloss_periods")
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


def check_refloss(back_s, expect_reset=False, n=20):
    def check(tr, case, fig):
        probs = []
        t_lock = rises(tr, "locked")
        if not t_lock:
            return result(tr, ["no first lock"])
        t_stop = [t for t, w in tr["notes"] if w == "ref_stop"][0]
        t_last, extra = refloss_common(tr, probs, t_stop, n)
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
    """No band holds the target: cal_error with that cause, the nearest band (rules.py) chosen on the
    way, never a lock or an open gate."""
    probs = []
    if rises(tr, "locked") or rises(tr, "gate_en"):
        probs.append("locked or gate opened with no band holding the target")
    if not rises(tr, "cal_error"):
        probs.append("no cal_error")
    got = reads(tr, 0)
    if not got or cal_of(got[-1][1]) != rules.CAL_NO_BAND:
        probs.append(f"cause {cal_of(got[-1][1]) if got else None} read, not {rules.CAL_NO_BAND} (no band holds the target)")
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
    if rises(tr, "cal_error"):
        probs.append("cal_error with the ring held only from the end of the calibration")
    return result(tr, probs)


# ---- the cases
def groups(nominal_fig):
    fig = nominal_fig()
    lock_t = 16.1e-6   # about the nominal lock at N = 20 (for fixed times): 16.16 us in the logic bench
                       # with SETTLE_PERIODS = 162, PHI_WAIT = 56 and K + LOCK_SYNC (model/rules.py)
    phi_count = (rules.PHI_WAIT + 1) * T   # from PHI's rise to the count at PHI = 1 opening
    cs = []
    cs.append((dict(name="reset", t_end=1.0e-6, seed=1, actions=[(0.5e-6, "read", 0), (0.7e-6, "read", 1)]),
               check_reset))
    for n in (16, 18, 20):
        c = event.lock_case(n, seed=1, t_end=32e-6)
        c["end_after_lock"] = 3e-6
        cs.append((c, check_lock(n)))
    # reference loss at 8 phases of the period, each back after 5 us (short); each run ends 4 us after
    # REF returns (the relock takes about 1.9 us: REF_BACK_PERIODS, Align and a lock detector's run)
    for k in range(8):
        c = dict(name=f"refloss_phase{k}", seed=10 + k, t_end=34e-6, ref_offset_s=3.3e-9 + k * 0.61e-9,
                 end_after_lock=11e-6,
                 after_lock=[(2e-6 + k * T / 8 + 0.37e-9, "ref_stop"), (7e-6 + k * T / 8, "ref_start")])
        cs.append((c, check_refloss(5e-6)))
    # the same at N = 16, where CK/4 is slowest (200 MHz) and the flag latest, and at N = 18
    # (the REF offset moves CK/4's phase against FB by about 0.6 ns a step: eight steps span a CK/4 period)
    for n, code, seed in ((16, 0, 40), (18, 1, 50)):
        for k in range(8):
            c = dict(name=f"refloss_N{n}_phase{k}", seed=seed + k, t_end=34e-6, ref_offset_s=3.3e-9 + k * 0.55e-9,
                     actions=[(RR + 0.2e-6, "write", 0, code)], end_after_lock=11e-6,
                     after_lock=[(2e-6 + k * T / 8 + 0.37e-9, "ref_stop"), (7e-6 + k * T / 8, "ref_start")])
            cs.append((c, check_refloss(5e-6, n=n)))
    # long losses: 20 ms. Nominal leakage (the ring still runs, slower), and 20 nA (VCTRL leaks to 0
    # and the ring stops: the REF-domain watchdog must clear the ring domain and go to Reset)
    for name, leak, reset in (("refloss_20ms", None, False), ("refloss_20ms_ring_stops", -20e-9, True)):
        c = dict(name=name, seed=20, t_end=20e-3 + 90e-6,
                 after_lock=[(2e-6 + 0.3e-9, "ref_stop"), (3e-6, "skip", 20e-3), (3.2e-6, "ref_start")])
        if leak is not None:
            c["after_lock"].insert(0, (1.9e-6, "leak", leak))
        cs.append((c, check_refloss_long(reset)))
    # a 20 ms loss that leaves the ring at 0.44 GHz (1.6 nA): REF back with FB far slower than REF, then
    # Acquire from the slowed ring, whose frequency rises fast: neither a stalled divider nor a missing
    # REF edge may be read from it (REF returns 7 ns a step later than the skip's end: at the fifth
    # step a ring-count rule without the two-FB condition took the rising ring for a REF gap)
    cs.append((dict(name="refloss_20ms_ring_slowed", seed=19, t_end=20e-3 + 40e-6,
                    after_lock=[(1.9e-6, "leak", -1.6e-9), (2e-6 + 0.3e-9, "ref_stop"), (3e-6, "skip", 20e-3),
                                (3.05e-6 + 20e-3 + 4 * 7e-9, "ref_start")]), check_refloss_long(False)))
    # reference lost where FB is held: in Settle (2 us after the release), in the band search (50 ns
    # after the first band change, inside BAND_WAIT), inside the count at PHI = 1 (0.2 us; and one REF
    # edge missing); each read back after the lock
    rd = [(0.3e-6, "read", 0)]
    cs.append((dict(name="refloss_settle", seed=22, t_end=24e-6, actions=[(RR + 2e-6 + 0.37e-9, "ref_stop"),
                                                                          (RR + 3e-6, "ref_start")],
                    after_lock=rd), check_refloss_held("settle")))
    cs.append((dict(name="refloss_search", seed=23, t_end=26e-6,
                    after_output=[("band", None, 0, [(50e-9, "ref_stop"), (2.05e-6, "ref_start")])],
                    after_lock=rd), check_refloss_held("search")))
    cs.append((dict(name="refloss_phi_count", seed=24, t_end=30e-6,
                    after_output=[("phi", 1, 0, [(phi_count + 20 * T, "ref_stop"), (phi_count + 30 * T, "ref_start")])],
                    after_lock=rd), check_refloss_held("phi count")))
    cs.append((dict(name="refloss_phi_count_edge", seed=25, t_end=30e-6,
                    after_output=[("phi", 1, 0, [(phi_count + 20 * T + 0.37e-9, "ref_stop"),
                                                 (phi_count + 22 * T, "ref_start")])],
                    after_lock=rd), check_refloss_held("phi count", long_loss=False)))
    # reference lost in Acquire (0.6 us before the nominal lock), back after 3 us
    cs.append((dict(name="refloss_acquire", seed=21, t_end=40e-6,
                    actions=[(lock_t - 0.6e-6, "ref_stop"), (lock_t + 2.4e-6, "ref_start")]), check_refloss_acquire))
    # the same at N = 16, where CK/4 is slowest and the held DN slows the ring's count most in periods
    cs.append((dict(name="refloss_acquire_N16", seed=27, t_end=40e-6,
                    actions=[(RR + 0.2e-6, "write", 0, 0), (lock_t - 0.6e-6, "ref_stop"), (lock_t + 2.4e-6, "ref_start")]),
               check_refloss_acquire))
    # REF back in Acquire near the lock count: stopped after the REF rise that ends `count` periods with
    # neither UPL nor DNL (the lock detector's run as the model sees it, two to three REF edges ahead of
    # the sequencer's count, which locks at K + LOCK_SYNC), back 3 us later
    for j in range(3):
        count = rules.K + rules.LOCK_SYNC - 1 + j
        cs.append((dict(name=f"refback_acquire_run{count}", seed=28 + j, t_end=28e-6, stop_at_clean=(count, 3e-6)),
                   check_back_near_lock))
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
    # Acquire timeout: the ring held at 1.03 GHz whatever VCTRL (it cannot lock) from the end of the
    # calibration; held so from the start, no gain is measured: cal_error (no band holds the target)
    cal_rd = [("cal_error", 1, 0, [(0.2e-6, "read", 0)])]
    cs.append((dict(name="acquire_timeout", seed=9, t_end=36e-6, ring_fixed_after_cal=1.03e9), check_timeout))
    cs.append((dict(name="ring_held_off_target_start", seed=9, t_end=36e-6, ring_fixed=1.03e9,
                    after_output=cal_rd), check_cal_fail(rules.CAL_NO_BAND, None)))
    # a calibration that cannot succeed: every band at half speed (the fastest reaches 0.93 GHz)
    cs.append((dict(name="no_band_holds_target", seed=11, t_end=36e-6, ring_scale=0.5, after_output=cal_rd),
               check_no_band))
    # every band too slow by a little (the fastest reaches 0.99 GHz at the window's top, 0.91 GHz at
    # the calibration's reach of 1.5 preset steps): four calibrations, then the wait in Reset
    cs.append((dict(name="every_band_too_slow", seed=16, t_end=57e-6, ring_scale=0.53,
                    actions=[(56e-6, "read", 0)]), check_cal_fail(rules.CAL_NO_BAND, 1 + rules.CAL_RETRIES)))
    # a ring that never starts: four calibrations, the wait in Reset, then an accepted ratio write (the
    # same n) clears cal_error and starts one more
    cs.append((dict(name="ring_never_starts", seed=17, t_end=17.5e-6, ring_fixed=0.0,
                    actions=[(15.5e-6, "read", 0), (16e-6, "write", 0, rules.RESET_N)]),
               check_cal_fail(rules.CAL_DEAD, 1 + rules.CAL_RETRIES, restart_write=True)))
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
    # REF and FB at a non-integer ratio, jittered: the ring held at 1.013 GHz from the end of the
    # calibration never locks and times out; held so from the start, no gain: cal_error
    cs.append((dict(name="nonint_ratio_jitter", seed=13, t_end=36e-6, ring_fixed_after_cal=1.013e9,
                    ref_jitter_s=20e-12, ref_ppm=-150.0), check_nonint))
    cs.append((dict(name="nonint_ratio_jitter_start", seed=13, t_end=36e-6, ring_fixed=1.013e9, ref_jitter_s=20e-12,
                    ref_ppm=-150.0, after_output=cal_rd), check_cal_fail(rules.CAL_NO_BAND, None)))
    # a reference absent at reset release, stopped in Reset (after the third REF rise of the release),
    # and stopped 7 and 12 REF periods into Settle (before the ring domain's first used window); each
    # back 1 us later, its lock and the status register read after
    rd1 = [(0.3e-6, "read", 1)]
    cs.append((dict(name="refloss_never_started", seed=60, t_end=24e-6, ref_off_at_start=True,
                    actions=[(RR + 1e-6, "ref_start")], after_lock=rd1, end_after_lock=0.6e-6),
               check_refloss_start("never")))
    cs.append((dict(name="refloss_reset", seed=61, t_end=24e-6,
                    actions=[(RR + 3.3e-9 + 2 * T + 0.37e-9, "ref_stop"), (RR + 1e-6, "ref_start")],
                    after_lock=rd1, end_after_lock=0.6e-6), check_refloss_start("reset")))
    for k in (7, 12):
        cs.append((dict(name=f"refloss_settle_{k}", seed=62 + k, t_end=25e-6,
                        after_output=[("gate_rst", 0, 0, [(k * T + 0.37e-9, "ref_stop"), (k * T + 1e-6, "ref_start")])],
                        after_lock=rd1, end_after_lock=0.6e-6), check_refloss_start("settle")))
    # FB - REF at the logic's pins about 0, +3, -3, +20 and -20 ps with 3 ps rms, 100 us each, locked at
    # N = 16 (one lock, the stretches one after another)
    cs.append((dict(name="fb_ref_skew", seed=70, t_end=540e-6, actions=[(RR + 0.2e-6, "write", 0, 0)],
                    fb_skew=[[0.5e-6 + 100e-6 * i, m] for i, m in enumerate((0.0, 3e-12, -3e-12, 20e-12, -20e-12))],
                    fb_skew_rms=3e-12, end_after_lock=501e-6), check_fb_skew))
    # one and two REF edges skipped in Locked, REF back on its grid, at three phases (as the reference-loss
    # cases move them), N = 20 and 16
    for n, code in ((20, 2), (16, 0)):
        for skipped in (1, 2):
            for k in (0, 3, 6):
                acts = [] if code == rules.RESET_N else [(RR + 0.2e-6, "write", 0, code)]
                cs.append((dict(name=f"skip{skipped}_N{n}_phase{k}", seed=80 + 10 * skipped + k, t_end=32e-6,
                                ref_offset_s=3.3e-9 + k * 0.55e-9, actions=acts, end_after_lock=6.5e-6,
                                after_lock=[(2e-6 + 0.6 * T, "ref_stop"), (2e-6 + (1 + skipped) * T, "ref_start")]),
                           check_skip(skipped)))
    # the DN-held guard alone (DNL dead), reference lost in Locked at N = 20, two phases
    for k in (0, 4):
        cs.append((dict(name=f"refloss_dn_guard_phase{k}", seed=90 + k, t_end=24e-6, dnl_off=True,
                        ref_offset_s=3.3e-9 + k * 0.61e-9, end_after_lock=3e-6,
                        after_lock=[(2e-6 + k * T / 8 + 0.37e-9, "ref_stop"), (2.5e-6, "ref_start")]),
                   check_dn_guard))
    out = [("all", fig, cs)]
    # the pump code computed out of range and clamped (mode 10, clamp first): bands whose gain is 1.0
    # of their frequency a volt (2.4 nominal) want code 9.6 at N = 20, clamped to 7, fc 0.80 of 2 MHz:
    # in range, so it locks; at 0.7 a volt fc is 0.56 of 2 MHz at code 7: cal_error
    for slope, name, check in ((1.0, "ic_clamped_fc_in_range", check_clamped_lock),
                               (0.7, "ic_clamped_fc_low", check_cal_fail(rules.CAL_FC, None))):
        f = nominal_fig()
        f["band_curves"] = [[(v, f0 / (1 + 2.4 * (v - 1.0)) * (1 + slope * (v - 1.0))) for v, f0 in curve]
                            for curve in f["band_curves"]]
        c = event.lock_case(20, seed=18, t_end=34e-6)
        c["name"] = name
        if check is check_clamped_lock:
            c["end_after_lock"] = 3e-6
        else:
            c.update(t_end=16e-6, after_output=cal_rd)
        out.append((name, f, [(c, check)]))
    return out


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
        if not expect_reset:
            # the ring ran on, slower: REF returning with FB slow must not read as a stalled divider
            if rises(tr, "fb_lost", t_stop):
                probs.append("fb_lost after the long loss (a stalled divider read from a slowed ring)")
            if rises(tr, "gate_rst", t_stop):
                probs.append("Reset after a long loss with the ring running")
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
    # flagged within 4 REF periods in every state (the reference-loss rule where FB is held)
    rl = flag_periods(tr, t_last, probs, extra, "acq_refloss_periods")
    if rl:
        fb4 = [t for t in tr["fb"] if t > t_last][3:4]
        if fb4 and rl[0] > fb4[0]:
            probs.append("ref_lost after the fourth FB edge after the last REF edge")
        cut = [t for t in tr["kill"] if t > t_last]
        if not cut or cut[0] > rl[0] + 1e-12:
            probs.append("cp_en not cut with ref_lost")
    t_back = [t for t, w in tr["notes"] if w == "ref_start"][0]
    relock = rises(tr, "locked", t_back)
    if not relock:
        probs.append("no lock after REF returned")
    elif relock[0] < t_back + (rules.REF_BACK_PERIODS + rules.K) * T:
        probs.append(f"lock flag {(relock[0] - t_back) * 1e6:.3f} us after REF returned, before the wait "
                     "for the reference and a lock detector's run")
    if [t for t in rises(tr, "locked", t_stop) if t < t_back + (rules.REF_BACK_PERIODS + rules.K) * T]:
        probs.append("the lock flag showed before the wait for the reference and a new run")
    if rises(tr, "pre", t_stop):
        probs.append("band search after a loss in Acquire")
    return result(tr, probs, extra)


def check_refloss_held(where, long_loss=True):
    """REF lost where FB is held (Settle, the band search, inside a count): ref_lost within 4 REF
    periods (a loss over 3.5 periods), then Reset when REF is back, with no band or ic from the count or
    wait the gap fell in, the reason read back (reference lost), and a lock with rules.py's band and ic."""
    def check(tr, case, fig):
        probs = []
        stops = [t for t, w in tr["notes"] if w == "ref_stop"]
        backs = [t for t, w in tr["notes"] if w == "ref_start"]
        if not stops or not backs:
            return result(tr, ["REF was not stopped and started"])
        t_stop, t_back = stops[0], backs[0]
        # the premise: the loss fell where the case says
        here = (value_at(tr, "gate_rst", t_stop) == 0 and value_at(tr, "pre", t_stop) == 1
                and value_at(tr, "cp_en", t_stop) == 0)
        bands = [t for t, v in ch(tr, "band") if t < t_stop]
        phi = value_at(tr, "phi", t_stop)
        if where == "settle":
            here = here and not bands and phi == 0
        elif where == "search":
            here = here and bool(bands) and phi == 0
        elif where == "phi count":
            here = here and phi == 1
        if not here:
            return result(tr, [f"the loss did not fall in {where}"])
        t_last = [t for t in tr["ref"] if t <= t_stop][-1]
        extra = {}
        if long_loss:
            flag_periods(tr, t_last, probs, extra, "held_refloss_periods", before=t_back,
                         none_msg="no ref_lost during the loss")
        # REF back: Reset (gate_rst) before band or ic moves
        t_rst = rises(tr, "gate_rst", t_stop)
        if not t_rst:
            probs.append("no Reset after REF returned")
        else:
            moved = [(t, nm, v) for t, nm, v in tr["out"] if t_stop < t < t_rst[0] and nm in ("band", "ic", "phi")]
            if moved:
                probs.append(f"{moved[0][1]} -> {moved[0][2]} at {moved[0][0] * 1e6:.3f} us from a count that "
                             "spans the gap")
        lk = rises(tr, "locked", t_back)
        if not lk:
            probs.append("no lock after REF returned")
        f = tr["final"]
        probs += band_ok(fig, rules.RESET_N, case.get("ring_scale", 1.0), f["band"], f["ic"])
        got = reads(tr, 0, lk[0] if lk else t_back)
        if not got:
            probs.append("no bus read after the lock")
        elif why_of(got[-1][1]) != WHY["ref_lost"]:
            probs.append(f"the last exit to Reset reads reason {why_of(got[-1][1])}, not {WHY['ref_lost']} "
                         "(reference lost)")
        return result(tr, probs, extra)
    return check


def check_back_near_lock(tr, case, fig):
    """REF stopped in Acquire near the end of the lock detector's run: no lock flag from the stop until
    the sequencer has waited for the reference and run the lock detector again (the REF domain sees
    the loss's flags only two REF edges after REF returns); ref_lost within 4 periods; a lock after."""
    probs = []
    stops = [t for t, w in tr["notes"] if w == "ref_stop"]
    if not stops:
        return result(tr, ["REF was never stopped (the lock detector's run never reached the count)"])
    t_stop = stops[0]
    if rises(tr, "locked", 0.0, t_stop + 1e-12):     # on the stop's own REF edge counts as before it
        return result(tr, ["the lock flag rose before the stop: the stop was not in Acquire"])
    t_back = [t for t, w in tr["notes"] if w == "ref_start"][0]
    t_last = [t for t in tr["ref"] if t <= t_stop][-1]
    extra = {}
    flag_periods(tr, t_last, probs, extra, "acq_refloss_periods")
    early = [t for t in rises(tr, "locked", t_stop) if t < t_back + (rules.REF_BACK_PERIODS + rules.K) * T]
    if early:
        probs.append(f"the lock flag showed {(early[0] - t_back) / T:.1f} REF periods after REF returned")
    g = [t for t in rises(tr, "gate_en", t_stop) if t < t_back + (rules.REF_BACK_PERIODS + rules.K) * T]
    if g:
        probs.append(f"gate_en rose {(g[0] - t_back) / T:.1f} REF periods after REF returned")
    if not rises(tr, "locked", t_back):
        probs.append("no lock after REF returned")
    if rises(tr, "pre", t_stop):
        probs.append("band search after a loss in Acquire")
    return result(tr, probs, extra)


def check_cal_fail(cause, attempts, restart_write=False):
    """A calibration that cannot succeed: cal_error with its cause read back, the reason 'calibration'
    for the exits to Reset, `attempts` calibrations (the first and CAL_RETRIES retries) and then a wait
    in Reset with the pump off and the gate shut; the pump and the gate never on. With restart_write,
    an accepted ratio write after the wait clears cal_error and starts one more attempt."""
    def check(tr, case, fig):
        probs = []
        if rises(tr, "cp_en") or rises(tr, "gate_en") or rises(tr, "locked"):
            probs.append("the pump, the gate or the lock flag came on")
        ce = rises(tr, "cal_error")
        if not ce:
            return result(tr, probs + ["no cal_error"])
        starts = falls(tr, "gate_rst")
        t_write = [t for t, w in tr["notes"] if w.startswith("write 0")]
        t_w = t_write[0] if restart_write and t_write else math.inf
        before = [t for t in starts if t < t_w]
        if attempts is not None and len(before) != attempts:
            probs.append(f"{len(before)} calibrations before the wait, not {attempts}")
        # the wait: Reset held, pump off, gate shut, from the last failure until the write (or the end)
        last_fail = [t for t, v in ch(tr, "gate_rst") if v == 1 and t < t_w]
        if attempts is not None and last_fail:
            t_end = min(t_w, tr["t_end"])
            wait = [(t, nm, v) for t, nm, v in tr["out"] if last_fail[-1] < t < t_end and nm in
                    ("gate_rst", "div_rst", "pre", "cp_en", "gate_en")]
            if wait:
                probs.append(f"{wait[0][1]} -> {wait[0][2]} at {wait[0][0] * 1e6:.3f} us during the wait in Reset")
            if t_end - last_fail[-1] < 2e-6:
                probs.append("the run ended before the wait could be seen")
        got = reads(tr, 0, ce[0])
        if restart_write:
            got = [r for r in got if r[0] < t_w]
        if not got:
            probs.append("no bus read after cal_error")
        else:
            v = got[-1][1]
            if cal_of(v) != cause:
                probs.append(f"cause {cal_of(v)} read, not {cause}")
            if why_of(v) != WHY["cal_error"]:
                probs.append(f"reason {why_of(v)} read, not {WHY['cal_error']} (calibration)")
        if restart_write:
            if not t_write:
                probs.append("the ratio write was not made")
            else:
                if value_at(tr, "cal_error", tr["t_end"]) != 0 and not [t for t, v in ch(tr, "cal_error")
                                                                       if v == 0 and t > t_w]:
                    probs.append("cal_error not cleared by the accepted ratio write")
                if not falls(tr, "gate_rst", t_w):
                    probs.append("no new calibration after the accepted ratio write")
        return result(tr, probs)
    return check


def check_clamped_lock(tr, case, fig):
    """A pump code computed out of range and clamped, whose fc is in range: no cal_error, the clamped
    code, a lock."""
    probs = []
    band, ic, counts, c_lo, c_hi = expected_band_ic(fig, rules.RESET_N)
    raw = math.floor(rules.ic_scale(rules.RESET_N) / (c_hi - c_lo) + 0.5) - rules.ICP_BASE
    if 0 <= raw <= 7:
        probs.append(f"the case's code {raw} is not out of range")
    if rises(tr, "cal_error"):
        probs.append("cal_error with fc in range at the clamped code")
    lk = event.lock_figures(tr)
    if not lk["locked"]:
        probs.append("no lock")
    f = tr["final"]
    probs += band_ok(fig, rules.RESET_N, 1.0, f["band"], f["ic"])
    return result(tr, probs, dict(lock_us=lk["lock_us"], pe_ps=lk["phase_err_max_ps_after_lock"]))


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


# ---- a reference absent at reset release, in Reset or early in Settle (the power-on count)
def check_refloss_start(where):
    """REF never started (from rst_n's release), stopped in Reset, or stopped in Settle before the ring
    domain's first used window: ref_lost within 4 REF periods of the last REF edge (of rst_n's release
    when REF never ran), held while REF is absent, cleared once it runs; then a lock with rules.py's band
    and ic, and the sticky ref_lost bit read back from register 1."""
    def check(tr, case, fig):
        probs = []
        backs = [t for t, w in tr["notes"] if w == "ref_start"]
        if not backs:
            return result(tr, ["REF was never started"])
        t_back = backs[0]
        if where == "never":
            if [t for t in tr["ref"] if t < t_back]:
                return result(tr, ["REF ran before it was started"])
            t_last = RR
        else:
            stops = [t for t, w in tr["notes"] if w == "ref_stop"]
            if not stops:
                return result(tr, ["REF was never stopped"])
            t_stop = stops[0]
            reset = value_at(tr, "gate_rst", t_stop) == 1
            settle = (not reset and value_at(tr, "pre", t_stop) == 1 and value_at(tr, "phi", t_stop) == 0
                      and not [t for t, v in ch(tr, "band") if t < t_stop])
            if (where == "reset" and not reset) or (where == "settle" and not settle):
                return result(tr, [f"the loss did not fall in {where}"])
            t_last = [t for t in tr["ref"] if t <= t_stop][-1]
        extra = {}
        rl = flag_periods(tr, t_last, probs, extra, "start_refloss_periods", before=t_back,
                          none_msg="no ref_lost while REF was absent")
        if rl:
            if falls(tr, "ref_lost", rl[0], t_back):
                probs.append("ref_lost fell while REF was still absent")
            if not falls(tr, "ref_lost", t_back, t_back + 4 * T):
                probs.append("ref_lost not cleared within 4 REF periods of REF's return")
        lk = rises(tr, "locked", t_back)
        if not lk:
            probs.append("no lock after REF returned")
        f = tr["final"]
        probs += band_ok(fig, rules.RESET_N, 1.0, f["band"], f["ic"])
        got = reads(tr, 1, lk[0] if lk else t_back)
        if not got:
            probs.append("no read of register 1 after the lock")
        elif not got[-1][1] & 2:
            probs.append("register 1 does not hold the sticky ref_lost bit")
        return result(tr, probs, extra)
    return check


# ---- FB against REF at the logic's pins, jittered about several means, for 100 us each
def check_fb_skew(tr, case, fig):
    """From the lock flag on, the logic's FB - REF about each mean of case['fb_skew'] with
    case['fb_skew_rms'] of jitter for 100 us each: the lock flag stays up, no fb_lost, no exit from
    Locked; each stretch's FB - REF at the pins (the loop's own phase error plus the added skew) has
    its mean within 1.5 ps of the stated one and an rms of 2.5 to 3.5 ps over at least 4950 FB rises."""
    probs = []
    lk = rises(tr, "locked")
    if not lk:
        return result(tr, ["no lock"])
    t0 = lk[0]
    for name in ("locked", "gate_en", "cp_en"):
        f = falls(tr, name, t0)
        if f:
            probs.append(f"{name} fell at {(f[0] - t0) * 1e6:.2f} us after the lock flag")
    if rises(tr, "fb_lost", t0):
        probs.append("fb_lost")
    if rises(tr, "pre", t0):
        probs.append("left Locked for Reset")
    ref = sorted(tr["ref"])
    import numpy as np
    r = np.array(ref)
    starts = sorted((t0 + a, m) for a, m in case["fb_skew"])
    extra = {}
    skew = tr["skew"]
    for i, (ts, m) in enumerate(starts):
        te = starts[i + 1][0] if i + 1 < len(starts) else tr["t_end"]
        d = []
        for t, x in skew:
            if ts <= t < te:
                k = int(np.argmin(np.abs(r - t)))
                d.append(t - r[k] + x)
        d = np.array(d) * 1e12
        key = f"{'m' if m < 0 else 'p'}{abs(m) * 1e12:.0f}"
        if d.size < 4950:
            probs.append(f"{d.size} FB rises at mean {m * 1e12:+.0f} ps, not 100 us")
            continue
        extra[f"skew_{key}_mean_ps"] = float(d.mean())
        extra[f"skew_{key}_rms_ps"] = float(d.std())
        if abs(d.mean() - m * 1e12) > 1.5 or not 2.5 <= d.std() <= 3.5:
            probs.append(f"FB - REF at the pins {d.mean():.2f} ps mean, {d.std():.2f} ps rms, stated "
                         f"{m * 1e12:+.0f} ps")
    return result(tr, probs, extra)


# ---- skipped REF edges in Locked
def check_skip(skipped):
    """One or two REF edges skipped in Locked (REF back on its grid): no band search and no Reset, band
    and ic kept, a lock flag within 3 us of REF's return and the phase within 100 ps from it on; a
    single skipped edge (a 2-period gap) raises no ref_lost."""
    def check(tr, case, fig):
        probs = []
        lk = rises(tr, "locked")
        if not lk:
            return result(tr, ["no first lock"])
        t_stop = [t for t, w in tr["notes"] if w == "ref_stop"][0]
        t_back = [t for t, w in tr["notes"] if w == "ref_start"][0]
        if value_at(tr, "locked", t_stop) != 1:
            return result(tr, ["the skip did not fall in Locked"])
        t_last = [t for t in tr["ref"] if t <= t_stop][-1]
        gap = ([t for t in tr["ref"] if t > t_last] or [math.inf])[0] - t_last
        if abs(gap - (skipped + 1) * T) > 1e-12:
            probs.append(f"REF's gap {gap / T:.3f} periods, not {skipped + 1}")
        extra = {}
        if rises(tr, "pre", t_stop) or rises(tr, "gate_rst", t_stop):
            probs.append("Reset and a band search after the skip")
        for name in ("band", "ic"):
            if value_at(tr, name, t_stop) != tr["final"][name]:
                probs.append(f"{name} moved after the skip")
        if skipped == 1 and rises(tr, "ref_lost", t_stop):
            probs.append("ref_lost for a single skipped edge")
        relock = rises(tr, "locked", t_back)
        if not relock:
            probs.append("no lock after REF returned")
        else:
            extra["skip_relock_us"] = (relock[0] - t_back) * 1e6
            if extra["skip_relock_us"] > 3:
                probs.append(f"relock {extra['skip_relock_us']:.2f} us after REF returned")
            pe = event.phase_errors(tr, relock[0])
            if pe:
                extra["skip_pe_ps"] = max(abs(e) for _, e in pe) * 1e12
                if extra["skip_pe_ps"] > event.LOCK_WINDOW_PS:
                    probs.append(f"phase error {extra['skip_pe_ps']:.1f} ps after the relock flag")
            if falls(tr, "locked", relock[0]):
                probs.append("the relock flag fell")
            if tr["t_end"] - relock[0] < 2e-6:
                probs.append("the run ended less than 2 us after the relock flag")
        return result(tr, probs, extra)
    return check


# ---- the fast path's second guard alone (DNL never rises)
def check_dn_guard(tr, case, fig):
    """Reference lost in Locked with the PFD side's DNL dead: the DN-held guard alone cuts cp_en and
    gate_en before the next FB edge; ref_lost within 4 periods; no band search."""
    probs = []
    if not rises(tr, "locked"):
        return result(tr, ["no first lock"])
    t_stop = [t for t, w in tr["notes"] if w == "ref_stop"][0]
    _, ex = refloss_common(tr, probs, t_stop)
    extra = {"refloss_periods": ex.get("refloss_periods", math.nan)}
    for a, b in (("cut_ns", "guard_cut_ns"), ("cut_margin_ns", "guard_cut_margin_ns")):
        if a in ex:
            extra[b] = ex[a]
    if rises(tr, "pre", t_stop):
        probs.append("band search after a short loss")
    return result(tr, probs, extra)


def band_check_known_answer(nominal_fig):
    """The band check against every (band, code) pair at the nominal figures, N = 16, 18, 20, and each
    band sweep's scale: it must accept only rules.py's band (two only where a comparison is within one
    count) with its code (two codes at most, where the code's own compare is within a count), so at most
    2 of the 64 pairs, 4 at a band tie. Returns (met, reason, figures)."""
    fig = nominal_fig()
    worst = 0
    probs = []
    scales = [1.0] + [1.08 ** (j / 12) for j in range(12)]
    for code in (0, 1, 2):
        for s in scales:
            ok = [(b, k) for b in range(8) for k in range(8) if not band_ok(fig, code, s, b, k)]
            bands = band_choices(fig, code, s)
            worst = max(worst, len(ok))
            if {b for b, _ in ok} != bands or len(ok) > 2 * len(bands):
                probs.append(f"N = {rules.ratio(code)}, scale {s:.4f}: {len(ok)} pairs pass ({ok[:4]})")
    return (not probs, "; ".join(probs[:3]), {"band_pairs_accepted_worst": float(worst)})
