"""Bench times on the extracted core beside the schematic periphery, against the schematic.

    python3 logfilter/benches/exttime.py EXTRACTED_CORE OUTDIR [BENCH ...] [CORNER=TEMP]

signoff judges the block's rows on its top cell, which is still a schematic; this runs the
benches of logfilter/benches/run.py once on the schematic and once with the core's subcircuit
taken from EXTRACTED_CORE (signoff extract's netlist), at tt 27 C or at the corner and
temperature given as CORNER=TEMP (ss=85), and prints the CPU time of each with the figures it
printed.
"""
import os
import re
import resource
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
CONFIG = "signoff/logfilter.toml"


def subckt(text, name):
    """The lines of .subckt NAME to its .ends, or ValueError."""
    m = re.search(rf"^\.subckt {name}\b.*?^\.ends\b[^\n]*\n?", text, re.M | re.S | re.I)
    if not m:
        raise ValueError(f"exttime: no .subckt {name} in the netlist")
    return m


def splice(schematic, extracted, name="logfilter_core"):
    """The schematic netlist with NAME's subcircuit replaced by the extracted one."""
    old = subckt(schematic, name)
    new = subckt(extracted, name).group(0)
    ports = lambda s: s.splitlines()[0].split()[2:]
    if ports(old.group(0)) != ports(new):
        raise ValueError(f"exttime: the extracted {name} has ports {ports(new)}, the schematic {ports(old.group(0))}")
    return schematic[:old.start()] + new + ("" if new.endswith("\n") else "\n") + schematic[old.end():]


def run(bench, netlist, header, work, init, corner="tt", temp="27"):
    os.makedirs(work, exist_ok=True)
    env = dict(os.environ, SIGNOFF_NETLIST=netlist, SIGNOFF_HEADER=header, SIGNOFF_DIR=work,
               SIGNOFF_CORNER=corner, SIGNOFF_PROCESS=corner, SIGNOFF_VDD="1.5", SIGNOFF_TEMP=temp, SIGNOFF_SEED="1",
               SPICE_USERINIT_DIR=init)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    res = subprocess.run([sys.executable, os.path.join(HERE, "run.py"), bench], cwd=ROOT, env=env,
                         capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    if res.returncode != 0:
        raise RuntimeError(f"exttime: {bench} failed in {work}:\n{res.stdout[-1500:]}{res.stderr[-1500:]}")
    figures = dict(re.findall(r"^(\w+) = (\S+)$", res.stdout, re.M))
    return cpu, figures


def main(argv):
    if len(argv) < 2:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    extracted, out = os.path.abspath(argv[0]), os.path.abspath(argv[1])
    at = [a for a in argv[2:] if "=" in a]
    corner, temp = at[-1].split("=") if at else ("tt", "27")
    benches = [a for a in argv[2:] if "=" not in a] or ["ac", "thd"]
    with open(extracted) as f:
        ext = f.read()
    # the schematic netlist and the corner's header, as signoff writes them
    ref = os.path.join(out, "signoff")
    subprocess.run(["signoff", "sim", CONFIG, "tune", "--schematic", "--corner", corner, "--at", f"temp={temp}",
                    "--samples", "0", "--out", ref], cwd=ROOT, check=True, capture_output=True)
    run_dir = os.path.join(ref, "spec", "tune", f"{corner}_temp_{float(temp):.1f}")
    header, cells = os.path.join(run_dir, "header.spice"), os.path.join(run_dir, "cells.spice")
    with open(cells) as f:
        sch = f.read()
    mixed = os.path.join(out, "logfilter.extracted_core.spice")
    with open(mixed, "w") as f:
        f.write(splice(sch, ext))
    print(f"exttime: {mixed} holds the extracted core ({ext.count(chr(10))} lines)")
    for bench in benches:
        for kind, netlist in (("schematic", cells),
                              ("extracted core", mixed)):
            # the kit's start-up file (osdi models), as signoff writes it
            cpu, fig = run(bench, netlist, header, os.path.join(out, bench, kind.replace(" ", "_")),
                           os.path.join(ref, "spice"), corner, temp)
            shown = ", ".join(f"{k}={v}" for k, v in fig.items() if not k.startswith("vce") and "scanned" not in k)
            print(f"{bench} {kind}: {cpu:.1f} CPU-s; {shown}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
