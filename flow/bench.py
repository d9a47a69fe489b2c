#!/usr/bin/env python3
"""The flow bench: the controller (logic/rtl, top ctrl) through the kit's stock OpenROAD-flow-scripts
on sky130hd (flow/config.mk, flow/ctrl.sdc), then the routed block judged. A command bench with no
corners (signoff/unaring.toml: flow); `make flow` runs it into build/flow.

Steps, each of which must run (else the bench exits non-zero and prints no figure for it):
  1. ORFS from the RTL to 6_final.odb, 6_final.gds and 6_final.v, every output in WORK/orfs
     (WORK_HOME), from a clean folder: each run measures what it prints. The flow's `make lvs`
     fails as installed (the kit's notes), so it is not run; `make drc` (the platform's KLayout deck)
     is not run either: the kit's Magic deck below judges the GDS.
  2. Timing of the routed block, each corner alone in its own OpenROAD session, as sign-off does: the
     kit's slow Liberty (ss_100C_1v60) with the kit's max RC rules, its fast Liberty (ff_n40C_1v95)
     with its min RC rules, and its slow Liberty at -40 C (ss_n40C_1v60, the cold corner) with the
     min RC rules (the *.calibre OpenRCX rules of $PDK_ROOT/sky130A/libs.tech/openlane),
     parasitics extracted from 6_final.odb's routing, then flow/ctrl.sdc (clocks propagated, 5 %
     derate) read with the tree built and ::liberty_corner naming the corner, so that ck4 and FB run
     at that corner's ring clamp, the same periods the flow repaired to (flow/scenes.tcl);
     ck4_period_<corner>_ns prints the period read. setup_slack_ns and hold_slack_ns are the worst
     over the slow and fast corners (the locked rows flow_setup and flow_hold name those two), every
     check: setup and recovery, hold and removal, and the SDC's max delays; each corner's own figures
     too (setup_slack_cold_ns and hold_slack_cold_ns for the project's rows on the cold corner); each
     corner's setup endpoints within 0.1 ns of failing go to stderr. check_setup must find no unconstrained port or endpoint beyond those listed in
     UNCONSTRAINED below, each with its reason; any other stops the bench with its name.
  3. DRC: the router's final count (its log's last DRT-0199, or 5_route_drc.rpt if that holds more;
     the report is empty when clean) and Magic's full DRC with the kit's
     sky130A.tech on 6_final.gds (Magic reads the pins on datatype 16 as metal, so no copy to 20 is
     needed, as it is for KLayout); drc_violations is their sum.
  4. Area: the die's (area_um2) and the cells' without fillers (cell_area_um2), from 6_final.odb.
  4b. ctrl's power (ctrl_power_mw, with ctrl_power_<group>_mw for the register, logic and clock-tree
     groups): OpenROAD's report_power on the routed block with the kit's typical Liberty
     (tt_025C_1v80) and nominal RC rules, flow/ctrl.sdc read at its corner 'power': REF at 50 MHz,
     CK/4 at the ring's lock rate at the top of the output range (1 GHz / 4 = 250 MHz), FB at 50 MHz,
     the bus clock at its 100 MHz limit, UPL's and DNL's clocks at 50 MHz (a rate they reach only when
     both flags rise every period), every other input at OpenSTA's default activity, propagated.
  5. The routed netlist 6_final.v with the kit's Verilog models (primitives.v, sky130_fd_sc_hd.v,
     -DFUNCTIONAL -DUNIT_DELAY=#1) through the logic bench's case "reset" (logic/cases.py,
     check_reset) in the same cocotb test (logic/test_ctrl.py, model/event.py run_job):
     gl_reset_ok = 1 met, 0 missed (the reason on stderr).
  flow_cpu_s: CPU seconds of the whole bench, its children included.
"""
import fnmatch
import importlib.util
import os
import re
import resource
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
# The kit and signoff's constraint helper come from the environment: PDK_ROOT (the kit's root, which
# holds sky130A) and SIGNOFF_SDC_TCL (signoff's sdc.tcl, which flow/ctrl.sdc sources; when unset, the
# sdc.tcl of the signoff install on PATH, beside its bin/). main() stops with a message when either
# cannot be found.
PDK = Path(os.environ.get("PDK_ROOT") or "PDK_ROOT is unset") / "sky130A"
LIB = PDK / "libs.ref" / "sky130_fd_sc_hd" / "lib"
RCX = PDK / "libs.tech" / "openlane"
CORNERS = {   # name: (Liberty, OpenRCX rules), as flow/config.mk's SLOW_, FAST_ and COLD_LIB_FILES
    "slow": (LIB / "sky130_fd_sc_hd__ss_100C_1v60.lib", RCX / "rules.openrcx.sky130A.max.calibre"),
    "fast": (LIB / "sky130_fd_sc_hd__ff_n40C_1v95.lib", RCX / "rules.openrcx.sky130A.min.calibre"),
    "cold": (LIB / "sky130_fd_sc_hd__ss_n40C_1v60.lib", RCX / "rules.openrcx.sky130A.min.calibre"),
}
LOCKED = ("slow", "fast")     # the corners of the locked rows flow_setup and flow_hold
POWER = (LIB / "sky130_fd_sc_hd__tt_025C_1v80.lib", RCX / "rules.openrcx.sky130A.nom.calibre")
VMODELS = PDK / "libs.ref" / "sky130_fd_sc_hd" / "verilog"

# What check_setup may report unconstrained, by its kind of warning: name (a pattern: Yosys suffixes
# the flops' names with their cell type) and the reason it is so by design (flow/ctrl.sdc).
UNCONSTRAINED = {
    "input ports missing set_input_delay": {
        "rst_n": "asynchronous reset, into a reset_sync in each domain: no timing from the pin",
        "dn": "PFD DN, an asynchronous level into the two-flop synchroniser u_ring.u_dn",
        "closed": "the gate's CLOSED, an asynchronous level into the two-flop synchroniser u_seq.u_clsd",
    },
    "output ports missing set_output_delay": {
        "cp_en": "combinational from the REF domain's flops and the ring domain's kill flops: a max delay"
                 " from each source in place of an output delay",
        "gate_en": "as cp_en",
        "locked": "as cp_en: locked_seq & ~kill, the lock flag dropped with the pump",
    },
    "unconstrained endpoints": {
        "u_ring.u_dn.meta*/D": "first stage of the dn synchroniser: its data is the asynchronous pin dn",
        "u_seq.u_clsd.meta*/D": "first stage of the closed synchroniser: its data is the asynchronous pin closed",
    },
}

STA_TCL = r"""# one corner's timing of the routed block (written by flow/bench.py)
read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIB)
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RCX)
set ::clock_tree_built 1
set ::liberty_corner $::env(FLOW_CORNER)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
puts "FLOW ck4_period_ns [get_property [get_clocks ck4] period]"
puts "FLOW check_setup begin"
check_setup -verbose
puts "FLOW check_setup end"
report_checks -path_delay max -digits 3 -format full_clock_expanded
report_checks -path_delay min -digits 3 -format full_clock_expanded
foreach path [find_timing_paths -path_delay max -group_path_count 12 -endpoint_path_count 1 -sort_by_slack] {
  puts "FLOW endpoint [format %.3f [get_property $path slack]] [get_full_name [get_property $path startpoint]] -> [get_full_name [get_property $path endpoint]]"
}
foreach path [find_timing_paths -path_delay max -to [get_pins -quiet u_ring.kill_q*/D]] {
  puts "FLOW kill_flop [format %.3f [get_property $path slack]] [get_full_name [get_property $path startpoint]] -> [get_full_name [get_property $path endpoint]]"
}
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set die [$block getDieArea]
set cells 0.0
foreach inst [$block getInsts] {
  set m [$inst getMaster]
  if {[$m isFiller]} continue
  set cells [expr {$cells + double([$m getWidth]) * [$m getHeight] / $dbu / $dbu}]
}
puts "FLOW setup_ns [expr {[sta::worst_slack_cmd max] * 1e9}]"
puts "FLOW hold_ns [expr {[sta::worst_slack_cmd min] * 1e9}]"
puts "FLOW die_um2 [expr {double([$die dx]) * [$die dy] / $dbu / $dbu}]"
puts "FLOW cell_um2 $cells"
"""

POWER_TCL = r"""# ctrl's power on the routed block (written by flow/bench.py)
read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIB)
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RCX)
set ::clock_tree_built 1
set ::liberty_corner power
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
foreach clk [all_clocks] {
  puts "FLOW clock_period [get_property $clk name] [get_property $clk period]"
}
report_power -digits 6
"""

MAGIC_TCL = r"""# the kit's Magic DRC on the routed GDS (written by flow/bench.py)
gds readonly true
gds read $::env(FLOW_GDS)
load ctrl
select top cell
drc euclidean on
drc style drc(full)
drc check
drc catchup
set total 0
foreach {why boxes} [drc listall why] {
  puts "FLOW rule [llength $boxes] $why"
  incr total [llength $boxes]
}
puts "FLOW magic_drc $total"
quit -noprompt
"""


class CannotRun(Exception):
    pass


def run(cmd, log, env=None, cwd=None):
    with open(log, "w") as f:
        p = subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT, env=env, cwd=cwd, stdin=subprocess.DEVNULL)
    if p.returncode != 0:
        raise CannotRun(f"{' '.join(map(str, cmd[:3]))} ... exited {p.returncode}: see {log}")
    return Path(log).read_text(errors="replace")


def flow_value(text, key, log):
    m = re.findall(rf"^FLOW {key} (\S+)$", text, re.M)
    if not m:
        raise CannotRun(f"no '{key}' line in {log}")
    v = float(m[-1])
    if v != v or abs(v) > 1e6:        # no path or an unread result
        raise CannotRun(f"'{key}' unread ({m[-1]}) in {log}")
    return v


def unconstrained(text, corner, log):
    """check_setup's warnings between the bench's markers, each name against UNCONSTRAINED; stops the
    bench on a warning of another kind, a count that does not match its list, or an unlisted name."""
    m = re.search(r"^FLOW check_setup begin$(.*?)^FLOW check_setup end$", text, re.M | re.S)
    if not m:
        raise CannotRun(f"no check_setup report in {log}")
    seen = set()
    kind, names, count = None, [], 0
    blocks = []
    for line in m.group(1).splitlines():
        w = re.match(r"^Warning: There (?:is|are) (\d+) (.+?)\.$", line)
        if w:
            if kind is not None:
                blocks.append((kind, count, names))
            kind, count, names = w.group(2), int(w.group(1)), []
        elif line.startswith("  ") and kind is not None:
            names.append(line.strip())
        elif line.strip():
            raise CannotRun(f"check_setup at {corner}: unread line '{line.strip()}' (see {log})")
    if kind is not None:
        blocks.append((kind, count, names))
    for kind, count, names in blocks:
        plural = {"input port missing set_input_delay": "input ports missing set_input_delay",
                  "output port missing set_output_delay": "output ports missing set_output_delay",
                  "unconstrained endpoint": "unconstrained endpoints"}.get(kind, kind)
        if plural not in UNCONSTRAINED:
            raise CannotRun(f"check_setup at {corner}: {count} {kind}: {', '.join(names)} (see {log})")
        if count != len(names):
            raise CannotRun(f"check_setup at {corner}: {count} {kind}, {len(names)} listed (see {log})")
        for name in names:
            hit = [pat for pat in UNCONSTRAINED[plural] if fnmatch.fnmatchcase(name, pat)]
            if not hit:
                raise CannotRun(f"check_setup at {corner}: {name} is one of the {plural}, which flow/bench.py"
                                f" does not expect (see {log})")
            seen.update((plural, pat) for pat in hit)
    for plural, pats in UNCONSTRAINED.items():
        for pat in pats:
            if (plural, pat) not in seen:
                print(f"flow bench: note: {pat} is no longer among the {plural} at {corner}", file=sys.stderr)


def main():
    t0 = time.time()
    out = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow"
    out = out.resolve()
    work = out / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").exists():
        print("flow bench: cannot run: FLOW_HOME holds no OpenROAD-flow-scripts", file=sys.stderr)
        return 2
    if not os.environ.get("PDK_ROOT") or not PDK.is_dir():
        print(f"flow bench: cannot run: PDK_ROOT is unset or holds no sky130A ({PDK})", file=sys.stderr)
        return 2
    helper = os.environ.get("SIGNOFF_SDC_TCL")
    if not helper:
        found = shutil.which("signoff")
        helper = str(Path(found).resolve().parent.parent / "sdc.tcl") if found else ""
    if not helper or not Path(helper).is_file():
        print("flow bench: cannot run: signoff's sdc.tcl (which flow/ctrl.sdc sources) was not found: set"
              f" SIGNOFF_SDC_TCL to it (looked for '{helper or 'no signoff on PATH'}')", file=sys.stderr)
        return 2
    # Yosys's abc hangs under a long TMPDIR: the flow takes the environment's, which must be short
    tmp = tempfile.gettempdir()
    if len(tmp) > 32:
        print(f"flow bench: cannot run: TMPDIR '{tmp}' is long (Yosys's abc hangs under a long one);"
              " set TMPDIR to a short folder", file=sys.stderr)
        return 2
    # OpenROAD's idle OpenMP threads sleep rather than spin: spinning counts as CPU (flow/config.mk)
    base_env = dict(os.environ, SIGNOFF_SDC_TCL=helper, TMPDIR=tmp, OMP_WAIT_POLICY="PASSIVE")
    figs = []
    try:
        # ---- 1. the flow
        env = base_env
        run(["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}"],
            out / "flow.log", env=env, cwd=work)
        res = work / "results" / "sky130hd" / "ctrl" / "base"
        rep = work / "reports" / "sky130hd" / "ctrl" / "base"
        for f in (res / "6_final.odb", res / "6_final.gds", res / "6_final.v", rep / "5_route_drc.rpt"):
            if not f.exists():
                raise CannotRun(f"the flow left no {f}")

        # ---- 2. timing, one corner a session; 4. area from the same sessions
        slack = {}
        area = {}
        period = {}
        (out / "sta.tcl").write_text(STA_TCL)
        for corner, (lib, rcx) in CORNERS.items():
            log = out / f"sta_{corner}.log"
            e = dict(base_env, FLOW_ODB=str(res / "6_final.odb"), FLOW_LIB=str(lib), FLOW_RCX=str(rcx),
                     FLOW_SDC=str(FLOW / "ctrl.sdc"), FLOW_CORNER=corner)
            text = run(["openroad", "-threads", "1", "-exit", "-no_init", "-no_splash", str(out / "sta.tcl")],
                       log, env=e, cwd=out)
            if re.search(r"^\[ERROR|^Error", text, re.M):
                raise CannotRun(f"the timing session at {corner} reported an error: see {log}")
            # a name in flow/ctrl.sdc that matches nothing drops its constraint without an error (the
            # fast path's 2 ns bound would leave cp_en and gate_en untimed): every name must match
            missed = re.findall(r"^\[WARNING STA-\d+\] .*(?:not found|no valid objects).*$", text, re.M)
            if missed:
                raise CannotRun(f"flow/ctrl.sdc names what the routed block lacks at {corner}: {missed[0]} (see {log})")
            unconstrained(text, corner, log)
            period[corner] = flow_value(text, "ck4_period_ns", log)
            slack[corner] = (flow_value(text, "setup_ns", log), flow_value(text, "hold_ns", log))
            area[corner] = (flow_value(text, "die_um2", log), flow_value(text, "cell_um2", log))
            for line in re.findall(r"^FLOW endpoint (.*)$", text, re.M):
                if float(line.split()[0]) < 0.1:
                    print(f"flow bench: setup at {corner}: {line}", file=sys.stderr)
            for line in re.findall(r"^FLOW kill_flop (.*)$", text, re.M):
                print(f"flow bench: setup at {corner}, the fast path's kill flop: {line}", file=sys.stderr)
        for corner, (s, h) in slack.items():
            figs += [(f"ck4_period_{corner}_ns", period[corner]),
                     (f"setup_slack_{corner}_ns", s), (f"hold_slack_{corner}_ns", h)]
        figs += [("setup_slack_ns", min(slack[c][0] for c in LOCKED)),
                 ("hold_slack_ns", min(slack[c][1] for c in LOCKED))]

        # ---- 3. DRC: the router's final report, then Magic with the kit's deck on the GDS
        # the report is empty when the router ends clean, so its count is read against the router's own
        # last figure in its log (DRT-0199), which must be there
        drt_rpt = len(re.findall(r"^violation type:", (rep / "5_route_drc.rpt").read_text(), re.M))
        route_log = work / "logs" / "sky130hd" / "ctrl" / "base" / "5_2_route.log"
        last = re.findall(r"DRT-0199\]\s+Number of violations = (\d+)", route_log.read_text(errors="replace")) \
            if route_log.exists() else []
        if not last:
            raise CannotRun(f"no router violation count (DRT-0199) in {route_log}")
        drt = max(drt_rpt, int(last[-1]))
        (out / "drc.tcl").write_text(MAGIC_TCL)
        rc = PDK / "libs.tech" / "magic" / "sky130A.magicrc"
        log = out / "magic_drc.log"
        text = run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(out / "drc.tcl")], log,
                   env=dict(os.environ, FLOW_GDS=str(res / "6_final.gds")), cwd=out)
        magic = int(flow_value(text, "magic_drc", log))
        for line in re.findall(r"^FLOW rule (.*)$", text, re.M):
            print(f"flow bench: Magic DRC: {line}", file=sys.stderr)
        figs += [("drc_router_violations", drt), ("drc_magic_violations", magic), ("drc_violations", drt + magic)]

        die, cells = area["slow"]
        figs += [("area_um2", die), ("cell_area_um2", cells)]

        # ---- 4b. ctrl's power at the lock's rates, typical Liberty and RC
        (out / "power.tcl").write_text(POWER_TCL)
        log = out / "power.log"
        e = dict(base_env, FLOW_ODB=str(res / "6_final.odb"), FLOW_LIB=str(POWER[0]), FLOW_RCX=str(POWER[1]),
                 FLOW_SDC=str(FLOW / "ctrl.sdc"))
        text = run(["openroad", "-threads", "1", "-exit", "-no_init", "-no_splash", str(out / "power.tcl")],
                   log, env=e, cwd=out)
        if re.search(r"^\[ERROR|^Error", text, re.M):
            raise CannotRun(f"the power session reported an error: see {log}")
        periods = dict(re.findall(r"^FLOW clock_period (\S+) (\S+)$", text, re.M))
        if periods.get("ck4") != "4.000000" or periods.get("ref_clk") != "20.000000":
            raise CannotRun(f"the power session read ck4 and REF at {periods} ns, not 4 and 20 (see {log})")
        power = {}
        for group in ("Sequential", "Combinational", "Clock", "Total"):
            m = re.search(rf"^{group}\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", text, re.M)
            if not m:
                raise CannotRun(f"no '{group}' line in report_power (see {log})")
            power[group] = float(m.group(4)) * 1e3
        figs += [("ctrl_power_mw", power["Total"]), ("ctrl_power_registers_mw", power["Sequential"]),
                 ("ctrl_power_logic_mw", power["Combinational"]), ("ctrl_power_clock_tree_mw", power["Clock"])]

        # ---- 5. the routed netlist through the logic bench's reset case
        sys.path.insert(0, str(ROOT / "model"))
        sys.path.insert(0, str(ROOT / "logic"))
        import cases as C
        import event
        spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "logic" / "bench.py")
        logic_bench = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(logic_bench)
        found = [(fig, case, check) for _, fig, cl in C.groups(logic_bench.nominal_fig)
                 for case, check in cl if case["name"] == "reset"]
        if len(found) != 1:
            raise CannotRun("logic/cases.py has no single case 'reset'")
        fig, case, check = found[0]
        try:
            traces = event.run_job(event._fig_json(fig), [case], out / "gl_reset",
                                   sources=[res / "6_final.v", VMODELS / "primitives.v", VMODELS / "sky130_fd_sc_hd.v"],
                                   defines={"FUNCTIONAL": 1, "UNIT_DELAY": "#1"})
        except Exception as exc:
            raise CannotRun(f"the gate-level simulation did not run: {exc}")
        ok, why, _ = check(traces[0], case, fig)
        if not ok:
            print(f"flow bench: MISS gl_reset: {why}", file=sys.stderr)
        figs.append(("gl_reset_ok", 1 if ok else 0))
    except CannotRun as exc:
        print(f"flow bench: cannot run: {exc}", file=sys.stderr)
        return 2

    for name, v in figs:
        print(f"{name} = {v:.3f}" if isinstance(v, float) else f"{name} = {v}")
    ch = resource.getrusage(resource.RUSAGE_CHILDREN)
    me = resource.getrusage(resource.RUSAGE_SELF)
    print(f"flow_cpu_s = {ch.ru_utime + ch.ru_stime + me.ru_utime + me.ru_stime:.1f}")
    print(f"flow bench: {time.time() - t0:.0f} s wall", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
