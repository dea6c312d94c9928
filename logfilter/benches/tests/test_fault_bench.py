"""The ac bench on a core with a level shift shorted"""
import glob
import os
import re
import subprocess
import sys
import time

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(os.path.dirname(HERE)))
MASK_MAX_DB = 0.5


def say(text):
    print(f"test_fault_bench: {text}", file=sys.stderr, flush=True)


def short_base_to_emitter(netlist, unit="XQS1_1"):
    """The netlist with one npn13G2 unit's base tied to its emitter, as a layout short would
    leave it: one net of the two."""
    pattern = re.compile(rf"^{unit} (\S+) (\S+) (\S+) .*$", re.M | re.I)
    found = pattern.findall(netlist)
    if len(found) != 1:
        raise ValueError(f"{len(found)} instances named {unit} in the netlist")
    _, base, emitter = found[0]
    return pattern.sub(lambda m: f"{m.group(0)}\nVSHORT_{unit} {base} {emitter} 0", netlist)


@pytest.fixture(scope="module")
def supplied(tmp_path_factory):
    """The header, cells and ngspice start-up folder of one healthy ac run at tt 27 C on
    1.5 V, as signoff supplies them to the bench."""
    out = tmp_path_factory.mktemp("signoff")
    say("signoff sim ac at tt 27 C, 1.5 V, for the run's header and netlist")
    subprocess.run(["signoff", "sim", "signoff/logfilter.toml", "ac", "--schematic", "--corner", "tt",
                    "--at", "temp=27", "--at", "vdd=1.5", "--samples", "0", "--out", str(out), "-j", "1"],
                   cwd=ROOT, capture_output=True, text=True, timeout=600)
    points = glob.glob(os.path.join(out, "spec", "ac", "*", "header.spice"))
    init = os.path.join(out, "spice", ".spiceinit")
    assert len(points) == 1 and os.path.isfile(init), f"signoff sim left {len(points)} runs and no start-up file in {out}"
    run_dir = os.path.dirname(points[0])
    return points[0], os.path.join(run_dir, "cells.spice"), os.path.dirname(init)


def test_netlist_edit_refuses_a_missing_unit():
    with pytest.raises(ValueError, match="0 instances named XQS1_1"):
        short_base_to_emitter("XQS1_2 s1 s1 n1 vss npn13G2 nx=1\n")
    edited = short_base_to_emitter("XQS1_1 s1 s1 n1 vss npn13G2 nx=1\nXQS1_10 s1 s1 n1 vss npn13G2 nx=1\n")
    assert edited.count("VSHORT") == 1 and "VSHORT_XQS1_1 s1 n1 0\nXQS1_10" in edited


def test_ac_bench_reports_a_filter_without_its_signal_path(supplied, tmp_path):
    header, cells, init = supplied
    with open(cells) as f:
        netlist = short_base_to_emitter(f.read())
    (tmp_path / "cells.spice").write_text(netlist)
    env = dict(os.environ, SIGNOFF_HEADER=header, SIGNOFF_NETLIST=str(tmp_path / "cells.spice"),
               SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.5", SIGNOFF_CORNER="tt", SIGNOFF_TEMP="27.0",
               SPICE_USERINIT_DIR=init)
    say("ac bench on the core with XQS1_1's base on its emitter")
    start = time.monotonic()
    res = subprocess.run([sys.executable, "logfilter/benches/run.py", "ac"], cwd=ROOT, env=env,
                         capture_output=True, text=True, timeout=600)
    say(f"ac bench exited {res.returncode} after {time.monotonic() - start:.0f} s")
    assert res.returncode == 0, res.stderr
    figures = dict(re.findall(r"^(\w+) = (\S+)$", res.stdout, re.M))
    say(f"mask_dev_db = {figures.get('mask_dev_db')}, trim_code = {figures.get('trim_code')}")
    assert float(figures["mask_dev_db"]) > 20 * MASK_MAX_DB
    assert "# the edge search ran out of the tuning range: 50 MHz sought, held at its bottom" in res.stdout
    assert "# the trim cannot bring the gain at 100 kHz to 0 dB: held at code 127" in res.stdout
