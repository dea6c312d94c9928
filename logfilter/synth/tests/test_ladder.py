"""Ladder prototype and state space: g-values, poles, pole model, pre-distortion."""
import numpy as np
import pytest
import scipy.signal as ss

import ladder


def test_g_values_against_table():
    # tabulated 1 dB, N = 3 (Matthaei, Young and Jones): 2.0236, 0.9941, 2.0236
    g, g_load = ladder.g_values(3, 1.0)
    assert g == pytest.approx([2.0236, 0.9941, 2.0236], abs=1e-4)
    assert g_load == 1.0


def test_g_values_even_order_load():
    # N = 2, 0.5 dB: g1 = 1.4029, g2 = 0.7071, g3 = 1.9841 (table)
    g, g_load = ladder.g_values(2, 0.5)
    assert g + [g_load] == pytest.approx([1.4029, 0.7071, 1.9841], abs=1e-4)


@pytest.mark.parametrize("order, ripple", [(3, 1.0), (2, 0.5), (4, 1.0), (5, 0.1), (7, 3.0)])
def test_poles_against_cheb1ap(order, ripple):
    a, b, c = ladder.state_space(*ladder.g_values(order, ripple), ripple)
    _, p, _ = ss.cheb1ap(order, ripple)
    assert np.sort_complex(np.linalg.eigvals(a)) == pytest.approx(np.sort_complex(p), abs=1e-6)


def test_dc_gain_and_states_equal_input():
    a, b, c = ladder.state_space(*ladder.g_values(3, 1.0), 1.0)
    x = np.linalg.solve(-a, b)
    assert x == pytest.approx([1.0, 1.0, 1.0], abs=1e-12)
    assert ladder.db(ladder.response(a, b, c, [0.0, 1.0])) == pytest.approx([0.0, -1.0], abs=1e-9)


@pytest.mark.parametrize("order", [0, -1, 2.5, "3"])
def test_bad_order_fails(order):
    with pytest.raises(ValueError, match="order"):
        ladder.g_values(order, 1.0)


@pytest.mark.parametrize("ripple", [0.0, -1.0, float("nan")])
def test_bad_ripple_fails(ripple):
    with pytest.raises(ValueError, match="ripple"):
        ladder.g_values(3, ripple)


def test_pole_peaks_and_predistortion_mends():
    # a shifted-node pole at 15 x the edge peaks the passband (DR-5); scaling the three
    # capacitors brings it back within 0.05 dB of the ideal over the passband
    a, b, c = ladder.state_space(*ladder.g_values(3, 1.0), 1.0)
    w = np.linspace(0, 1, 101)
    ideal = ladder.db(ladder.response(a, b, c, w))
    poles, cpar = [15.0] * 3, [0.03] * 3
    raw = ladder.db(ladder.response(a, b, c, w, poles=poles, cpar=cpar)) - ideal
    assert raw.max() > 1.5
    scale, err = ladder.predistort(a, b, c, poles, cpar)
    assert err < 0.05
    fixed = ladder.db(ladder.response(a, b, c, w, cap_scale=scale, poles=poles, cpar=cpar)) - ideal
    assert np.abs(fixed).max() < 0.05


@pytest.mark.parametrize("ratio, worst", [(25.0, 0.4), (30.0, 0.35)])
def test_predistortion_across_corners(ratio, worst):
    # capacitors pre-distorted for the nominal pole, then the pole 25 % lower or higher (the
    # hbt and cap corners move C_p and C_k): the passband stays within `worst` dB of the ideal
    a, b, c = ladder.state_space(*ladder.g_values(3, 1.0), 1.0)
    scale, _ = ladder.predistort(a, b, c, [ratio] * 3, [0.03] * 3)
    w = np.linspace(0, 1, 101)
    ideal = ladder.db(ladder.response(a, b, c, w))
    for f in (0.75, 1.33):
        got = ladder.db(ladder.response(a, b, c, w, cap_scale=scale, poles=[ratio * f] * 3, cpar=[0.03 / f] * 3))
        assert np.abs(got - ideal).max() < worst, f


def test_predistortion_runs_out_below_twenty():
    # just past the limit: at 15 x the edge, a 25 % lower pole leaves more than the mask's
    # 0.5 dB even after pre-distortion, so the sizing study keeps the ratio above about 20
    a, b, c = ladder.state_space(*ladder.g_values(3, 1.0), 1.0)
    scale, _ = ladder.predistort(a, b, c, [15.0] * 3, [0.03] * 3)
    w = np.linspace(0, 1, 101)
    ideal = ladder.db(ladder.response(a, b, c, w))
    got = ladder.db(ladder.response(a, b, c, w, cap_scale=scale, poles=[15.0 * 0.75] * 3, cpar=[0.04] * 3))
    assert np.abs(got - ideal).max() > 0.5
