"""Statistics of the trimmed filter over mismatch"""
import pytest

import mc


def test_summary_against_a_hand_calculation():
    # gains 0.1, 0.3, 0.5, 0.9: mean 0.45, sum of squares 0.35, sigma sqrt(0.35 / 3) = 0.34157
    s = mc.summary([0.1, 0.3, 0.5, 0.9], [0.1, 0.3, 0.5, 0.9], [60, 41, 77, 52])
    assert s["mean"] == pytest.approx(0.45)
    assert s["sigma"] == pytest.approx(0.341565, rel=1e-5)
    assert (s["least"], s["greatest"], s["n"]) == (0.1, 0.9, 4)
    assert (s["code_least"], s["code_greatest"], s["worst"]) == (41, 77, 0.9)


def test_least_and_greatest_in_either_order():
    for gains in ([-0.7, 0.2, 0.6], [0.6, 0.2, -0.7]):
        s = mc.summary(gains, [0.0] * 3, [3, 1, 2])
        assert (s["least"], s["greatest"]) == (-0.7, 0.6)
    for devs in ([0.2, 0.7, 0.1], [0.7, 0.1, 0.2]):
        assert mc.summary([0.0] * 3, devs, [1, 2, 3])["worst"] == 0.7
    for codes in ([5, 90, 40], [90, 40, 5]):
        s = mc.summary([0.0] * 3, [0.0] * 3, codes)
        assert (s["code_least"], s["code_greatest"]) == (5, 90)


def test_count_just_past_the_mask():
    # 0.5 dB is on the limit and inside; 0.5001 dB is outside
    assert mc.summary([0.5, 0.5001], [0.5, 0.5001], [1, 2])["outside"] == 1
    assert mc.summary([0.5001, 0.5], [0.5001, 0.5], [1, 2])["outside"] == 1


def test_refuses_missing_or_garbled_input(tmp_path):
    with pytest.raises(mc.McError):
        mc.summary([0.1], [0.1], [1])
    with pytest.raises(mc.McError):
        mc.summary([0.1, 0.2], [0.1], [1, 2])
    with pytest.raises(mc.McError):
        mc.summary([0.1, 0.2], [0.1, 0.2], [1])
    with pytest.raises(mc.McError, match="not finite"):
        mc.summary([0.1, float("nan")], [0.1, 0.2], [1, 2])
    with pytest.raises(mc.McError, match="missing"):
        mc.read_figures(str(tmp_path / "none.log"))
    bad = tmp_path / "bad.log"
    bad.write_text("ac: itune 204.4 uA, edge 49.95 MHz\ndc_gain_db = 0.3x\n")
    with pytest.raises(mc.McError, match="no number"):
        mc.read_figures(str(bad))


def write_sample(root, k, text):
    d = root / "ac" / f"tt_temp_27.0_vdd_1.5_sample_{k}"
    d.mkdir(parents=True)
    (d / "command.log").write_text(text)


def test_a_sample_without_its_figure_fails(tmp_path):
    write_sample(tmp_path, 1, "untrimmed_gain_db = 0.3\nmask_dev_db = 0.3\ntrim_code = 50\n")
    write_sample(tmp_path, 2, "untrimmed_gain_db = 0.1\nmask_dev_db = 0.1\n")
    with pytest.raises(mc.McError, match="sample 2 printed no trim_code"):
        mc.collect(str(tmp_path), 2)


def test_untrimmable_samples_are_counted_apart(tmp_path):
    write_sample(tmp_path, 1, "untrimmed_gain_db = 0.3\nmask_dev_db = 0.3\ntrim_code = 50\n")
    write_sample(tmp_path, 2, "# the trim cannot bring the gain at 100 kHz to 0 dB: held at code 127, which gives -0.200 dB\n"
                              "untrimmed_gain_db = -1.9\nmask_dev_db = 0.2\ntrim_code = 127\n")
    write_sample(tmp_path, 3, "untrimmed_gain_db = -0.2\nmask_dev_db = 0.6\ntrim_code = 70\n")
    gains, devs, codes, untrimmable = mc.collect(str(tmp_path), 3)
    assert (gains, devs, codes, untrimmable) == ([0.3, -0.2], [0.3, 0.6], [50, 70], 1)
    with pytest.raises(mc.McError, match="missing"):
        mc.collect(str(tmp_path), 4)
