"""tune_bias (hand-written) against the design's tuning input: its references hold 40 unit
cells per I_t times tuning.input_ratio, so that the core's sinks and sources (40 unit cells per
I_t) carry I_t for a tuning input of input_ratio I_t."""
import os
import re
import tomllib

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CELLS = os.path.dirname(HERE)
ROOT = os.path.dirname(os.path.dirname(CELLS))


def multiplicities(text, names):
    """{instance: m} of the named instances in a SPICE text; a missing one fails."""
    out = {}
    for name in names:
        m = re.search(rf"^{name} .*\bm=(\d+)\s*$", text, re.M)
        if not m:
            raise ValueError(f"no instance {name} with an m in the cell")
        out[name] = int(m.group(1))
    return out


def reference_units(design, text):
    ratio = design["tuning"]["input_ratio"]
    want = 40 * ratio
    if abs(want - round(want)) > 1e-9:
        raise ValueError(f"40 x input_ratio = {want:g} is no whole number of unit cells")
    got = multiplicities(text, ("XNI", "XN2", "XP1"))
    return int(round(want)), got


def test_references_hold_the_input_ratio():
    with open(os.path.join(ROOT, "logfilter", "synth", "design.toml"), "rb") as f:
        design = tomllib.load(f)
    text = open(os.path.join(CELLS, "tune_bias.spice")).read()
    want, got = reference_units(design, text)
    assert got == {"XNI": want, "XN2": want, "XP1": want}


def test_a_reference_of_the_wrong_size_is_seen():
    design = {"tuning": {"input_ratio": 0.1}}
    text = "XNI a b c d n w=8u l=4u m=4\nXN2 a b c d n w=8u l=4u m=40\nXP1 a b c d p w=8u l=4u m=4\n"
    want, got = reference_units(design, text)
    assert got["XN2"] != want


def test_a_missing_reference_or_a_ratio_of_no_whole_cells_fails():
    with pytest.raises(ValueError, match="no instance XP1"):
        reference_units({"tuning": {"input_ratio": 0.1}}, "XNI a m=4\nXN2 a m=4\n")
    with pytest.raises(ValueError, match="no whole number"):
        reference_units({"tuning": {"input_ratio": 0.11}}, "")


def replica_units(design, text):
    """XQR2's unit cells (XNE's less the XNCR and XNL branches, one cell each) over XQR1's
    (XPA's), and the ratio I_t / I_ref that it must equal so that est sits where a state
    node does."""
    got = multiplicities(text, ("XNE", "XPA", "XPB", "XPL"))
    carried = (got["XNE"] - got["XPB"] - got["XPL"]) / got["XPA"]
    return carried, 1 / design["tuning"]["iref_ratio"]


def test_state_node_replica_holds_the_input_bias_ratio():
    with open(os.path.join(ROOT, "logfilter", "synth", "design.toml"), "rb") as f:
        design = tomllib.load(f)
    text = open(os.path.join(CELLS, "tune_bias.spice")).read()
    carried, want = replica_units(design, text)
    assert carried == pytest.approx(want)


@pytest.mark.parametrize("xne, ratio", [(5, 0.5), (4, 0.25), (6, 0.5)])
def test_a_replica_for_another_ratio_is_seen(xne, ratio):
    text = (f"XNE a b c d n w=8u l=4u m={xne}\nXPA a b c d p w=8u l=4u m=1\n"
            "XPB a b c d p w=8u l=4u m=1\nXPL a b c d p w=8u l=4u m=1\n")
    carried, want = replica_units({"tuning": {"iref_ratio": ratio}}, text)
    assert carried != pytest.approx(want)


def test_a_replica_without_its_branches_fails():
    with pytest.raises(ValueError, match="no instance XPL"):
        replica_units({"tuning": {"iref_ratio": 0.5}}, "XNE a m=4\nXPA a m=1\nXPB a m=1\n")
