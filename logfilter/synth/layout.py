"""Core layout plan: the arrays that the library's generators draw, from the synthesised design.

Every npn13G2 unit, MOS width and capacitor unit of the core's netlist lands in exactly one
array, and tests/test_layout.py holds the two to each other.
"""
from dataclasses import dataclass, field

HBT_ROW_MAX = 48        # units in one array row (one row of about 290 um at 5.8 um)
BIAS_UNIT_UM = 8.0      # W of one bias_src or bias_snk cell (L 4 um)
BIAS_L_UM = 4.0
FINGER_MAX_UM = 20.0    # widest finger of the bias mirrors and the lead switch
BYPASS_FINGER_UM = 25.0  # finger of the bypass capacitor (L 10 um): LU.a holds p+ within 20 um of its tie
SWITCH_L_UM = 0.13


@dataclass
class HbtArray:
    name: str
    pattern: str                                   # one row of group letters
    pins: dict                                     # letter -> (c, b, e)
    units: dict = field(default_factory=dict)      # letter -> (device, first, last), 1-based


@dataclass
class MosArray:
    name: str
    device: str
    w: float
    l: float
    groups: dict                                   # letter -> units of two fingers
    pins: dict                                     # letter -> drain net; g, s
    ring: str


def spread(groups):
    """Half a palindrome row: each group's half count spread evenly (as tiles::spread does)."""
    keys = []
    for k, (g, n) in enumerate(groups.items()):
        h = n // 2
        keys += [((i + 0.5) / h, k, g) for i in range(h)]
    return [g for _, _, g in sorted(keys)]


def row_pattern(groups):
    """A one-row palindrome: halves spread evenly, at most one group of odd count at the centre."""
    odd = [g for g, n in groups.items() if n % 2]
    if len(odd) > 1:
        raise ValueError(f"layout: groups {groups} have more than one odd count, which one row cannot centre")
    half = "".join(spread(groups))
    return half + "".join(odd) + half[::-1]


def hbt_arrays(devices, row_max=HBT_ROW_MAX):
    """Matched sets by base net: a diode-connected device (c = b) shares its units equally
    among the devices whose base it drives, one pair per array, halved until a row holds it.
    Devices on a base with no diode stand alone."""
    by_base = {}
    for d in devices:
        by_base.setdefault(d.b, []).append(d)
    arrays = []
    for base, devs in by_base.items():
        diodes = [d for d in devs if d.c == d.b]
        others = [d for d in devs if d.c != d.b]
        if len(diodes) > 1:
            raise ValueError(f"layout: base {base} has {len(diodes)} diode-connected devices")
        if not diodes:
            for d in others:
                arrays.append(HbtArray(d.name, "A" * d.units, {"A": (d.c, d.b, d.e)}, {"A": (d.name, 1, d.units)}))
            continue
        diode, = diodes
        if not others:
            raise ValueError(f"layout: diode {diode.name} drives no other device")
        share, rest = divmod(diode.units, len(others))
        if rest or share % 2:
            raise ValueError(f"layout: {diode.name}'s {diode.units} units do not split into even shares "
                             f"for {', '.join(d.name for d in others)}")
        first = 1
        for d in others:
            if d.units % 2:
                raise ValueError(f"layout: {d.name} has {d.units} units; a pair needs even counts")
            parts = 1
            while (share + d.units) // parts > row_max:
                parts *= 2
            if share % (2 * parts) or d.units % (2 * parts):
                raise ValueError(f"layout: {diode.name} and {d.name} ({share} + {d.units} units) do not halve "
                                 f"into rows of {row_max}")
            a, b = share // parts, d.units // parts
            for p in range(parts):
                suffix = chr(ord("a") + p) if parts > 1 else ""
                arrays.append(HbtArray(
                    f"{diode.name}_{d.name}{suffix}", row_pattern({"A": a, "B": b}),
                    {"A": (diode.c, diode.b, diode.e), "B": (d.c, d.b, d.e)},
                    {"A": (diode.name, first + p * a, first + (p + 1) * a - 1),
                     "B": (d.name, 1 + p * b, (p + 1) * b)}))
            first += share
    return arrays


def finger(total_um, w_max, fingers=2):
    """The widest finger, at most w_max, that draws total_um as whole units of two fingers."""
    steps = round(total_um / fingers / 0.005)
    for k in range(1, steps + 1):
        w = total_um / fingers / k
        if w <= w_max + 1e-9 and abs(w / 0.005 - round(w / 0.005)) < 1e-6:
            return round(w, 3), k
    raise ValueError(f"layout: {total_um:g} um draws as no whole finger")


def bias_arrays(name, device, gate, supply, ring, loads, w_max=FINGER_MAX_UM):
    """Bias mirror outputs (node -> unit cells) merged by node, drawn in one array at the widest
    finger that every node's width divides into; nodes that would force a narrower finger
    go to a side array of their own."""
    widths = {}
    for node, m in loads:
        widths[node] = widths.get(node, 0.0) + m * BIAS_UNIT_UM
    # the main finger: the widest that divides most of the width
    best = None
    for node, total in widths.items():
        w, _ = finger(total, w_max)
        fits = sum(t for t in widths.values() if abs(t / (2 * w) - round(t / (2 * w))) < 1e-9)
        if best is None or fits > best[1] or (fits == best[1] and w > best[0]):
            best = (w, fits)
    w = best[0]
    main = {n: t for n, t in widths.items() if abs(t / (2 * w) - round(t / (2 * w))) < 1e-9}
    side = {n: t for n, t in widths.items() if n not in main}
    out = [mos_array(name, device, w, BIAS_L_UM, main, gate, supply, ring)]
    for k, (node, total) in enumerate(side.items()):
        ws, _ = finger(total, w_max)
        out.append(mos_array(f"{name}_{node}", device, ws, BIAS_L_UM, {node: total}, gate, supply, ring))
    return out


def mos_array(name, device, w, l, widths, gate, source, ring):
    letters = {}
    pins = {}
    for k, (node, total) in enumerate(widths.items()):
        g = chr(ord("A") + k)
        letters[g] = round(total / (2 * w))
        pins[g] = node
    pins["g"] = gate
    pins["s"] = source
    row_pattern(letters)
    return MosArray(name, device, w, l, letters, pins, ring)


def plan(des, bypass_um):
    """Every array of the core: npn13G2 pairs, bias mirrors, lead switch and bypass, MIM and rppd."""
    hbt = hbt_arrays(des.devices)
    src = [(node, round(r * des.bias_units)) for node, r, _ in des.sources]
    snk = [(node, round(r * des.bias_units)) for node, r, _ in des.sinks]
    mos = bias_arrays("bias_p", "sg13_lv_pmos", "vbp", "vdd", "well", src)
    mos += bias_arrays("bias_n", "sg13_lv_nmos", "vbn", "vss", "sub", snk)
    for r in des.leads if des.lead_switch_w else []:
        k = r.state + 1
        w, _ = finger(des.lead_switch_w, FINGER_MAX_UM)
        mos.append(mos_array(f"sw{k}", "sg13_lv_nmos", w, SWITCH_L_UM, {f"q{k}": des.lead_switch_w},
                             "vlead", f"p{k}", "none"))
    if des.bypass_m:
        total = des.bypass_m * bypass_um
        w, _ = finger(total, BYPASS_FINGER_UM)
        mos.append(mos_array("bypass", "sg13_lv_pmos", w, bypass_um, {"se": total}, f"n{des.order}", "se", "well"))
    return hbt, mos
