"""Chebyshev ladder prototype, its leapfrog state space, and the shifted-node pole model.

References: *Low-Voltage Wide-Dynamic Range CMOS Log Domain Filter Using Companding Technique*,
App. A.1 (leapfrog simulation of the RLC ladder); *Exact Design of All-MOS Log Filters*,
"Integrators" (exponential state space, tau = n Ut C / I_tun).

Frequencies are normalised to the ripple edge (1 rad/s) unless a function says otherwise.
"""
import math

import numpy as np


def g_values(order, ripple_db):
    """Element values g1..gN and the termination g(N+1) of the Chebyshev low-pass ladder
    (source resistance 1, ripple edge 1 rad/s), from the closed-form expressions."""
    if not isinstance(order, int) or order < 1:
        raise ValueError(f"order must be a whole number of at least 1, got {order!r}")
    if not ripple_db > 0:
        raise ValueError(f"ripple must be positive (dB), got {ripple_db!r}")
    beta = math.log(1.0 / math.tanh(ripple_db / (40.0 / math.log(10.0))))
    gamma = math.sinh(beta / (2 * order))
    a = [math.sin((2 * k - 1) * math.pi / (2 * order)) for k in range(1, order + 1)]
    b = [gamma ** 2 + math.sin(k * math.pi / order) ** 2 for k in range(1, order + 1)]
    g = [2 * a[0] / gamma]
    for k in range(1, order):
        g.append(4 * a[k - 1] * a[k] / (b[k - 1] * g[k - 1]))
    g_load = 1.0 if order % 2 else 1.0 / math.tanh(beta / 4) ** 2
    return g, g_load


def state_space(g, g_load, ripple_db):
    """Leapfrog state space of the ladder: dx/dt = A x + B u, y = C x (ripple edge 1 rad/s).
    x_k is the voltage of shunt capacitor k (k odd) or R times the current of series inductor
    k (k even). B is scaled so that the DC gain is 0 dB (odd order) or -ripple (even order,
    whose passband peaks at 0 dB); for odd order every state then equals the input at DC."""
    n = len(g)
    a = np.zeros((n, n))
    for k in range(n):
        if k > 0:
            a[k, k - 1] = 1.0 / g[k]
        if k < n - 1:
            a[k, k + 1] = -1.0 / g[k]
    a[0, 0] -= 1.0 / g[0]                 # source resistance
    a[n - 1, n - 1] -= 1.0 / (g[n - 1] * g_load)   # load
    b = np.zeros(n)
    b[0] = 1.0 / g[0]
    c = np.zeros(n)
    c[n - 1] = 1.0 if n % 2 else 1.0 / g_load
    dc = float(c @ np.linalg.solve(-a, b))
    target = 1.0 if n % 2 else 10 ** (-ripple_db / 20)
    b *= target / dc
    return a, b, c


def response(a, b, c, w, cap_scale=None, poles=None, pin=None, cpar=None, lead=None, a_of_s=None):
    """Complex gain y/u at angular frequencies w (array), with optional parasitics:
    cap_scale[k] multiplies state k's capacitor (row k of A and B divide by it);
    poles[j]: the pole (rad/s) of state j's shifted node, through which every other state and
    the output see state j; cpar[j]: that node's capacitance over C_j, which loads state j;
    pin: the pole of the input node; lead[k]: the time constant of a resistor in series with
    C_k, so that state k's node leads its capacitor by 1 + s lead[k]; a_of_s: a function of s
    that gives A at that frequency in place of a (a lagging coupling)."""
    n = len(b)
    s_all = 1j * np.asarray(w, dtype=float)
    cs = np.ones(n) if cap_scale is None else np.asarray(cap_scale, dtype=float)
    tau = np.zeros(n) if lead is None else np.asarray(lead, dtype=float)
    out = np.empty(len(s_all), dtype=complex)
    for i, s in enumerate(s_all):
        p = np.ones(n, dtype=complex) if poles is None else 1.0 / (1.0 + s / np.asarray(poles))
        load = np.zeros(n, dtype=complex) if cpar is None else np.asarray(cpar) * p
        a_s = a if a_of_s is None else a_of_s(s)
        m = np.diag(s * cs / (1.0 + s * tau) + s * load) - a_s * np.where(np.eye(n, dtype=bool), 1.0, p[np.newaxis, :])
        u = 1.0 if pin is None else 1.0 / (1.0 + s / pin)
        x = np.linalg.solve(m, b * u)
        out[i] = (c * p) @ x if poles is not None else c @ x
    return out


def negative_paths(a, transfer):
    """A function of s for response's a_of_s: every negative coupling between two states
    passes through transfer(s), the diagonal and the positive couplings do not."""
    neg = (a < 0) & ~np.eye(len(a), dtype=bool)

    def a_of_s(s):
        return np.where(neg, a * transfer(s), a)
    return a_of_s


def db(h):
    return 20 * np.log10(np.abs(h))


def shape_error(w, got_db, want_db, edge=1.0):
    """Worst |got - want| in dB from DC to the edge. The frequencies must reach the edge and
    every value must be finite: a sweep that stops short would hide the peak near it."""
    try:
        w, got, want = (np.asarray(x, dtype=float) for x in (w, got_db, want_db))
    except (TypeError, ValueError):
        raise ValueError("shape_error: frequencies and responses must be numbers") from None
    if w.ndim != 1 or got.shape != w.shape or want.shape != w.shape or len(w) == 0:
        raise ValueError("shape_error: frequencies and both responses must be lists of one length")
    if not (np.all(np.isfinite(w)) and np.all(np.isfinite(got)) and np.all(np.isfinite(want))):
        raise ValueError("shape_error: a frequency or a gain is not a finite number")
    if w.max() < edge * (1 - 1e-9):
        raise ValueError(f"shape_error: the frequencies stop at {w.max():g}, short of the edge {edge:g}")
    inside = w <= edge * (1 + 1e-9)
    return float(np.max(np.abs(got[inside] - want[inside])))


def predistort(a, b, c, poles, cpar, w_max=1.0, points=201):
    """Capacitor scale factors (one per state) that bring the response with the shifted-node
    poles back to the ideal one over 0..w_max (least squares in dB). DC is untouched: the
    capacitors do not set it."""
    from scipy.optimize import least_squares

    w = np.linspace(0.0, w_max, points)
    ideal = db(response(a, b, c, w))

    def err(x):
        return db(response(a, b, c, w, cap_scale=x, poles=poles, cpar=cpar)) - ideal

    fit = least_squares(err, np.ones(len(b)), bounds=(0.5, 2.0))
    return fit.x, float(np.max(np.abs(err(fit.x))))
