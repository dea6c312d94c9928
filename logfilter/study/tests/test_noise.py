"""Noise study tests"""
import math
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
STUDY = os.path.dirname(HERE)
sys.path.insert(0, STUDY)
import noise  # noqa: E402
import spice  # noqa: E402  (logfilter/benches, put on the path by noise)


def rc_spectrum(tmp_path, r=1e3, c=1e-12):
    deck = "\n".join(["rc pole", f"R1 out 0 {r:g}", f"C1 out 0 {c:g}", "V1 in 0 dc 0 ac 1", "R2 in out 1e12",
                      ".control", "set filetype=ascii", "noise v(out) V1 dec 50 1e3 1e12",
                      "setplot noise1", "write rc.raw onoise_spectrum", ".endc", ".end"])
    (tmp_path / "rc.sp").write_text(deck + "\n")
    res = subprocess.run(["ngspice", "-b", "rc.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert res.returncode == 0, res.stdout[-500:]
    return noise.spectrum(spice.read_raw(str(tmp_path / "rc.raw")))


def test_rc_pole_integrates_to_kt_over_c(tmp_path):
    # kT/C of 1 pF at 27 C is 64.4 uV rms; to 1e12 Hz (6300 times the pole) the band keeps all
    # but 0.01 % of it
    f, amp = rc_spectrum(tmp_path)
    got = noise.integrate(f, amp, 1e3, 1e12)
    want = math.sqrt(noise.K_B * 300.15 / 1e-12)
    assert abs(20 * math.log10(got / want)) < 0.2


def test_band_is_twice_the_edge():
    assert noise.band(50e6) == (1e3, 100e6)
    # on a white spectrum, the band to twice the edge holds twice the power of the band to the edge
    f = np.logspace(2, 9, 701)
    amp = np.full_like(f, 1e-11)
    lo, hi = noise.band(50e6)
    assert noise.integrate(f, amp, lo, hi) == pytest.approx(math.sqrt(2) * noise.integrate(f, amp, lo, 50e6), rel=1e-3)


def test_worst_in_either_order():
    a = {"tt 27 C": 42.3, "ff -40 C": 40.8}
    assert noise.worst(a) == ("ff -40 C", 40.8)
    assert noise.worst(dict(reversed(list(a.items())))) == ("ff -40 C", 40.8)
    with pytest.raises(noise.StudyError):
        noise.worst({})


def test_dr_against_a_hand_calculation():
    # I_ref 40 uA: full scale 14.14 uA rms; 100 nA of noise is 43.01 dB below it
    assert noise.dr_db(40e-6, 100e-9) == pytest.approx(43.01, abs=0.01)


@pytest.mark.parametrize("f, amp", [([], []), ([1e3], [1.0]), ([1e3, 1e2], [1.0, 1.0]), ([1e3, 1e4], [1.0, float("nan")])])
def test_garbled_spectrum_fails(f, amp):
    with pytest.raises(noise.StudyError):
        noise.integrate(f, amp, 1e3, 1e4)


def test_band_beyond_the_spectrum_fails():
    with pytest.raises(noise.StudyError, match="does not cover"):
        noise.integrate([1e3, 1e6], [1.0, 1.0], 1e3, 2e6)


def test_missing_noise_section_fails():
    with pytest.raises(noise.StudyError, match="onoise_spectrum"):
        noise.spectrum({"frequency": np.array([1.0, 2.0])})


def test_split_of_device_totals():
    raw = {"v(onoise_total)": np.array([10.0]),
           "v(onoise_total_q.xdut.xcore.xq1_1.qnpn13g2)": np.array([3.0]),
           "v(onoise_total_r.xdut.xcore.xq1_1.rt)": np.array([4.0]),           # same device: 5
           "v(onoise_total_q.xdut.xcore.xq1_1.qnpn13g2_ic)": np.array([9.0]),  # a component: not counted
           "v(onoise_total_n.xdut.xcore.xb1.xm1.nsg13_lv_pmos)": np.array([6.0]),
           "v(onoise_total_n.xdut.xn1.xp1.nsg13_lv_pmos)": np.array([2.0]),
           "v(onoise_total_n.xdut.xtune.xrp.nr1)": np.array([1.0])}
    tot = noise.device_totals(raw)
    assert tot["xdut.xcore.xq1_1"] == ("npn", 5.0)
    share = noise.split(tot, 10.0)
    assert share["npn13G2"] == pytest.approx(0.25) and share["rppd"] == pytest.approx(0.01)
    # the MOS rest, 74 %, in proportion 36 : 4
    assert share["bias mirrors"] == pytest.approx(0.74 * 0.9) and share["sign inverters"] == pytest.approx(0.74 * 0.1)
    with pytest.raises(noise.StudyError, match="exceed"):
        noise.split(tot, 4.0)
    with pytest.raises(noise.StudyError, match="no npn13G2"):
        noise.split({"xdut.xcore.xb1.xm1": ("mos", 1.0)}, 2.0)


def test_static_harmonics_of_a_known_curve():
    # y = x + 0.1 x^2 driven by sin: fundamental 1, second harmonic 0.05
    x = np.linspace(-1.2, 1.2, 2401)
    fund, harms = noise.transfer_harmonics(x, x + 0.1 * x * x, 1.0)
    assert fund == pytest.approx(1.0, rel=1e-3) and harms[0] == pytest.approx(0.05, rel=1e-2)
    with pytest.raises(noise.StudyError):
        noise.transfer_harmonics(x, x, 2.0)


def test_noise_sources_against_a_hand_calculation():
    devs = [("xdut.xcore.xq1", ["c", "b", "e", "0"], "npn13g2"), ("xdut.xcore.xb1.xm1", ["d", "g", "s", "s"], "sg13_lv_pmos")]
    op = {"@q.xdut.xcore.xq1.qnpn13g2[ic]": 1e-3, "@q.xdut.xcore.xq1.qnpn13g2[ib]": 1e-5,
          "@n.xdut.xcore.xb1.xm1.nsg13_lv_pmos[sid]": 2e-24}
    lines, count = noise.noise_sources(devs, op, 27.0, 1e-9)
    # 2 q Ic = 3.204e-22 A^2/Hz held 1 ns: sigma = sqrt(3.204e-22 / 2e-9) = 0.400 uA
    assert "INSc0 c e dc 0 trrandom(2 1e-09 0 4.00272e-07 0)" in lines
    # the MOS model's sid, 2e-24 A^2/Hz held 1 ns: sigma = sqrt(2e-24 / 2e-9) = 31.6 nA
    assert "INSm1 d s dc 0 trrandom(2 1e-09 0 3.16228e-08 0)" in lines
    assert count == {"npn": 1, "mos": 1}
    with pytest.raises(KeyError):
        noise.noise_sources(devs, {}, 27.0, 1e-9)


def test_welch_of_held_white_noise():
    # a value held for ts has a one-sided PSD of 2 sigma^2 ts sinc^2(f ts); over 1 to 100 MHz
    # at ts = 0.625 ns that is 2 sigma^2 ts times 98.2 % of 99 MHz
    ts, sigma = 0.625e-9, 1e-6
    rng = np.random.default_rng(1)
    n = int((noise.WINDOWS + 1) * noise.WINDOW / 2 / ts) + 10
    y = rng.normal(0, sigma, n)
    t = ts * np.arange(n)
    got, used = noise.welch_rms(t, y, 0.0, 1e6, 100e6, ts)
    f = np.linspace(1e6, 100e6, 10001)
    want = math.sqrt(np.trapezoid(2 * sigma ** 2 * ts * np.sinc(f * ts) ** 2, f))
    assert used == noise.WINDOWS
    assert abs(20 * math.log10(got / want)) < 0.3


def test_welch_of_a_record_too_short_fails():
    with pytest.raises(noise.StudyError, match="before"):
        noise.welch_rms(np.linspace(0, 1e-6, 100), np.zeros(100), 0.0, 1e6, 100e6, 0.625e-9)


def test_table_refuses_a_run_without_figures(tmp_path):
    d = tmp_path / "spec" / "noisepred" / "tt_temp_27.0"
    d.mkdir(parents=True)
    (d / "command.log").write_text("noise.py predict: the run failed\n")
    with pytest.raises(SystemExit, match="no dr_pred_db"):
        noise.table(str(tmp_path))


def test_table_pairs_the_bench_by_corner_and_temperature(tmp_path, capsys):
    figs = "\n".join(f"{k} = {v}" for k, v in (("dr_pred_db", 40.79), ("inoise_pred_na", 88.8), ("share_npn_pct", 36),
                                                ("share_bias_pct", 34), ("share_inverters_pct", 22), ("share_tune_pct", 1),
                                                ("share_rppd_pct", 7), ("sndr_peak_db", 38.9)))
    for point, dr in (("ff_temp_-40.0", 40.79), ("tt_temp_27.0", 42.25)):
        d = tmp_path / "spec" / "noisepred" / point
        d.mkdir(parents=True)
        (d / "command.log").write_text(figs.replace("40.79", str(dr)) + "\n")
    bench = tmp_path / "bench" / "ff_temp_-40"
    bench.mkdir(parents=True)
    (bench / "command.log").write_text("dr_db = 40.83\n")
    noise.table(str(tmp_path), str(tmp_path / "bench"))
    out = capsys.readouterr().out
    assert "| ff -40 C | 40.79 | 88.8 | 40.83 |" in out and "| tt 27 C | 42.25 | 88.8 | no run |" in out
    assert "worst predicted DR: 40.79 dB at ff -40 C" in out


def test_trim_and_lead_switch_groups():
    assert noise.group("xdut.xt.xa6") == "bias mirrors"
    assert noise.group("xdut.xn1.xp1") == "sign inverters"
    assert noise.group("xdut.xcore.xb1.xm1") == "bias mirrors"
    assert noise.group("xdut.xcore.xsw2") == "other"
    assert noise.group("xdut.xtune.xpl") == "tune_bias"
