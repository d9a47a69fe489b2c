#!/usr/bin/env python3
"""Writes doc/datasheet.md from its template doc/datasheet.in.md and one sign-off run.

    python3 doc/datasheet.py --run "CI check of 1a2b3c4" [--out build/signoff/unaring]
        [--front build/signoff/divfront] [--allow-missing]

It reads the run's out folders (report.json and spec/values.csv of `signoff run signoff/unaring.toml`
and of `signoff run signoff/divfront.toml`), the configurations and their locked limits
(signoff/unaring.toml, signoff/divfront.toml, tomllib) for each row's limit, unit, about text, bench
and cells, signoff/pending, the controller's counts (model/rules.py), and the section "Area"
of doc/port_figures.md (written by `make port`). --run names the run and is printed as given.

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
               "and widths); the register table is written from logic/rtl/regs.sv and is not checked by the "
               "script. The counts and the reference come from model/rules.py; supply, temperature and corners "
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
    current = None
    for line in body.splitlines():
        if line.startswith("###"):
            current = "unaring_pll" if "unaring_pll" in line else "ctrl" if "ctrl" in line else None
        elif current and line.startswith("| `"):
            cells = [c.strip() for c in line.strip().strip("|").split("|")]
            tables[current].append((re.findall(r"`([^`]+)`", cells[0]), cells[1]))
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

    def fill(m):
        key, _, arg = m.group(1).partition(":")
        if key in simple and not arg:
            return simple[key]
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
