"""Sign inverter ratio and phase lead"""
import math
import os
import re
import shutil
import subprocess

import numpy as np
import pytest

import ladder
import netlist
import spicerun
from designs import design, refused

HERE = os.path.dirname(os.path.abspath(__file__))
DESIGN = os.path.join(os.path.dirname(HERE), "design.toml")
PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
PASSBAND = [1e6] + list(np.linspace(5e6, 50e6, 19))


def pole(tau):
    return lambda s: 1.0 / (1.0 + s * tau)


# lead in the linear model

@pytest.mark.parametrize("kind", ["delay", "lag"])
def test_lead_restores_a_late_negative_path(kind):
    # delay the design's net negative paths (3:1 inverters of 250 ps) by 375 ps, as a pure
    # delay or as a pole. Alone they leave more than 0.5 dB below the edge, and with the drawn
    # R2 less than 0.1 dB.
    des = design()
    d = netlist.path_delay(des) * 2 * math.pi * des.f_edge
    late = {"delay": lambda s: np.exp(-s * d), "lag": pole(d)}[kind]
    w = np.linspace(0.0, 1.0, 201)
    exact = ladder.db(ladder.response(des.a, des.b, des.c, w))
    a_of_s = ladder.negative_paths(des.a, late)
    bare = ladder.db(ladder.response(des.a, des.b, des.c, w, a_of_s=a_of_s))
    led = ladder.db(ladder.response(des.a, des.b, des.c, w, a_of_s=a_of_s, lead=netlist.lead_taus(des)))
    print(f"{kind}: {ladder.shape_error(w, bare, exact):.3f} dB bare, {ladder.shape_error(w, led, exact):.3f} dB with R2")
    assert ladder.shape_error(w, bare, exact) > 0.5
    assert ladder.shape_error(w, led, exact) < 0.1


def test_lead_of_the_inverter_delay_alone_falls_short():
    # size the lead for the inverter's own 250 ps (13.8 ohm). The 3:1 path's other 125 ps
    # leave more than 0.5 dB, which is why synth sizes it for k / (k - 1) of that delay.
    des = design(lead__inverter_delay_ps=250.0)
    w_e = 2 * math.pi * des.f_edge
    d = netlist.path_delay(des) * w_e
    w = np.linspace(0.0, 1.0, 201)
    exact = ladder.db(ladder.response(des.a, des.b, des.c, w))
    a_of_s = ladder.negative_paths(des.a, pole(d))
    short = ladder.db(ladder.response(des.a, des.b, des.c, w, a_of_s=a_of_s, lead=[0.0, des.inverter_delay * w_e, 0.0]))
    assert d == pytest.approx(1.5 * des.inverter_delay * w_e)
    assert ladder.shape_error(w, short, exact) > 0.5


def test_negative_paths_leave_the_rest():
    a, b, c = ladder.state_space(*ladder.g_values(3, 1.0), 1.0)
    got = ladder.negative_paths(a, lambda s: 0.5)(1j)
    assert got[0, 1] == a[0, 1] * 0.5 and got[1, 2] == a[1, 2] * 0.5
    assert got[0, 0] == a[0, 0] and got[1, 0] == a[1, 0] and got[2, 1] == a[2, 1]


# lead in ngspice, ideal devices

def test_lagging_inverter_in_ngspice_against_the_model():
    # run ideal inverters behind a 250 ps pole, with and without R2, against the model of the
    # injectors to 0.05 dB (the emitter term of each inverted injector lags too)
    lag = 250e-12
    for des in (design(), design(lead__inverter_delay_ps=0.0)):
        f, h, _ = spicerun.run(des, netlist.spice(des, "test"), PASSBAND + [70e6, 100e6], lag=lag)
        want = ladder.db(netlist.model(des, f, inverter=pole(lag)))
        assert ladder.db(h) == pytest.approx(want, abs=0.05)


def test_lagging_inverter_in_ngspice_lead_restores_the_shape():
    # retune I_t to a 50 MHz edge with 3:1 ideal inverters behind a pole of the design's
    # inverter delay. Without R2 the shape is more than 0.5 dB off the lag-free one, with R2
    # less than 0.1 dB.
    lag = design().inverter_delay
    ref = design(lead__inverter_delay_ps=0.0)
    ideal = ladder.db(netlist.model(netlist.tuned(ref, netlist.edge_tuning(ref, lead=False)), PASSBAND, lead=False))
    errors = {}
    for name, des in (("bare", ref), ("lead", design())):
        factor = netlist.edge_tuning(des, inverter=pole(lag))
        f, h, _ = spicerun.run(netlist.tuned(des, factor), netlist.spice(des, "test"), PASSBAND, lag=lag)
        assert ladder.db(h)[-1] == pytest.approx(-des.ripple_db, abs=0.02)
        errors[name] = ladder.shape_error(f, ladder.db(h), ideal, des.f_edge)
        print(f"{name}: I_t x {factor:.4f}, {errors[name]:.3f} dB off up to the edge")
    assert errors["bare"] > 0.5
    assert errors["lead"] < 0.1


def test_lead_at_250_ps_in_ngspice_restores_the_shape():
    # the same at 250 ps, where the bare shape is further off
    lag = 250e-12
    ref = design(lead__inverter_delay_ps=0.0)
    ideal = ladder.db(netlist.model(netlist.tuned(ref, netlist.edge_tuning(ref, lead=False)), PASSBAND, lead=False))
    errors = {}
    for name, des in (("bare", ref), ("lead", design(lead__inverter_delay_ps=250.0))):
        factor = netlist.edge_tuning(des, inverter=pole(lag))
        f, h, _ = spicerun.run(netlist.tuned(des, factor), netlist.spice(des, "test"), PASSBAND, lag=lag)
        errors[name] = ladder.shape_error(f, ladder.db(h), ideal, des.f_edge)
        print(f"{name}: I_t x {factor:.4f}, {errors[name]:.3f} dB off up to the edge")
    assert errors["bare"] > 0.5
    assert errors["lead"] < 0.1


# inverter ratio

def test_ratio_three_halves_the_negative_injectors():
    two, three = design(inverter__ratio=2), design(inverter__ratio=3)
    units2 = {d.name: d.units for d in two.devices}
    units3 = {d.name: d.units for d in three.devices}
    inverted = {"Q12", "Q23", "QK3"}
    assert {d.name for d in three.devices if d.c.startswith("m")} == inverted
    for name in units2:
        assert units3[name] == (units2[name] // 2 if name in inverted else units2[name]), name
    assert units3["Q12"] == 8
    assert "* Q12: a12 < 0, inverted 3:1, 8 units" in netlist.spice(three, "test")


@pytest.mark.parametrize("ratio", [2, 3])
def test_ratio_in_ngspice_against_the_model(ratio):
    # compare the netlist with ideal devices, no lag and no lead, to the model (0.05 dB)
    des = design(inverter__ratio=ratio, lead__inverter_delay_ps=0.0)
    f, h, volts = spicerun.run(des, netlist.spice(des, "test"), [1e6, 10e6, 30e6, 45e6, 50e6, 70e6, 100e6])
    assert ladder.db(h) == pytest.approx(ladder.db(netlist.model(des, f)), abs=0.05)
    x = [des.i_t * math.exp((volts[f"n{k}"] - 0.25) / des.n_ut) / (des.iref_ratio * des.i_t) for k in (1, 2, 3)]
    assert x == pytest.approx([1 + o for o in des.offsets], rel=1e-3)


# rppd

def test_rppd_formula_against_kit_values():
    # check against the kit model at the typical corner (ngspice op, w and l in um, m, ohm)
    des = design()
    for w, l, m, ohm in [(2, 0.585, 8, 13.8246), (2, 10, 1, 1327.25), (10, 10, 1, 266.688), (0.5, 480, 1, 243890.0)]:
        assert netlist.rppd_ohm(des, w, l, m) == pytest.approx(ohm, rel=1e-4)


def test_rppd_refuses_past_the_rules():
    des = design()
    assert netlist.rppd_ohm(des, 0.5, 0.5, 1) > 0
    for w, l, m in [(0.495, 1.0, 1), (2.0, 0.495, 1)]:
        with pytest.raises(ValueError, match="minimum"):
            netlist.rppd_ohm(des, w, l, m)
    for w, l, m in [(2.0, 1.0, 0), (2.0, 1.0, 2.5), ("2", 1.0, 1), (2.0, float("nan"), 1)]:
        with pytest.raises(ValueError, match="rppd"):
            netlist.rppd_ohm(des, w, l, m)


@pytest.mark.parametrize("target", [1.0, 5.0, 13.82, 20.72, 99.0, 100.0, 2500.0])
def test_lead_resistor_geometry(target):
    # require legal sizes on the grid, 2 % and the fewest segments of a legal length
    des = design()
    r = netlist.lead_resistor(des, 1, target)
    assert r.w >= netlist.RPPD_MIN_UM and r.l >= netlist.RPPD_MIN_UM
    assert r.l / netlist.GRID_UM == pytest.approx(round(r.l / netlist.GRID_UM), abs=1e-6)
    assert r.ohm == pytest.approx(target, rel=0.02)
    assert r.ohm == pytest.approx(netlist.rppd_ohm(des, r.w, r.l, r.m))
    if r.m > 1:
        assert netlist.rppd_ohm(des, r.w, netlist.RPPD_MIN_UM, r.m - 1) > target


def test_lead_resistor_refuses_past_two_percent(monkeypatch):
    # coarsen the length grid until rounding alone misses 20.72 ohm by 1.4 %, then by 2.4 %
    des = design()
    monkeypatch.setattr(netlist, "GRID_UM", 0.04)
    assert netlist.lead_resistor(des, 1, 20.72).ohm == pytest.approx(20.72, rel=0.02)
    monkeypatch.setattr(netlist, "GRID_UM", 0.05)
    with pytest.raises(ValueError, match="against 20.72 ohm"):
        netlist.lead_resistor(des, 1, 20.72)
    for bad in (0.0, -5.0, float("nan"), "20"):
        with pytest.raises(ValueError, match="lead resistor"):
            netlist.lead_resistor(des, 1, bad)


def test_design_lead_in_the_netlist_and_layout():
    des = design()
    r, = des.leads
    assert (r.state, r.w) == (1, 2.0)
    assert r.target == pytest.approx(1.5 * des.inverter_delay / des.cap[1])
    assert r.ohm == pytest.approx(r.target, rel=0.02)
    text = netlist.spice(des, "test")
    assert f"XR2 n2 q2 vss rppd w=2u l={r.l:g}u b=0 m={r.m}" in text and "XC2 p2 vss cap_cmim" in text
    assert "XSW2 q2 vlead p2 vss sg13_lv_nmos w=200u l=0.13u" in text
    layout = netlist.tcl_dict(des, "test")
    assert f"R2 {{seg {{{2 * r.m:g} {r.l:g}}} pins {{n2 q2}}}}" in layout
    assert "sw2 {device sg13_lv_nmos w 5 l 0.13 groups {A 20} ring none pins {A q2 g vlead s p2}}" in layout
    plain = design(lead__switch_w_um=0.0)
    assert f"XR2 n2 p2 vss rppd" in netlist.spice(plain, "test") and "XSW" not in netlist.spice(plain, "test")
    # 250 ps at I_t = 150 uA (C2 = 18.1 pF): five segments of 2 x 0.53 um
    r250, = design(lead__inverter_delay_ps=250.0, tuning__i_t=150e-6).leads
    assert (r250.m, r250.w, r250.l) == (5, 2.0, 0.53)
    bare = design(lead__inverter_delay_ps=0.0)
    assert not bare.leads and "rppd" not in netlist.spice(bare, "test")


def test_rppd_of_the_lead_in_the_kit_model(tmp_path):
    # run the design's R2 through the kit's own rppd at the typical corner
    des = design()
    r, = des.leads
    shutil.copy(os.path.join(PDK, "libs.tech", "ngspice", ".spiceinit"), tmp_path)
    (tmp_path / "rppd.sp").write_text(
        "lead resistor, kit model\n.lib cornerRES.lib res_typ\nV1 a 0 1m\n"
        f"XR a 0 0 rppd w={r.w:g}u l={r.l:g}u b=0 m={r.m}\n"
        ".control\nop\nlet r = 1m / -i(v1)\necho \"r_ohm = $&r\"\n.endc\n.end\n")
    res = subprocess.run(["ngspice", "-b", "rppd.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120,
                         env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    found = re.search(r"r_ohm = (\S+)", res.stdout)
    assert found, res.stdout[-1000:] + res.stderr[-1000:]
    ohm = float(found.group(1))
    print(f"R2: kit model {ohm:.3f} ohm, target {r.target:.3f} ohm")
    assert ohm == pytest.approx(r.target, rel=0.02)
    assert ohm == pytest.approx(r.ohm, rel=1e-3)


# measurement helpers

def test_shape_error_limits():
    w = np.linspace(0.0, 1.0, 11)
    want = np.zeros(11)
    got = want.copy()
    got[7] = 0.11
    assert ladder.shape_error(w, got, want) == pytest.approx(0.11)
    beyond = np.linspace(0.0, 1.2, 13)
    far = np.zeros(13)
    far[12] = 5.0
    assert ladder.shape_error(beyond, far, np.zeros(13)) == 0.0
    with pytest.raises(ValueError, match="short of the edge"):
        ladder.shape_error(w * 0.99, got, want)
    for bad in ([np.nan] * 11, [0.0] * 10, "garbled"):
        with pytest.raises(ValueError, match="shape_error"):
            ladder.shape_error(w, bad, want)


def test_edge_tuning_limits():
    des = design()
    lag = pole(250e-12)
    factor = netlist.edge_tuning(des, inverter=lag)
    tuned = netlist.tuned(des, factor)
    assert ladder.db(netlist.model(tuned, [des.f_edge], inverter=lag))[0] == pytest.approx(-1.0, abs=1e-6)
    assert netlist.edge_tuning(des, inverter=lag, span=(0.9, factor * 1.01)) == pytest.approx(factor)
    with pytest.raises(ValueError, match="no edge"):
        netlist.edge_tuning(des, inverter=lag, span=(0.9, factor * 0.99))
    with pytest.raises(ValueError, match="edge_tuning"):
        netlist.edge_tuning(des, inverter=lambda s: float("nan"))


# refusals

@pytest.mark.parametrize("old, new, key", [
    ("ratio = 3 ", "ratio = 1 ", "inverter.ratio"),
    ("ratio = 3 ", "ratio = 0.5 ", "inverter.ratio"),
    ("ratio = 3 ", 'ratio = "three" ', "inverter.ratio"),
    ("ratio = 3 ", "ratio = true ", "inverter.ratio"),
    ("ratio = 3 ", "ratio = 2.5 ", "no whole number; choose devices.units or inverter.ratio"),
    ("inverter_delay_ps = ", "inverter_delay_ps = -", "lead.inverter_delay_ps"),
    ("inverter_delay_ps = ", 'inverter_delay_ps = "250 ps"\nunused = ', "lead.inverter_delay_ps"),
    ("inverter_delay_ps = ", "delay = ", "lead.inverter_delay_ps"),
    ("rppd_w_um = 2.0", "rppd_w_um = 0.4", "rppd_w_um"),
    ("switch_w_um = 200.0", "switch_w_um = 0.1", "lead.switch_w_um must be 0 or at least 0.15"),
    ("switch_w_um = 200.0", "switch = 200.0", "lead.switch_w_um"),
])
def test_bad_inverter_or_lead_fails(tmp_path, capsys, old, new, key):
    err = refused(tmp_path, capsys, old, new)
    print(err.strip())
    assert key in err
    assert not (tmp_path / "logfilter_core.spice").exists()
