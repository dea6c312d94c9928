"""Filter sizing study

Runs the project's own benches through `signoff sim` on variants of the synthesis' design,
one copy of the project per variant.

    python3 logfilter/study/sizing.py VARIANT [VARIANT ...]      (names from VARIANTS below)

Each variant is a set of changes to logfilter/synth/design.toml; its copy lives in
build/study/VARIANT and keeps its logs there. Prints one line per bench run:
`VARIANT BENCH CORNER TEMP: name=value, ...` (signoff's own line), which sizing.md quotes.
"""
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))

# name: ({section.key: value}, [(bench, corner, temp)])
POINTS_X = [("noise", "ff", -40), ("supply", "ss", 85), ("ac", "tt", 27)]
VARIANTS = {
    "x125": ({"tuning.i_t": 125e-6}, POINTS_X),
    "x150": ({}, POINTS_X),
    "x175": ({"tuning.i_t": 175e-6}, POINTS_X),
    "x200": ({"tuning.i_t": 200e-6}, POINTS_X),
    "no_offset": ({"bias.state_offset": [0.0, 0.0, 0.0]}, [("supply", "tt", 27), ("ac", "tt", 27), ("twotone", "tt", 27)]),
    "iref_eighth": ({"tuning.iref_ratio": 0.125, "bias.state_offset": [0.0, 0.0, 0.0]},
                    [("supply", "tt", 27), ("noise", "tt", 27), ("ac", "tt", 27)]),
    "units8": ({"devices.units": 8}, [("ac", "tt", 27), ("supply", "tt", 27)]),
    "units32": ({"devices.units": 32}, [("ac", "tt", 27), ("supply", "tt", 27)]),
}


def set_key(text, section, key, value):
    """Replace `key = ...` inside [section] of design.toml."""
    out, inside, done = [], False, False
    for line in text.splitlines():
        if line.startswith("["):
            inside = line.strip() == f"[{section}]"
        if inside and re.match(rf"^{key}\s*=", line):
            v = repr(value) if not isinstance(value, list) else "[" + ", ".join(repr(x) for x in value) + "]"
            line = f"{key} = {v}"
            done = True
        out.append(line)
    if not done:
        raise SystemExit(f"sizing: design.toml has no {section}.{key}")
    return "\n".join(out) + "\n"


def make_copy(name, changes):
    dst = os.path.join(ROOT, "build", "study", name)
    if os.path.isdir(dst):
        shutil.rmtree(dst)
    os.makedirs(dst)
    for d in ("logfilter", "signoff"):
        shutil.copytree(os.path.join(ROOT, d), os.path.join(dst, d))
    p = os.path.join(dst, "logfilter", "synth", "design.toml")
    text = open(p).read()
    for k, v in changes.items():
        sect, key = k.split(".")
        text = set_key(text, sect, key, v)
    open(p, "w").write(text)
    res = subprocess.run([sys.executable, "logfilter/synth/synth.py"], cwd=dst, capture_output=True, text=True)
    if res.returncode:
        raise SystemExit(f"sizing: synth failed for {name}: {res.stderr}")
    return dst, res.stdout


def run_point(dst, bench, corner, temp):
    # one core a run: the ac bench's rows at three rails would otherwise spread over three
    res = subprocess.run(["signoff", "sim", "signoff/logfilter.toml", bench, "--schematic", "-j", "1",
                          "--corner", corner, "--at", f"temp={temp}", "--samples", "0",
                          "--out", f"build/sim_{bench}_{corner}_{temp}"],
                         cwd=dst, capture_output=True, text=True)
    return res, [l for l in res.stdout.splitlines() if l.startswith(f"{bench} {corner} temp=")]


def run_points(name, dst, points, jobs=1):
    """Run each (bench, corner, temp) through `signoff sim` in the copy dst, jobs at a time
    (one ngspice thread each), and print signoff's own line for it in the order given."""
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = [pool.submit(run_point, dst, *p) for p in points]
        for (bench, corner, temp), job in zip(points, runs):
            res, lines = job.result()
            # signoff sim exits 1 when a row is missed; a run counts if it printed its line
            if not lines:
                print(f"{name} {bench} {corner} {temp}: no figures ({res.returncode}): {res.stdout[-300:]} {res.stderr[-300:]}", flush=True)
            for l in lines:
                print(f"{name} {l}", flush=True)


def main(names):
    for name in names:
        if name not in VARIANTS:
            raise SystemExit(f"sizing: no variant {name} (variants: {', '.join(VARIANTS)})")
        changes, points = VARIANTS[name]
        dst, synth_out = make_copy(name, changes)
        caps = ", ".join(re.findall(r"drawn (\d+ x [\d.]+ um cap_cmim = [\d.]+ pF)", synth_out))
        units = re.findall(r"npn13G2 units: (\d+)", synth_out)
        print(f"{name} synth: {caps}; npn13G2 units {units[0] if units else '?'}", flush=True)
        run_points(name, dst, points)

if __name__ == "__main__":
    if len(sys.argv) < 2:
        raise SystemExit(__doc__)
    main(sys.argv[1:])
