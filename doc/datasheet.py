#!/usr/bin/env python3
"""Writes doc/datasheet.md from its template doc/datasheet.in.md and one sign-off run.

    python3 doc/datasheet.py --run "CI check of 1a2b3c4" [--out build/signoff/unaring]
        [--front build/signoff/divfront] [--allow-missing]

It reads the run's out folders (report.json and spec/values.csv of `signoff run signoff/unaring.toml`
and of `signoff run signoff/divfront.toml`; the benches' printed figures in spec/BENCH/CORNER/command.log and
the model bench's spec/model/CORNER/noise.npz), the configurations and their locked limits
(signoff/unaring.toml, signoff/divfront.toml, tomllib) for each row's limit, unit, about text, bench
and cells, signoff/pending, the controller's counts (model/rules.py), the section "Area"
of doc/port_figures.md (written by `make port`), the reset branches of logic/rtl (each ctrl output's value in
reset), benches/startup.py (its ramps) and blocks/*.spice (C1's area, decoupling on VDD). --run names the run
and is printed as given.

The template's {{key}} and {{key:argument}} fields are filled here; an unknown field stops the script.
Every figure in the output comes from the run, a source file or a configuration read here.
A missing doc/port_figures.md, or a missing out folder, stops it (exit 1, nothing written) unless
--allow-missing is given, which writes a draft that says what was missing.

The view of a row (what was simulated) follows the configuration: a row of the drawn front's
configuration is "extracted" (its [library] has a layout key); a bench whose cell list holds a cell
with a [[cell]] layout key is "schematic, front extracted"; any other bench with cells "schematic".
Three benches are no netlist's simulation: the loop model, the RTL and the routed logic (VIEW_OF_KIND).
"""

import argparse
import csv
import hashlib
import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import rules  # noqa: E402  (the controller's arithmetic: counts, F_REF, pump code)

CONFIG = ROOT / "signoff/unaring.toml"
FRONT_CONFIG = ROOT / "signoff/divfront.toml"
PENDING = ROOT / "signoff/pending"
TEMPLATE = ROOT / "doc/datasheet.in.md"
OUTPUT = ROOT / "doc/datasheet.md"
PORT_FIGURES = ROOT / "doc/port_figures.md"
PLOTS = ROOT / "doc/plots"

# The benches whose figures are not a simulation of the netlist: the loop model (fed by the blocks'
# own transistor measurements at the corner), the controller's RTL, and the controller's routed flow.
VIEW_OF_KIND = {"model": "model", "logic": "RTL", "flow": "routed"}
# A figure of a bench that simulates less than the bench's cell list: the loop bench's settling run has
# the ring, restorer and divider as one behavioural phase model fitted at the corner (benches/loop.py;
# the unaring architecture, Verification time), the 50 MHz and DC blocks on transistors.
VIEW_OF_FIGURE = {"loop.freq_error_ppm": "behavioural ring and divider fitted at the corner; PFD, pump, "
                                         "filter, regulator and bias schematic"}

UNIT_TEXT = {"us": "µs", "deg": "°", "um2": "µm²"}
MARGIN_UNIT = {"dBc": "dB"}     # a distance between two levels in dBc is in dB


def die(text):
    sys.exit(f"datasheet: {text}")


# ---------------------------------------------------------------- configurations
def load_config(path):
    """A configuration with its include (the locked limits) merged: corners, rows, benches, cells."""
    top = tomllib.loads(path.read_text())
    parts = []
    if "include" in top:
        parts.append(("locked", tomllib.loads((ROOT / top["include"]).read_text())))
    parts.append(("project", top))
    conf = dict(name=top.get("name", path.stem), corners=[], spec=[], bench={}, cell={},
                library=top.get("library", {}), path=path)
    for origin, part in parts:
        conf["corners"] += part.get("corner", [])
        for row in part.get("spec", []):
            conf["spec"].append(dict(row, origin=origin))
        for bench in part.get("bench", []):
            conf["bench"][bench["name"]] = bench
        for cell in part.get("cell", []):
            conf["cell"][cell["name"]] = cell
    return conf


def view_of(conf, bench_name, figure=None):
    """What the bench simulated, from the configuration."""
    if figure in VIEW_OF_FIGURE:
        return VIEW_OF_FIGURE[figure]
    if conf["library"].get("layout"):
        return "extracted"
    bench = conf["bench"].get(bench_name, {})
    drawn = [c for c in bench.get("cell", []) if conf["cell"].get(c, {}).get("layout")]
    netlist = "schematic, front extracted" if drawn else "schematic"
    if bench_name in VIEW_OF_KIND:
        kind = VIEW_OF_KIND[bench_name]
        return f"{kind} (blocks: {netlist})" if bench.get("cell") else kind
    return netlist


def bench_text(conf, bench_name):
    bench = conf["bench"].get(bench_name)
    if bench is None:
        return f"{bench_name} (no [[bench]] of this name in {conf['path'].relative_to(ROOT)})"
    how = bench.get("command") or bench.get("deck")
    if bench.get("post"):
        how += f", then {bench['post']}"
    return f"{bench_name} (`{how}`)"


# ---------------------------------------------------------------- the run
def load_run(folder, allow_missing, missing):
    """report.json and spec/values.csv of one out folder: {row: {corner: (text, value, unit)}}."""
    report_path, values_path = folder / "report.json", folder / "spec/values.csv"
    if not (report_path.exists() and values_path.exists()):
        missing.append(f"the run's out folder {shown(folder)} (report.json, spec/values.csv)")
        if not allow_missing:
            return None
        return dict(report={}, values={}, folder=folder, absent=True)
    report = json.loads(report_path.read_text())
    values = {}
    with values_path.open() as f:
        for rec in csv.DictReader(f):
            values.setdefault(rec["row"], {})[rec["where"]] = (rec["value"], float(rec["value"]), rec["unit"])
    return dict(report=report, values=values, folder=folder, absent=False)


def shown(folder):
    """An out folder as the project names it: from its build/ part on."""
    parts = Path(folder).parts
    return str(Path(*parts[parts.index("build"):])) if "build" in parts else str(folder)


def verdicts(run):
    """{row: status text} from signoff's own verdicts (items, and the notes on stretch rows)."""
    out = {}
    spec = run["report"].get("checks", {}).get("spec", {})
    for item in spec.get("items", []):
        if item.get("name") == "corners":
            continue
        out[item["name"]] = (item["status"], item.get("text", ""))
    for note in spec.get("notes", []):
        m = re.match(r"stretch row (\w+), ([^:]+)", note)
        if m:
            out[m.group(1)] = ("stretch", m.group(2))
    return out


# ---------------------------------------------------------------- formatting
def unit_text(unit):
    return UNIT_TEXT.get(unit, unit or "")


def num(x):
    """A computed figure (margins, sums, constants scaled to their unit): four significant digits at
    most, trailing zeros dropped."""
    if x == 0:
        return "0"
    digits = max(0, 3 - int(math.floor(math.log10(abs(x)))))
    text = f"{x:.{digits}f}" if digits < 8 else f"{x:.4g}"
    return text.rstrip("0").rstrip(".") if "." in text and "e" not in text else text


def as_read(text):
    """A figure as the run printed it; an integral count loses its trailing ".0"."""
    return text[:-2] if text.endswith(".0") else text


def with_unit(value_text, unit):
    u = unit_text(unit)
    return value_text + ("" if not u else u if u == "°" else " " + u)


def limit_text(row):
    unit = row.get("unit")
    lo, hi = row.get("min"), row.get("max")
    if lo is not None and hi is not None:
        text = with_unit(f"{lo:g} to {hi:g}", unit)
    elif lo is not None:
        text = "≥ " + with_unit(f"{lo:g}", unit)
    elif hi is not None:
        text = "≤ " + with_unit(f"{hi:g}", unit)
    else:
        text = "reported only"
    return text + (" (stretch)" if row.get("stretch") and (lo is not None or hi is not None) else "")


def bound_text(row):
    """The one bound of a row with a single limit, with its unit (for prose: "within 4")."""
    lo, hi = row.get("min"), row.get("max")
    if (lo is None) == (hi is None):
        die(f"row {row['name']} has not exactly one bound")
    return with_unit(f"{lo if lo is not None else hi:g}", row.get("unit"))


def margin_of(row, value):
    m = []
    if row.get("min") is not None:
        m.append(value - row["min"])
    if row.get("max") is not None:
        m.append(row["max"] - value)
    return min(m) if m else None


# ---------------------------------------------------------------- sections
def corner_names(confs):
    names = []
    for conf in confs:
        for c in conf["corners"]:
            if c["name"] not in names:
                names.append(c["name"])
    return names


def corners_table(conf):
    lines = ["| corner | process | supply | temperature | R and C |", "|---|---|---|---|---|"]
    for c in conf["corners"]:
        rc = c.get("res", "typical") if c.get("res") == c.get("cap") else f"res {c.get('res')}, cap {c.get('cap')}"
        lines.append(f"| {c['name']} | {c['process']} | {c['vdd']:.2f} V | {c['temp']:g} °C | {rc} |")
    return "\n".join(lines)


def electrical(confs_runs, corners, run_name):
    head = ("| row | limit | " + " | ".join(corners) + " | margin, worst corner | status | bench figure | view |")
    lines = [head, "|" + "---|" * (len(corners) + 6)]
    notes = []
    for conf, run in confs_runs:
        verdict = verdicts(run)
        for row in conf["spec"]:
            name, figure = row["name"], row["figure"]
            bench_name = figure.split(".")[0]
            bench = conf["bench"].get(bench_name, {})
            got = run["values"].get(name, {})
            one_run = bool(bench.get("no_corners"))
            applies = row.get("corners") or (["tt"] if one_run and "tt" in corners else corners[:1] if one_run
                                             else corners)
            cells, margins, said = [], [], False
            for c in corners:
                if c not in applies:
                    cells.append("–")
                elif c in got:
                    text, value, _ = got[c]
                    cells.append(as_read(text) + (" (one run)" if one_run else ""))
                    mg = margin_of(row, value)
                    if mg is not None:
                        margins.append((mg, c))
                elif any(w.startswith(f"{c} sample ") for w in got):
                    # a row with mismatch samples: values.csv has one line a sample ("ss_cold sample 3");
                    # the cell gives the sample of least margin, and the margin is that sample's
                    samples = [got[w] for w in got if w.startswith(f"{c} sample ")]
                    worst = min(samples, key=lambda g: margin_of(row, g[1]) if margin_of(row, g[1]) is not None else 0)
                    cells.append(f"{as_read(worst[0])} (least margin of {len(samples)} samples)")
                    mg = margin_of(row, worst[1])
                    if mg is not None:
                        margins.append((mg, c))
                elif not said or got:
                    cells.append("not measured in this run")
                    said = True
                else:
                    cells.append("")
            if margins:
                mg, c = min(margins, key=lambda m: m[0])        # the first corner in order on a tie
                where_least = "every corner" if len(margins) > 1 and all(m[0] == mg for m in margins) else c
                mu = MARGIN_UNIT.get(row.get("unit"), row.get("unit"))
                margin = (f"{with_unit(num(mg), mu)} at {where_least}" if mg >= 0 else
                          f"missed by {with_unit(num(-mg), mu)} at {where_least}")
            elif got:
                margin = "no limit"
            else:
                margin = "–"
            status, said_text = verdict.get(name, ("", ""))
            if status == "stretch":
                status = ("met" if said_text.startswith("met") else said_text) + " (stretch row)"
            else:
                status = {"pass": "met", "fail": "missed" if got else "not measured"}.get(status, status)
            if not status:
                status = "not judged in this run"
            tag = " (project row)" if row["origin"] == "project" and conf["name"] == "unaring" else ""
            where = f" ({conf['name']}, {row['cell']} alone)" if row.get("cell") else ""
            lines.append(f"| {name}{tag} | {limit_text(row)} | " + " | ".join(cells) +
                         f" | {margin} | {status} | `{figure}` | {view_of(conf, bench_name, figure)} |")
            reason = f" Corners: {', '.join(applies)}, since {row['reason']}." if row.get("reason") else ""
            notes.append(f"- **{name}**{where}: {row['about']}. Bench {bench_text(conf, bench_name)}.{reason}")
    text = [f"Every row of the specification (the locked limits), then the project's own rows, then the "
            f"drawn front's rows, each at every corner of the run **{run_name}**. A figure is signoff's "
            f"reading of the bench's printed figure (spec/values.csv of the run). \"–\": the row is set at "
            f"other corners only; \"(one run)\": the bench simulates no corner, so its one figure stands "
            f"for all; the margin is the distance to the limit at the corner where it is least, in the "
            f"row's unit; the status is signoff's verdict on the row in that run. The view says what was "
            f"simulated: the schematic (hand-written SPICE with wire loads), with the drawn divider front "
            f"extracted where the bench holds it, the drawn cell alone extracted, the loop model fed by "
            f"the blocks' measurements, the RTL, or the routed logic.", "", "\n".join(lines), "",
            "What each row measures, and the bench that made it:", "", "\n".join(notes)]
    return "\n".join(text)


def front_checks(run):
    if run is None or run["absent"]:
        return "The drawn front's out folder was not read: its checks are not in this draft."
    out = []
    for check in ("drc", "lvs", "pex"):
        for item in run["report"].get("checks", {}).get(check, {}).get("items", []):
            text = item["text"].replace(str(ROOT) + "/", "")
            out.append(f"- {check.upper()} of {item['name']}: {item['status']}, {text}")
    for item in run["report"].get("checks", {}).get("faults", {}).get("items", []):
        out.append(f"- planted fault {item['name']}: {item['status']}, {item['text'].split(';')[0]}")
    said = [n for check in ("drc", "lvs", "pex", "spec")
            for n in run["report"].get("checks", {}).get(check, {}).get("notes", []) if not n.startswith("stretch row")]
    if said:
        out += ["", "signoff's notes on that run: " + "; ".join(said) + "."]
    return "\n".join(out)


def sequence(run):
    """The sequence from reset release to the lock flag, as the REF-period counts of model/rules.py."""
    t = 1e6 / rules.F_REF
    steps = [
        ("Reset", "RESET_PERIODS", rules.RESET_PERIODS),
        ("Settle", "SETTLE_PERIODS", rules.SETTLE_PERIODS),
        ("Band search: five band counts (three binary trials, then bands b and b + 1)",
         "5 × (BAND_WAIT + M)", 5 * (rules.BAND_WAIT + rules.M)),
        ("Band search: the count at PHI = 1", "PHI_WAIT + M", rules.PHI_WAIT + rules.M),
        ("PHI back to 0", "PHI_WAIT", rules.PHI_WAIT),
        ("Align", "ALIGN_PERIODS + 1", rules.ALIGN_PERIODS + 1),
        ("Acquire, at least the lock detector's run and its synchroniser", "K + LOCK_SYNC", rules.K + rules.LOCK_SYNC),
    ]
    lines = ["| mode | REF periods | of them | time | what the ADC sees |", "|---|---|---|---|---|"]
    total = 0
    for mode, names, count in steps:
        total += count
        lines.append(f"| {mode} | {count} | {names} | {num(count * t)} µs | no clock (CLK_OUT low) |")
    lines.append(f"| Locked | | | | CLK_OUT at N × {rules.F_REF / 1e6:g} MHz |")
    lines.append(f"| **sum, reset release to the lock flag** | **{total}** | | **{num(total * t)} µs** | |")
    text = ["\n".join(lines), "",
            f"The sum leaves out what each count's read handshake adds (at most COUNT_TIMEOUT = "
            f"{rules.COUNT_TIMEOUT} periods each) and the acquisition before the K clean periods start; when "
            f"the binary search ends on band 7 there is no band b + 1 to count, and the sum is BAND_WAIT + M = "
            f"{rules.BAND_WAIT + rules.M} periods shorter. Acquire is bounded by ACQUIRE_PERIODS = "
            f"{rules.ACQUIRE_PERIODS} ({num(rules.ACQUIRE_PERIODS * t)} µs)."]
    got = run["values"].get("lock_time", {}) if run else {}
    if got:
        lo = min(got.items(), key=lambda kv: kv[1][1])
        hi = max(got.items(), key=lambda kv: kv[1][1])
        text.append(f"The loop model with the controller's RTL (row lock_time, model bench) reached the lock flag "
                    f"from reset release in {lo[1][0]} µs ({lo[0]}) to {hi[1][0]} µs ({hi[0]}) in this run.")
    else:
        text.append("Row lock_time (the model's time from reset release to the lock flag) was not measured "
                    "in this run.")
    return "\n".join(text)


def plot(arg, warnings):
    """A plot with the commit that last changed it; the template may name the commit its text was
    written for (NAME:COMMIT), and a file changed since is said to be so."""
    name, _, written_for = arg.partition(":")
    path = PLOTS / name
    if not path.exists():
        warnings.append(f"doc/plots/{name} is not in this tree")
        return f"doc/plots/{name}: not in this tree."
    commit = ""
    try:
        commit = subprocess.run(["git", "log", "-1", "--format=%h", "--", f"doc/plots/{name}"], cwd=ROOT,
                                capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        pass
    line = f"doc/plots/{name}" + (f", last changed in commit {commit}." if commit else ", not in git's history.")
    if written_for and commit and not commit.startswith(written_for) and not written_for.startswith(commit):
        line += f" The text above was written for the file of commit {written_for}: the file has changed since."
        warnings.append(f"doc/plots/{name} changed after {written_for} (now {commit}): check the template's text")
    return f"![{name}](plots/{name})\n\n{line}"


def area(port_text, runs, missing):
    out = []
    if port_text is None:
        out.append(f"doc/port_figures.md was not there when this was generated (`make port` writes it): "
                   f"the area of each block is missing from this draft.")
    else:
        section = section_of(port_text, "Area")
        if section is None:
            missing.append("the section \"Area\" of doc/port_figures.md")
            out.append("doc/port_figures.md has no section \"Area\": the area of each block is missing "
                       "from this draft.")
        else:
            out.append("From doc/port_figures.md (`make port`), section \"Area\":")
            out.append("")
            out.append(section)
            out += ["", c1_share(section)]
    main, front = runs
    extra = []
    if front is not None and not front["absent"]:
        figs = front["report"].get("figures", {})
        for key, value in figs.items():
            if key.endswith(".area_um2"):
                extra.append(f"- {key.split('.')[0]}, drawn: {num(value)} µm² (the drawn front's run, its LVS "
                             f"check's cell area)")
    got = main["values"].get("logic_area", {}) if main else {}
    if got:
        text = next(iter(got.values()))[0]
        extra.append(f"- the controller, routed: {text} µm² (row logic_area, flow.area_um2)")
    else:
        extra.append("- the controller, routed: the run has no flow.area_um2 (row logic_area not measured in "
                     "this run)")
    out += ["", "From this sheet's run:", ""] + extra
    return "\n".join(out)


def c1_share(section):
    """C1's own area (blocks/lpf.spice: XC1's MIM units) against the sum of the port table's block areas."""
    line = next((ln for ln in (ROOT / "blocks/lpf.spice").read_text().splitlines() if ln.startswith("XC1 ")), None)
    if line is None:
        die("blocks/lpf.spice has no XC1")
    d = {k: float(v) for k, v in re.findall(r"\b([wlm])=([0-9.]+)", line)}
    c1 = d["w"] * d["l"] * d.get("m", 1)
    total = 0.0
    for row in section.splitlines():
        cells = [c.strip() for c in row.strip().strip("|").split("|")]
        if len(cells) >= 3 and re.fullmatch(r"[0-9.]+", cells[2]):
            total += float(cells[2])
    if total == 0:
        return f"C1 alone is {num(c1)} µm² of MIM (blocks/lpf.spice: {d.get('m', 1):g} units of {d['w']:g} × {d['l']:g} µm)."
    return (f"C1 alone, the filter's {d.get('m', 1):g} MIM units of {d['w']:g} × {d['l']:g} µm (blocks/lpf.spice), "
            f"is {num(c1)} µm²: {num(c1 / total * 100)} % of the {num(total)} µm² of the table's blocks together "
            f"(drawn boxes and device-area estimates): most of the PLL's area is C1's. No floorplan of the whole PLL is "
            f"drawn yet: its area is this lower bound plus wiring, spacing and the controller below.")


def section_of(text, title):
    lines = text.splitlines()
    for i, line in enumerate(lines):
        m = re.match(r"^(#+)\s+(.*?)\s*$", line)
        if m and m.group(2).lower() == title.lower():
            level, body = len(m.group(1)), []
            for nxt in lines[i + 1:]:
                h = re.match(r"^(#+)\s", nxt)
                if h and len(h.group(1)) <= level:
                    break
                body.append(nxt)
            return "\n".join(body).strip()
    return None


def not_met(main):
    lines = ["| key | reason (signoff/pending) |", "|---|---|"]
    keys = []
    for raw in PENDING.read_text().splitlines():
        if not raw.strip() or raw.lstrip().startswith("#"):
            continue
        key, _, reason = raw.strip().partition(" ")
        keys.append(key)
        lines.append(f"| {key} | {reason.strip()} |")
    out = ["\n".join(lines), ""]
    if main is None or main["absent"]:
        out.append("The run's verdicts were not read.")
        return "\n".join(out)
    verdict = verdicts(main)
    missed = [(n, t) for n, (s, t) in verdict.items() if s == "fail"]
    unlisted = [(n, t) for n, t in missed if f"unaring:spec:{n}" not in keys]
    met_listed = [k for k in keys
                  if k.startswith("unaring:spec:") and verdict.get(k.split(":")[-1], ("",))[0] == "pass"]
    out.append(f"signoff's verdict on the run: **{main['report'].get('verdict', 'none')}**. "
               f"Rows missed or not measured in it: " +
               (", ".join(f"{n} ({t})" for n, t in missed) if missed else "none") + ".")
    if unlisted:
        out.append("")
        out.append("Missed in this run and not in signoff/pending: " + ", ".join(n for n, _ in unlisted) + ".")
    if met_listed:
        out.append("")
        out.append("In signoff/pending but met in this run: " + ", ".join(met_listed) + ".")
    return "\n".join(out)


def provenance(runs, run_name, template):
    out = [f"The run: **{run_name}**, read from its out folders:"]
    for conf, run in runs:
        if run is None or run["absent"]:
            out.append(f"- {conf['name']}: not read (missing)")
            continue
        rep = run["report"]
        secs = {k: v.get("seconds", 0.0) for k, v in rep.get("checks", {}).items() if v.get("seconds")}
        out.append(f"- {conf['name']}: {shown(run['folder'])} (signoff {rep.get('version', '?')}, verdict "
                   f"{rep.get('verdict', '?')}; " + ", ".join(f"{k} {v:.0f} s" for k, v in secs.items()) + ")")
    changed, absent = [], []
    for conf, run in runs:
        if run is None or run["absent"]:
            continue
        for rel, digest in run["report"].get("inputs", {}).items():
            p = ROOT / rel
            if not p.exists():
                absent.append(rel)
            elif hashlib.sha256(p.read_bytes()).hexdigest() != digest:
                changed.append(rel)
    out.append("")
    if changed:
        out.append("Files of this tree that differ from the ones the run read (the run's inputs, report.json): "
                   + ", ".join(sorted(set(changed))) + ".")
    else:
        out.append("Every input the run records (report.json) that is in this tree is the same file here.")
    if absent:
        out.append(f"Not in this tree, so not compared: {', '.join(sorted(set(absent)))} (built files).")
    unshown = sorted(p.name for p in PLOTS.glob("*.png") if f"plot:{p.name}" not in template)
    if unshown:
        out.append(f"Plots in doc/plots that this sheet does not show: {', '.join(unshown)}.")
    out.append("")
    out.append("The pin tables are written by hand in the template and checked here against "
               "blocks/unaring_pll.spice and logic/rtl/ctrl.sv (every port there, no other, and ctrl's directions "
               "and widths); ctrl's values in reset are read from the reset branches of logic/rtl (each output "
               "row must take its value from there), and the top's follow from them and the blocks' headers. "
               "The register table is written from logic/rtl/regs.sv and is not checked by the "
               "script. The start-up, supply, CLK_OUT and supply-current figures are the benches' own printed "
               "figures (spec/BENCH/CORNER/command.log of the run), the phase noise the model bench's noise.npz; "
               "the ramps and the dip from benches/startup.py, C1's area from blocks/lpf.spice. The counts and the reference come from model/rules.py; supply, temperature and corners "
               "from the locked limits; limits, units and descriptions from signoff/unaring.toml, "
               "signoff/divfront.toml and their locked limits; the kit's devices and cells from blocks/*.spice.")
    return "\n".join(out)


# ---------------------------------------------------------------- sources: pins and small figures
def top_ports():
    text = (ROOT / "blocks/unaring_pll.spice").read_text()
    m = re.search(r"^\.subckt\s+unaring_pll\s+(.*?)(?=^[^+])", text, re.M | re.S)
    if not m:
        die("blocks/unaring_pll.spice has no .subckt unaring_pll")
    return m.group(1).replace("\n+", " ").split()


def ctrl_ports():
    text = (ROOT / "logic/rtl/ctrl.sv").read_text()
    head = re.search(r"module\s+ctrl\b.*?\((.*?)\);", text, re.S)
    if not head:
        die("logic/rtl/ctrl.sv has no module ctrl")
    ports = {}
    for direction, width, name in re.findall(r"(input|output)\s+logic\s*(\[[^\]]*\])?\s*(\w+)", head.group(1)):
        ports[name] = ("in" if direction == "input" else "out", width)
    return ports


def check_pins(template):
    """Every port of the top and of ctrl is in the template's pin tables, and no other pin is, with
    ctrl's directions as the RTL has them."""
    body = section_of(template, "Pins") or ""
    tables = {"unaring_pll": [], "ctrl": []}
    cells_of = {}
    current = None
    for line in body.splitlines():
        if line.startswith("###"):
            current = "unaring_pll" if "unaring_pll" in line else "ctrl" if "ctrl" in line else None
        elif current and line.startswith("| `"):
            cells = [c.strip() for c in line.strip().strip("|").split("|")]
            tables[current].append((re.findall(r"`([^`]+)`", cells[0]), cells[1]))
            for name in re.findall(r"`([^`]+)`", cells[0]):
                cells_of[name] = line
    errors = []
    named = [re.sub(r"\[.*\]", "", p) for names, _ in tables["unaring_pll"] for p in names]
    for p in top_ports():
        if p not in named:
            errors.append(f"top port {p} is not in the pin table")
    for p in named:
        if p not in top_ports():
            errors.append(f"pin table lists {p}, which blocks/unaring_pll.spice does not have")
    rtl = ctrl_ports()
    seen = set()
    for names, direction in tables["ctrl"]:
        for p in names:
            base = re.sub(r"\[.*\]", "", p)
            seen.add(base)
            if base not in rtl:
                errors.append(f"pin table lists ctrl {p}, which logic/rtl/ctrl.sv does not have")
            elif rtl[base][0] != direction:
                errors.append(f"ctrl {p} is {rtl[base][0]} in the RTL, {direction} in the pin table")
            elif (rtl[base][1] or "") != (p[len(base):] or ""):
                errors.append(f"ctrl {p}: the RTL's width is {rtl[base][1] or 'one bit'}")
            elif direction == "out" and "{{reset:" not in cells_of[p]:
                errors.append(f"ctrl {p}: its \"in reset\" cell is not a {{{{reset:...}}}} field read from the RTL")
    for p in rtl:
        if p not in seen:
            errors.append(f"ctrl port {p} is not in the pin table")
    if errors:
        die("the template's pins disagree with the sources:\n  " + "\n  ".join(errors))


def source_figure(path, pattern, what):
    m = re.search(pattern, (ROOT / path).read_text(), re.M)
    if not m:
        die(f"{what} not found in {path}")
    return float(m.group(1))


def kit_names(prefix):
    """The kit's devices (or cells) that the analog blocks instantiate, read from blocks/*.spice."""
    names = set()
    for path in (ROOT / "blocks").glob("*.spice"):
        for line in path.read_text().splitlines():
            if line.lstrip()[:1] in ("X", "x"):
                names.update(re.findall(re.escape(prefix) + r"(\w+)", line.split(";")[0].split("$")[0]))
    return names


def bus_limit():
    """bus_clk's period as the controller's flow declares it (an SDC or Tcl under flow/)."""
    for path in sorted((ROOT / "flow").glob("**/*")) if (ROOT / "flow").is_dir() else []:
        if path.suffix not in (".sdc", ".tcl") or not path.is_file():
            continue
        for line in path.read_text().splitlines():
            if line.lstrip().startswith("create_clock") and "bus_clk" in line:
                m = re.search(r"-period\s+([0-9.]+)", line)
                if m:
                    period = float(m.group(1))
                    return (f"at most {num(1e3 / period)} MHz: the controller's flow times bus_clk at a "
                            f"{num(period)} ns period ({path.relative_to(ROOT)}), so that is its limit")
    return ("not timed in this tree: no SDC or Tcl under flow/ declares bus_clk yet. Its limit is the "
            "period the controller's flow declares for it")


# ---------------------------------------------------------------- sources: reset values from the RTL
RTL = ROOT / "logic/rtl"


def rtl_const(text):
    """A constant of a reset branch: 1'b0, 3'd2, 3'(RESET_BAND) (a name of model/rules.py), '0; else None."""
    text = text.strip()
    m = re.fullmatch(r"\d*'\((\w+)\)", text)
    if m:
        return getattr(rules, m.group(1)) if hasattr(rules, m.group(1)) else None
    m = re.fullmatch(r"\d*'([bdh])([0-9a-fA-F_]+)", text)
    if m:
        return int(m.group(2).replace("_", ""), {"b": 2, "d": 10, "h": 16}[m.group(1)])
    return 0 if text == "'0" else None


def module_resets(name):
    """{signal: constant} from every `if (!rst_n)` or `if (!por_n)` branch of logic/rtl/NAME.sv (por_n: reset by rst_n alone) (a begin ... end block or
    one statement), and each `assign X = A || B ...` of such signals; a signal reset to no constant is
    left out."""
    text = re.sub(r"//.*", "", (RTL / f"{name}.sv").read_text())
    out = {}
    for m in re.finditer(r"\bif\s*\(\s*!(?:rst_n|por_n)\s*\)\s*(begin\b(.*?)\bend\b|\w+\s*<=[^;]*;)", text, re.S):
        for sig, value in re.findall(r"(\w+)\s*<=\s*([^;]+);", m.group(2) or m.group(1)):
            v = rtl_const(value)
            if v is not None:
                out[sig] = v
    # an output that is the OR of reset flops (assign kill = kill_q || stall || fb_lost_ref;)
    for lhs, rhs in re.findall(r"assign\s+(\w+)\s*=\s*(\w+(?:\s*\|\|\s*\w+)+)\s*;", text):
        terms = re.findall(r"\w+", rhs)
        if all(t in out for t in terms):
            out[lhs] = int(any(out[t] for t in terms))
    return out


def ctrl_resets():
    """ctrl's outputs while rst_n is low: each instance's reset values through ctrl.sv's port map and its
    output gates (assign X = Y & ~Z), and bus_rdata at both addresses from regs.sv's read mux (its
    synchronised bits are sync2 outputs, reset as sync2.sv resets q)."""
    ctrl = re.sub(r"//.*", "", (RTL / "ctrl.sv").read_text())
    value = {}
    for module, body in re.findall(r"^\s*(\w+)\s+u_\w+\s*\((.*?)\);", ctrl, re.S | re.M):
        if not (RTL / f"{module}.sv").exists() or module in ("reset_sync", "toggle"):
            continue
        resets = module_resets(module)
        for port, sig in re.findall(r"\.(\w+)\((\w+)\)", body):
            if port in resets:
                value[sig] = resets[port]
    for lhs, a, b in re.findall(r"assign\s+(\w+)\s*=\s*(\w+)\s*&\s*~(\w+)\s*;", ctrl):
        if a in value and b in value:
            value[lhs] = value[a] & (1 - value[b])
    regs = re.sub(r"//.*", "", (RTL / "regs.sv").read_text())
    resets = module_resets("regs")
    q0 = module_resets("sync2").get("q")
    for _, sig, bit in re.findall(r"sync2\s+(\w+)\s*\(.*?\.q\((\w+)(\[\d+\])?\)\)", regs):
        resets.setdefault(sig, q0)
    widths = {}
    for width, names in re.findall(r"^\s*logic\s*(\[\d+:0\])?\s*([\w\s,]+?)\s*;", regs, re.M):
        for nm in re.findall(r"\w+", names):
            widths[nm] = int(re.match(r"\[(\d+)", width).group(1)) + 1 if width else 1
    for w, nm in re.findall(r"output\s+logic\s*(\[\d+:0\])?\s*(\w+)", regs):
        widths[nm] = int(re.match(r"\[(\d+)", w).group(1)) + 1 if w else 1
    mux = re.search(r"assign\s+rdata\s*=\s*addr\s*\?\s*\{([^}]*)\}\s*:\s*\{([^}]*)\}", regs)
    if not mux:
        die("logic/rtl/regs.sv: no read mux `assign rdata = addr ? {...} : {...}`")
    for key, part in (("rdata1", mux.group(1)), ("rdata0", mux.group(2))):
        word = 0
        for nm in [x.strip() for x in part.split(",")]:
            if nm not in resets or nm not in widths:
                die(f"logic/rtl/regs.sv: no reset value or width for {nm} of the read mux")
            word = (word << widths[nm]) | resets[nm]
        value[key] = word
    return value


def reset_text(name, resets):
    if name in ("rdata0", "rdata1"):
        return f"0x{resets[name]:02X}"
    if name not in resets:
        die(f"no reset value for ctrl's {name} in logic/rtl")
    return str(resets[name])


# ---------------------------------------------------------------- the run: benches' own printed figures
def bench_figures(run, bench, corners):
    """{corner: {figure: value}} from the run's OUT/spec/BENCH/CORNER/command.log ("name = number" lines,
    as the bench printed them); corners without a log are left out (a mismatch sample's folder is not
    a corner's)."""
    out = {}
    if run is None:
        return out
    for c in corners:
        log = Path(run["folder"]) / "spec" / bench / c / "command.log"
        if not log.exists():
            continue
        figs = {}
        for name, val in re.findall(r"^(\w+) = ([-+0-9.eE]+|nan)\s*$", log.read_text(), re.M):
            try:
                figs[name] = float(val)
            except ValueError:
                pass
        out[c] = figs
    return out


def conf_vdd_nom(conf):
    return next((c["vdd"] for c in conf["corners"] if c["name"] == "tt"), conf["corners"][0]["vdd"])


def corner_vdd(conf):
    return {c["name"]: c["vdd"] for c in conf["corners"]}


def span_text(per_corner, fmt, unit=""):
    """"a (corner) to b (corner)" over the corners that have the figure; "one corner" forms too."""
    if not per_corner:
        return None
    lo = min(per_corner.items(), key=lambda kv: kv[1])
    hi = max(per_corner.items(), key=lambda kv: kv[1])
    u = f" {unit}" if unit else ""
    if lo[0] == hi[0]:
        return f"{fmt(lo[1])}{u} ({lo[0]})"
    return f"{fmt(lo[1])}{u} ({lo[0]}) to {fmt(hi[1])}{u} ({hi[0]})"


def ck4_reset(run, corners):
    figs = bench_figures(run, "loop", corners)
    f = {c: v[f"ring_band{rules.RESET_BAND}_vpre_ghz"] * 1e3 / 4 for c, v in figs.items()
         if f"ring_band{rules.RESET_BAND}_vpre_ghz" in v}
    got = span_text(f, lambda x: f"{x:.0f}", "MHz")
    return (f"CK4 at {got}, a quarter of band {rules.RESET_BAND}'s frequency at VPRE (the loop bench's "
            f"ring_band{rules.RESET_BAND}_vpre_ghz)" if got else
            f"CK4's frequency there is not in this run (the loop bench's ring_band{rules.RESET_BAND}_vpre_ghz)")


# ---------------------------------------------------------------- sections for the integrator
def startup_ramps():
    """The start-up bench's VDD ramps and dip, from benches/startup.py (its run list and constants)."""
    text = (ROOT / "benches/startup.py").read_text()
    ramps = re.findall(r'\("(\w+)", ([0-9.eE+-]+), [0-9.eE+-]+, (?:True|False), (True|False)\)', text)
    if not ramps:
        die("benches/startup.py: no ramp list (\"fast\", 1e-6, ...) found")
    const = {k: source_figure("benches/startup.py", rf"^{k}\s*=\s*([0-9.eE+-]+)", k)
             for k in ("THRESHOLD", "DIP_V", "DIP_EDGE", "DIP_HOLD", "DIP_AFTER")}
    return [(name, float(t), dip == "True") for name, t, dip in ramps], const


def power_up(run, conf, corners):
    ramps, k = startup_ramps()
    figs = bench_figures(run, "startup", corners)
    ramp_words = " and ".join(f"{num(t * 1e6)} µs" for _, t, _ in ramps)
    lines = [f"The start-up bench (benches/startup.py: bias, regulator and the whole filter on transistors, "
             f"the ring as a resistor) ramps VDD from 0 in {ramp_words}, and steps PRE high (ctrl's reset value, "
             f"pre = {reset_text('pre', ctrl_resets())}) when VDD crosses {num(k['THRESHOLD'] * 100)} % of its "
             f"value. After the slow ramp it dips VDD to {num(k['DIP_V'])} V ({num(k['DIP_EDGE'] * 1e9)} ns "
             f"edges, {num(k['DIP_HOLD'] * 1e6)} µs at {num(k['DIP_V'])} V) with the bias core held stopped, "
             f"and runs {num(k['DIP_AFTER'] * 1e6)} µs after. Times are from VDD crossing "
             f"{num(k['THRESHOLD'] * 100)} % (after the dip: from its return above it).", ""]
    rows = [("settle, the fast ramp (VCTRL within 10 mV of VPRE)", "fast_settle_us", "µs"),
            ("settle, the slow ramp", "slow_settle_us", "µs"),
            ("bias currents within 20 %, worst ramp", "bias_us", "µs"),
            ("bias currents within 20 % after the dip", "dip_bias_us", "µs"),
            ("VCTRL to the upper preset and back (PHI), worst", "phi_settle_us", "µs"),
            ("Settle count this asks for (1.5 × settle, REF periods)", "settle_periods", "")]
    if figs:
        lines.append("| figure (startup bench) | " + " | ".join(c for c in corners) + " |")
        lines.append("|---|" + "---|" * len(corners))
        for label, key, unit in rows:
            cells = [as_read(f"{figs[c][key]:g}") if c in figs and key in figs[c] else "–" for c in corners]
            lines.append(f"| {label}{', ' + unit if unit else ''} (`{key}`) | " + " | ".join(cells) + " |")
        worst = max((v["settle_periods"] for v in figs.values() if "settle_periods" in v), default=None)
        if worst is not None:
            lines += ["", f"The controller's Settle count is SETTLE_PERIODS = {rules.SETTLE_PERIODS} "
                          f"({num(rules.SETTLE_PERIODS * 1e6 / rules.F_REF)} µs); the bench asks for at most "
                          f"{worst:g} in this run (row settle_count)."]
    else:
        lines.append("The start-up bench's figures are not in this run's out folder (spec/startup/CORNER/command.log).")
    return "\n".join(lines)


def lock_wait():
    """REF periods from an accepted ratio write to the latest lock flag: the wait for CLOSED at its
    timeout, then the sequence's sum with every count's handshake at its timeout and Acquire at its bound
    (the synchronisers' few periods left out)."""
    counts = (rules.CLOSED_TIMEOUT + rules.RESET_PERIODS + rules.SETTLE_PERIODS + 5 * (rules.BAND_WAIT + rules.M + rules.COUNT_TIMEOUT)
              + rules.PHI_WAIT + rules.M + rules.COUNT_TIMEOUT + rules.PHI_WAIT + rules.ALIGN_PERIODS + 1
              + rules.ACQUIRE_PERIODS)
    return counts


def supply_section(run, conf, corners):
    figs = bench_figures(run, "model", corners)
    loop = bench_figures(run, "loop", corners)
    vdd = corner_vdd(conf)
    out = []
    have = {c: v for c, v in figs.items() if "supply_step_ps" in v}
    if have:
        rows = [("VREG / VDD at 1 kHz", "supply_vreg_db_1khz", "dB"), ("at 1 MHz", "supply_vreg_db_1mhz", "dB"),
                ("at 10 MHz", "supply_vreg_db_10mhz", "dB"), ("at 100 MHz", "supply_vreg_db_100mhz", "dB"),
                ("largest", "supply_vreg_db_max", "dB"), ("where", "supply_vreg_max_mhz", "MHz"),
                ("the ring's open-loop frequency shift for a 50 mV step (Kvco × VREG/VDD at 1 kHz × 50 mV / f0, in size)",
                 "supply_open_ppm", "ppm"),
                ("**CLK_OUT's largest edge shift after a 50 mV VDD step**", "supply_step_ps", "ps"),
                ("when", "supply_step_peak_us", "µs"),
                ("largest frequency deviation over a REF period after the step", "supply_step_ppm", "ppm"),
                ("edge shift left 10 µs after the step", "supply_step_after_10us_ps", "ps"),
                ("edge shift per mV of VDD ripple at 100 kHz", "supply_ripple_ps_per_mv_100khz", "ps/mV"),
                ("at 1 MHz", "supply_ripple_ps_per_mv_1mhz", "ps/mV"),
                ("at 10 MHz", "supply_ripple_ps_per_mv_10mhz", "ps/mV"),
                ("at 100 MHz", "supply_ripple_ps_per_mv_100mhz", "ps/mV"),
                ("at its worst frequency", "supply_ripple_ps_per_mv", "ps/mV"),
                ("the worst frequency", "supply_ripple_worst_mhz", "MHz")]
        out.append("| figure (model bench, N = 20, 1 GHz) | unit | " + " | ".join(corners) + " |")
        out.append("|---|---|" + "---|" * len(corners))
        for label, key, unit in rows:
            cells = [as_read(f"{figs[c][key]:g}") if c in figs and key in figs[c] else "–" for c in corners]
            out.append(f"| {label} (`{key}`) | {unit} | " + " | ".join(cells) + " |")
        step = {c: v["supply_step_ps"] for c, v in have.items()}
        worst_c = max(step, key=step.get)
        ripple = {c: v["supply_ripple_ps_per_mv"] for c, v in have.items() if "supply_ripple_ps_per_mv" in v}
        wr = max(ripple, key=ripple.get) if ripple else None
        out += ["", f"So a 50 mV VDD step moves CLK_OUT's edges by up to {num(step[worst_c])} ps ({worst_c}, "
                    f"{num(have[worst_c]['supply_step_peak_us'] * 1e3)} ns after the step), "
                    f"{num(step[worst_c] / 50)} ps per mV of step; the loop takes it out over its settling."
                + (f" VDD ripple costs up to {num(ripple[wr])} ps of edge shift (peak) per mV (peak) near "
                   f"{num(have[wr]['supply_ripple_worst_mhz'])} MHz ({wr}), near the loop's bandwidth, above which the "
                   f"loop no longer takes the ring's frequency error out; to keep "
                   f"it within 1 ps, VDD's ripple near there must stay within "
                   f"{num(1 / ripple[wr])} mV." if wr else "")]
    else:
        out.append("The model bench's supply figures (supply_*) are not in this run's out folder "
                   "(spec/model/CORNER/command.log): the supply sensitivity is not in this sheet.")
    caps = vdd_decap()
    out += ["", ("The IP has no decoupling capacitor of its own between VDD and VSS (no capacitor in blocks/*.spice "
                 "has both its terminals on VDD and VSS)." if caps == 0 else
                 f"The IP's own decoupling between VDD and VSS: {num(caps * 1e12)} pF (blocks/*.spice).")
            + " Every block but the ring takes VDD directly: the pump's current is VDD/6 across "
              f"a resistor (Icp moves with VDD, {num(0.05 / conf_vdd_nom(conf) * 100)} % for 50 mV: the loop's "
              "gain, not its frequency), the preset "
              "is a fraction of VDD, and the restorer, divider, gate, buffer and controller switch at VDD."]
    power = {c: v["power_mw"] for c, v in loop.items() if "power_mw" in v}
    if power:
        amps = {c: power[c] / vdd[c] for c in power if c in vdd}
        wc = max(amps, key=amps.get)
        out += ["", "Supply current, locked at 1 GHz into 100 fF (the loop bench's transistor pair, N = 20: "
                    "power_mw over the corner's VDD; every analog block, not ctrl, whose standard cells the "
                    "loop bench does not hold):", "",
                "| | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners),
                "| power, mW (`loop.power_mw`) | " + " | ".join(as_read(f"{power[c]:g}") if c in power else "–"
                                                             for c in corners) + " |",
                "| VDD, V | " + " | ".join(f"{vdd[c]:.2f}" for c in corners) + " |",
                "| current, mA | " + " | ".join(num(amps[c]) if c in amps else "–" for c in corners) + " |", "",
                f"The largest: {num(amps[wc])} mA at {wc}."]
    else:
        out += ["", "The loop bench's power_mw is not in this run's out folder (spec/loop/CORNER/command.log): "
                    "the supply current is not in this sheet."]
    rst = {c: v for c, v in bench_figures(run, "supply", corners).items() if "reset_ma" in v}
    if rst:
        out += ["", f"Supply current in Reset (the supply bench's run of the analog top with the controller's "
                    f"reset values on its pins: VCTRL preset to VPRE, the pump off with its bias on, the divider "
                    f"held, the gate shut into 100 fF, band {rules.RESET_BAND}, REF at 50 MHz; the mean over two REF "
                    f"periods with VCTRL and VREG settled; every analog block, not ctrl):", "",
                "| | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners),
                "| current, mA (`supply.reset_ma`) | " + " | ".join(as_read(f"{rst[c]['reset_ma']:g}") if c in rst
                                                                  else "–" for c in corners) + " |",
                "| power, mW (`supply.reset_mw`) | " + " | ".join(as_read(f"{rst[c]['reset_mw']:g}") if c in rst
                                                                 else "–" for c in corners) + " |",
                "| the ring there, GHz (`supply.reset_ring_ghz`) | " + " | ".join(
                    as_read(f"{rst[c]['reset_ring_ghz']:g}") if c in rst and "reset_ring_ghz" in rst[c] else "–"
                    for c in corners) + " |"]
    else:
        out += ["", "The supply bench's reset_ma is not in this run's out folder (spec/supply/CORNER/command.log): "
                    "the current in Reset is not in this sheet."]
    ctrl = bench_figures(run, "flow", ["tt"]).get("tt", {})
    if "ctrl_power_mw" in ctrl:
        p_ctrl = as_read(f"{ctrl['ctrl_power_mw']:g}")
        out += ["", f"ctrl's power on the routed block, at the lock's rates (REF 50 MHz, CK/4 250 MHz, the bus "
                    f"clock at 100 MHz): {p_ctrl} mW (`flow.ctrl_power_mw`, "
                    f"OpenROAD's report_power at the typical Liberty and RC; an estimate from the flow's activity "
                    f"settings, not a simulation), to be added to the analog blocks' figures above."]
    else:
        out += ["", "The flow bench's ctrl_power_mw is not in this run's out folder (spec/flow/tt/command.log): "
                    "ctrl's power is not in this sheet."]
    return "\n".join(out)


def vdd_decap():
    """Total capacitance (F) of capacitors from VDD to VSS in blocks/*.spice: plain C lines and MIM caps."""
    total = 0.0
    for path in (ROOT / "blocks").glob("*.spice"):
        for line in path.read_text().splitlines():
            w = line.split(";")[0].split()
            if len(w) >= 4 and w[0][0] in "Cc" and {w[1].upper(), w[2].upper()} == {"VDD", "VSS"}:
                total += float(re.sub(r"([0-9.]+)([fpn])", lambda m: str(float(m.group(1)) * {"f": 1e-15, "p": 1e-12, "n": 1e-9}[m.group(2)]), w[3]))
            elif len(w) >= 4 and w[0][0] in "Xx" and "cap_mim" in line and {w[1].upper(), w[2].upper()} == {"VDD", "VSS"}:
                dims = dict(re.findall(r"(\w+)=([0-9.]+)", line))
                total += float(dims.get("w", 0)) * float(dims.get("l", 0)) * float(dims.get("m", 1)) * 2e-15
    return total


PN_OFFSETS = (1e4, 1e5, 1e6, 1e7)


def phase_noise(run, corners):
    """L(f) of the output at the offsets, from each corner's noise.npz of the model bench (model/noise.py:
    L = (2 pi f0)^2 S_x / 2, the sum of every source), and the free-running ring's at 1 MHz."""
    import numpy as np
    got = {}
    for c in corners:
        path = Path(run["folder"]) / "spec/model" / c / "noise.npz" if run else None
        if path is None or not path.exists():
            continue
        data = np.load(path)
        f, f0 = data["f"], float(data["f0"])
        names = [n for n in data.files if n not in ("f", "corner", "f0", "isf_phase", "isf_h")]
        total = sum(data[n] for n in names)
        pn = 10 * np.log10((2 * math.pi * f0) ** 2 * total / 2)
        got[c] = ([float(np.interp(math.log(x), np.log(f), pn)) for x in PN_OFFSETS], f0)
    if not got:
        return ("The model bench's noise.npz is not in this run's out folder (spec/model/CORNER/noise.npz): the "
                "phase noise is not in this sheet.")
    ring = bench_figures(run, "model", corners)
    lines = ["| offset | " + " | ".join(c for c in corners if c in got) + " |", "|---|" + "---|" * len(got)]
    for i, x in enumerate(PN_OFFSETS):
        lines.append(f"| {num(x / 1e3) + ' kHz' if x < 1e6 else num(x / 1e6) + ' MHz'} | "
                     + " | ".join(f"{got[c][0][i]:.1f}" for c in corners if c in got) + " |")
    lines.append("| the free-running ring at 1 MHz (`ring_open_pn_1mhz_dbc`) | "
                 + " | ".join(as_read(f"{ring[c]['ring_open_pn_1mhz_dbc']:g}") if 'ring_open_pn_1mhz_dbc' in ring.get(c, {})
                              else "–" for c in corners if c in got) + " |")
    f0 = next(iter(got.values()))[1]
    return (f"L(f) in dBc/Hz at {num(f0 / 1e9)} GHz (N = 20), closed loop, every source summed (model/noise.py; "
            f"each corner's noise.npz of the model bench, the arrays its jitter row integrates over 10 kHz to "
            f"25 MHz). An estimate: see the limitations.\n\n" + "\n".join(lines))


def clk_out(run, corners):
    gate = bench_figures(run, "gate", corners)
    lines = ["| figure | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for label, figs, key in (("duty at CLK_OUT into 100 fF, gate bench (`gate.duty_out_pct`), %", gate, "duty_out_pct"),
                             ("narrowest pulse, high or low (`gate.min_pulse_ps`), ps", gate, "min_pulse_ps")):
        lines.append(f"| {label} | " + " | ".join(as_read(f"{figs[c][key]:g}") if key in figs.get(c, {}) else "–"
                                                  for c in corners) + " |")
    if not gate:
        return ("The gate bench's figures are not in this run's out folder (spec/gate/CORNER/command.log): "
                "CLK_OUT's duty is not in this sheet.")
    return "\n".join(lines)


def limitations(confs, runs):
    conf = confs[0]
    drawn = [c for c, cell in conf["cell"].items() if cell.get("layout")]
    cells = conf["library"].get("cells", [])
    schem = [c for c in cells if c not in drawn]
    out = [f"- **What is drawn.** Only the divider's front, {' and '.join(drawn)}, is drawn (layout/, DRC, LVS and "
           f"extraction in {confs[1]['path'].relative_to(ROOT)}); every bench that holds it simulates it extracted. "
           f"The other blocks, {', '.join(schem)}, are schematics with wire loads (hand-set capacitors on "
           f"every net), so their speed, duty and coupling, and their areas in \"Area by block\", are not a layout's.",
           ]
    rows = []
    for cf in confs:
        for r in cf["spec"]:
            if r.get("samples"):
                rows.append(f"{r['name']} ({r['figure']}, {r['samples']} samples at "
                            f"{', '.join(r.get('corners', ['every corner']))}: {r.get('about', '')})")
    out.append("- **What mismatch covers.** Only the rows with mismatch samples: " + "; ".join(rows)
               + ". Every other figure is at the corner's nominal devices: no Monte Carlo of the lock, the jitter, "
                 "the hold, the bands or the calibration's counts, and no mismatch in the controller's timing.")
    return "\n".join(out)


def fields(template, run_name, confs, runs, port_text, missing, warnings):
    limits_conf = confs[0]
    vdds = [c["vdd"] for c in limits_conf["corners"]]
    temps = [c["temp"] for c in limits_conf["corners"]]
    nominal = next((c for c in limits_conf["corners"] if c["name"] == "tt"), limits_conf["corners"][0])
    rows = {r["name"]: r for conf in confs for r in conf["spec"]}
    ratios = [rules.ratio(n) for n in rules.RATIO_CODES]
    f_ref = rules.F_REF
    c_load = source_figure("benches/gate.py", r"^C_OUT\s*=\s*([0-9.eE+-]+)", "C_OUT")
    ref_edge = source_figure("benches/loop.py", r"def ref_source\(.*?rise=([0-9.eE+-]+)", "ref_source's rise")
    ref_floor = source_figure("model/noise.py", r"^REF_FLOOR_DBC\s*=\s*([0-9.eE+-]+)", "REF_FLOOR_DBC")
    bus_period = source_figure("model/event.py", r"^BUS_PERIOD\s*=\s*([0-9.eE+-]+)", "BUS_PERIOD")
    n_bands = 2 ** len(re.findall(r"\bB\d\b", " ".join(top_ports())))
    corners = corner_names(confs)
    main_run, front_run = runs

    def frac(x):
        """A preset level as a fraction of VDD in the bias's steps of VDD/18 (DV_PHI)."""
        d = round(rules.VDD_NOM / rules.DV_PHI)
        return f"{round(x * d)}/{d}" if abs(x * d - round(x * d)) < 1e-9 else num(x)

    def words(items):
        items = [str(i) for i in items]
        return ", ".join(items[:-1]) + " and " + items[-1] if len(items) > 1 else items[0]

    simple = {
        "outputs_mhz": words(f"{r * f_ref / 1e6:g}" for r in ratios) + " MHz",
        "f_ref_mhz": f"{f_ref / 1e6:g}",
        "ref_period_ns": num(1e9 / f_ref),
        "ratios": words(ratios),
        "ratio_codes": words(rules.RATIO_CODES),
        "max_ratio_code": str(max(rules.RATIO_CODES)),
        "reset_ratio": str(rules.ratio(rules.RESET_N)),
        "divider_ratios": f"{rules.ratio(0)} to {rules.ratio(7)}",
        "n_bands": str(n_bands),
        "fc_mhz": f"{rules.FC_TARGET / 1e6:g}",
        "vpre_levels": words(frac(x) for x in rules.VPRE_FRAC),
        "vpre_lo": frac(rules.VPRE_FRAC[0]),
        "vpre_hi": frac(rules.VPRE_FRAC[1]),
        "icp_range": f"{num(rules.icp(0) * 1e6)} to {num(rules.icp(7) * 1e6)} µA",
        "icp_unit_ua": num(rules.ICP_UNIT * 1e6),
        "icp_base": str(rules.ICP_BASE),
        "acq_tol": str(2 ** rules.ACQ_TOL_SHIFT),
        "lock_tol": str(2 ** rules.LOCK_TOL_SHIFT),
        "vdd_nom": f"{nominal['vdd']:.2f}",
        "vdd_min": f"{min(vdds):.2f}",
        "vdd_max": f"{max(vdds):.2f}",
        "temp_min": f"{min(temps):g}",
        "temp_max": f"{max(temps):g}",
        "c_load_ff": num(c_load * 1e15),
        "ref_edge_ps": num(ref_edge * 1e12),
        "ref_floor_dbc": f"{ref_floor:g}",
        "devices": words(sorted(kit_names("sky130_fd_pr__"))),
        "std_cells": words(sorted(kit_names("sky130_fd_sc_hd__"))),
        "bus_limit": bus_limit() + f". The logic bench runs the bus at {num(1e-6 / bus_period)} MHz "
                     f"(model/event.py, BUS_PERIOD)",
    }

    resets = ctrl_resets()
    ramps, ramp_k = startup_ramps()
    wait = lock_wait()
    simple.update({
        "ck4_reset": ck4_reset(main_run, corners),
        "ratio_writes": words(f"0x{n:02X} (N = {rules.ratio(n)})" for n in rules.RATIO_CODES),
        "lock_wait_periods": str(wait),
        "lock_wait_us": num(wait * 1e6 / f_ref),
        "startup_threshold_pct": num(ramp_k["THRESHOLD"] * 100),
        "dip_v": num(ramp_k["DIP_V"]),
        "dip_us": num(ramp_k["DIP_HOLD"] * 1e6),
    })

    def fill(m):
        key, _, arg = m.group(1).partition(":")
        if key in simple and not arg:
            return simple[key]
        if key == "reset":
            return reset_text(arg, resets)
        if key == "power_up":
            return power_up(main_run, limits_conf, corners)
        if key == "supply":
            return supply_section(main_run, limits_conf, corners)
        if key == "phase_noise":
            return phase_noise(main_run, corners)
        if key == "clk_out":
            return clk_out(main_run, corners)
        if key == "limitations":
            return limitations(confs, runs)
        if key == "rule":
            if not hasattr(rules, arg):
                die(f"model/rules.py has no {arg}")
            return str(getattr(rules, arg))
        if key in ("limit", "bound"):
            if arg not in rows:
                die(f"no row {arg} in the configurations")
            return limit_text(rows[arg]) if key == "limit" else bound_text(rows[arg])
        if key == "plot":
            return plot(arg, warnings)
        if key == "readme_diagram":
            m2 = re.search(r"^```\n(.*?)^```", (ROOT / "README.md").read_text(), re.M | re.S)
            if not m2:
                die("README.md has no diagram (a ``` block)")
            return "```\n" + m2.group(1) + "```\n\n(The README's diagram, as it stands in this tree.)"
        if key == "corners":
            return corners_table(limits_conf)
        if key == "sequence":
            return sequence(main_run)
        if key == "electrical":
            pairs = [(confs[0], main_run), (confs[1], front_run)]
            return (electrical(pairs, corners, run_name) + "\n\nThe drawn front's own checks in the same run:\n\n"
                    + front_checks(front_run))
        if key == "area":
            return area(port_text, runs, missing)
        if key == "not_met":
            return not_met(main_run)
        if key == "provenance":
            return provenance(list(zip(confs, runs)), run_name, template)
        die(f"the template has an unknown field {{{{{m.group(1)}}}}}")

    return re.sub(r"\{\{([^{}]+)\}\}", fill, template)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--run", required=True, help='the run\'s name, printed as given, e.g. "CI check of 1a2b3c4"')
    ap.add_argument("--out", default="build/signoff/unaring", help="out folder of signoff run signoff/unaring.toml")
    ap.add_argument("--front", default="build/signoff/divfront", help="out folder of signoff run signoff/divfront.toml")
    ap.add_argument("--output", default=str(OUTPUT.relative_to(ROOT)))
    ap.add_argument("--allow-missing", action="store_true",
                    help="write a draft when doc/port_figures.md or an out folder is missing, saying so")
    args = ap.parse_args()

    template = TEMPLATE.read_text()
    check_pins(template)
    confs = [load_config(CONFIG), load_config(FRONT_CONFIG)]
    missing = []
    runs = [load_run(Path(args.out) if Path(args.out).is_absolute() else ROOT / args.out, args.allow_missing, missing),
            load_run(Path(args.front) if Path(args.front).is_absolute() else ROOT / args.front, args.allow_missing,
                     missing)]
    port_text = PORT_FIGURES.read_text() if PORT_FIGURES.exists() else None
    if port_text is None:
        missing.append("doc/port_figures.md (make port writes it)")
    if missing and not args.allow_missing:
        die("missing: " + "; ".join(missing) + ". Nothing was written (--allow-missing writes a draft).")
    warnings = []
    body = fields(template, args.run, confs, runs, port_text, missing, warnings)
    for w in warnings:
        print(f"datasheet: warning: {w}", file=sys.stderr)
    if missing and not args.allow_missing:
        die("missing: " + "; ".join(missing) + ". Nothing was written (--allow-missing writes a draft).")
    folders = [shown(run["folder"]) if run else given for run, given in zip(runs, (args.out, args.front))]
    first = (f"Generated by doc/datasheet.py from doc/datasheet.in.md and the run \"{args.run}\" "
             f"({', '.join(folders)})"
             + (f"; a draft: missing {'; '.join(missing)}" if missing else "")
             + ". Do not edit: edit the template and run `make datasheet RUN=\"...\"`.")
    out = ROOT / args.output if not Path(args.output).is_absolute() else Path(args.output)
    out.write_text(first + "\n\n" + body)
    print(f"datasheet: wrote {out.relative_to(ROOT) if out.is_relative_to(ROOT) else out}"
          + (f" (a draft; missing: {'; '.join(missing)})" if missing else ""))


if __name__ == "__main__":
    main()
