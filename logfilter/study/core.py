"""Filter core variants

    python3 logfilter/study/core.py VARIANT [VARIANT ...]      (names from VARIANTS below)

Each variant is the committed design with changes to logfilter/synth/design.toml and to the
hand-written cells, in its own copy under build/study/VARIANT. Its benches run through
`signoff sim` at the corners where each row binds, and each run prints signoff's own line.
"""
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import sizing  # noqa: E402

JOBS = int(os.environ.get("CORE_JOBS", "1"))   # signoff sim runs at once, one core each

# binding points of the levers' rows (DR, supply, THD, edges, IM3, mask_100)
LEVER_POINTS = [("noise", "ff", -40), ("noise", "ss", -40), ("supply", "ss", 85), ("thd", "ff", 85),
                ("tune", "ss", 85), ("tune", "ff", -40), ("twotone", "fs", 85), ("twotone", "tt", 27),
                ("thd25", "ff", 85), ("ac100", "ff", 85), ("ac", "tt", 27)]
FINAL_POINTS = LEVER_POINTS + [("ac25", "ff", -40), ("thd100", "ff", 85), ("twotone", "ff", 85), ("ac100", "sf", 85)]
LEVERS = {"tuning.iref_ratio": 0.5, "tuning.vref_v": 0.40}
IREF_HALF = {"tune_bias.spice": [("XNE est vbn vss vss sg13_lv_nmos w=8u l=4u ng=1 m=6",
                                  "XNE est vbn vss vss sg13_lv_nmos w=8u l=4u ng=1 m=4")]}
SHIFT_FULL = {"trim.shift_ratio": 1.0, "trim.fixed_ratio": 0.875}


# where DR, supply and the two ends of the tuning range bind
FLOOR_POINTS = [("noise", "ff", -40), ("noise", "ss", -40), ("supply", "ss", 85), ("tune", "ss", 85),
                ("tune", "ff", -40)]


def bypass(line):
    return {"logfilter.spice": [("XT se n3 vdd", line + "\nXT se n3 vdd")]}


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
    # the levers of plan section 4.3b, one at a time and together: run on copies of 33988df,
    # whose cells the edits expect
    "lever_base": ({}, {}, LEVER_POINTS),
    "iref_half": ({"tuning.iref_ratio": 0.5}, IREF_HALF, LEVER_POINTS),
    "shift_full": (SHIFT_FULL, {}, LEVER_POINTS),
    "shift_full_c30": (SHIFT_FULL, bypass("CSE se n3 30p"), LEVER_POINTS),
    "base_c30": ({}, bypass("CSE se n3 30p"), LEVER_POINTS),
    "vref40": ({"tuning.vref_v": 0.40}, {}, LEVER_POINTS),
    "offset0": ({"bias.state_offset": [0.0, 0.0, 0.0]}, {}, LEVER_POINTS),
    "offset01": ({"bias.state_offset": [0.0, 0.1, 0.0]}, {}, LEVER_POINTS),
    "offset02": ({"bias.state_offset": [0.0, 0.2, 0.0]}, {}, LEVER_POINTS),
    "study_combo": ({"tuning.iref_ratio": 0.5, "tuning.vref_v": 0.40, "bias.state_offset": [0.0, 0.0, 0.0],
                     **SHIFT_FULL}, IREF_HALF, LEVER_POINTS),
    **{f"combo_o{k}": ({"tuning.iref_ratio": 0.5, "tuning.vref_v": 0.40, "bias.state_offset": [0.0, k / 10, 0.0]},
                       {**IREF_HALF, **bypass("CSE se n3 30p")}, LEVER_POINTS) for k in range(4)},
    # the same on f1e3c52 (whole-unit inverters, even MIM counts)
    **{f"final_o{k}_c30": ({**LEVERS, "bias.state_offset": [0.0, k / 100, 0.0]},
                           {**IREF_HALF, **bypass("CSE se n3 30p")}, FINAL_POINTS) for k in (10, 15, 20)},
    **{f"final_o15_c{c}": ({**LEVERS, "bias.state_offset": [0.0, 0.15, 0.0]},
                           {**IREF_HALF, **bypass(f"CSE se n3 {c}p")}, FINAL_POINTS) for c in (10, 60)},
    **{f"final_o15_pmos{m}": ({**LEVERS, "bias.state_offset": [0.0, 0.15, 0.0]},
                              {**IREF_HALF, **bypass(f"XCSE se n3 se se sg13_lv_pmos w=10u l=10u ng=1 m={m}")}, FINAL_POINTS)
       for m in (25, 50)},
    "final_o15_mos25": ({**LEVERS, "bias.state_offset": [0.0, 0.15, 0.0]},
                        {**IREF_HALF, **bypass("XCSE n3 se n3 vss sg13_lv_nmos w=10u l=10u ng=1 m=25")}, FINAL_POINTS),
    # one change each to the tree they ran on: xcp_hv on 5d72c74, new on the design of c26d938
    # with 25 bypass units
    **{f"xcp_hv{m}": ({}, {"tune_bias.spice": [("XCP vdd vbp vdd vdd sg13_lv_pmos w=10u l=10u ng=1 m=100",
                                                 f"XCP vdd vbp vdd vdd sg13_hv_pmos w=10u l=10u ng=1 m={m}")]},
                      FINAL_POINTS + [("noise", "tt", 27), ("ac", "ff", 85), ("ac", "ss", -40)]) for m in (40, 100)},
    "new": ({}, {}, FINAL_POINTS),
    "new_b50": ({"trim.bypass_m": 50}, {}, FINAL_POINTS),
    "new_o15": ({"bias.state_offset": [0.0, 0.15, 0.0]}, {}, FINAL_POINTS),
    # the DR floor: I_t with the capacitors scaled by synth, and the datasheet range with it
    **{f"floor_it{i}": ({"tuning.i_t": float(f"{i}e-6")}, {}, FLOOR_POINTS) for i in (150, 200, 250, 300)},
}


# where mask_100 and IM3 bind, and the rows that an attempt on either may cost
TWOTONE_POINTS = [("twotone", "fs", 85), ("twotone", "ff", 85), ("twotone", "tt", 27)]
MASK_POINTS = [("ac100", "ff", 85), ("ac100", "sf", 85), ("ac", "tt", 27), ("ac", "ff", 85), ("ac25", "ff", -40),
               ("tune", "ss", 85), ("tune", "ff", -40), ("thd", "ff", 85), ("thd25", "ff", 85), ("supply", "ss", 85)]
IM3_POINTS = TWOTONE_POINTS + MASK_POINTS
GUARD_POINTS = [("noise", "ff", -40), ("ac100", "ff", -40), ("ac100", "ss", -40), ("ac100", "tt", 27), ("ac25", "ff", 85),
                ("ac25", "ss", -40), ("startup", "ss", 85)]
LEAD_POINTS = TWOTONE_POINTS + [("ac100", "ff", 85), ("ac100", "sf", 85), ("ac", "tt", 27), ("tune", "ss", 85)]


LINE_CAPS = ("XCN vss vbn vss vss sg13_lv_nmos w=10u l=10u ng=1 m=100", "XCP vdd vbp vdd vdd sg13_lv_pmos w=10u l=10u ng=1 m=100")


def vbp_mim(units):
    """vbp's line capacitor as MIM units of 20 x 20 um, in place of the lv PMOS whose gate
    current lifts vbp through XRP."""
    return {"tune_bias.spice": [(LINE_CAPS[1], f"XCP vbp vdd cap_cmim w=20u l=20u m={units}")]}


NEG_END = "XN2 out d3 vss vss sg13_lv_nmos w=1.25u l=0.25u ng=1 m=12"
# sign inverter: the PMOS pair at twice the current density
PMOS_DENSE = {"neg_mirror.spice": [("XP1 dp1 in vdd vdd sg13_lv_pmos w=3u", "XP1 dp1 in vdd vdd sg13_lv_pmos w=1.5u"),
                                   ("XP2 dp2 in vdd vdd sg13_lv_pmos w=3u", "XP2 dp2 in vdd vdd sg13_lv_pmos w=1.5u")]}
# sign inverter: the NMOS gates driven by a source follower from XNC's drain, so that XNC keeps
# its Vds at low current; the follower's sink on vcn, the pair twice as wide
FOLLOWER = {"neg_mirror.spice": [
    ("XPC2 d3 vcp dp2 vdd", "XPC2 dx vcp dp2 vdd"), ("XNC d3 vcn dn vss", "XNC dx vcn dn vss"),
    ("XN1 dn d3 vss vss sg13_lv_nmos w=1.25u l=0.25u", "XN1 dn d3 vss vss sg13_lv_nmos w=2.5u l=0.25u"),
    (NEG_END, NEG_END.replace("w=1.25u", "w=2.5u") + "\nXNF vdd dx d3 vss sg13_lv_nmos w=5u l=0.13u ng=1 m=4"
     "\nXNFB d3 vcn vss vss sg13_lv_nmos w=2u l=2u ng=1 m=1")]}
# sign inverter: the NMOS pair at the kit's least length, whose higher threshold keeps XNC out
# of triode at low current
NMOS_SHORT = {"neg_mirror.spice": [("XN1 dn d3 vss vss sg13_lv_nmos w=1.25u l=0.25u", "XN1 dn d3 vss vss sg13_lv_nmos w=1.25u l=0.13u"),
                                   (NEG_END, NEG_END.replace("l=0.25u", "l=0.13u"))]}
# exploration only: ideal sources of a fixed 20 uA inside neg_mirror, which do not follow I_t
FOLLOWER_IDEAL = {"neg_mirror.spice": [("XPC2 d3 vcp dp2 vdd", "XPC2 dx vcp dp2 vdd"), ("XNC d3 vcn dn vss", "XNC dx vcn dn vss"),
                                       (NEG_END, NEG_END + "\nXNF vdd dx d3 vss sg13_lv_nmos w=5u l=0.13u ng=1 m=2\nIFB d3 vss dc 20u")]}
PEDESTAL_IDEAL = {"neg_mirror.spice": [(NEG_END, NEG_END + "\nIPI in vss dc 20u\nIPO vdd out dc 60u")]}

VARIANTS.update({
    "base21": ({}, {}, IM3_POINTS),
    "base21_guard": ({}, {}, GUARD_POINTS),
    "vbp_mim15_twotone": ({}, vbp_mim(25), TWOTONE_POINTS),
    # mask_100
    "vbp_mim30": ({}, vbp_mim(50), MASK_POINTS),
    "vbp_mim30_guard": ({}, vbp_mim(50), GUARD_POINTS),
    "vbp_mim15": ({}, vbp_mim(25), MASK_POINTS),
    "vbp_mim15_guard": ({}, vbp_mim(25), GUARD_POINTS),
    # IM3
    "x_pmos_dense": ({"lead.inverter_delay_ps": 137.0}, PMOS_DENSE, TWOTONE_POINTS),
    "im3_pmos_dense": ({"lead.inverter_delay_ps": 137.0}, PMOS_DENSE, MASK_POINTS),
    "im3_follower": ({}, FOLLOWER, IM3_POINTS),
    **{f"im3_nmos_short_l{d}": ({"lead.inverter_delay_ps": float(d)}, NMOS_SHORT, TWOTONE_POINTS) for d in (125, 155)},
    "im3_nmos_short": ({}, NMOS_SHORT, MASK_POINTS),
    "x_follow_ideal": ({"lead.inverter_delay_ps": 115.0}, FOLLOWER_IDEAL, TWOTONE_POINTS),
    "x_follow_ideal_l155": ({}, FOLLOWER_IDEAL, TWOTONE_POINTS),
    "x_pedestal_ideal": ({"lead.inverter_delay_ps": 140.0}, PEDESTAL_IDEAL, TWOTONE_POINTS),
    # exploration: ideal capacitors added on the lines (tune_bias), to tell the line's impedance at the tones from its DC
    "x_mim15_cp100": ({}, {"tune_bias.spice": [(LINE_CAPS[1], "XCP vbp vdd cap_cmim w=20u l=20u m=25\nCXP vbp vdd 100p")]},
                      TWOTONE_POINTS),
    "x_cp100": ({}, {"tune_bias.spice": [(LINE_CAPS[1], LINE_CAPS[1] + "\nCXP vbp vdd 100p")]}, TWOTONE_POINTS),
    "x_cn100": ({}, {"tune_bias.spice": [(LINE_CAPS[1], LINE_CAPS[1] + "\nCXN vbn vss 100p")]}, TWOTONE_POINTS),
    **{f"x_lead{d}_mim15": ({"lead.inverter_delay_ps": float(d)}, vbp_mim(25), LEAD_POINTS) for d in (175, 195)},
})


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
        changes, edits, *points = VARIANTS[name]
        dst, synth_out = sizing.make_copy(name, changes)
        edit_cells(dst, edits)
        caps = ", ".join(re.findall(r"drawn (\d+ x [\d.]+ um cap_cmim = [\d.]+ pF)", synth_out))
        print(f"{name}: copy in {dst}; {caps}", flush=True)
        sizing.run_points(name, dst, points[0] if points else POINTS, JOBS)

if __name__ == "__main__":
    if len(sys.argv) < 2:
        raise SystemExit(__doc__)
    main(sys.argv[1:])
