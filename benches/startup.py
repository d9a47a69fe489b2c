#!/usr/bin/env python3
"""The start-up bench: bias, regulator and preset on transistors with the whole loop filter, at one corner.

Run by signoff as a command bench (signoff sim signoff/unaring.toml startup --corner tt); it reads
$SIGNOFF_HEADER, $SIGNOFF_NETLIST (bias reg lpf) and works in $SIGNOFF_DIR. The pump is not in this
bench: its reference pin IBCP is loaded by a diode-connected PMOS of the pump's own size (8/2 um, m = 2),
and the ring by a 1.7 kOhm resistor from VREG (about the ring's 0.6 mA at 1 GHz and 1.0 V).

Four simulations:
1. op.sp: the corner's biased operating point (VDD steady, the bias core started by .nodeset): the
   reference that the ramps' bias currents are held to.
2. loop.sp: the pump reference's servo loop by AC analysis on transistors, at that operating point. The
   bias subcircuit is copied from the netlist with the feedback input of its servo pair (the device
   XA2, gate on VA) moved to a new port; a 0 V source with an AC of 1 from VA to that port closes the
   loop at DC and injects at the break, and the loop gain is -v(VA) / v(port). VA is the low-impedance
   side (the follower XS's source: 1 / gm(XS) beside Rb, about 6 kOhm at tt) and the pair's gate the
   high-impedance side (13 fF at tt), so a voltage injection alone reads the loop gain: at 10 MHz the
   gate's impedance is some 200 times VA's.
3. fast.sp: VDD ramped from 0 to the corner's VDD in 1 us. PRE (the sequencer's Reset output) steps high
   when VDD crosses 95 % of the corner's VDD, with the filter discharged, so the run covers the bias's
   start-up and the whole preset slew. Once VCTRL has settled, PHI steps high (VPRE to 11/18 VDD) and,
   3 us later, low again.
4. slow.sp: VDD ramped in 100 us (steps of at most 20 ns), then PRE stepped the same way. Then a supply
   dip: VDD falls to 1.0 V in 10 ns, stays there for 1 us and comes back in 10 ns (PRE, a logic 1,
   follows VDD), and the run goes on for 8 us. While VDD is low the bias core is held in its
   zero-current state (switches put its NMOS gates on VSS and its PMOS gates on VDD), as a dip that
   stops it would leave it: at 1.0 V alone its copy IBREG keeps 80 nA (ss_cold) or 0.95 uA (tt), and
   the core restarts from that by itself, so only the held core shows whether the start-up re-arms.

Figures: settle_us (worst of both ramps: from VDD crossing 95 % of its value to VCTRL within 10 mV of
VPRE for good), settle_periods (ceil(1.5 x settle_us x 50 MHz): the controller's Settle count with
50 % margin), bias_us (worst time from that crossing to both bias currents within 20 % of the
operating point), dip_bias_us (from VDD's return above 95 % after the dip to both currents within 20 %
for good), bias_ok (1 when both ramps end with IBCP and IBREG within 20 % of the operating point and
VPRE within 10 mV of 10/18 VDD, and the dip's run ends so too, else 0), phi_settle_us (worst time for
VCTRL to come within 10 mV of the new VPRE after PHI rises or falls), servo_pm_deg and servo_ugf_mhz
(the servo loop's phase margin and unity-gain frequency), servo_dc_gain_db and servo_crossings (how
often |T| crosses 1 in the sweep), the operating point's currents and VPRE, and the dip run's end
currents and VPRE (dip_*).
"""

import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rawfile  # noqa: E402
from spicerun import fail, need, ngspice  # noqa: E402

F_REF = 50e6
THRESHOLD = 0.95          # VDD "reached": 95 % of the corner's VDD (1.71 V at 1.80 V)
SETTLE_MV = 10e-3         # VCTRL within 10 mV of VPRE
BIAS_TOL = 0.20           # bias currents within 20 % of the operating point
RING_LOAD = 1.7e3         # stand-in for the ring on VREG
PHI_HOLD = 3e-6           # time at each preset level
DIP_V = 1.0               # the supply dip: VDD to 1.0 V
DIP_EDGE = 10e-9          # its fall and rise
DIP_HOLD = 1e-6           # time at DIP_V
DIP_AFTER = 8e-6          # run after VDD is back
DIP_START = 0.5e-6        # from the slow run's first phase to the dip


def circuit(vdd_source, pre_source, phi_source, bias="Xb vdd 0 ibcp ibreg vpre phi bias"):
    return [vdd_source, pre_source, phi_source, bias,
            "Vmcp pc ibcp 0", "XPc pc pc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 m=2",
            "Vmreg rg ibreg 0",
            "Xreg vctrl vreg pre vpre rg vdd 0 reg",
            f"Rring vreg 0 {RING_LOAD:g}",
            "Xlpf vctrl 0 lpf"]


def operating_point(folder, preamble, vdd):
    lines = [preamble, *circuit(f"Vdd vdd 0 {vdd:g}", "Vpre pre 0 0", "Vphi phi 0 0"),
             f".nodeset v(xb.vpg)={vdd - 1.0:.3f} v(xb.vng)=0.6",
             ".control", "set num_threads=1", "op",
             "print i(vmcp) i(vmreg) v(vpre)", ".endc", ".end"]
    log = ngspice("\n".join(lines), "op", folder)
    found = {}
    for name in ("i(vmcp)", "i(vmreg)", "v(vpre)"):
        match = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)", log, re.M)
        if not match:
            fail(f"op.sp printed no {name}")
        found[name] = float(match[1])
    return found["i(vmcp)"], found["i(vmreg)"], found["v(vpre)"]


def servo_copy(netlist):
    """The bias subcircuit as bias_loop, with ports VA and VAL added and the servo pair's feedback device
    XA2 taking its gate from VAL in place of VA."""
    body = re.search(r"^\.subckt\s+bias\s+(.*?)$(.*?)^\.ends\b.*?$", netlist, re.S | re.M | re.I)
    if not body:
        fail("the netlist has no bias subcircuit")
    lines = body[2].split("\n")
    hits = [k for k, line in enumerate(lines) if re.match(r"^XA2\s+\S+\s+VA\s", line, re.I)]
    if len(hits) != 1:
        fail("the bias subcircuit has no servo device XA2 with its gate on VA")
    k = hits[0]
    parts = lines[k].split()
    parts[2] = "VAL"
    lines[k] = " ".join(parts)
    return "\n".join([f".subckt bias_loop {body[1].strip()} VA VAL", *lines, ".ends bias_loop"])


def servo_loop(folder, preamble, vdd, netlist):
    """The servo's loop gain T = -v(VA) / v(VAL) from 1 kHz to 1 GHz: its unity-gain frequency (the
    highest frequency where |T| crosses 1) and phase margin (180 degrees plus T's phase, T's phase taken
    continuous from its DC value of 0; the least over every crossing of |T| = 1)."""
    lines = [preamble, servo_copy(netlist),
             *circuit(f"Vdd vdd 0 {vdd:g}", "Vpre pre 0 0", "Vphi phi 0 0",
                      bias="Xb vdd 0 ibcp ibreg vpre phi va val bias_loop"),
             "Vinj val va dc 0 ac 1",
             f".nodeset v(xb.vpg)={vdd - 1.0:.3f} v(xb.vng)=0.6",
             ".control", "set num_threads=1", "ac dec 40 1k 1g",
             "let tl = -v(va) / v(val)", "let tmag = mag(tl)", "let tph = cph(tl) * 180 / pi",
             "wrdata loop.txt tmag tph", ".endc", ".end"]
    ngspice("\n".join(lines), "loop", folder)
    table = np.loadtxt(folder / "loop.txt")
    freq, mag, phase = table[:, 0], table[:, 1], table[:, 3]
    if mag[0] <= 1 or mag[-1] >= 1:
        fail(f"loop.sp: the servo's loop gain is {mag[0]:.3g} at {freq[0]:.3g} Hz and {mag[-1]:.3g} at "
             f"{freq[-1]:.3g} Hz: it does not cross 1 in the sweep")
    phase = phase - 360 * np.round(phase[0] / 360)      # DC phase 0 (the loop is negative feedback)
    above = mag >= 1
    cross = np.nonzero(above[:-1] != above[1:])[0]
    ugf, margin = 0.0, math.inf
    for i in cross:
        x = math.log(mag[i]) / (math.log(mag[i]) - math.log(mag[i + 1]))
        ugf = math.exp(math.log(freq[i]) + x * (math.log(freq[i + 1]) - math.log(freq[i])))
        margin = min(margin, 180 + phase[i] + x * (phase[i + 1] - phase[i]))
    return ugf, margin, mag[0], len(cross)


def ramp_run(folder, preamble, vdd, name, ramp, max_step, phi_steps, dip):
    """VDD ramp, PRE stepped at the 95 % crossing, then PHI up and down if asked, then the supply dip if
    asked (PRE follows VDD through it). Returns the waves, the crossing, PRE's step, the end of the first
    phase and the time VDD starts back up after the dip (None without one)."""
    t_cross = ramp * THRESHOLD
    t_pre = t_cross + 0.1e-9
    first_end = max(t_pre + PHI_HOLD, ramp + 2e-6)       # VDD at its value for at least 2 us
    stop = first_end + (2 * PHI_HOLD if phi_steps else 0.0)
    phi = (f"pwl(0 0 {first_end:.6g} 0 {first_end + 0.1e-9:.6g} {vdd:g} "
           f"{first_end + PHI_HOLD:.6g} {vdd:g} {first_end + PHI_HOLD + 0.1e-9:.6g} 0)") if phi_steps else "0"
    vdd_pwl, pre_pwl = f"0 0 {ramp:.6g} {vdd:g}", f"0 0 {t_pre:.6g} 0 {t_pre + 0.1e-9:.6g} {vdd:g}"
    back = None
    if dip:
        down = stop + DIP_START
        back = down + DIP_EDGE + DIP_HOLD
        points = (f" {down:.6g} {vdd:g} {down + DIP_EDGE:.6g} {DIP_V:g} {back:.6g} {DIP_V:g}"
                  f" {back + DIP_EDGE:.6g} {vdd:g}")
        vdd_pwl, pre_pwl = vdd_pwl + points, pre_pwl + points
        stop = back + DIP_EDGE + DIP_AFTER
        # the core held in its zero-current state while VDD is at DIP_V: its NMOS gates at VSS, its PMOS
        # gates at VDD (switches of 10 Ohm, 1 TOhm open), released as VDD starts back up
        held = (f"Vstop stop 0 pwl(0 0 {down + DIP_EDGE:.6g} 0 {down + DIP_EDGE + 1e-9:.6g} 1 "
                f"{back:.6g} 1 {back + 1e-9:.6g} 0)")
        dip_lines = [held, "Sng xb.vng 0 stop 0 hold_core", "Spg xb.vpg vdd stop 0 hold_core",
                     ".model hold_core sw vt=0.5 vh=0.1 ron=10 roff=1e12"]
    lines = [preamble,
             *circuit(f"Vdd vdd 0 pwl({vdd_pwl})", f"Vpre pre 0 pwl({pre_pwl})", f"Vphi phi 0 {phi}"),
             *(dip_lines if dip else []),
             ".option method=gear",
             ".save v(vdd) v(vctrl) v(vpre) i(vmcp) i(vmreg)",
             ".control", "set num_threads=1", "set filetype=binary",
             f"tran {max_step / 10:.3g} {stop + 7e-12:.6g} 0 {max_step:.3g} uic",
             f"write {name}.raw v(vdd) v(vctrl) v(vpre) i(vmcp) i(vmreg)", ".endc", ".end"]
    ngspice("\n".join(lines), name, folder)
    wave = rawfile.read(folder / f"{name}.raw")
    crossing = rawfile.crossings(wave["time"], wave["v(vdd)"], THRESHOLD * vdd)
    if crossing.size == 0:
        fail(f"{name}: VDD never crossed {THRESHOLD * vdd:.3f} V")
    return wave, float(crossing[0]), t_pre, first_end, back


def settled_from(time, error, limit, start, stop):
    """The first time after start from which |error| stays within limit up to stop (nan if never)."""
    keep = (time >= start) & (time <= stop)
    t, e = time[keep], np.abs(error[keep])
    outside = np.nonzero(e > limit)[0]
    if outside.size == 0:
        return float(t[0])
    if outside[-1] == t.size - 1:
        return math.nan
    return float(t[outside[-1] + 1])


def main():
    header, netlist, folder = need("SIGNOFF_HEADER"), need("SIGNOFF_NETLIST"), Path(need("SIGNOFF_DIR"))
    vdd = float(need("SIGNOFF_VDD"))
    preamble = "\n".join(["* unaring start-up bench", f'.include "{header}"', f'.include "{netlist}"'])

    icp_ref, ireg_ref, vpre_ref = operating_point(folder, preamble, vdd)
    if not (icp_ref > 1e-6 and ireg_ref > 1e-6):
        fail(f"op.sp did not find the biased state (IBCP {icp_ref:.3g} A, IBREG {ireg_ref:.3g} A)")
    print(f"op_ibcp_ua = {icp_ref * 1e6:.4f}")
    print(f"op_ibreg_ua = {ireg_ref * 1e6:.4f}")
    print(f"op_vpre_v = {vpre_ref:.5f}")

    ugf, margin, dc_gain, crossings = servo_loop(folder, preamble, vdd, Path(need("SIGNOFF_NETLIST")).read_text())
    print(f"servo_dc_gain_db = {20 * math.log10(dc_gain):.2f}")
    print(f"servo_crossings = {crossings}")
    print(f"servo_ugf_mhz = {ugf / 1e6:.3f}")
    print(f"servo_pm_deg = {margin:.2f}")

    settle, bias_time, bias_ok, phi_settle = 0.0, 0.0, 1, 0.0
    for name, ramp, max_step, phi_steps, dip in (("fast", 1e-6, 2e-9, True, False), ("slow", 100e-6, 20e-9, False, True)):
        wave, t_cross, t_pre, first_phase_end, back = ramp_run(folder, preamble, vdd, name, ramp, max_step,
                                                               phi_steps, dip)
        time, vctrl, vpre = wave["time"], wave["v(vctrl)"], wave["v(vpre)"]
        icp, ireg = wave["i(vmcp)"], wave["i(vmreg)"]
        t_settle = settled_from(time, vctrl - vpre, SETTLE_MV, t_pre, first_phase_end)
        if math.isnan(t_settle):
            fail(f"{name}: VCTRL does not settle within {SETTLE_MV * 1e3:.0f} mV of VPRE in {PHI_HOLD * 1e6:.0f} us")
        currents_ok = (np.abs(icp / icp_ref - 1) <= BIAS_TOL) & (np.abs(ireg / ireg_ref - 1) <= BIAS_TOL)
        t_bias = settled_from(time, np.where(currents_ok, 0.0, 1.0), 0.5, 0.0, first_phase_end)
        end = np.searchsorted(time, first_phase_end) - 1
        ok = (abs(icp[end] / icp_ref - 1) <= BIAS_TOL and abs(ireg[end] / ireg_ref - 1) <= BIAS_TOL
              and abs(vpre[end] - vdd * 10 / 18) <= SETTLE_MV and not math.isnan(t_bias))
        print(f"{name}_settle_us = {(t_settle - t_cross) * 1e6:.4f}")
        print(f"{name}_bias_us = {max(t_bias - t_cross, 0.0) * 1e6:.4f}")
        print(f"{name}_vctrl_v = {vctrl[end]:.5f}")
        print(f"{name}_ibcp_ua = {icp[end] * 1e6:.4f}")
        print(f"{name}_ibreg_ua = {ireg[end] * 1e6:.4f}")
        settle = max(settle, t_settle - t_cross)
        bias_time = max(bias_time, max(t_bias - t_cross, 0.0))
        bias_ok = bias_ok and int(ok)
        if phi_steps:
            for level, begin in ((11, first_phase_end), (10, first_phase_end + PHI_HOLD)):
                t_phi = settled_from(time, vctrl - vpre, SETTLE_MV, begin, begin + PHI_HOLD)
                if math.isnan(t_phi):
                    fail(f"VCTRL does not settle within {SETTLE_MV * 1e3:.0f} mV of VPRE ({level}/18 VDD) after PHI moves")
                print(f"vpre_{level}_v = {vpre[np.searchsorted(time, begin + PHI_HOLD) - 1]:.5f}")
                print(f"phi_to_{level}_us = {(t_phi - begin) * 1e6:.4f}")
                phi_settle = max(phi_settle, t_phi - begin)
        if dip:
            # after the dip: from VDD's return above 95 % to the run's end, the currents back within 20 %
            # of the operating point and VPRE within 10 mV of 10/18 VDD at the end
            returned = rawfile.crossings(time, wave["v(vdd)"], THRESHOLD * vdd)
            returned = returned[returned > back]
            if returned.size == 0:
                fail(f"{name}: VDD did not come back above {THRESHOLD * vdd:.3f} V after the dip")
            t_back = float(returned[0])
            t_dip = settled_from(time, np.where(currents_ok, 0.0, 1.0), 0.5, t_back, time[-1])
            last = time.size - 1
            dip_ok = (abs(icp[last] / icp_ref - 1) <= BIAS_TOL and abs(ireg[last] / ireg_ref - 1) <= BIAS_TOL
                      and abs(vpre[last] - vdd * 10 / 18) <= SETTLE_MV and not math.isnan(t_dip))
            if math.isnan(t_dip):
                print(f"startup bench: the bias currents are not back within {BIAS_TOL:.0%} at the dip run's end",
                      file=sys.stderr)
            else:
                print(f"dip_bias_us = {(t_dip - t_back) * 1e6:.4f}")
            print(f"dip_ibcp_ua = {icp[last] * 1e6:.4f}")
            print(f"dip_ibreg_ua = {ireg[last] * 1e6:.4f}")
            print(f"dip_vpre_v = {vpre[last]:.5f}")
            print(f"dip_ok = {int(dip_ok)}")
            bias_ok = bias_ok and int(dip_ok)
    print(f"settle_us = {settle * 1e6:.4f}")
    print(f"settle_periods = {math.ceil(1.5 * settle * F_REF)}")
    print(f"bias_us = {bias_time * 1e6:.4f}")
    print(f"bias_ok = {int(bias_ok)}")
    print(f"phi_settle_us = {phi_settle * 1e6:.4f}")


if __name__ == "__main__":
    main()
