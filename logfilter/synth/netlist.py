"""Exponential (log-domain) state-space mapping of the ladder, and the netlist it writes.

State k is the voltage V_k on a grounded capacitor C_k, with the state current
X_k = I_t exp((V_k - V_ref) / n Ut). A coefficient a_kj becomes a current
|a_kj| C_k n Ut exp((V_j - V_k) / n Ut) into node k (*Exact Design of All-MOS Log Filters*,
"Integrators"): an injector npn with its emitter on node k and its base on state j's shifted
node, which a level-shift npn holds one Vbe above V_j. The level shift's bias flows into C_j,
so node j sinks the same current from the same mirror (design review DR-1). A negative
coefficient's injector collector is mirrored back twice as a sink (net -1); a diagonal
coefficient is a constant sink. The input compressor and the output expander sit against
the reference node vref; constant terms from a constant node hold the state offsets.
"""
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
    shift_ratio: float = 1.0   # I_shift / I_t; injectors grow by its inverse
    bias_units: int = 40       # unit bias cells (bias_src, bias_snk) per I_t
    g: list = field(default_factory=list)
    g_load: float = 1.0
    a: np.ndarray = None
    b: np.ndarray = None
    c: np.ndarray = None
    cap: list = field(default_factory=list)        # farad, after pre-distortion
    cap_count: list = field(default_factory=list)  # cap_cmim units
    cap_scale: list = field(default_factory=list)
    devices: list = field(default_factory=list)
    sinks: list = field(default_factory=list)      # (node, ratio of I_t, why)
    sources: list = field(default_factory=list)
    negs: list = field(default_factory=list)       # (collector node, output node)
    k_current: float = 0.0                          # constant node's bias, ratio of I_t

    @property
    def n_ut(self):
        return self.n * K_OVER_Q * (self.temp_c + 273.15)


def load(cfg):
    """Design from the parsed design.toml; a missing or wrong key fails with its name."""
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
                     bias_units=cfg["bias"].get("bias_units", 40))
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
    if len(des.offsets) != des.order or min(des.offsets) < 0:
        raise ValueError(f"design: state_offset needs {des.order} values of at least 0")
    return des


def unit_cap(des):
    u = des.mim_unit
    return des.cap_area * u * u + des.cap_perim * 4 * u


def shift_pole_ratios(des):
    """Pole of each shifted node over the edge: I_t / (C_p n Ut) / w_edge, C_p from the npn
    units on the node (its level shift, the injectors based on it, the expander on the last)."""
    units = [0] * des.order
    for dev in des.devices:
        if dev.b.startswith("s"):
            units[int(dev.b[1:]) - 1] += dev.units
    w_e = 2 * math.pi * des.f_edge
    return [des.shift_ratio * des.i_t / (des.c_shift_unit * u * des.n_ut) / w_e for u in units], units


def synthesise(des):
    des.g, des.g_load = g_values(des.order, des.ripple_db)
    des.a, des.b, des.c = state_space(des.g, des.g_load, des.ripple_db)
    w_e = 2 * math.pi * des.f_edge
    n_ut = des.n_ut
    nom = [gk * des.i_t / (w_e * n_ut) for gk in des.g]   # C_k = g_k I_t / (w_e n Ut)
    u = des.units
    N = des.order
    devs, sinks, sources, negs = [], [], [], []

    def coef_current(k, value):
        # |value| (per second, edge-normalised) on row k as a current: |a| w_e C_k n Ut
        return abs(value) * w_e * nom[k] * n_ut

    def units_for(current, per_unit_current):
        x = current / per_unit_current * u
        r = round(x)
        if r < 1 or abs(r - x) > 1e-6 * max(1.0, x):
            raise ValueError(f"synth: a device of {x:.4f} units is no whole number; choose units or currents so it is")
        return int(r)

    for k in range(N):
        s = f"s{k + 1}"
        nk = f"n{k + 1}"
        rho = des.shift_ratio
        devs.append(Device(f"QS{k + 1}", s, s, nk, u, f"level shift of state {k + 1}"))
        sources.append((s, rho, f"level shift of state {k + 1}"))
        sinks.append((nk, rho, f"level shift's bias out of C{k + 1} (DR-1)"))
        if des.a[k, k] != 0:
            sinks.append((nk, coef_current(k, des.a[k, k]) / des.i_t, f"diagonal a{k + 1}{k + 1}"))
        for j in range(N):
            if j == k or des.a[k, j] == 0:
                continue
            units_kj = units_for(coef_current(k, des.a[k, j]), des.shift_ratio * des.i_t)
            name = f"Q{k + 1}{j + 1}"
            if des.a[k, j] > 0:
                devs.append(Device(name, "vdd", f"s{j + 1}", nk, units_kj, f"a{k + 1}{j + 1} > 0"))
            else:
                col = f"m{k + 1}{j + 1}"
                devs.append(Device(name, col, f"s{j + 1}", nk, units_kj, f"a{k + 1}{j + 1} < 0, mirrored back twice"))
                negs.append((col, nk))
    # input: compressor against vref, injector into state 1 (b_1 w_e C_1 n Ut / I_t units)
    devs.append(Device("QC", "iin", "iin", "vref", u, "input compressor"))
    sources.append(("iin", des.iref_ratio, "input bias I_ref"))
    devs.append(Device("QIN", "vdd", "iin", "n1", units_for(coef_current(0, des.b[0]), des.i_t), "input to state 1"))
    # output: expander on the last state's shifted node, against vref
    devs.append(Device("QE", "iout", f"s{N}", "vref", units_for(des.c[N - 1] * des.i_t, des.shift_ratio * des.i_t), "output expander"))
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
            units_k = units_for(cur[k], des.k_current * des.i_t)
            name = f"QK{k + 1}"
            if const[k] > 0:
                devs.append(Device(name, "vdd", "kc", f"n{k + 1}", units_k, f"constant term of state {k + 1}"))
            else:
                col = f"mk{k + 1}"
                devs.append(Device(name, col, "kc", f"n{k + 1}", units_k, f"constant term of state {k + 1}, mirrored back twice"))
                negs.append((col, f"n{k + 1}"))
    des.devices, des.sinks, des.sources, des.negs = devs, sinks, sources, negs
    # capacitors: pre-distorted for the shifted-node poles if asked, then whole cap_cmim units
    des.cap_scale = [1.0] * N
    if des.predistort:
        from ladder import predistort
        ratios, units_on = shift_pole_ratios(des)
        cpar = [des.c_shift_unit * uo / c for uo, c in zip(units_on, nom)]
        des.cap_scale, _ = predistort(des.a, des.b, des.c, ratios, cpar)
        des.cap_scale = [float(x) for x in des.cap_scale]
    cu = unit_cap(des)
    des.cap_count = [max(1, round(c * s / cu)) for c, s in zip(nom, des.cap_scale)]
    des.cap = [m * cu for m in des.cap_count]
    return des


def nominal_caps(des):
    w_e = 2 * math.pi * des.f_edge
    return [gk * des.i_t / (w_e * des.n_ut) for gk in des.g]


def written_scale(des):
    """The drawn capacitors over the exact ones: the model of the netlist as written."""
    return [c / n for c, n in zip(des.cap, nominal_caps(des))]


def model(des, freqs, poles=None, cpar=None, sinks_dr1=True):
    """Gain of the netlist as written (its capacitors, its bias), edge-normalised model;
    poles and cpar as ladder.response takes them. sinks_dr1=False drops the level shifts'
    sinks: each state node then takes its level shift's bias as a constant current, a
    positive diagonal term shift_ratio / g_k (DR-1)."""
    from ladder import response
    a = des.a.copy()
    if not sinks_dr1:
        for k, gk in enumerate(des.g):
            a[k, k] += des.shift_ratio / gk
    w = np.asarray(freqs, dtype=float) / des.f_edge
    return response(a, des.b, des.c, w, cap_scale=written_scale(des), poles=poles, cpar=cpar)


def dc_point(des, vref=0.25, i_s_unit=None):
    """Node voltages at the quiescent point for ideal exponential devices of saturation
    current i_s_unit per unit (used as nodesets)."""
    n_ut = des.n_ut
    iref = des.iref_ratio * des.i_t
    x = [iref + off * iref for off in des.offsets]
    v = {"vref": vref}
    for k, xk in enumerate(x):
        v[f"n{k + 1}"] = vref + n_ut * math.log(xk / des.i_t)
    if i_s_unit:
        for k in range(des.order):
            v[f"s{k + 1}"] = v[f"n{k + 1}"] + n_ut * math.log(des.shift_ratio * des.i_t / (des.units * i_s_unit))
        v["iin"] = vref + n_ut * math.log(iref / (des.units * i_s_unit))
        if des.k_current:
            v["kc"] = vref + n_ut * math.log(des.k_current * des.i_t / (des.units * i_s_unit))
    return v


PORTS = "vdd vss vref iin iout vbp vbn vcp"
TOP_PORTS = "vdd vss itune iin iout vref"


def bias_m(des, r):
    m = r * des.bias_units
    if abs(m - round(m)) > 1e-6 or round(m) < 1:
        raise ValueError(f"synth: a bias of {r:g} I_t is {m:g} unit cells, no whole number")
    return int(round(m))


def top(des, inputs):
    """The filter's top cell: the core, the tuning-current input that makes its bias lines
    (tune_bias, with the keep-alive), nothing else."""
    return "\n".join([
        "* logfilter: the filter block. Generated by logfilter/synth/synth.py from " + inputs + "; do not edit.",
        "* Ports: vdd vss; itune (tuning current I_t in); iin (signal current in, at the compressor);",
        "* iout (open collector: its DC, I_ref plus the offset of the last state, comes from the load);",
        "* vref (the reference node of the compressor and expander, fed in).",
        f".subckt logfilter {TOP_PORTS}",
        "* the tuning input's NMOS diode is the sinks' bias line vbn",
        f"Xcore vdd vss vref iin iout vbp itune vcp logfilter_core",
        f"Xtune vdd vss itune vbp vcp tune_bias",
        ".ends logfilter",
    ]) + "\n"


def spice(des, inputs):
    """The core's netlist: kit devices by name (npn13G2, cap_cmim) and the project's bias
    cells (bias_src, bias_snk, neg_mirror), so that a test can swap in ideal ones."""
    out = [f"* logfilter_core: {des.order}-order {des.ripple_db:g} dB Chebyshev low-pass, log-domain, class A.",
           "* Generated by logfilter/synth/synth.py from " + inputs + "; do not edit, run `make synth`.",
           f"* Edge {des.f_edge / 1e6:g} MHz at I_t = {des.i_t * 1e6:g} uA, {des.temp_c:g} C, n = {des.n}; "
           f"I_ref = {des.iref_ratio:g} I_t; {des.units} npn13G2 units per coefficient device.",
           f"* g = {', '.join(f'{x:.6f}' for x in des.g)}; C = {', '.join(f'{c * 1e12:.3f} pF' for c in des.cap)}.",
           "* Ports: vdd vss, vref (the compressor and expander's emitter node), iin (the compressor's",
           "* collector-base node: signal current in), iout (the expander's open collector, DC included), vbp and vbn",
           "* (the bias lines of the tuning-current mirrors that bias_src and bias_snk take), vcp (the",
           "* sign inverters' cascode gate).",
           f".subckt logfilter_core {PORTS}",
           ]
    out.append("* state capacitors (cap_cmim units)")
    for i, (node, r, why) in enumerate(des.sources + des.sinks):
        bias_m(des, r)
    for k, (m, c) in enumerate(zip(des.cap_count, des.cap)):
        w = f"{des.mim_unit:g}u"
        out.append(f"XC{k + 1} n{k + 1} vss cap_cmim w={w} l={w} m={m}")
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
    out.append("* sign inverters: the collector current mirrored back twice into the state node")
    for i, (col, node) in enumerate(des.negs):
        out.append(f"XN{i + 1} {col} {node} vdd vss vcp neg_mirror")
    out.append(".ends logfilter_core")
    return "\n".join(out) + "\n"


def tcl_dict(des, inputs):
    lines = ["# logfilter_core sizes for the layout; generated by logfilter/synth/synth.py from " + inputs + ".",
             "# Do not edit: run `make synth`.",
             "set logfilter_core {"]
    lines.append(f"    mim_unit_um {des.mim_unit:g}")
    lines.append("    caps {" + " ".join(f"C{k + 1} {m}" for k, m in enumerate(des.cap_count)) + "}")
    lines.append("    arrays {" + " ".join(f"{d.name} {{units {d.units} c {d.c} b {d.b} e {d.e}}}" for d in des.devices) + "}")
    lines.append("}")
    return "\n".join(lines) + "\n"
