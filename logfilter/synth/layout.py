"""Core layout plan: the arrays that the library's generators draw, from the synthesised design.

Every npn13G2 unit, MOS width and capacitor unit of the core's netlist lands in exactly one
array, and tests/test_layout.py holds the two to each other.
"""
from dataclasses import dataclass, field

HBT_ROW_MAX = 48        # units in one array row (one row of about 290 um at 5.8 um)
BIAS_UNIT_UM = 8.0      # W of one bias_src or bias_snk cell (L 4 um)
BIAS_L_UM = 4.0
BIAS_ROW_MAX = 37       # units of two fingers in one row of a bias array (about 330 um)
BYPASS_FINGER_UM = 25.0  # finger of the bypass capacitor (L 10 um): LU.a holds p+ within 20 um of its tie
SWITCH_L_UM = 0.13
SWITCH_FINGER_UM = 5.0  # the lead switch: many drains, so many Via1 and Via2 in parallel on its lead path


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
            return round(w, 3)
    raise ValueError(f"layout: {total_um:g} um draws as no whole finger")


def bias_arrays(name, device, gate, supply, ring, loads, row_max=BIAS_ROW_MAX):
    """Bias mirror outputs (node -> unit cells), merged by node, drawn in fingers of the unit
    cell itself: the kit's lv MOS carry a current per um that moves with W (an NMOS finger of
    20 um about 40 % more than 2.5 of 8 um, at the unit's gate voltage), so only the reference's
    own finger copies it. A unit of the array is two fingers; a node of an odd cell count puts
    its last cell in a side array as two fingers of half the width. Nodes are packed, largest
    first, into one-row arrays of at most row_max units (a node larger than that in equal
    parts), at most one odd count an array."""
    cells = {}
    for node, m in loads:
        cells[node] = cells.get(node, 0) + m
    parts = []
    for node, c in cells.items():
        n = c // 2
        k = -(-n // row_max)
        parts += [(node, n // k + (1 if i < n % k else 0)) for i in range(k)] if n else []
    bins = []
    for node, n in sorted(parts, key=lambda kv: -kv[1]):
        for b in bins:
            if node not in b and drawable(dict(b, **{node: n}), row_max):
                b[node] = n
                break
        else:
            bins.append({node: n})
    out = []
    for k, b in enumerate(bins):
        label = name if k == 0 else f"{name}{k + 1}"
        out.append(mos_array(label, device, BIAS_UNIT_UM, BIAS_L_UM, {n: u * 2 * BIAS_UNIT_UM for n, u in b.items()},
                             gate, supply, ring))
    half = {n: BIAS_UNIT_UM for n, c in cells.items() if c % 2}
    if half:
        out.append(mos_array(f"{name}_half", device, BIAS_UNIT_UM / 2, BIAS_L_UM, half, gate, supply, ring))
    return out


def drawable(groups, row_max):
    """Whether the mirror generator draws these unit counts in one row of at most row_max
    units: one row, since a second row's Metal4 links at the array's ends would cross the
    core's Metal4 stubs."""
    return sum(groups.values()) <= row_max and sum(n % 2 for n in groups.values()) <= 1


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
        w = finger(des.lead_switch_w, SWITCH_FINGER_UM)
        mos.append(mos_array(f"sw{k}", "sg13_lv_nmos", w, SWITCH_L_UM, {f"q{k}": des.lead_switch_w},
                             "vlead", f"p{k}", "none"))
    if des.bypass_m:
        total = des.bypass_m * bypass_um
        w = finger(total, BYPASS_FINGER_UM)
        mos.append(mos_array("bypass", "sg13_lv_pmos", w, bypass_um, {"se": total}, f"n{des.order}", "se", "well"))
    return hbt, mos
