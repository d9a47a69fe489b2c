#!/usr/bin/env python3
"""unaring's loop at one corner: the parts that the loop bench (model/loopbench.py) and `make loop`
share, and `make loop` itself, the whole transistor loop from the preset.

Run through signoff as the loop bench, which reads $SIGNOFF_HEADER (the corner's models, .temp and
vdd), $SIGNOFF_NETLIST (the leaf blocks, with the kit's standard cells that they use) and works in
$SIGNOFF_DIR. `LOOP_WHOLE=1 python3 model/bench.py loop` (the loop bench's own command with that
variable; `make loop`) runs main() below in place of the bench's settling run and transistor pair:

1. The ring run (ring_run): regulator + ring + level restorer at this corner, every band, VCTRL held
   at VPRE (PHI = 0) by the regulator's preset from the transistor bias: the counts of the
   controller's band search; model/rules.py chooses the band from them. The curve run (curve_run):
   the chosen band at VPRE's upper level (PHI = 1, the second count; rules.py chooses the IC code)
   and at two VCTRL points from a source 50 mV either side of VPRE, the fastest driving the divider
   at N = 20 from its reset: the band's frequency and supply current against VREG, the VCTRL of
   1 GHz, Kvco there, and the divider's latency. The loop bench shares the ring run but not the curve
   run: it takes the band's curve from the model bench's staircase, which it runs for its model's
   Kvco anyway, and the latency from the model bench's divider deck (model/loopbench.py, characterise).
2. The whole loop (every block on transistors, blocks/unaring_pll.spice), N = 20, 100 fF on
   CLK_OUT, gate open, from the preset: VCTRL = VPRE (PRE held and the pump off for PRESET_TIME),
   the band and IC code as chosen, LIM = 0 (Acquire), and REF's first edge PHASE_ERROR ahead of
   FB's first edge after the divider's release (predicted from the ring run's frequency at VPRE and
   the divider's latency; the measured first error is printed). Run for LOOP_TSTOP (default 3 us,
   3 to 10 us; about 8 core-minutes a microsecond).

It prints, from the simulated edges: freq_error_ppm (CLK_OUT's mean frequency over the last
microsecond against 1 GHz; only when the phase error has stayed within 100 ps from a REF edge at
least 1 us before the run's end, else no value and the reason on stderr), power_mw (mean supply power over that microsecond), duty_pct at CLK_OUT,
settle_us (from the preset's end to the REF edge after which the phase error between REF's and FB's
rising edges stays within 100 ps), phase_error_start_ps and phase_error_end_ps, and the choices
behind them. LOOP_IDEAL (a comma list of blocks, or "all") keeps those blocks behavioural
(benches/ideal.spice) in this mode only: the swap runs.
"""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import rawfile  # noqa: E402

F_REF = 50e6
RATIO_CODE = 2            # n = 2: N = 2 * (8 + 2) = 20
N_RATIO = 2 * (8 + RATIO_CODE)
F_TARGET = F_REF * N_RATIO
RELEASE = 10.05e-9        # the divider's (and gate's) reset ends here, once the ring runs
PHASE_ERROR = 3e-9        # the stated phase error at the start: REF's first edge this far ahead of FB's
PRESET_TIME = 60e-9       # PRE and the pump's EN held (VCTRL = VPRE) this long at the start of a run from the preset
SETTLED_PS = 100          # the phase error counted as settled within +-100 ps (the lock detector's criterion)
RING_STEP = "tran 20p {stop:.6g} 0 19.7p"   # 50 steps a 1 GHz cycle
RING_STOP = 70.013e-9     # the ring runs: a stop off the step grid (kit notes)
RING_COUNT = 45e-9        # edges counted from here: the regulator, started with the ring at rest, dips and
                          # settles with a 12 to 15 ns tail (ss_cold: 13 mV low at 30 ns, 3 mV at 45 ns)
CURVE_STOP = 70.013e-9    # the curve run: two FB edges after the divider's latency (about 27 input periods at 1.1 GHz)
CURVE_STEP = 0.05         # the band's curve: VCTRL points this far either side of VPRE


def fail(message):
    print(f"loop bench: {message}", file=sys.stderr)
    sys.exit(1)


def need(name):
    value = os.environ.get(name)
    if not value:
        fail(f"${name} is not set: run this bench through signoff (signoff sim signoff/unaring.toml loop)")
    return value


BLOCKS = ["bias", "pfd", "pwflag", "cp", "lpf", "reg", "ring", "lvl", "divider", "gate", "ckdiv4"]


def behavioural(text, ideal):
    """Instance lines that name a block in ideal get its behavioural stand-in (benches/ideal.spice)."""
    def swap(match):
        words = match[0].split()
        return " ".join(words[:-1] + ["ideal_" + words[-1]]) if words[-1].lower() in ideal else match[0]
    return re.sub(r"(?m)^[xX]\S*(?:[ \t]+\S+)+[ \t]*$", swap, text)


class Corner:
    """This corner's files and supply, from signoff's environment. LOOP_IDEAL (a comma list of block
    names, or "all"; whole loop only) keeps those blocks behavioural: the swap runs."""

    def __init__(self, ideal_allowed=False):
        self.header, self.netlist = need("SIGNOFF_HEADER"), need("SIGNOFF_NETLIST")
        self.folder = Path(need("SIGNOFF_DIR"))
        self.vdd = float(need("SIGNOFF_VDD"))
        self.name = os.environ.get("SIGNOFF_CORNER", "?")
        cells = Path(self.netlist).read_text()
        parents = [ROOT / "blocks" / "divider.spice", ROOT / "blocks" / "unaring_pll.spice"]
        words = [word.strip().lower() for word in os.environ.get("LOOP_IDEAL", "").split(",") if word.strip()]
        self.ideal = set(BLOCKS) if words == ["all"] else set(words)
        if self.ideal - set(BLOCKS):
            fail(f"LOOP_IDEAL names no block: {', '.join(sorted(self.ideal - set(BLOCKS)))}")
        if self.ideal and not ideal_allowed:
            fail("LOOP_IDEAL is for the whole loop only (LOOP_WHOLE=1): the loop bench's figures are the transistors'")
        self.preamble = "\n".join([f'.include "{self.header}"', f'.include "{self.netlist}"',
                                   *([f'.include "{ROOT}/benches/ideal.spice"'] if self.ideal else []),
                                   *(path.read_text() for path in parents)])
        if not re.search(r"(?im)^\.subckt\s+sky130_fd_sc_hd__dfrtp_1\b", cells):
            fail("$SIGNOFF_NETLIST holds no kit standard cells for the PFD")

    def deck(self, title, lines):
        text = "\n".join([f"* unaring loop bench: {title}", self.preamble, *lines, ".end"]) + "\n"
        return behavioural(text, self.ideal) if self.ideal else text


def ngspice(deck, name, folder):
    """Runs one deck in batch mode; any error, time-step failure or non-zero exit fails the bench."""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    # an operating point that ngspice reaches only through its transient fallback has dropped the
    # deck's .ic: the run would not start where it says
    bad = [line for line in log.split("\n")
           if re.search(r"^\s*(Error|ERROR|Fatal)\b|[Tt]imestep too small|aborted|simulation\(s\) aborted|run simulation failed"
                        r"|source stepping failed", line)]
    if done.returncode != 0 or bad:
        fail(f"ngspice failed on {name}.sp: {(bad or ['exit code %d' % done.returncode])[0].strip()}; see {folder / (name + '.log')}")
    return log


def cpu_seconds():
    """CPU time so far of this process and of the ngspice runs it has waited for."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def mean(time, wave):
    """Time average of a waveform on a non-uniform time grid (trapezoids)."""
    return float(np.sum(0.5 * (wave[1:] + wave[:-1]) * np.diff(time)) / (time[-1] - time[0]))


def bits(name, value, width, vdd):
    return [f"V{name}{k} {name}{k} 0 {vdd * ((value >> k) & 1):g}" for k in range(width)]


def counted(time, wave, level, start):
    """Mean frequency of a clock's rising edges after start (nan with fewer than 8 edges: the slowest
    band runs about 0.2 GHz at the window's floor, 4 edges in a 20 ns count)."""
    rises = rawfile.crossings(time, wave, level)
    rises = rises[rises >= start]
    return (rises.size - 1) / (rises[-1] - rises[0]) if rises.size >= 8 else math.nan


# ---- 1. the ring run: every band at the two preset levels, as the band search counts them ----

def ring_copies(k, band, vdd, vctrl_line):
    """Regulator + ring + restorer, copy k. The regulator's bias current is a copy (F source) of the
    transistor bias's IBREG, which the first copy's regulator draws; the ring's supply current is
    sensed by a 0 V source between VREG and the ring."""
    return [*bits(f"b{k}_", band, 3, vdd),
            vctrl_line,
            f"Xreg{k} vc{k} vreg{k} pre{k} vpre{k} ib{k} vdd 0 reg",
            f"Vi{k} vreg{k} vr{k} 0",
            f"Xring{k} vr{k} ro{k} b{k}_0 b{k}_1 b{k}_2 0 ring",
            f"Xlvl{k} ro{k} ck{k} ckb{k} vdd 0 lvl",
            f"Cck{k} ck{k} 0 30f", f"Cckb{k} ckb{k} 0 30f"]   # the divider's, the gate's and ckdiv4's inputs and wire


def ring_measure(wave, cases, vdd, start):
    """Per copy: (frequency at CK, mean VCTRL, mean VREG, mean ring current) after start."""
    time = wave["time"]
    keep = time >= start
    found = []
    for k in range(cases):
        freq = counted(time, wave[f"v(ck{k})"], vdd / 2, start)
        # the regulator still settles by 1 to 2 mV (up to 0.5 %) across the count; the frequency is
        # taken against the mean VREG over the same edges. A drift over 1 % means a ring not yet running.
        half = start + (time[-1] - start) / 2
        early = counted(time[time < half], wave[f"v(ck{k})"][time < half], vdd / 2, start)
        late = counted(time, wave[f"v(ck{k})"], vdd / 2, half)
        if not math.isnan(freq) and abs(early / late - 1) > 1e-2:
            fail(f"ring copy {k}: not settled in the ring run ({early / 1e9:.4f} then {late / 1e9:.4f} GHz)")
        found.append((freq, mean(time[keep], wave[f"v(vc{k})"][keep]), mean(time[keep], wave[f"v(vreg{k})"][keep]),
                      mean(time[keep], wave[f"i(vi{k})"][keep])))
    return found


def ring_run(corner, folder):
    """Every band with VCTRL held at VPRE (PHI = 0) by the regulator's preset, as the band search
    counts them. Returns [(f, vctrl, vreg, i_ring) by band], VPRE, the bias's IBREG current, and the
    upper VPRE (PHI = 1) of a second bias copy with nothing on its VPRE (the curve run's PHI = 1 bias:
    the loop bench counts the band there on the model bench's staircase, not in a curve run)."""
    vdd = corner.vdd
    lines = ["Vdd vdd 0 {vdd}",
             "Xbias vdd 0 vdd ibr vp 0 bias",                 # PHI = 0: VPRE = 10/18 VDD
             "Xbias1 vdd 0 vdd vdd vp1 vdd bias",             # PHI = 1: VPRE = 11/18 VDD
             "Vibr ib0 ibr 0"]                                 # IBREG's current, drawn by the first regulator
    for k in range(8):
        lines += ring_copies(k, k, vdd, f"Vpre{k} pre{k} 0 {{vdd}}")
        lines += [f"Epre{k} vpre{k} 0 vp 0 1",                # the bias's VPRE (a gate input: no load)
                  f"Cv{k} vc{k} 0 2p"]                        # VCTRL node: the preset follower drives it
        if k:
            lines.append(f"Fib{k} ib{k} 0 Vibr 1")            # the same IBREG current for every regulator
    guess = vdd * 10 / 18
    lines.append(".ic " + " ".join(f"v(vc{k})={guess:.4f} v(vreg{k})={guess:.4f} v(ro{k})=0" for k in range(8)))
    probes = " ".join(f"v(ck{k}) v(vc{k}) v(vreg{k}) i(vi{k})" for k in range(8)) + " v(vp) i(vibr) v(vp1)"
    lines += [".option method=trap", f".save {probes}", ".control", "set filetype=binary",
              RING_STEP.format(stop=RING_STOP), f"write ring.raw {probes}", ".endc"]
    ngspice(corner.deck("ring run, every band at the preset level", lines), "ring", folder)
    wave = rawfile.read(folder / "ring.raw")
    last = wave["time"] >= RING_COUNT
    return (ring_measure(wave, 8, vdd, RING_COUNT), float(np.mean(wave["v(vp)"][last])),
            float(np.mean(wave["i(vibr)"][last])), float(np.mean(wave["v(vp1)"][last])))


def curve_run(corner, folder, band, points, ibreg):
    """The chosen band at VPRE's upper level (PHI = 1, the band search's second count, through the
    regulator's preset; copy 0) and at the given VCTRL points from a source (PRE = 0; copies 1..),
    the last copy (the fastest, about 1.1 GHz) also driving the divider at N = 20 released from reset
    at RELEASE. Returns the copies' measures, the upper VPRE, and the divider's latency: input periods
    from the release to FB's first rising edge."""
    vdd = corner.vdd
    lines = ["Vdd vdd 0 {vdd}", "Vphi phi 0 {vdd}",
             "Xbias vdd 0 vdd vdd vp phi bias",               # PHI = 1: VPRE = 11/18 VDD
             *bits("n", RATIO_CODE, 3, vdd),
             f"Vdivrst div_rst 0 pwl(0 {{vdd}} {RELEASE - 50e-12:.5g} {{vdd}} {RELEASE:.5g} 0)",
             f"Xdiv ck{len(points)} ckb{len(points)} div_rst n0 n1 n2 fb vdd 0 divider",
             "Cfb fb 0 10f"]                                   # the PFD's FB input and its wire
    lines += ring_copies(0, band, vdd, "Vpre0 pre0 0 {vdd}") + ["Epre0 vpre0 0 vp 0 1", "Cv0 vc0 0 2p",
                                                                f"Iib0 ib0 0 {ibreg:.5g}"]
    for k, volts in enumerate(points, start=1):
        lines += ring_copies(k, band, vdd, f"Vc{k} vc{k} 0 {volts:.5f}")
        lines += [f"Vpre{k} pre{k} 0 0", f"Epre{k} vpre{k} 0 vp 0 1", f"Iib{k} ib{k} 0 {ibreg:.5g}"]
    count = len(points) + 1
    start = [vdd * 11 / 18, *points]
    lines.append(f".ic v(vc0)={start[0]:.4f} " + " ".join(f"v(vreg{k})={v:.4f} v(ro{k})=0" for k, v in enumerate(start)))
    probes = " ".join(f"v(ck{k}) v(vc{k}) v(vreg{k}) i(vi{k})" for k in range(count)) + " v(fb) v(vp)"
    lines += [".option method=trap", f".save {probes}", ".control", "set filetype=binary",
              RING_STEP.format(stop=CURVE_STOP), f"write curve.raw {probes}", ".endc"]
    ngspice(corner.deck(f"band {band} at the upper preset and across VCTRL, and the divider's latency", lines),
                  "curve", folder)
    wave = rawfile.read(folder / "curve.raw")
    found = ring_measure(wave, count, vdd, RING_COUNT)
    time = wave["time"]
    fb = rawfile.crossings(time, wave["v(fb)"], vdd / 2)
    fb = fb[fb > RELEASE]
    if fb.size < 2:
        fail("curve run: the divider gave fewer than two FB edges after its reset was released")
    driven = found[len(points)][0]
    ck = rawfile.crossings(time, wave[f"v(ck{len(points)})"], vdd / 2)
    periods = np.count_nonzero((ck > fb[0]) & (ck <= fb[1]))
    if periods != N_RATIO:
        fail(f"curve run: FB's first period holds {periods} input periods, not {N_RATIO}")
    vp = float(np.mean(wave["v(vp)"][time >= RING_COUNT]))
    # the latency in input periods, counted in CK edges (the regulator still settles during it): whole
    # periods between the first CK edge after the release and the last before FB's edge, and the two
    # fractions at its ends at the settled frequency
    inside = ck[(ck > RELEASE) & (ck < fb[0])]
    latency = (inside.size - 1) + (inside[0] - RELEASE) * driven + (fb[0] - inside[-1]) * driven
    return found, vp, latency


class BandCurve:
    """The chosen band's frequency and ring current against VREG, and VREG against VCTRL: quadratic
    least-squares fits through the ring and curve runs' points."""

    def __init__(self, points):
        f, vc, vr, i = (np.array(column) for column in zip(*points))
        self.f_of_vreg = np.polyfit(vr, f, 2)
        self.f_of_vctrl = np.polyfit(vc, f, 2)
        self.i_of_vreg = np.polyfit(vr, i, 2)
        self.span = (float(vc.min()), float(vc.max()))
        self.fit_error = float(np.max(np.abs(np.polyval(self.f_of_vreg, vr) / f - 1)))

    def vctrl_at(self, freq):
        roots = [r.real for r in np.roots(self.f_of_vctrl - np.array([0, 0, freq]))
                 if abs(r.imag) < 1e-9 and self.span[0] - 0.05 <= r.real <= self.span[1] + 0.05]
        if not roots:
            fail(f"the chosen band reaches {freq / 1e9:.3f} GHz nowhere near its measured points")
        return min(roots, key=lambda r: abs(r - sum(self.span) / 2))

    def kvco(self, vctrl):
        return float(np.polyval(np.polyder(self.f_of_vctrl), vctrl))


def characterise(corner, folder, printing=True):
    """The ring and curve runs, and the controller's choices from them (model/rules.py): returns a
    dict of the figures the loop runs start from."""
    import rules
    at_vpre, vpre0, ibreg, _ = ring_run(corner, folder)
    f_vpre = [f for f, _, _, _ in at_vpre]
    band = int(rules.choose_band(list(f_vpre), F_TARGET))
    if not 0 <= band <= 7 or math.isnan(f_vpre[band]):
        fail(f"rules.choose_band chose band {band}, which does not run at the preset level")
    v0 = at_vpre[band][1]
    found, vpre1, latency = curve_run(corner, folder, band, [v0 - CURVE_STEP, v0 + CURVE_STEP], ibreg)
    if vpre1 - vpre0 < 0.05:
        fail(f"the bias's PHI = 1 gives VPRE = {vpre1:.4f} V against {vpre0:.4f} V at PHI = 0: no upper preset level")
    f_lo, f_hi = f_vpre[band], found[0][0]
    code = int(rules.choose_ic(f_lo, f_hi, RATIO_CODE))      # rules takes the register code n (N = 2 * (8 + n))
    curve = BandCurve([at_vpre[band], *found])
    v_lock = curve.vctrl_at(F_TARGET)
    fig = dict(band=band, code=code, vpre=(vpre0, vpre1), f_lo=f_lo, f_hi=f_hi, curve=curve, v_lock=v_lock,
               kvco=curve.kvco(v_lock), latency=latency, ibreg=ibreg, f_at_vpre=f_vpre,
               vreg_lock=float(np.polyval(np.polyfit([p[1] for p in found[1:]], [p[2] for p in found[1:]], 1), v_lock)),
               cpu=cpu_seconds())
    if printing:
        for b in range(8):
            print(f"ring_band{b}_vpre_ghz = {f_vpre[b] / 1e9:.4f}")
        print(f"vpre_v = {vpre0:.4f}")
        print(f"vpre_phi1_v = {vpre1:.4f}")
        print(f"band = {band}")
        print(f"band_vpre_phi1_ghz = {f_hi / 1e9:.4f}")
        print(f"ic_code = {code}")
        print(f"vctrl_lock_v = {v_lock:.4f}")
        print(f"vreg_minus_vctrl_lock_mv = {(fig['vreg_lock'] - v_lock) * 1e3:.2f}")
        print(f"kvco_ghz_per_v = {fig['kvco'] / 1e9:.4f}")
        print(f"band_fit_error_pct = {curve.fit_error * 100:.4f}")
        print(f"divider_latency_periods = {latency:.3f}")
        print(f"ibreg_ua = {ibreg * 1e6:.3f}")
    return fig


# ---- 2. the whole transistor loop ----

def ref_edges(first, stop, shift_from=None, shift=0.0):
    """REF's rising edges from first, every 20 ns, up to stop; edges at or after shift_from move by
    shift (the phase step)."""
    edges = first + np.arange(int((stop - first) * F_REF) + 1) / F_REF
    if shift_from is not None:
        edges = np.where(edges >= shift_from, edges + shift, edges)
    return edges


def ref_source(edges, vdd, rise=50e-12):
    """REF as a piecewise-linear source: high for half a period from each edge (mid-rise at the edge)."""
    points = ["0 0"]
    for t in edges:
        points += [f"{t - rise / 2:.6e} 0", f"{t + rise / 2:.6e} {vdd:g}",
                   f"{t + 0.5 / F_REF - rise / 2:.6e} {vdd:g}", f"{t + 0.5 / F_REF + rise / 2:.6e} 0"]
    return "Vref ref 0 pwl(" + " ".join(points) + ")"


WHOLE_PROBES = "v(clk_out) v(fb) v(ref) v(vctrl) v(vreg) i(vdd) v(up) v(dn) v(ck4) v(upl) v(dnl)"


def subckt_nets(netlist, name):
    """The internal nets of subcircuit `name` in a netlist text (nodes of its devices that are not ports)."""
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s+([^\n]*)\n(.*?)^\.ends", netlist)
    if not match:
        fail(f"$SIGNOFF_NETLIST has no subcircuit {name}")
    ports = {word.lower() for word in match[1].split()}
    nets = set()
    for line in match[2].split("\n"):
        words = line.split()
        if not words or words[0][0] in "*+.":
            continue
        nodes = [w for w in words[1:] if "=" not in w][:-1] if words[0][0] in "xX" else words[1:3]
        nets |= {n.lower() for n in nodes}
    return sorted(nets - ports - {"0"})


def whole_deck(corner, fig, tstop, edges, vctrl0, preset, title, vreg0=None, lim=0, raw="loop.raw", extra_ic=""):
    """The whole loop on transistors: N = 20, the chosen band and IC code, 100 fF on CLK_OUT, the gate
    open once the divider runs, the limiter armed when lim (Locked). With preset, PRE = 1 and the pump
    off until PRESET_TIME (VCTRL = VPRE); without, the pump off until 0.8 ns after REF's first edge.
    The filter starts at vctrl0 on every node, VREG at vreg0; extra_ic adds .ic terms (other nodes)."""
    vdd = corner.vdd
    start = PRESET_TIME if preset else 0.0
    release = start + RELEASE
    ctl = {"phi": 0, "gate_en": 1}
    filter_ic = " ".join(f"v(xpll.xlpf.{net})={vctrl0:.5f}" for net in subckt_nets(Path(corner.netlist).read_text(), "lpf"))
    lines = ["Vdd vdd 0 {vdd}", ref_source(edges, vdd),
             *bits("b", fig["band"], 3, vdd), *bits("n", RATIO_CODE, 3, vdd), *bits("ic", fig["code"], 3, vdd),
             *(f"V{name} {name} 0 {vdd * value:g}" for name, value in ctl.items()),
             f"Vdivrst div_rst 0 pwl(0 {{vdd}} {release - 50e-12:.5g} {{vdd}} {release:.5g} 0)",
             f"Vgaterst gate_rst 0 pwl(0 {{vdd}} {release - 50e-12:.5g} {{vdd}} {release:.5g} 0)",
             # LIM rises after the operating point (the armed limiter has no DC solution at ss_cold:
             # the operating point failed and ngspice's fallback dropped the .ic), before any REF edge
             (f"Vlim lim 0 pwl(0 0 5n 0 5.05n {{vdd}})" if lim else "Vlim lim 0 0"),
             (f"Vpre pre 0 pwl(0 {{vdd}} {start - 50e-12:.5g} {{vdd}} {start:.5g} 0)" if preset else "Vpre pre 0 0"),
             # the pump off until the PFD is in a known state: with the preset, until its end; started
             # in lock, until 0.8 ns after REF's first edge, by when REF has reset a flip-flop that the
             # operating point left set (at ff_hot in the CI check of f86b4b3, DN held from t = 0 to
             # REF's first edge pulled VCTRL 16 mV down and the pair began a cycle slip)
             f"Vcpen cp_en 0 pwl(0 0 {(start if preset else edges[0] + 0.8e-9) - 50e-12:.5g} 0 "
             f"{start if preset else edges[0] + 0.8e-9:.5g} {{vdd}})",
             "Xpll ref clk_out b0 b1 b2 n0 n1 n2 ic0 ic1 ic2 div_rst pre phi cp_en lim gate_en gate_rst closed fb up dn ck4"
             " upl dnl vctrl vreg vdd 0 unaring_pll",
             "Cload clk_out 0 100f",                       # the ADC's clock input
             "Cck4 ck4 0 10f",                             # the logic's ring-domain clock tree
             "Cfbl fb 0 5f", "Cupl up 0 5f", "Cdnl dn 0 5f", "Cupf upl 0 5f", "Cdnf dnl 0 5f",   # the logic's inputs
             f".ic v(vctrl)={vctrl0:.5f} {filter_ic} v(vreg)={vreg0 if vreg0 is not None else vctrl0:.5f} v(xpll.ro)=0"
             + (f" {extra_ic}" if extra_ic else ""),
             # The operating point with the .ic held: at ss_cold gmin and source stepping both failed
             # (Newton's limit 100, and 1000 alone), and the transient fallback would drop the .ic. A
             # 1 TOhm shunt on every node (1 pA at 1 V, far below the pump's tens of uA and the pA of
             # leakage that the model bench measures without it) lets dynamic gmin stepping complete
             ".option method=trap itl1=1000 rshunt=1e12", f".save {WHOLE_PROBES}", ".control", "set filetype=binary",
             RING_STEP.format(stop=tstop + 13e-12), f"write {raw} {WHOLE_PROBES}", ".endc"]
    return corner.deck(title, lines), release


def phase_errors(time, ref, fb, vdd, after):
    """(REF edge time, FB edge - REF edge) for each REF rising edge after `after` that has an FB
    rising edge within half a REF period of it."""
    r = rawfile.crossings(time, ref, vdd / 2)
    f = rawfile.crossings(time, fb, vdd / 2)
    r = r[r > after]
    pairs = []
    for t in r:
        near = f[np.abs(f - t) < 0.5 / F_REF]
        if near.size:
            pairs.append((t, near[np.argmin(np.abs(near - t))] - t))
    return np.array(pairs).reshape(-1, 2)


def settle_time(errors, bound):
    """The REF edge after the last one whose |phase error| exceeded bound (nan if the last one did)."""
    outside = np.nonzero(np.abs(errors[:, 1]) > bound)[0]
    if outside.size == 0:
        return errors[0, 0]
    if outside[-1] == len(errors) - 1:
        return math.nan
    return errors[outside[-1] + 1, 0]


def main():
    """`make loop`: the whole transistor loop from the preset with a phase error."""
    corner = Corner(ideal_allowed=True)
    folder, vdd = corner.folder, corner.vdd
    tstop = float(os.environ.get("LOOP_TSTOP", "3e-6"))
    if not 3e-6 <= tstop <= 10e-6:
        fail(f"LOOP_TSTOP = {tstop} is outside 3 to 10 us")
    fig = characterise(corner, folder)
    release = PRESET_TIME + RELEASE
    first_fb = release + fig["latency"] / fig["f_at_vpre"][fig["band"]]
    # REF's first edge comes after the preset, PHASE_ERROR ahead of FB's first edge (none before it,
    # so the first comparison states the error)
    edges = ref_edges(first_fb - PHASE_ERROR, tstop)
    deck, _ = whole_deck(corner, fig, tstop, edges, fig["vpre"][0], True, "the whole loop from the preset")
    ngspice(deck, "loop", folder)
    wave = rawfile.read(folder / "loop.raw")
    time = wave["time"]
    last = time >= time[-1] - 1e-6
    rises = rawfile.crossings(time, wave["v(clk_out)"], vdd / 2)
    falls = rawfile.crossings(time, wave["v(clk_out)"], vdd / 2, rising=False)
    window = rises[rises >= time[-1] - 1e-6]
    if window.size < 100:
        fail(f"CLK_OUT has {window.size} rising edges in the last microsecond: the loop or the gate is dead")
    frequency = (window.size - 1) / (window[-1] - window[0])
    highs = [falls[falls > t][0] - t for t in window[:-1] if np.any(falls > t)]
    duty = np.mean(highs) / np.mean(np.diff(window))
    power = -mean(time[last], wave["i(vdd)"][last]) * vdd
    errors = phase_errors(time, wave["v(ref)"], wave["v(fb)"], vdd, release)
    if errors.shape[0] < 10:
        fail("fewer than ten REF edges with an FB edge near them: the loop did not run")
    settled = settle_time(errors, SETTLED_PS * 1e-12)
    np.savetxt(folder / "loop_errors.txt", errors, header="ref_edge_s fb_minus_ref_s")
    # freq_error_ppm only from a run that has settled at least 1 us before its end, so that the last
    # microsecond, over which it is counted, is all in lock: a loop still slewing 90 ps a
    # microsecond would read 90 ppm and pass
    if not math.isnan(settled) and settled <= time[-1] - 1e-6:
        print(f"freq_error_ppm = {abs(frequency / F_TARGET - 1) * 1e6:.3f}")
    else:
        when = "is still outside 100 ps at the run's end" if math.isnan(settled) else \
            f"stays within 100 ps only from {(settled - PRESET_TIME) * 1e6:.3f} us, less than 1 us before the run's end"
        print(f"loop bench: the phase error {when}: no freq_error_ppm (CLK_OUT read "
              f"{abs(frequency / F_TARGET - 1) * 1e6:.3f} ppm off over the last microsecond, not in lock throughout)",
              file=sys.stderr)
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"duty_pct = {duty * 100:.3f}")
    print(f"phase_error_start_ps = {errors[0, 1] * 1e12:.1f}")
    print(f"phase_error_end_ps = {errors[-1, 1] * 1e12:.2f}")
    if math.isnan(settled):
        print("loop bench: the phase error is still outside 100 ps at the run's end; no settling time", file=sys.stderr)
    else:
        print(f"settle_us = {(settled - PRESET_TIME) * 1e6:.3f}")
    print(f"vctrl_end_v = {mean(time[last], wave['v(vctrl)'][last]):.4f}")
    print(f"tstop_us = {tstop * 1e6:.3g}")
    if corner.ideal:
        print(f"behavioural_blocks = {len(corner.ideal)}")
        print(f"loop bench: behavioural blocks: {', '.join(sorted(corner.ideal))}", file=sys.stderr)
    print(f"cpu_s = {cpu_seconds():.0f}")


if __name__ == "__main__":
    main()
