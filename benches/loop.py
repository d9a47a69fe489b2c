#!/usr/bin/env python3
"""The loop bench: unaring's whole transistor loop at N = 20 on a 50 MHz reference, at one corner.

Run by signoff as a command bench (signoff sim signoff/unaring.toml loop --corner tt); it reads
$SIGNOFF_HEADER (the corner's models, .temp and vdd), $SIGNOFF_NETLIST (the leaf blocks) and works
in $SIGNOFF_DIR. Two simulations, both in this run:

1. The ring at the corner: regulator + ring + level restorer from ideal VCTRL sources, every band
   at the middle of the window (0.8 V to VDD - 0.6 V); the band nearest 1 GHz there is then run at
   three VCTRL points across the window. From the counted frequencies: the VCTRL of 1 GHz in that
   band (quadratic through the three points), the oscillator gain there, and the pump code that
   holds fc near 2 MHz with that gain.
2. The closed loop: every block, the kit's cells in the PFD and gate, 100 fF on CLK_OUT with the
   gate open, VCTRL started at that point and REF's first edge placed where FB's first edge is due
   after the divider's reset (the latency counted in step 1), for LOOP_TSTOP (default 2.5 us, at
   most 10 us).

It prints, from the simulated edges: freq_error_ppm (mean CLK_OUT frequency over the last
microsecond against 1 GHz), power_mw (mean supply power over that microsecond), duty_pct at
CLK_OUT, the window it used (vctrl_v, vreg_minus_vctrl_mv), and the ring step's choices.

LOOP_IDEAL (a comma list of block names, or "all") keeps those blocks behavioural, from
benches/ideal.spice: the swap runs that close the loop on behavioural blocks first.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rawfile  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ["bias", "pfd", "cp", "lpf", "reg", "ring", "lvl", "divider", "gate"]
F_TARGET = 1e9            # the output frequency locked here: 50 MHz x 20
F_REF = 50e6
RATIO_CODE = 2            # n = 2: N = 2 * (8 + 2) = 20
FC = 2e6                  # the plan's loop bandwidth
R_FILTER = 2.58e3         # the filter at tt (blocks/lpf.spice): R, C1 and C2
C1_FILTER = 131e-12
C2_FILTER = 5.45e-12
ICP_CODES = [40e-6, 53.3e-6, 66.7e-6, 80e-6]   # the pump's IC[1:0] steps (blocks/cp.spice)
WINDOW_FLOOR = 0.8        # the plan's VCTRL window: 0.8 V to VDD - 0.6 V
RELEASE = 10.05e-9        # the divider's (and gate's) reset ends here, once the ring runs


def fail(message):
    print(f"loop bench: {message}", file=sys.stderr)
    sys.exit(1)


def need(name):
    value = os.environ.get(name)
    if not value:
        fail(f"${name} is not set: run this bench through signoff (signoff sim signoff/unaring.toml loop)")
    return value


def kit_cells(texts):
    """The kit's standard cells that the blocks instantiate, cut from the kit's SPICE."""
    names = sorted({name for text in texts for name in re.findall(r"\bsky130_fd_sc_hd__\w+", text)})
    if not names:
        return ""
    kit = Path(need("PDK_ROOT"), "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice").read_text()
    found = []
    for name in names:
        match = re.search(rf"^\.subckt {name} .*?^\.ends", kit, re.S | re.M | re.I)
        if not match:
            fail(f"the kit has no cell {name}")
        found.append(match[0])
    return "\n".join(["* The kit's standard cells used by the blocks", *found]) + "\n"


def behavioural(text, ideal):
    """Instance lines that name a block in ideal get its behavioural stand-in."""
    def swap(match):
        words = match[0].split()
        return " ".join(words[:-1] + ["ideal_" + words[-1]]) if words[-1].lower() in ideal else match[0]
    return re.sub(r"(?m)^[xX]\S*(?:[ \t]+\S+)+[ \t]*$", swap, text)


def ngspice(deck, name, folder):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.split("\n") if re.search(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|aborted", line)]
    if done.returncode != 0 or bad:
        fail(f"ngspice failed on {name}.sp: {(bad or ['exit code %d' % done.returncode])[0].strip()}; see {folder / (name + '.log')}")
    return log


def ring_frequencies(folder, name, preamble, vdd, cases, ideal, divided=None):
    """Regulator + ring + level restorer, one copy a case (band, VCTRL), each from an ideal VCTRL and
    a 10 uA bias sink; returns the counted frequency of each case at CK (nan where it does not run).
    With divided = k, case k also drives a divider at N = 20 released from reset at RELEASE, and the
    second value returned is its latency: input periods from the release to FB's first rising edge."""
    lines = [preamble, "Vdd vdd 0 {vdd}", "Vpre vpre 0 1.0", "Vlo lo 0 0"]
    if divided is not None:
        lines += [*(f"Vn{bit} n{bit} 0 {vdd * ((RATIO_CODE >> bit) & 1):g}" for bit in range(3)),
                  f"Vdivrst div_rst 0 pwl(0 {{vdd}} {RELEASE - 50e-12:.5g} {{vdd}} {RELEASE:.5g} 0)",
                  f"Xdiv ck{divided} ckb{divided} div_rst n0 n1 n2 fb vdd 0 divider", "Cfb fb 0 3f"]
    for k, (band, volts) in enumerate(cases):
        lines += [*(f"Vb{k}_{bit} b{k}_{bit} 0 {vdd * ((band >> bit) & 1):g}" for bit in range(3)),
                  f"Vc{k} vc{k} 0 {volts:.4f}", f"Iib{k} ib{k} 0 10u",
                  f"Xreg{k} vc{k} vreg{k} lo vpre ib{k} vdd 0 reg",
                  f"Xring{k} vreg{k} ro{k} b{k}_0 b{k}_1 b{k}_2 0 ring",
                  f"Xlvl{k} ro{k} ck{k} ckb{k} vreg{k} vdd 0 lvl",
                  f"Cck{k} ck{k} 0 25f", f"Cckb{k} ckb{k} 0 25f"]
    lines.append(".ic " + " ".join(f"v(ro{k})=0" for k in range(len(cases))))
    probes = " ".join(f"v(ck{k})" for k in range(len(cases))) + (" v(fb)" if divided is not None else "")
    lines += [".option method=trap", f".save {probes}", ".control", "set filetype=binary", "tran 20p 102.01n 0 19.7p",
              f"write {name}.raw {probes}", ".endc", ".end"]
    ngspice(behavioural("\n".join(lines), ideal), name, folder)
    wave = rawfile.read(folder / f"{name}.raw")
    found = []
    for k in range(len(cases)):
        rises = rawfile.crossings(wave["time"], wave[f"v(ck{k})"], vdd / 2)
        rises = rises[rises >= 40e-9]
        found.append((rises.size - 1) / (rises[-1] - rises[0]) if rises.size >= 20 else math.nan)
    if divided is None:
        return found, None
    first = rawfile.crossings(wave["time"], wave["v(fb)"], vdd / 2)
    first = first[first > RELEASE]
    if first.size == 0:
        fail(f"{name}: the divider gave no FB edge after its reset was released")
    return found, (first[0] - RELEASE) * found[divided]


def ring_step(folder, preamble, vdd, ideal):
    """The band nearest 1 GHz at the window's middle, then that band at three VCTRL points: returns
    (band, VCTRL of 1 GHz, Kvco there in Hz/V, the middle's frequency of every band, the points, their
    frequencies, and the divider's latency in input periods from its reset)."""
    ceiling = vdd - 0.6
    middle = (WINDOW_FLOOR + ceiling) / 2
    bands, _ = ring_frequencies(folder, "bands", preamble, vdd, [(band, middle) for band in range(8)], ideal)
    running = [band for band in range(8) if not math.isnan(bands[band])]
    if not running:
        fail("no band of the ring runs at the window's middle")
    band = min(running, key=lambda b: abs(math.log(bands[b] / F_TARGET)))
    points = [WINDOW_FLOOR + 0.05, middle, ceiling - 0.05]
    freqs, latency = ring_frequencies(folder, "points", preamble, vdd, [(band, volts) for volts in points], ideal, divided=1)
    if any(math.isnan(f) for f in freqs) or not min(freqs) <= F_TARGET <= max(freqs):
        fail(f"band {band} does not hold 1 GHz inside the window: " + ", ".join(f"{f / 1e9:.3f} GHz at {v:.3f} V" for f, v in zip(freqs, points)))
    fit = np.polyfit(points, freqs, 2)
    roots = [r.real for r in np.roots(fit - np.array([0, 0, F_TARGET])) if abs(r.imag) < 1e-9 and points[0] - 0.01 <= r.real <= points[-1] + 0.01]
    if not roots:
        fail(f"band {band}: no VCTRL of 1 GHz on the fitted curve")
    vctrl = roots[0]
    return band, vctrl, float(np.polyval(np.polyder(fit), vctrl)), bands, points, freqs, latency


def linear_loop(kvco, icp, ratio):
    """Crossover and phase margin of the linear loop, G(s) = Icp*Kvco*Z(s)/(N*s) with the filter's
    design values and the PFD's sampling delay exp(-s*T/2) (the regulator's pole is left out)."""
    c1, c2 = C1_FILTER, C2_FILTER
    def gain(f):
        s = 2j * math.pi * f
        z = (1 + s * R_FILTER * c1) / (s * (c1 + c2) * (1 + s * R_FILTER * c1 * c2 / (c1 + c2)))
        return icp * kvco * z / (ratio * s) * np.exp(-s / (2 * F_REF))
    low, high = 1e4, 1e8
    for _ in range(60):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(gain(middle)) > 1 else (low, middle)
    return low, 180 + math.degrees(np.angle(gain(low)))


def mean(time, wave):
    """Time average of a waveform on a non-uniform time grid (trapezoids)."""
    return float(np.sum(0.5 * (wave[1:] + wave[:-1]) * np.diff(time)) / (time[-1] - time[0]))


def loop_step(folder, preamble, vdd, band, vctrl, code, latency, tstop, ideal):
    bits = {f"b{k}": (band >> k) & 1 for k in range(3)} | {f"n{k}": (RATIO_CODE >> k) & 1 for k in range(3)}
    bits |= {"ic0": code & 1, "ic1": (code >> 1) & 1}
    first_ref = RELEASE + latency / F_TARGET     # REF's first edge where FB's first edge is due
    lines = [preamble,
             "Vdd vdd 0 {vdd}",
             f"Vref ref 0 pulse(0 {{vdd}} {first_ref - 25e-12:.6g} 50p 50p {0.5 / F_REF - 50e-12:.5g} {1 / F_REF:.5g})",
             *(f"V{name} {name} 0 {vdd * value:g}" for name, value in bits.items()),
             f"Vdivrst div_rst 0 pwl(0 {{vdd}} {RELEASE - 50e-12:.5g} {{vdd}} {RELEASE:.5g} 0)",
             f"Vgaterst gate_rst 0 pwl(0 {{vdd}} {RELEASE - 50e-12:.5g} {{vdd}} {RELEASE:.5g} 0)",
             "Vpre pre 0 0", "Vcpen cp_en 0 {vdd}", "Vgateen gate_en 0 {vdd}",
             "Xpll ref clk_out b0 b1 b2 n0 n1 n2 ic0 ic1 div_rst pre cp_en gate_en gate_rst closed fb up dn vctrl vreg vdd 0 unaring_pll",
             "Cload clk_out 0 100f",
             f".ic v(vctrl)={vctrl:.4f} v(xpll.xlpf.nz)={vctrl:.4f} v(vreg)={vctrl:.4f} v(xpll.ro)=0",
             ".option method=trap",
             ".save v(clk_out) v(fb) v(ref) v(vctrl) v(vreg) i(vdd) v(up) v(dn)",
             ".control", "set filetype=binary",
             f"tran 20p {tstop + 13e-12:.6g} 0 19.7p",   # a stop off the step grid: ngspice can fail on a last sliver of step
             "write loop.raw v(clk_out) v(fb) v(ref) v(vctrl) v(vreg) i(vdd) v(up) v(dn)",
             ".endc", ".end"]
    ngspice(behavioural("\n".join(lines), ideal), "loop", folder)
    return rawfile.read(folder / "loop.raw")


def main():
    header, netlist, folder = need("SIGNOFF_HEADER"), need("SIGNOFF_NETLIST"), Path(need("SIGNOFF_DIR"))
    vdd = float(need("SIGNOFF_VDD"))
    tstop = float(os.environ.get("LOOP_TSTOP", "2.5e-6"))
    if not 2e-6 <= tstop <= 10e-6:
        fail(f"LOOP_TSTOP = {tstop} is outside 2 to 10 us")
    words = [word.strip().lower() for word in os.environ.get("LOOP_IDEAL", "").split(",") if word.strip()]
    ideal = set(BLOCKS) if words == ["all"] else set(words)
    if ideal - set(BLOCKS):
        fail(f"LOOP_IDEAL names no block: {', '.join(sorted(ideal - set(BLOCKS)))}")
    cells = Path(netlist).read_text()
    parents = [ROOT / "blocks" / name for name in (["unaring_pll.spice"] if "divider" in ideal else ["divider.spice", "unaring_pll.spice"])]
    (folder / "kit_cells.spice").write_text(kit_cells([cells, *(path.read_text() for path in parents)]))
    preamble = "\n".join(["* unaring loop bench", f'.include "{header}"', f'.include "{netlist}"', '.include "kit_cells.spice"',
                          *([f'.include "{ROOT}/benches/ideal.spice"'] if ideal else []), *(path.read_text() for path in parents)])

    band, vctrl, kvco, bands, points, freqs, latency = ring_step(folder, preamble, vdd, ideal)
    icp_wanted = 2 * math.pi * FC * 2 * (8 + RATIO_CODE) / (kvco * R_FILTER)
    code = min(range(4), key=lambda k: abs(math.log(ICP_CODES[k] / icp_wanted)))
    for b in range(8):
        print(f"ring_band{b}_mid_ghz = {bands[b] / 1e9:.4f}")
    for volts, freq in zip(points, freqs):
        print(f"ring_band{band}_at_{volts * 1000:.0f}mv_ghz = {freq / 1e9:.4f}")
    print(f"band = {band}")
    print(f"vctrl_start_v = {vctrl:.4f}")
    print(f"kvco_ghz_per_v = {kvco / 1e9:.4f}")
    print(f"ic_code = {code}")
    print(f"divider_latency_periods = {latency:.3f}")
    fc, margin = linear_loop(kvco, ICP_CODES[code], 2 * (8 + RATIO_CODE))
    print(f"fc_mhz = {fc / 1e6:.3f}")
    print(f"phase_margin_deg = {margin:.2f}")

    wave = loop_step(folder, preamble, vdd, band, vctrl, code, latency, tstop, ideal)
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
    span = time[last]
    power = -mean(span, wave["i(vdd)"][last]) * vdd
    vctrl_mean, vreg_mean = mean(span, wave["v(vctrl)"][last]), mean(span, wave["v(vreg)"][last])
    fb = rawfile.crossings(time, wave["v(fb)"], vdd / 2)
    fb = fb[fb >= time[-1] - 1e-6]
    print(f"freq_error_ppm = {abs(frequency / F_TARGET - 1) * 1e6:.3f}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"duty_pct = {duty * 100:.3f}")
    print(f"vctrl_v = {vctrl_mean:.4f}")
    print(f"vreg_minus_vctrl_mv = {(vreg_mean - vctrl_mean) * 1e3:.3f}")
    print(f"fb_mhz = {(fb.size - 1) / (fb[-1] - fb[0]) / 1e6:.5f}")
    print(f"tstop_us = {tstop * 1e6:.3g}")
    if ideal:
        print(f"behavioural_blocks = {len(ideal)}  ({', '.join(sorted(ideal))})")


if __name__ == "__main__":
    main()
