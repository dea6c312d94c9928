"""The written netlist, with ideal exponential devices, in ngspice (DR-1, DR-5, case 3), and
the synthesis script's refusals."""
import math
import os
import re
import shutil

import numpy as np
import pytest

import ladder
import netlist
import spicerun
import synth
from designs import design, refused

HERE = os.path.dirname(os.path.abspath(__file__))
DESIGN = os.path.join(os.path.dirname(HERE), "design.toml")
FREQS = [1e6, 5e6, 10e6, 20e6, 30e6, 40e6, 45e6, 48e6, 50e6, 55e6, 60e6, 70e6, 85e6, 100e6]


def test_netlist_against_ideal_response():
    # shift sinks and state offsets included: the netlist as written, in ngspice, against the
    # linear model of the same capacitors to 0.05 dB up to twice the edge
    des = design()
    f, h, volts = spicerun.run(des, netlist.spice(des, "test"), FREQS)
    want = ladder.db(netlist.model(des, f))
    assert ladder.db(h) == pytest.approx(want, abs=0.05)


@pytest.mark.parametrize("predistorted", [False, True])
def test_written_capacitors_keep_the_shape(predistorted):
    # whole cap_cmim units move the edge a little; with the edge tuned back the shape, with the
    # shifted-node poles that the capacitors are pre-distorted for, is the exact Chebyshev to
    # 0.05 dB up to twice the edge
    des = design(predistortion__enabled=predistorted)
    s = netlist.written_scale(des)
    ratios, units_on = netlist.shift_pole_ratios(des)
    cpar = [des.c_shift_unit * u / c for u, c in zip(units_on, netlist.nominal_caps(des))]
    poles = dict(poles=ratios, cpar=cpar) if predistorted else {}
    w = np.linspace(0.01, 2.0, 200)
    exact = ladder.db(ladder.response(des.a, des.b, des.c, w))
    mean = float(np.mean(np.asarray(s) / np.asarray(des.cap_scale)))
    written = ladder.db(ladder.response(des.a, des.b, des.c, w / mean, cap_scale=s, **poles))
    assert written == pytest.approx(exact, abs=0.05)


def test_state_offset_holds_state_two():
    # second review, case 3: each state idles at its offset over I_ref (state 2 at 1.2 I_ref)
    des = design()
    f, h, volts = spicerun.run(des, netlist.spice(des, "test"), [1e6])
    iref = des.iref_ratio * des.i_t
    x = [des.i_t * math.exp((volts[f"n{k}"] - 0.25) / des.n_ut) / iref for k in (1, 2, 3)]
    assert x == pytest.approx([1 + o for o in des.offsets], rel=1e-3)


def test_without_shift_sinks_peaks_as_dr1_predicts():
    # DR-1: with quarter-current level shifts and their sinks left out, each state node
    # takes I_t / 4 as a constant current: poles near -0.060 +- j0.947, peaking of +12.7 dB
    # (the leapfrog without its lead, whose inverters do not lag here)
    des = design(bias__shift_ratio=0.25, bias__last_shift_ratio=1.0, bias__state_offset=[0.0, 0.0, 0.0],
                 lead__inverter_delay_ps=0.0, predistortion__enabled=False)
    text = netlist.spice(des, "test")
    cut = "\n".join(l for l in text.splitlines() if "(DR-1)" not in l) + "\n"
    assert cut.count("bias_snk") == text.count("bias_snk") - 3
    a = des.a.copy()
    for k, gk in enumerate(des.g):
        a[k, k] += 0.25 / gk
    poles = np.linalg.eigvals(a)
    assert poles[np.argmax(poles.imag)] == pytest.approx(-0.060 + 0.947j, abs=0.005)
    w = np.linspace(0.5, 1.3, 401)
    peak_w = w[np.argmax(np.abs(netlist.model(des, w * des.f_edge, sinks_dr1=False)))]
    f = [1e6, 20e6, peak_w * des.f_edge]
    _, h, _ = spicerun.run(des, cut, f)
    want = ladder.db(netlist.model(des, f, sinks_dr1=False))
    assert ladder.db(h) == pytest.approx(want, abs=0.1)
    assert ladder.db(h)[-1] == pytest.approx(12.7, abs=0.2)   # DR-1: peaks +12.7 dB
    _, h_ok, _ = spicerun.run(des, text, f)
    assert ladder.db(h_ok) == pytest.approx(ladder.db(netlist.model(des, f)), abs=0.05)


def test_pole_model_against_drawn_capacitors():
    # DR-5: each shifted node given its estimated capacitance as a capacitor in ngspice;
    # the model's gain at the edge agrees to 0.1 dB
    # 20 fF per unit, two and a half times what the sizing study measured, so that the pole
    # shows at the edge
    des = design(devices__c_shift_per_unit_f=20e-15)
    ratios, units = netlist.shift_pole_ratios(des)
    caps = [des.c_shift_unit * u for u in units]
    text = netlist.spice(des, "test").replace(".ends logfilter_core",
                                              "\n".join(f"CP{k + 1} s{k + 1} vss {c:.6e}" for k, c in enumerate(caps))
                                              + "\n.ends logfilter_core")
    nom = netlist.nominal_caps(des)
    cpar = [c / n for c, n in zip(caps, nom)]
    f = [50e6]
    _, h, _ = spicerun.run(des, text, f)
    want = ladder.db(netlist.model(des, f, poles=ratios, cpar=cpar))
    flat = ladder.db(netlist.model(des, f))
    assert abs(want[0] - flat[0]) > 0.3          # the pole matters at the edge
    assert ladder.db(h)[0] == pytest.approx(want[0], abs=0.1)


def test_synth_writes_what_is_committed(tmp_path):
    rc = synth.main([DESIGN, "--out", str(tmp_path)])
    assert rc == 0
    root = os.path.dirname(os.path.dirname(os.path.dirname(HERE)))
    for name in ("logfilter_core.spice", "logfilter.spice", "logfilter_core.dict.tcl"):
        with open(tmp_path / name) as a, open(os.path.join(root, "logfilter", "cells", name)) as b:
            assert a.read() == b.read(), f"{name} differs from the committed one: run make synth"


@pytest.mark.parametrize("change, message", [
    ("order = 3", "order"),
    ("ripple_db = 1.0", "ripple"),
])
def test_bad_prototype_fails(tmp_path, capsys, change, message):
    bad = {"order = 3": "order = 0", "ripple_db = 1.0": "ripple_db = -1.0"}[change]
    assert message in refused(tmp_path, capsys, change, bad)


def test_missing_design_fails(tmp_path, capsys):
    assert synth.main([str(tmp_path / "none.toml"), "--out", str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err


def test_garbled_design_fails(tmp_path, capsys):
    p = tmp_path / "design.toml"
    p.write_text("[prototype\norder = = 3\n")
    assert synth.main([str(p), "--out", str(tmp_path)]) == 1
    assert "garbled" in capsys.readouterr().err


def test_missing_key_fails(tmp_path, capsys):
    text = open(DESIGN).read()
    p = tmp_path / "design.toml"
    p.write_text(re.sub(r"^i_t = .*$", "", text, count=1, flags=re.M))
    assert synth.main([str(p), "--out", str(tmp_path)]) == 1
    assert "i_t" in capsys.readouterr().err


@pytest.mark.parametrize("code", [0, 64, 127])
def test_trim_code_scales_the_output(code):
    # the output level shift carries (fixed + code x lsb) I_t, and the output follows it
    des = design()
    f, h, _ = spicerun.run(des, netlist.spice(des, "test"), [1e6, 40e6], code=code)
    _, h_nominal, _ = spicerun.run(des, netlist.spice(des, "test"), [1e6, 40e6])
    step = 20 * math.log10((des.trim_fixed + code * des.trim_lsb) / des.trim_shift)
    assert ladder.db(h) - ladder.db(h_nominal) == pytest.approx([step, step], abs=0.002)


def test_trim_nominal_code_gives_the_shape():
    des = design()
    assert des.trim_nominal == 64
    f, h, _ = spicerun.run(des, netlist.spice(des, "test"), [1e6, 25e6, 43e6])
    assert ladder.db(h) == pytest.approx(ladder.db(netlist.model(des, f)), abs=0.05)


@pytest.mark.parametrize("old, new, message", [
    ("bits = 7", "bits = 8", "trim.bits must be 7"),
    ("fixed_ratio = 0.375", "fixed_ratio = 0.3751", "whole code"),
    ("fixed_ratio = 0.375", "fixed_ratio = 0.125", "whole code below 128"),
    ("fixed_ratio = 0.375", "fixed_ratio = 0.5", "between 0 and trim.shift_ratio"),
    ("lsb_ratio = 0.001953125", "lsb_ratio = -0.001953125", "lsb_ratio be positive"),
    ("lsb_ratio = 0.001953125", "lsb_ratio = \"small\"", "trim.lsb_ratio must be a number"),
    ("\nshift_ratio = 0.5", "\nshift_ratio = 0.53125", "trim.shift_ratio times devices.units"),
    ("last_shift_ratio = 0.5", "last_shift_ratio = 0.3", "bias.last_shift_ratio times devices.units"),
])
def test_bad_trim_fails(tmp_path, capsys, old, new, message):
    assert message in refused(tmp_path, capsys, old, new)


@pytest.mark.parametrize("units", [0, 1, 25])
def test_bypass_sits_across_the_output_level_shift(units):
    # gate on the last state node, channel and n-well on se; none for 0 units
    des = design(trim__bypass_m=units)
    lines = [l for l in netlist.spice(des, "test").splitlines() if l.startswith("XCSE ")]
    tcl = netlist.tcl_dict(des, "test")
    if not units:
        assert lines == []
        assert "bypass {" not in tcl
        return
    assert lines == [f"XCSE se n3 se se sg13_lv_pmos w=10u l=10u ng=1 m={units}"]
    bypass = [l.split() for l in tcl.splitlines() if l.strip().startswith("bypass {")]
    assert len(bypass) == 1 and "n3" in bypass[0] and "se" in bypass[0]
    w = float(bypass[0][bypass[0].index("w") + 1])
    fingers = 2 * int(bypass[0][bypass[0].index("{A") + 1].rstrip("}"))
    assert w * fingers == pytest.approx(10.0 * units) and w <= 50


@pytest.mark.parametrize("new", ["bypass_m = -1", "bypass_m = 2.5", "bypass_m = \"some\"", "bypass_m = true"])
def test_bad_bypass_fails(tmp_path, capsys, new):
    assert "trim.bypass_m must be a whole number" in refused(tmp_path, capsys, "bypass_m = 50", new)


def test_missing_bypass_fails(tmp_path, capsys):
    assert "bypass_m" in refused(tmp_path, capsys, "bypass_m = 50", "")
