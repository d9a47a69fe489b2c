"""The time-domain event model of the loop, run around the controller's RTL (logic/rtl) in Icarus
through cocotb.

What is modelled, event by event (every edge of REF, FB, CK/4 and the bus clock, every PFD event):
  PFD      tri-state: a REF rise sets UP pfd_delay_ns[0] later, an FB rise sets DN pfd_delay_ns[1]
           later (the flip-flop's clock-to-output and the output gates); both high reset both
           t_rst_ns after the later of the two rose (the reset overlap). upl (dnl) rises when UP (DN)
           has been high for long_ns[0] (long_ns[1]), the PFD side's analogue delay of about 1 ns,
           and falls with it.
  limiter  armed by lim, it bounds the pump's one-sided time: a side that has been on alone (UP high
           while DN is low, or the reverse) for limit_ns (limit_ns[0] for UP, [1] for DN; one figure
           for both) is cut at the pump's switch drivers. When the other side then rises, both sides
           are held off until the PFD resets (the pump steers both to its dummy node; in charge the same
           as both running and cancelling); a side that falls ends its own cut. A side whose other side
           rises before limit_ns is not cut. fig limit_ns None: no cut. The PFD's UP and DN, and so upl,
           dnl and the RTL's dn, are never cut.
  pump     I = kpd_ratio * Icp(ic) * (UP - DN) while cp_en, each side cut as above (kpd_ratio: the
           PFD + pump's measured charge per unit of one-sided time near lock over Icp); during the
           reset overlap, with neither side cut, the pump's net charge with UP and DN rising together
           adds offset_ps * kpd_ratio * Icp(ic) a period (offset_ps: the static phase offset, positive
           when that charge is up; the PFD's own delay difference is apart, in pfd_delay_ns), so the
           loop locks that far from zero phase; plus leak_a always.
  filter   R in series with C1, C2 across, solved exactly between events for a constant current:
               s = C1*vz + C2*v grows as I*t;  d = v - vz relaxes to I*tau/C2 with
               tau = R*C1*C2/(C1 + C2);  v = (s + C1*d)/(C1 + C2).
           pre = 1 drives VCTRL to VPRE (PHI selects the level) with PRESET_TAU (the regulator's
           buffered preset), the zero's capacitor following through R.
  regulator  VREG follows min(VCTRL, window top) through one pole at f_reg (an exponential step
           each event, with VCTRL taken at the step's end; steps are at most two ring cycles).
  ring     f = the band's curve of frequency against VREG (linear between the given points; above
           the top, the top point: VREG is clamped there; below the lowest point, the first
           segment's slope down to V_STOP_BELOW under it, where the ring stops); phase integrated
           by the trapezoid rule between events.
  divider  FB's first rise DIV latency input periods after div_rst falls, then one every N input
           periods (high for N/2); the given latency is the one at N = 20 and other ratios add
           N - 20 periods. n is applied by the RTL only while div_rst holds the divider.
  CK/4     the ring's CK/4 from a never-reset divide-by-4: a rise every 4 ring cycles.
  gate     CLOSED follows gate_en after CLOSED_CYCLES ring cycles (its synchroniser and latch),
           at once to 1 on gate_rst; with the ring stopped it does not move.
  bus      a 20 MHz bus clock; writes are driven at a falling edge and taken at the next rise.
Modelling shortcut, used only by the long reference-loss case: a "skip" action jumps the simulator
over a stretch with REF stopped, in one step instead of edge by edge. The filter is solved
exactly over it (pump off, leakage on); the ring domain sees no CK/4 edge during it, which is
what it would see with the ring stopped below its floor, and otherwise leaves its latched state
as an edge-by-edge run would (kill and ref_lost held, counts saturated), but for the value of the
free alive counter. Lock and hold figures never use it.

Case set-up for the RTL (simulate): actions at fixed times, or timed from the k-th lock flag
(after_lock, on_lock) or from the k-th change of an output to a value (after_output: name, value or
None for any change, k, actions); "read" drives bus_addr and records bus_rdata at the next bus clock
rise (trace "reads"); ring_fixed_after_cal holds the ring at one frequency from the end of the
calibration (pre falling) on; stop_at_clean = (count, back_s) stops REF after the REF rise that ends
`count` consecutive periods with neither UPL nor DNL rising while the pump runs and the lock flag is
low, and starts it again back_s later (a loss timed against the lock detector's run); ref_off_at_start:
REF does not run until a ref_start action (a reference absent at reset release); dnl_off: the PFD
side's DNL never rises (the fast path's second guard alone); fb_skew = [[t_after_lock, mean_s], ...]
with fb_skew_rms: the logic's REF and FB pins follow the model's edges FB_SKEW_BASE later, and FB's
rise from t_after_lock on also mean_s plus a Gaussian of fb_skew_rms (seeded), so the logic sees
FB - REF as the loop's own phase error plus that (trace "skew": the added part at each FB rise).

Entry points (shared interface with the model bench): run_lock(fig, n, seed, workdir) and
run_hold(fig, n, seed, workdir); `n` is the ratio N (16, 18 or 20). simulate() is the cocotb
coroutine the logic bench (logic/bench.py, logic/test_ctrl.py) drives with its own cases.
"""
import json
import math
import os
import random
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
import rules  # noqa: E402

# Defaults of the PFD's figures where a fig does not give them (the model bench gives the corner's own,
# measured): the reset overlap, the long-pulse flags' delay, no clock-to-output delay, no offset.
T_RST = 0.2e-9          # reset overlap (fig t_rst_ns)
LONG_S = 1.0e-9         # the PFD side's long-pulse delay, upl and dnl (fig long_ns)
PRESET_TAU = 0.1e-6     # VCTRL to VPRE through the regulator's preset switch (the first regulator's
                        # 0.15 to 0.52 us from 0 V, design failures note, reg and bias; about 0.1 us
                        # for the 0.1 V of a PHI step)
CLOSED_CYCLES = 3       # gate: two synchroniser flops and the latch
V_STOP_BELOW = 0.1      # V below the lowest point of a band's curve where the ring stops
FB_SKEW_BASE = 50e-12   # fb_skew cases: the logic's REF and FB pins lag the model's edges this much
BUS_PERIOD = 50e-9      # register bus clock
RESET_RELEASE = 100e-9  # rst_n released here
LOCK_WINDOW_PS = 100.0  # phase error bound from the lock flag on (architecture: Modes, 5)

RTL_FILES = ["ctrl_pkg.sv", "sync2.sv", "event_sync.sv", "toggle.sv", "reset_sync.sv", "ring_domain.sv",
             "ref_seq.sv", "regs.sv", "ctrl.sv"]
OUTPUTS_REF = ["band", "n", "ic", "div_rst", "pre", "phi", "lim", "gate_rst", "locked", "fb_lost", "timeout",
               "cp_en", "gate_en", "cal_error"]
OUTPUTS_RING = ["cp_en", "gate_en", "ref_lost", "locked"]
ALL_OUTPUTS = ["band", "n", "ic", "div_rst", "pre", "phi", "cp_en", "lim", "gate_en", "gate_rst", "locked",
               "ref_lost", "fb_lost", "timeout", "ratio_error", "cal_error", "bus_rdata"]


class Ring:
    """Frequency of each band against VREG, from fig['band_curves']."""

    def __init__(self, curves, window):
        self.v, self.f = [], []
        for c in curves:
            pts = sorted((float(a), float(b)) for a, b in c)
            self.v.append(np.array([p[0] for p in pts]))
            self.f.append(np.array([p[1] for p in pts]))
        self.top = float(window[1])
        self.fixed = None        # a case may hold the ring at one frequency (Hz)
        self.scale = 1.0         # a case may scale every band (the band search's sweep)

    def freq(self, band, vreg):
        if self.fixed is not None:
            return self.fixed
        return self.scale * self._freq(band, vreg)

    def _freq(self, band, vreg):
        v, f = self.v[band], self.f[band]
        if v.size == 0:
            return 0.0
        if v.size == 1:
            return float(f[0]) if vreg >= v[0] - V_STOP_BELOW else 0.0
        if vreg <= v[0]:
            if vreg < v[0] - V_STOP_BELOW:
                return 0.0
            slope = (f[1] - f[0]) / (v[1] - v[0])
            return max(float(f[0] + slope * (vreg - v[0])), 0.0)
        if vreg >= v[-1]:
            return float(f[-1])
        return float(np.interp(vreg, v, f))


class Analog:
    """Filter, preset and regulator between events."""

    def __init__(self, fig, v0):
        self.c1, self.c2, self.r = float(fig["c1"]), float(fig["c2"]), float(fig["r"])
        self.tau = self.r * self.c1 * self.c2 / (self.c1 + self.c2)
        f_reg = fig.get("f_reg")
        self.tau_reg = 1.0 / (2 * math.pi * f_reg) if f_reg else 0.0
        self.top = float(fig["window"][1])
        self.vdd = float(fig["vdd"])
        self.s = (self.c1 + self.c2) * v0
        self.d = 0.0
        self.vreg = min(v0, self.top)

    def vctrl(self):
        return (self.s + self.c1 * self.d) / (self.c1 + self.c2)

    def advance(self, dt, current, pre, vpre):
        if dt <= 0:
            return
        if pre:
            s_pre = (self.c1 + self.c2) * vpre
            self.s = s_pre + (self.s - s_pre) * math.exp(-dt / PRESET_TAU)
            self.d *= math.exp(-dt / self.tau)
        else:
            self.s += current * dt
            d_inf = current * self.tau / self.c2
            self.d = d_inf + (self.d - d_inf) * math.exp(-dt / self.tau)
        v = self.vctrl()
        if v < 0.0 or v > self.vdd:             # the pump's compliance: VCTRL stays between the rails
            v = min(max(v, 0.0), self.vdd)
            self.s = (self.c1 + self.c2) * v - self.c1 * self.d
        vt = min(v, self.top)
        if self.tau_reg > 0:
            self.vreg = vt + (self.vreg - vt) * math.exp(-dt / self.tau_reg)
        else:
            self.vreg = vt


class Sim:
    """One case: the loop's state, the RTL's inputs and outputs, and the trace."""

    def __init__(self, fig, case):
        self.fig = fig
        self.case = case
        self.rng = random.Random(case.get("seed", 1))
        self.f_ref = float(fig["f_ref"]) * (1 + case.get("ref_ppm", 0.0) * 1e-6)
        self.t_ref = 1.0 / self.f_ref
        self.jitter = case.get("ref_jitter_s", 0.0)
        self.ring = Ring(fig["band_curves"], fig["window"])
        self.ring.scale = float(case.get("ring_scale", 1.0))
        self.ring.fixed = case.get("ring_fixed")
        self.icp = [float(x) for x in fig["icp"]]
        self.leak = float(fig.get("leak_a", 0.0))
        self.vpre = tuple(float(x) for x in fig["vpre"])
        lim = fig.get("limit_ns")
        if lim is None:
            self.limit = None
        else:
            pair = lim if isinstance(lim, (list, tuple)) else (lim, lim)
            self.limit = tuple(float(x) * 1e-9 for x in pair)     # (UP, DN)
        self.d_up, self.d_dn = (float(x) * 1e-9 for x in fig.get("pfd_delay_ns", (0.0, 0.0)))
        self.t_rst = float(fig.get("t_rst_ns", T_RST * 1e9)) * 1e-9
        self.long_up, self.long_dn = (float(x) * 1e-9 for x in fig.get("long_ns", (LONG_S * 1e9,) * 2))
        self.kpd_ratio = float(fig.get("kpd_ratio", 1.0))
        self.offset = float(fig.get("offset_ps", 0.0)) * 1e-12
        self.lat20 = float(fig.get("div_latency", 22.0))
        self.an = Analog(fig, self.vpre[0])
        self.pump_scale = 1.0
        self.leak = float(case.get("leak_a", self.leak))
        # RTL outputs as last read
        self.o = dict(band=rules.RESET_BAND, n=rules.RESET_N, ic=rules.RESET_IC, div_rst=1, pre=1, phi=0,
                      cp_en=0, lim=0, gate_en=0, gate_rst=1, locked=0, ref_lost=0, fb_lost=0, timeout=0,
                      ratio_error=0)
        # time and phase
        self.t = 0.0
        self.phase = 0.0                      # ring cycles
        self.f_now = self.ring.freq(self.o["band"], self.an.vreg)
        # REF generator
        self.ref_level = 0
        self.ref_running = not case.get("ref_off_at_start", False)
        self.ref_next_rise = RESET_RELEASE + case.get("ref_offset_s", 3.3e-9)
        self.ref_next_fall = None
        # divider
        self.fb_level = 0
        self.fb_next = None                   # ring phase of FB's next rise (None: held or stalled)
        self.fb_fall = None
        self.fb_extra = 0                     # miscount: input periods added to each FB period
        self.fb_stalled = False
        # CK/4
        self.ck4_level = 0
        self.ck4_next = 2.0                   # ring phase of CK/4's next toggle
        # PFD
        self.up = self.dn = 0
        self.up_t = self.dn_t = 0.0
        self.up_alone = self.dn_alone = None  # when the side began to run alone (None: not alone)
        self.up_cut = self.dn_cut = False
        self.up_set_at = self.dn_set_at = None  # a REF (FB) edge's UP (DN) rise, pfd_delay later
        self.pfd_reset_at = None
        self.upl = self.dnl = 0
        # gate
        self.closed = 1
        self.closed_at = None
        self.closed_to = 1
        # bus
        self.bus_level = 0
        self.bus_next = BUS_PERIOD / 2
        self.writes = sorted(((float(a[0]), a[2], a[3]) for a in case.get("actions", []) if a[1] == "write"))
        self.bus_we_on = False
        # scheduled case actions (other than writes)
        self.actions = sorted((a for a in case.get("actions", []) if a[1] != "write"), key=lambda a: a[0])
        # trace
        self.pins = None                      # the pending pin writes (set by simulate)
        self.tr = dict(ref=[], fb=[], fsamp=[], out=[], kill=[], vsamp=[], dn_rise=[], closed=[], notes=[], xz=[],
                       ck4=[])
        self.trace_ck4 = bool(case.get("trace_ck4"))   # every CK/4 rise in tr['ck4'] (the hold's figure)

    # ---- the analogue state and the ring's phase to time t
    def current(self):
        i = self.leak
        if self.o["cp_en"]:
            icp = self.icp[self.o["ic"]] * self.pump_scale * self.kpd_ratio
            up, dn = self.up and not self.up_cut, self.dn and not self.dn_cut
            if up:
                i += icp
            if dn:
                i -= icp
            if up and dn and self.t_rst > 0:
                i += icp * self.offset / self.t_rst    # the static offset's charge, over the overlap
        return i

    def vpre_now(self):
        return self.vpre[1] if self.o["phi"] else self.vpre[0]

    def advance_to(self, t):
        dt = t - self.t
        if dt <= 0:
            return
        f0 = self.f_now
        self.an.advance(dt, self.current(), self.o["pre"], self.vpre_now())
        f1 = self.ring.freq(self.o["band"], self.an.vreg)
        self.phase += 0.5 * (f0 + f1) * dt
        self.f_now = f1
        self.t = t

    def time_to_phase(self, target):
        """Time at which the ring's phase reaches target, or inf if the ring is stopped."""
        dphi = target - self.phase
        if dphi <= 0:
            return self.t
        f0 = self.f_now
        if f0 <= 0:
            return math.inf
        dt0 = dphi / f0
        # one trapezoid correction with the frequency the analogue state would give at t + dt0
        an = self.an
        saved = (an.s, an.d, an.vreg)
        an.advance(dt0, self.current(), self.o["pre"], self.vpre_now())
        f1 = self.ring.freq(self.o["band"], an.vreg)
        an.s, an.d, an.vreg = saved
        if f0 + f1 <= 0:
            return math.inf
        return self.t + 2 * dphi / (f0 + f1)

    def n_ratio(self):
        return rules.ratio(min(self.o["n"], 2)) if self.o["n"] <= 2 else rules.ratio(self.o["n"])

    # ---- PFD
    def pfd_edge(self, which, t):
        """A REF (which = 'up') or FB ('dn') rise at t: its flip-flop's output rises pfd_delay later."""
        if which == "up":
            if self.up_set_at is None:
                self.up_set_at = t + self.d_up
        elif self.dn_set_at is None:
            self.dn_set_at = t + self.d_dn

    def pfd_set(self, which, t):
        if which == "up":
            self.up_set_at = None
            if not self.up:
                self.up, self.up_t, self.up_cut = 1, t, False
                if self.dn:                       # DN ran alone until now: if it was cut, both are held off
                    self.dn_alone = None
                    self.up_cut = self.dn_cut
                else:
                    self.up_alone = t
        else:
            self.dn_set_at = None
            if not self.dn:
                self.dn, self.dn_t, self.dn_cut = 1, t, False
                self.tr["dn_rise"].append(t)
                self.pins["dn"] = 1
                if self.up:
                    self.up_alone = None
                    self.dn_cut = self.up_cut
                else:
                    self.dn_alone = t
        if self.up and self.dn and self.pfd_reset_at is None:
            self.pfd_reset_at = t + self.t_rst

    def pfd_next(self):
        """Earliest pending PFD-side time event: (time, kind)."""
        best = (math.inf, None)
        if self.up_set_at is not None:
            best = min(best, (self.up_set_at, "set_up"))
        if self.dn_set_at is not None:
            best = min(best, (self.dn_set_at, "set_dn"))
        if self.pfd_reset_at is not None:
            best = min(best, (self.pfd_reset_at, "reset"))
        if self.up and not self.upl:
            best = min(best, (self.up_t + self.long_up, "upl"))
        if self.dn and not self.dnl and not self.case.get("dnl_off"):
            best = min(best, (self.dn_t + self.long_dn, "dnl"))
        if self.limit is not None and self.o["lim"]:
            if self.up_alone is not None and not self.up_cut:
                best = min(best, (self.up_alone + self.limit[0], "cut_up"))
            if self.dn_alone is not None and not self.dn_cut:
                best = min(best, (self.dn_alone + self.limit[1], "cut_dn"))
        return best


async def simulate(dut, fig, case):
    """Run one case around the RTL (dut: the ctrl toplevel). Returns the trace (dict of lists)."""
    from cocotb.triggers import ReadOnly, Timer
    from cocotb.utils import get_sim_time

    sim = Sim(fig, case)
    t_end_box = [float(case["t_end"])]
    t0_ps = int(get_sim_time("ps"))
    now = [0]    # ps since this case's start, as the simulator stands

    def bit(name):
        v = getattr(dut, name).value
        if not v.is_resolvable:
            return None
        return int(v)

    def read(names):
        for name in names:
            v = bit(name)
            if v is None:
                sim.tr["xz"].append((sim.t, name))
                continue
            if v != sim.o.get(name):
                old = sim.o.get(name)
                sim.o[name] = v
                on_output(name, old, v)
                on_change(name, v)

    def on_output(name, old, v):
        t = sim.t
        sim.tr["out"].append((t, name, v))
        if name == "div_rst":
            if v:
                sim.fb_next, sim.fb_fall, sim.fb_level = None, None, 0
                sim.fb_stalled = False
                if not case.get("persist_miscount"):
                    sim.fb_extra = 0
                pending["fb"] = 0
                delayed[:] = [d for d in delayed if d[1] != "fb"]
            else:
                lat = sim.lat20 + (sim.n_ratio() - 20)
                sim.fb_next = sim.phase + lat
        elif name == "gate_en":
            if sim.o["gate_rst"]:
                return
            sim.closed_to = 0 if v else 1
            f = sim.f_now
            sim.closed_at = t + CLOSED_CYCLES / f if f > 0 else math.inf
        elif name == "gate_rst" and v:
            sim.closed_to, sim.closed_at = 1, t
        elif name == "band":
            sim.f_now = sim.ring.freq(v, sim.an.vreg)
        elif name == "pre" and v == 0 and case.get("ring_fixed_after_cal") is not None:
            sim.ring.fixed = float(case["ring_fixed_after_cal"])
            sim.f_now = sim.ring.freq(sim.o["band"], sim.an.vreg)
        elif name == "cp_en" and v == 0:
            sim.tr["kill"].append(t)
        elif name == "locked" and v == 1:
            # actions timed from the k-th lock flag (after_lock: the first)
            stop_set.append(t)
            k = len(stop_set) - 1
            plan = case.get("on_lock") or ([case.get("after_lock", [])])
            todo = plan[k] if k < len(plan) else []
            if k == 0 and skew_on:
                skew_at.extend(sorted((t + float(a), float(m)) for a, m in case["fb_skew"]))
            if k == 0 and case.get("stop_after_lock") is not None:
                sim.actions.append((t + float(case["stop_after_lock"]), "ref_stop"))
            for a in todo:
                if a[1] == "write":
                    sim.writes.append((t + float(a[0]), a[2], a[3]))
                    sim.writes.sort()
                else:
                    sim.actions.append((t + float(a[0]),) + tuple(a[1:]))
            sim.actions.sort(key=lambda a: a[0])
            if k == 0 and case.get("end_after_lock") is not None:
                t_end_box[0] = min(t_end_box[0], t + float(case["end_after_lock"]))

    def on_change(name, v):
        """after_output: actions timed from the k-th change of an output to a value (None: any)."""
        seen = out_seen.setdefault(name, {})
        for i, (nm, val, k, todo) in enumerate(case.get("after_output", [])):
            if nm != name or (val is not None and val != v):
                continue
            seen[i] = seen.get(i, -1) + 1
            if seen[i] == k:
                for a in todo:
                    sim.actions.append((sim.t + float(a[0]),) + tuple(a[1:]))
                sim.actions.sort(key=lambda a: a[0])

    pending = {}   # pin -> value to write at the current time
    sim.pins = pending
    skew_on = bool(case.get("fb_skew"))
    delayed = []   # fb_skew: (time, pin, value) written later than the model's edge
    skew_at = []   # fb_skew: (absolute start, mean), set at the first lock flag
    skew_rng = random.Random(int(case.get("seed", 1)) + 7919)
    sim.tr["skew"] = []
    stop_set = []
    out_seen = {}
    sim.o.setdefault("cal_error", 0)
    sim.tr["reads"] = []
    read_due = []              # bus reads waiting for the next bus clock rise: address
    clean = [0, False]         # REF periods with neither UPL nor DNL rising (stop_at_clean), stopped
    stop_clean = case.get("stop_at_clean")

    async def settle_to(t):
        """Move the simulator to time t (s since the case's start), writing pending pins there."""
        tps = int(round(t * 1e12))
        if tps <= now[0]:
            tps = now[0] + 1
        await Timer(tps - now[0], unit="ps")
        now[0] = tps
        for pin, val in pending.items():
            getattr(dut, pin).value = val
        pending.clear()

    # ---- reset: every input driven from the start (leaving a previous case's read-only phase first)
    await Timer(1, unit="ps")
    for pin, val in dict(rst_n=0, ref_clk=0, fb=0, ck4=0, dn=0, upl=0, dnl=0, closed=1, bus_clk=0, bus_we=0,
                         bus_addr=0, bus_wdata=0).items():
        getattr(dut, pin).value = val
    await Timer(1, unit="ps")
    now[0] = 1
    await Timer(RESET_RELEASE * 0.5e12, unit="ps")
    now[0] += int(RESET_RELEASE * 0.5e12)
    await ReadOnly()
    sim.t = now[0] * 1e-12
    read(ALL_OUTPUTS)                           # during reset: any x or z is listed in the trace
    rst_released = False

    while True:
        # ---- the next event
        cands = [(sim.ref_next_rise if sim.ref_running and sim.ref_next_rise is not None else math.inf, "ref_rise"),
                 (sim.ref_next_fall if sim.ref_next_fall is not None else math.inf, "ref_fall"),
                 (sim.bus_next, "bus"),
                 sim.pfd_next(),
                 (sim.closed_at if sim.closed_at is not None else math.inf, "closed"),
                 (sim.actions[0][0] if sim.actions else math.inf, "action"),
                 (delayed[0][0] if delayed else math.inf, "pin"),
                 (RESET_RELEASE if not rst_released else math.inf, "rst"),
                 (t_end_box[0], "end")]
        t_time, kind = min(cands, key=lambda c: c[0])
        # ring-phase events: CK/4 toggles and FB edges
        ph_target, ph_kind = sim.ck4_next, "ck4"
        if sim.fb_next is not None and not sim.fb_stalled and sim.fb_next < ph_target:
            ph_target, ph_kind = sim.fb_next, "fb_rise"
        if sim.fb_fall is not None and not sim.fb_stalled and sim.fb_fall < ph_target:
            ph_target, ph_kind = sim.fb_fall, "fb_fall"
        t_phase = sim.time_to_phase(ph_target)
        if t_phase < t_time:
            t_ev, kind = t_phase, ph_kind
        else:
            t_ev = t_time
        sim.advance_to(t_ev)
        if kind in ("ck4", "fb_rise", "fb_fall"):
            sim.phase = max(sim.phase, ph_target)
        if kind == "end":
            break
        clocked = None
        # ---- the event
        if kind == "rst":
            rst_released = True
            pending["rst_n"] = 1
            clocked = ALL_OUTPUTS
        elif kind == "pin":
            _, pin, val = delayed.pop(0)
            pending[pin] = val
            if pin == "ref_clk" and val == 1:
                clocked = OUTPUTS_REF
        elif kind == "ref_rise":
            sim.ref_level = 1
            if skew_on:
                delayed.append((sim.t + FB_SKEW_BASE, "ref_clk", 1))
                delayed.sort()
            else:
                pending["ref_clk"] = 1
            sim.tr["ref"].append(sim.t)
            sim.tr["vsamp"].append((sim.t, sim.an.vctrl(), sim.f_now))
            sim.pfd_edge("up", sim.t)
            jit = sim.rng.gauss(0.0, sim.jitter) if sim.jitter else 0.0
            sim.ref_next_fall = sim.t + sim.t_ref / 2
            sim.ref_next_rise = sim.t + sim.t_ref + jit
            clocked = None if skew_on else OUTPUTS_REF
        elif kind == "ref_fall":
            sim.ref_level = 0
            if skew_on:
                delayed.append((sim.t + FB_SKEW_BASE, "ref_clk", 0))
                delayed.sort()
            else:
                pending["ref_clk"] = 0
            sim.ref_next_fall = None
        elif kind == "bus":
            if sim.bus_level == 0:
                sim.bus_level = 1
                pending["bus_clk"] = 1
            else:
                sim.bus_level = 0
                pending["bus_clk"] = 0
                if sim.writes and sim.writes[0][0] <= sim.t:
                    _, addr, data = sim.writes.pop(0)
                    pending.update(bus_we=1, bus_addr=addr, bus_wdata=data)
                    sim.tr["notes"].append((sim.t, f"write {addr} {data}"))
                    sim.bus_we_on = True
                elif sim.bus_we_on:
                    pending.update(bus_we=0)
                    sim.bus_we_on = False
            sim.bus_next = sim.t + BUS_PERIOD / 2
            if sim.bus_level:
                clocked = ["ratio_error"]
        elif kind == "set_up":
            sim.pfd_set("up", sim.t)
        elif kind == "set_dn":
            sim.pfd_set("dn", sim.t)
        elif kind == "reset":
            sim.up = sim.dn = 0
            sim.up_cut = sim.dn_cut = False
            sim.up_alone = sim.dn_alone = None
            sim.pfd_reset_at = None
            pending["dn"] = 0
            if sim.upl:
                sim.upl = 0
                pending["upl"] = 0
            if sim.dnl:
                sim.dnl = 0
                pending["dnl"] = 0
        elif kind == "upl":
            sim.upl = 1
            pending["upl"] = 1
        elif kind == "dnl":
            sim.dnl = 1
            pending["dnl"] = 1
        elif kind == "cut_up":
            sim.up_cut = True
        elif kind == "cut_dn":
            sim.dn_cut = True
        elif kind == "closed":
            sim.closed = sim.closed_to
            sim.closed_at = None
            pending["closed"] = sim.closed
            sim.tr["closed"].append((sim.t, sim.closed))
        elif kind == "ck4":
            sim.ck4_level ^= 1
            pending["ck4"] = sim.ck4_level
            sim.ck4_next += 2.0
            if sim.ck4_level:
                clocked = OUTPUTS_RING
                if sim.trace_ck4:
                    sim.tr["ck4"].append(sim.t)
        elif kind == "fb_rise":
            sim.fb_level = 1
            if skew_on:
                seg = [m for t0, m in skew_at if t0 <= sim.t]
                extra = seg[-1] + skew_rng.gauss(0.0, float(case.get("fb_skew_rms", 0.0))) if seg else 0.0
                if seg:
                    sim.tr["skew"].append((sim.t, extra))
                delayed.append((sim.t + FB_SKEW_BASE + extra, "fb", 1))
                delayed.sort()
            else:
                pending["fb"] = 1
            sim.tr["fb"].append(sim.t)
            sim.tr["fsamp"].append((sim.t, sim.f_now))
            n_in = sim.n_ratio() + sim.fb_extra
            sim.fb_fall = sim.fb_next + n_in / 2
            sim.fb_next = sim.fb_next + n_in
            sim.pfd_edge("dn", sim.t)
        elif kind == "fb_fall":
            sim.fb_level = 0
            if skew_on:
                delayed.append((sim.t + FB_SKEW_BASE, "fb", 0))
                delayed.sort()
            else:
                pending["fb"] = 0
            sim.fb_fall = None
        elif kind == "action":
            _, what, *args = sim.actions.pop(0)
            sim.tr["notes"].append((sim.t, what))
            if what == "ref_stop":
                sim.ref_running = False
            elif what == "ref_start":
                sim.ref_running = True
                if sim.ref_level:
                    sim.ref_next_fall = sim.t
                    sim.ref_next_rise = sim.t + sim.t_ref / 2
                else:
                    sim.ref_next_rise = sim.t
            elif what == "fb_stall":
                sim.fb_stalled = True
            elif what == "fb_miscount":
                sim.fb_extra = int(args[0])
            elif what == "ring_fixed":
                sim.ring.fixed = args[0]
                sim.f_now = sim.ring.freq(sim.o["band"], sim.an.vreg)
            elif what == "pump_scale":
                sim.pump_scale = float(args[0])
            elif what == "leak":
                sim.leak = float(args[0])
            elif what == "read":
                pending["bus_addr"] = int(args[0])
                read_due.append(int(args[0]))
            elif what == "skip":
                # jump over a stretch with REF stopped: filter solved exactly, no ring-side edge (see above)
                dur = float(args[0])
                sim.an.advance(dur, sim.current(), sim.o["pre"], sim.vpre_now())
                sim.t += dur
                sim.f_now = sim.ring.freq(sim.o["band"], sim.an.vreg)
                sim.bus_next = sim.t + BUS_PERIOD / 2
                if sim.pfd_reset_at is not None:
                    sim.pfd_reset_at = sim.t
                if sim.up_set_at is not None:
                    sim.up_set_at = sim.t
                if sim.dn_set_at is not None:
                    sim.dn_set_at = sim.t
                sim.tr["fsamp"].append((sim.t, sim.f_now))
                sim.tr["notes"].append((sim.t, f"skip end vctrl={sim.an.vctrl():.4f} f={sim.f_now:.4g}"))
        # ---- the case's own bookkeeping: the lock detector's clean run, a loss timed against it
        if pending.get("upl") == 1 or pending.get("dnl") == 1:
            clean[0] = 0
        if kind == "ref_rise":
            clean[0] += 1
            if (stop_clean and not clean[1] and clean[0] == int(stop_clean[0]) and sim.o["cp_en"]
                    and not sim.o["locked"]):
                clean[1] = True
                sim.ref_running = False
                sim.tr["notes"].append((sim.t, "ref_stop"))
                sim.actions.append((sim.t + float(stop_clean[1]), "ref_start"))
                sim.actions.sort(key=lambda a: a[0])
        await settle_to(sim.t)
        if kind == "bus" and sim.bus_level and read_due:
            await ReadOnly()
            sim.tr["reads"].append((sim.t, read_due.pop(0), bit("bus_rdata")))
            if clocked:
                read(clocked)
        elif clocked:
            await ReadOnly()
            read(clocked)
    await Timer(1, unit="ps")
    await ReadOnly()
    t_end = t_end_box[0]
    read(ALL_OUTPUTS)
    tr = sim.tr
    tr["final"] = dict(sim.o)
    tr["final_vctrl"] = sim.an.vctrl()
    tr["final_f"] = sim.f_now
    tr["t_end"] = t_end
    tr["t0_ps"] = t0_ps
    return tr


# ---- analysis of a trace
def changes(tr, name):
    return [(t, v) for t, nm, v in tr["out"] if nm == name]


def first_rise(tr, name, after=0.0):
    for t, v in changes(tr, name):
        if t >= after and v == 1:
            return t
    return None


def phase_errors(tr, t_from, t_to=math.inf):
    """(t, FB rise - nearest REF rise) in seconds for each FB rise in [t_from, t_to)."""
    ref = np.array(tr["ref"])
    out = []
    if ref.size == 0:
        return out
    for t in tr["fb"]:
        if t_from <= t < t_to:
            k = int(np.argmin(np.abs(ref - t)))
            out.append((t, t - ref[k]))
    return out


def lock_figures(tr, t_start=RESET_RELEASE):
    """lock_us (from t_start to the locked flag), the phase error's largest magnitude from then on to the
    trace's end (phase_err_max_ps_after_lock) and its last value (phase_err_end_ps, signed: FB - REF)."""
    t_lock = first_rise(tr, "locked", t_start)
    res = dict(locked=t_lock is not None, lock_us=math.nan, phase_err_max_ps_after_lock=math.nan,
               phase_err_end_ps=math.nan)
    if t_lock is None:
        return res
    res["lock_us"] = (t_lock - t_start) * 1e6
    pe = phase_errors(tr, t_lock)
    if pe:
        res["phase_err_max_ps_after_lock"] = max(abs(e) for _, e in pe) * 1e12
        res["phase_err_end_ps"] = pe[-1][1] * 1e12
    res["t_lock"] = t_lock
    return res


# ---- running cases in Icarus through cocotb
def build(workdir, sources=None, defines=None, includes=None):
    """Build the Icarus model of ctrl: the RTL, or the given sources (the flow bench's gate-level
    netlist with the kit's cell models), with optional defines and include folders."""
    from cocotb_tools.runner import get_runner
    runner = get_runner("icarus")
    runner.build(sources=sources or [ROOT / "logic" / "rtl" / f for f in RTL_FILES], hdl_toplevel="ctrl",
                 defines=defines or {}, includes=includes or [],
                 build_dir=str(workdir / "sim_build"), timescale=("1ns", "1ps"), always=True,
                 log_file=str(workdir / "build.log"))
    return runner


def run_job(fig, cases, workdir, sources=None, defines=None, includes=None):
    """Run the cases (each a dict with t_end, actions, ...) in one Icarus run; returns their traces.
    sources, defines, includes: as build's (default: the RTL).
    Raises RuntimeError if the simulator does not run or a case does not finish."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    job = workdir / "job.json"
    result = workdir / "result.jsonl"
    if result.exists():
        result.unlink()
    job.write_text(json.dumps(dict(fig=fig, cases=cases, result=str(result))))
    runner = build(workdir, sources, defines, includes)
    for p in (str(ROOT / "logic"), str(HERE)):   # the runner passes sys.path on as PYTHONPATH
        if p not in sys.path:
            sys.path.insert(0, p)
    env = {"EVENT_JOB": str(job)}
    runner.test(test_module="test_ctrl", testcase="job", hdl_toplevel="ctrl", build_dir=str(workdir / "sim_build"),
                test_dir=str(workdir), extra_env=env, log_file=str(workdir / "sim.log"),
                results_xml=str(workdir / "results.xml"))
    if not result.exists():
        raise RuntimeError(f"the event model's simulation gave no result; see {workdir / 'sim.log'}")
    data = [json.loads(line) for line in result.read_text().splitlines() if line.strip()]
    if len(data) != len(cases):
        raise RuntimeError(f"the event model ran {len(data)} of {len(cases)} cases; see {workdir / 'sim.log'}")
    return data


def _fig_json(fig):
    out = dict(fig)
    out["band_curves"] = [[(float(a), float(b)) for a, b in c] for c in fig["band_curves"]]
    out["icp"] = [float(x) for x in fig["icp"]]
    out["vpre"] = [float(x) for x in fig["vpre"]]
    out["window"] = [float(x) for x in fig["window"]]
    lim = out.get("limit_ns")
    if lim is not None:
        out["limit_ns"] = [float(x) for x in lim] if isinstance(lim, (list, tuple)) else float(lim)
    for k in ("f_ref", "vdd", "r", "c1", "c2", "f_reg", "leak_a", "div_latency", "t_rst_ns",
              "kpd_ratio", "offset_ps"):
        if out.get(k) is not None:
            out[k] = float(out[k])
    for k in ("pfd_delay_ns", "long_ns"):
        if out.get(k) is not None:
            out[k] = [float(x) for x in out[k]]
    return out


def _code_of(n):
    if n not in (16, 18, 20):
        raise ValueError("N must be 16, 18 or 20")
    return (n - 16) // 2


def lock_case(n, seed=1, t_end=40e-6):
    """Reset released, the ratio written (if not the reset value), run to t_end."""
    code = _code_of(n)
    actions = [] if code == rules.RESET_N else [(RESET_RELEASE + 0.2e-6, "write", 0, code)]
    return dict(name=f"lock_N{n}", seed=seed, t_end=t_end, actions=actions)


def run_lock(fig, n=20, seed=1, workdir=Path("event_lock")):
    """Lock from reset release through the band search (the controller's RTL) to the lock flag."""
    tr = run_job(_fig_json(fig), [lock_case(n, seed)], workdir)[0]
    res = lock_figures(tr)
    res.update(band=tr["final"]["band"], ic=tr["final"]["ic"], n=n,
               vctrl_final=tr["final_vctrl"], f_final=tr["final_f"])
    return res


def run_hold(fig, n=20, seed=1, workdir=Path("event_hold"), hold_s=10e-6, after_lock_s=2e-6):
    """From lock, REF stopped (after_lock_s after the lock flag), with the RTL's fast path and the
    limiter acting; the figures of hold_figures over hold_s after the last REF edge."""
    case = lock_case(n, seed, t_end=60e-6)
    case["stop_after_lock"] = after_lock_s
    case["end_after_lock"] = after_lock_s + hold_s + 0.3e-6
    case["trace_ck4"] = True
    tr = run_job(_fig_json(fig), [case], workdir)[0]
    return hold_figures(tr, n, float(fig["f_ref"]), hold_s)


def ck4_deviation(tr, f_lock, t_from, t_to):
    """(t, deviation) for each whole CK/4 period inside [t_from, t_to]: the ring's frequency averaged
    over the period (4 ring cycles over its length) less f_lock, over f_lock."""
    ck = np.array(tr["ck4"])
    ck = ck[(ck >= t_from) & (ck <= t_to)]
    if ck.size < 2:
        return np.array([]), np.array([])
    f = 4.0 / np.diff(ck)
    return ck[1:], (f - f_lock) / f_lock


def hold_figures(tr, n, f_ref, hold_s=10e-6, kick_s=300e-9):
    """The hold after the last REF edge, from the locked frequency N * f_ref, averaged over each CK/4
    period, so the last pulse's kick counts wherever it falls:
      drift_pct      the largest |deviation| over hold_s (the specification's hold_drift);
      drift_end_pct  the deviation of the last whole CK/4 period within hold_s (the settled drift);
      kick_pct       the largest |deviation| over the first kick_s (the last pulse's kick);
      refloss_periods, cut_ns: ref_lost and cp_en's cut after the last REF edge.
    nan where the trace does not reach t_last + 0.99 hold_s (or no REF stop)."""
    nan = dict(drift_pct=math.nan, drift_end_pct=math.nan, kick_pct=math.nan, locked=False)
    stops = [t for t, what in tr["notes"] if what == "ref_stop"]
    if not stops:
        return nan
    t_stop = stops[0]
    t_last = max(t for t in tr["ref"] if t <= t_stop)
    f_lock = n * f_ref
    t, dev = ck4_deviation(tr, f_lock, t_last, t_last + hold_s)
    if dev.size == 0 or t[-1] < t_last + 0.99 * hold_s:
        return dict(nan, locked=True, t_last_ref=t_last)
    first = t <= t_last + kick_s
    return dict(drift_pct=float(np.max(np.abs(dev))) * 100, drift_end_pct=float(dev[-1]) * 100,
                kick_pct=float(np.max(np.abs(dev[first]))) * 100 if first.any() else math.nan,
                t_last_ref=t_last, locked=True,
                refloss_periods=_refloss_periods(tr, t_last, 1 / f_ref), cut_ns=_cut_ns(tr, t_last))


def _refloss_periods(tr, t_last, t_ref):
    t = first_rise(tr, "ref_lost", t_last)
    return math.nan if t is None else (t - t_last) / t_ref


def _cut_ns(tr, t_last):
    t = [k for k in tr["kill"] if k >= t_last]
    return math.nan if not t else (t[0] - t_last) * 1e9
