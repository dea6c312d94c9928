"""out_trim in the kit's models: binary weights, and the current returned from the state node"""
import os
import re
import shutil
import subprocess

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CELLS = os.path.dirname(HERE)
PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
BITS = 7
UNIT = 3.75e-6          # one bias_src cell at I_t = 150 uA


def run_codes(tmp_path, codes, cell_text=None):
    """Currents into se and out of ns (A) at each code: vbp from a bias_src-sized PMOS diode
    carrying one unit, se at 1.05 V and ns at 0.31 V as in the filter at tt 27 C."""
    shutil.copy(os.path.join(PDK, "libs.tech", "ngspice", ".spiceinit"), tmp_path)
    (tmp_path / "out_trim.spice").write_text(cell_text or open(os.path.join(CELLS, "out_trim.spice")).read())
    lines = ["out_trim weights, kit models", ".lib cornerMOSlv.lib mos_tt", ".include out_trim.spice",
             "VDD vdd 0 1.5", f"IREF vbp 0 {UNIT}", "XP vbp vbp vdd vdd sg13_lv_pmos w=8u l=4u ng=1 m=1",
             "VSE se 0 1.05", "VNS ns 0 0.31",
             "XT se ns vdd 0 vbp " + " ".join(f"t{k}" for k in range(BITS)) + " out_trim"]
    lines += [f"VT{k} t{k} 0 0" for k in range(BITS)]
    lines += [".control"]
    for i, code in enumerate(codes):
        lines += [f"alter vt{k} dc={1.5 if code >> k & 1 else 0}" for k in range(BITS)]
        lines += ["op", f"echo \"code {code} se $&i(vse) ns $&i(vns)\""]
    lines += [".endc", ".end"]
    (tmp_path / "trim.sp").write_text("\n".join(lines) + "\n")
    res = subprocess.run(["ngspice", "-b", "trim.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120,
                         env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    found = {int(c): (float(a), -float(b)) for c, a, b in
             re.findall(r"code (\d+) se (\S+) ns (\S+)", res.stdout)}
    assert sorted(found) == sorted(set(codes)), res.stdout[-1500:] + res.stderr[-1500:]
    return found


@pytest.fixture(scope="module")
def single_bits(tmp_path_factory):
    return run_codes(tmp_path_factory.mktemp("trim"), [0] + [1 << k for k in range(BITS)] + [2 ** BITS - 1])


def test_binary_weights(single_bits):
    lsb = single_bits[1][0]
    print(f"one step: {lsb * 1e9:.1f} nA into se, {lsb / UNIT:.4f} of a bias_src cell")
    assert lsb / UNIT == pytest.approx(40 / 512 * 1.12, rel=0.06)
    for k in range(1, BITS):
        assert single_bits[1 << k][0] / lsb == pytest.approx(2 ** k, rel=0.01)
    assert single_bits[2 ** BITS - 1][0] == pytest.approx(sum(single_bits[1 << k][0] for k in range(BITS)), rel=1e-3)


def test_code_zero_carries_nothing(single_bits):
    lsb = single_bits[1][0]
    assert abs(single_bits[0][0]) < 0.1 * lsb and abs(single_bits[0][1]) < 0.1 * lsb


def test_state_node_gets_back_what_se_gets(single_bits):
    # what is left flows into the state node: 0.25 % of I_t moves the DC gain by about 0.05 dB
    for code, (into_se, out_of_ns) in single_bits.items():
        assert abs(out_of_ns - into_se) < 0.0025 * 40 * UNIT, f"code {code}"


def test_garbled_cell_fails(tmp_path):
    text = open(os.path.join(CELLS, "out_trim.spice")).read().replace(".ends out_trim", "")
    with pytest.raises(AssertionError):
        run_codes(tmp_path, [1], text)
