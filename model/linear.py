"""The linear loop of unaring: open-loop gain, crossover and phase margin, and the closed loop's
response to a reference phase step.

Parameters, one dict p (shared by the model bench and the loop bench):
    icp   pump current (A)                     kvco  the chosen band's gain (Hz/V)
    n     divide ratio                         r, c1, c2  the filter (Ohm, F): R in series with C1, C2 across
    f_ref reference frequency (Hz)             f_reg the regulator's closed-loop pole (Hz), or None
    kpd   optional: the PFD + pump's charge per unit of REF-FB time near lock (C/s, measured); where it is
          given it stands for Icp in every gain below (Icp for an ideal PFD and pump)

Phase is in cycles and Kvco in Hz/V, so the PFD gain Icp/(2 pi) and the oscillator's 2 pi Kvco / s
meet as Icp * Kvco / s:

    Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)))          the filter's impedance
    G(s) = Icp Z(s) Kvco / (N s) * exp(-s / (2 f_ref)) / (1 + s / (2 pi f_reg))

exp(-s T/2) is the PFD's sampling delay (half a reference period) and the last factor the
regulator's pole between VCTRL and VREG. FB's phase follows REF's as H(s) = G / (1 + G).

The sampled loop (phase_step_sampled): the PFD compares REF and FB once a REF period T = 1/f_ref.
At REF edge k the PFD + pump put the charge
    Q_k = Kpd * e_k,   e_k = (FB edge k) - (REF edge k)   (seconds; e_k < 0 when FB leads: DN)
onto VCTRL as a short pulse (Kpd in C/s, p["kpd"], measured; Kpd = Icp for an ideal PFD and pump). A
short pulse lands on C2 alone (R holds C1 off): VCTRL jumps by Q_k / C2. Between edges nothing is
injected and the state x = (V_C1, V_CTRL, V_REG, phi) obeys x' = A x, solved exactly as
x(t) = expm(A (t - kT)) x(kT+):
    C1 dV_C1/dt   = (V_CTRL - V_C1) / R
    C2 dV_CTRL/dt = -(V_CTRL - V_C1) / R
    dV_REG/dt     = 2 pi f_reg (V_CTRL - V_REG)          (V_REG = V_CTRL where f_reg is None)
    dphi/dt       = Kvco V_REG                           (the ring's phase, output cycles)
FB's edges come when the divided phase (f0 t + phi) / N crosses a whole number, f0 = N f_ref, so FB's
edge displacement is d = -phi / f0 and e_k = d(kT) - step for a REF step of `step` from edge 0 on.

Sign of a step (phase_step): step_s > 0 delays every REF edge from t = 0 on by step_s. FB's edges then
follow (fb_shift_s rises toward +step_s), the pump first pulls VCTRL down (DN pulses: FB leads), and
the type-II loop brings VCTRL back to where it was (dvctrl_v returns to 0).
"""

import math

import numpy as np
from scipy import linalg, optimize, signal

PADE_ORDER = 4            # the sampling delay as a rational function for the time-domain step


def pd_gain(p):
    """The PFD + pump's charge per second of phase error (C/s): Kpd where measured, else Icp."""
    return p["kpd"] if p.get("kpd") is not None else p["icp"]


def impedance(s, p):
    """Z(s) of the filter: R + 1/(s C1) in parallel with 1/(s C2)."""
    r, c1, c2 = p["r"], p["c1"], p["c2"]
    return (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))


def regulator(s, p):
    """The regulator's closed-loop pole from VCTRL to VREG (1 where f_reg is None)."""
    return 1.0 if p.get("f_reg") is None else 1 / (1 + s / (2 * math.pi * p["f_reg"]))


def open_loop(f_hz, p):
    """G(j 2 pi f), complex; f_hz a number or an array."""
    s = 2j * math.pi * np.asarray(f_hz, dtype=float)
    return pd_gain(p) * impedance(s, p) * p["kvco"] / (p["n"] * s) * np.exp(-s / (2 * p["f_ref"])) * regulator(s, p)


def closed_loop(f_hz, p):
    """H = G / (1 + G): FB's phase over REF's (the output's over REF's, divided by N)."""
    g = open_loop(f_hz, p)
    return g / (1 + g)


def error_transfer(f_hz, p):
    """1 / (1 + G): how much of the oscillator's own phase reaches the output."""
    return 1 / (1 + open_loop(f_hz, p))


def crossover(p):
    """(fc in Hz where |G| = 1, phase margin in degrees = 180 + arg G(fc))."""
    def excess(log_f):
        return math.log(abs(open_loop(math.exp(log_f), p)))
    lo, hi = math.log(1e3), math.log(1e9)
    if excess(lo) < 0 or excess(hi) > 0:
        raise ValueError(f"|G| does not cross 1 between 1 kHz and 1 GHz: {p}")
    fc = math.exp(optimize.brentq(excess, lo, hi, xtol=1e-10))
    margin = 180 + math.degrees(np.angle(open_loop(fc, p)))
    return fc, margin


def _delay_pade(delay, order=PADE_ORDER):
    """exp(-s delay) as num(s)/den(s) (numpy poly1d, s in rad/s): the diagonal Pade approximant."""
    c = [math.factorial(2 * order - k) * math.factorial(order) / (math.factorial(2 * order) * math.factorial(k) * math.factorial(order - k))
         for k in range(order + 1)]
    num = np.poly1d([c[k] * (-delay) ** k for k in range(order, -1, -1)])
    den = np.poly1d([c[k] * delay ** k for k in range(order, -1, -1)])
    return num, den


def _loop_polynomials(p, unit):
    """The loop as polynomials in u = s * unit (time in units of `unit` seconds): (K, numerator of G
    without K, denominator of G), so that G = K * ng / dg."""
    r, c1, c2 = p["r"], p["c1"], p["c2"]
    tau_z = r * c1 / unit
    tau_p = r * c1 * c2 / (c1 + c2) / unit
    k = pd_gain(p) * p["kvco"] / (p["n"] * (c1 + c2)) * unit ** 2
    delay_num, delay_den = _delay_pade(1 / (2 * p["f_ref"]) / unit)
    reg = np.poly1d([1.0]) if p.get("f_reg") is None else np.poly1d([1 / (2 * math.pi * p["f_reg"] * unit), 1.0])
    ng = np.poly1d([tau_z, 1.0]) * delay_num
    dg = np.poly1d([1.0, 0.0, 0.0]) * np.poly1d([tau_p, 1.0]) * delay_den * reg
    return k, ng, dg, reg


def phase_step(t_s, p, step_s):
    """The closed loop's answer to a REF phase step of step_s seconds at t = 0 (step_s > 0 delays REF):
    (fb_shift_s, dvctrl_v), arrays over t_s: FB's edge displacement in seconds and VCTRL's change.

        fb_shift(s)  = H(s) * step
        dvctrl(s)    = -Icp f_ref Z(s) exp(-sT/2) / (1 + G(s)) * step
                     = -Icp f_ref / (C1 + C2) * (1 + s R C1) s (1 + s/w_reg) D_num / (dg + K ng) * step
    with the sampling delay as its Pade approximant D_num / D_den (order PADE_ORDER)."""
    unit = 1e-6                                   # time in microseconds keeps the polynomials well scaled
    t_u = np.asarray(t_s, dtype=float) / unit
    k, ng, dg, reg = _loop_polynomials(p, unit)
    char = dg + k * ng                            # 1 + G = char / dg
    fb = signal.lti((k * ng).coeffs, char.coeffs)
    r, c1 = p["r"], p["c1"]
    delay_num, _ = _delay_pade(1 / (2 * p["f_ref"]) / unit)
    vnum = np.poly1d([r * c1 / unit, 1.0]) * np.poly1d([1.0, 0.0]) * reg * delay_num
    gain_v = -pd_gain(p) * p["f_ref"] * unit / (c1 + p["c2"])     # V per second of step, with s in 1/us
    vc = signal.lti((gain_v * vnum).coeffs, char.coeffs)
    _, fb_shift = signal.step(fb, T=t_u)
    _, dvctrl = signal.step(vc, T=t_u)
    return fb_shift * step_s, dvctrl * step_s


def _sampled_matrix(p):
    """A of x' = A x between REF edges, x = (V_C1, V_CTRL, V_REG, phi) (deviations from lock)."""
    r, c1, c2, kvco = p["r"], p["c1"], p["c2"], p["kvco"]
    w_reg = None if p.get("f_reg") is None else 2 * math.pi * p["f_reg"]
    a = np.zeros((4, 4))
    a[0, 0], a[0, 1] = -1 / (r * c1), 1 / (r * c1)
    a[1, 0], a[1, 1] = 1 / (r * c2), -1 / (r * c2)
    if w_reg is None:                         # no pole: the ring integrates V_CTRL itself (V_REG's row unused)
        a[3, 1] = kvco
    else:
        a[2, 1], a[2, 2] = w_reg, -w_reg
        a[3, 2] = kvco
    return a


def phase_step_sampled(t_s, p, step_s):
    """The sampled loop's answer to a REF phase step of step_s seconds from REF edge 0 at t = 0 (step_s > 0
    delays REF): (fb_shift_s, dvctrl_v), arrays over t_s >= 0. fb_shift_s is -phi(t) / f0, which at
    t = k / f_ref is FB edge k's displacement; dvctrl_v is VCTRL's change (after edge k's charge for
    t >= k / f_ref). The charge a REF edge gives is pd_gain(p) (Kpd, else Icp) times the phase error."""
    t = np.asarray(t_s, dtype=float)
    if np.any(t < 0):
        raise ValueError("phase_step_sampled: times before the step")
    period = 1 / p["f_ref"]
    f0 = p["n"] * p["f_ref"]
    kpd = pd_gain(p)
    a = _sampled_matrix(p)
    hop = linalg.expm(a * period)             # one REF period without charge
    edges = int(np.floor(np.max(t) * p["f_ref"])) + 1 if t.size else 0
    after = np.zeros((edges, 4))              # the state just after each edge's charge
    x = np.zeros(4)
    for k in range(edges):
        error = -x[3] / f0 - step_s           # e_k = d(kT) - step
        x = x.copy()
        x[1] += kpd * error / p["c2"]         # the pulse's charge onto C2
        after[k] = x
        x = hop @ x
    fb = np.empty(t.shape)
    dv = np.empty(t.shape)
    for i, ti in enumerate(t.flat):
        k = min(int(np.floor(ti * p["f_ref"] + 1e-9)), edges - 1)
        xi = linalg.expm(a * (ti - k * period)) @ after[k]
        fb.flat[i] = -xi[3] / f0
        dv.flat[i] = xi[1]
    return fb, dv


if __name__ == "__main__":
    # The tt design point, for a look: Icp 40 uA, Kvco 2 GHz/V, N = 20, the filter's design values.
    p = dict(icp=40e-6, kvco=2e9, n=20, r=2.58e3, c1=131e-12, c2=5.45e-12, f_ref=50e6, f_reg=60e6)
    fc, pm = crossover(p)
    print(f"fc_mhz = {fc / 1e6:.3f}")
    print(f"phase_margin_deg = {pm:.2f}")
    t = np.linspace(0, 3e-6, 7)
    fb, dv = phase_step(t, p, 100e-12)
    for a, b, c in zip(t, fb, dv):
        print(f"t = {a * 1e6:.2f} us  fb_shift = {b * 1e12:7.2f} ps  dvctrl = {c * 1e3:8.4f} mV")
    edges = np.arange(9) / p["f_ref"]
    fb_s, _ = phase_step_sampled(edges, p, 100e-12)
    print("sampled loop, FB edges 0..8 (ps):", " ".join(f"{x * 1e12:.1f}" for x in fb_s))
