"""Filter synthesis: ladder prototype -> leapfrog state space -> log-domain netlist.

    python3 logfilter/synth/synth.py [design.toml] [--out logfilter/cells]

Writes logfilter_core.spice, logfilter.spice and logfilter_core.dict.tcl and prints the
capacitors and the lead resistors.
"""
import argparse
import os
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import netlist  # noqa: E402


def read_design(path):
    if not os.path.isfile(path):
        raise ValueError(f"design: {path} is missing")
    try:
        with open(path, "rb") as f:
            cfg = tomllib.load(f)
    except tomllib.TOMLDecodeError as exc:
        raise ValueError(f"design: {path} is garbled: {exc}") from None
    return netlist.load(cfg)


def main(argv=None):
    here = os.path.dirname(os.path.abspath(__file__))
    root = os.path.dirname(os.path.dirname(here))
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("design", nargs="?", default=os.path.join(here, "design.toml"))
    ap.add_argument("--out", default=os.path.join(root, "logfilter", "cells"))
    args = ap.parse_args(argv)
    try:
        des = netlist.synthesise(read_design(args.design))
    except ValueError as exc:
        print(f"synth: {exc}", file=sys.stderr)
        return 1
    rel = os.path.relpath(os.path.abspath(args.design), root)
    os.makedirs(args.out, exist_ok=True)
    with open(os.path.join(args.out, "logfilter_core.spice"), "w") as f:
        f.write(netlist.spice(des, rel))
    with open(os.path.join(args.out, "logfilter.spice"), "w") as f:
        f.write(netlist.top(des, rel))
    with open(os.path.join(args.out, "logfilter_core.dict.tcl"), "w") as f:
        f.write(netlist.tcl_dict(des, rel))
    nom = netlist.nominal_caps(des)
    for k, (cn, c, m, t) in enumerate(zip(nom, des.cap, des.cap_count, des.cap_target)):
        print(f"C{k + 1} = {cn * 1e12:.2f} pF, target {t:.2f} units "
              f"(drawn {m} x {des.mim_unit:g} um cap_cmim = {c * 1e12:.2f} pF)")
    error, factor = des.cap_refit
    print(f"even counts: shape within {error:.3f} dB of the Chebyshev up to {netlist.REFIT_SPAN:g} x the edge, "
          f"I_t x {factor:.4f}")
    ratios, units_on = netlist.shift_pole_ratios(des)
    print("shifted-node poles / edge: " + ", ".join(f"{r:.1f} ({u} units)" for r, u in zip(ratios, units_on)))
    print(f"npn13G2 units: {sum(d.units for d in des.devices)}")
    print(f"sign inverters {des.inverter_ratio:g}:1, {des.inverter_delay * 1e12:g} ps each, "
          f"negative paths late by {netlist.path_delay(des) * 1e12:g} ps")
    for r in des.leads:
        print(f"R{r.state + 1} = {r.target:.2f} ohm (drawn {r.m} x rppd {r.w:g} x {r.l:g} um = {r.ohm:.2f} ohm)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
