"""The blocks measured at one corner for the loop model: each function writes one ngspice deck that
includes $SIGNOFF_HEADER (the corner's models, .temp, vdd) and $SIGNOFF_NETLIST (the leaf cells), runs
it in its own folder and returns what it measured. Nothing here is a hand figure: every number the
model uses comes out of these simulations.

    band_deck / bands         regulator + ring + restorer per band, VCTRL stepped across the window;
                              curve, lock_point, ring_load: a band's PCHIP, its lock point and Kvco there,
                              and the ring's load on the regulator there (the model and loop benches)
    dc_decks / dc_results     Icp of every code (bias + pump), the leakage of the whole VCTRL node with
                              EN low (pump, regulator input and its preset switch, filter), the preset levels
    ac_deck / ac_results      the filter's impedance (R, C1, C2 fitted) and the regulator's VCTRL -> VREG
                              response at each lock point (its pole)
    isf_deck / isf            20 to 50 charge kicks into the ring's nodes in one transient, beside an
                              unkicked twin: the impulse sensitivity function
    ring_noise_deck           .noise of each ring device at bias points sampled over one cycle
    reg_noise_deck            .noise of the regulator and bias at VREG
    pump_noise_deck           .noise of the pump with both sides on, into VCTRL
    pfd_deck / pfd_results    the PFD with the lock flags: its pulse in lock (the pump's on-time), each
                              output's delay, the reset overlap, the flags' delays on held pulses
    divider_deck              the divider's latency from its reset
    kpd_decks / kpd_read      the PFD + pump's charge per REF period against the FB - REF offset near
                              lock (Kpd, C/s), with the transistor bias, VCTRL held at the lock point, one
                              offset a deck; and a held UP and a held DN: the limiter's cut (held_results)
"""

import math
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

import raw

ROOT = Path(__file__).resolve().parent.parent
F_REF = 50e6
WINDOW_FLOOR = 0.8            # the VCTRL window's nominal ends: 0.8 V to VDD - 0.6 V
WINDOW_HEADROOM = 0.6
TRACK_MV = 10.0               # a band's point counts only where VREG tracks VCTRL within 10 mV
STEP_NS = 20.0                # each VCTRL level of the band staircase: 2 ns ramp, 8 ns settle, count
FIRST_NS = 30.0               # the first level: the ring starts
COUNT_NS = 10.0               # frequency counted over each level's last 10 ns
CK_LOAD = "25f"               # the divider's and gate's inputs on CK and CKB
KICK_Q = 1e-15                # charge of one ISF kick: small (kicks of 3 fC gave the same rms h within 0.4 %
                              # at tt, in a check run of isf_deck outside the bench)
KICK_NS = (20.0, 4.0)         # first kick after 20 ns, then one about every 4 ns (whole periods plus a step)
KICKS_PER_NODE = 16           # 48 kicks in all, on the ring's three nodes in turn
NOISE_SAMPLES = 40            # bias points over one ring cycle for .noise
RELEASE_NS = 2.0              # the divider's reset ends here in its deck


class SimulationError(RuntimeError):
    pass


def window(vdd):
    return WINDOW_FLOOR, vdd - WINDOW_HEADROOM


def preamble(env, title):
    return "\n".join([f"* {title}", f'.include "{env["header"]}"', f'.include "{env["netlist"]}"'])


def run(deck, name, folder):
    """One ngspice run in its own folder; raises SimulationError on any error."""
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    # no .spiceinit of its own here: signoff's start-up file (SPICE_USERINIT_DIR: one thread, the kit's
    # ngbehavior=hsa) must hold for these decks as for every other bench
    (folder / f"{name}.sp").write_text(deck)
    start = time.time()
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    print(f"model bench: deck {name}: {time.time() - start:.1f} s wall", file=sys.stderr)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.split("\n")
           if re.search(r"^\s*(Error|ERROR|Fatal)\b|[Tt]imestep too small|aborted|singular matrix|doAnalyses", line)]
    if done.returncode != 0 or bad:
        raise SimulationError(f"ngspice failed on {name}: {(bad or ['exit code %d' % done.returncode])[0].strip()}; "
                              f"see {folder / (name + '.log')}")
    return folder


def run_all(jobs, folder):
    """Several decks, one after another (one ngspice process a run folder: signoff runs the benches side by
    side on every core, and two processes a run folder left twice as many processes as cores, which read
    up to 28 % more CPU for the same deck): jobs = [(deck, name)]; returns their folders."""
    return [run(deck, name, folder) for deck, name in jobs]


def bits(prefix, value, vdd, count=3):
    return [f"V{prefix}{k} {prefix}{k} 0 {vdd * ((value >> k) & 1):g}" for k in range(count)]


# ---------------------------------------------------------------------------------------------- bands

def band_levels(vdd):
    lo, hi = window(vdd)
    count = int(math.ceil((hi - lo) / 0.05 - 1e-9)) + 1
    return np.linspace(lo, hi, count)


def band_deck(env, bands, vdd):
    """Regulator + ring + restorer for each band, each from its own bias block; VCTRL from an ideal
    staircase source across the window."""
    levels = band_levels(vdd)
    pwl = [f"0n {levels[0]:.4f}"]
    for k in range(1, len(levels)):             # level k from FIRST + (k-1) STEP (a 2 ns ramp) to FIRST + k STEP
        start = FIRST_NS + STEP_NS * (k - 1)
        pwl += [f"{start:.3f}n {levels[k - 1]:.4f}", f"{start + 2:.3f}n {levels[k]:.4f}"]
    lines = [preamble(env, "model bench: bands"), f"Vdd vdd 0 {vdd}", "Vlo lo 0 0",
             "Vc vc 0 pwl(" + " ".join(pwl) + ")"]
    probes = []
    for b in bands:
        lines += [*bits(f"b{b}_", b, vdd),
                  f"Xbias{b} vdd 0 ibcp{b} ib{b} vpre{b} lo bias", f"Vibcp{b} vdd ibcp{b} 0",
                  f"Xreg{b} vc vreg{b} lo vpre{b} ib{b} vdd 0 reg",
                  f"Vmr{b} vreg{b} vr{b} 0",
                  f"Xring{b} vr{b} ro{b} b{b}_0 b{b}_1 b{b}_2 0 ring",
                  f"Xlvl{b} ro{b} ck{b} ckb{b} vdd 0 lvl",
                  f"Cck{b} ck{b} 0 {CK_LOAD}", f"Cckb{b} ckb{b} 0 {CK_LOAD}"]
        probes += [f"v(ck{b})", f"v(vreg{b})", f"i(vmr{b})"]
    probes += ["v(vc)"]
    tstop = FIRST_NS + STEP_NS * (len(levels) - 1) + 0.013
    lines += [".ic " + " ".join(f"v(ro{b})=0" for b in bands), ".option method=trap",
              f".save {' '.join(probes)}", ".control", "set filetype=binary",
              f"tran 20p {tstop:.3f}n 0 19.7p", f"write bands.raw {' '.join(probes)}", ".endc", ".end"]
    return "\n".join(lines)


def bands(folder, bands_run, vdd):
    """Per band: list of dict(vctrl, f, vreg, vreg_err (mV), i_ring, ok) over the staircase."""
    wave = raw.read(Path(folder) / "bands.raw")
    time = wave["time"]
    levels = band_levels(vdd)
    curves = {}
    for b in bands_run:
        rises = raw.crossings(time, wave[f"v(ck{b})"], vdd / 2)
        points = []
        for k, v in enumerate(levels):
            end = (FIRST_NS + STEP_NS * k) * 1e-9
            span = (time >= end - COUNT_NS * 1e-9) & (time <= end)
            edges = rises[(rises >= end - COUNT_NS * 1e-9) & (rises <= end)]
            f = (edges.size - 1) / (edges[-1] - edges[0]) if edges.size >= 6 else math.nan
            vreg = float(np.trapezoid(wave[f"v(vreg{b})"][span], time[span]) / (time[span][-1] - time[span][0]))
            iring = float(np.trapezoid(wave[f"i(vmr{b})"][span], time[span]) / (time[span][-1] - time[span][0]))
            err = (vreg - v) * 1e3
            points.append(dict(vctrl=float(v), f=f, vreg=vreg, vreg_err=err, i_ring=iring,
                               ok=bool(f == f and abs(err) <= TRACK_MV)))
        curves[b] = points
    return curves


def curve(points):
    """(vctrl, f) of a band's valid points, and a PCHIP through them (None under three points)."""
    from scipy.interpolate import PchipInterpolator
    good = [(p["vctrl"], p["f"]) for p in points if p["ok"]]
    if len(good) < 3:
        return good, None
    v, f = np.array(good).T
    return good, PchipInterpolator(v, f)


def at(curve_fit, good, v):
    """A band's frequency at VCTRL = v, nan outside its valid span."""
    if curve_fit is None or not good[0][0] - 1e-6 <= v <= good[-1][0] + 1e-6:
        return math.nan
    return float(curve_fit(v))


def lock_point(curve_fit, good, target):
    """VCTRL where the band runs at target, and the slope there (Kvco, Hz/V); None if not in its span."""
    if curve_fit is None:
        return None
    v = np.linspace(good[0][0], good[-1][0], 2001)
    f = curve_fit(v)
    k = np.nonzero(np.diff(np.sign(f - target)))[0]
    if k.size == 0:
        return None
    lo, hi = v[k[0]], v[k[0] + 1]
    for _ in range(60):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if (curve_fit(mid) - target) * (curve_fit(lo) - target) > 0 else (lo, mid)
    return lo, float(curve_fit.derivative()(lo))


def ring_load(points, vlock):
    """The ring as the regulator's load at VCTRL = vlock, from a band's valid points: (mean supply
    current, its incremental conductance against VREG, VREG), interpolated."""
    good = [p for p in points if p["ok"]]
    vv = np.array([p["vctrl"] for p in good])
    ir = np.array([p["i_ring"] for p in good])
    vr = np.array([p["vreg"] for p in good])
    return (float(np.interp(vlock, vv, ir)), float(np.interp(vlock, vv, np.gradient(ir, vr))),
            float(np.interp(vlock, vv, vr)))


# ----------------------------------------------------------------------------------- DC: pump, leakage

def dc_decks(env, vdd):
    """Two DC decks. "dc": a sweep of VCTRL across the window nested in a sweep of the pump's code k =
    0..7 (its bits decoded from one swept source), with bias + pump copies holding UP (source) and DN
    (sink), EN = 1, LIM = 0. "dc_node": VCTRL alone across the window, with the whole VCTRL node with
    EN low (pump with DN held as after a lost REF, LIM = 1; regulator with PRE = 0; filter) on its own
    bias, and the preset levels (bias with PHI = 0 and 1, regulator with PRE = 1 driving the filter),
    which depend on no code. Every point of these circuits needs ngspice's gmin stepping (even a copy
    that the swept source does not touch), so each copy is swept only over what moves it: under the
    kit's HSPICE compatibility (signoff's start-up file) a .dc sweep solves every point from scratch, so
    the direct Newton attempt that fails first at each point is skipped (noopiter). Only "dc_node" reads
    a leakage and takes a gmin of 1e-15 S; "dc" reads uA at the default gmin: at 1e-15 S under KLU six
    of its 80 points at ff fell through gmin and source stepping to a transient operating point, which
    read the currents wrong there (icp0_mismatch_pct 37.86, icp5_mismatch_pct 303.76, 4.3 to 4.5 % at
    the other codes: the model bench at ff, signoff sim on 1c808da) and cost the most CPU of any deck."""
    lo, hi = window(vdd)
    head = [f"Vdd vdd 0 {vdd}", f"Vsw vsw 0 {lo}", "Vlo lo 0 0", "Vhi hi 0 {vdd}"]
    tail = lambda vectors, sweep, raw, options: [
        f".option noopiter {options}", f".save {' '.join(vectors)}", ".control", "set filetype=binary", sweep,
        f"write {raw} {' '.join(vectors)}", ".endc", ".end"]
    pump = [preamble(env, "model bench: pump currents at every code"), *head, "Vcode code 0 0",
            *(f"Bic{bit} ic{bit} 0 v = {vdd} * (floor(v(code) / {2 ** bit} + 0.01) - 2 * floor(v(code) / {2 ** (bit + 1)} + 0.01))"
              for bit in range(3))]
    for side, (up, dn) in (("u", (1, 0)), ("d", (0, 1))):
        pump += [f"Xb{side} vdd 0 ibcp{side} ibr{side} vpre{side} lo bias", f"Vibr{side} vdd ibr{side} 0",
                 f"Xcp{side} {'hi' if up else 'lo'} {'lo' if up else 'hi'} {'hi' if dn else 'lo'} {'lo' if dn else 'hi'} "
                 f"hi lo ic0 ic1 ic2 ibcp{side} vc{side} vdd 0 cp",
                 f"Vm{side} vsw vc{side} 0"]
    pump += tail(["i(vmu)", "i(vmd)"], f"dc vsw {lo:.4f} {hi + 1e-4:.4f} 0.05 vcode 0 7 1", "dc.raw", "")
    # the whole VCTRL node with EN low (its code bits at 0)
    node = [preamble(env, "model bench: leakage of the VCTRL node, preset levels"), *head,
            "Xbl vdd 0 ibcpl ibrl vprel lo bias",
            "Xcpl lo hi hi lo lo hi lo lo lo ibcpl vcl vdd 0 cp",
            "Xregl vcl vregl lo vprel ibrl vdd 0 reg", "Iregl vregl 0 0.5m",
            "Xlpfl vcl 0 lpf", "Vml vsw vcl 0"]
    # the preset: bias at PHI = 0 and 1, regulator with PRE = 1 driving the filter
    for phi in (0, 1):
        node += [f"Xbp{phi} vdd 0 ibcpp{phi} ibrp{phi} vprep{phi} {'hi' if phi else 'lo'} bias",
                 f"Vibcpp{phi} vdd ibcpp{phi} 0",
                 f"Xregp{phi} vcp{phi} vregp{phi} hi vprep{phi} ibrp{phi} vdd 0 reg", f"Iregp{phi} vregp{phi} 0 0.5m",
                 f"Xlpfp{phi} vcp{phi} 0 lpf"]
    node += tail(["i(vml)", "v(vcp0)", "v(vcp1)", "v(vprep0)", "v(vprep1)"],
                 f"dc vsw {lo:.4f} {hi + 1e-4:.4f} 0.05", "dc_node.raw",
                 "gmin=1e-15")   # the default 1e-12 S across every junction reads as pA of leakage
    return [("\n".join(pump), "dc"), ("\n".join(node), "dc_node")]


def dc_results(pump_folder, node_folder, vdd):
    """dict(v = VCTRL points, icp_up[k], icp_dn[k] (A, > 0), leak_a (A onto VCTRL, signed), vpre = (PHI 0, 1)
    as the preset drives VCTRL, vpre_bias = the bias's VPRE levels)."""
    wave = raw.read(Path(pump_folder) / "dc.raw")
    node = raw.read(Path(node_folder) / "dc_node.raw")
    lo, hi = window(vdd)
    v = np.arange(lo, hi + 1e-4, 0.05)
    count = v.size
    if wave["i(vmu)"].size != 8 * count or node["i(vml)"].size != count:
        raise SimulationError(f"dc: {wave['i(vmu)'].size} and {node['i(vml)'].size} points, {8 * count} and {count} expected")
    shape = lambda x: np.real(x).reshape(8, count)
    up = -shape(wave["i(vmu)"])            # UP sources current into VCTRL: out of the meter
    dn = shape(wave["i(vmd)"])             # DN sinks it
    leak = -np.real(node["i(vml)"])        # current the node's devices put onto VCTRL
    return dict(v=v, icp_up=up, icp_dn=dn, leak_a=leak,
                vpre=(float(np.real(node["v(vcp0)"][0])), float(np.real(node["v(vcp1)"][0]))),
                vpre_bias=(float(np.real(node["v(vprep0)"][0])), float(np.real(node["v(vprep1)"][0]))))


# ------------------------------------------------------------------------------ AC: filter, regulator

def ac_deck(env, vdd, loads):
    """The filter's impedance from a 1 A AC current into VCTRL, and for each lock point (vctrl, i_ring,
    g_ring) the regulator's VCTRL -> VREG response with the ring as a noiseless load (its mean current
    and its incremental conductance, from the band deck)."""
    lines = [preamble(env, "model bench: filter impedance, regulator response"), f"Vdd vdd 0 {vdd}", "Vlo lo 0 0",
             "Iz 0 vz dc 0 ac 1", "Xlpf vz 0 lpf", "Rdc vz 0 1e12"]
    for j, (vctrl, i_ring, g_ring) in enumerate(loads):
        lines += [f"Xb{j} vdd 0 ibcp{j} ib{j} vpre{j} lo bias", f"Vibcp{j} vdd ibcp{j} 0",
                  f"Vc{j} vc{j} 0 dc {vctrl:.5f} ac 1",
                  f"Xreg{j} vc{j} vreg{j} lo vpre{j} ib{j} vdd 0 reg",
                  f"Gl{j} vreg{j} 0 vreg{j} 0 {g_ring:.6g}", f"Il{j} vreg{j} 0 {i_ring - g_ring * vctrl:.6g}"]
    vectors = ["v(vz)"] + [f"v(vreg{j})" for j in range(len(loads))]
    lines += [f".save {' '.join(vectors)}", ".control", "set filetype=binary",
              "ac dec 20 1k 1g", f"write ac.raw {' '.join(vectors)}", ".endc", ".end"]
    return "\n".join(lines)


def fit_filter(f, z):
    """R, C1, C2 from Y = 1/Z = s C2 + s C1 / (1 + s R C1) (least squares on log values)."""
    from scipy.optimize import least_squares
    s = 2j * math.pi * f
    y = 1 / z
    c_total = float(np.imag(y[0]) / (2 * math.pi * f[0]))
    c2_guess = float(np.imag(y[-1]) / (2 * math.pi * f[-1]))
    r_guess = 1 / float(np.max(np.real(y)))
    def residual(x):
        r, c1, c2 = np.exp(x)
        model = s * c2 + s * c1 / (1 + s * r * c1)
        d = (model - y) / np.abs(y)
        return np.concatenate([d.real, d.imag])
    x0 = np.log([r_guess, max(c_total - c2_guess, 1e-15), max(c2_guess, 1e-16)])
    r, c1, c2 = np.exp(least_squares(residual, x0, xtol=1e-12, ftol=1e-12).x)
    return float(r), float(c1), float(c2)


def fit_pole(f, h):
    """A single pole H = H0 / (1 + j f / fp) fitted to the response up to 30 MHz (the loop's range):
    returns (fp, H0, f_3db of the simulated response)."""
    from scipy.optimize import least_squares
    use = f <= 30e6
    h0 = h[0]
    def residual(x):
        model = h0 / (1 + 1j * f[use] / math.exp(x[0]))
        d = model - h[use]
        return np.concatenate([d.real, d.imag])
    fp = math.exp(least_squares(residual, [math.log(50e6)]).x[0])
    below = np.nonzero(np.abs(h) < abs(h0) / math.sqrt(2))[0]
    f3 = float(f[below[0]]) if below.size else math.nan
    return fp, float(abs(h0)), f3


def ac_results(folder, count):
    wave = raw.read(Path(folder) / "ac.raw")
    f = np.real(wave["frequency"])
    r, c1, c2 = fit_filter(f, wave["v(vz)"])
    regs = [fit_pole(f, wave[f"v(vreg{j})"]) for j in range(count)]
    return dict(r=r, c1=c1, c2=c2, reg=regs)


# ------------------------------------------------------------------------------- ring: ISF and .noise

def _ring_text(env):
    text = Path(env["netlist"]).read_text()
    match = re.search(r"^\.subckt\s+ring\s.*?^\.ends", text, re.S | re.M | re.I)
    if not match:
        raise SimulationError("the netlist has no ring cell")
    return match[0]


def _mos_lines(body):
    """(line index, words) of every MOS instance (a kit fet) in a subcircuit body."""
    out = []
    for k, line in enumerate(body):
        words = line.split()
        if words and words[0][0] in "xX" and any("fet" in w for w in words[1:6]):
            model = next(w for w in words[1:6] if "fet" in w)
            out.append((k, words, words.index(model)))
    return out


def ring_nodes(env):
    """The ring's oscillating nodes, in ring order: nets that are the drain of an nfet and a pfet and
    the gate of the next stage; ordered by following the stages from the OUT port."""
    body = _ring_text(env).split("\n")
    drains, gates = {}, {}
    for _, words, m in _mos_lines(body):
        if "nfet" in words[m] or "pfet" in words[m]:
            kind = "n" if "nfet" in words[m] else "p"
            drains.setdefault(words[1].lower(), set()).add(kind)
            gates.setdefault(words[1].lower(), set()).add(words[2].lower())
    inverter = {d: g for d, kinds in drains.items() if kinds == {"n", "p"} for g in gates[d]}
    if "out" not in inverter or len(inverter) != 3:
        raise SimulationError(f"the ring's three inverter nodes were not found: {sorted(inverter)}")
    order, node = [], "out"
    for _ in range(3):                       # OUT's input is node 2, whose input is node 1, ...
        order.append(node)
        node = inverter[node]
    return list(reversed(order))             # [node 1, node 2, out]: node 1 is driven by OUT


def ring_open(env, nodes, name="ring_open", split=False):
    """The ring cell with its inner nodes as ports (same devices). split = True also gives each inverter
    device's drain on a node its own port (NODE_n, NODE_p), so .noise can hold each one apart."""
    text = _ring_text(env)
    body = text.split("\n")
    head = body[0].split()
    inner = [n for n in nodes if n != "out"]
    extra = inner + ([f"{n}_{k}" for n in nodes for k in "np"] if split else [])
    body[0] = " ".join([".subckt", name] + head[2:] + extra)
    if split:
        for k, words, m in _mos_lines(body):
            drain = words[1].lower()
            if drain in nodes and words[2].lower() in nodes:      # an inverter device of the ring
                words[1] = f"{drain}_{'n' if 'nfet' in words[m] else 'p'}"
                body[k] = " ".join(words)
    return "\n".join(body)


def isf_deck(env, vdd, band, vreg, period, nodes):
    """Two copies of ring + restorer on an ideal VREG: one takes KICK_Q charge kicks on its three nodes in
    turn (triangles 20 ps wide), the other runs free on the same time grid."""
    kicks = []
    for j in range(3 * KICKS_PER_NODE):
        # kick j goes to node i = j mod 3, (j + 1/2) / 48 of a period into that node's own cycle, which starts
        # 2 (i + 1) / 3 of a period after OUT's (three equal inverting stages): the three nodes' kicks,
        # pooled in their own cycles, step evenly through one cycle
        i = j % 3
        own = ((j + 0.5) / (3 * KICKS_PER_NODE) + 2 * (i + 1) / 3) % 1.0
        kicks.append((nodes[i], KICK_NS[0] + (j * KICK_NS[1] / (period * 1e9) // 1 + own) * period * 1e9))
    tstop = kicks[-1][1] + 6.0
    peak = 2 * KICK_Q / 20e-12
    lines = [preamble(env, "model bench: ISF from charge kicks"), ring_open(env, nodes),
             f"Vdd vdd 0 {vdd}", f"Vreg vreg 0 {vreg:.5f}", *bits("b", band, vdd)]
    inner = [n for n in nodes if n != "out"]
    for copy in ("k", "c"):
        ports = " ".join(f"{n}{copy}" for n in inner)
        lines += [f"Xr{copy} vreg out{copy} b0 b1 b2 0 {ports} ring_open",
                  f"Xl{copy} out{copy} ck{copy} ckb{copy} vdd 0 lvl", f"Cck{copy} ck{copy} 0 {CK_LOAD}",
                  f"Cckb{copy} ckb{copy} 0 {CK_LOAD}"]
    for node in nodes:
        pts = ["0 0"]
        for n, tk in kicks:
            if n == node:
                pts += [f"{tk - 0.010:.4f}n 0", f"{tk:.4f}n {peak:.6g}", f"{tk + 0.010:.4f}n 0"]
        lines.append(f"Ik{node} 0 {node}k pwl({' '.join(pts)})")
    probes = [f"v({n}{c})" for n in nodes for c in "kc"]
    lines += [".ic " + " ".join(f"v(out{c})=0" for c in "kc"), ".option method=trap",
              f".save {' '.join(probes)}", ".control", "set filetype=binary",
              f"tran 5p {tstop:.3f}n 0 4.93p", f"write isf.raw {' '.join(probes)}", ".endc", ".end"]
    return "\n".join(lines), kicks


def isf(folder, kicks, nodes, vreg):
    """h(phase) in s/C: the kicked copy's edge delay per kick charge against the kick's phase in the
    kicked node's own cycle (phase 0 at that node's rising crossing of VREG/2). Returns (phase, h, period,
    node rising edges of the free copy, time, clean waveforms)."""
    wave = raw.read(Path(folder) / "isf.raw")
    time = wave["time"]
    rk = raw.crossings(time, wave["v(outk)"], vreg / 2)
    rc = raw.crossings(time, wave["v(outc)"], vreg / 2)
    count = min(rk.size, rc.size)
    rk, rc = rk[:count], rc[:count]
    d = rk - rc
    period = float(np.median(np.diff(rc[rc > 10e-9])))
    own = {n: raw.crossings(time, wave[f"v({n}k)"], vreg / 2) for n in nodes}
    times = [tk * 1e-9 for _, tk in kicks]
    phases, h = [], []
    for j, (node, tk) in enumerate(kicks):
        tk *= 1e-9
        before_lo = times[j - 1] + 2.0e-9 if j else tk - 4e-9
        after_hi = times[j + 1] - 0.1e-9 if j + 1 < len(kicks) else rk[-1]
        before = d[(rk > before_lo) & (rk < tk - 0.1e-9)]
        after = d[(rk > tk + 2.0e-9) & (rk < after_hi)]
        if before.size == 0 or after.size == 0:
            raise SimulationError(f"isf: no edges around kick {j} at {tk * 1e9:.2f} ns")
        last = own[node][own[node] <= tk]
        if last.size == 0:
            raise SimulationError(f"isf: node {node} has no rising edge before kick {j}")
        phases.append(((tk - last[-1]) / period) % 1.0)
        h.append((np.median(after) - np.median(before)) / KICK_Q)
    clean = {n: wave[f"v({n}c)"] for n in nodes}
    return np.array(phases), np.array(h), period, time, clean


def ring_noise_deck(env, vdd, band, vreg, samples, nodes):
    """.noise of the ring's inverter devices at bias points: samples = list of {node: voltage}. Each
    node is held by a source (its gates and capacitors), and each inverter device's drain on it by its
    own source whose current is read through a 1 Ohm CCVS; one .noise per device and bias point."""
    lines = [preamble(env, "model bench: ring .noise at bias points"), ring_open(env, nodes, "ring_split", split=True),
             ".options sparse", f"Vdd vdd 0 {vdd}", f"Vreg vreg 0 dc {vreg:.5f} ac 1", *bits("b", band, vdd)]
    inner = [n for n in nodes if n != "out"]
    split_ports = " ".join(f"{n}_{k}" for n in nodes for k in "np")
    lines.append(f"Xr vreg out b0 b1 b2 0 {' '.join(inner)} {split_ports} ring_split")
    for n in nodes:
        lines.append(f"Vg{n} {n} 0 0")
        for k in "np":
            lines += [f"Vh{n}{k} {n}_{k} 0 0", f"Ho{n}{k} o{n}{k} 0 Vh{n}{k} 1"]
    control = [".control"]
    for i, sample in enumerate(samples):
        for n in nodes:
            control += [f"alter vg{n} {sample[n]:.5f}", f"alter vh{n}n {sample[n]:.5f}", f"alter vh{n}p {sample[n]:.5f}"]
        for n in nodes:
            for k in "np":
                control += [f"noise v(o{n}{k}) vreg dec 2 1k 1g", "setplot noise1", f"wrdata s{i}_{n}{k}.txt onoise_spectrum",
                            "destroy all"]
    lines += control + [".endc", ".end"]
    return "\n".join(lines)


def read_spectrum(path):
    data = np.loadtxt(path)
    return data[:, 0], data[:, 1] ** 2          # frequency, one-sided PSD (A^2/Hz through the 1 Ohm CCVS)


def flicker_white(f, psd):
    """S(f) = A / f + B from a .noise spectrum: B from the top decades, A from the lowest point."""
    b = float(np.min(psd[f >= 1e7]))
    a = float(max(psd[0] - b, 0.0) * f[0])
    return a, b


# ------------------------------------------------------------------ regulator, pump and PFD noise decks

def reg_noise_deck(env, vdd, vctrl, i_ring, g_ring):
    """.noise at VREG of the regulator and its bias (VCTRL from an ideal, noiseless source), the ring as
    a noiseless load; and .noise of the filter alone at VCTRL, driven by a current source (the pump, open):
    the kit's resistor model's noise through the filter."""
    lines = [preamble(env, "model bench: regulator and bias noise at VREG"), ".options sparse",
             f"Vdd vdd 0 {vdd}", "Vlo lo 0 0", "Xb vdd 0 ibcp ib vpre lo bias", "Vibcp vdd ibcp 0",
             f"Vc vc 0 dc {vctrl:.5f} ac 1", "Xreg vc vreg lo vpre ib vdd 0 reg",
             f"Gl vreg 0 vreg 0 {g_ring:.6g}", f"Il vreg 0 {i_ring - g_ring * vctrl:.6g}",
             "Iz 0 vz dc 0 ac 1", "Xlpf vz 0 lpf", "Rdc vz 0 1e12",
             ".control", "noise v(vreg) vc dec 10 1k 100meg", "setplot noise1", "wrdata reg.txt onoise_spectrum",
             "destroy all", "noise v(vz) iz dec 10 1k 100meg", "setplot noise1", "wrdata lpf.txt onoise_spectrum",
             ".endc", ".end"]
    return "\n".join(lines)


def pump_noise_deck(env, vdd, vctrl, code):
    """.noise of bias + pump with UP and DN both on (the pump's state during the PFD's reset pulse in
    lock), VCTRL held at the lock point; the held source's current read through a 1 Ohm CCVS."""
    lines = [preamble(env, "model bench: pump noise into VCTRL"), ".options sparse", f"Vdd vdd 0 {vdd}",
             "Vlo lo 0 0", "Vhi hi 0 {vdd}", "Xb vdd 0 ibcp ibr vpre lo bias", "Vibr vdd ibr 0",
             *bits("ic", code, vdd), "Xcp hi lo hi lo hi lo ic0 ic1 ic2 ibcp vc vdd 0 cp",
             f"Vh vc 0 {vctrl:.5f}", "Ho o 0 Vh 1", "Vx x 0 dc 0 ac 1", "Rx x 0 1k",
             ".control", "noise v(o) vx dec 10 1k 100meg", "setplot noise1", "wrdata pump.txt onoise_spectrum", ".endc", ".end"]
    return "\n".join(lines)


PFD_EDGES_NS = ((2.0, 0.0), (22.0, 0.0), (42.0, 3.0), (62.0, -3.0))   # (REF edge, FB's lag): together twice (lock;
                                   # the first clears the state), then REF 3 ns ahead (a held UP), then FB 3 ns ahead (a held DN)
PFD_LOCK_AFTER_NS = 10.0           # the lock pulses counted: the edges after the first, which clears the state


def pfd_deck(env, vdd):
    """The PFD with the lock flags (pwflag on UP and DN, as in the loop) driving a pump at code 0 into a
    held VCTRL, LIM = 0. REF and FB as PFD_EDGES_NS (50 ps edges, high for 8 ns): with REF and FB
    together, UP's and DN's pulses (the pump's on-time in lock), each output's delay from its input
    edge and the reset overlap; with one side 3 ns ahead, the flag's delay from its side's rise."""
    def source(name, times):
        pts = ["0 0"]
        for t in times:
            pts += [f"{t - 0.025:.4f}n 0", f"{t + 0.025:.4f}n {vdd}", f"{t + 7.975:.4f}n {vdd}", f"{t + 8.025:.4f}n 0"]
        return f"V{name} {name} 0 pwl({' '.join(pts)})"
    ref = [t + max(-lag, 0.0) for t, lag in PFD_EDGES_NS]
    fb = [t + max(lag, 0.0) for t, lag in PFD_EDGES_NS]
    stop = PFD_EDGES_NS[-1][0] + 12.013
    lines = [preamble(env, "model bench: PFD pulse in lock, delays, reset overlap, lock flags"),
             f"Vdd vdd 0 {vdd}", "Vlo lo 0 0", "Vhi hi 0 {vdd}", source("ref", ref), source("fb", fb),
             "Xpfd ref fb up upb dn dnb vdd 0 pfd", "Xpwf up dn upl dnl vdd 0 pwflag",
             "Xb vdd 0 ibcp ibr vpre lo bias", "Vibr vdd ibr 0",
             "Xcp up upb dn dnb hi lo lo lo lo ibcp vc vdd 0 cp", "Vc vc 0 1.0",
             "Cupl upl 0 5f", "Cdnl dnl 0 5f",           # the controller's inputs (as in the loop bench's deck)
             ".option method=trap", ".save v(ref) v(fb) v(up) v(dn) v(upl) v(dnl)", ".control", "set filetype=binary",
             f"tran 10p {stop:.3f}n 0 9.87p", "write pfd.raw v(ref) v(fb) v(up) v(dn) v(upl) v(dnl)", ".endc", ".end"]
    return "\n".join(lines)


def pfd_results(folder, vdd):
    """From pfd_deck: dict(t_on = mean UP and DN pulse width in lock (s), delay = (REF rise to UP rise, FB rise
    to DN rise) in lock (s), t_rst = the reset overlap: both outputs' fall less the later rise, in lock (s),
    flag = (UPL rise less UP rise, DNL rise less DN rise) on the held pulses (s))."""
    wave = raw.read(Path(folder) / "pfd.raw")
    time = wave["time"]
    half = vdd / 2
    cross = {n: raw.crossings(time, wave[f"v({n})"], half) for n in ("ref", "fb", "up", "dn", "upl", "dnl")}
    falls = {n: raw.crossings(time, wave[f"v({n})"], half, rising=False) for n in ("up", "dn")}

    def after(name, t, within=2e-9):
        later = cross[name][(cross[name] > t) & (cross[name] < t + within)]
        if not later.size:
            raise SimulationError(f"pfd: no {name} rise within {within * 1e9:.0f} ns of {t * 1e9:.2f} ns")
        return float(later[0])

    def fall(name, t):
        later = falls[name][falls[name] > t]
        if not later.size:
            raise SimulationError(f"pfd: {name} does not fall after {t * 1e9:.2f} ns")
        return float(later[0])

    widths, d_up, d_dn, overlap = [], [], [], []
    for edge, lag in PFD_EDGES_NS:
        if lag != 0.0 or edge < PFD_LOCK_AFTER_NS:
            continue
        t_ref, t_fb = after("ref", (edge - 0.5) * 1e-9, 1e-9), after("fb", (edge - 0.5) * 1e-9, 1e-9)
        t_up, t_dn = after("up", t_ref), after("dn", t_fb)
        f_up, f_dn = fall("up", t_up), fall("dn", t_dn)
        widths += [f_up - t_up, f_dn - t_dn]
        d_up.append(t_up - t_ref)
        d_dn.append(t_dn - t_fb)
        overlap.append(0.5 * (f_up + f_dn) - max(t_up, t_dn))
    flags = []
    for edge, lag in PFD_EDGES_NS:
        if lag == 0.0:
            continue
        lead, side, flag = ("ref", "up", "upl") if lag > 0 else ("fb", "dn", "dnl")
        t_side = after(side, after(lead, (edge - 0.5) * 1e-9, 1e-9))
        flags.append((side, after(flag, t_side, 2.5e-9) - t_side))
    flag = dict(flags)
    if not widths or set(flag) != {"up", "dn"}:
        raise SimulationError("pfd: the lock pulses or the held pulses' flags are missing")
    return dict(t_on=float(np.mean(widths)), delay=(float(np.mean(d_up)), float(np.mean(d_dn))),
                t_rst=float(np.mean(overlap)), flag=(flag["up"], flag["dn"]))


KPD_OFFSETS_PS = (-100, -50, 0, 50, 100)   # FB - REF, the step response's range of phase error (seven offsets
                                           # with -20 and +20 gave the same slope within 1 % at tt, in a check run)
KPD_EDGES_NS = (5.0, 25.0)         # REF edges; the first clears the flip-flops' state after the operating point, the
                                   # second's charge is counted (a third edge gave the same charge within 0.01 fC at tt)
KPD_STEP = "9.87p"                 # the transient's largest step. One copy a deck: the seven copies of one deck at
                                   # 20 ps took 67 s at tt and read Kpd 1.1 % low against one copy a deck at 9.87 ps
                                   # (model bench at tt on 4025a16 and on an uncommitted
                                   # copy of it; recorded with 1fac91d); seven decks of one copy at
                                   # 9.87 ps share no time steps and cost less in all
KPD_LIM_NS = 2.0                   # LIM rises here, after the operating point (as in the loop bench's pair)


KPD_HELD_PS = (3000, -3000)       # held pulses: FB 3 ns after REF (UP alone), FB 3 ns ahead (DN alone)


def kpd_lines(vdd, vctrl, code, offset_ps, tag="k"):
    """Deck lines (no preamble) for the PFD + pump's charge at one FB - REF offset: a bias, PFD and pump
    with code `code`, EN = 1, LIM = 1 (Locked, as in lock), VCTRL held by a source at `vctrl` (its
    current i(v<tag>c) is the charge into VCTRL). REF and FB are 50 ps ramps, a REF edge at each of
    KPD_EDGES_NS and FB offset_ps from it. The held offsets KPD_HELD_PS leave one side alone for 3 ns,
    which the armed limiter cuts."""
    period = 1 / F_REF
    width = period / 2 - 50e-12

    def pulse(delay):
        return f"pulse(0 {vdd} {delay * 1e9:.5f}n 50p 50p {width * 1e9:.4f}n {period * 1e9:.4f}n)"

    first = KPD_EDGES_NS[0] * 1e-9 - 25e-12                  # mid-rise at the edge
    c = tag
    return [f"V{tag}dd {tag}vdd 0 {vdd}", f"V{tag}lo {tag}lo 0 0", f"V{tag}hi {tag}hi 0 {vdd}",
            f"V{tag}lim {tag}lim 0 pwl(0 0 {KPD_LIM_NS}n 0 {KPD_LIM_NS + 0.05}n {vdd})",
            *(f"V{tag}ic{k} {tag}ic{k} 0 {vdd * ((code >> k) & 1):g}" for k in range(3)),
            f"V{tag}ref {tag}ref 0 {pulse(first)}",
            f"V{c}fb {c}fb 0 {pulse(first + offset_ps * 1e-12)}",
            f"X{c}pfd {tag}ref {c}fb {c}up {c}upb {c}dn {c}dnb {tag}vdd 0 pfd",
            f"X{c}b {tag}vdd 0 {c}ibcp {c}ibr {c}vpre {tag}lo bias", f"V{c}ibr {tag}vdd {c}ibr 0",
            f"X{c}cp {c}up {c}upb {c}dn {c}dnb {tag}hi {tag}lim {tag}ic0 {tag}ic1 {tag}ic2 {c}ibcp {c}vc {tag}vdd 0 cp",
            f"V{tag}c {c}vc 0 {vctrl:.5f}"]


def kpd_decks(env, vdd, vctrl, code, name="kpd"):
    """The Kpd decks at one code and lock point, one FB - REF offset a deck (KPD_OFFSETS_PS, then the held
    pulses KPD_HELD_PS): [(deck, name<j>)], each writing name<j>.raw with i(vkc)."""
    stop = KPD_EDGES_NS[-1] + 11.0                # to 11 ns after the last REF edge: its charge is in by then
    decks = []
    for j, offset in enumerate(KPD_OFFSETS_PS + KPD_HELD_PS):
        lines = [preamble(env, f"model bench: PFD + pump charge at FB - REF = {offset} ps, code {code}"),
                 *kpd_lines(vdd, vctrl, code, offset), ".option method=trap", ".save i(vkc)", ".control",
                 "set filetype=binary", f"tran 10p {stop + 0.013:.3f}n 0 {KPD_STEP}", f"write {name}{j}.raw i(vkc)",
                 ".endc", ".end"]
        decks.append(("\n".join(lines), f"{name}{j}"))
    return decks


def kpd_read(folders, name="kpd"):
    """kpd_results and held_results from the folders of kpd_decks (in its order)."""
    waves = [raw.read(Path(folder) / f"{name}{j}.raw") for j, folder in enumerate(folders)]
    k = len(KPD_OFFSETS_PS)
    result = kpd_results([(w["time"], w["i(vkc)"]) for w in waves[:k]])
    result["held"] = held_results([(w["time"], w["i(vkc)"]) for w in waves[k:]])
    return result


def period_charge(time, current, edge_ns):
    """The charge into VCTRL from 10 ns before a REF edge to 10 ns after it (C)."""
    current = np.real(np.asarray(current))
    keep = (time >= (edge_ns - 10.0) * 1e-9) & (time <= (edge_ns + 10.0) * 1e-9)
    tt, ii = time[keep], current[keep]
    return float(np.sum(0.5 * (ii[1:] + ii[:-1]) * np.diff(tt)))


def kpd_results(runs):
    """From each offset's (time, current into VCTRL) in KPD_OFFSETS_PS order: the charge a REF edge gives
    (period_charge), for the edges after the first. Returns dict(kpd = least-squares slope of Q against
    the FB - REF offset (C/s; Q = Kpd * offset), q0 = Q at zero offset from the fit (C), q = array
    (offsets, edges) of the charges (C), residual = largest |Q - fit| (C))."""
    offsets = np.array(KPD_OFFSETS_PS) * 1e-12
    q = np.array([[period_charge(time, current, edge) for edge in KPD_EDGES_NS[1:]] for time, current in runs])
    qm = q.mean(axis=1)
    slope, intercept = np.polyfit(offsets, qm, 1)
    if not slope > 0:
        raise SimulationError(f"kpd: the charge does not rise with FB's lag (slope {slope:.3e} C/s)")
    return dict(kpd=float(slope), q0=float(intercept), q=q,
                residual=float(np.max(np.abs(qm - (slope * offsets + intercept)))))


def held_results(runs):
    """The charge of each held pulse (runs: (time, current) at KPD_HELD_PS, UP alone then DN alone), over
    the REF period of the counted edge as in kpd_results: (Q_up > 0, Q_dn > 0) in C."""
    return tuple(sign * period_charge(time, current, KPD_EDGES_NS[-1]) for sign, (time, current) in zip((1, -1), runs))


def divider_deck(env, vdd):
    """The divider at N = 20 on an ideal 1 GHz CK/CKB pair (30 ps edges), its reset falling a quarter
    period before a clock edge: its latency in input periods from div_rst's fall to FB's first rise."""
    lines = [preamble(env, "model bench: divider latency"), (ROOT / "blocks" / "divider.spice").read_text(),
             f"Vdd vdd 0 {vdd}", f"Vck ck 0 pulse(0 {vdd} 0 30p 30p 470p 1n)",
             f"Vckb ckb 0 pulse({vdd} 0 0 30p 30p 470p 1n)", *bits("n", 2, vdd),
             f"Vdivrst div_rst 0 pwl(0 {vdd} {RELEASE_NS - 0.27:.3f}n {vdd} {RELEASE_NS - 0.25:.3f}n 0)",
             "Xdiv ck ckb div_rst n0 n1 n2 dfb vdd 0 divider", "Cdfb dfb 0 5f",
             ".option method=trap", ".save v(dfb)", ".control", "set filetype=binary",
             f"tran 10p {RELEASE_NS + 32.013:.3f}n 0 9.87p", "write divider.raw v(dfb)", ".endc", ".end"]
    return "\n".join(lines)


def divider_latency(folder, vdd):
    wave = raw.read(Path(folder) / "divider.raw")
    fb = raw.crossings(wave["time"], wave["v(dfb)"], vdd / 2)
    release = (RELEASE_NS - 0.26) * 1e-9                   # div_rst's falling edge crosses VDD/2
    fb = fb[fb > release]
    if fb.size == 0:
        raise SimulationError("divider: no FB edge within 32 periods of its reset's release")
    return (fb[0] - release) / 1e-9                        # in periods of the 1 GHz clock


# ------------------------------------------------------------------ supply: VDD -> VREG and the output

SUPPLY_STEP_V = 0.05               # the datasheet's VDD step
SUPPLY_DF = 20e3                   # the step's frequency grid: a 50 us window (the loop settles in a few us)
SUPPLY_FMAX = 1e9                  # to the AC sweep's top (0.5 ns time steps)


def supply_deck(env, vdd, vctrl, i_ring, g_ring, code):
    """VDD's AC (1 V) into bias + pump (EN = 1, LIM = 1, UP and DN off, code `code`, logic levels on
    that VDD) + regulator (PRE = 0) + filter at the lock point, the ring as a noiseless load (its mean
    current and incremental conductance, as ac_deck): v(vreg) and v(vc) over VDD. VCTRL is held only by
    the filter at AC; a 1 MH inductor to the lock point holds it there at DC whatever leaks onto it (its
    resonance with the filter, 14 Hz, is below the sweep)."""
    lines = [preamble(env, "model bench: VDD to VREG at the lock point"), f"Vdd vdd 0 dc {vdd} ac 1", "Vlo lo 0 0",
             *(f"Vic{k} ic{k} 0 {vdd * ((code >> k) & 1):g}" for k in range(3)),
             "Xb vdd 0 ibcp ib vpre lo bias",
             "Xcp lo vdd lo vdd vdd vdd ic0 ic1 ic2 ibcp vc vdd 0 cp",
             f"Vh vh 0 {vctrl:.5f}", "Lh vh vc 1e6", "Xlpf vc 0 lpf",
             "Xreg vc vreg lo vpre ib vdd 0 reg",
             f"Gl vreg 0 vreg 0 {g_ring:.6g}", f"Il vreg 0 {i_ring - g_ring * vctrl:.6g}",
             ".save v(vreg) v(vc)", ".control", "set filetype=binary",
             "ac dec 20 1k 1g", "write supply.raw v(vreg) v(vc)", ".endc", ".end"]
    return "\n".join(lines)


def supply_results(folder, p, f0, dv=SUPPLY_STEP_V):
    """From supply_deck's run and the loop p of model/linear.py at the output frequency f0: dict with
    f and h (VREG / VDD, complex), hc (VCTRL / VDD), and the output's answer to a VDD step of dv (an
    ideal step, band-limited at SUPPLY_FMAX): t (s) and x (the output's excess time, s: its edges' shift
    against a clean clock), and ripple (s of edge shift per V of VDD ripple at each f). The ring moves by
    Kvco v(VREG) (Kvco: the lock point's, against VCTRL with VREG tracking it), and the loop passes a
    disturbance inside the oscillator by E = 1 / (1 + G): X(s) = -E(s) Kvco H(s) dv / (f0 s^2), its
    inverse by FFT on a uniform grid of SUPPLY_DF (H below 1 kHz is H at 1 kHz)."""
    import linear
    wave = raw.read(Path(folder) / "supply.raw")
    f = np.real(wave["frequency"])
    h, hc = wave["v(vreg)"], wave["v(vc)"]
    grid = np.arange(0, SUPPLY_FMAX + SUPPLY_DF / 2, SUPPLY_DF)
    grid[0] = SUPPLY_DF * 1e-3                              # the limit at DC (X is finite there: type II)
    lf = np.log(np.clip(grid, f[0], f[-1]))
    mag = np.exp(np.interp(lf, np.log(f), np.log(np.abs(h))))
    ph = np.interp(lf, np.log(f), np.unwrap(np.angle(h)))
    e = linear.error_transfer(grid, p)
    w = 2 * math.pi * grid
    x_f = -e * p["kvco"] * mag * np.exp(1j * ph) * dv / (f0 * (1j * w) ** 2)
    count = 2 * (grid.size - 1)
    x = np.fft.irfft(x_f, n=count) * count * SUPPLY_DF
    t = np.arange(count) / (count * SUPPLY_DF)
    ripple = np.abs(linear.error_transfer(f, p) * p["kvco"] * h / (f0 * 2 * math.pi * f))
    return dict(f=f, h=h, hc=hc, t=t, x=x, ripple=ripple)
