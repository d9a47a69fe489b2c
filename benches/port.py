#!/usr/bin/env python3
"""The divider's figures for the port report (make port): writes doc/port_figures.md.

    python3 benches/port.py           every run below, then doc/port_figures.md
    python3 benches/port.py power     the power bench of sweeps/port.toml (run by signoff, one corner)

1. The front's highest input frequency: the front bench of signoff/divfront.toml (benches/front.sp,
   judged by benches/front.py) at tt, ss and ff_hot, extracted and with --schematic. The front as a
   whole runs up to min(div2_fmax, 2 x div23_fmax), since the first 2/3 cell sees half the input.
2. The whole divider's power: the power bench of sweeps/port.toml (this script's 'power' mode), at
   N = 20 with 1.0 GHz in (the operating point) and at N = 30 with 1.8 GHz in (HIGH_GHZ: below the
   1.86 GHz up to which the whole divider, front extracted, counts every ratio at ss in the divider
   bench's chirp; the front alone runs faster, but the C2MOS cells behind it do not), at tt and ss,
   extracted front and schematic.
   Power = VDD x the mean current of the divider's own supply over a whole number of FB periods.
3. Area: div2 and div23_dcvsl from their GDS's bounding box (the klayout module of $PYTHON_EXE),
   and a device-area estimate (sum of W x L x m) for div23_c2mos and every other undrawn block.

At most two simulations run at once (one ngspice thread each; PORT_JOBS=1 runs one at a time). Runs go to
build/port/.
"""

import concurrent.futures
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import rawfile  # noqa: E402

OUT = ROOT / "build" / "port"
FIGURES = ROOT / "doc" / "port_figures.md"
FRONT_CORNERS = ["tt", "ss", "ff_hot"]
POWER_CORNERS = ["tt", "ss"]
WORKERS = int(os.environ.get("PORT_JOBS", "2"))   # ngspice runs at once (two cores, as on CI's machine)
RELEASE = 1.05e-9           # reset release in the power deck
SKIP = 2                    # FB periods left out after the reset's release
PERIODS = 4                 # FB periods averaged
TOLERANCE = 0.25            # an FB period counts right within this many input cycles of N


# ---------------------------------------------------------------------------------------------
# power mode: one run of the power bench, inside signoff (signoff sim sweeps/port.toml power)
# ---------------------------------------------------------------------------------------------

def power_bench():
    env = os.environ
    try:
        header, netlist, folder = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], Path(env["SIGNOFF_DIR"])
        vdd = float(env["SIGNOFF_VDD"])
        n = int(env.get("PORT_N", "20"))
        fin = float(env.get("PORT_FIN_GHZ", "1.0")) * 1e9
    except (KeyError, ValueError) as err:
        print(f"power bench: {err}: run it through signoff (signoff sim sweeps/port.toml power)", file=sys.stderr)
        sys.exit(1)
    if n not in range(16, 31, 2):
        print(f"power bench: N = {n} is not an even ratio 16 to 30", file=sys.stderr)
        sys.exit(1)
    bits = (n // 2 - 8)
    t_in = 1 / fin
    t_out = n * t_in
    tstop = RELEASE + (SKIP + PERIODS + 1.5) * t_out + 0.0123e-9   # off the step grid (kit notes)
    tmax = t_in / 50                                                # 50 steps a cycle
    deck = f"""* port power bench: blocks/divider.spice from ideal CK/CKB through the restorer's output inverters
.include "{header}"
.include "{netlist}"
{(ROOT / "blocks" / "divider.spice").read_text()}
.option method=trap
* the divider's own supply (measured) and the drivers' (not counted)
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}
* ideal complementary pulses, 40 ps edges, 50 % duty at half swing
Va aa 0 pulse(0 {vdd} 0 40p 40p {t_in / 2 - 40e-12:.6e} {t_in:.6e})
Vb ab 0 pulse({vdd} 0 0 40p 40p {t_in / 2 - 40e-12:.6e} {t_in:.6e})
* the level restorer's output drivers (blocks/lvl.spice: Xa3, Xb3), as benches/front.sp drives div2
Xda_n ckb aa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
Xda_p ckb aa vdrv vdrv sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 nf=2
Xdb_n ck ab 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
Xdb_p ck ab vdrv vdrv sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 nf=2
* CK also carries the clock gate's and ckdiv4's inputs (as in benches/front.sp); each clock wire 5 fF
Cck ck 0 28.5f
Cckb ckb 0 5f
Vrst rst 0 pwl(0 {vdd} 1n {vdd} {RELEASE:.4e} 0)
Vn0 n0 0 {vdd * (bits & 1)}
Vn1 n1 0 {vdd * ((bits >> 1) & 1)}
Vn2 n2 0 {vdd * ((bits >> 2) & 1)}
Xdiv ck ckb rst n0 n1 n2 fb vdd 0 divider
* FB's load: the phase detector's and the logic's flop pins and wire (as benches/front.sp's MO)
Cfb fb 0 10f
.control
set num_threads=1
set filetype=binary
tran {tmax:.4e} {tstop:.6e} 0 {tmax:.4e}
write port_power.raw v(fb) i(vdd)
.endc
.end
"""
    (folder / "port_power.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "port_power.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "port_power.log").write_text(run.stdout + run.stderr)
    raw = folder / "port_power.raw"
    if run.returncode != 0 or not raw.is_file() or re.search(r"(?i)^error|timestep too small", run.stdout + run.stderr, re.M):
        print(f"power bench: ngspice failed (see {folder / 'port_power.log'})", file=sys.stderr)
        sys.exit(1)
    wave = rawfile.read(raw)
    t, fb, idd = wave["time"], wave["v(fb)"], wave["i(vdd)"]
    rises = rawfile.crossings(t, fb, vdd / 2)
    rises = rises[rises > RELEASE]
    if rises.size < SKIP + 2:
        print(f"power bench: FB rose {rises.size} times after the reset's release; "
              f"{SKIP + PERIODS + 1} wanted: the divider did not run", file=sys.stderr)
        sys.exit(1)
    used = rises[SKIP:SKIP + PERIODS + 1]
    counts = np.diff(used) * fin
    ok = bool(np.all(np.abs(counts - n) <= TOLERANCE)) and used.size == PERIODS + 1
    a, b = used[0], used[-1]
    keep = (t >= a) & (t <= b)
    tt_, ii = np.concatenate([[a], t[keep], [b]]), np.concatenate([[np.interp(a, t, idd)], idd[keep], [np.interp(b, t, idd)]])
    mean_a = -getattr(np, "trapezoid", getattr(np, "trapz", None))(ii, tt_) / (b - a)          # current into the divider's VDD
    print(f"n_ratio = {n}")
    print(f"fin_ghz = {fin / 1e9:.4f}")
    print(f"fb_periods = {used.size - 1}")
    print(f"count_ok = {1 if ok else 0}")
    print("# FB periods in input cycles: " + ", ".join(f"{c:.3f}" for c in counts))
    print(f"supply_ua = {mean_a * 1e6:.2f}")
    print(f"power_mw = {vdd * mean_a * 1e3:.4f}")


# ---------------------------------------------------------------------------------------------
# make port: the runs, the area, doc/port_figures.md
# ---------------------------------------------------------------------------------------------

def signoff_sim(args, out, env_extra=None):
    """One `signoff sim` under /usr/bin/time: returns (command line, stdout, exit code, CPU seconds)."""
    out.parent.mkdir(parents=True, exist_ok=True)
    timing = out.with_suffix(".cpu")
    command = ["signoff", "sim", *args, "-j", "1", "--out", str(out.relative_to(ROOT))]
    env = dict(os.environ, **(env_extra or {}))
    run = subprocess.run(["/usr/bin/time", "-f", "%U %S", "-o", str(timing), *command],
                         cwd=ROOT, env=env, capture_output=True, text=True)
    out.with_suffix(".log").write_text(run.stdout + run.stderr)
    try:
        cpu = sum(float(x) for x in timing.read_text().split()[-2:])
    except (OSError, ValueError):
        cpu = math.nan
    shown = " ".join((f"{k}={v} " for k, v in (env_extra or {}).items())) + " ".join(command)
    return shown, run.stdout + run.stderr, run.returncode, cpu


def figures_of(text, bench):
    """The figures of a signoff sim summary line 'BENCH CORNER: a=1, b=2'."""
    found = {}
    for line in text.splitlines():
        m = re.match(rf"{bench} \S+: (.*)$", line.strip())
        if m:
            for item in m.group(1).split(","):
                if "=" in item:
                    key, value = item.split("=", 1)
                    try:
                        found[key.strip()] = float(value)
                    except ValueError:
                        pass
    return found


def front_run(corner, schematic):
    view = "schematic" if schematic else "extracted"
    out = OUT / f"front_{corner}_{view}"
    # nominal devices only (--samples 0): the table gives nominal figures, and the drawn front's sign-off
    # judges the mismatch samples (8 of them took 372 CPU s of the 376 at tt, extracted, on 805bfa3)
    args = ["signoff/divfront.toml", "front", "--corner", corner, "--samples", "0"] + (["--schematic"] if schematic else [])
    cmd, text, code, cpu = signoff_sim(args, out)
    fig = figures_of(text, "front")
    result = dict(corner=corner, view=view, cmd=cmd, cpu=cpu, code=code, ok=False)
    if code == 0 and "div2_fmax_ghz" in fig and "div23_fmax_ghz" in fig:
        d2, d23 = fig["div2_fmax_ghz"], fig["div23_fmax_ghz"]
        result.update(ok=True, div2=d2, div23=d23,
                      div2_bound="div2_first_bad_ghz" not in fig, div23_bound="div23_first_bad_ghz" not in fig,
                      front=min(d2, 2 * d23))
        # the front's figure is a lower bound only if the cell that sets it never failed
        result["front_bound"] = result["div2_bound"] if d2 <= 2 * d23 else result["div23_bound"]
    return result


def power_run(corner, schematic, n, fin_ghz):
    view = "schematic" if schematic else "extracted"
    out = OUT / f"power_{corner}_{view}_n{n}"
    args = ["sweeps/port.toml", "power", "--corner", corner, "--samples", "0"] + (["--schematic"] if schematic else [])
    cmd, text, code, cpu = signoff_sim(args, out, {"PORT_N": str(n), "PORT_FIN_GHZ": f"{fin_ghz:.4f}"})
    fig = figures_of(text, "power")
    result = dict(corner=corner, view=view, n=n, fin=fin_ghz, cmd=cmd, cpu=cpu, code=code, ok=False,
                  no_fb=bool(re.search(r"FB rose \d+ times after the reset's release", text)))
    if code == 0 and "power_mw" in fig:
        result.update(ok=True, power=fig["power_mw"], supply=fig["supply_ua"], count_ok=int(fig["count_ok"]),
                      periods=int(fig["fb_periods"]))
    return result


def gds_box(cell):
    """Bounding box (width, height in um) of build/gds/CELL.gds, read by the klayout module."""
    python = os.environ.get("PYTHON_EXE")
    if not python:
        return None
    script = ("import sys, klayout.db as db\n"
              "ly = db.Layout(); ly.read(sys.argv[1]); c = ly.cell(sys.argv[2]) or ly.top_cell()\n"
              "b = c.dbbox(); print(b.width(), b.height())\n")
    run = subprocess.run([python, "-c", script, str(ROOT / "build" / "gds" / f"{cell}.gds"), cell],
                         capture_output=True, text=True)
    if run.returncode != 0:
        return None
    w, h = (float(x) for x in run.stdout.split()[-2:])
    return w, h


def kit_cell_areas():
    """Footprint of each sky130_fd_sc_hd cell from the kit's LEF (SIZE W BY H)."""
    lef = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lef" / "sky130_fd_sc_hd.lef"
    sizes, macro = {}, None
    for line in lef.read_text().splitlines():
        m = re.match(r"\s*MACRO\s+(\S+)", line)
        if m:
            macro = m.group(1)
        m = re.match(r"\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", line)
        if m and macro:
            sizes[macro] = float(m.group(1)) * float(m.group(2))
            macro = None
    return sizes


def device_area(cell, kit_sizes):
    """Sum of W x L x m of MOS and MIM devices, W x L of res_high_po (W from the model's name), and
    kit standard cells at their LEF footprint, over the devices of blocks/CELL.spice. Wire capacitors
    (ideal C) are not devices. Returns (area um2, {kind: area}, device count)."""
    kinds, count = {}, 0
    for raw in (ROOT / "blocks" / f"{cell}.spice").read_text().splitlines():
        line = re.split(r"[;$]", raw, maxsplit=1)[0].strip()
        if not line or line[0] not in "xX":
            continue
        tokens = line.split()
        params = {k.lower(): v for k, v in (t.split("=", 1) for t in tokens if "=" in t)}
        model = next((t for t in tokens[1:] if t.startswith("sky130_")), None)
        if model is None:
            continue
        mult = float(params.get("m", 1))
        if model.startswith("sky130_fd_sc_hd__"):
            kind, area = "kit logic cells (LEF footprint)", kit_sizes[model] * mult
        elif "res_high_po" in model:
            width = float(re.search(r"res_high_po_(\d+)p(\d+)", model).group(0).split("_")[-1].replace("p", "."))
            kind, area = "res_high_po", width * float(params["l"]) * mult
        elif "cap_mim" in model:
            kind, area = "cap_mim_m3_1", float(params["w"]) * float(params["l"]) * mult
        elif "fet" in model:
            kind, area = "MOS", float(params["w"]) * float(params["l"]) * mult
        else:
            continue
        kinds[kind] = kinds.get(kind, 0.0) + area
        count += 1
    return sum(kinds.values()), kinds, count


def commit_line():
    head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    return head + (" (with uncommitted changes in the tree)" if dirty else "")


def fmt(x, digits=3):
    return "not measured" if x is None or (isinstance(x, float) and math.isnan(x)) else f"{x:.{digits}f}"


HIGH_GHZ = 1.8   # the N = 30 power point's input (see the docstring)


def main():
    started = time.time()
    tree = commit_line()        # the tree the runs start from (later edits to the tree do not count)
    OUT.mkdir(parents=True, exist_ok=True)
    if not all((ROOT / "build" / "gds" / f"{c}.gds").is_file() for c in ("div2", "div23_dcvsl")):
        print("port: build/gds lacks the drawn front: run make gds first", file=sys.stderr)
        sys.exit(1)
    failed = []

    # 1. the front's highest input frequency
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        fronts = list(pool.map(lambda a: front_run(*a), [(c, s) for c in FRONT_CORNERS for s in (False, True)]))
    for r in fronts:
        if not r["ok"]:
            failed.append(f"front at {r['corner']} ({r['view']}): exit {r['code']}, see {OUT.name}/front_{r['corner']}_{r['view']}.log")
    front_of = {(r["corner"], r["view"]): r for r in fronts if r["ok"]}

    # 2. the divider's power
    jobs = []
    for corner in POWER_CORNERS:
        for schematic in (False, True):
            view = "schematic" if schematic else "extracted"
            jobs.append((corner, schematic, 20, 1.0))
            jobs.append((corner, schematic, 30, HIGH_GHZ))
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        powers = list(pool.map(lambda a: power_run(*a), jobs))
    for r in powers:
        if not r["ok"] and not r["no_fb"]:
            failed.append(f"power at N = {r['n']}, {r['corner']} ({r['view']}): exit {r['code']}, "
                          f"see {OUT.name}/power_{r['corner']}_{r['view']}_n{r['n']}.log")

    # 3. area
    boxes = {c: gds_box(c) for c in ("div2", "div23_dcvsl")}
    kit_sizes = kit_cell_areas()
    config = tomllib.loads((ROOT / "signoff" / "unaring.toml").read_text())
    leaves = config["library"]["cells"]
    drawn = set(boxes)
    estimates = {c: device_area(c, kit_sizes) for c in leaves if c not in drawn}
    for c, box in boxes.items():
        if box is None:
            failed.append(f"area of {c}: its GDS was not read (is $PYTHON_EXE set, with the klayout module?)")

    cpu_total = sum(r["cpu"] for r in fronts + powers if not math.isnan(r["cpu"]))
    command = "make port" + (f" (PORT_JOBS={WORKERS})" if "PORT_JOBS" in os.environ else "")
    lines = [f"Generated by benches/port.py, `{command}`, on commit {tree}; do not edit: rerun make port.",
             "",
             "# The divider's figures for the port report",
             "",
             "Every figure below is from the run named beside it (logs and run folders in build/port/, not committed).",
             "",
             "## The front's highest input frequency",
             "",
             "The front bench of the drawn front's configuration (benches/front.sp, judged by benches/front.py): each",
             "drawn cell alone, driven through inverters the size of its real drivers from 40 ps edges, loaded by the",
             "cell that follows it, up a slow chirp; the figure is the input frequency up to which every output period",
             "counted right. The front as a whole (div2 into div23_dcvsl) runs up to min(div2, 2 x div23), since the",
             "first 2/3 cell sees half the input. 'extracted' is each cell's netlist extracted from build/gds",
             "(capacitance only); 'schematic' is the bare schematic: the drawn cells' schematics carry no wire loads",
             "(a drawn block loses them), so it is the speed of the devices alone, not a design figure.",
             "A figure marked >= is the chirp's top: no period counted wrong, so it is a lower bound.",
             "Nominal devices only (--samples 0); the drawn front's sign-off (make layout) judges its mismatch samples.",
             "",
             "| corner | view | div2 GHz | div23_dcvsl GHz | front GHz | CPU s | command |",
             "|---|---|---|---|---|---|---|"]
    for r in fronts:
        if r["ok"]:
            lines.append(f"| {r['corner']} | {r['view']} | {'>= ' if r['div2_bound'] else ''}{r['div2']:.3f} | "
                         f"{'>= ' if r['div23_bound'] else ''}{r['div23']:.3f} | {'>= ' if r['front_bound'] else ''}{r['front']:.3f} | "
                         f"{r['cpu']:.0f} | `{r['cmd']}` |")
        else:
            lines.append(f"| {r['corner']} | {r['view']} | failed | failed | failed | {fmt(r['cpu'], 0)} | `{r['cmd']}` |")
    lines += ["",
              "## The whole divider's power",
              "",
              "The power bench of sweeps/port.toml (benches/port.py power): blocks/divider.spice (div2, div23_dcvsl",
              "and two div23_c2mos) from ideal complementary pulses with 40 ps edges through the level restorer's",
              "output inverters (on their own supply, not counted), ratio bits static, FB loaded with 10 fF.",
              f"Power = VDD x the mean current of the divider's VDD over {PERIODS} whole FB periods, after the first {SKIP}",
              "following the reset's release. 'count' says whether each of those periods was N input periods (within",
              f"{TOLERANCE} of a cycle): a power with a wrong count is the power of a divider that did not divide right.",
              "'extracted' has div2 and div23_dcvsl extracted from build/gds and the C2MOS cells from their schematic",
              "with its wire loads; 'schematic' has all four from their schematics (the drawn two bare).",
              f"N = 30 runs at {HIGH_GHZ} GHz: below the 1.86 GHz up to which the whole divider, front extracted, counts",
              "every ratio at ss (the divider bench's chirp); the front alone (the table above) runs faster than the",
              "C2MOS cells behind it can follow.",
              "'too few FB edges': the run simulated, but FB did not rise the times the average needs (the bench then",
              "prints no power and exits non-zero; its log in build/port/ says how many times FB rose).",
              "",
              "| corner | view | N | input GHz | FB periods | count | supply uA | power mW | CPU s | command |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for r in powers:
        if r["ok"]:
            lines.append(f"| {r['corner']} | {r['view']} | {r['n']} | {r['fin']:.3f} | {r['periods']} | "
                         f"{'right' if r['count_ok'] else 'WRONG'} | {r['supply']:.1f} | {r['power']:.3f} | {r['cpu']:.0f} | `{r['cmd']}` |")
        elif r["no_fb"]:
            lines.append(f"| {r['corner']} | {r['view']} | {r['n']} | {r['fin']:.3f} | too few FB edges | the divider did not count | "
                         f"no figure | no figure | {fmt(r['cpu'], 0)} | `{r['cmd']}` |")
        else:
            lines.append(f"| {r['corner']} | {r['view']} | {r['n']} | {r['fin']:.3f} | failed | failed | failed | failed | "
                         f"{fmt(r['cpu'], 0)} | `{r['cmd']}` |")
    lines += ["",
              "## Area",
              "",
              "The drawn cells: the bounding box of build/gds/CELL.gds (make gds), read by the klayout module of",
              "$PYTHON_EXE. Every undrawn leaf block of signoff/unaring.toml: a device-area estimate, the sum over its",
              "devices of W x L x m (MOS and cap_mim_m3_1), W x L of res_high_po (W from the model's name), and the kit's",
              "standard cells at their footprint in the kit's LEF. It is a lower bound with no wiring, spacing, wells",
              "or contacts; it is not a layout figure. The controller's logic is not here: its area comes from its flow.",
              "",
              "| block | how | area um2 | devices | by kind (um2) |",
              "|---|---|---|---|---|"]
    total_div, div_known = 0.0, True
    for c in ("div2", "div23_dcvsl"):
        box = boxes[c]
        if box:
            lines.append(f"| {c} | drawn: GDS bounding box {box[0]:.2f} x {box[1]:.2f} um | {box[0] * box[1]:.1f} | | |")
            total_div += box[0] * box[1]
        else:
            lines.append(f"| {c} | drawn: GDS not read | not measured | | |")
            div_known = False
    for c, (area, kinds, count) in estimates.items():
        by_kind = ", ".join(f"{k} {v:.1f}" for k, v in kinds.items())
        lines.append(f"| {c} | estimate, undrawn | {area:.1f} | {count} | {by_kind} |")
    c2mos = estimates["div23_c2mos"][0]
    total_div += 2 * c2mos
    lines += ["",
              f"The divider (div2 + div23_dcvsl + 2 x div23_c2mos): "
              + (f"{total_div:.1f} um2, drawn + estimated (two C2MOS cells at {c2mos:.1f} um2 each, a lower bound)."
                 if div_known else "not measured: a drawn cell's GDS was not read."),
              "",
              "## CPU time",
              "",
              f"The {len(fronts) + len(powers)} signoff runs above took {cpu_total:.0f} CPU seconds in all "
              f"({time.time() - started:.0f} s of wall time, at most {WORKERS} at once).", ""]
    if failed:
        lines += ["## Runs that failed", ""] + [f"- {f}" for f in failed] + [""]
    FIGURES.write_text("\n".join(lines))
    print(f"port: wrote {FIGURES.relative_to(ROOT)} ({cpu_total:.0f} CPU s in the runs)")
    if failed:
        print("port: some runs failed:\n  " + "\n  ".join(failed), file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    if sys.argv[1:] == ["power"]:
        power_bench()
    elif sys.argv[1:]:
        print("usage: benches/port.py [power]", file=sys.stderr)
        sys.exit(2)
    else:
        main()
