"""Filter benches

    python3 logfilter/benches/run.py BENCH

BENCH: tune ac ac25 ac100 thd thd25 thd100 noise noise25 noise100 supply startup twotone

Run by signoff once per corner, temperature and sample, with $SIGNOFF_HEADER, $SIGNOFF_NETLIST,
$SIGNOFF_DIR and $SIGNOFF_VDD set. Exits 1 when a simulation or a measurement fails; a search
that runs out of its range is held at its end, and the bench prints its figures there and exits 0.
"""
import csv
import math
import os
import sys
import tomllib

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import spice  # noqa: E402
import vcescan  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(HERE))
with open(os.path.join(ROOT, "logfilter", "synth", "design.toml"), "rb") as _f:
    DESIGN = tomllib.load(_f)

TRIM_BITS = DESIGN["trim"]["bits"]   # out_trim's bits, trim0 up (synth refuses any but the cell's)
TOP = "Xdut vdd 0 itune iin iout vref " + " ".join(f"trim{k}" for k in range(TRIM_BITS)) + " logfilter"
VREF = DESIGN["tuning"]["vref_v"]    # the reference node, fed in (datasheet)
N_NPN = DESIGN["tuning"]["n"]
K_Q = 8.617333262e-5                 # Boltzmann constant over the electron charge, V/K
I_T = DESIGN["tuning"]["i_t"]        # the core's tuning current at the design point
INPUT_RATIO = DESIGN["tuning"]["input_ratio"]   # the tuning input's current over I_t
IREF_RATIO = DESIGN["tuning"]["iref_ratio"]     # I_ref over I_t
STATE2_IDLE = 1 + DESIGN["bias"]["state_offset"][1]   # state 2's quiescent current over I_ref
X_NOMINAL = I_T * INPUT_RATIO        # the tuning input's current at the design point
RANGE = (0.28, 4.00)                 # datasheet tuning range, in units of X_NOMINAL
# the output trim: the code that gives the output level shift its design bias by W/L, the code
# of the most current, and the production trim's condition (edge, temperature, gain sought)
CODE_NOMINAL = round((DESIGN["trim"]["shift_ratio"] - DESIGN["trim"]["fixed_ratio"]) / DESIGN["trim"]["lsb_ratio"])
CODE_MAX = 2 ** TRIM_BITS - 1
TRIM_EDGE, TRIM_TEMP, TRIM_TARGET_DB = 50e6, 27.0, 0.0
# the small-signal input and the output current as a voltage, 1 V per A (noiseless)
NOISE_PROBE = ["IIN 0 iin dc 0 ac 1", "HOUT nout 0 VM 1"]


class NoEdge(spice.SimError):
    pass


def without_dummies(text):
    """The netlist less its dummy npn13G2: instances whose every terminal lies on one net
    (NET, or the pieces NET__* of an RC extraction). They carry no current, and the kit's
    model, whose self-heating divides by a dissipation of zero, sends every operating point
    that holds one to gmin stepping (19 s against 0.3 s for the extracted core). Returns the
    text and the number left out."""
    out, dropped, skip = [], 0, False
    for line in text.splitlines():
        if skip and line.startswith("+"):
            continue
        skip = False
        f = line.split()
        if len(f) >= 6 and f[0][:1] in "Xx" and f[5].lower() == "npn13g2":
            if len({n.split("__")[0] for n in f[1:5]}) == 1:
                dropped += 1
                skip = True
                continue
        out.append(line)
    return "\n".join(out) + "\n", dropped


class Bench:
    def __init__(self, name):
        self.name = name
        for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
            if not os.environ.get(key):
                raise SystemExit(f"run.py: {key} is not set (signoff sets it)")
        self.header = os.environ["SIGNOFF_HEADER"]
        self.dir = os.environ["SIGNOFF_DIR"]
        self.netlist = os.path.join(self.dir, "netlist.spice")
        with open(os.environ["SIGNOFF_NETLIST"]) as f:
            text, dropped = without_dummies(f.read())
        with open(self.netlist, "w") as f:
            f.write(text)
        if dropped:
            print(f"# {dropped} dummy npn13G2 left out of the netlist (every terminal on one net)")
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.corner = os.environ.get("SIGNOFF_CORNER", "tt")
        self.temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
        with open(self.netlist) as f:
            self.devs = vcescan.instances(f.read(), TOP)
        self.nets = vcescan.nets(self.devs)
        self.vce, self.veb = 0.0, -1e9
        self.vce_at, self.veb_at = "", ""
        self.steps = 0
        self.code = CODE_NOMINAL
        self.trim_held = ""
        self.temp_override = None
        self.op = {}
        self.tuned = {}

    def held(self, itune):
        """The filter held at its operating point: vref, the tuning input, iout on a source of
        its own through the sense source VM."""
        return ([f"VREF vref 0 {VREF}", f"IT 0 itune dc {itune:.6e}", f"VOUT vo 0 {self.vdd}", "VM vo iout 0"]
                + trim_sources(self.code, self.vdd))

    def deck(self, title, body, control, klu=True):
        """KLU solves the filter's operating point from a nodeset several times faster than
        ngspice's default solver, to within 0.001 dB. From nothing it fails where the default
        solver's gmin stepping gets through, so a bench's first operating point goes without it,
        and so does the noise analysis, which ngspice refuses with it."""
        klu = klu and bool(self.op)
        temp = [f"option temp={self.temp_override:g}"] if self.temp_override is not None else []
        return "\n".join([
            f"logfilter {title}",
            f".include {self.header}",
            f".include {self.netlist}",
            TOP,
            f"VDD vdd 0 {self.vdd}",
            body,
            *self.nodeset_lines(),
            *([".options klu"] if klu else []),
            ".control",
            "set num_threads=1",
            "set filetype=ascii",
            *temp,
            control,
            ".endc",
            ".end",
        ]) + "\n"

    def keep_nodeset(self, op):
        """Start every later operating point from this one: without it ngspice reaches the
        filter's operating point only through gmin stepping, several times slower."""
        self.op = {k[2:-1]: float(np.real(v)[0]) for k, v in op.items() if k.startswith("v(") and "#" not in k}

    def nodeset_lines(self):
        """The last operating point as nodesets, the trim's logic nodes (where the netlist names
        them) at the levels of the present code: left at an earlier code's levels they send
        ngspice back to gmin stepping."""
        if not self.op:
            return []
        values = dict(self.op)
        vbp = values.get("xdut.vbp")
        for k in range(TRIM_BITS):
            bit = self.code >> k & 1
            for name, level in ((f"xdut.xt.tb{k}", 0.0 if bit else self.vdd),
                                (f"xdut.xt.gp{k}", (vbp if bit else self.vdd))):
                if name in values and level is not None:
                    values[name] = level
        pairs = [f"v({k})={v:.9g}" for k, v in values.items()]
        return [".nodeset " + " ".join(pairs[i:i + 8]) for i in range(0, len(pairs), 8)]

    def scan(self, raw):
        (ce, dce), (eb, deb) = vcescan.worst(self.devs, spice.node_voltages(raw, self.nets))
        if float(ce) > self.vce:
            self.vce, self.vce_at = float(ce), dce
        if float(eb) > self.veb:
            self.veb, self.veb_at = float(eb), deb

    def prime(self, itune):
        """An operating point at the nominal trim code, kept as the nodesets of the run that
        follows. From nothing the operating point at another code can fail where the nominal
        one converges (supply at code 127, ss -40 C, design review case 12); the operating
        point that the bench then measures is the same one."""
        code, self.code = self.code, CODE_NOMINAL
        self.steps += 1
        name = f"prime{self.steps}"
        body = "\n".join(self.held(itune) + ["IIN 0 iin dc 0"])
        try:
            spice.run(self.deck(f"operating point at trim code {CODE_NOMINAL}, itune = {itune * 1e6:.3f} uA",
                                body, f"op\nwrite {name}_op.raw"), name, self.dir)
        finally:
            self.code = code
        self.keep_nodeset(spice.read_raw(os.path.join(self.dir, f"{name}_op.raw")))

    # --- one AC run at a tuning current: op (scanned) and the gain from iin to iout
    def ac(self, itune, f_lo=1e5, f_hi=500e6, points=25):
        if not self.op and self.code != CODE_NOMINAL:
            self.prime(itune)
        self.steps += 1
        name = f"ac{self.steps}"
        body = "\n".join(self.held(itune) + ["IIN 0 iin dc 0 ac 1"])
        control = "\n".join(["op", f"write {name}_op.raw", f"ac dec {points} {f_lo:g} {f_hi:g}",
                             f"write {name}_ac.raw i(vm)"])
        spice.run(self.deck(f"ac step at itune = {itune * 1e6:.3f} uA", body, control), name, self.dir)
        op = spice.read_raw(os.path.join(self.dir, f"{name}_op.raw"))
        self.scan(op)
        self.keep_nodeset(op)
        ac = spice.read_raw(os.path.join(self.dir, f"{name}_ac.raw"))
        f = np.real(ac["frequency"])
        h = ac["i(vm)"]
        iout_dc = float(np.real(op["i(vm)"])[0]) if "i(vm)" in op else None
        return f, 20 * np.log10(np.abs(h)), iout_dc

    def iref(self, itune):
        """The quiescent input bias I_ref, read from DC operating points (see iref_from_sweep)."""
        self.steps += 1
        name = f"iref{self.steps}"
        body = "\n".join(self.held(itune) + ["IIN iin 0 dc 0"])
        # the sweep reaches 2.4 I_ref (0.6 itune at I_ref = I_t / 4, itune = I_t)
        hi = 2.4 * IREF_RATIO * itune / INPUT_RATIO
        control = "\n".join([f"dc IIN 0 {hi:.6e} {hi / 600:.6e}", f"write {name}.raw v(iin)"])
        spice.run(self.deck(f"input bias at itune = {itune * 1e6:.3f} uA", body, control), name, self.dir)
        raw = spice.read_raw(os.path.join(self.dir, f"{name}.raw"))
        sweep = [k for k in raw if k.startswith("i(")]
        if not sweep or "v(iin)" not in raw:
            raise spice.SimError(f"{name}.raw holds no sweep current or no v(iin)")
        return iref_from_sweep(np.real(raw[sweep[0]]), np.real(raw["v(iin)"]), self.temp)

    def edge(self, f, g):
        """The edge, or the sweep's top where the gain never falls through -1 dB below its DC
        point: the edge then lies past the sweep, and a search steps down toward it."""
        try:
            return edge(f, g)
        except NoEdge:
            return float(f[-1])

    def at(self):
        return self.temp if self.temp_override is None else self.temp_override

    def start(self, target):
        if (self.at(), target) in self.tuned:
            return self.tuned[(self.at(), target)]
        return start_current(self.corner, self.at(), target)

    def tune(self, target, steps=12, tol=0.002):
        """Secant search on itune for the edge at target (Hz); at most `steps` AC runs, every
        one inside the datasheet's tuning range. A search that asks to pass a bound of the
        range is held at that bound, says so, and returns the sweep there, so the bench
        measures a filter that cannot be tuned instead of failing. A search that finds no edge
        within tol in its steps is held likewise, at the run whose edge came nearest."""
        lo, hi = RANGE[0] * X_NOMINAL, RANGE[1] * X_NOMINAL
        x0 = clamp(self.start(target), lo, hi)
        f, g, idc = self.ac(x0)
        e0 = self.edge(f, g)
        self.progress(x0, e0)
        if abs(e0 / target - 1) < tol:
            self.tuned[(self.at(), target)] = x0
            return x0, f, g, e0, idc
        nearest = (abs(e0 / target - 1), x0, f, g, e0, idc)
        x1 = clamp(x0 * target / e0, lo, hi)
        if x1 == x0 and x0 in (lo, hi):
            return self.hold(target, x0, f, g, e0, idc)
        for _ in range(steps - 1):
            f, g, idc = self.ac(x1)
            e1 = self.edge(f, g)
            self.progress(x1, e1)
            if abs(e1 / target - 1) < tol:
                self.tuned[(self.at(), target)] = x1
                return x1, f, g, e1, idc
            if abs(e1 / target - 1) < nearest[0]:
                nearest = (abs(e1 / target - 1), x1, f, g, e1, idc)
            # an edge that did not move gives the secant no slope: step in proportion instead
            x2 = x1 + (target - e1) * (x1 - x0) / (e1 - e0) if e1 != e0 else 0.0
            if not x2 > 0:
                x2 = x1 * target / e1
            x2 = clamp(x2, lo, hi)
            if x2 == x1 and x1 in (lo, hi):
                return self.hold(target, x1, f, g, e1, idc)
            x0, e0, x1 = x1, e1, x2
        return self.hold(target, *nearest[1:], steps=steps)

    def hold(self, target, itune, f, g, e, idc, steps=None):
        """The search held at a bound of the range that the edge asks to pass, or after its
        steps at the run whose edge came nearest the target."""
        if steps is None:
            side = "bottom" if itune == RANGE[0] * X_NOMINAL else "top"
            print(f"# the edge search ran out of the tuning range: {target / 1e6:g} MHz sought, held at its {side}, "
                  f"itune = {itune * 1e6:.6g} uA, where the edge is {e / 1e6:.6g} MHz", flush=True)
        else:
            print(f"# the edge search found no {target / 1e6:g} MHz edge in {steps} steps: held at the nearest, "
                  f"itune = {itune * 1e6:.6g} uA, where the edge is {e / 1e6:.6g} MHz", flush=True)
        self.tuned[(self.at(), target)] = itune
        return itune, f, g, e, idc

    def progress(self, itune, edge):
        print(f"{self.name}: itune {itune * 1e6:.1f} uA, edge {edge / 1e6:.2f} MHz", flush=True)

    def gains(self, itune, codes):
        """The gain at 100 kHz (dB) at each trim code, itune held, one ngspice run a code."""
        out = []
        for code in codes:
            self.code = code
            self.steps += 1
            name = f"trim{self.steps}"
            body = "\n".join(self.held(itune) + ["IIN 0 iin dc 0 ac 1"])
            spice.run(self.deck(f"trim code {code} at itune = {itune * 1e6:.3f} uA", body,
                                f"ac lin 1 1e5 1e5\nwrite {name}.raw i(vm)"), name, self.dir)
            h = spice.read_raw(os.path.join(self.dir, f"{name}.raw"))["i(vm)"]
            out.append(20 * math.log10(abs(h[0])))
        return out

    def trim(self):
        """The production trim: the edge tuned to 50 MHz at 27 C, the code searched on the gain
        at 100 kHz alone and then held for the rest of the run. Returns that gain."""
        self.temp_override = TRIM_TEMP
        it, f, g, _, _ = self.tune(TRIM_EDGE)
        self.untrimmed = g[0]
        self.code, gain, self.trim_held = search_code(lambda codes: self.gains(it, codes), self.code, g[0])
        if self.trim_held:
            print(f"# {self.trim_held}", flush=True)
        self.temp_override = None
        print(f"{self.name}: trim code {self.code}, {gain:.3f} dB at 27 C", flush=True)
        return gain

    def done(self):
        print(f"vce_max_v = {self.vce:.6g}")
        print(f"veb_rev_max_v = {self.veb:.6g}")
        print(f"# worst Vce at {self.vce_at}, worst reverse Veb at {self.veb_at}")
        print(f"npn13g2_scanned = {len(self.devs)}")
        print(f"sim_steps = {self.steps}")


def clamp(x, lo, hi):
    return min(max(x, lo), hi)


def trim_sources(code, vdd):
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= CODE_MAX:
        raise spice.SimError(f"trim code {code!r} is outside 0 to {CODE_MAX}")
    return [f"VTRIM{k} trim{k} 0 {vdd if code >> k & 1 else 0}" for k in range(TRIM_BITS)]


def search_code(measure, start, start_gain, lo=0, hi=CODE_MAX, target=TRIM_TARGET_DB):
    """The code whose gain lies nearest target (dB). measure takes a list of codes and returns
    their gains; start_gain is the gain at start, already known. The gain must rise with the
    code. Returns (code, gain, held): held is empty, or says that the target lies beyond an end
    of the range by more than half a step there and the search was held at that end."""
    seen = {start: start_gain}

    def get(codes):
        new = [c for c in codes if c not in seen]
        if new:
            values = measure(new)
            if len(values) != len(new):
                raise spice.SimError(f"the trim measured {len(values)} gains for {len(new)} codes")
            for c, value in zip(new, values):
                if not math.isfinite(value):
                    raise spice.SimError(f"the gain at trim code {c} is {value}")
                seen[c] = value

    def nearest():
        return min(seen, key=lambda c: (abs(seen[c] - target), c))

    if not math.isfinite(start_gain):
        raise spice.SimError(f"the gain at trim code {start} is {start_gain}")
    second = start + 32 if start + 32 <= hi else start - 32
    get([second])
    slope = (10 ** (seen[second] / 20) - 10 ** (seen[start] / 20)) / (second - start)
    if not slope > 0:
        raise spice.SimError(f"the gain does not rise with the trim code ({seen[start]:.3f} dB at {start}, "
                             f"{seen[second]:.3f} dB at {second})")
    guess = int(clamp(round(start + (10 ** (target / 20) - 10 ** (seen[start] / 20)) / slope), lo, hi))
    get([c for c in (guess - 1, guess, guess + 1) if lo <= c <= hi])
    best = nearest()
    while True:
        get([c for c in (best - 1, best + 1) if lo <= c <= hi])
        if nearest() == best:
            break
        best = nearest()
    for end, side in ((lo, best + 1), (hi, best - 1)):
        beyond = seen[best] - target if end == lo else target - seen[best]
        if best == end and side in seen and beyond > abs(seen[side] - seen[best]) / 2:
            return best, seen[best], (f"the trim cannot bring the gain at 100 kHz to {target:g} dB: "
                                      f"held at code {best}, which gives {seen[best]:.3f} dB")
    return best, seen[best], ""


def start_current(corner, temp, target):
    """The committed starting tuning current for a corner, temperature and edge (Hz), or the
    design point scaled to the edge where start_itune.csv has no row."""
    with open(os.path.join(HERE, "start_itune.csv")) as fh:
        for row in csv.DictReader(l for l in fh if not l.startswith("#")):
            if row["corner"] == corner and float(row["temp"]) == temp and float(row["edge_mhz"]) == target / 1e6:
                return float(row["itune_ua"]) * 1e-6
    return X_NOMINAL * target / 50e6


def iref_from_sweep(i, v, temp):
    """I_ref from a DC sweep of the current drawn out of iin (i, rising from 0) and the
    compressor node's voltage (v): the current at which the node has fallen by n Ut ln(100),
    where the compressor keeps 1 % of its quiescent current, over 0.99."""
    i, v = np.asarray(i, dtype=float), np.asarray(v, dtype=float)
    if len(i) < 2 or len(i) != len(v) or i[0] != 0:
        raise spice.SimError("the input-bias sweep is empty, uneven or does not start at 0")
    drop = v[0] - v
    level = N_NPN * K_Q * (temp + 273.15) * math.log(100)
    k = np.where(drop >= level)[0]
    if not len(k) or k[0] == 0:
        raise spice.SimError("the input bias could not be read: the compressor node never fell by n Ut ln 100")
    j = k[0]
    x = (level - drop[j - 1]) / (drop[j] - drop[j - 1])
    return float(i[j - 1] + x * (i[j] - i[j - 1])) / 0.99


def state_current(v, v_quiet, x_quiet, temp):
    """A state's current over I_ref from its node voltage v: x_quiet at the quiescent voltage
    v_quiet, exponential in the node voltage."""
    nut = N_NPN * K_Q * (temp + 273.15)
    v = np.asarray(v, dtype=float)
    if v.size < 2 or not np.all(np.isfinite(v)) or not math.isfinite(v_quiet) or not x_quiet > 0:
        raise spice.SimError("the state node's record is empty or not a number")
    return x_quiet * np.exp((v - v_quiet) / nut)


def state_swing(t, x, x_quiet, tones):
    """The least current of a state over I_ref as class A sees it: the quiescent x_quiet plus
    the state's components at the tones (amplitude and phase over the record t, x), which can
    fall below zero where the exponential cannot; and the least of x itself."""
    t, x = np.asarray(t, dtype=float), np.asarray(x, dtype=float)
    if t.size < 2 or t.size != x.size or np.any(np.diff(t) <= 0) or not np.all(np.isfinite(x)):
        raise spice.SimError("the state's record is empty, uneven or not a number")
    swing = sum(np.real(harmonic(t, x, f) * np.exp(2j * np.pi * f * t)) for f in tones)
    return float(np.min(x_quiet + swing)), float(np.min(x))


def edge(f, g):
    """Highest frequency at which the gain g (dB, over rising f) falls through -1 dB relative
    to its first point (the DC gain), interpolated in log frequency."""
    f, g = np.asarray(f, dtype=float), np.asarray(g, dtype=float)
    if len(f) < 2 or len(f) != len(g) or np.any(np.diff(f) <= 0):
        raise spice.SimError("the AC sweep is empty, uneven or not rising")
    if not np.all(np.isfinite(g)):
        raise spice.SimError("the AC sweep holds a gain that is not a number")
    ref = g[0] - 1.0
    below = np.where((g[:-1] >= ref) & (g[1:] < ref))[0]
    if not len(below):
        raise NoEdge("the gain never falls through -1 dB below DC")
    k = below[-1]
    x = (ref - g[k]) / (g[k + 1] - g[k])
    return float(10 ** (math.log10(f[k]) + x * (math.log10(f[k + 1]) - math.log10(f[k]))))


def mask_dev(f, g, f_edge):
    """Worst excursion outside the 1 dB ripple band [-1, 0] dB, from the lowest frequency to
    the edge, the absolute gain (DC error counts)."""
    sel = f <= f_edge
    g = g[sel]
    return float(max(0.0, np.max(g), np.max(-1.0 - g)))


def bench_ac(b, target):
    trimmed = b.trim()
    it, f, g, e, _ = b.tune(target)
    if e == f[-1]:
        print("# no -1 dB crossing below the sweep's top: fedge_mhz is that top, and the mask spans the sweep")
    print(f"mask_dev_db = {mask_dev(f, g, e):.6g}")
    print(f"fedge_mhz = {e / 1e6:.6g}")
    print(f"itune_ua = {it * 1e6:.6g}")
    print(f"dc_gain_db = {g[0]:.6g}")
    print(f"trim_code = {b.code}")
    print(f"trim_gain_db = {trimmed:.6g}")
    print(f"untrimmed_gain_db = {b.untrimmed:.6g}")


def bench_tune(b):
    for label, r in (("lo", RANGE[0]), ("hi", RANGE[1])):
        f, g, _ = b.ac(r * X_NOMINAL, f_lo=1e5, f_hi=5e9)
        e = b.edge(f, g)
        # an edge outside 5 to 500 MHz, or none below the sweep's top, is not the filter's own:
        # the figure is printed as the end of the sweep that fails its row (edge_low is a
        # maximum, edge_high a minimum)
        if not 5e6 <= e <= 500e6:
            found = "no -1 dB crossing" if e == f[-1] else f"an edge at {e / 1e6:.6g} MHz"
            print(f"# the {label} end of the range gives {found}, outside 5 to 500 MHz: "
                  f"fedge_{label}_mhz is the sweep's {'top' if label == 'lo' else 'bottom'}")
            e = f[-1] if label == "lo" else f[0]
        print(f"fedge_{label}_mhz = {e / 1e6:.6g}")
    print(f"itune_lo_ua = {RANGE[0] * X_NOMINAL * 1e6:.6g}")
    print(f"itune_hi_ua = {RANGE[1] * X_NOMINAL * 1e6:.6g}")


def tran(b, name, body, stop, step, save_extra, start=0.0):
    nets = " ".join(f"v({n})" for n in b.nets)
    control = "\n".join([f"save {nets} {save_extra}", f"tran {step:g} {stop:g} {start:g}",
                         f"write {name}.raw"])
    spice.run(b.deck(f"{name} transient", body, control), name, b.dir)
    raw = spice.read_raw(os.path.join(b.dir, f"{name}.raw"))
    b.scan(raw)
    b.steps += 1
    return raw


def harmonic(t, x, freq):
    """Complex amplitude of x at freq over the whole record (whole periods), trapezoid."""
    w = np.exp(-2j * np.pi * freq * t)
    return 2 * np.trapezoid(x * w, t) / (t[-1] - t[0])


def bench_thd(b, target=50e6):
    """THD at a fifth of the edge (10 MHz at the 50 MHz edge), input peak I_ref / 2, 250 time
    steps a period (500 moved no figure by more than 0.01 dB, logfilter/study/core.md)."""
    it, _, _, _, _ = b.tune(target)
    iref = b.iref(it)
    f0, periods, settle = target / 5, 8, 2
    t_end = (settle + periods) / f0
    body = "\n".join(b.held(it) + [f"IIN 0 iin dc 0 sin(0 {iref / 2:.6e} {f0:g})"])
    raw = tran(b, "thd", body, t_end, 1 / (250 * f0), "i(vm)")
    t = np.real(raw["time"])
    y = np.real(raw["i(vm)"])
    tu = np.linspace(settle / f0, t_end, periods * 400 + 1)
    yu = np.interp(tu, t, y)
    fund = abs(harmonic(tu, yu, f0))
    harm = [abs(harmonic(tu, yu, k * f0)) for k in range(2, 10)]
    thd = 20 * math.log10(math.sqrt(sum(h * h for h in harm)) / fund)
    print(f"thd_db = {thd:.6g}")
    print(f"iref_ua = {iref * 1e6:.6g}")
    print(f"fund_ua = {fund * 1e6:.6g}")


def bench_twotone(b):
    it, _, _, _, _ = b.tune(50e6)
    iref = b.iref(it)
    # 44 and 48 MHz: a common period of 250 ns holds whole periods of both tones and of the
    # third-order products at 40 and 52 MHz
    f1, f2 = 44e6, 48e6
    base = 4e6
    settle, periods = 0.1e-6, 1
    t_end = settle + periods / base
    body = "\n".join(b.held(it) + [f"IIN 0 iin dc 0 sin(0 {iref / 4:.6e} {f1:g})",
                      f"IIN2 0 iin dc 0 sin(0 {iref / 4:.6e} {f2:g})"])
    # 0.15 ns: 0.1 ns moved IM3 by at most 0.034 dB (logfilter/study/core.md)
    raw = tran(b, "twotone", body, t_end, 0.15e-9, "i(vm)")
    t = np.real(raw["time"])
    y = np.real(raw["i(vm)"])
    tu = np.linspace(settle, t_end, 5001)
    yu = np.interp(tu, t, y)
    tone = min(abs(harmonic(tu, yu, f1)), abs(harmonic(tu, yu, f2)))
    im3 = max(abs(harmonic(tu, yu, 2 * f1 - f2)), abs(harmonic(tu, yu, 2 * f2 - f1)))
    print(f"im3_db = {20 * math.log10(im3 / tone):.6g}")
    print(f"tone_ua = {tone * 1e6:.6g}")

    # state 2's current over I_ref, from its node against the operating point (t = 0)
    v2 = np.real(raw["v(xdut.n2)"])
    x2 = state_current(np.interp(tu, t, v2), v2[0], STATE2_IDLE, b.temp)
    linear, least = state_swing(tu, x2, STATE2_IDLE, (f1, f2))
    print(f"state2_min_iref = {linear:.6g}")
    print(f"state2_least_iref = {least:.6g}")


def bench_noise(b, target=50e6):
    """Output noise integrated from 1 kHz to twice the edge, against the full scale I_ref / (2
    sqrt 2) rms, with the output trimmed to 0 dB as a die is. A trim held at an end of its
    range leaves the gain off 0 dB, so the full scale is then taken through the gain it left:
    without it a filter with no signal path would show the DR of its quiet output."""
    trimmed = b.trim()
    it, _, _, _, idc = b.tune(target)
    iref = b.iref(it)
    body = "\n".join(b.held(it) + NOISE_PROBE)
    control = "\n".join([f"noise v(nout) IIN dec 20 1e3 {2 * target:g}", "setplot noise2", "write noise_tot.raw all"])
    spice.run(b.deck("noise", body, control, klu=False), "noise", b.dir)
    b.steps += 1
    raw = spice.read_raw(os.path.join(b.dir, "noise_tot.raw"))
    key = [k for k in raw if "onoise_total" in k]
    if not key:
        raise spice.SimError("the noise run wrote no onoise_total")
    n_rms = float(np.real(raw[key[0]])[0])
    fs = iref / (2 * math.sqrt(2))
    gain_db = trimmed if b.trim_held else 0.0
    print(f"dr_db = {20 * math.log10(fs / n_rms) + gain_db:.6g}")
    print(f"inoise_na = {n_rms * 1e9:.6g}")
    print(f"iref_ua = {iref * 1e6:.6g}")
    print(f"iout_dc_ua = {idc * 1e6:.6g}")


def bench_supply(b):
    # the trim's largest current, as any die may need it
    b.code = CODE_MAX
    it, _, _, _, _ = b.tune(50e6)
    body = "\n".join(b.held(it) + ["IIN 0 iin dc 0"])
    control = "\n".join(["op", "write supply_op.raw"])
    spice.run(b.deck("supply", body, control), "supply", b.dir)
    b.steps += 1
    raw = spice.read_raw(os.path.join(b.dir, "supply_op.raw"))
    b.scan(raw)
    i_rail = -float(np.real(raw["i(vdd)"])[0])
    print(f"idd_ma = {(i_rail + it) * 1e3:.6g}")
    print(f"irail_ma = {i_rail * 1e3:.6g}")
    print(f"itune_ua = {it * 1e6:.6g}")


def bench_startup(b):
    it = b.start(50e6)
    ramp, step_at, t_end = 1e-6, 1.5e-6, 4e-6
    body = "\n".join([f"VREF vref 0 pwl(0 0 {ramp:g} {VREF})",
                      f"IT 0 itune pwl(0 0 {step_at:g} 0 {step_at + 10e-9:g} {it:.6e})",
                      f"VOUT vo 0 pwl(0 0 {ramp:g} {b.vdd})", "VM vo iout 0", "IIN 0 iin dc 0"]
                     + [f"VTRIM{k} trim{k} {'vdd' if b.code >> k & 1 else '0'} 0" for k in range(TRIM_BITS)])
    nets = " ".join(f"v({n})" for n in b.nets)
    # 2 ns steps: 1 ns gave the same worst Vce to 0.1 mV at ss and tt, -40 and 85 C on 1.575 V
    control = "\n".join([f"save {nets} i(vm)", f"tran 2n {t_end:g} 0 4n", "write startup.raw"])
    text = b.deck("startup: rail 0 to vdd in 1 us with itune = 0, then itune stepped", body, control)
    text = text.replace(f"VDD vdd 0 {b.vdd}", f"VDD vdd 0 pwl(0 0 {ramp:g} {b.vdd})")
    spice.run(text, "startup", b.dir)
    b.steps += 1
    raw = spice.read_raw(os.path.join(b.dir, "startup.raw"))
    b.scan(raw)
    t = np.real(raw["time"])
    y = np.real(raw["i(vm)"])
    final = y[-1]
    off = np.where(np.abs(y - final) > 0.01 * abs(final))[0]
    settle = (t[off[-1]] - step_at) if len(off) else 0.0
    print(f"settle_after_step_us = {settle * 1e6:.6g}")


BENCHES = {
    "tune": bench_tune,
    "ac": lambda b: bench_ac(b, 50e6),
    "ac25": lambda b: bench_ac(b, 25e6),
    "ac100": lambda b: bench_ac(b, 100e6),
    "thd": bench_thd,
    "thd25": lambda b: bench_thd(b, 25e6),
    "thd100": lambda b: bench_thd(b, 100e6),
    "noise": bench_noise,
    "noise25": lambda b: bench_noise(b, 25e6),
    "noise100": lambda b: bench_noise(b, 100e6),
    "supply": bench_supply,
    "startup": bench_startup,
    "twotone": bench_twotone,
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        raise SystemExit(__doc__)
    name = argv[0]
    if name not in BENCHES:
        raise SystemExit(f"run.py: no bench {name}")
    b = Bench(name)
    try:
        BENCHES[name](b)
    except (spice.SimError, vcescan.ScanError) as exc:
        print(f"run.py {name}: {exc}", file=sys.stderr)
        sys.exit(1)
    b.done()


if __name__ == "__main__":
    main()
