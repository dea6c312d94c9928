"""Vce scan

Every npn13G2 instance of the netlist a bench simulates, with the ngspice names of its
collector, base and emitter nets, and the worst collector-emitter voltage and reverse
emitter-base voltage over them.

The instances are found by reading the netlist, not from a list: the bench's top instance
line is expanded through every .subckt of the netlist; a subcircuit the netlist does not
define is a kit device, and those named npn13G2 (any case) are the ones scanned. None found,
or a line that cannot be read, is an error.
"""


class ScanError(Exception):
    pass


def _lines(text):
    """Logical lines: comments dropped, '+' continuations joined, lower case."""
    out = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not out:
                raise ScanError(f"a continuation line with nothing to continue: '{raw}'")
            out[-1] += " " + line.lstrip()[1:]
        else:
            out.append(line.strip())
    return [l.lower() for l in out]


def _positional(tokens):
    return [t for t in tokens if "=" not in t]


def parse(text):
    """{subckt name: (ports, [(instance, nodes, reference)])}"""
    subs, cur = {}, None
    for line in _lines(text):
        tok = line.split()
        head = tok[0]
        if head == ".subckt":
            if cur is not None:
                raise ScanError(f"a .subckt inside .subckt {cur}: '{line}'")
            pos = _positional(tok[1:])
            if not pos:
                raise ScanError(f"a .subckt without a name: '{line}'")
            cur = pos[0]
            subs[cur] = (pos[1:], [])
        elif head == ".ends":
            if cur is None:
                raise ScanError(f"an .ends without .subckt: '{line}'")
            cur = None
        elif head.startswith("x"):
            pos = _positional(tok)
            if len(pos) < 3:
                raise ScanError(f"an instance line with no nets or no subcircuit: '{line}'")
            if cur is None:
                continue          # top-level lines of a cell file: not part of any cell
            subs[cur][1].append((pos[0], pos[1:-1], pos[-1]))
    if cur is not None:
        raise ScanError(f".subckt {cur} has no .ends")
    return subs


def kit_devices(text, top_line):
    """Every kit device under the bench's top instance (an instance of a subcircuit that the
    netlist does not define): [(path, nets, subcircuit)] with ngspice net names."""
    subs = parse(text)
    tok = _positional(top_line.lower().split())
    if len(tok) < 3 or not tok[0].startswith("x"):
        raise ScanError(f"the top instance line cannot be read: '{top_line}'")
    found = []

    def walk(name, nets, ref, prefix):
        if ref not in subs:
            found.append((prefix + name, list(nets), ref))
            return
        ports, body = subs[ref]
        if len(ports) != len(nets):
            raise ScanError(f"{prefix}{name} gives {ref} {len(nets)} nets for {len(ports)} ports")
        here = dict(zip(ports, nets))
        path = prefix + name + "."
        for inst, inets, iref in body:
            mapped = [here.get(n, n if n == "0" else path + n) for n in inets]
            walk(inst, mapped, iref, path)

    walk(tok[0], tok[1:-1], tok[-1], "")
    return found


def instances(text, top_line):
    """Every npn13G2 under the bench's top instance: [(path, c, b, e)] with ngspice net names."""
    found = []
    for path, nets, ref in kit_devices(text, top_line):
        if ref != "npn13g2":
            continue
        if len(nets) < 3:
            raise ScanError(f"npn13G2 instance {path} has {len(nets)} nets")
        found.append((path, nets[0], nets[1], nets[2]))
    if not found:
        raise ScanError("no npn13G2 instance in the netlist the bench simulates")
    return found


def worst(devs, volts):
    """Worst Vce and worst reverse Veb over devices (and time): ((value, device), (value, device)).
    volts maps a net name to a voltage or a sequence of them; '0' is ground."""
    def v(n):
        if n == "0":
            return 0.0
        if n not in volts:
            raise ScanError(f"no voltage for net {n}")
        return volts[n]

    best_ce, best_eb = None, None
    for path, c, b, e in devs:
        vc, vb, ve = v(c), v(b), v(e)
        ce = _max(_sub(vc, ve))
        eb = _max(_sub(ve, vb))
        if best_ce is None or ce > best_ce[0]:
            best_ce = (ce, path)
        if best_eb is None or eb > best_eb[0]:
            best_eb = (eb, path)
    if best_ce is None:
        raise ScanError("no device to scan")
    return best_ce, best_eb


def _sub(a, b):
    if isinstance(a, (int, float)) and isinstance(b, (int, float)):
        return a - b
    a = a if not isinstance(a, (int, float)) else [a] * len(b)
    b = b if not isinstance(b, (int, float)) else [b] * len(a)
    return [x - y for x, y in zip(a, b)]


def _max(x):
    return x if isinstance(x, (int, float)) else max(x)


def nets(devs):
    """The distinct nets the scan needs, ground left out."""
    return sorted({n for _, c, b, e in devs for n in (c, b, e) if n != "0"})

