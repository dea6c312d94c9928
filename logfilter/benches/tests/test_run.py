"""Bench dispatch and raw vectors"""
import os

import numpy as np
import pytest

import run
import spice

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(os.path.dirname(HERE)))


def raw_text(plot, flags, vectors, points):
    lines = [f"Title: t", f"Plotname: {plot}", f"Flags: {flags}", f"No. Variables: {len(vectors)}",
             f"No. Points: {len(points)}", "Variables:"]
    lines += [f"\t{k}\t{v}\tx" for k, v in enumerate(vectors)]
    lines.append("Values:")
    for k, row in enumerate(points):
        lines.append(f" {k}\t{row[0]}")
        lines += [f"\t{x}" for x in row[1:]]
    return "\n".join(lines) + "\n"


@pytest.fixture
def bench_env(tmp_path, monkeypatch):
    # the filter's own cells as signoff's netlist, an empty header
    cells = os.path.join(ROOT, "logfilter", "cells")
    text = "".join(open(os.path.join(cells, f)).read() for f in sorted(os.listdir(cells)) if f.endswith(".spice"))
    (tmp_path / "netlist.spice").write_text(text)
    (tmp_path / "header.spice").write_text("* empty\n")
    for key, value in (("SIGNOFF_HEADER", tmp_path / "header.spice"), ("SIGNOFF_NETLIST", tmp_path / "netlist.spice"),
                       ("SIGNOFF_DIR", tmp_path), ("SIGNOFF_VDD", "1.5"), ("SIGNOFF_CORNER", "tt"),
                       ("SIGNOFF_TEMP", "27")):
        monkeypatch.setenv(key, str(value))
    return tmp_path


def fake_ngspice(ac_vectors, pole=50e6):
    """A stand-in for spice.run: an operating point with every scanned net at 0.5 V, and an
    AC sweep from 100 kHz to 1 GHz with the vectors given (a one-pole roll-off at pole, in Hz)."""
    def write(deck_text, name, workdir):
        bench = run.Bench("probe")
        nets = [f"v({n})" for n in bench.nets]
        with open(os.path.join(workdir, f"{name}_op.raw"), "w") as f:
            f.write(raw_text("Operating Point", "real", nets, [[0.5] * len(nets)]))
        freqs = [1e5 * 10 ** (k / 10) for k in range(41)]
        rows = []
        for fr in freqs:
            h = 1 / complex(1, fr / pole)
            rows.append([f"{fr},0"] + [f"{h.real},{h.imag}"] * (len(ac_vectors) - 1))
        with open(os.path.join(workdir, f"{name}_ac.raw"), "w") as f:
            f.write(raw_text("AC Analysis", "complex", ac_vectors, rows))
        return ""
    return write


def test_unknown_bench_is_named():
    with pytest.raises(SystemExit, match="no bench nobench"):
        run.main(["nobench"])


def test_tune_runs_on_complete_vectors(bench_env, monkeypatch, capsys):
    monkeypatch.setattr(spice, "run", fake_ngspice(["frequency", "i(vm)"]))
    run.main(["tune"])
    out = capsys.readouterr().out
    assert "fedge_lo_mhz = 25.39" in out and "npn13g2_scanned = 207" in out


@pytest.mark.parametrize("pole, found", [(1e12, "no -1 dB crossing"), (9.7e6, "an edge at 4.92"),
                                         (990e6, "an edge at 503.3")])
def test_tune_prints_a_failing_edge_where_it_finds_none_of_its_own(bench_env, monkeypatch, capsys, pole, found):
    # no crossing below the sweep's top, or one just outside 5 to 500 MHz: each row gets the
    # end of the sweep that fails it, 1 GHz for edge_low (at most 25 MHz) and 100 kHz for
    # edge_high (at least 100 MHz)
    monkeypatch.setattr(spice, "run", fake_ngspice(["frequency", "i(vm)"], pole))
    run.main(["tune"])
    out = capsys.readouterr().out
    assert "fedge_lo_mhz = 1000\n" in out and "fedge_hi_mhz = 0.1\n" in out
    assert f"# the lo end of the range gives {found}" in out and f"# the hi end of the range gives {found}" in out


@pytest.mark.parametrize("pole, printed", [(9.9e6, "5.03"), (970e6, "492.1")])
def test_tune_keeps_an_edge_just_inside_5_to_500_mhz(bench_env, monkeypatch, capsys, pole, printed):
    monkeypatch.setattr(spice, "run", fake_ngspice(["frequency", "i(vm)"], pole))
    run.main(["tune"])
    out = capsys.readouterr().out
    assert f"fedge_lo_mhz = {printed}" in out and f"fedge_hi_mhz = {printed}" in out
    assert "end of the range gives" not in out


def test_missing_vector_fails_with_its_own_message(bench_env, monkeypatch, capsys):
    monkeypatch.setattr(spice, "run", fake_ngspice(["frequency"]))
    with pytest.raises(SystemExit) as exc:
        run.main(["tune"])
    assert exc.value.code == 1
    err = capsys.readouterr().err
    assert "has no vector i(vm)" in err
    assert "no bench" not in err


def test_missing_raw_file_still_exits_non_zero(bench_env, monkeypatch, capsys):
    monkeypatch.setattr(spice, "run", lambda deck_text, name, workdir: "")
    with pytest.raises(SystemExit) as exc:
        run.main(["ac"])
    assert exc.value.code == 1
    assert "ac1_op.raw was not written" in capsys.readouterr().err


class FakeSearch(run.Bench):
    """A bench whose edge grows in proportion to its tuning current, without ngspice."""

    def __init__(self, mhz_per_ua):
        self.name, self.corner, self.temp, self.steps = "ac", "tt", 27.0, 0
        self.temp_override, self.tuned = None, {}
        self.rate = mhz_per_ua
        self.currents = []

    def ac(self, itune, **_):
        self.currents.append(itune)
        f = np.logspace(5, 9, 401)
        fe = self.rate * itune * 1e6 * 1e6
        return f, np.where(f > fe, -20 * np.log10(f / fe) - 1.0, -f / fe), None

    def edge(self, f, g):
        return self.rate * self.currents[-1] * 1e12

    def progress(self, itune, edge):
        pass


X_UA = run.X_NOMINAL * 1e6


def test_search_finds_an_edge_inside_the_range():
    # 50 MHz at the design point's input: 100 MHz at twice it
    b = FakeSearch(50 / X_UA)
    it, _, _, e, _ = b.tune(100e6)
    assert it == pytest.approx(2 * run.X_NOMINAL, rel=0.003) and e == pytest.approx(100e6, rel=0.003)


@pytest.mark.parametrize("end, side", [(0, "bottom"), (1, "top")])
def test_search_just_past_a_bound_is_held_there_and_says_so(end, side, capsys):
    # a 50 MHz edge that needs 1 % more input than the range's top, or 1 % less than its bottom
    bound = run.RANGE[end] * run.X_NOMINAL
    need = bound * (1.01 if end else 0.99)
    b = FakeSearch(50 / (need * 1e6))
    it, _, _, e, _ = b.tune(50e6)
    out = capsys.readouterr().out
    assert it == bound and e == pytest.approx(50e6 * bound / need)
    assert f"# the edge search ran out of the tuning range: 50 MHz sought, held at its {side}," in out
    assert run.RANGE[0] * run.X_NOMINAL <= min(b.currents) and max(b.currents) <= run.RANGE[1] * run.X_NOMINAL

    # a second search at the same edge starts from the bound and holds there after one run
    runs = len(b.currents)
    assert b.tune(50e6)[0] == bound and len(b.currents) == runs + 1
    assert "ran out" in capsys.readouterr().out


@pytest.mark.parametrize("end", [0, 1])
def test_search_just_inside_a_bound_reaches_the_edge(end, capsys):
    bound = run.RANGE[end] * run.X_NOMINAL
    need = bound * (0.99 if end else 1.01)
    b = FakeSearch(50 / (need * 1e6))
    it, _, _, e, _ = b.tune(50e6)
    assert it == pytest.approx(need, rel=0.003) and e == pytest.approx(50e6, rel=0.003)
    assert "ran out" not in capsys.readouterr().out


class FakeDead(FakeSearch):
    """A filter with no signal path, as the layout fault of one QS1 unit with its base on its
    emitter leaves it: the gain rises from -139 dB at 100 kHz to -104 dB and never falls."""

    def ac(self, itune, **_):
        self.currents.append(itune)
        f = np.logspace(5, np.log10(5e8), 93)
        return f, np.interp(np.log10(f), [5, 7.5, 8.7], [-139.0, -104.0, -104.0]), None

    edge = run.Bench.edge


def test_search_on_a_filter_without_an_edge_is_held_at_the_bottom(capsys):
    b = FakeDead(1.0)
    it, f, _, e, _ = b.tune(50e6)
    assert it == run.RANGE[0] * run.X_NOMINAL and e == f[-1] == pytest.approx(500e6)
    assert "held at its bottom" in capsys.readouterr().out


class FakeGarbled(FakeSearch):
    """A sweep whose gains are not numbers."""

    def ac(self, itune, **_):
        self.currents.append(itune)
        f = np.logspace(5, np.log10(5e8), 93)
        return f, np.full(f.size, np.nan), None

    edge = run.Bench.edge


def test_search_on_gains_that_are_not_numbers_fails_instead_of_holding(capsys):
    with pytest.raises(spice.SimError, match="not a number"):
        FakeGarbled(1.0).tune(50e6)
    assert "ran out" not in capsys.readouterr().out


def deck_of(bench_name, bench_env, monkeypatch):
    """The transient or noise deck that a bench writes, with the search and the input-bias
    read and the trim stubbed out (itune 150 uA, I_ref 40 uA)."""
    decks = []

    def capture(deck_text, name, workdir):
        decks.append(deck_text)
        raise spice.SimError("stop after the deck")

    monkeypatch.setattr(run.Bench, "tune", lambda self, target: (150e-6, None, None, target, 40e-6))
    monkeypatch.setattr(run.Bench, "iref", lambda self, it: 40e-6)
    monkeypatch.setattr(run.Bench, "trim", lambda self: 0.0)
    monkeypatch.setattr(spice, "run", capture)
    with pytest.raises(SystemExit):
        run.main([bench_name])
    assert len(decks) == 1
    return decks[0]


@pytest.mark.parametrize("bench, f0", [("thd", 10e6), ("thd25", 5e6), ("thd100", 20e6)])
def test_thd_at_a_fifth_of_the_edge(bench, f0, bench_env, monkeypatch):
    deck = deck_of(bench, bench_env, monkeypatch)
    assert f"sin(0 2.000000e-05 {f0:g})" in deck
    assert f"tran {1 / (250 * f0):g} {10 / f0:g} 0" in deck


@pytest.mark.parametrize("bench, top", [("noise", 100e6), ("noise25", 50e6), ("noise100", 200e6)])
def test_noise_integrated_to_twice_the_edge(bench, top, bench_env, monkeypatch):
    deck = deck_of(bench, bench_env, monkeypatch)
    assert f"noise v(nout) IIN dec 20 1e3 {top:g}" in deck


@pytest.mark.parametrize("held, dr", [("", 83.0103), ("the trim cannot bring the gain", 53.0103)])
def test_noise_takes_the_full_scale_through_a_held_trim(bench_env, monkeypatch, capsys, held, dr):
    # I_ref 40 uA, 1 nA rms of noise: 20 log10(40 uA / (2 sqrt 2) / 1 nA) = 83.01 dB, and 30 dB
    # less where the trim was held with the gain at -30 dB
    def trim(self):
        self.trim_held = held
        return -30.0

    def noise(deck_text, name, workdir):
        with open(os.path.join(workdir, "noise_tot.raw"), "w") as f:
            f.write(raw_text("Integrated Noise", "real", ["onoise_total", "inoise_total"], [[1e-9, 1e-9]]))

    monkeypatch.setattr(run.Bench, "tune", lambda self, target: (150e-6, None, None, target, 40e-6))
    monkeypatch.setattr(run.Bench, "iref", lambda self, it: 40e-6)
    monkeypatch.setattr(run.Bench, "trim", trim)
    monkeypatch.setattr(spice, "run", noise)
    run.main(["noise"])
    assert f"dr_db = {dr}\n" in capsys.readouterr().out


def test_search_takes_a_first_step_already_on_the_edge():
    b = FakeSearch(50 / (run.start_current("tt", 27.0, 50e6) * 1e6))
    it, _, _, e, _ = b.tune(50e6)
    assert len(b.currents) == 1 and e == pytest.approx(50e6)
    b.tune(50e6)
    assert b.currents == [it, it]


def test_nodeset_sets_the_trim_logic_at_the_present_code():
    b = FakeSearch(1.0)
    b.vdd = 1.5
    b.op = {}
    assert b.nodeset_lines() == []
    b.keep_nodeset({"v(xdut.vbp)": np.array([0.9]), "v(xdut.xt.tb0)": np.array([1.5]),
                    "v(xdut.xt.gp0)": np.array([1.5]), "v(xdut.xt.gp1)": np.array([0.9]),
                    "v(n.xdut.xq#int)": np.array([0.7]), "i(vm)": np.array([1e-5])})
    b.code = 1
    text = " ".join(b.nodeset_lines())
    assert "v(xdut.xt.tb0)=0 " in text + " " and "v(xdut.xt.gp0)=0.9" in text
    assert "v(xdut.xt.gp1)=1.5" in text and "#" not in text and "i(vm)" not in text
    b.code = 2
    text = " ".join(b.nodeset_lines())
    assert "v(xdut.xt.tb0)=1.5" in text and "v(xdut.xt.gp0)=1.5" in text and "v(xdut.xt.gp1)=0.9" in text


def test_klu_only_from_a_nodeset_and_never_for_noise(bench_env):
    b = run.Bench("ac")
    assert ".options klu" not in b.deck("first", "", "op")
    b.keep_nodeset({"v(iin)": np.array([1.0])})
    assert ".options klu" in b.deck("later", "", "op")
    assert ".options klu" not in b.deck("noise", "", "noise v(nout) IIN dec 20 1e3 1e8", klu=False)


class FakeStuck(FakeSearch):
    """A sample whose edge, whatever the current, lands on either side of 50 MHz by 20 % of
    it over the number of runs so far, so the search never gets within its tolerance."""

    def edge(self, f, g):
        k = len(self.currents) - 1
        return 50e6 * (1 + 0.2 * (-1) ** k / (k + 1))


def test_search_that_finds_no_edge_in_its_steps_holds_at_the_nearest(capsys):
    b = FakeStuck(1.0)
    it, _, _, e, _ = b.tune(50e6, steps=5)
    out = capsys.readouterr().out
    assert len(b.currents) == 5
    assert "# the edge search found no 50 MHz edge in 5 steps: held at the nearest" in out
    # the edges are 60, 45, 53.3, 47.5 and 52 MHz: the last is the nearest
    assert e == pytest.approx(52e6) and it == b.currents[4]
    assert b.tuned[(27.0, 50e6)] == it
    assert "ran out of the tuning range" not in out


class FakeDrifting(FakeSearch):
    """A sample whose edge moves away from 50 MHz on either side, run by run: the first run
    is the nearest."""

    def edge(self, f, g):
        k = len(self.currents) - 1
        return 50e6 * (1 + 0.05 * (k + 1) * (-1) ** k)


def test_search_holds_at_an_early_run_when_the_later_ones_drift_away(capsys):
    b = FakeDrifting(1.0)
    it, _, _, e, _ = b.tune(50e6, steps=4)
    assert len(b.currents) == 4 and e == pytest.approx(52.5e6) and it == b.currents[0]
    assert "held at the nearest" in capsys.readouterr().out

class FakeValley(FakeSearch):
    """A sample whose ripple is deeper than 1 dB below its gain at 100 kHz: the highest -1 dB
    crossing is the valley's, at 0.4 of the true edge, which grows with the current as before."""

    def edge(self, f, g):
        return 0.4 * self.rate * self.currents[-1] * 1e12


@pytest.mark.xfail(strict=True, reason="listed miss misses:logfilter:search_valley_edge in signoff/pending")
def test_search_does_not_chase_a_valley_crossing():
    # the true edge is at 50 MHz near the start current; the search, which takes the edge as
    # the highest -1 dB crossing, finds 50 MHz on the valley at 2.5 times that current and
    # reports the mask there, where it should fail the sample instead
    start = run.start_current("tt", 27.0, 50e6)
    b = FakeValley(50 / (start * 1e6))
    try:
        it, _, _, e, _ = b.tune(50e6)
    except spice.SimError:
        return
    assert it < 1.6 * start


@pytest.mark.parametrize("code, primed", [(127, True), (run.CODE_NOMINAL, False), (0, True)])
def test_first_operating_point_away_from_the_nominal_code_is_primed(bench_env, monkeypatch, code, primed):
    # from nothing only the nominal code's operating point is solved; the run at the bench's
    # own code starts from it as nodesets, with the bench's own trim sources
    decks = []
    fake = fake_ngspice(["frequency", "i(vm)"])

    def record(deck_text, name, workdir):
        decks.append((name, deck_text))
        return fake(deck_text, name, workdir)

    monkeypatch.setattr(spice, "run", record)
    b = run.Bench("supply")
    b.code = code
    b.ac(15e-6)
    names = [n for n, _ in decks]
    assert names == (["prime1", "ac2"] if primed else ["ac1"])
    first, last = decks[0][1], decks[-1][1]
    assert ".nodeset" not in first and ".options klu" not in first
    if primed:
        assert all(line in first for line in run.trim_sources(run.CODE_NOMINAL, 1.5))
        assert ".nodeset" in last and ".options klu" in last
    assert all(line in last for line in run.trim_sources(code, 1.5))
    assert b.code == code


def test_a_failed_prime_keeps_the_bench_code_and_fails(bench_env, monkeypatch):
    def broken(deck_text, name, workdir):
        raise spice.SimError(f"{name}: ngspice failed (1)")

    monkeypatch.setattr(spice, "run", broken)
    b = run.Bench("supply")
    b.code = 127
    with pytest.raises(spice.SimError, match="prime1"):
        b.ac(15e-6)
    assert b.code == 127 and not b.op


def test_dummy_npn_left_out():
    text = "\n".join([
        ".subckt core a b e vss",
        "X1 vss vss vss vss npn13g2 nx=1",                               # a dummy
        "X2 vss__label0xt4 vss__label0xt5 vss vss__n9 npn13g2 nx=1",     # one on pieces of vss
        "X3 a b e vss npn13g2 nx=1",                                     # a device
        "X4 vss vss e vss npn13g2 nx=1",                                 # emitter on another net
        "X5 vss vss vss vss sg13_lv_nmos w=1u l=1u",                     # no npn13G2
        ".ends core"])
    kept, dropped = run.without_dummies(text)
    print(kept)
    assert dropped == 2
    assert "X1 " not in kept and "X2 " not in kept
    assert "X3 " in kept and "X4 " in kept and "X5 " in kept


def test_netlist_without_dummies_keeps_everything_else():
    # a dummy's continuation line goes with it; a kept device keeps its own
    text = "* title\nX1 vss vss vss vss npn13G2 Nx=1\n+ le=1u\nX2 a b e vss npn13G2\n+ le=1u\nR1 a b 1\n"
    kept, dropped = run.without_dummies(text)
    assert dropped == 1 and kept == "* title\nX2 a b e vss npn13G2\n+ le=1u\nR1 a b 1\n"
