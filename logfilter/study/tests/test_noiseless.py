"""Noiseless kit copy tests"""
import os
import re
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(HERE))
import noiseless  # noqa: E402

CARD = """.model sg13g2_lv_nmos_psp psp103va             type          =  +1
+ cfrdw         =  0.0                         fnto          =  1.85
+ fntexcl       =  0.0                         nfalw         =  7.616e+25                   nfblw         =  1026000000.0
+ nfclw         = -5e-08                       efo           =  1.0                         lintnoi       = -3.7e-08
+ cfdedgeo      =  0.0                         cfbedgeo      =  0.0                         fntedgeo      =  1.0
+ nfaedgelw     =  8e+22                       nfbedgelw     =  30000000.0                  nfcedgelw     =  0.0
"""


def test_psp_noise_zeroed_and_the_rest_kept():
    text = noiseless.quiet_psp(CARD)
    for name in noiseless.PSP_NOISE:
        assert re.search(rf"\b{name}\s*=\s*0\.0\b", text), name
    assert "7.616e+25" not in text and "-5e-08" not in text and "1.85" not in text
    assert "efo           =  1.0" in text and "lintnoi       = -3.7e-08" in text and "type          =  +1" in text


def test_psp_card_without_a_noise_parameter_fails():
    with pytest.raises(noiseless.NoiselessError):
        noiseless.quiet_psp(CARD.replace("nfclw", "xnfclw_gone"))


def test_resistor_and_capacitor_noise_switched_off():
    res = ".subckt rppd 1 2 bn\nNR1 1 bn 2 dt res_rppd L=leff W=weff m=m\n+trise=trise\n+sw_mman=0\n.ends rppd\n"
    assert "+sw_mman=0 sw_noise=0\n" in noiseless.quiet_resistors(res)
    with pytest.raises(noiseless.NoiselessError):
        noiseless.quiet_resistors(res.replace("+sw_mman=0\n", ""))
    cap = ".subckt cap_cmim PLUS MINUS\nR1 PLUS 1 r=55m\nC1 1 MINUS cmim_core\n.ends cap_cmim\n"
    assert "R1 PLUS 1 r=55m noisy=0\n" in noiseless.quiet_capacitors(cap)
    with pytest.raises(noiseless.NoiselessError):
        noiseless.quiet_capacitors(cap.replace("R1 PLUS 1 r=55m\n", ""))


def test_header_points_at_the_copy():
    head = "* ff\n.lib /pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff\n"
    out = noiseless.header(head, "/pdk", "/quiet")
    assert ".lib /quiet/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff" in out
    with pytest.raises(noiseless.NoiselessError):
        noiseless.header("* no models\n", "/pdk", "/quiet")


def test_kit_copy_from_the_installed_kit(tmp_path):
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    if not os.path.isdir(os.path.join(root, noiseless.MODELS)):
        pytest.skip("no IHP kit installed")
    dst = noiseless.make_kit(root, str(tmp_path / "kit"))
    with open(os.path.join(dst, "sg13g2_moslv_parm.lib")) as fh:
        text = fh.read()
    assert "fnto          =  1.0" not in text and "fnto          =  0.0" in text
    assert os.path.isdir(str(tmp_path / "kit" / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"))
