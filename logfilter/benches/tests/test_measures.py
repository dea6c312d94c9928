"""The benches' own measurements, on synthetic data with known answers: the -1 dB edge, the
mask excursion, a harmonic's amplitude, and the input bias read from a DC sweep."""
import numpy as np
import pytest

import run
import spice



def test_edge_of_a_known_response():
    # g = -20 log10(f / 1 MHz) above 1 MHz: -1 dB at 10^(1/20) MHz = 1.122 MHz
    f = np.logspace(5, 8, 301)
    g = np.where(f > 1e6, -20 * np.log10(f / 1e6), 0.0)
    assert run.edge(f, g) == pytest.approx(1e6 * 10 ** (1 / 20), rel=1e-3)


def test_edge_takes_the_last_crossing():
    # a ripple that dips below -1 dB and comes back, then the real fall: the last one counts
    f = np.array([1e5, 1e6, 2e6, 3e6, 4e6, 5e6])
    g = np.array([0.0, -0.5, -1.5, -0.2, -0.8, -3.0])
    e = run.edge(f, g)
    assert 4e6 < e < 5e6
    # the same fall with the dip after it instead: still the last crossing, now the dip's
    g2 = np.array([0.0, -0.5, -3.0, -0.2, -1.5, -0.9])
    assert 3e6 < run.edge(f, g2) < 4e6


def test_edge_refuses_a_flat_or_garbled_sweep():
    f = np.logspace(5, 8, 31)
    with pytest.raises(spice.SimError, match="never falls"):
        run.edge(f, np.zeros(31))
    with pytest.raises(spice.SimError, match="not rising"):
        run.edge(f[::-1], -np.arange(31.0))
    with pytest.raises(spice.SimError):
        run.edge(f[:3], np.zeros(2))


@pytest.mark.parametrize("top, bottom, want", [
    (0.0, -1.0, 0.0),       # within [-1, 0]: no excursion
    (0.51, -0.5, 0.51),     # just past the top, the mask's 0.5 dB limit
    (-0.2, -1.51, 0.51),    # just past the bottom
])
def test_mask_excursion(top, bottom, want):
    f = np.array([1e5, 1e7, 3e7, 5e7, 6e7])
    g = np.array([top, bottom, -0.3, -1.0, -9.0])     # 6e7 lies past the edge: not counted
    assert run.mask_dev(f, g, 5e7) == pytest.approx(want)


def test_harmonic_amplitudes():
    t = np.linspace(0, 8e-7, 8001)                      # eight periods of 10 MHz
    x = 2.0 * np.sin(2 * np.pi * 1e7 * t) + 0.02 * np.cos(2 * np.pi * 3e7 * t)
    assert abs(run.harmonic(t, x, 1e7)) == pytest.approx(2.0, rel=1e-4)
    assert abs(run.harmonic(t, x, 3e7)) == pytest.approx(0.02, rel=1e-3)
    assert abs(run.harmonic(t, x, 2e7)) < 1e-5


def compressor(i, i0, temp=27.0):
    """The compressor node of an ideal exponential diode carrying i0 - i."""
    nut = run.N_NPN * run.K_Q * (temp + 273.15)
    return nut * np.log(np.maximum(i0 - i, 1e-15) / 1e-16)


@pytest.mark.parametrize("temp", [-40.0, 27.0, 85.0])
def test_input_bias_of_an_ideal_compressor(temp):
    i = np.linspace(0, 60e-6, 601)
    assert run.iref_from_sweep(i, compressor(i, 52.4e-6, temp), temp) == pytest.approx(52.4e-6, rel=2e-3)


def test_input_bias_refuses_a_sweep_too_short_or_garbled():
    i = np.linspace(0, 30e-6, 301)                      # stops before the bias is reached
    with pytest.raises(spice.SimError, match="never fell"):
        run.iref_from_sweep(i, compressor(i, 52.4e-6), 27.0)
    with pytest.raises(spice.SimError):
        run.iref_from_sweep(i[1:], compressor(i[1:], 52.4e-6), 27.0)
    with pytest.raises(spice.SimError):
        run.iref_from_sweep([], [], 27.0)


TONES = (44e6, 48e6)
T_TWO = np.linspace(0.1e-6, 0.35e-6, 5001)          # the two-tone bench's record


def test_state_current_follows_its_node_exponentially():
    nut = run.N_NPN * run.K_Q * 300.15
    x = run.state_current([0.30, 0.30 + nut * np.log(2), 0.30 - nut * np.log(4)], 0.30, 1.3, 27.0)
    assert x == pytest.approx([1.3, 2.6, 0.325], rel=1e-9)


@pytest.mark.parametrize("a1, a2", [(0.9, 0.5), (0.5, 0.9)])
def test_linear_swing_of_two_tones(a1, a2):
    # unequal tones in both orders; the least of the known signal on a grid of its own
    x = 1.3 + a1 * np.cos(2 * np.pi * TONES[0] * T_TWO) + a2 * np.sin(2 * np.pi * TONES[1] * T_TWO + 0.4)
    linear, least = run.state_swing(T_TWO, x, 1.3, TONES)
    t = np.linspace(0.1e-6, 0.35e-6, 200001)
    want = np.min(1.3 + a1 * np.cos(2 * np.pi * TONES[0] * t) + a2 * np.sin(2 * np.pi * TONES[1] * t + 0.4))
    assert linear == pytest.approx(want, abs=2e-3)
    assert least == pytest.approx(want, abs=2e-3)


def test_linear_swing_goes_below_zero_where_the_exponential_cannot():
    # x = exp(sin): its fundamental is 2 I1(1) = 1.1303, so class A's swing reaches -0.1303
    from scipy.special import i1
    x = np.exp(np.sin(2 * np.pi * TONES[0] * T_TWO))
    linear, least = run.state_swing(T_TWO, x, 1.0, TONES[:1])
    assert linear == pytest.approx(1 - 2 * i1(1.0), abs=1e-3)
    assert linear < 0 < least
    assert least == pytest.approx(np.exp(-1.0), rel=1e-3)


def test_state_swing_refuses_a_garbled_record():
    with pytest.raises(spice.SimError):
        run.state_swing(T_TWO, np.full(T_TWO.size, np.nan), 1.3, TONES)
    with pytest.raises(spice.SimError):
        run.state_swing(T_TWO[:10], np.ones(9), 1.3, TONES)
    with pytest.raises(spice.SimError):
        run.state_swing([], [], 1.3, TONES)
    with pytest.raises(spice.SimError):
        run.state_current([], 0.3, 1.3, 27.0)
    with pytest.raises(spice.SimError):
        run.state_current([0.3, 0.31], float("nan"), 1.3, 27.0)
