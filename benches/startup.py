#!/usr/bin/env python3
"""The start-up bench: bias, regulator and preset on transistors with the whole loop filter, at one corner.

Run by signoff as a command bench (signoff sim signoff/unaring.toml startup --corner tt); it reads
$SIGNOFF_HEADER, $SIGNOFF_NETLIST (bias reg lpf) and works in $SIGNOFF_DIR. The pump is not in this
bench: its reference pin IBCP is loaded by a diode-connected PMOS of the pump's own size (8/2 um, m = 2),
and the ring by a 1.7 kOhm resistor from VREG (about the ring's 0.6 mA at 1 GHz and 1.0 V).

Three simulations:
1. op.sp: the corner's biased operating point (VDD steady, the bias core started by .nodeset): the
   reference that the ramps' bias currents are held to.
2. fast.sp: VDD ramped from 0 to the corner's VDD in 1 us. PRE (the sequencer's Reset output) steps high
   when VDD crosses 95 % of the corner's VDD, with the filter discharged, so the run covers the bias's
   start-up and the whole preset slew. Once VCTRL has settled, PHI steps high (VPRE to 11/18 VDD) and,
   3 us later, low again.
3. slow.sp: VDD ramped in 100 us (steps of at most 20 ns), then PRE stepped the same way.

Figures: settle_us (worst of both ramps: from VDD crossing 95 % of its value to VCTRL within 10 mV of
VPRE for good), settle_periods (ceil(1.5 x settle_us x 50 MHz): the controller's Settle count with
50 % margin), bias_us (worst time from that crossing to both bias currents within 20 % of the
operating point), bias_ok (1 when both ramps end with IBCP and IBREG within 20 % of the operating
point and VPRE within 10 mV of 10/18 VDD, else 0), phi_settle_us (worst time for VCTRL to come within
10 mV of the new VPRE after PHI rises or falls), the operating point's currents and VPRE.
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


def circuit(vdd_source, pre_source, phi_source):
    return [vdd_source, pre_source, phi_source,
            "Xb vdd 0 ibcp ibreg vpre phi bias",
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


def ramp_run(folder, preamble, vdd, name, ramp, max_step, phi_steps):
    """VDD ramp, PRE stepped at the 95 % crossing, then PHI up and down if asked."""
    t_cross = ramp * THRESHOLD
    t_pre = t_cross + 0.1e-9
    first_end = max(t_pre + PHI_HOLD, ramp + 2e-6)       # VDD at its value for at least 2 us
    stop = first_end + (2 * PHI_HOLD if phi_steps else 0.0)
    phi = (f"pwl(0 0 {first_end:.6g} 0 {first_end + 0.1e-9:.6g} {vdd:g} "
           f"{first_end + PHI_HOLD:.6g} {vdd:g} {first_end + PHI_HOLD + 0.1e-9:.6g} 0)") if phi_steps else "0"
    lines = [preamble,
             *circuit(f"Vdd vdd 0 pwl(0 0 {ramp:.6g} {vdd:g})",
                      f"Vpre pre 0 pwl(0 0 {t_pre:.6g} 0 {t_pre + 0.1e-9:.6g} {vdd:g})",
                      f"Vphi phi 0 {phi}"),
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
    return wave, float(crossing[0]), t_pre, first_end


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

    settle, bias_time, bias_ok, phi_settle = 0.0, 0.0, 1, 0.0
    for name, ramp, max_step, phi_steps in (("fast", 1e-6, 2e-9, True), ("slow", 100e-6, 20e-9, False)):
        wave, t_cross, t_pre, first_phase_end = ramp_run(folder, preamble, vdd, name, ramp, max_step, phi_steps)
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
    print(f"settle_us = {settle * 1e6:.4f}")
    print(f"settle_periods = {math.ceil(1.5 * settle * F_REF)}")
    print(f"bias_us = {bias_time * 1e6:.4f}")
    print(f"bias_ok = {int(bias_ok)}")
    print(f"phi_settle_us = {phi_settle * 1e6:.4f}")


if __name__ == "__main__":
    main()
