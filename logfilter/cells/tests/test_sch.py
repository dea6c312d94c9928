"""The filter's xschem views: generated from the SPICE as committed, and netlisted by xschem
back to the same devices, nets and sizes."""
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CELLS = os.path.dirname(HERE)
sys.path.insert(0, CELLS)
import sch  # noqa: E402

RC = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "xschem", "xschemrc")
NAMES = sorted(f[:-6] for f in os.listdir(CELLS) if f.endswith(".spice"))


def devices(lines):
    """{instance: (nets, subcircuit, params)} of device lines, m=1 where none is given."""
    out = {}
    for l in lines:
        tok = l.split()
        if not tok or not tok[0].lower().startswith("x"):
            continue
        pos = [t.lower() for t in tok if "=" not in t]
        params = {k.lower(): v.lower() for k, v in (t.split("=", 1) for t in tok if "=" in t)}
        params.setdefault("m", "1")
        out[pos[0]] = (tuple(pos[1:-1]), pos[-1], params)
    return out


def spice_devices(name):
    text = open(os.path.join(CELLS, name + ".spice")).read().replace("\n+", " ")
    body, inside = [], False
    for l in text.splitlines():
        l = l.split("$", 1)[0]
        if l.lower().startswith(".subckt"):
            inside = True
        elif l.lower().startswith(".ends"):
            inside = False
        elif inside:
            body.append(l)
    return devices(body)


def test_views_are_what_sch_writes(tmp_path):
    sch.main(str(tmp_path))
    for f in sorted(os.listdir(tmp_path)):
        with open(tmp_path / f) as a, open(os.path.join(CELLS, f)) as b:
            assert a.read() == b.read(), f"{f} differs: run python3 logfilter/cells/sch.py"


@pytest.mark.parametrize("name", NAMES)
def test_schematic_netlists_to_the_spice(tmp_path, name):
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    tcl = f"set top_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :{CELLS}"
    res = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", RC, "--tcl", tcl, "-o", str(tmp_path),
                          os.path.join(CELLS, name + ".sch")], capture_output=True, text=True,
                         env=dict(os.environ, HOME=str(home)), timeout=300)
    net = tmp_path / (name + ".spice")
    assert res.returncode == 0 and net.exists(), res.stdout[-500:] + res.stderr[-500:]
    text = net.read_text()
    assert "IS MISSING" not in text
    top = text.split(f"**.ends")[0]
    want = spice_devices(name)
    assert want, f"{name}.spice holds no device"
    assert devices(top.splitlines()) == want


def test_no_subckt_fails(tmp_path):
    p = tmp_path / "x.spice"
    p.write_text("R1 a b 1k\n")
    with pytest.raises(SystemExit, match="no .subckt"):
        sch.parse(str(p))
