"""Design variants for the synthesis tests"""
import os
import tomllib

import netlist

DESIGN = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "design.toml")


def design(**changes):
    """The committed design, with changes given as section__key = value, synthesised."""
    with open(DESIGN, "rb") as f:
        cfg = tomllib.load(f)
    for key, value in changes.items():
        sect, name = key.split("__")
        cfg[sect][name] = value
    return netlist.synthesise(netlist.load(cfg))


def refused(tmp_path, capsys, old, new):
    """synth's message for the committed design with old replaced by new, which it must
    refuse without writing the netlist."""
    import synth
    text = open(DESIGN).read()
    assert old in text
    p = tmp_path / "design.toml"
    p.write_text(text.replace(old, new, 1))
    assert synth.main([str(p), "--out", str(tmp_path)]) == 1
    assert not (tmp_path / "logfilter_core.spice").exists()
    return capsys.readouterr().err
