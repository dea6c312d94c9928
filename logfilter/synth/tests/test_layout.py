"""The core's layout plan against its netlist."""
import re
from collections import Counter

import pytest

import layout
import netlist
from designs import design
from netlist import Device


def centroid(row, letter):
    xs = [i for i, g in enumerate(row) if g == letter]
    return sum(xs) / len(xs)


def test_every_unit_in_exactly_one_array():
    des = design()
    hbt, _ = layout.plan(des, netlist.BYPASS_UM)
    seen = Counter()
    for a in hbt:
        for g, (dev, first, last) in a.units.items():
            assert a.pattern.count(g) == last - first + 1
            for i in range(first, last + 1):
                seen[(dev, i)] += 1
    want = Counter((d.name, i) for d in des.devices for i in range(1, d.units + 1))
    print(f"{len(hbt)} arrays hold {sum(seen.values())} units")
    assert seen == want


def test_pairs_share_a_base_and_a_centre():
    des = design()
    hbt, _ = layout.plan(des, netlist.BYPASS_UM)
    for a in hbt:
        assert len(a.pins) <= 2 and len(a.pattern) <= layout.HBT_ROW_MAX
        assert len({b for _, b, _ in a.pins.values()}) == 1
        centre = (len(a.pattern) - 1) / 2
        for g in a.pins:
            assert centroid(a.pattern, g) == pytest.approx(centre)


def test_pins_are_the_netlists_terminals():
    des = design()
    hbt, _ = layout.plan(des, netlist.BYPASS_UM)
    terms = {d.name: (d.c, d.b, d.e) for d in des.devices}
    for a in hbt:
        for g, (dev, _, _) in a.units.items():
            assert a.pins[g] == terms[dev]


def mos_widths(text):
    """(model, gate, {source, drain}, L) -> total W, from the core's MOS lines and bias cells."""
    cells = {"bias_src": ("sg13_lv_pmos", 8.0, 4.0, 2, 0), "bias_snk": ("sg13_lv_nmos", 8.0, 4.0, 2, 1)}
    out = Counter()
    for line in text.splitlines():
        f = line.split()
        if not f or line.startswith("*"):
            continue
        if f[0].startswith("XB") or f[0].startswith("XK"):
            model, w, l, _, _ = cells[f[4]]
            m = int(re.search(r"m=(\d+)", line).group(1))
            out[(model, f[3], frozenset({f[1], f[2]}), l)] += w * m
        elif "sg13_lv" in line and f[0].startswith("X"):
            w = float(re.search(r"w=([\d.]+)u", line).group(1))
            l = float(re.search(r"l=([\d.]+)u", line).group(1))
            m = int(re.search(r" m=(\d+)", line).group(1))
            out[(f[5], f[2], frozenset({f[1], f[3]}), l)] += w * m
    return out


def test_mos_arrays_draw_the_netlists_widths():
    des = design()
    _, mos = layout.plan(des, netlist.BYPASS_UM)
    drawn = Counter()
    fingers = 0
    for m in mos:
        for g, units in m.groups.items():
            drawn[(m.device, m.pins["g"], frozenset({m.pins[g], m.pins["s"]}), m.l)] += 2 * units * m.w
            fingers += 2 * units
    want = mos_widths(netlist.spice(des, "test"))
    print(f"{len(mos)} MOS arrays, {fingers} fingers for {len(want)} devices")
    assert set(drawn) == set(want)
    for k in want:
        assert drawn[k] == pytest.approx(want[k])


def test_bias_fingers_are_the_unit_cell():
    # a bias finger is the reference's own (8 um at L 4 um); an odd node's last cell is two
    # fingers of half that, in a side array
    des = design()
    _, mos = layout.plan(des, netlist.BYPASS_UM)
    bias = [m for m in mos if m.name.startswith("bias")]
    for m in bias:
        assert m.l == layout.BIAS_L_UM
        if m.name.endswith("_half"):
            assert m.w == layout.BIAS_UNIT_UM / 2 and set(m.groups.values()) == {1}
        else:
            assert m.w == layout.BIAS_UNIT_UM
    fingers = sum(2 * n for m in bias for n in m.groups.values())
    print(f"{len(bias)} bias arrays, {fingers} fingers")


def test_arrays_fit_one_row():
    des = design()
    _, mos = layout.plan(des, netlist.BYPASS_UM)
    for m in mos:
        assert sum(m.groups.values()) <= layout.BIAS_ROW_MAX
        assert sum(n % 2 for n in m.groups.values()) <= 1


@pytest.mark.parametrize("loads, arrays", [
    ([("a", 74)], [{"a": 37}]),                       # one row's worth
    ([("a", 76)], [{"a": 19}, {"a": 19}]),            # just past: two equal parts
    ([("a", 15), ("b", 40)], [{"b": 20, "a": 7}, {"a": 1}]),
])
def test_bias_packing(loads, arrays):
    got = layout.bias_arrays("t", "sg13_lv_nmos", "g", "vss", "sub", loads)
    drawn = [{m.pins[g]: n for g, n in m.groups.items()} for m in got]
    assert drawn == arrays


@pytest.mark.parametrize("groups, row", [
    ({"A": 2, "B": 2}, "ABBA"),
    ({"A": 4, "B": 4}, "ABABBABA"),
    ({"A": 2, "B": 4}, "BABBAB"),
    ({"A": 1, "B": 4}, "BBABB"),
])
def test_row_pattern(groups, row):
    assert layout.row_pattern(groups) == row


def test_two_odd_groups_fail():
    with pytest.raises(ValueError, match="more than one odd count"):
        layout.row_pattern({"A": 1, "B": 3})


def test_diode_that_does_not_split_fails():
    # six units for two devices: shares of three, which no palindrome pair centres
    devs = [Device("QD", "s", "s", "n", 6, ""), Device("QA", "vdd", "s", "m", 4, ""),
            Device("QB", "vdd", "s", "o", 4, "")]
    with pytest.raises(ValueError, match="do not split into even shares"):
        layout.hbt_arrays(devs)
    assert len(layout.hbt_arrays(devs + [Device("QX", "vdd", "s", "p", 4, "")])) == 3


def test_long_pair_halves_into_rows():
    devs = [Device("QD", "s", "s", "n", 32, ""), Device("QA", "vdd", "s", "m", 32, "")]
    arrays = layout.hbt_arrays(devs, row_max=32)
    assert [a.name for a in arrays] == ["QD_QAa", "QD_QAb"]
    assert [a.units["A"] for a in arrays] == [("QD", 1, 16), ("QD", 17, 32)]
    just = layout.hbt_arrays(devs, row_max=64)
    assert len(just) == 1


def test_pair_that_cannot_halve_fails():
    devs = [Device("QD", "s", "s", "n", 6, ""), Device("QA", "vdd", "s", "m", 6, "")]
    with pytest.raises(ValueError, match="do not halve"):
        layout.hbt_arrays(devs, row_max=10)


def test_width_that_draws_no_finger_fails():
    with pytest.raises(ValueError, match="draws as no whole finger"):
        layout.finger(0.003, 20)
