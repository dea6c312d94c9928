"""DC-gain spread statistics"""
import pytest

import mc


def test_summary_against_a_hand_calculation():
    # gains 0.1, 0.3, 0.5, 0.9: mean 0.45, sum of squares 0.35, sigma sqrt(0.35 / 3) = 0.34157
    s = mc.summary([0.1, 0.3, 0.5, 0.9], [0.1, 0.3, 0.5, 0.9])
    assert s["mean"] == pytest.approx(0.45)
    assert s["sigma"] == pytest.approx(0.341565, rel=1e-5)
    assert (s["least"], s["greatest"], s["n"]) == (0.1, 0.9, 4)


def test_least_and_greatest_in_either_order():
    for gains in ([-0.7, 0.2, 0.6], [0.6, 0.2, -0.7]):
        s = mc.summary(gains, [0.0] * 3)
        assert (s["least"], s["greatest"]) == (-0.7, 0.6)


def test_count_just_past_the_mask():
    # 0.5 dB is on the limit and inside; 0.5001 dB is outside
    assert mc.summary([0.5, 0.5001], [0.5, 0.5001])["outside"] == 1
    assert mc.summary([0.5001, 0.5], [0.5001, 0.5])["outside"] == 1


def test_refuses_missing_or_garbled_input(tmp_path):
    with pytest.raises(mc.McError):
        mc.summary([0.1], [0.1])
    with pytest.raises(mc.McError):
        mc.summary([0.1, 0.2], [0.1])
    with pytest.raises(mc.McError, match="not finite"):
        mc.summary([0.1, float("nan")], [0.1, 0.2])
    with pytest.raises(mc.McError, match="missing"):
        mc.read_figures(str(tmp_path / "none.log"))
    bad = tmp_path / "bad.log"
    bad.write_text("ac: itune 204.4 uA, edge 49.95 MHz\ndc_gain_db = 0.3x\n")
    with pytest.raises(mc.McError, match="no number"):
        mc.read_figures(str(bad))


def test_a_sample_without_its_figure_fails(tmp_path):
    for k, text in ((1, "dc_gain_db = 0.3\nmask_dev_db = 0.3\n"), (2, "mask_dev_db = 0.1\n")):
        d = tmp_path / "ac" / f"tt_temp_27.0_sample_{k}"
        d.mkdir(parents=True)
        (d / "command.log").write_text(text)
    with pytest.raises(mc.McError, match="sample 2"):
        mc.collect(str(tmp_path), 2)
