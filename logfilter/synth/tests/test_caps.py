"""Even capacitor counts and their refit"""
import copy
import itertools
import math

import numpy as np
import pytest
from scipy.optimize import brentq

import ladder
import netlist
import synth
from designs import DESIGN, design

A, B, C = [72, 30, 48], [74, 30, 50], [74, 30, 48]


def tuned_error(des, counts, **poles):
    # scale the frequency axis to the -1 dB crossing, as retuning I_t does, then take the
    # worst distance from the Chebyshev up to 1.2 times the edge
    scale = [m * netlist.unit_cap(des) / c for m, c in zip(counts, netlist.nominal_caps(des))]

    def gain(w):
        return ladder.db(ladder.response(des.a, des.b, des.c, w, cap_scale=scale, **poles))

    crossing = brentq(lambda x: gain([x])[0] + des.ripple_db, 1 / 1.5, 1 / 0.7)
    w = np.linspace(0.0, 1.2, 241)
    return float(np.max(np.abs(gain(w * crossing) - ladder.db(ladder.response(des.a, des.b, des.c, w)))))


@pytest.mark.parametrize("changes", [{}, {"predistortion__enabled": False}, {"tuning__i_t": 125e-6},
                                     {"tuning__i_t": 200e-6}])
def test_every_count_is_even(changes):
    des = design(**changes)
    print(f"targets {[round(t, 2) for t in des.cap_target]}, drawn {des.cap_count}")
    assert all(m % 2 == 0 for m in des.cap_count)
    assert all(abs(m - t) < 2 for m, t in zip(des.cap_count, des.cap_target))
    text = netlist.spice(des, "test")
    side = f"{des.mim_unit:g}u"
    for k, m in enumerate(des.cap_count):
        assert f"cap_cmim w={side} l={side} m={m}\n" in text.split(f"XC{k + 1} ")[1]
    groups = " ".join(f"{g} {m}" for g, m in zip("ABC", des.cap_count))
    assert f"groups {{{groups}}}" in netlist.tcl_dict(des, "test")


def test_refit_takes_the_best_neighbours():
    # at the side synth chose, score the eight combinations of even floors and ceilings
    # independently of synth: its counts are the best of them
    des = design()
    ratios, units_on = netlist.shift_pole_ratios(des)
    cpar = [des.c_shift_unit * u / c for u, c in zip(units_on, netlist.nominal_caps(des))]
    choices = [(2 * math.floor(t / 2), 2 * math.ceil(t / 2)) for t in des.cap_target]
    errors = {c: tuned_error(des, c, poles=ratios, cpar=cpar) for c in itertools.product(*choices)}
    for c, e in sorted(errors.items(), key=lambda x: x[1]):
        print(f"{list(c)}: {e:.4f} dB")
    assert len(errors) == 8
    assert tuple(des.cap_count) == min(errors, key=errors.get) == (78, 32, 52)
    assert des.cap_refit[0] == pytest.approx(min(errors.values()), abs=0.002)
    assert des.cap_refit[0] < 0.02
    assert des.cap_refit[1] == pytest.approx(1.0, abs=2e-3)


@pytest.mark.parametrize("changes", [{}, {"predistortion__enabled": False}, {"tuning__i_t": 125e-6}])
def test_side_stays_on_the_grid_and_within_its_span(changes):
    des = design(**changes)
    steps = (des.mim_unit - 20.0) / netlist.GRID_UM
    assert steps == pytest.approx(round(steps), abs=1e-6)
    assert abs(des.mim_unit / 20.0 - 1) <= netlist.REFIT_SIDE_SPAN + 1e-9


def test_shortlist_ranks_by_the_spread_of_the_errors():
    # one capacitor's target exactly on an even count at every side would be rare; instead,
    # two farad targets in a ratio of exactly 2 keep a spread of zero wherever the counts
    # are in that ratio, and such sets come first in the shortlist
    des = copy.copy(design())
    des.mim_unit = 20.0
    unit = netlist.unit_cap(des)
    shortlist = netlist.side_candidates(des, [40.3 * unit, 20.15 * unit])
    assert len(shortlist) == netlist.REFIT_SHORTLIST
    first_side, first = shortlist[0]
    assert first[0] == 2 * first[1]
    for side, counts in shortlist:
        assert all(m % 2 == 0 for m in counts)
        assert abs(side / des.mim_unit - 1) <= netlist.REFIT_SIDE_SPAN + 1e-9


@pytest.mark.parametrize("order", list(itertools.permutations(range(3))))
def test_pick_takes_the_least_error(order):
    scored = [(A, 0.050, 1.0), (B, 0.010, 1.0), (C, 0.030, 1.0)]
    assert netlist.pick_counts([scored[i] for i in order])[0] == B


@pytest.mark.parametrize("first, second, want", [
    ((A, 0.0300, 1.00), (B, 0.0279, 1.05), B),   # just past the tie: the lesser error wins
    ((A, 0.0300, 1.00), (B, 0.0281, 1.05), A),   # just inside it: the factor nearer 1 wins
    ((A, 0.0300, 0.98), (B, 0.0290, 1.01), B),
    ((A, 0.0300, 1.03), (B, 0.0295, 0.96), A),
])
def test_pick_breaks_a_tie_by_the_tuning_factor(first, second, want):
    assert netlist.pick_counts([first, second])[0] == want
    assert netlist.pick_counts([second, first])[0] == want


@pytest.mark.parametrize("scored", [
    [],
    [(A, float("nan"), 1.0), (B, 0.01, 1.0)],
    [(A, 0.02, 1.0), (B, -0.01, 1.0)],
    [(A, 0.02, 0.0), (B, 0.03, 1.0)],
    [(A, 0.02, 1.0), (B, 0.03, float("inf"))],
])
def test_pick_refuses_garbled_scores(scored):
    with pytest.raises(ValueError, match="capacitor refit"):
        netlist.pick_counts(scored)


def test_neighbours():
    assert netlist.even_neighbours([73.47, 29.98, 48.80]) == [list(c) for c in itertools.product((72, 74), (28, 30), (48, 50))]
    assert netlist.even_neighbours([30.0, 0.4]) == [[30, 2]]


@pytest.mark.parametrize("targets", [[], [73.5, float("nan")], [73.5, -30.0], [73.5, "30"], [True, 30.0], [0.0]])
def test_neighbours_refuse_garbled_targets(targets):
    with pytest.raises(ValueError, match="capacitor refit"):
        netlist.even_neighbours(targets)


def test_synth_prints_the_counts_and_the_residual(tmp_path, capsys):
    assert synth.main([DESIGN, "--out", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    print(out)
    assert "target 78.23 units (drawn 78 x 19.38 um cap_cmim" in out
    assert "(drawn 32 x 19.38 um" in out and "(drawn 52 x 19.38 um" in out
    assert "even counts: shape within 0.010 dB of the Chebyshev up to 1.2 x the edge, I_t x 1.0004" in out
