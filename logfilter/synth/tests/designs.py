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
