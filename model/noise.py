"""Phase noise by source at the output, closed loop, as excess-time spectra S_x(f) (s^2/Hz, one-sided).

A source's edge displacement x(t) (seconds) reaches the output through the loop:
    sources inside the oscillator (ring, regulator and bias, filter resistor):  E(s) = 1 / (1 + G(s))
    sources at the PFD's input (reference, divider and PFD, pump):            H(s) = G(s) / (1 + G(s))
    sources after the loop (restorer, gate and buffer):                         1
with G(s) of model/linear.py. Carrier phase is S_phi = (2 pi f0)^2 S_x and L(f) = S_phi / 2.

Ring (impulse sensitivity, Hajimiri and Lee's model in time units): a charge q into a ring node at
phase phi of that node's cycle moves every later edge by h(phi) q seconds (h from the charge kicks).
A device's drain noise current, held at the cycle's bias point tau, has the one-sided spectrum
A(tau)/f + B(tau) (.noise). Then
    white:    S_x(f) = sum_devices < h(tau)^2 B(tau) > / (2 pi f)^2
    flicker:  S_x(f) = sum_devices < h(tau) sqrt(A(tau)) >^2 / (f (2 pi f)^2)
where < > averages over one cycle. Tuning noise v at VREG (regulator, bias: .noise at VREG) or at VCTRL
(the filter's resistor: .noise of the filter driven by an open current source, through the regulator's
pole) moves the frequency by Kvco v:
    S_x(f) = Kvco^2 S_v(f) / ((2 pi f)^2 f0^2).
The pump's noise current, on for t_on of each REF period (the PFD's reset pulse), is a REF time error
x = i / (Kpd f_ref): S_x = (d B + d^2 A / f) / (Kpd f_ref)^2 with d = t_on f_ref (Kpd: the PFD + pump's
measured charge per unit of phase, linear.pd_gain; Icp where not measured).
Reference: L = -150 dBc/Hz at 50 MHz, S_x = 2 * 10^(L/10) / (2 pi f_ref)^2.
Edge chains (divider and PFD; restorer, gate and buffer) are white per edge with rms sigma, sampled once
a period T: S_x = 2 sigma^2 T. Their sigma is an estimate, not a simulation of those cells: the ring's
own white jitter per inverter delay (from the ISF and .noise above) times the chain's count of gate
delays (EDGE_GATES).
"""

import math

import numpy as np

import linear

REF_FLOOR_DBC = -150.0        # the reference's phase noise floor at 50 MHz (architecture page: Budgets)
F_LO, F_HI = 10e3, 25e6       # the integration band of the jitter row
EDGE_GATES = {"divider_pfd": 8, "gate_buffer": 12}   # gate delays: divider's retimed output + PFD flop,
                                                     # NAND and pump driver; restorer + gate + buffer


def frequencies():
    return np.logspace(math.log10(F_LO), math.log10(F_HI), 400)


def ring_coefficients(h_phase, h_value, samples):
    """samples: list over bias points tau of {device: (phase of its node at tau, A, B)}.
    Returns (white <h^2 B> summed over devices, flicker sum over devices of <h sqrt(A)>^2)."""
    order = np.argsort(h_phase)
    ph, hv = h_phase[order], h_value[order]
    def h(phase):
        return np.interp(phase, ph, hv, period=1.0)
    devices = samples[0].keys()
    white = 0.0
    flicker = 0.0
    for dev in devices:
        phase = np.array([s[dev][0] for s in samples])
        a = np.array([s[dev][1] for s in samples])
        b = np.array([s[dev][2] for s in samples])
        white += float(np.mean(h(phase) ** 2 * b))
        flicker += float(np.mean(h(phase) * np.sqrt(a))) ** 2
    return white, flicker


def by_source(p, f0, ring_white, ring_flicker, s_vreg, s_vctrl, kvreg, pump_ab, t_on, sigma_stage, f=None):
    """Closed-loop S_x(f) of every source: dict name -> array over f (s^2/Hz)."""
    f = frequencies() if f is None else f
    s = 2j * math.pi * f
    e2 = np.abs(linear.error_transfer(f, p)) ** 2
    h2 = np.abs(linear.closed_loop(f, p)) ** 2
    w2 = (2 * math.pi * f) ** 2
    kvco = p["kvco"]
    out = {}
    out["ring_white"] = ring_white / w2 * e2
    out["ring_flicker"] = ring_flicker / (f * w2) * e2
    out["regulator_bias"] = kvreg ** 2 * s_vreg(f) / (w2 * f0 ** 2) * e2
    out["filter_resistor"] = kvco ** 2 * np.abs(linear.regulator(s, p)) ** 2 * s_vctrl(f) / (w2 * f0 ** 2) * e2
    a_cp, b_cp = pump_ab
    d = t_on * p["f_ref"]
    out["pump"] = (d * b_cp + d ** 2 * a_cp / f) / (linear.pd_gain(p) * p["f_ref"]) ** 2 * h2
    out["reference"] = 2 * 10 ** (REF_FLOOR_DBC / 10) / (2 * math.pi * p["f_ref"]) ** 2 * h2
    sigma_div = sigma_stage * math.sqrt(EDGE_GATES["divider_pfd"])
    out["divider_pfd"] = 2 * sigma_div ** 2 / p["f_ref"] * h2
    sigma_gate = sigma_stage * math.sqrt(EDGE_GATES["gate_buffer"])
    out["gate_buffer"] = 2 * sigma_gate ** 2 / f0 * np.ones_like(f)
    return f, out


def integrate(f, s_x):
    """rms seconds over the band."""
    return math.sqrt(float(np.trapezoid(s_x, f)))


def dbc(f0, s_x):
    """L(f) in dBc/Hz from an excess-time spectrum."""
    return 10 * np.log10((2 * math.pi * f0) ** 2 * s_x / 2)
