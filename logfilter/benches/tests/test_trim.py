"""The output trim's code search on synthetic gains"""
import math

import pytest

import run
import spice

FIXED, LSB = 0.375, 1.125 / 512


def linear(offset_db, weights=None, log=None):
    """Gains of a trim whose output follows FIXED + code x LSB, offset_db at the nominal code;
    weights replaces the binary bit weights (in steps)."""
    weights = weights or [2 ** k for k in range(run.TRIM_BITS)]

    def current(code):
        return FIXED + LSB * sum(w for k, w in enumerate(weights) if code >> k & 1)

    def gain(code):
        return offset_db + 20 * math.log10(current(code) / current(run.CODE_NOMINAL))

    def measure(codes):
        if log is not None:
            log.extend(codes)
        return [gain(c) for c in codes]
    return gain, measure


def search(offset_db, weights=None, log=None):
    gain, measure = linear(offset_db, weights, log)
    return run.search_code(measure, run.CODE_NOMINAL, gain(run.CODE_NOMINAL)), gain


def exhaustive(gain):
    return min(range(run.CODE_MAX + 1), key=lambda c: (abs(gain(c)), c))


@pytest.mark.parametrize("offset_db", [-1.6, -0.52, 0.0, 0.013, 0.37, 1.3, 2.1])
def test_code_is_the_nearest_of_all(offset_db):
    log = []
    (code, value, held), gain = search(offset_db, log=log)
    assert code == exhaustive(gain)
    assert value == pytest.approx(gain(code))
    assert abs(value) <= 0.03 and held == ""
    assert len(set(log)) <= 6


def test_unequal_weights_still_give_the_nearest():
    # the most significant bit 3 % heavy, bit 3 5 % light
    weights = [1, 2, 4, 8 * 0.95, 16, 32, 64 * 1.03]
    for offset_db in (-1.2, -0.05, 0.4, 1.1):
        (code, _, _), gain = search(offset_db, weights)
        assert code == exhaustive(gain)


def test_best_code_at_either_end():
    gain, _ = linear(0.0)
    # offsets that put 0 dB a third of a step inside each end of the range
    for end, nxt in ((0, 1), (run.CODE_MAX, run.CODE_MAX - 1)):
        step = gain(nxt) - gain(end)
        offset = -gain(end) + step / 3
        (code, value, held), g = search(offset)
        assert code == end and held == ""
        assert abs(value) < abs(step) / 2


def beyond(end, steps):
    """The offset that puts 0 dB `steps` of the end code's own step past that end."""
    gain, _ = linear(0.0)
    nxt = 1 if end == 0 else run.CODE_MAX - 1
    return -gain(end) + steps * (gain(nxt) - gain(end))


@pytest.mark.parametrize("end", [0, run.CODE_MAX])
def test_untrimmable_sample_is_held_at_the_end(end):
    # 0 dB a step and a half beyond the end
    (code, value, held), gain = search(beyond(end, 1.5))
    assert code == end and value == pytest.approx(gain(end))
    assert held.startswith("the trim cannot bring") and f"held at code {end}," in held


@pytest.mark.parametrize("end", [0, run.CODE_MAX])
def test_just_inside_half_a_step_passes_and_just_past_is_held(end):
    (code, _, held), _ = search(beyond(end, 0.49))
    assert code == end and held == ""
    (code, _, held), _ = search(beyond(end, 0.51))
    assert code == end and f"held at code {end}," in held


@pytest.mark.parametrize("below, above, want", [(-0.010, 0.015, 40), (-0.015, 0.010, 41)])
def test_nearer_of_two_codes_in_both_orders(below, above, want):
    # codes 40 and 41 straddle 0 dB with unequal errors; the rest rise a step a code away
    def gain(c):
        return below if c == 40 else above if c == 41 else (below if c < 40 else above) + 0.03 * (c - (40 if c < 40 else 41))

    code, value, held = run.search_code(lambda codes: [gain(c) for c in codes], 40, gain(40))
    assert (code, value, held) == (want, gain(want), "")


def test_garbled_gain_fails():
    with pytest.raises(spice.SimError, match="nan"):
        run.search_code(lambda codes: [float("nan")] * len(codes), run.CODE_NOMINAL, 0.3)
    with pytest.raises(spice.SimError, match="nan"):
        run.search_code(lambda codes: [0.0] * len(codes), run.CODE_NOMINAL, float("nan"))
    with pytest.raises(spice.SimError, match="measured 0 gains"):
        run.search_code(lambda codes: [], run.CODE_NOMINAL, 0.3)


def test_garbled_gain_at_the_end_fails_instead_of_holding():
    # 0 dB past the top, and no number at code 127 itself
    gain, _ = linear(beyond(run.CODE_MAX, 1.5))

    def measure(codes):
        return [float("nan") if c == run.CODE_MAX else gain(c) for c in codes]

    with pytest.raises(spice.SimError, match="code 127 is nan"):
        run.search_code(measure, run.CODE_NOMINAL, gain(run.CODE_NOMINAL))


def test_gain_that_falls_with_the_code_fails():
    with pytest.raises(spice.SimError, match="does not rise"):
        run.search_code(lambda codes: [-0.01 * c for c in codes], run.CODE_NOMINAL, -0.64)


@pytest.mark.parametrize("code", [-1, run.CODE_MAX + 1, 2.0, True])
def test_code_outside_the_range_fails(code):
    with pytest.raises(spice.SimError, match="outside"):
        run.trim_sources(code, 1.5)


def test_sources_of_a_code():
    lines = run.trim_sources(0b1000101, 1.5)
    assert lines[0] == "VTRIM0 trim0 0 1.5" and lines[1] == "VTRIM1 trim1 0 0" and lines[6] == "VTRIM6 trim6 0 1.5"
