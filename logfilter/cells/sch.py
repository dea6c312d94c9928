"""xschem views of the filter's cells, generated from their SPICE (the source of truth):

    python3 logfilter/cells/sch.py            writes CELL.sch for every CELL.spice here, and
                                              CELL.sym for the cells that others instantiate

Each device is placed from the kit's xschem library (sg13g2_pr) or as the project cell's own
symbol, on a grid; its pins reach their nets through net labels (lab_pin), the cell's ports
through iopin symbols. tests/test_sch.py netlists every .sch with xschem and requires the
same devices, nets and sizes as the SPICE file.
"""
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
PR = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "xschem", "sg13g2_pr")
KIT = {"npn13g2": "npn13G2", "sg13_lv_nmos": "sg13_lv_nmos", "sg13_lv_pmos": "sg13_lv_pmos",
       "sg13_hv_pmos": "sg13_hv_pmos", "cap_cmim": "cap_cmim", "rppd": "rppd"}
HEAD = "v {xschem version=3.4.5 file_version=1.2}\n"


def parse(path):
    text = open(path).read()
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    name, ports, devs = None, [], []
    for l in lines:
        tok = l.split()
        if tok[0].lower() == ".subckt":
            name, ports = tok[1], [t for t in tok[2:] if "=" not in t]
        elif tok[0].lower().startswith("x") and name:
            pos = [t for t in tok if "=" not in t]
            params = dict(t.split("=", 1) for t in tok if "=" in t)
            devs.append((pos[0], pos[1:-1], pos[-1], params))
    if name is None:
        raise SystemExit(f"sch: {path} holds no .subckt")
    return name, ports, devs


def pins(sym_path):
    """Pin names and centres of a symbol, in its own order."""
    out = []
    for l in open(sym_path):
        m = re.match(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+)", l)
        if m:
            x1, y1, x2, y2 = map(float, m.groups()[:4])
            out.append((m.group(5), (x1 + x2) / 2, (y1 + y2) / 2))
    return out


def symbol(name, ports):
    """A box symbol for a project cell, its pins in the cell's port order."""
    h = 20 * len(ports) + 20
    out = [HEAD, "G {}\n", 'K {type=subcircuit\nformat="@name @pinlist @symname m=@m"\ntemplate="name=x1 m=1"\n}\n',
           "V {}\nS {}\nE {}\n", f"L 4 -60 -10 60 -10 {{}}\nL 4 60 -10 60 {h - 10} {{}}\n",
           f"L 4 60 {h - 10} -60 {h - 10} {{}}\nL 4 -60 {h - 10} -60 -10 {{}}\n"]
    for i, p in enumerate(ports):
        y = 10 + 20 * i
        out.append(f"B 5 -82.5 {y - 2.5} -77.5 {y + 2.5} {{name={p} dir=inout}}\n")
        out.append(f"L 4 -80 {y} -60 {y} {{}}\n")
        out.append(f"T {{{p}}} -55 {y - 6} 0 0 0.15 0.15 {{}}\n")
    out.append(f"T {{@symname}} -50 {h - 5} 0 0 0.2 0.2 {{}}\nT {{@name}} -50 -25 0 0 0.2 0.2 {{}}\n")
    return "".join(out)


def schematic(name, ports, devs, cells):
    out = [HEAD, "G {}\nK {}\nV {}\nS {}\nE {}\n"]
    labels = 0
    for i, p in enumerate(ports):
        out.append(f"C {{iopin.sym}} -400 {20 * i} 0 0 {{name=p{i + 1} lab={p}}}\n")
    for k, (inst, nets, ref, params) in enumerate(devs):
        x, y = 250 * (k % 16), 250 * (k // 16)
        key = ref.lower()
        if key in KIT:
            sym = f"sg13g2_pr/{KIT[key]}.sym"
            pinlist = pins(os.path.join(PR, KIT[key] + ".sym"))
            attrs = dict(params)
            attrs["model"] = KIT[key]
            attrs["spiceprefix"] = "X"
            if key == "rppd":                    # its third net is an attribute, @body
                attrs["body"] = nets[2]
                nets = nets[:2]
            label = inst[1:] if inst[0].lower() == "x" else inst
        elif ref in cells:
            sym = f"{ref}.sym"
            pinlist = [(p, -80.0, 10 + 20 * j) for j, p in enumerate(cells[ref])]
            attrs = dict(params)
            attrs.setdefault("m", "1")
            label = inst
        else:
            raise SystemExit(f"sch: {name}: no symbol for {ref}")
        if len(pinlist) != len(nets):
            raise SystemExit(f"sch: {name}: {inst} has {len(nets)} nets for {len(pinlist)} pins of {ref}")
        a = " ".join(f"{k2}={v}" for k2, v in attrs.items())
        out.append(f"C {{{sym}}} {x} {y} 0 0 {{name={label} {a}}}\n")
        for (pin, px, py), net in zip(pinlist, nets):
            labels += 1
            out.append(f"C {{lab_pin.sym}} {x + px:g} {y + py:g} 0 0 {{name=l{labels} sig_type=std_logic lab={net}}}\n")
    return "".join(out)


def main(out=HERE):
    spices = sorted(f for f in os.listdir(HERE) if f.endswith(".spice"))
    parsed = {f: parse(os.path.join(HERE, f)) for f in spices}
    os.makedirs(out, exist_ok=True)
    cells = {n: ports for n, ports, _ in parsed.values()}
    used = {ref for _, _, devs in parsed.values() for _, _, ref, _ in devs if ref in cells}
    for n in sorted(used):
        with open(os.path.join(out, n + ".sym"), "w") as f:
            f.write(symbol(n, cells[n]))
    for f, (n, ports, devs) in parsed.items():
        # build the view before opening its file, so a refused cell keeps its last good one
        text = schematic(n, ports, devs, cells)
        with open(os.path.join(out, n + ".sch"), "w") as fh:
            fh.write(text)
    print(f"sch: {len(parsed)} schematics, {len(used)} symbols in {out}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else HERE)
