#!/usr/bin/env python3
"""The pump bench: phase detector, charge pump and loop filter with every other device on VCTRL, at one corner.

Run by signoff as a command bench (signoff sim signoff/unaring.toml pump --corner tt); it reads
$SIGNOFF_HEADER (the corner's models, .temp and vdd), $SIGNOFF_NETLIST (bias pfd cp lpf reg ring lvl)
and works in $SIGNOFF_DIR. Every block is on transistors and the pump's reference is the bias block's
own IBCP. Every simulation is in this run (benches share no results), in this order:

1. The ring (bands.sp, one run, a transient a band: bands0.raw to bands7.raw; points.sp): regulator + ring + restorer, every band
   at the design window's middle; the band nearest 1 GHz there at two VCTRL points 80 mV apart: its gain
   (Kvco, Hz/V at the ring's output), the VCTRL of 1 GHz and the ring's mean supply current there. The
   largest band current at the middle is the ring's load in 2 and 4.
2. DC (dc.sp): the filter's resistor as the kit gives it at this corner (lpf's own device line, 10 mV
   across it at 1 V); the pump's source and sink current at every code k = 0..7 with UP or DN held,
   VCTRL swept over 5 points across the design window 0.8 V .. VDD - 0.6 V; then EN low (UP and DN low,
   then both high) and VCTRL swept again, with the regulator's input and preset switch (a reg instance,
   PRE = 0) and the filter on the node: the current of the source that holds VCTRL is the whole node's
   leakage. The window (window.sp, restorer.sp), as the vco bench counts a point: a DC sweep of VCTRL
   across the design window in 10 mV steps, bias and regulator loaded by the ring's running current
   (the band current of 1 at the middle, going as VREG^3.5): the span around VPRE where VREG tracks
   VCTRL within 10 mV; then the restorer alone, driven 0 to VREG at 1 GHz at that span's floor and 25,
   50 and 100 mV above it: the floor is the least of these swings at which CK crosses 10 % and 90 % of
   VDD on every counted cycle.
3. The pump in the loop's place (tran.sp): REF and FB into the PFD, the pump at its largest code
   (k = 7, 80 uA at tt), the filter, a reg instance whose VREG carries the ring's measured current, and
   the transistor bias. VCTRL starts at the VCTRL of 1 GHz. First 3 REF periods with REF and FB edges
   together and LIM = 1 (lock); then, with LIM = 0, a 10 ns UP pulse and a 10 ns DN pulse; then, with
   LIM = 1, a held UP and a held DN of 6 ns each.
4. The charge per REF period against the REF - FB offset, LIM = 1, one PFD + pump (+ bias block) into
   VCTRL held by a source from the operating point on, a deck per code (k = 0 and 7) and VCTRL level:
   at VPRE (10/18 VDD, where the DC step's Icp is taken; gain_k0.sp, gain_k7.sp) REF and FB every 6 ns,
   a period at zero offset, then REF ahead of FB by 0, -100, -50, -25, +25, +50, +100 ps; at the window's
   floor and ceiling (null_lo_k0.sp ... null_hi_k7.sp) a period at zero offset, then -100, -40, +40 and
   +100 ps, and where that deck's null lies beyond 100 ps a second deck on its side (far_lo_k0.sp ...)
   at 125 to 350 ps, 25 ps apart. The charge each period into the source and its component at f_ref. At VPRE its slope (a line fitted over
   |offset| <= 50 ps and <= 100 ps) over the DC Icp of the same code is the PFD + pump gain per unit of
   Icp, the number that the loop model and the controller's calibration take as 1. At each of the six
   points (floor, VPRE, ceiling; codes 0 and 7) the line through the charges at the two neighbouring
   offsets that bracket zero charge (beyond the outermost, the outer two on that side) gives the null: the
   REF lead at which the net charge per period is zero, where the loop locks (its static offset); a
   charge that changes sign more than once along a point's leads fails the bench. The filter's
   impedance at f_ref at each level (zfilter.sp: an AC current into VCTRL with
   the filter, the pump's output, the regulator's input and its ring load) times the current's f_ref
   component with REF and FB together (the net charge per period left in, as in 3; at the floor and
   ceiling on the line through the two periods' components), as the 20 ns REF period repeats it,
   through Kvco, is that point's spur; the same at the null (where the net charge is zero) is printed
   beside it.
5. The limiter (limit.sp at code 7, limit_k0.sp at code 0): a PFD + pump with LIM = 1 and a twin with
   LIM = 0, each into VCTRL held at VPRE; a period at zero offset, then one side ahead of the other by
   each pair's one-sided time (UP ahead, then DN ahead; 6 ns a period), then at code 7 a held UP and a
   held DN (3 ns ahead, 8 ns periods); the charge of each period over the DC Icp. The held pulses give
   the cut's one-sided time; at code 7 the pairs and the held pulse show that the charge rises with the
   one-sided time up to the cut and stays there; at 0.15, 0.20 and 0.25 ns, each side, codes 0 and 7
   (twelve cases), the pair should pass whole.

Figures (each from the simulation named):
  ring_band0_ghz..7, ring_band, kvco_ghz_per_v, vctrl_1ghz_v, ring_ma, ring_mid_ma (1: the largest band
  current at the middle), r_filter_ohm (2), icp_ua_k0..k7 (2, mean of source and sink at VPRE),
  icpr_mv_k0..k7 (Icp * R), mismatch_pct (2, worst |Iup - Idn| / mean over the window and every code),
  leak_na (2, worst |I| over the window with EN low), window_reg_lo_v (2, the regulator's floor),
  window_lo_v and window_hi_v (2, the window: floor and ceiling), window_track_mv (2, worst |VREG -
  VCTRL| inside it), ripple_mv (3, peak to peak of VCTRL over the last 2 lock periods, its linear drift
  removed), ripple_fref_uv (3, the amplitude of VCTRL's component at f_ref over the same periods),
  drift_mv_per_us (3, that drift: the start from the operating point, not a figure of lock),
  spur_lock_dbc (3, 20 log10(beta / 2), beta = Kvco * V_ripple(f_ref) / f_ref, REF and FB together at
  code 7: the spur as this bench read it before the six points), z_tran_ohm (3, V over the pump
  current at f_ref there: a check of zfilter.sp's z_lock_ohm), dummy_dev_mv (3, worst |vd - VCTRL| over
  the 10 ns from each 10 ns pulse's first edge), dummy_end_mv (3, the same at its second edge, where the
  steered current comes back to vd), icp_tran_ua (3, the pump current in those pulses), limit_up_ns
  and limit_dn_ns (3, the pump's output charge in each held pulse over that current), lim_off_up_ns and
  lim_off_dn_ns (3, the same for the 10 ns pulses with LIM = 0: the limiter passes them whole),
  gain_ratio_50ps and gain_ratio_100ps (4, the slope at VPRE of every code over its Icp, the code
  farthest from 1), gain_ratio_50ps_kK and gain_ratio_100ps_kK (4, per code), gain_offset_ps (4, the
  zero-offset charge at VPRE of the worst code over its Icp), for each point (L = lo, pre, hi; K = 0,
  7): q0_L_kK_fc (the charge per period at zero offset, on the line at lo and hi), gain_L_kK (the line's
  slope over the DC Icp at that level), offset_L_kK_ps (the null, REF ahead of FB; negative: FB ahead),
  spur_L_kK_dbc (REF and FB together), spur_null_L_kK_dbc (at the null); z_lock_ohm, z_lo_ohm, z_hi_ohm (4, |Z| at f_ref at the VCTRL of 1 GHz, the floor and
  the ceiling); offset_worst_ps (the largest |null| of the six points), offset_worst_signed_ps,
  offset_worst_vctrl_v and offset_worst_code (where it is); spur_dbc (the largest spur of the six
  points, REF and FB together, Kvco the band's of 1), spur_worst_vctrl_v, spur_worst_code,
  spur_null_dbc (the largest at the nulls); q_up_<ps>ps_kK_ns,
  q_dn_<ps>ps_kK_ns (5, each pair's charge over Icp, LIM = 1), pass_<side>_<ps>ps_kK_pct (5, the LIM = 1
  pair's charge against the LIM = 0 twin's, less 1, in %), pass_up_pct and pass_dn_pct (the largest
  magnitude each side, sign kept), pass_pct (the largest magnitude of the twelve cases) and
  pass_worst_side (1 UP ahead, -1 DN ahead), pass_worst_ps, pass_worst_code (where it is); cut_up_ns and
  cut_dn_ns (5, the charge of a held one-sided pulse over Icp with LIM = 1 at code 7: the one-sided time
  at which each side is cut), cut_min_ns and cut_max_ns (the shorter and the longer of the two),
  cut_drop_ps (5, the largest fall of the code 7 LIM = 1 charge from one one-sided time to the next
  larger one, over Icp, either side: 0 when monotonic), offset_in_pass (1 if the worst null lies inside
  the held pulse's cut at code 7 and VPRE, cut_min_ns; 0: beyond it a pair is cut, the line's figure stands
  and fails pump_offset; the limiter can act at shorter one-sided times at the null's own level and code:
  at ss_cold, the ceiling, code 0, the match bench's charge rose 16 to 174 uA between the two leads 10 ps
  apart that bracket each sample's null, against icp_ua_k0 20.8 uA: match --corner ss_cold on 406d46d,
  pump --corner ss_cold on 0cb7a32);
  <deck>_cpu_s (each deck's ngspice CPU) and pump_cpu_s (every ngspice run).

The null's line: on each side of zero the charge is close to a line (gain_ratio_50ps against
gain_ratio_100ps), but it jumps at zero where the side ahead changes from DN to UP (their fixed
charges differ), so the null is read between neighbouring offsets on its own side; a null inside +-40 ps
is read across the jump (its figure then is within that span, and the row's 50 ps is judged right), one
beyond +-100 ps between two leads of the far deck 25 ps apart (where the limiter starts to act the charge
rises steeply, and the null is read within those 25 ps), one beyond +-350 ps is the outer line's
estimate, and fails the row either way. In 3, REF
and FB edges are together: the pump's net charge per period is left in, and the drift it causes is
removed before the Fourier component is taken. In lock the loop sits at the null, where the net
charge is zero and what is left at f_ref is the two sides' charges a little apart in time: the spur
there (spur_null_*) is the lock's own and reads lower (at ss_cold this bench read spur_hi_k7_dbc -38.553
and spur_null_hi_k7_dbc -55.314, spur_lock_dbc -46.002: signoff sim signoff/unaring.toml pump --corner
ss_cold on 0cb7a32; the match bench's closed loop at the ceiling, code 0, -62.541 to -59.199 dBc over its
8 samples: signoff sim signoff/unaring.toml match --corner ss_cold on 406d46d); spur_dbc keeps the net
charge in, the larger.
"""

import math
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rawfile  # noqa: E402
from spicerun import fail, need, kit_cells  # noqa: E402
from spicerun import ngspice as _ngspice  # noqa: E402

DECK_CPU = {}               # CPU seconds of each deck's ngspice run, printed as <deck>_cpu_s


def children_cpu():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def ngspice(deck, name, folder):
    """spicerun.ngspice, its CPU time kept under the deck's name."""
    before = children_cpu()
    log = _ngspice(deck, name, folder)
    DECK_CPU[name] = DECK_CPU.get(name, 0.0) + children_cpu() - before
    return log

F_REF = 50e6
F_TARGET = 1e9
WINDOW_FLOOR = 0.8          # the VCTRL window's nominal ends: 0.8 V to VDD - 0.6 V
CODES = range(8)            # IC code k: Icp = 8 uA * (3 + k) at tt
WINDOW_POINTS = 5           # VCTRL points across the window in the DC sweeps
LOCK_PERIODS = 3            # REF periods in lock; the last 2 give ripple, drift and the filter's impedance
RIPPLE_PERIODS = 2
TRAN_HELD = 6e-9            # the held UP and DN of the transient run (LIM = 1), each this long
RING_STOP = 45e-9           # ring runs: 45 ns, counted after 20 ns
RING_SETTLE = 20e-9
T0 = 5e-9                   # first REF edge
EDGE = 50e-12               # REF and FB rise and fall times
GAIN_CODES = (0, 7)         # pump codes of the gain run: both ends of the range (icp_ua_k0 24.2 and icp_ua_k7
                            # 80.5 uA at tt: signoff sim signoff/unaring.toml pump --corner tt on 0cb7a32); the
                            # codes between are not run in the offset decks
GAIN_PERIOD = 6e-9          # REF period of the offset decks: each period's charge is read from 1.5 ns before its REF edge
GAIN_WARM = 1               # a period at zero offset first (the replica and the dummy node settle)
GAIN_OFFSETS = (0.0, -100e-12, -50e-12, -25e-12, 25e-12, 50e-12, 100e-12)   # REF ahead of FB by this
LIMIT_CODE = 7              # the code of the cut's run (held pulses, cut_min_ns, cut_max_ns): the largest Icp; the
                            # pairs run at codes 0 and 7 (PASS_CODES), where the limiter's pass differs
LIMIT_OFFSETS = (150e-12, 200e-12, 250e-12)   # one side ahead by this (code 7 and code 0)
LIMIT_HELD = 3e-9           # a held one-sided pulse, in an 8 ns period; its recovery reaches into the next period,
                            # so the held pulses come last (limit_step)
LIMIT_PERIOD = 6e-9         # a pair's period in the limiter run (a held pulse's: LIMIT_HELD_PERIOD)
LIMIT_HELD_PERIOD = 8e-9
PASS_OFFSETS = (150e-12, 200e-12, 250e-12)   # the pairs that must pass whole, each side, codes PASS_CODES: a
                            # locked pulse's one-sided time after a 100 ps step, its overshoot and the static
                            # offset reach 0.15 to 0.2 ns (shared design review, R4-A2); the limiter is to pass
                            # 0.25 ns whole
PASS_CODES = (0, 7)
FAR_OFFSETS = tuple(x * 1e-12 for x in range(125, 351, 25))   # the far deck's leads on the null's side, when the
                            # null deck's null lies beyond its outer lead: where the limiter starts to act the
                            # charge's slope grows, and the outer line misreads the null (at ss_cold, ceiling,
                            # code 0, 221.95 ps on the line against 262.00 ps between far leads, slope 2.32 times
                            # Icp there; at ff_hot, floor, code 0, -227.19 against -192.16 ps, slope 2.86: signoff
                            # sim signoff/unaring.toml pump --corner C on 0cb7a32 and on 95385ba)
NULL_OFFSETS = (-100e-12, -40e-12, 40e-12, 100e-12)   # REF leads at the window's floor and ceiling: the null on the
                            # line through the two that bracket it (or the two on its side beyond them). The
                            # charge jumps between FB ahead and REF ahead (UP's and DN's fixed charges differ),
                            # so a line across zero reads a far null short: at ss_cold, the ceiling, code 0, the
                            # match bench's line through -50 and +50 ps read 144.5 to 197.6 ps over its 8
                            # samples where its bracketed nulls lie at 240.3 to 302.0 ps (signoff sim
                            # signoff/unaring.toml match --corner ss_cold on 406d46d)
NULL_T_REF = 1 / F_REF      # the loop's REF period, for the charge's component at f_ref in lock
TRACK_MV = 10.0             # the window: VREG within 10 mV of VCTRL (as the vco bench counts a point)
TRACK_STEP = 0.01           # the window's DC sweep step (V)
RING_LAW = 3.5              # the ring's running current goes about as VREG^3.5 (vco bench's start load)
RESTORER_STEPS = (0.0, 0.025, 0.05, 0.1)   # the restorer's run: swings this far above the regulator's floor
RESTORER_STOP = 10e-9       # its run, 1 GHz, counted over the last RESTORER_COUNT
RESTORER_COUNT = 5e-9


def filter_resistor(netlist):
    """The device line of the filter's resistor inside the lpf subcircuit (the one from VCTRL)."""
    body = re.search(r"^\.subckt\s+lpf\b.*?^\.ends", netlist, re.S | re.M | re.I)
    if not body:
        fail("the netlist has no lpf subcircuit")
    line = re.search(r"^x\S*\s+vctrl\s+(\S+)\s+vss\s+(sky130_fd_pr__res_high_po\S*)\s+(.*)$", body[0], re.M | re.I)
    if not line:
        fail("lpf has no res_high_po from VCTRL")
    return line[2], line[3].split(";")[0].strip()


def table(log, name):
    """Values of a vector printed by ngspice's print command (one 'index value' line each)."""
    block = re.search(rf"^Index\s+\S+\s+{re.escape(name)}\s*\n-+\n(.*?)(?:\n\s*\n|\Z)", log, re.S | re.M | re.I)
    if not block:
        fail(f"no printed vector {name}")
    return np.array([float(line.split()[2]) for line in block[1].strip().split("\n") if line.strip()[:1].isdigit()])


def ring_load(i_mid, v_mid):
    """A B-source drawing the ring's running current from VREG: i_mid at v_mid, going as VREG^RING_LAW."""
    return f"Bring vreg 0 I = {i_mid:.6g} * pow(max(v(vreg), 1e-3) / {v_mid:.5f}, {RING_LAW})"


def dc_step(folder, preamble, vdd, netlist):
    """Filter R, Icp per code across the window, mismatch, and the node's leakage with EN low."""
    model, params = filter_resistor(netlist)
    top = vdd - 0.6
    step = (top - WINDOW_FLOOR) / (WINDOW_POINTS - 1)
    points = WINDOW_FLOOR + step * np.arange(WINDOW_POINTS)
    sweep = f"dc vc {WINDOW_FLOOR} {top + step / 10:.5f} {step:.5f}"
    lines = [preamble, "Vdd vdd 0 {vdd}",
             "Xb vdd 0 ibcp ibreg vpre 0 bias",
             "Vup up 0 0", "Vupb upb 0 {vdd}", "Vdn dn 0 0", "Vdnb dnb 0 {vdd}", "Ven en 0 {vdd}", "Vlim lim 0 0",
             "Vi0 i0 0 0", "Vi1 i1 0 0", "Vi2 i2 0 0", "Vc vc 0 1.0", "Vpre pre 0 0",
             "Xcp up upb dn dnb en lim i0 i1 i2 ibcp vc vdd 0 cp",
             "Xlpf vc 0 lpf",
             "Xreg vc vreg pre vpre ibreg vdd 0 reg", "Iring vreg 0 0.5m",
             f"Xrm ra rb 0 {model} {params}", "Vra ra 0 1.0", "Vrb rb 0 0.99",
             ".control", "set num_threads=1", "op", "print -i(vrb)*1e9 > r.txt",
             "let rfilt = 0.01 / i(vrb)", "print rfilt"]
    names = []
    for k in CODES:
        bits = [(k >> b) & 1 for b in range(3)]
        lines += [f"alter vi{b} dc={vdd * bits[b]:g}" for b in range(3)]
        lines += ["alter vup dc={0}".format(vdd), "alter vupb dc=0", "alter vdn dc=0", "alter vdnb dc={0}".format(vdd),
                  sweep, f"let iup{k} = i(vc)", f"print iup{k}",
                  "alter vup dc=0", "alter vupb dc={0}".format(vdd), "alter vdn dc={0}".format(vdd), "alter vdnb dc=0",
                  sweep, f"let idn{k} = -i(vc)", f"print idn{k}"]
        names += [f"iup{k}", f"idn{k}"]
    lines += ["alter vdn dc=0", "alter vdnb dc={0}".format(vdd), "alter ven dc=0", sweep,
              "let leak = i(vc)", "print leak",
              "alter vup dc={0}".format(vdd), "alter vupb dc=0", "alter vdn dc={0}".format(vdd), "alter vdnb dc=0", sweep,
              "let leakud = i(vc)", "print leakud", ".endc", ".end"]
    deck = "\n".join(lines).replace("{vdd}", f"{vdd:g}")
    log = ngspice(deck, "dc", folder)
    rfilt = re.search(r"^rfilt\s*=\s*(\S+)", log, re.M)
    if not rfilt:
        fail("dc.sp gave no filter resistance")
    values = {name: table(log, name) for name in names + ["leak", "leakud"]}
    for name, wave in values.items():
        if wave.size != points.size:
            fail(f"dc.sp: {name} has {wave.size} points, {points.size} expected")
    return float(rfilt[1]), points, values


def window_step(folder, preamble, vdd, load):
    """The regulator's tracking across the design window (window.sp): bias and regulator, PRE = 0, the
    ring's running current (load: (A, V)) drawn from VREG, VCTRL swept from 0.8 V to VDD - 0.6 V in
    TRACK_STEP: (VCTRL levels, VREG - VCTRL). A deck of its own, so that the ring's current law (a B source)
    stays out of dc.sp's sweeps (window_cpu_s 2.0 to 4.2 s over the five corners: signoff sim
    signoff/unaring.toml pump --corner C on 0cb7a32)."""
    top = vdd - 0.6
    lines = [preamble, f"Vdd vdd 0 {vdd:g}", "Xb vdd 0 ibcp ibreg vpre 0 bias", "Vibcp ibcp 0 0.9",
             f"Vc vc 0 {vdd * 10 / 18:.4f}", "Vpre pre 0 0", "Xreg vc vreg pre vpre ibreg vdd 0 reg", ring_load(*load),
             ".control", "set num_threads=1", f"dc vc {WINDOW_FLOOR} {top + TRACK_STEP / 10:.5f} {TRACK_STEP}",
             "let track = v(vreg) - v(vc)", "print track", ".endc", ".end"]
    log = ngspice("\n".join(lines), "window", folder)
    track = table(log, "track")
    if track.size != int(round((top - WINDOW_FLOOR) / TRACK_STEP)) + 1:
        fail(f"window.sp: the tracking sweep has {track.size} points")
    return WINDOW_FLOOR + TRACK_STEP * np.arange(track.size), track


def regulator_window(vdd, levels, track):
    """The span of the design window (0.8 V to VDD - 0.6 V) around VPRE in which VREG tracks VCTRL within
    TRACK_MV: (floor, ceiling, worst |VREG - VCTRL| inside it in mV)."""
    vpre = vdd * 10 / 18
    good = np.abs(track) * 1e3 <= TRACK_MV
    mid = int(np.argmin(np.abs(levels - vpre)))
    if not good[mid]:
        fail(f"the regulator does not track VCTRL within {TRACK_MV:g} mV at VPRE ({track[mid] * 1e3:.1f} mV)")
    lo = hi = mid
    while lo > 0 and good[lo - 1]:
        lo -= 1
    while hi < levels.size - 1 and good[hi + 1]:
        hi += 1
    return float(levels[lo]), float(levels[hi]), float(np.max(np.abs(track[lo:hi + 1]))) * 1e3


def restorer_floor(folder, preamble, vdd, floor):
    """The restorer (lvl) driven as the ring drives it, 0 to VREG at 1 GHz, at swings RESTORER_STEPS above
    the regulator's floor, one copy each in one short run (restorer.sp): the least swing at which CK
    crosses 10 % and 90 % of VDD on every cycle of the count. None if no copy toggles."""
    swings = [floor + step for step in RESTORER_STEPS]
    lines = [preamble, f"Vdd vdd 0 {vdd:g}"]
    for j, swing in enumerate(swings):
        lines += [f"Vin{j} in{j} 0 pulse(0 {swing:.4f} 0.2n 100p 100p 0.4n 1n)",
                  f"Xlvl{j} in{j} ck{j} ckb{j} vdd 0 lvl", f"Cck{j} ck{j} 0 26f", f"Cckb{j} ckb{j} 0 10f"]
    probes = " ".join(f"v(ck{j})" for j in range(len(swings)))
    lines += [".option method=trap", f".save {probes}", ".control", "set num_threads=1", "set filetype=binary",
              f"tran 10p {RESTORER_STOP + 7e-12:.6g} 0 9.7p", f"write restorer.raw {probes}", ".endc", ".end"]
    ngspice("\n".join(lines), "restorer", folder)
    wave = rawfile.read(folder / "restorer.raw")
    time = wave["time"]
    late = time >= RESTORER_STOP - RESTORER_COUNT
    for j, swing in enumerate(swings):
        ck = wave[f"v(ck{j})"]
        rises = rawfile.crossings(time, ck, vdd / 2)
        rises = rises[rises >= RESTORER_STOP - RESTORER_COUNT]
        if rises.size < RESTORER_COUNT * 1e9 - 1:
            continue
        full = all(seg.size and seg.min() < 0.1 * vdd and seg.max() > 0.9 * vdd
                   for seg in (ck[(time >= a) & (time <= b)] for a, b in zip(rises[:-1], rises[1:])))
        if full and np.any(late):
            return swing
    return None


def filter_impedance(folder, preamble, vdd, levels, load):
    """|Z| of everything on VCTRL at f_ref (filter, the pump's output with both sides off, code 7, the
    regulator's input with its ring load) at each VCTRL level: an AC current into VCTRL, its DC level
    set through a 1 MH inductor (zfilter.sp)."""
    lines = [preamble, f"Vdd vdd 0 {vdd:g}",
             "Xb vdd 0 ibcp ibreg vpre 0 bias",
             "Vup up 0 0", f"Vupb upb 0 {vdd:g}", "Vdn dn 0 0", f"Vdnb dnb 0 {vdd:g}", f"Ven en 0 {vdd:g}",
             f"Vlim lim 0 {vdd:g}", *(f"Vi{b} i{b} 0 {vdd:g}" for b in range(3)),
             "Xcp up upb dn dnb en lim i0 i1 i2 ibcp vctrl vdd 0 cp",
             "Xlpf vctrl 0 lpf", "Vpre pre 0 0",
             "Xreg vctrl vreg pre vpre ibreg vdd 0 reg", ring_load(*load),
             f"Vset vs 0 {levels[0]:.5f}", "Lset vs vctrl 1e6", "Iac 0 vctrl dc 0 ac 1",
             ".control", "set num_threads=1"]
    for j, level in enumerate(levels):
        lines += [f"alter vset dc={level:.5f}", f"ac lin 1 {F_REF:g} {F_REF:g}",
                  f"let z{j} = mag(v(vctrl))", f"print z{j}"]
    lines += [".endc", ".end"]
    log = ngspice("\n".join(lines), "zfilter", folder)
    out = []
    for j in range(len(levels)):
        found = re.search(rf"^z{j}\s*=\s*(\S+)", log, re.M)
        if not found:
            fail(f"zfilter.sp gave no impedance at {levels[j]:.3f} V")
        out.append(float(found[1]))
    return out


def ring_run(folder, preamble, vdd, name, cases, bands=None):
    """Regulator + ring + restorer, one copy a case (band, VCTRL), each from an ideal VCTRL and a 10 uA
    bias sink: the counted frequency at CK and the ring's mean supply current of each case. With bands (one
    case), one transient a band in this one run, the band's bits altered between them (name0.raw ...): the
    frequency and current of each band."""
    lines = [preamble, f"Vdd vdd 0 {vdd:g}", "Vlo lo 0 0", "Vpre vpre 0 1.0"]
    for k, (band, volts) in enumerate(cases):
        lines += [*(f"Vb{k}_{bit} b{k}_{bit} 0 {vdd * ((band >> bit) & 1):g}" for bit in range(3)),
                  f"Vc{k} vc{k} 0 {volts:.4f}", f"Iib{k} ib{k} 0 10u",
                  f"Xreg{k} vc{k} vreg{k} lo vpre ib{k} vdd 0 reg",
                  f"Vm{k} vreg{k} vr{k} 0",
                  f"Xring{k} vr{k} ro{k} b{k}_0 b{k}_1 b{k}_2 0 ring",
                  f"Xlvl{k} ro{k} ck{k} ckb{k} vdd 0 lvl",
                  f"Cck{k} ck{k} 0 25f", f"Cckb{k} ckb{k} 0 25f"]
    lines.append(".ic " + " ".join(f"v(ro{k})=0 v(vreg{k})={v:.4f}" for k, (_, v) in enumerate(cases)))
    probes = " ".join(f"v(ck{k}) i(vm{k})" for k in range(len(cases)))
    lines += [".option method=trap", f".save {probes}", ".control", "set num_threads=1", "set filetype=binary"]
    runs = [name] if bands is None else [f"{name}{band}" for band in bands]
    for j, run in enumerate(runs):
        if bands is not None:
            lines += [f"alter vb0_{bit} dc={vdd * ((bands[j] >> bit) & 1):g}" for bit in range(3)]
        lines += [f"tran 20p {RING_STOP + 13e-12:.6g} 0 19.7p", f"write {run}.raw {probes}"]
    lines += [".endc", ".end"]
    ngspice("\n".join(lines), name, folder)
    freq, current = [], []
    for run in runs:
        wave = rawfile.read(folder / f"{run}.raw")
        time = wave["time"]
        late = time >= RING_SETTLE
        for k in range(len(cases)):
            rises = rawfile.crossings(time, wave[f"v(ck{k})"], vdd / 2)
            rises = rises[rises >= RING_SETTLE]
            freq.append((rises.size - 1) / (rises[-1] - rises[0]) if rises.size >= 10 else math.nan)
            current.append(float(integral(time[late], wave[f"i(vm{k})"][late])) / (time[-1] - RING_SETTLE))
    return freq, current


def ring_step(folder, preamble, vdd):
    """Every band at the window's middle; the band nearest 1 GHz there at two VCTRL points 80 mV apart:
    its Kvco, the VCTRL of 1 GHz and the ring's mean current there."""
    middle = (WINDOW_FLOOR + vdd - 0.6) / 2
    # every band at the middle, a transient a band (bands0.raw .. bands7.raw) in one run (bands.sp): the
    # eight rings in one transient shared its time steps and cost 26 s at tt, eight decks 16 s (this bench at
    # tt through signoff sim, on 4025a16 and on 90afb3e); one run of eight transients cost 12.4 s at tt
    # (bands_cpu_s: signoff sim signoff/unaring.toml pump --corner tt on 0cb7a32)
    bands, currents = ring_run(folder, preamble, vdd, "bands", [(0, middle)], bands=range(8))
    running = [b for b in range(8) if not math.isnan(bands[b])]
    if not running:
        fail("no band of the ring runs at the window's middle")
    band = min(running, key=lambda b: abs(math.log(bands[b] / F_TARGET)))
    points = [middle - 0.04, middle + 0.04]
    (f0, f1), (i0, i1) = ring_run(folder, preamble, vdd, "points", [(band, volts) for volts in points])
    if math.isnan(f0) or math.isnan(f1):
        fail(f"band {band} does not run at both points {points[0]:.3f} V and {points[1]:.3f} V")
    kvco = (f1 - f0) / (points[1] - points[0])
    if kvco <= 0:
        fail(f"band {band}: the ring's frequency does not rise with VCTRL ({f0:.4g} to {f1:.4g} Hz)")
    vctrl = points[0] + (F_TARGET - f0) / kvco
    ring_a = i0 + (vctrl - points[0]) / (points[1] - points[0]) * (i1 - i0)
    return band, kvco, vctrl, ring_a, bands, (max(currents), middle)


def edges(times, vdd, width=2e-9):
    """A PWL of rising edges at the given times, each pulse 2 ns wide (the PFD acts on rising edges)."""
    pts = ["0 0"]
    for t in times:
        pts += [f"{t - EDGE / 2:.6g} 0", f"{t + EDGE / 2:.6g} {vdd:g}", f"{t + width - EDGE / 2:.6g} {vdd:g}",
                f"{t + width + EDGE / 2:.6g} 0"]
    return "pwl(" + " ".join(pts) + ")"


def tran_step(folder, preamble, vdd, vctrl, ring_a):
    period = 1 / F_REF
    lock = [T0 + n * period for n in range(LOCK_PERIODS)]
    t_end_lock = T0 + LOCK_PERIODS * period
    up10 = t_end_lock + 5e-9          # 10 ns UP (LIM = 0)
    dn10 = up10 + 30e-9               # 10 ns DN (LIM = 0)
    lim_on = dn10 + 20e-9
    held_up = lim_on + 10e-9          # REF, then FB TRAN_HELD later (LIM = 1)
    held_dn = held_up + TRAN_HELD + 8e-9   # FB, then REF TRAN_HELD later
    stop = held_dn + TRAN_HELD + 8e-9
    ref = lock + [up10, dn10 + 10e-9, held_up, held_dn + TRAN_HELD]
    fb = lock + [up10 + 10e-9, dn10, held_up + TRAN_HELD, held_dn]
    lim = (f"pwl(0 {vdd:g} {t_end_lock:.6g} {vdd:g} {t_end_lock + 0.1e-9:.6g} 0 {lim_on:.6g} 0 "
           f"{lim_on + 0.1e-9:.6g} {vdd:g})")
    lines = [preamble, f"Vdd vdd 0 {vdd:g}",
             f"Vref ref 0 {edges(ref, vdd)}", f"Vfb fb 0 {edges(fb, vdd)}",
             "Xb vdd 0 ibcp ibreg vpre 0 bias",
             "Xpfd ref fb up upb dn dnb vdd 0 pfd",
             f"Vlim lim 0 {lim}", f"Ven en 0 {vdd:g}",
             *(f"Vi{b} i{b} 0 {vdd:g}" for b in range(3)),
             "Xcp up upb dn dnb en lim i0 i1 i2 ibcp vcp vdd 0 cp",
             "Vm vcp vctrl 0",
             "Xlpf vctrl 0 lpf",
             "Vpre pre 0 0",
             "Xreg vctrl vreg pre vpre ibreg vdd 0 reg",
             f"Iring vreg 0 {ring_a:.6g}",
             f".ic v(vctrl)={vctrl:.4f} v(xlpf.nz)={vctrl:.4f} v(vreg)={vctrl:.4f} v(xcp.vd)={vctrl:.4f}",
             ".option method=trap",
             ".save v(vctrl) v(xcp.vd) i(vm) v(up) v(dn) v(ibcp) i(vdd)",
             ".control", "set num_threads=1", "set filetype=binary",
             f"tran 10p {stop + 7e-12:.6g} 0 9.7p",
             "write tran.raw v(vctrl) v(xcp.vd) i(vm) v(up) v(dn) v(ibcp)", ".endc", ".end"]
    ngspice("\n".join(lines), "tran", folder)
    wave = rawfile.read(folder / "tran.raw")
    return wave, dict(t_end_lock=t_end_lock, up10=up10, dn10=dn10, held_up=held_up, held_dn=held_dn, stop=stop)


def offset_deck(folder, preamble, vdd, code, level, offsets_run, name):
    """One PFD + pump (+ bias block) at this code, LIM = 1, into VCTRL held at level from the operating
    point on: a step of the held VCTRL inside a run leaves the pump's bias lines settling for tens of ns (with
    the floor's and ceiling's decks started at VPRE and stepped 2 ns before the first edge, two periods at
    zero offset, the nulls at tt moved from -150.93 to -217.65 ps at the floor, code 0, from -1.92 to -29.81
    ps at code 7, and by 10 ps at the ceiling: signoff sim signoff/unaring.toml pump --corner tt on b235555,
    a variant undone by the next commit, against 0cb7a32). REF and FB every
    GAIN_PERIOD: GAIN_WARM periods at zero offset, then REF ahead of FB by each of offsets_run. Returns
    (offsets, charge of each period into VCTRL, phasor of each period: the integral of the current times
    exp(-j 2 pi f_ref (t - REF's edge)), its component at f_ref as the loop's REF period repeats it)."""
    offsets = [0.0] * GAIN_WARM + list(offsets_run)
    ref = [T0 + n * GAIN_PERIOD for n in range(len(offsets))]
    fb = [t + off for t, off in zip(ref, offsets)]
    stop = T0 + len(offsets) * GAIN_PERIOD - 1e-9
    vpre = vdd * 10 / 18
    bits = ["hi" if (code >> b) & 1 else "lo" for b in range(3)]
    lines = [preamble, f"Vdd vdd 0 {vdd:g}", f"Vref ref 0 {edges(ref, vdd)}", f"Vfb fb 0 {edges(fb, vdd)}",
             f"Ven en 0 {vdd:g}", f"Vlim lim 0 {vdd:g}", "Vlo lo 0 0", f"Vhi hi 0 {vdd:g}",
             "Xb vdd 0 ibcp ibreg vpre 0 bias", f"Vibr ibreg 0 {vpre:.4f}",
             "Xpfd ref fb up upb dn dnb vdd 0 pfd",
             f"Xcp up upb dn dnb en lim {' '.join(bits)} ibcp vc vdd 0 cp",
             f"Vg vc 0 {level:.5f}",
             f".ic v(xcp.vd)={level:.5f}",
             ".option method=trap", ".save i(vg)",
             ".control", "set num_threads=1", "set filetype=binary",
             # a 9.7 ps largest step: at 1.97 ps gain_ratio_50ps read 1.0988 against 1.0974, each null within
             # 2.2 ps, for 153 against 45 s of the six decks' CPU (signoff sim signoff/unaring.toml pump --corner
             # tt on 2cadca7, a variant undone by the next commit, against 0cb7a32)
             f"tran 5p {stop + 7e-12:.6g} 0 9.7p", f"write {name}.raw i(vg)", ".endc", ".end"]
    ngspice("\n".join(lines), name, folder)
    wave = rawfile.read(folder / f"{name}.raw")
    time = wave["time"]
    current = wave["i(vg)"]          # from vc through the source to ground: the pump's output current into VCTRL
    charge, phasor = [], []
    for n in range(GAIN_WARM, len(offsets)):
        edge = T0 + n * GAIN_PERIOD
        keep = (time >= edge - 1.5e-9) & (time <= edge - 1.5e-9 + GAIN_PERIOD)
        charge.append(float(integral(time[keep], current[keep])))
        phasor.append(complex(integral(time[keep], current[keep] * np.exp(-2j * np.pi * F_REF * (time[keep] - edge)))))
    return np.array(offsets_run), np.array(charge), np.array(phasor)


def gain_step(folder, preamble, vdd, floor, ceiling):
    """The charge per REF period against the REF - FB offset at codes 0 and 7, a deck each (code, level):
    at VPRE over GAIN_OFFSETS (gain_k0.sp, gain_k7.sp), at the window's floor and ceiling over NULL_OFFSETS
    (null_lo_k0.sp ...), and where that deck's null lies beyond its outer lead over FAR_OFFSETS on the null's
    side (far_lo_k0.sp ...). A deck a code and level: two copies in one deck cost 29 s at tt, two decks 22 s,
    each slope the same within 0.0001 (this bench at tt through signoff sim, on 4025a16 and on 90afb3e).
    Returns, by code, {"lo", "pre", "hi": (level, offsets, charges, phasors)}."""
    vpre = vdd * 10 / 18
    result = {}
    for k in GAIN_CODES:
        result[k] = {"pre": (vpre, *offset_deck(folder, preamble, vdd, k, vpre, GAIN_OFFSETS, f"gain_k{k}"))}
        for tag, level in (("lo", floor), ("hi", ceiling)):
            deck = offset_deck(folder, preamble, vdd, k, level, NULL_OFFSETS, f"null_{tag}_k{k}")
            zero = null_point(*deck)[0]
            if abs(zero) > max(abs(x) for x in NULL_OFFSETS):     # beyond the outer lead: the far deck on its side
                side = 1.0 if zero > 0 else -1.0
                far = offset_deck(folder, preamble, vdd, k, level, [side * x for x in FAR_OFFSETS], f"far_{tag}_k{k}")
                deck = tuple(np.concatenate(pair) for pair in zip(deck, far))
            result[k][tag] = (level, *deck)
    return result


def null_point(offsets, charge, phasor):
    """The REF lead of zero charge on the line through the two neighbouring offsets that bracket it (beyond
    the outermost, the outer two on its side), the slope there and the period's current phasor at that lead
    (on the line through the same two periods' phasors). The charge may stay flat below the limiter's onset,
    but it fails if it changes sign more than once as REF's lead grows."""
    order = np.argsort(offsets)
    off, q, x = offsets[order], charge[order], phasor[order]
    above = q >= 0
    if np.any(above[:-1] & ~above[1:]):
        fail("the charge per period changes sign more than once as REF's lead grows: "
             + ", ".join(f"{o * 1e12:.0f} ps {c * 1e15:.3f} fC" for o, c in zip(off, q)))
    first = int(np.argmax(above)) if np.any(above) else off.size
    a = int(np.clip(first - 1, 0, off.size - 2))
    slope = (q[a + 1] - q[a]) / (off[a + 1] - off[a])
    if slope <= 0:
        fail(f"the charge per period does not rise between {off[a] * 1e12:.0f} and {off[a + 1] * 1e12:.0f} ps, "
             "the two leads that give the null")
    zero = off[a] - q[a] / slope
    share = (zero - off[a]) / (off[a + 1] - off[a])
    return zero, slope, x[a] + share * (x[a + 1] - x[a])


def limit_step(folder, preamble, vdd, code, pairs, name, held):
    """The limiter's charge against the one-sided time: a PFD + pump at this code with LIM = 1 and a twin
    with LIM = 0, into a fixed VCTRL at VPRE; one side ahead by each of pairs (a LIMIT_PERIOD each) and, if
    held, by LIMIT_HELD (a LIMIT_HELD_PERIOD), UP ahead, then DN ahead; returns (signed offsets, REF ahead
    > 0; charge per period by LIM)."""
    vctrl = vdd * 10 / 18
    # the pairs first, UP then DN ahead, the held pulses last: with each side's held pulse after its pairs, the
    # DN pair of 0.15 ns after the held UP read -11.240 % against -1.820 % after a pair at code 0, -2.128
    # against -0.056 % at code 7 (pass_dn_150ps_k0_pct, _k7_pct: signoff sim signoff/unaring.toml pump
    # --corner tt on 2cadca7, a variant undone by the next commit, against 0cb7a32)
    offsets = [0.0] + list(pairs) + [-x for x in pairs] + ([LIMIT_HELD, -LIMIT_HELD] if held else [])
    lengths = [LIMIT_HELD_PERIOD if abs(off) >= LIMIT_HELD else LIMIT_PERIOD for off in offsets]
    starts = list(T0 + np.concatenate([[0.0], np.cumsum(lengths[:-1])]))
    ref = [t + max(-off, 0.0) for t, off in zip(starts, offsets)]
    fb = [t + max(off, 0.0) for t, off in zip(starts, offsets)]
    stop = starts[-1] + lengths[-1] - 1e-9
    bits = ["hi" if (code >> b) & 1 else "lo" for b in range(3)]
    lines = [preamble, f"Vdd vdd 0 {vdd:g}", f"Vref ref 0 {edges(ref, vdd)}", f"Vfb fb 0 {edges(fb, vdd)}",
             f"Ven en 0 {vdd:g}", "Vlo lo 0 0", f"Vhi hi 0 {vdd:g}",
             # LIM rises after the operating point, before the first edge (as in the Kpd deck)
             f"Vlim lim 0 pwl(0 0 2n 0 2.05n {vdd:g})"]
    probes = []
    for k, lim in (("a", "lim"), ("o", "lo")):
        lines += [f"Xb{k} vdd 0 ibcp{k} ibreg{k} vpre{k} 0 bias", f"Vibr{k} ibreg{k} 0 {vctrl:.4f}",
                  f"Xpfd{k} ref fb up{k} upb{k} dn{k} dnb{k} vdd 0 pfd",
                  f"Xcp{k} up{k} upb{k} dn{k} dnb{k} en {lim} {' '.join(bits)} ibcp{k} vc{k} vdd 0 cp",
                  f"Vg{k} vc{k} 0 {vctrl:.4f}"]
        probes.append(f"i(vg{k})")
    lines += [".ic v(xcpa.vd)={0:.4f} v(xcpo.vd)={0:.4f}".format(vctrl),
              ".option method=trap", f".save {' '.join(probes)}",
              ".control", "set num_threads=1", "set filetype=binary",
              f"tran 5p {stop + 7e-12:.6g} 0 9.7p", f"write {name}.raw {' '.join(probes)}", ".endc", ".end"]
    ngspice("\n".join(lines), name, folder)
    wave = rawfile.read(folder / f"{name}.raw")
    time = wave["time"]
    charge = {}
    for k in "ao":
        current = wave[f"i(vg{k})"]
        per = []
        for n in range(1, len(offsets)):
            begin = starts[n] - 1.5e-9
            keep = (time >= begin) & (time <= begin + lengths[n])
            per.append(float(integral(time[keep], current[keep])))
        charge[k] = np.array(per)
    return np.array(offsets[1:]), charge


def integral(time, wave):
    """Trapezoid integral on ngspice's uneven time grid (real or complex)."""
    return np.sum(0.5 * (wave[1:] + wave[:-1]) * np.diff(time))


def held_width(time, current, start, stop, icp):
    """Equivalent width of a held pulse: the pump's output charge between start and stop over Icp."""
    keep = (time >= start) & (time <= stop)
    return float(integral(time[keep], current[keep])) / icp


def main():
    header, netlist_path, folder = need("SIGNOFF_HEADER"), need("SIGNOFF_NETLIST"), Path(need("SIGNOFF_DIR"))
    vdd = float(need("SIGNOFF_VDD"))
    netlist = Path(netlist_path).read_text()
    (folder / "kit_cells.spice").write_text(kit_cells([netlist]))
    preamble = "\n".join(["* unaring pump bench", f'.include "{header}"', f'.include "{netlist_path}"',
                          '.include "kit_cells.spice"'])
    vpre = vdd * 10 / 18

    # 1. The ring: band, Kvco, VCTRL of 1 GHz, current (its running current loads the regulator in 2)
    band, kvco, vctrl, ring_a, bands, load = ring_step(folder, preamble, vdd)
    for b in range(8):
        print(f"ring_band{b}_ghz = {bands[b] / 1e9:.4f}")
    print(f"ring_band = {band}")
    print(f"kvco_ghz_per_v = {kvco / 1e9:.4f}")
    print(f"vctrl_1ghz_v = {vctrl:.4f}")
    print(f"ring_ma = {ring_a * 1e3:.4f}")
    print(f"ring_mid_ma = {load[0] * 1e3:.4f}")

    # 2. DC: R, Icp per code, mismatch, leakage; the regulator's tracking; then the restorer: the window
    rfilt, points, dc = dc_step(folder, preamble, vdd, netlist)
    print(f"r_filter_ohm = {rfilt:.2f}")
    worst = 0.0
    for k in CODES:
        iup, idn = dc[f"iup{k}"], dc[f"idn{k}"]
        icp = 0.5 * (np.interp(vpre, points, iup) + np.interp(vpre, points, idn))
        print(f"icp_ua_k{k} = {icp * 1e6:.4f}")
        print(f"icpr_mv_k{k} = {icp * rfilt * 1e3:.4f}")
        worst = max(worst, float(np.max(np.abs(iup - idn) / (0.5 * (iup + idn)))) * 100)
    print(f"mismatch_pct = {worst:.4f}")
    leak = max(float(np.max(np.abs(dc["leak"]))), float(np.max(np.abs(dc["leakud"]))))
    print(f"leak_na = {leak * 1e9:.4f}")
    levels, track = window_step(folder, preamble, vdd, load)
    reg_lo, ceiling, track_mv = regulator_window(vdd, levels, track)
    floor = restorer_floor(folder, preamble, vdd, reg_lo)
    if floor is None:
        fail(f"the restorer does not toggle at swings of {reg_lo:.3f} to {reg_lo + RESTORER_STEPS[-1]:.3f} V: "
             "no window floor")
    if not floor < vpre < ceiling:
        fail(f"the window {floor:.3f} .. {ceiling:.3f} V does not hold VPRE ({vpre:.3f} V)")
    print(f"window_reg_lo_v = {reg_lo:.3f}")
    print(f"window_lo_v = {floor:.3f}")
    print(f"window_hi_v = {ceiling:.3f}")
    print(f"window_track_mv = {track_mv:.2f}")

    # 3. Lock ripple and the filter's impedance at f_ref, dummy node, limiter with LIM = 0 and held
    wave, at = tran_step(folder, preamble, vdd, vctrl, ring_a)
    time, vc, vd, icp_out = wave["time"], wave["v(vctrl)"], wave["v(xcp.vd)"], wave["i(vm)"]
    period = 1 / F_REF
    start, stop = T0 - 1e-9 + (LOCK_PERIODS - RIPPLE_PERIODS) * period, T0 - 1e-9 + LOCK_PERIODS * period
    keep = (time >= start) & (time <= stop)
    t, v = time[keep], vc[keep]
    trend = np.polyfit(t - start, v, 1)
    rest = v - np.polyval(trend, t - start)
    ripple = float(np.max(rest) - np.min(rest))
    phasor = integral(t, rest * np.exp(-2j * np.pi * F_REF * t)) * 2 / (stop - start)
    i_phasor = integral(t, icp_out[keep] * np.exp(-2j * np.pi * F_REF * t)) * 2 / (stop - start)
    v_fref = abs(phasor)
    beta = kvco * v_fref / F_REF
    print(f"ripple_mv = {ripple * 1e3:.4f}")
    print(f"ripple_fref_uv = {v_fref * 1e6:.4f}")
    print(f"drift_mv_per_us = {trend[0] * 1e-6 * 1e3:.4f}")
    print(f"spur_lock_dbc = {20 * math.log10(beta / 2):.3f}")
    print(f"z_tran_ohm = {v_fref / abs(i_phasor):.2f}")

    dev, end = 0.0, 0.0
    for begin in (at["up10"], at["dn10"]):
        window = (time >= begin) & (time <= begin + 10e-9)
        dev = max(dev, float(np.max(np.abs(vd[window] - vc[window]))))
        last = np.searchsorted(time, begin + 10e-9)
        end = max(end, abs(float(vd[last] - vc[last])))
    print(f"dummy_dev_mv = {dev * 1e3:.4f}")
    print(f"dummy_end_mv = {end * 1e3:.4f}")
    # Icp of this run: the pump's output current through the middle of the 10 ns UP and DN pulses
    plateau_up = (time >= at["up10"] + 3e-9) & (time <= at["up10"] + 9e-9)
    plateau_dn = (time >= at["dn10"] + 3e-9) & (time <= at["dn10"] + 9e-9)
    icp_up = float(integral(time[plateau_up], icp_out[plateau_up])) / 6e-9
    icp_dn = -float(integral(time[plateau_dn], icp_out[plateau_dn])) / 6e-9
    if not (icp_up > 0 and icp_dn > 0):
        fail(f"the 10 ns pulses gave no pump current (source {icp_up:.3g} A, sink {icp_dn:.3g} A)")
    print(f"icp_tran_ua = {0.5 * (icp_up + icp_dn) * 1e6:.4f}")
    width_up = held_width(time, icp_out, at["held_up"] - 1e-9, at["held_up"] + TRAN_HELD + 5e-9, icp_up)
    width_dn = -held_width(time, icp_out, at["held_dn"] - 1e-9, at["held_dn"] + TRAN_HELD + 5e-9, icp_dn)
    print(f"limit_up_ns = {width_up * 1e9:.4f}")
    print(f"limit_dn_ns = {width_dn * 1e9:.4f}")
    # LIM = 0: the 10 ns pulses pass whole (equivalent width about 10 ns plus the reset overlap)
    open_up = held_width(time, icp_out, at["up10"] - 1e-9, at["up10"] + 14e-9, icp_up)
    open_dn = -held_width(time, icp_out, at["dn10"] - 1e-9, at["dn10"] + 14e-9, icp_dn)
    print(f"lim_off_up_ns = {open_up * 1e9:.4f}")
    print(f"lim_off_dn_ns = {open_dn * 1e9:.4f}")

    # 4. The gain near lock at VPRE, and the null at the window's floor, VPRE and ceiling, codes 0 and 7
    def dc_icp(k, level):
        return 0.5 * (np.interp(level, points, dc[f"iup{k}"]) + np.interp(level, points, dc[f"idn{k}"]))

    runs = gain_step(folder, preamble, vdd, floor, ceiling)
    worst = {}
    for span in (50e-12, 100e-12):
        name = f"gain_ratio_{span * 1e12:.0f}ps"
        ratios = {}
        for k in GAIN_CODES:
            _, offsets, charge, _ = runs[k]["pre"]
            near = np.abs(offsets) <= span * (1 + 1e-6)
            slope = np.polyfit(offsets[near], charge[near], 1)[0]
            ratios[k] = slope / dc_icp(k, vpre)
            print(f"{name}_k{k} = {ratios[k]:.4f}")
        worst[span] = max(ratios, key=lambda k: abs(ratios[k] - 1))
        print(f"{name} = {ratios[worst[span]]:.4f}")
    k = worst[50e-12]
    _, offsets, charge, _ = runs[k]["pre"]
    print(f"gain_offset_ps = {float(np.mean(charge[offsets == 0])) / dc_icp(k, vpre) * 1e12:.2f}")

    levels = {"lo": floor, "pre": vpre, "hi": ceiling}
    z_at = dict(zip(list(levels) + ["lock"],
                    filter_impedance(folder, preamble, vdd, list(levels.values()) + [vctrl], load)))
    print(f"z_lock_ohm = {z_at['lock']:.2f}")
    nulls = {}
    for k in GAIN_CODES:
        for tag in levels:
            level, offsets, charge, phasors = runs[k][tag]
            zero, slope, at_null = null_point(offsets, charge, phasors)
            if np.any(offsets == 0):
                q_zero, at_zero = float(charge[offsets == 0][0]), phasors[offsets == 0][0]
            else:                     # on the lines through the two periods either side of zero
                a, b = (int(np.argmin(np.where(sign * offsets > 0, np.abs(offsets), np.inf))) for sign in (-1, 1))
                share = -offsets[a] / (offsets[b] - offsets[a])
                q_zero = charge[a] + share * (charge[b] - charge[a])
                at_zero = phasors[a] + share * (phasors[b] - phasors[a])
            # the period's current at f_ref, as the loop's REF period repeats it, through VCTRL's impedance
            # and Kvco: with REF and FB together (the net charge per period left in, as in 3), and at the null
            spur, spur_null = (20 * math.log10(kvco * z_at[tag] * 2 * abs(x) / NULL_T_REF / F_REF / 2)
                               for x in (at_zero, at_null))
            nulls[(tag, k)] = (zero, spur, level, spur_null)
            print(f"q0_{tag}_k{k}_fc = {q_zero * 1e15:.3f}")
            print(f"gain_{tag}_k{k} = {slope / dc_icp(k, level):.4f}")
            print(f"offset_{tag}_k{k}_ps = {zero * 1e12:.2f}")
            print(f"spur_{tag}_k{k}_dbc = {spur:.3f}")
            print(f"spur_null_{tag}_k{k}_dbc = {spur_null:.3f}")
    print(f"z_lo_ohm = {z_at['lo']:.2f}")
    print(f"z_hi_ohm = {z_at['hi']:.2f}")
    where = max(nulls, key=lambda key: abs(nulls[key][0]))
    print(f"offset_worst_ps = {abs(nulls[where][0]) * 1e12:.2f}")
    print(f"offset_worst_signed_ps = {nulls[where][0] * 1e12:.2f}")
    print(f"offset_worst_vctrl_v = {nulls[where][2]:.3f}")
    print(f"offset_worst_code = {where[1]}")
    loud = max(nulls, key=lambda key: nulls[key][1])
    print(f"spur_dbc = {nulls[loud][1]:.3f}")
    print(f"spur_worst_vctrl_v = {nulls[loud][2]:.3f}")
    print(f"spur_worst_code = {loud[1]}")
    print(f"spur_null_dbc = {max(x[3] for x in nulls.values()):.3f}")

    # 5. The limiter: the cut's one-sided time (code 7), the pairs that pass whole (codes 0 and 7), the
    # charge's monotony (code 7)
    cuts, passes, drop = {}, {}, 0.0
    for code in PASS_CODES:
        held = code == LIMIT_CODE     # the cut (held pulses) and the monotony at code 7 only
        pairs = LIMIT_OFFSETS if held else PASS_OFFSETS
        name = "limit" if held else f"limit_k{code}"
        icp = dc_icp(code, vpre)
        offsets, charge = limit_step(folder, preamble, vdd, code, pairs, name, held)
        for side, sign in (("up", 1), ("dn", -1)):
            pick = np.nonzero(sign * offsets > 0)[0]
            pick = pick[np.argsort(sign * offsets[pick])]
            q_lim = sign * charge["a"][pick] / icp
            q_open = sign * charge["o"][pick] / icp
            ahead = sign * offsets[pick]
            for a, q in zip(ahead, q_lim):
                if a < LIMIT_HELD:
                    print(f"q_{side}_{a * 1e12:.0f}ps_k{code}_ns = {q * 1e9:.4f}")
            if held:
                cuts[side] = q_lim[-1]
            for t_one in PASS_OFFSETS:
                j = int(np.argmin(np.abs(ahead - t_one)))
                passes[(side, t_one, code)] = (q_lim[j] / q_open[j] - 1) * 100
                print(f"pass_{side}_{t_one * 1e12:.0f}ps_k{code}_pct = {passes[(side, t_one, code)]:.3f}")
            if held:
                drop = max(drop, float(np.max(q_lim[:-1] - q_lim[1:])))
    print(f"cut_up_ns = {cuts['up'] * 1e9:.4f}")
    print(f"cut_dn_ns = {cuts['dn'] * 1e9:.4f}")
    print(f"cut_min_ns = {min(cuts.values()) * 1e9:.4f}")
    print(f"cut_max_ns = {max(cuts.values()) * 1e9:.4f}")
    for side in ("up", "dn"):
        print(f"pass_{side}_pct = {max((passes[key] for key in passes if key[0] == side), key=abs):.3f}")
    lost = max(passes, key=lambda key: abs(passes[key]))
    print(f"pass_pct = {abs(passes[lost]):.3f}")
    print(f"pass_worst_side = {1 if lost[0] == 'up' else -1}")
    print(f"pass_worst_ps = {lost[1] * 1e12:.0f}")
    print(f"pass_worst_code = {lost[2]}")
    print(f"cut_drop_ps = {max(drop, 0.0) * 1e12:.2f}")
    # a null beyond the limiter's cut (code 7, the shorter side) lies where a pair no longer passes whole:
    # its figure above is the line's (the row fails on it)
    least_cut = min(cuts.values())
    print(f"offset_in_pass = {1 if abs(nulls[where][0]) < least_cut else 0}")
    for name, seconds in DECK_CPU.items():
        print(f"{name}_cpu_s = {seconds:.1f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"pump_cpu_s = {used.ru_utime + used.ru_stime:.1f}")


if __name__ == "__main__":
    main()
