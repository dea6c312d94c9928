"""The sign inverters' layouts keep to what the top cell expects of a periphery cell: built by
sourcing the cell file, a box within its slot, every port one Metal3 strip it can land Via3
on, and nothing drawn above Metal3."""
import os
import re
import subprocess

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CELLS = os.path.dirname(HERE)
ROOT = os.path.dirname(os.path.dirname(CELLS))
RC = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "magic", "ihp-sg13g2.magicrc")
SLOT = (37.0, 28.0)         # w x h um of one of the three stacked slots at x 402 to 439 um
ABOVE_METAL3 = re.compile(r"^<< (metal[4-7]|via[3-6]|mimcap\w*) >>$", re.M)

BUILD = """
foreach f {{common gds ring hbt mos mim rppd route}} {{source [file join {root} tiles lib $f.tcl]}}
set tiles::gdsdir {out}
set tiles::log {{}}
source [file join {root} logfilter cells {cell}.tcl]
puts "loaded: [cellname list self]"
puts "cellinfo: $::cellinfo({cell})"
cd {out}
writeall force
quit -noprompt
"""


def ports(cell):
    text = open(os.path.join(CELLS, cell + ".spice")).read()
    return re.search(rf"^\.subckt {cell} (.*)$", text, re.M).group(1).split()


@pytest.fixture(scope="module", params=["neg_mirror", "neg_mirror_k"])
def built(request, tmp_path_factory):
    cell = request.param
    out = tmp_path_factory.mktemp(cell)
    script = out / "build.tcl"
    script.write_text(BUILD.format(root=ROOT, out=out, cell=cell))
    print(f"building {cell} in Magic", flush=True)
    res = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", RC, str(script)], cwd=ROOT,
                         capture_output=True, text=True, timeout=300)
    lines = dict(l.split(": ", 1) for l in res.stdout.splitlines() if l.startswith(("loaded: ", "cellinfo: ")))
    assert "cellinfo" in lines, f"{cell} did not build:\n{res.stdout[-2000:]}\n{res.stderr[-2000:]}"
    return cell, out, lines


def parse_info(text):
    """{box, pins} from the Tcl list {x1 y1 x2 y2} {{net type x1 y1 x2 y2} ...}."""
    box, pins = re.match(r"\{([^{}]*)\} \{(.*)\}$", text.strip()).groups()
    return [float(v) for v in box.split()], [p.split() for p in re.findall(r"\{([^{}]*)\}", pins)]


def test_source_leaves_the_cell_loaded(built):
    cell, _, lines = built
    assert lines["loaded"].strip() == cell


def test_box_fits_its_slot(built):
    cell, _, lines = built
    (x1, y1, x2, y2), _ = parse_info(lines["cellinfo"])
    assert x2 - x1 <= SLOT[0] and y2 - y1 <= SLOT[1], f"{cell} is {x2 - x1:.2f} x {y2 - y1:.2f} um"


def test_every_port_is_one_metal3_strip(built):
    cell, _, lines = built
    (bx1, by1, bx2, by2), pins = parse_info(lines["cellinfo"])
    assert sorted(p[0] for p in pins) == sorted(ports(cell))
    for net, layer, *r in pins:
        x1, y1, x2, y2 = map(float, r)
        assert layer == "m3", f"{net} is on {layer}"
        assert x2 - x1 >= (2.0 if net in ("vdd", "vss") else 0.8) - 1e-9, f"{net} is {x2 - x1:.3f} um wide"
        assert y2 - y1 >= 4.0 - 1e-9, f"{net} is {y2 - y1:.3f} um tall"
        assert bx1 <= x1 and x2 <= bx2 and by1 <= y1 and y2 <= by2, f"{net} lies outside the box"


def test_nothing_above_metal3(built):
    cell, out, _ = built
    mags = [f for f in os.listdir(out) if f.endswith(".mag")]
    assert f"{cell}.mag" in mags
    for f in mags:
        found = ABOVE_METAL3.findall(open(out / f).read())
        assert not found, f"{f} holds {', '.join(found)}"
