"""Exponential (log-domain) state-space mapping of the ladder, and the netlist it writes.

State k is the voltage V_k on a grounded capacitor C_k, with the state current
X_k = I_t exp((V_k - V_ref) / n Ut). A coefficient a_kj becomes a current
|a_kj| C_k n Ut exp((V_j - V_k) / n Ut) into node k (*Exact Design of All-MOS Log Filters*,
"Integrators"): an injector npn with its emitter on node k and its base on state j's shifted
node, which a level-shift npn holds one Vbe above V_j. The level shift's bias flows into C_j,
so node j sinks the same current from the same mirror (design review DR-1). A negative
coefficient's injector collector is mirrored back k times as a sink (net 1 - k, sign
inverter neg_mirror of ratio k); a diagonal coefficient is a constant sink. A resistor in
series with each even state's capacitor makes that node lead its capacitor, against the
sign inverters' delay. The input compressor and the output expander sit against
the reference node vref; constant terms from a constant node hold the state offsets.
"""
import copy
import itertools
import math
from dataclasses import dataclass, field

import numpy as np

from ladder import g_values, state_space

K_OVER_Q = 1.380649e-23 / 1.602176634e-19


@dataclass
class Device:
    name: str          # instance stem
    c: str
    b: str
    e: str
    units: int
    role: str


@dataclass
class Resistor:
    state: int         # 0-based
    target: float      # ohm
    w: float           # um
    l: float           # um
    m: int
    ohm: float         # as drawn, typical


@dataclass
class Design:
    order: int
    ripple_db: float
    f_edge: float
    i_t: float
    iref_ratio: float
    temp_c: float
    n: float
    units: int
    mim_unit: float
    cap_area: float
    cap_perim: float
    c_shift_unit: float
    offsets: list
    predistort: bool
    inverter_ratio: float
    inverter_delay: float      # s
    lead_switch_w: float       # um, the NMOS switch in series with each lead resistor (0: none)
    rppd_sheet: float          # ohm per square
    rppd_end: float            # ohm um, each end
    rppd_dw: float             # um
    rppd_w: float              # um
    shift_ratio: float = 1.0   # I_shift / I_t; injectors grow by its inverse
    bias_units: int = 40       # unit bias cells (bias_src, bias_snk) per I_t
    last_shift: float = 1.0    # the last state's level shift, units and bias, over the others'
    trim_shift: float = 1.0    # the output level shift at the nominal code, ratio of I_t
    trim_fixed: float = 0.75   # its fixed bias, ratio of I_t
    trim_lsb: float = 1 / 256  # one trim step by W/L, ratio of I_t
    trim_bits: int = 7
    bypass_m: int = 0          # lv PMOS capacitor units of BYPASS_UM across the output level shift
    g: list = field(default_factory=list)
    g_load: float = 1.0
    a: np.ndarray = None
    b: np.ndarray = None
    c: np.ndarray = None
    cap: list = field(default_factory=list)        # farad, after pre-distortion
    cap_count: list = field(default_factory=list)  # cap_cmim units, every count even
    cap_target: list = field(default_factory=list)  # cap_cmim units before rounding
    cap_refit: tuple = ()                           # (shape error in dB, factor on I_t) of the counts
    cap_scale: list = field(default_factory=list)
    devices: list = field(default_factory=list)
    sinks: list = field(default_factory=list)      # (node, ratio of I_t, why)
    sources: list = field(default_factory=list)
    negs: list = field(default_factory=list)       # (collector node, output node, cell)
    leads: list = field(default_factory=list)      # Resistor per lead
    k_current: float = 0.0                          # constant node's bias, ratio of I_t

    @property
    def n_ut(self):
        return self.n * K_OVER_Q * (self.temp_c + 273.15)

    @property
    def trim_nominal(self):
        """The code whose trim cells, at W/L, bring the output level shift to its design bias."""
        return round((self.trim_shift - self.trim_fixed) / self.trim_lsb)

    def shift_scale(self, k):
        """State k's level shift (units and bias) over the design's units and shift ratio."""
        return self.last_shift if k == self.order - 1 else 1.0


RPPD_MIN_UM = 0.5      # rules Rppd.a and Rppd.e (GatPoly width, SalBlock length)
BYPASS_UM = 10.0       # side of one bypass capacitor unit, lv PMOS in inversion, about 1.2 pF
TRIM_BITS = 7          # out_trim's bits, as the cell is drawn
LV_NMOS_MIN_W_UM = 0.15
GRID_UM = 0.005


def number(cfg, section, key):
    """A number from the design, refused with its key's name if it is missing or no number."""
    try:
        value = cfg[section][key]
    except (KeyError, TypeError):
        raise ValueError(f"design: missing key '{section}.{key}'") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"design: {section}.{key} must be a number, got {value!r}")
    return float(value)


def load(cfg):
    """Design from the parsed design.toml; a missing or wrong key fails with its name."""
    keyed = dict(inverter_ratio=number(cfg, "inverter", "ratio"),
                 inverter_delay=number(cfg, "lead", "inverter_delay_ps") * 1e-12,
                 lead_switch_w=number(cfg, "lead", "switch_w_um"),
                 rppd_sheet=number(cfg, "devices", "rppd_sheet_ohm"),
                 rppd_end=number(cfg, "devices", "rppd_end_ohm_um"),
                 rppd_dw=number(cfg, "devices", "rppd_dw_um"),
                 rppd_w=number(cfg, "devices", "rppd_w_um"))
    try:
        p, t, d = cfg["prototype"], cfg["tuning"], cfg["devices"]
        des = Design(order=p["order"], ripple_db=float(p["ripple_db"]),
                     f_edge=float(t["f_edge_hz"]), i_t=float(t["i_t"]),
                     iref_ratio=float(t["iref_ratio"]), temp_c=float(t["temp_c"]), n=float(t["n"]),
                     units=d["units"], mim_unit=float(d["mim_unit_um"]),
                     cap_area=float(d["cap_area_f_um2"]), cap_perim=float(d["cap_perim_f_um"]),
                     c_shift_unit=float(d["c_shift_per_unit_f"]),
                     offsets=list(cfg["bias"]["state_offset"]),
                     predistort=bool(cfg["predistortion"]["enabled"]),
                     shift_ratio=float(cfg["bias"].get("shift_ratio", 1.0)),
                     bias_units=cfg["bias"].get("bias_units", 40),
                     last_shift=float(cfg["bias"].get("last_shift_ratio", 1.0)),
                     trim_shift=number(cfg, "trim", "shift_ratio"),
                     trim_fixed=number(cfg, "trim", "fixed_ratio"), trim_lsb=number(cfg, "trim", "lsb_ratio"),
                     trim_bits=cfg["trim"]["bits"], bypass_m=cfg["trim"]["bypass_m"], **keyed)
    except KeyError as exc:
        raise ValueError(f"design: missing key {exc}") from None
    except (TypeError, ValueError) as exc:
        raise ValueError(f"design: {exc}") from None
    g_values(des.order, des.ripple_db)   # refuses a bad order or ripple, naming it
    for name in ("f_edge", "i_t", "iref_ratio", "n", "mim_unit", "cap_area", "shift_ratio"):
        if not getattr(des, name) > 0:
            raise ValueError(f"design: {name} must be positive")
    if not isinstance(des.units, int) or des.units < 1:
        raise ValueError("design: units must be a whole number of at least 1")
    if isinstance(des.trim_bits, bool) or des.trim_bits != TRIM_BITS:
        raise ValueError(f"design: trim.bits must be {TRIM_BITS}, the bits of out_trim, got {des.trim_bits!r}")
    if not 0 < des.trim_fixed < des.trim_shift or not des.trim_lsb > 0:
        raise ValueError("design: trim.fixed_ratio must lie between 0 and trim.shift_ratio and trim.lsb_ratio be positive")
    nominal = (des.trim_shift - des.trim_fixed) / des.trim_lsb
    if abs(nominal - des.trim_nominal) > 1e-6 or des.trim_nominal >= 2 ** des.trim_bits:
        raise ValueError(f"design: (trim.shift_ratio - trim.fixed_ratio) / trim.lsb_ratio must be a whole code below "
                         f"{2 ** des.trim_bits}, got {nominal:g}")
    for name, ratio in (("bias.last_shift_ratio", des.last_shift), ("trim.shift_ratio", des.trim_shift)):
        if not ratio > 0 or abs(ratio * des.units - round(ratio * des.units)) > 1e-9:
            raise ValueError(f"design: {name} times devices.units must be a whole number of units, got {ratio * des.units:g}")
    if isinstance(des.bypass_m, bool) or not isinstance(des.bypass_m, int) or des.bypass_m < 0:
        raise ValueError(f"design: trim.bypass_m must be a whole number of at least 0, got {des.bypass_m!r}")
    if len(des.offsets) != des.order or min(des.offsets) < 0:
        raise ValueError(f"design: state_offset needs {des.order} values of at least 0")
    if not des.inverter_ratio > 1:
        raise ValueError(f"design: inverter.ratio must be above 1 (the net coefficient is ratio - 1), "
                         f"got {des.inverter_ratio:g}")
    if des.inverter_delay < 0:
        raise ValueError(f"design: lead.inverter_delay_ps must be at least 0, got {des.inverter_delay * 1e12:g}")
    if des.lead_switch_w != 0 and des.lead_switch_w < LV_NMOS_MIN_W_UM:
        raise ValueError(f"design: lead.switch_w_um must be 0 or at least {LV_NMOS_MIN_W_UM}, got {des.lead_switch_w:g}")
    for key, value in (("rppd_sheet_ohm", des.rppd_sheet), ("rppd_end_ohm_um", des.rppd_end)):
        if not value > 0:
            raise ValueError(f"design: devices.{key} must be positive")
    if des.rppd_w < RPPD_MIN_UM:
        raise ValueError(f"design: devices.rppd_w_um must be at least {RPPD_MIN_UM} (rule Rppd.a)")
    if des.rppd_dw < 0:
        raise ValueError("design: devices.rppd_dw_um must be at least 0")
    return des


def unit_cap(des):
    u = des.mim_unit
    return des.cap_area * u * u + des.cap_perim * 4 * u


def shift_pole_ratios(des):
    """Pole of each shifted node over the edge: I_t / (C_p n Ut) / w_edge, C_p from the npn
    units on the node (its level shift, the injectors based on it, the expander on the last)."""
    units = [0] * des.order
    states = {f"s{k + 1}": k for k in range(des.order)}
    for dev in des.devices:
        if dev.b in states:
            units[states[dev.b]] += dev.units
    w_e = 2 * math.pi * des.f_edge
    return [des.shift_ratio * des.shift_scale(k) * des.i_t / (des.c_shift_unit * u * des.n_ut) / w_e
            for k, u in enumerate(units)], units


def synthesise(des):
    des.g, des.g_load = g_values(des.order, des.ripple_db)
    des.a, des.b, des.c = state_space(des.g, des.g_load, des.ripple_db)
    w_e = 2 * math.pi * des.f_edge
    n_ut = des.n_ut
    nom = [gk * des.i_t / (w_e * n_ut) for gk in des.g]   # C_k = g_k I_t / (w_e n Ut)
    u = des.units
    N = des.order
    devs, sinks, sources, negs = [], [], [], []
    net = des.inverter_ratio - 1
    ratio = f"{des.inverter_ratio:g}:1"

    def coef_current(k, value):
        # |value| (per second, edge-normalised) on row k as a current: |a| w_e C_k n Ut
        return abs(value) * w_e * nom[k] * n_ut

    def units_for(current, per_unit_current, name, keys="devices.units"):
        x = current / per_unit_current * u
        r = round(x)
        if r < 1 or abs(r - x) > 1e-6 * max(1.0, x):
            raise ValueError(f"{name} would be {x:.4f} units, no whole number; choose {keys} so that it is")
        return int(r)

    for k in range(N):
        s = f"s{k + 1}"
        nk = f"n{k + 1}"
        rho = des.shift_ratio * des.shift_scale(k)
        devs.append(Device(f"QS{k + 1}", s, s, nk, round(u * des.shift_scale(k)), f"level shift of state {k + 1}"))
        sources.append((s, rho, f"level shift of state {k + 1}"))
        sinks.append((nk, rho, f"level shift's bias out of C{k + 1} (DR-1)"))
        if des.a[k, k] != 0:
            sinks.append((nk, coef_current(k, des.a[k, k]) / des.i_t, f"diagonal a{k + 1}{k + 1}"))
        for j in range(N):
            if j == k or des.a[k, j] == 0:
                continue
            name = f"Q{k + 1}{j + 1}"
            if des.a[k, j] > 0:
                units_kj = units_for(coef_current(k, des.a[k, j]), des.shift_ratio * des.i_t, name)
                devs.append(Device(name, "vdd", f"s{j + 1}", nk, units_kj, f"a{k + 1}{j + 1} > 0"))
            else:
                units_kj = units_for(coef_current(k, des.a[k, j]) / net, des.shift_ratio * des.i_t, name,
                                     "devices.units or inverter.ratio")
                col = f"m{k + 1}{j + 1}"
                devs.append(Device(name, col, f"s{j + 1}", nk, units_kj, f"a{k + 1}{j + 1} < 0, inverted {ratio}"))
                negs.append((col, nk, "neg_mirror"))
    # input: compressor against vref, injector into state 1 (b_1 w_e C_1 n Ut / I_t units)
    devs.append(Device("QC", "iin", "iin", "vref", u, "input compressor"))
    sources.append(("iin", des.iref_ratio, "input bias I_ref"))
    devs.append(Device("QIN", "vdd", "iin", "n1", units_for(coef_current(0, des.b[0]), des.i_t, "QIN"), "input to state 1"))
    # output: a level shift of its own on the last state, whose bias the trim sets, and the
    # expander on it against vref
    devs.append(Device("QSE", "se", "se", f"n{N}", round(u * des.trim_shift), "output level shift"))
    sources.append(("se", des.trim_fixed, "output level shift, fixed part"))
    sinks.append((f"n{N}", des.trim_fixed, f"output level shift's fixed part out of C{N}, as DR-1 asks"))
    devs.append(Device("QE", "iout", "se", "vref", units_for(des.c[N - 1] * des.i_t, des.i_t, "QE"), "output expander"))
    # constant terms that hold the state offsets: -A o on each row
    o = np.array(des.offsets) * des.iref_ratio * des.i_t
    const = -des.a @ o
    if np.any(o > 0):
        ks = [k for k in range(N) if abs(const[k]) > 1e-15]
        cur = {k: coef_current(k, const[k] / des.i_t) for k in ks}   # amps * I_t / I_t
        des.k_current = max(cur.values()) / des.i_t
        devs.append(Device("QK", "kc", "kc", "vref", u, "constant node of the state offsets"))
        sources.append(("kc", des.k_current, "constant node bias"))
        for k in ks:
            name = f"QK{k + 1}"
            if const[k] > 0:
                units_k = units_for(cur[k], des.k_current * des.i_t, name)
                devs.append(Device(name, "vdd", "kc", f"n{k + 1}", units_k, f"constant term of state {k + 1}"))
            else:
                units_k = units_for(cur[k] / net, des.k_current * des.i_t, name, "devices.units or inverter.ratio")
                col = f"mk{k + 1}"
                devs.append(Device(name, col, "kc", f"n{k + 1}", units_k, f"constant term of state {k + 1}, inverted {ratio}"))
                negs.append((col, f"n{k + 1}", "neg_mirror_k"))
    # start-up clamp: a follower from vcl (tune_bias) holds each state node at about 0.2 V while
    # the rail ramps with no tuning current; about 0.15 V below the node in operation, it is off
    for k in range(N):
        devs.append(Device(f"QCL{k + 1}", "vdd", "vcl", f"n{k + 1}", 1, f"start-up clamp of state {k + 1}"))
    des.devices, des.sinks, des.sources, des.negs = devs, sinks, sources, negs
    # capacitors: pre-distorted for the shifted-node poles if asked, then whole cap_cmim units
    des.cap_scale = [1.0] * N
    poles = {}
    if des.predistort:
        from ladder import predistort
        ratios, units_on = shift_pole_ratios(des)
        cpar = [des.c_shift_unit * uo / c for uo, c in zip(units_on, nom)]
        des.cap_scale, _ = predistort(des.a, des.b, des.c, ratios, cpar)
        des.cap_scale = [float(x) for x in des.cap_scale]
        poles = dict(poles=ratios, cpar=cpar)
    cu = unit_cap(des)
    des.cap_target = [c * s / cu for c, s in zip(nom, des.cap_scale)]
    refit_caps(des, **poles)

    # place a lead on every even state, which each leapfrog loop holds once
    des.leads = []
    if des.inverter_delay > 0 and negs:
        for k in range(1, N, 2):
            des.leads.append(lead_resistor(des, k, path_delay(des) / des.cap[k]))
    return des


def path_delay(des):
    """Delay of a negative coefficient's net current. The injector's own current reaches the
    node at once and the inverter's k times it arrives late, so for a small delay T the net
    (1 - k) lags by k T / (k - 1)."""
    return des.inverter_delay * des.inverter_ratio / (des.inverter_ratio - 1)


def rppd_ohm(des, w, l, m):
    """Resistance of m parallel rppd segments of w x l um (b = 0) at the typical corner, the
    kit model's sheet over its widened line plus two ends."""
    if isinstance(m, bool) or not isinstance(m, int) or m < 1:
        raise ValueError(f"rppd: m must be a whole number of at least 1, got {m!r}")
    if not (isinstance(w, (int, float)) and isinstance(l, (int, float)) and math.isfinite(w) and math.isfinite(l)):
        raise ValueError(f"rppd: width and length must be numbers, got {w!r} and {l!r}")
    if w < RPPD_MIN_UM - 1e-9 or l < RPPD_MIN_UM - 1e-9:
        raise ValueError(f"rppd: {w:g} x {l:g} um is below the {RPPD_MIN_UM} um minimum width and length")
    return (des.rppd_sheet * l / (w + des.rppd_dw) + 2 * des.rppd_end / w) / m


def lead_resistor(des, state, target):
    """The fewest rppd segments of the design's width whose length, on the grid, gives the
    target within 2 %."""
    if isinstance(target, bool) or not isinstance(target, (int, float)) or not math.isfinite(target) or target <= 0:
        raise ValueError(f"lead resistor: the target must be a positive number of ohm, got {target!r}")
    w = des.rppd_w
    ends = 2 * des.rppd_end / w
    m = max(1, math.ceil(rppd_ohm(des, w, RPPD_MIN_UM, 1) / target - 1e-9))
    length = (target * m - ends) * (w + des.rppd_dw) / des.rppd_sheet
    length = round(max(RPPD_MIN_UM, round(length / GRID_UM) * GRID_UM), 6)
    ohm = rppd_ohm(des, w, length, m)
    if abs(ohm / target - 1) > 0.02:
        raise ValueError(f"lead resistor: rppd {m} x {w:g} x {length:g} um gives {ohm:.2f} ohm against {target:.2f} ohm")
    return Resistor(state, target, w, length, m, ohm)


def nominal_caps(des):
    w_e = 2 * math.pi * des.f_edge
    return [gk * des.i_t / (w_e * des.n_ut) for gk in des.g]


def written_scale(des):
    """The drawn capacitors over the exact ones: the model of the netlist as written."""
    return [c / n for c, n in zip(des.cap, nominal_caps(des))]


def lead_taus(des):
    """Each state's lead time constant (R C_k as drawn), normalised to the edge."""
    tau = [0.0] * des.order
    for r in des.leads:
        tau[r.state] = r.ohm * des.cap[r.state] * 2 * math.pi * des.f_edge
    return tau


def inverter_couplings(des, a, transfer):
    """A function of s (edge-normalised) for ladder.response's a_of_s: A with sign inverters
    whose current gain, over its DC ratio, is transfer(s) at s in rad/s. Each inverted
    injector's current depends on its base's state and on its own emitter's, so a late
    inverter changes the diagonal as well as its coupling; a mirrored constant term changes
    the diagonal only."""
    k_inv = des.inverter_ratio
    x0 = 1.0 + np.asarray(des.offsets, dtype=float)
    const = -des.a @ np.asarray(des.offsets, dtype=float)
    w_e = 2 * math.pi * des.f_edge
    n = des.order

    def a_of_s(s):
        late = (k_inv * transfer(s * w_e) - 1) / (k_inv - 1) - 1
        out = np.array(a, dtype=complex)
        for k in range(n):
            for j in range(n):
                if j != k and des.a[k, j] < 0:
                    out[k, j] += des.a[k, j] * late
                    out[k, k] -= des.a[k, j] * late * x0[j] / x0[k]
            if const[k] < -1e-12:
                out[k, k] -= const[k] * late / x0[k]
        return out
    return a_of_s


def model(des, freqs, poles=None, cpar=None, sinks_dr1=True, lead=True, inverter=None):
    """Gain of the netlist as written (its capacitors, its bias, its leads), edge-normalised
    model; poles and cpar as ladder.response takes them. sinks_dr1=False drops the level
    shifts' sinks: each state node then takes its level shift's bias as a constant current,
    a positive diagonal term shift_ratio / g_k (DR-1). lead=False leaves the resistors out;
    inverter: the sign inverters' current gain over their DC ratio, a function of s in rad/s
    (ideal if None)."""
    from ladder import response
    a = des.a.copy()
    if not sinks_dr1:
        for k, gk in enumerate(des.g):
            a[k, k] += des.shift_ratio * des.shift_scale(k) / gk
    a_of_s = None if inverter is None else inverter_couplings(des, a, inverter)
    w = np.asarray(freqs, dtype=float) / des.f_edge
    return response(a, des.b, des.c, w, cap_scale=written_scale(des), poles=poles, cpar=cpar,
                    lead=lead_taus(des) if lead else None, a_of_s=a_of_s)


def tuned(des, factor):
    """The design with I_t, and so its edge, scaled by factor; the capacitors, the resistors
    and every delay in seconds stay as they are."""
    out = copy.copy(des)
    out.i_t = des.i_t * factor
    out.f_edge = des.f_edge * factor
    return out


def edge_tuning(des, lead=True, inverter=None, span=(0.7, 1.5), poles=None, cpar=None):
    """The factor on I_t that brings the model's -ripple crossing back to the design edge, as
    the tuning loop does; refused outside span. The factor scales the edge everywhere but
    the inverters' delay, which stays in seconds; poles and cpar as model takes them."""
    from ladder import db

    def excess(factor):
        gain = db(model(tuned(des, factor), [des.f_edge], poles=poles, cpar=cpar, lead=lead, inverter=inverter))[0]
        if not math.isfinite(gain):
            raise ValueError(f"edge_tuning: the gain at {factor:g} I_t is {gain}")
        return gain + des.ripple_db

    lo, hi = span
    if excess(lo) * excess(hi) > 0:
        raise ValueError(f"edge_tuning: no edge at {des.f_edge / 1e6:g} MHz for I_t from {lo:g} to {hi:g} times")
    from scipy.optimize import brentq
    return brentq(excess, lo, hi, xtol=1e-9)


# capacitor refit: the shape error runs to this multiple of the edge, and errors this close
# to the least count as a tie
REFIT_SPAN = 1.2
REFIT_TIE_DB = 0.002
# the unit's side may move this fraction from the design's, on the layout grid; the sets of
# counts whose errors spread least are scored in full
REFIT_SIDE_SPAN = 0.05
REFIT_SHORTLIST = 12


def even_neighbours(targets):
    """Every combination of the even counts next to each target (the even floor and the even
    ceiling, at least 2 units)."""
    choices = []
    for t in targets:
        if isinstance(t, bool) or not isinstance(t, (int, float)) or not math.isfinite(t) or t <= 0:
            raise ValueError(f"capacitor refit: a target must be a positive number of units, got {t!r}")
        choices.append(sorted({max(2, 2 * math.floor(t / 2)), max(2, 2 * math.ceil(t / 2))}))
    if not choices:
        raise ValueError("capacitor refit: no capacitor to round")
    return [list(c) for c in itertools.product(*choices)]


def refit_error(des, counts, poles=None, cpar=None, side=None):
    """Worst distance (dB) of the model with these capacitor counts, of units of this side
    (the design's if None), from the exact Chebyshev, DC to REFIT_SPAN times the edge, with
    I_t retuned to the edge; and that factor on I_t."""
    from ladder import db, response, shape_error
    trial = copy.copy(des)
    trial.mim_unit = des.mim_unit if side is None else side
    trial.cap_count = list(counts)
    trial.cap = [m * unit_cap(trial) for m in counts]
    factor = edge_tuning(trial, lead=False, poles=poles, cpar=cpar)
    w = np.linspace(0.0, REFIT_SPAN, 121)
    got = db(model(tuned(trial, factor), w * des.f_edge, poles=poles, cpar=cpar, lead=False))
    return shape_error(w, got, db(response(des.a, des.b, des.c, w)), REFIT_SPAN), factor


def pick_counts(scored, tie_db=REFIT_TIE_DB):
    """The (counts, error in dB, factor on I_t) of least error. Errors within tie_db of the
    least are a tie, won by the factor nearest 1, so that I_t stays nearest the design's."""
    if not scored:
        raise ValueError("capacitor refit: no combination of even counts has an edge")
    for counts, error, factor in scored:
        if not (math.isfinite(error) and error >= 0 and math.isfinite(factor) and factor > 0):
            raise ValueError(f"capacitor refit: {counts} scored {error!r} dB at I_t x {factor!r}")
    least = min(error for _, error, _ in scored)
    return min((s for s in scored if s[1] <= least + tie_db), key=lambda s: (abs(s[2] - 1), s[1]))


def side_candidates(des, farads):
    """(side, counts) to score: every side on the grid within REFIT_SIDE_SPAN of the design's
    unit, with the even neighbours of its targets; for each set of counts the side whose
    errors average nearest zero (I_t nearest the design's); the REFIT_SHORTLIST sets whose
    errors spread least, since only the capacitors' ratios move the shape."""
    steps = int(math.floor(des.mim_unit * REFIT_SIDE_SPAN / GRID_UM + 1e-9))
    best = {}
    for k in range(-steps, steps + 1):
        side = round(des.mim_unit + k * GRID_UM, 3)
        trial = copy.copy(des)
        trial.mim_unit = side
        targets = [f / unit_cap(trial) for f in farads]
        for counts in even_neighbours(targets):
            errors = [m / t - 1 for m, t in zip(counts, targets)]
            mean = sum(errors) / len(errors)
            spread = max(abs(e - mean) for e in errors)
            key = tuple(counts)
            if key not in best or (abs(mean), abs(k)) < (abs(best[key][2]), abs(best[key][3])):
                best[key] = (spread, side, mean, k)
    ranked = sorted(best.items(), key=lambda kv: (kv[1][0], kv[0]))
    return [(v[1], list(counts)) for counts, v in ranked[:REFIT_SHORTLIST]]


def refit_caps(des, poles=None, cpar=None):
    """Round each capacitor to an even count of cap_cmim units (one shared mim_array takes one
    odd group at most), with the unit's side chosen with the counts: of the shortlist of
    side_candidates, the one whose shape, edge tuned back, lies nearest the exact Chebyshev."""
    farads = [t * unit_cap(des) for t in des.cap_target]
    scored = []
    for side, counts in side_candidates(des, farads):
        try:
            scored.append(((side, counts), *refit_error(des, counts, poles, cpar, side)))
        except ValueError as exc:
            if "no edge" not in str(exc):
                raise
    (side, counts), error, factor = pick_counts(scored)
    des.mim_unit = side
    des.cap_target = [f / unit_cap(des) for f in farads]
    des.cap_count = counts
    des.cap = [m * unit_cap(des) for m in counts]
    des.cap_refit = (error, factor)
    return des


def dc_point(des, vref=0.25, i_s_unit=None, code=None):
    """Node voltages at the quiescent point for ideal exponential devices of saturation
    current i_s_unit per unit (used as nodesets), the output trim at code (nominal if None)."""
    code = des.trim_nominal if code is None else code
    n_ut = des.n_ut
    iref = des.iref_ratio * des.i_t
    x = [iref + off * iref for off in des.offsets]
    v = {"vref": vref}
    for k, xk in enumerate(x):
        v[f"n{k + 1}"] = vref + n_ut * math.log(xk / des.i_t)
    for r in des.leads:
        v[f"p{r.state + 1}"] = v[f"n{r.state + 1}"]
        if des.lead_switch_w:
            v[f"q{r.state + 1}"] = v[f"n{r.state + 1}"]
    if i_s_unit:
        for k in range(des.order):
            v[f"s{k + 1}"] = v[f"n{k + 1}"] + n_ut * math.log(des.shift_ratio * des.i_t / (des.units * i_s_unit))
        i_se = (des.trim_fixed + code * des.trim_lsb) * des.i_t
        v["se"] = v[f"n{des.order}"] + n_ut * math.log(i_se / (des.units * des.trim_shift * i_s_unit))
        v["iin"] = vref + n_ut * math.log(iref / (des.units * i_s_unit))
        if des.k_current:
            v["kc"] = vref + n_ut * math.log(des.k_current * des.i_t / (des.units * i_s_unit))
    return v


TRIM_PORTS = " ".join(f"trim{k}" for k in range(TRIM_BITS))
TOP_PORTS = "vdd vss itune iin iout vref " + TRIM_PORTS


def core_ports(des):
    """The core's ports: supplies, signal and bias lines, then the nodes that the trim and the
    sign inverters, which sit beside it in the top cell, reach: the state nodes, the output
    level shift and the inverted collectors."""
    states = [f"n{k + 1}" for k in range(des.order)]
    return " ".join(["vdd vss vref iin iout vbp vbn vcl vlead", *states, "se", *[col for col, _, _ in des.negs]])


def periphery(des):
    """The output trim and the sign inverters, as instances of the top cell."""
    out = [f"XT se n{des.order} vdd vss vbp {TRIM_PORTS} out_trim"]
    for i, (col, node, cell) in enumerate(des.negs):
        out.append(f"XN{i + 1} {col} {node} vdd vss vcp vcn {cell}")
    return out


def bias_m(des, r):
    m = r * des.bias_units
    if abs(m - round(m)) > 1e-6 or round(m) < 1:
        raise ValueError(f"a bias of {r:g} I_t is {m:g} unit cells, no whole number")
    return int(round(m))


def top(des, inputs):
    """The filter's top cell: the core, the tuning-current input that makes its bias lines
    (tune_bias, with the keep-alive), nothing else."""
    n_last = f"n{des.order}"
    return "\n".join([
        "* logfilter: the filter block. Generated by logfilter/synth/synth.py from " + inputs + "; do not edit.",
        "* Ports: vdd vss; itune (tuning current I_t in); iin (signal current in, at the compressor);",
        "* iout (open collector: its DC, I_ref plus the offset of the last state, comes from the load);",
        "* vref (the reference node of the compressor and expander, fed in); trim0 to trim6 (the",
        "* output trim's code, trim6 the most significant bit, 0 or vdd).",
        f".subckt logfilter {TOP_PORTS}",
        "* tune_bias makes every bias line from itune (vbn a filtered copy of its diode's gate)",
        f"Xcore {core_ports(des)} logfilter_core",
        "Xtune vdd vss itune vref vbp vbn vcp vcn vcl vlead tune_bias",
        f"* output trim: {des.trim_bits} bits of {des.trim_lsb:g} I_t by W/L into se and out of {n_last}, "
        f"code {des.trim_nominal} for {des.trim_shift:g} I_t",
        f"* sign inverters: {des.inverter_ratio:g} times the collector current sunk from the state node",
        *periphery(des),
        ".ends logfilter",
    ]) + "\n"


def spice(des, inputs):
    """The core's netlist: kit devices by name (npn13G2, cap_cmim, rppd) and the project's
    bias cells (bias_src, bias_snk), so that a test can swap in ideal ones."""
    out = [f"* logfilter_core: {des.order}-order {des.ripple_db:g} dB Chebyshev low-pass, log-domain, class A.",
           "* Generated by logfilter/synth/synth.py from " + inputs + "; do not edit, run `make synth`.",
           f"* Edge {des.f_edge / 1e6:g} MHz at I_t = {des.i_t * 1e6:g} uA, {des.temp_c:g} C, n = {des.n}; "
           f"I_ref = {des.iref_ratio:g} I_t; {des.units} npn13G2 units per coefficient device.",
           f"* g = {', '.join(f'{x:.6f}' for x in des.g)}; C = {', '.join(f'{c * 1e12:.3f} pF' for c in des.cap)}.",
           "* Ports: vdd vss, vref (the compressor and expander's emitter node), iin (the compressor's",
           "* collector-base node: signal current in), iout (the expander's open collector, DC included), vbp and vbn",
           "* (the bias lines of the tuning-current mirrors that bias_src and bias_snk take), vcl (the start-up",
           "* clamp's base line), vlead (the gate line of the lead's switch), the state nodes, se (the output",
           "* level shift) and the inverted collectors, which the trim and the sign inverters of the top cell reach.",
           f".subckt logfilter_core {core_ports(des)}",
           ]
    out.append("* state capacitors (cap_cmim units)")
    for i, (node, r, why) in enumerate(des.sources + des.sinks):
        bias_m(des, r)
    plate = {r.state: f"p{r.state + 1}" for r in des.leads}
    for k, (m, c) in enumerate(zip(des.cap_count, des.cap)):
        w = f"{des.mim_unit:g}u"
        out.append(f"XC{k + 1} {plate.get(k, f'n{k + 1}')} vss cap_cmim w={w} l={w} m={m}")
    if des.leads and des.lead_switch_w:
        out.append(f"* each lead resistor in series with an NMOS switch of {des.lead_switch_w:g} um on vlead, in triode:")
        out.append("* its resistance falls as the tuning current rises, as the inverters' delay does")
    if des.leads:
        out.append(f"* phase leads for sign inverters of {des.inverter_delay * 1e12:g} ps at {des.inverter_ratio:g}:1, "
                   f"whose net negative path lags {path_delay(des) * 1e12:g} ps")
    for r in des.leads:
        k = r.state + 1
        out.append(f"* R{k} in series with C{k}, {r.m} x rppd {r.w:g} x {r.l:g} um of {r.ohm:.2f} ohm typical "
                   f"({path_delay(des) * 1e12:g} ps / {des.cap[r.state] * 1e12:.3f} pF = {r.target:.2f} ohm)")
        if des.lead_switch_w:
            out.append(f"XR{k} n{k} q{k} vss rppd w={r.w:g}u l={r.l:g}u b=0 m={r.m}")
            out.append(f"XSW{k} q{k} vlead p{k} vss sg13_lv_nmos w={des.lead_switch_w:g}u l=0.13u ng=1 m=1")
        else:
            out.append(f"XR{k} n{k} p{k} vss rppd w={r.w:g}u l={r.l:g}u b=0 m={r.m}")
    out.append("* npn13G2 devices, one instance per unit (separate instances: mismatch averages)")
    for dev in des.devices:
        out.append(f"* {dev.name}: {dev.role}, {dev.units} units")
        for i in range(dev.units):
            out.append(f"X{dev.name}_{i + 1} {dev.c} {dev.b} {dev.e} vss npn13G2 Nx=1")
    out.append(f"* bias currents from the tuning-current mirrors: m unit cells of I_t / {des.bias_units} each")
    for i, (node, r, why) in enumerate(des.sources):
        out.append(f"XB{i + 1} {node} vdd vbp bias_src m={bias_m(des, r)}   $ {r:g} I_t: {why}")
    for i, (node, r, why) in enumerate(des.sinks):
        out.append(f"XK{i + 1} {node} vss vbn bias_snk m={bias_m(des, r)}   $ {r:g} I_t: {why}")
    n_last = f"n{des.order}"
    if des.bypass_m:
        out.append(f"* bypass across QSE: se follows {n_last} by one Vbe, so no signal crosses it, while the noise of")
        out.append("* QSE and its bias, which reaches the output unshaped, is shorted; its n-well sits on se")
        out.append(f"XCSE se {n_last} se se sg13_lv_pmos w={BYPASS_UM:g}u l={BYPASS_UM:g}u ng=1 m={des.bypass_m}")
    out.append(".ends logfilter_core")
    return "\n".join(out) + "\n"


def tcl_dict(des, inputs):
    """The core's layout dict: one entry per array that logfilter/cells/logfilter_core.tcl draws."""
    import layout
    hbt, mos = layout.plan(des, BYPASS_UM)
    plate = {r.state: f"p{r.state + 1}" for r in des.leads}
    letters = [chr(ord("A") + k) for k in range(des.order)]
    lines = ["# logfilter_core's arrays for the layout; generated by logfilter/synth/synth.py from " + inputs + ".",
             "# Do not edit: run `make synth`.",
             "set logfilter_core {",
             f"    ports {{{core_ports(des)}}}"]
    side = f"{des.mim_unit:g}"
    groups = " ".join(f"{g} {m}" for g, m in zip(letters, des.cap_count))
    tops = " ".join(f"{g} {plate.get(k, f'n{k + 1}')}" for k, g in enumerate(letters))
    lines.append(f"    mim {{unit {{{side} {side}}} groups {{{groups}}} pins {{{tops} bot vss sub vss}}}}")
    lines.append("    hbt {")
    for a in hbt:
        pins = " ".join(f"{g} {{c {c} b {b} e {e}}}" for g, (c, b, e) in a.pins.items())
        units = " ".join(f"{g} {{{d} {i} {j}}}" for g, (d, i, j) in a.units.items())
        lines.append(f"        {a.name} {{pattern {a.pattern} pins {{{pins}}} units {{{units}}}}}")
    lines.append("    }")
    lines.append("    mos {")
    for m in mos:
        groups = " ".join(f"{g} {n}" for g, n in m.groups.items())
        pins = " ".join(f"{k} {v}" for k, v in m.pins.items())
        lines.append(f"        {m.name} {{device {m.device} w {m.w:g} l {m.l:g} groups {{{groups}}} "
                     f"ring {m.ring} pins {{{pins}}}}}")
    lines.append("    }")
    minus = "q" if des.lead_switch_w else "p"
    lines.append("    rppd {" + " ".join(f"R{r.state + 1} {{seg {{{r.m * r.w:g} {r.l:g}}} pins {{n{r.state + 1} "
                                        f"{minus}{r.state + 1}}}}}" for r in des.leads) + "}")
    lines.append("}")
    return "\n".join(lines) + "\n"
