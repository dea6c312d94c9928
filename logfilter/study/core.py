"""Filter core variants

    python3 logfilter/study/core.py VARIANT [VARIANT ...]      (names from VARIANTS below)

Each variant is the committed design with changes to logfilter/synth/design.toml and to the
hand-written cells, in its own copy under build/study/VARIANT. Its benches run through
`signoff sim` at the corners where each row binds, and each run prints signoff's own line.
"""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import sizing  # noqa: E402

POINTS = [("supply", "ss", 85), ("noise", "ss", -40), ("noise", "ff", -40), ("tune", "ss", 85),
          ("tune", "ff", -40), ("thd", "ss", 85), ("twotone", "ss", 85), ("ac", "tt", 27),
          ("ac", "ff", 85), ("ac", "ss", -40)]

# name: ({section.key: value}, {cell file: [(old text, new text)]})
VARIANTS = {
    "committed": ({}, {}),
    "no_lead": ({"lead.inverter_delay_ps": 0.0}, {}),
    "quiet_pmos": ({}, {"neg_mirror.spice": [("XP1 dp1 in vdd vdd sg13_lv_pmos w=3u l=0.13u",
                                               "XP1 dp1 in vdd vdd sg13_lv_pmos w=6u l=0.25u"),
                                              ("XP2 dp2 in vdd vdd sg13_lv_pmos w=3u l=0.13u",
                                               "XP2 dp2 in vdd vdd sg13_lv_pmos w=6u l=0.25u")]}),
}


def edit_cells(dst, edits):
    for name, pairs in edits.items():
        path = os.path.join(dst, "logfilter", "cells", name)
        text = open(path).read()
        for old, new in pairs:
            if old not in text:
                raise SystemExit(f"core: {name} has no line '{old}'")
            text = text.replace(old, new)
        open(path, "w").write(text)


def main(names):
    for name in names:
        if name not in VARIANTS:
            raise SystemExit(f"core: no variant {name} (variants: {', '.join(VARIANTS)})")
        changes, edits = VARIANTS[name]
        dst, _ = sizing.make_copy(name, changes)
        edit_cells(dst, edits)
        print(f"{name}: copy in {dst}", flush=True)
        sizing.run_points(name, dst, POINTS)

if __name__ == "__main__":
    if len(sys.argv) < 2:
        raise SystemExit(__doc__)
    main(sys.argv[1:])
