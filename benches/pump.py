#!/usr/bin/env python3
"""The pump bench: phase detector, charge pump and loop filter with every other device on VCTRL, at one corner.

Run by signoff as a command bench (signoff sim signoff/unaring.toml pump --corner tt); it reads
$SIGNOFF_HEADER (the corner's models, .temp and vdd), $SIGNOFF_NETLIST (bias pfd cp lpf reg ring lvl)
and works in $SIGNOFF_DIR. Every block is on transistors and the pump's reference is the bias block's
own IBCP. Five simulations, all in this run:

1. DC (dc.sp): the filter's resistor as the kit gives it at this corner (lpf's own device line, 10 mV
   across it at 1 V); the pump's source and sink current at every code k = 0..7 with UP or DN held,
   VCTRL swept over 5 points across the window 0.8 V .. VDD - 0.6 V; then EN low (UP and DN low, then
   both high) and VCTRL swept again, with the regulator's input and preset switch (a reg instance,
   PRE = 0) and the filter on the node: the current of the source that holds VCTRL is the whole node's
   leakage.
2. The ring (bands0.sp to bands7.sp, a deck a band; points.sp): regulator + ring + restorer, every band
   at the window's middle; the band nearest 1 GHz there at two VCTRL points 80 mV apart: its gain (Kvco,
   Hz/V at the ring's output), the VCTRL of 1 GHz and the ring's mean supply current there.
3. The pump in the loop's place (tran.sp): REF and FB into the PFD, the pump at its largest code
   (k = 7, 80 uA at tt; the other codes are not run here), the filter, a reg instance whose VREG
   carries the ring's measured current, and the transistor bias. VCTRL starts at the VCTRL of 1 GHz.
   First 16 REF periods with REF and FB edges together and LIM = 1 (lock); then, with LIM = 0, a 10 ns
   UP pulse and a 10 ns DN pulse; then, with LIM = 1, a held UP and a held DN of 20 ns each.
4. The gain near lock (gain_k0.sp, gain_k7.sp): one PFD + pump (+ bias block) a code k = 0 and 7, a deck
   each, into a fixed VCTRL source at the preset level (10/18 VDD, where the DC step's Icp is taken), LIM = 1. REF and FB every
   8 ns: a period at zero offset, then REF ahead of FB by 0, -100, -50, -25, +25, +50, +100 ps; the
   charge each period into the source. Its slope against the offset (a line fitted over |offset| <= 50 ps
   and <= 100 ps) over the DC Icp of the same code at the same VCTRL is the PFD + pump gain per unit of
   Icp, the number that the loop model and the controller's calibration take as 1.
5. The limiter (limit.sp): one PFD + pump at code 7 with LIM = 1 and a twin with LIM = 0, each into a
   fixed VCTRL source at the preset level; REF and FB every 8 ns, a period at zero offset, then one side
   ahead of the other by each of LIMIT_OFFSETS (UP ahead, then DN ahead); the charge of each period
   over the DC Icp. The held pulses (LIMIT_HELD ahead) give the cut's one-sided time; the pairs show
   that the charge rises with the one-sided time up to the cut and stays there, and that a pair whose
   other side comes before the cut passes whole.

Figures (each from the simulation named):
  r_filter_ohm (1), icp_ua_k0..k7 (1, mean of source and sink at VCTRL = 10/18 VDD, the preset level),
  icpr_mv_k0..k7 (Icp * R), mismatch_pct (1, worst |Iup - Idn| / mean over the window and every code),
  leak_na (1, worst |I| over the window with EN low), window_lo_v, window_hi_v, ring_band0_ghz..7,
  ring_band, kvco_ghz_per_v, vctrl_1ghz_v, ring_ma (2), ripple_mv (3, peak to peak of VCTRL over the
  last 8 lock periods, its linear drift removed), ripple_fref_uv (3, the amplitude of VCTRL's component
  at f_ref over the same periods), drift_mv_per_us (3, that drift), spur_dbc (20 log10(beta / 2),
  beta = Kvco * V_ripple(f_ref) / f_ref), dummy_dev_mv (3, worst |vd - VCTRL| over the 10 ns from each
  10 ns pulse's first edge), dummy_end_mv (3, the same at its second edge, where the steered current
  comes back to vd), icp_tran_ua (3, the pump current in those pulses), limit_up_ns and limit_dn_ns
  (3, the pump's output charge in each held pulse over that current), lim_off_up_ns and lim_off_dn_ns
  (3, the same for the 10 ns pulses with LIM = 0: the limiter passes them whole), gain_ratio_50ps and
  gain_ratio_100ps (4, the slope of every code over its Icp, the code farthest from 1), gain_ratio_50ps_kK
  and gain_ratio_100ps_kK (4, per code), gain_offset_ps (4, the zero-offset charge of the worst code over
  its Icp: the pump's static phase offset; the loop locks where the charge is zero),
  cut_up_ns and cut_dn_ns (5, the charge of a held one-sided pulse over Icp with LIM = 1: the one-sided
  time at which each side is cut), cut_min_ns and cut_max_ns (the shorter and the longer of the two),
  pass_up_pct and pass_dn_pct (5, the LIM = 1 pair's charge at PASS_OFFSET against the LIM = 0 twin's,
  less 1, in %: a pair whose other side comes before the cut passes whole), pass_pct (the larger
  magnitude of the two), cut_drop_ps (5, the largest
  fall of the LIM = 1 charge from one offset to the next larger one, over Icp, either side: 0 when
  monotonic), and q_up_<ps>ps_ns, q_dn_<ps>ps_ns (5, each pair's charge over Icp, LIM = 1).

In lock REF and FB edges are taken as coincident: the pump's net charge per period (its mismatch in
the reset overlap) is left in, and the drift it causes is removed before the Fourier component is taken.
In the real loop a static phase offset returns that same charge next to the same instant.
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

F_REF = 50e6
F_TARGET = 1e9
WINDOW_FLOOR = 0.8          # the VCTRL window's nominal ends: 0.8 V to VDD - 0.6 V
CODES = range(8)            # IC code k: Icp = 8 uA * (3 + k) at tt
WINDOW_POINTS = 5           # VCTRL points across the window in the DC sweeps
LOCK_PERIODS = 16           # REF periods in lock; the last 8 give ripple and spur
RIPPLE_PERIODS = 8
RING_STOP = 55e-9           # ring runs: 55 ns, counted after 25 ns
RING_SETTLE = 25e-9
T0 = 5e-9                   # first REF edge
EDGE = 50e-12               # REF and FB rise and fall times
GAIN_CODES = (0, 7)         # pump codes of the gain run: both ends of the range (24 and 80 uA at tt). A run
                            # with code 2 too gave it within 0.01 of the worse end at tt and between the ends
                            # at ss_cold; it cost 20 s a corner
GAIN_PERIOD = 8e-9          # REF period of the gain run: the pump's nodes settle within 2 ns after a pulse
GAIN_WARM = 1               # a period at zero offset first (the replica and the dummy node settle)
GAIN_OFFSETS = (0.0, -100e-12, -50e-12, -25e-12, 25e-12, 50e-12, 100e-12)   # REF ahead of FB by this
LIMIT_CODE = 7              # the limiter run's code: the largest Icp (the cut's time is the gates' and the ramp's,
                            # its charge over Icp the same at each code within a few ps: scratch runs at tt)
LIMIT_OFFSETS = (150e-12, 200e-12, 300e-12, 400e-12, 600e-12)   # one side ahead by this
LIMIT_HELD = 3e-9           # a held one-sided pulse (the pump settles within 2 ns after it, in the 8 ns period)
PASS_OFFSET = 150e-12       # the pair that must pass whole: the bound on a locked pulse's one-sided time
                            # through a 100 ps step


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


def ring_run(folder, preamble, vdd, name, cases):
    """Regulator + ring + restorer, one copy a case (band, VCTRL), each from an ideal VCTRL and a 10 uA
    bias sink: the counted frequency at CK and the ring's mean supply current of each case."""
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
    lines += [".option method=trap", f".save {probes}", ".control", "set num_threads=1", "set filetype=binary",
              f"tran 20p {RING_STOP + 13e-12:.6g} 0 19.7p", f"write {name}.raw {probes}", ".endc", ".end"]
    ngspice("\n".join(lines), name, folder)
    wave = rawfile.read(folder / f"{name}.raw")
    time = wave["time"]
    late = time >= RING_SETTLE
    freq, current = [], []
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
    # every band at the middle, a deck a band (bands0.sp .. bands7.sp): the eight rings in one transient
    # shared its time steps and cost 26 s at tt, the eight decks 16 s, every band's frequency the same within
    # one unit of its fourth decimal (GHz) (this bench at tt through signoff sim, on 4025a16 and with this change)
    bands = [ring_run(folder, preamble, vdd, f"bands{band}", [(band, middle)])[0][0] for band in range(8)]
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
    return band, kvco, vctrl, ring_a, bands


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
    held_up = lim_on + 10e-9          # REF, then FB 20 ns later (LIM = 1)
    held_dn = held_up + 40e-9         # FB, then REF 20 ns later
    stop = held_dn + 30e-9
    ref = lock + [up10, dn10 + 10e-9, held_up, held_dn + 20e-9]
    fb = lock + [up10 + 10e-9, dn10, held_up + 20e-9, held_dn]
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


def gain_step(folder, preamble, vdd):
    """Charge per REF period into a fixed VCTRL against the REF - FB offset, one PFD + pump (+ bias) a
    code, a deck a code (gain_k0.sp, gain_k7.sp): the two copies in one deck cost 29 s at tt, the two decks
    22 s, each slope the same within 0.0001 (this bench at tt through signoff sim, on 4025a16 and with this
    change)."""
    vctrl = vdd * 10 / 18
    offsets = [0.0] * GAIN_WARM + list(GAIN_OFFSETS)
    ref = [T0 + n * GAIN_PERIOD for n in range(len(offsets))]
    fb = [t + off for t, off in zip(ref, offsets)]
    stop = T0 + len(offsets) * GAIN_PERIOD - 1e-9
    charge = {}
    for k in GAIN_CODES:
        bits = ["hi" if (k >> b) & 1 else "lo" for b in range(3)]
        lines = [preamble, f"Vdd vdd 0 {vdd:g}", f"Vref ref 0 {edges(ref, vdd)}", f"Vfb fb 0 {edges(fb, vdd)}",
                 f"Ven en 0 {vdd:g}", f"Vlim lim 0 {vdd:g}", "Vlo lo 0 0", f"Vhi hi 0 {vdd:g}",
                 f"Xb{k} vdd 0 ibcp{k} ibreg{k} vpre{k} 0 bias", f"Vibr{k} ibreg{k} 0 {vctrl:.4f}",
                 f"Xpfd{k} ref fb up{k} upb{k} dn{k} dnb{k} vdd 0 pfd",
                 f"Xcp{k} up{k} upb{k} dn{k} dnb{k} en lim {' '.join(bits)} ibcp{k} vc{k} vdd 0 cp",
                 f"Vg{k} vc{k} 0 {vctrl:.4f}",
                 f".ic v(xcp{k}.vd)={vctrl:.4f}",
                 ".option method=trap", f".save i(vg{k})",
                 ".control", "set num_threads=1", "set filetype=binary",
                 # a 9.7 ps step: the slopes moved 0.003 against a 1.97 ps step (scratch runs at tt, 20 ps: 0.04)
                 f"tran 5p {stop + 7e-12:.6g} 0 9.7p", f"write gain_k{k}.raw i(vg{k})", ".endc", ".end"]
        ngspice("\n".join(lines), f"gain_k{k}", folder)
        wave = rawfile.read(folder / f"gain_k{k}.raw")
        time = wave["time"]
        # i(vgK) flows from vcK through the source to ground: the pump's output current into VCTRL
        current = wave[f"i(vg{k})"]
        per = []
        for n in range(GAIN_WARM, len(offsets)):
            begin = T0 + n * GAIN_PERIOD - 1.5e-9
            keep = (time >= begin) & (time <= begin + GAIN_PERIOD)
            per.append(float(integral(time[keep], current[keep])))
        charge[k] = np.array(per)
    return np.array(offsets[GAIN_WARM:]), charge


def limit_step(folder, preamble, vdd):
    """The limiter's charge against the one-sided time: a PFD + pump at LIMIT_CODE with LIM = 1 and a twin
    with LIM = 0, into a fixed VCTRL; returns (signed offsets, REF ahead > 0; charge per period by LIM)."""
    vctrl = vdd * 10 / 18
    ahead = list(LIMIT_OFFSETS) + [LIMIT_HELD]
    offsets = [0.0] + ahead + [-x for x in ahead]
    starts = [T0 + n * GAIN_PERIOD for n in range(len(offsets))]
    ref = [t + max(-off, 0.0) for t, off in zip(starts, offsets)]
    fb = [t + max(off, 0.0) for t, off in zip(starts, offsets)]
    stop = T0 + len(offsets) * GAIN_PERIOD - 1e-9
    bits = ["hi" if (LIMIT_CODE >> b) & 1 else "lo" for b in range(3)]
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
              f"tran 5p {stop + 7e-12:.6g} 0 9.7p", f"write limit.raw {' '.join(probes)}", ".endc", ".end"]
    ngspice("\n".join(lines), "limit", folder)
    wave = rawfile.read(folder / "limit.raw")
    time = wave["time"]
    charge = {}
    for k in "ao":
        current = wave[f"i(vg{k})"]
        per = []
        for n in range(1, len(offsets)):
            begin = T0 + n * GAIN_PERIOD - 1.5e-9
            keep = (time >= begin) & (time <= begin + GAIN_PERIOD)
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

    # 1. DC: R, Icp per code, mismatch, leakage
    rfilt, points, dc = dc_step(folder, preamble, vdd, netlist)
    vpre = vdd * 10 / 18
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
    print(f"window_lo_v = {points[0]:.3f}")
    print(f"window_hi_v = {points[-1]:.3f}")

    # 2. The ring: band, Kvco, VCTRL of 1 GHz, current
    band, kvco, vctrl, ring_a, bands = ring_step(folder, preamble, vdd)
    for b in range(8):
        print(f"ring_band{b}_ghz = {bands[b] / 1e9:.4f}")
    print(f"ring_band = {band}")
    print(f"kvco_ghz_per_v = {kvco / 1e9:.4f}")
    print(f"vctrl_1ghz_v = {vctrl:.4f}")
    print(f"ring_ma = {ring_a * 1e3:.4f}")

    # 3. Lock ripple and spur, dummy node, limiter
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
    v_fref = abs(phasor)
    beta = kvco * v_fref / F_REF
    print(f"ripple_mv = {ripple * 1e3:.4f}")
    print(f"ripple_fref_uv = {v_fref * 1e6:.4f}")
    print(f"drift_mv_per_us = {trend[0] * 1e-6 * 1e3:.4f}")
    print(f"spur_dbc = {20 * math.log10(beta / 2):.3f}")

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
    width_up = held_width(time, icp_out, at["held_up"] - 1e-9, at["held_up"] + 19e-9, icp_up)
    width_dn = -held_width(time, icp_out, at["held_dn"] - 1e-9, at["held_dn"] + 19e-9, icp_dn)
    print(f"limit_up_ns = {width_up * 1e9:.4f}")
    print(f"limit_dn_ns = {width_dn * 1e9:.4f}")
    # LIM = 0: the 10 ns pulses pass whole (equivalent width about 10 ns plus the reset overlap)
    open_up = held_width(time, icp_out, at["up10"] - 1e-9, at["up10"] + 14e-9, icp_up)
    open_dn = -held_width(time, icp_out, at["dn10"] - 1e-9, at["dn10"] + 14e-9, icp_dn)
    print(f"lim_off_up_ns = {open_up * 1e9:.4f}")
    print(f"lim_off_dn_ns = {open_dn * 1e9:.4f}")

    # 4. The gain near lock: charge slope against the REF - FB offset over the DC Icp of the same code
    offsets, charge = gain_step(folder, preamble, vdd)
    worst = {}
    for span in (50e-12, 100e-12):
        name = f"gain_ratio_{span * 1e12:.0f}ps"
        near = np.abs(offsets) <= span * (1 + 1e-6)
        ratios = {}
        for k in GAIN_CODES:
            icp = 0.5 * (np.interp(vpre, points, dc[f"iup{k}"]) + np.interp(vpre, points, dc[f"idn{k}"]))
            slope = np.polyfit(offsets[near], charge[k][near], 1)[0]
            ratios[k] = slope / icp
            print(f"{name}_k{k} = {ratios[k]:.4f}")
        worst[span] = max(ratios, key=lambda k: abs(ratios[k] - 1))
        print(f"{name} = {ratios[worst[span]]:.4f}")
    k = worst[50e-12]
    icp = 0.5 * (np.interp(vpre, points, dc[f"iup{k}"]) + np.interp(vpre, points, dc[f"idn{k}"]))
    print(f"gain_offset_ps = {float(np.mean(charge[k][offsets == 0])) / icp * 1e12:.2f}")

    # 5. The limiter: the cut's one-sided time, the pair that passes whole, the charge's monotony
    icp = 0.5 * (np.interp(vpre, points, dc[f"iup{LIMIT_CODE}"]) + np.interp(vpre, points, dc[f"idn{LIMIT_CODE}"]))
    offsets, charge = limit_step(folder, preamble, vdd)
    cuts, passes, drop = {}, {}, 0.0
    for side, sign in (("up", 1), ("dn", -1)):
        pick = np.nonzero(sign * offsets > 0)[0]
        pick = pick[np.argsort(sign * offsets[pick])]
        q_lim = sign * charge["a"][pick] / icp
        q_open = sign * charge["o"][pick] / icp
        ahead = sign * offsets[pick]
        for a, q in zip(ahead[:-1], q_lim[:-1]):
            print(f"q_{side}_{a * 1e12:.0f}ps_ns = {q * 1e9:.4f}")
        cuts[side] = q_lim[-1]
        print(f"cut_{side}_ns = {cuts[side] * 1e9:.4f}")
        j = int(np.argmin(np.abs(ahead - PASS_OFFSET)))
        passes[side] = (q_lim[j] / q_open[j] - 1) * 100
        print(f"pass_{side}_pct = {passes[side]:.3f}")
        drop = max(drop, float(np.max(q_lim[:-1] - q_lim[1:])))
    print(f"cut_min_ns = {min(cuts.values()) * 1e9:.4f}")
    print(f"cut_max_ns = {max(cuts.values()) * 1e9:.4f}")
    print(f"pass_pct = {max(abs(x) for x in passes.values()):.3f}")
    print(f"cut_drop_ps = {max(drop, 0.0) * 1e12:.2f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"pump_cpu_s = {used.ru_utime + used.ru_stime:.1f}")

if __name__ == "__main__":
    main()
