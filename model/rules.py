"""The controller's arithmetic, as the RTL (logic/rtl) runs it, in plain Python.

Band search (the sequencer's mode 3):
    The ring's CK/4 is counted in the ring domain over M REF periods with VCTRL held at VPRE (PHI = 0):
        c = f_ring * M / (4 * F_REF),   target c_t = N * M / 4.
    A binary search on band[2:0], most significant bit first, starting from the reset band 4: a trial
    bit is kept when the trial band runs at or above the target (band 0 is the fastest, so a larger
    code is slower). It ends on the slowest band b that still reaches the target. Then the bands on
    both sides of the target, b and b + 1, are counted again and the one with the smaller error is
    kept (the faster one on a tie). A band that does not run counts 0 (nan or 0 here): it is never
    kept by the binary search and its error counts as the largest.
IC calibration:
    The chosen band is counted at VPRE = 10/18 VDD (PHI = 0, f_lo) and 11/18 VDD (PHI = 1, f_hi):
        Kvco = (f_hi - f_lo) / (1.8 V / 18)
        Icp_wanted = 2*pi * FC_TARGET * N / (Kvco * R_NOM)
        ic = clamp(round(Icp_wanted / ICP_UNIT) - ICP_BASE, 0, 7)      (round half up)
    In counts, Icp_wanted / ICP_UNIT = A_N / dc with dc = c_hi - c_lo and
        A_N = 2*pi * FC_TARGET * N * DV_PHI * M / (4 * F_REF * R_NOM * ICP_UNIT),
    so ic >= j exactly when dc <= floor(A_N / (j + 2.5)): the RTL compares dc with seven constants a
    ratio (IC_THRESHOLDS below). dc <= 0 (no gain measured) gives ic = 7.
Calibration that cannot succeed (mode 10), judged on the chosen band's two counts:
    the band holds the target when the target lies within HOLD_STEPS preset steps of VPRE on the
    band's line through its two counts: 2 * |c_lo - c_t| <= 3 * dc (HOLD_STEPS = 1.5);
    fc at the clamped code: fc / FC_TARGET = Icp(ic) * Kvco / (Icp_wanted * Kvco) = (ICP_BASE + ic) * dc / A_N,
    the calibration's own arithmetic (fc is proportional to Icp * Kvco, and Kvco to dc). Only a
    clamped code can leave 1 - FC_TOL .. 1 + FC_TOL (a rounded code stays within 1/(2 (ICP_BASE + ic))
    of 1), so fc is in range exactly when DC_LOW(n) <= dc <= DC_HIGH(n): the least and largest dc
    whose clamped code keeps fc / FC_TARGET within 1 -+ FC_TOL, found by trying every dc the count
    can give (dc_bounds below, which checks that the dc in range form one run); the RTL compares dc
    with these two constants a ratio. A ring that does not run at the end of Settle, or a chosen band
    that counts 0 at VPRE, is a dead ring. Each failed calibration goes to Reset; after CAL_RETRIES
    retries the sequencer waits in Reset with the pump off and the gate shut.
Reference loss where FB is held (mode 9), in the ring domain: its own CK/4 count over
RING_AVG_PERIODS REF periods, c7, gives the thresholds by shifts: the count since the last REF event,
started at SYNC_CK4 to stand for the cycles the REF edge spends in its toggle and synchroniser and the
flag's own flop, flags ref_lost when it passes c7 / 2 (3.5 REF periods) and a gap (a REF edge missing)
when it passes c7 / 4 + SYNC_CK4 - 1 (1.75 periods counted from the event). In Acquire and Locked a gap
also stops the pump; in Acquire, where the pump runs unlimited and the held DN slows the ring (so this
count and the FB rule lag), ref_lost follows a gap once the count passes c7 / 4 + c7 / 8 (2.625 periods).
Everything else the RTL needs is a count of periods, named below. `python3 model/rules.py --sv` writes
the SystemVerilog package logic/rtl/ctrl_pkg.sv from these numbers; the logic bench regenerates it
and fails when the committed file differs.
"""
import math
import sys

# ---- the loop's fixed figures (the pump's and filter's design values)
F_REF = 50e6            # reference, Hz
VDD_NOM = 1.8           # V; the preset levels are fractions of VDD (bias: VPRE)
VPRE_FRAC = (10 / 18, 11 / 18)   # VPRE at PHI = 0 and PHI = 1
DV_PHI = VDD_NOM / 18   # V, the step between the two preset levels as the Kvco estimate takes it
ICP_UNIT = 8e-6         # A, Icp(k) = ICP_UNIT * (ICP_BASE + k), k = ic = 0..7 (pump: IC2..IC0)
ICP_BASE = 3
R_NOM = 2500.0          # Ohm, the filter's design R (lpf: res_high_po 1.41 x 9.64 um); ICP_UNIT * R_NOM =
                        # VDD/90 at 1.8 V, as the pump's reference makes Icp * R at every corner
FC_TARGET = 2e6         # Hz, the loop bandwidth the calibration aims at
FC_TOL = 0.3            # fc must stay within FC_TARGET * (1 -+ FC_TOL) (the loop's budget)
HOLD_NUM, HOLD_DEN = 3, 2   # HOLD_STEPS = 1.5 preset steps (VDD/18) either side of VPRE: the narrowest
                        # VCTRL window measured, 0.80 to 1.11 V at ss and ss_cold (vco bench, CI check of
                        # 5ba298c), spans 1.58 steps below VPRE = 0.95 V and 1.68 above at 1.71 V
RATIO_CODES = (0, 1, 2)  # the register accepts n = 0..2 only: N = 16, 18, 20 (the output's range)
RESET_BAND = 4          # band in Reset (mode 1), and the binary search's first trial
RESET_N = 2             # n after power-on reset: N = 20, 1 GHz
RESET_IC = 2            # ic after power-on reset (40 uA, the first loop's code)

# ---- counts of REF periods (20 ns each) that the sequencer uses
RESET_PERIODS = 4       # Reset held at least this long (gate_rst high, divider reset, preset)
SETTLE_PERIODS = 162    # Settle (mode 2): the start-up bench's worst settle_periods (ss_cold, 2.149 us
                        # with 50 % margin; signoff sim ... startup, every corner)
BAND_WAIT = 8           # after a band switch, before counting (ring and regulator settle, 160 ns)
M = 64                  # count window: CK/4 counted over M REF periods (1.28 us, 320 counts at 1 GHz)
COUNT_TIMEOUT = 8       # the count's read handshake gives up after this (ring dead: count 0)
PHI_WAIT = 56           # after PHI changes VPRE by VDD/18, before counting: the start-up bench's worst
                        # phi_settle_us (ss_cold, 0.725 us) with 50 % margin
ALIGN_PERIODS = 2       # divider held in reset before Acquire, released on a REF edge
ACQUIRE_PERIODS = 1024  # Acquire bound (20.5 us); past it: timeout, back to Reset
K = 64                  # lock detector: K consecutive REF periods with neither UP nor DN over ~1 ns
CLOSED_TIMEOUT = 64     # wait for the gate's CLOSED at most this long, then timeout and Reset
REF_BACK_PERIODS = 16   # after a reference loss, REF must run this long before the pump runs again
FB_WATCHDOG = 8         # REF periods with no FB event (Acquire, Locked): fb_lost, Reset
RING_WATCHDOG = 16      # REF periods with no toggle of the ring-domain alive bit: ring dead, Reset
ALIVE_BITS = 5          # ring-domain alive counter: its top bit toggles every 16 CK/4 cycles
# ---- the ring domain (CK/4), acting only in Locked
DN_HELD_SAMPLES = 2     # DN high at two consecutive CK/4 samples (4 to 5 ns apart, about T/4): cut
REFLOSS_FB_EVENTS = 3   # FB events with no REF event between them: ref_lost (within 4 REF periods)
STALL_REF_EVENTS = 2    # REF events with no FB event between them: divider stalled, cut
# ---- frequency check of the divider (FB miscounting) from the same CK/4 count, outside the search
ACQ_TOL_SHIFT = 2       # Acquire: |c - c_t| > c_t / 4 is a miscounting or stalled divider
LOCK_TOL_SHIFT = 5      # Locked: |c - c_t| > c_t / 32 (3 %) is a miscounting divider
# ---- the lock detector in Acquire: K clean periods seen through the long-pulse flags' synchroniser,
# whose event reaches the sequencer two REF edges after its period, so the run is K + LOCK_SYNC
LOCK_SYNC = 2
# ---- calibration that cannot succeed (mode 10)
CAL_RETRIES = 3         # failed calibrations retried at most this often, then wait in Reset
# ---- reference loss by the ring's own count (mode 9), in the ring domain from Settle on
RING_AVG_PERIODS = 7    # the CK/4 count over 7 REF periods: its half is 3.5 periods, its quarter 1.75,
                        # its quarter and eighth 2.625 (Acquire, after a gap: the held DN slows the ring)
SYNC_CK4 = 4            # CK/4 cycles the count since the last REF event starts at: the REF edge's toggle
                        # and event_sync take 2 to 3, the flag's flop 1


def ratio(n):
    """N for the register's n (divider: N = 2 * (8 + n))."""
    return 2 * (8 + n)


def icp(k):
    """Pump current of code k, A."""
    return ICP_UNIT * (ICP_BASE + k)


def target_count(n):
    """CK/4 count over M REF periods when the ring runs at N * F_REF."""
    return ratio(n) * M // 4


def count_of(f_hz):
    """The CK/4 count over M REF periods of a ring at f_hz, as a real number (nan stays nan)."""
    return f_hz * M / (4 * F_REF)


def _sar(values, target):
    """Binary search from band 4 down the bits; values[b] >= target keeps the trial bit."""
    b = 0
    for bit in (4, 2, 1):
        trial = b | bit
        v = values[trial]
        if v == v and v >= target:      # nan or 0 (a band that does not run) reads as too slow
            b = trial
    return b


def _nearer(values, target, b):
    """The nearer of bands b and b + 1 to the target; the faster (b) on a tie."""
    def err(v):
        return abs(v - target) if v == v and v > 0 else math.inf
    if b < 7 and err(values[b + 1]) < err(values[b]):
        return b + 1
    return b


def choose_band(counts_or_freqs_at_vpre, target_hz):
    """Band the RTL chooses from eight frequencies (Hz, nan where a band does not run) at VPRE with the
    target in Hz, or from eight counts with the target count in place of target_hz."""
    return search_trace(counts_or_freqs_at_vpre, target_hz)[0]


def search_trace(counts_or_freqs_at_vpre, target_hz):
    """(chosen band, the binary search's band b): the nearer-band rule picks between b and b + 1."""
    values = [float(v) for v in counts_or_freqs_at_vpre]
    if len(values) != 8:
        raise ValueError("eight bands expected")
    b = _sar(values, target_hz)
    return _nearer(values, target_hz, b), b


def choose_ic(f_lo_hz, f_hi_hz, n):
    """IC code from the chosen band's frequencies at the two preset levels; n is the register code
    (0..7, N = ratio(n)), not N."""
    if not 0 <= int(n) <= 7:
        raise ValueError(f"n is the register code 0..7 (N = 2 * (8 + n)), not {n}")
    kvco = (f_hi_hz - f_lo_hz) / DV_PHI
    if not kvco > 0:
        return 7
    icp_wanted = 2 * math.pi * FC_TARGET * ratio(n) / (kvco * R_NOM)
    k = math.floor(icp_wanted / ICP_UNIT + 0.5) - ICP_BASE
    return min(max(k, 0), 7)


def ic_scale(n):
    """A_N: Icp_wanted / ICP_UNIT = A_N / (c_hi - c_lo) in counts."""
    return 2 * math.pi * FC_TARGET * ratio(n) * DV_PHI * M / (4 * F_REF * R_NOM * ICP_UNIT)


def ic_thresholds(n):
    """T_j, j = 1..7: ic >= j exactly when c_hi - c_lo <= T_j."""
    a = ic_scale(n)
    return [math.floor(a / (j + 2.5)) for j in range(1, 8)]


def choose_ic_counts(c_lo, c_hi, n):
    """The RTL's integer form of choose_ic."""
    dc = c_hi - c_lo
    if dc <= 0:
        return 7
    return sum(1 for t in ic_thresholds(n) if dc <= t)


def fc_ratio(ic, dc, n):
    """fc / FC_TARGET with pump code ic when the chosen band's counts differ by dc (counts)."""
    return (ICP_BASE + ic) * dc / ic_scale(n)


def dc_bounds(n):
    """(DC_LOW, DC_HIGH): the least and largest dc (counts, 1 .. 1023) whose code from
    choose_ic_counts, clamped to 0..7, keeps fc within FC_TARGET * (1 -+ FC_TOL); the dc in range
    must form one run."""
    ok = [dc for dc in range(1, 1024)
          if 1 - FC_TOL <= fc_ratio(choose_ic_counts(0, dc, n), dc, n) <= 1 + FC_TOL]
    if not ok or ok != list(range(ok[0], ok[-1] + 1)):
        raise ValueError(f"the dc that keep fc in range at n = {n} are not one run")
    return ok[0], ok[-1]


def holds_target(c_lo, c_hi, n):
    """The chosen band holds the target: it lies within HOLD_STEPS preset steps of VPRE on the band's
    line through its counts at the two preset levels."""
    dc = c_hi - c_lo
    return dc > 0 and HOLD_DEN * abs(c_lo - target_count(n)) <= HOLD_NUM * dc


def cal_cause(c_lo, c_hi, n):
    """0 when the calibration succeeds; else the cause the RTL reports (CAL_DEAD, CAL_NO_BAND, CAL_FC)."""
    if not c_lo > 0:
        return CAL_DEAD
    if not holds_target(c_lo, c_hi, n):
        return CAL_NO_BAND
    lo, hi = dc_bounds(n)
    if not lo <= c_hi - c_lo <= hi:
        return CAL_FC
    return 0


# causes of a failed calibration (register 0, bits 4:3) and reasons of an exit to Reset (bits 7:5)
CAL_DEAD, CAL_NO_BAND, CAL_FC = 1, 2, 3
WHY_NONE, WHY_RATIO, WHY_LOCK_LOST, WHY_FB_LOST, WHY_TIMEOUT, WHY_RING_DEAD, WHY_REF_LOST, WHY_CAL_ERROR = range(8)
WHY = dict(none=WHY_NONE, ratio=WHY_RATIO, lock_lost=WHY_LOCK_LOST, fb_lost=WHY_FB_LOST, timeout=WHY_TIMEOUT,
           ring_dead=WHY_RING_DEAD, ref_lost=WHY_REF_LOST, cal_error=WHY_CAL_ERROR)


def sv_package():
    """The SystemVerilog package with these numbers (written to logic/rtl/ctrl_pkg.sv)."""
    lines = [
        "// ctrl_pkg: the controller's constants. GENERATED by `python3 model/rules.py --sv` from",
        "// model/rules.py (the Python mirror of the controller's arithmetic): do not edit, regenerate.",
        "package ctrl_pkg;",
    ]
    ints = [("RESET_BAND", RESET_BAND), ("RESET_N", RESET_N), ("RESET_IC", RESET_IC),
            ("RESET_PERIODS", RESET_PERIODS), ("SETTLE_PERIODS", SETTLE_PERIODS), ("BAND_WAIT", BAND_WAIT),
            ("M", M), ("COUNT_TIMEOUT", COUNT_TIMEOUT), ("PHI_WAIT", PHI_WAIT), ("ALIGN_PERIODS", ALIGN_PERIODS),
            ("ACQUIRE_PERIODS", ACQUIRE_PERIODS), ("K", K), ("CLOSED_TIMEOUT", CLOSED_TIMEOUT),
            ("REF_BACK_PERIODS", REF_BACK_PERIODS), ("FB_WATCHDOG", FB_WATCHDOG),
            ("RING_WATCHDOG", RING_WATCHDOG), ("ALIVE_BITS", ALIVE_BITS),
            ("DN_HELD_SAMPLES", DN_HELD_SAMPLES), ("REFLOSS_FB_EVENTS", REFLOSS_FB_EVENTS),
            ("STALL_REF_EVENTS", STALL_REF_EVENTS), ("ACQ_TOL_SHIFT", ACQ_TOL_SHIFT),
            ("LOCK_TOL_SHIFT", LOCK_TOL_SHIFT), ("LOCK_SYNC", LOCK_SYNC), ("CAL_RETRIES", CAL_RETRIES),
            ("RING_AVG_PERIODS", RING_AVG_PERIODS), ("SYNC_CK4", SYNC_CK4), ("HOLD_NUM", HOLD_NUM),
            ("HOLD_DEN", HOLD_DEN), ("CAL_DEAD", CAL_DEAD), ("CAL_NO_BAND", CAL_NO_BAND), ("CAL_FC", CAL_FC)]
    ints += [(f"WHY_{k.upper()}", v) for k, v in WHY.items()]
    for name, value in ints:
        lines.append(f"  localparam int {name} = {value};")
    lines.append("  // CK/4 count over M REF periods at N * F_REF, by register code n (0, 1, 2; others read as 2)")
    lines.append("  function automatic logic [9:0] target_count(input logic [2:0] n);")
    lines.append("    case (n)")
    for n in RATIO_CODES[:-1]:
        lines.append(f"      3'd{n}: return 10'd{target_count(n)};")
    lines.append(f"      default: return 10'd{target_count(RATIO_CODES[-1])};")
    lines.append("    endcase")
    lines.append("  endfunction")
    lines.append("  // fc at the clamped code is in range exactly when DC_LOW(n) <= dc <= DC_HIGH(n) (dc_bounds)")
    for fname, idx in (("dc_low", 0), ("dc_high", 1)):
        lines.append(f"  function automatic logic [9:0] {fname}(input logic [2:0] n);")
        lines.append("    case (n)")
        for n in RATIO_CODES[:-1]:
            lines.append(f"      3'd{n}: return 10'd{dc_bounds(n)[idx]};")
        lines.append(f"      default: return 10'd{dc_bounds(RATIO_CODES[-1])[idx]};")
        lines.append("    endcase")
        lines.append("  endfunction")
    lines.append("  // IC code from dc = c_hi - c_lo (counts): ic >= j when dc <= floor(A_N / (j + 2.5)); dc <= 0 gives 7")
    lines.append("  function automatic logic [2:0] ic_of(input logic [2:0] n, input logic signed [11:0] dc);")
    lines.append("    logic [2:0] k;")
    lines.append("    k = 3'd0;")
    lines.append("    if (dc <= 0) return 3'd7;")
    lines.append("    case (n)")
    for i, n in enumerate(RATIO_CODES):
        label = f"3'd{n}" if i < len(RATIO_CODES) - 1 else "default"
        lines.append(f"      {label}: begin")
        for j, t in enumerate(ic_thresholds(n), start=1):
            lines.append(f"        if (dc <= 12'sd{t}) k = 3'd{j};")
        lines.append("      end")
    lines.append("    endcase")
    lines.append("    return k;")
    lines.append("  endfunction")
    lines.append("endpackage")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    if sys.argv[1:] == ["--sv"]:
        sys.stdout.write(sv_package())
    else:
        for n in RATIO_CODES:
            print(f"n = {n}: N = {ratio(n)}, target count {target_count(n)}, A_N = {ic_scale(n):.2f}, "
                  f"IC thresholds {ic_thresholds(n)}, fc in range for dc {dc_bounds(n)[0]} to {dc_bounds(n)[1]}")
