"""The Vce scan: it finds every npn13G2 instance, maps its nets to ngspice names, and picks
the worst Vce and reverse Veb; a netlist with none, or a line it cannot read, fails."""
import os
import tomllib

import numpy as np
import pytest

import spice
import vcescan

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(os.path.dirname(HERE)))
NESTED = open(os.path.join(ROOT, "tests", "cases", "vcescan", "nested.spice")).read()


def test_nested_instances_and_net_names():
    devs = vcescan.instances(NESTED, "Xdut vdd 0 a y top")
    assert devs == [("xdut.xp.xq1", "vdd", "a", "xdut.mid"),
                    ("xdut.xp.xq2", "xdut.xp.c2", "a", "xdut.mid"),
                    ("xdut.xq3", "y", "a", "0")]


def test_worst_in_either_order():
    # two devices, unequal Vce: the worst is found whichever comes first
    volts = {"c1": 1.2, "c2": 1.4, "b": 0.9, "e": 0.2}
    a = [("q1", "c1", "b", "e"), ("q2", "c2", "b", "e")]
    for devs in (a, a[::-1]):
        (ce, where), _ = vcescan.worst(devs, volts)
        assert (round(ce, 9), where) == (1.2, "q2")


def test_reverse_veb_in_either_order():
    volts = {"c": 1.0, "b1": 0.1, "b2": 0.6, "e": 0.5}
    a = [("q1", "c", "b1", "e"), ("q2", "c", "b2", "e")]
    for devs in (a, a[::-1]):
        _, (eb, where) = vcescan.worst(devs, volts)
        assert (round(eb, 9), where) == (0.4, "q1")


def test_worst_over_time():
    volts = {"c": np.array([0.5, 1.6, 1.0]), "b": np.array([0.5, 0.5, 0.5]), "e": np.array([0.3, 0.0, 0.2])}
    (ce, _), _ = vcescan.worst([("q", "c", "b", "e")], volts)
    assert ce == pytest.approx(1.6)


def test_no_npn_fails():
    text = ".subckt top a b\nXM1 a b 0 0 sg13_lv_nmos w=1u l=1u\n.ends top\n"
    with pytest.raises(vcescan.ScanError, match="no npn13G2"):
        vcescan.instances(text, "Xdut a b top")


@pytest.mark.parametrize("bad", [
    ".subckt top a b\nXQ1 npn13G2\n.ends top\n",            # an instance with no nets
    ".subckt top a b\nXQ1 a b 0 0 npn13G2\n",                 # no .ends
    ".ends top\n",                                            # .ends alone
    "+ a b\n.subckt top a b\n.ends top\n",                    # a continuation with nothing before
])
def test_garbled_netlist_fails(bad):
    with pytest.raises(vcescan.ScanError):
        vcescan.instances(bad, "Xdut a b top")


def test_missing_voltage_fails():
    with pytest.raises(vcescan.ScanError, match="no voltage"):
        vcescan.worst([("q", "c", "b", "e")], {"c": 1.0, "b": 0.5})


def test_instance_count_of_the_filter():
    # every npn13G2 unit that synth writes into the core, and tune_bias's four (the state
    # node replica and the start-up clamp line), counted independently of the scan
    cells = os.path.join(ROOT, "logfilter", "cells")
    text = "".join(open(os.path.join(cells, f)).read() for f in sorted(os.listdir(cells)) if f.endswith(".spice"))
    devs = vcescan.instances(text, "Xdut vdd 0 itune iin iout vref trim0 trim1 trim2 trim3 trim4 trim5 trim6 logfilter")
    core = open(os.path.join(cells, "logfilter_core.spice")).read()
    units = sum(int(l.split(",")[-1].split()[0]) for l in core.splitlines() if l.startswith("* Q") and "units" in l)
    bias = open(os.path.join(cells, "tune_bias.spice")).read()
    replica = sum(1 for l in bias.splitlines() if l.startswith("X") and "npn13G2" in l)
    assert (units, replica) == (203, 4)
    assert len(devs) == units + replica
    assert len({d[0] for d in devs}) == len(devs)


def test_raw_reader(tmp_path):
    p = tmp_path / "x.raw"
    p.write_text("Title: t\nPlotname: Operating Point\nFlags: real\nNo. Variables: 2\nNo. Points: 1\n"
                 "Variables:\n\t0\tv(a)\tvoltage\n\t1\ti(vm)\tcurrent\nValues:\n 0\t1.5\n\t-2e-3\n")
    raw = spice.read_raw(str(p))
    assert raw["v(a)"][0] == 1.5 and raw["i(vm)"][0] == -2e-3
    with pytest.raises(spice.SimError):
        spice.read_raw(str(tmp_path / "none.raw"))
