# tiles/check: the layout checker

`make check-layout` runs `check.tcl` in Magic on every built cell (`tiles/cells/*.tcl` now;
each block's cells as they come). It reads back the built GDS, not the generators' numbers:
the top cell's labels, the flattened cell's rectangles and Magic's extraction of it. The
rules are plain Tcl in `lib.tcl`, tested on the cases in `tests/cases/check` by
`tiles/tests/check.tcl`, and the Magic stage's refusals by `tiles/tests/check_test.sh`. Each failure prints
`check-layout: CELL: INVARIANT: message at (x, y) um`; any failure, or anything unreadable,
exits 1.

| invariant | how it is checked | fails on |
|---|---|---|
| label | every port of CELL.spice has a label in the top cell, on a metal type, over a shape of that metal (or of a via or contact that carries it) | a missing label, a label on a non-metal, a label beside its metal |
| centroid | devices grouped by model and **all** their terminal nets (npn: base, emitter, collector; MOS: gate, and source and drain as one unordered pair, since fingers face either way; cap_cmim: top and bottom plate), dummies (every terminal on one net) left out; resistor segments (rppd, rhigh, rsil: their two ends, the body node dropped) that share an unlabelled net are one string, keyed by its labelled ends; the area-weighted centre of every group agrees with the first group's to half a 0.005 um grid step | a group off by one grid step, in x or y, either group; two groups that share a collector rail but differ in base or emitter (second review, case 5) |
| dummy | devices of one model clustered into rows (same y to 0.01 um) and, for arrays of more than one row ringed by dummies (npn13G2, cap_cmim), columns (a MOS array's columns end on its buses); the first and last of each have every terminal on one net | an end device that carries signal |
| ring | for each kind of ring on its own taps, sub (p+ taps) and well (n+ taps, thin or thick oxide): the tap diffusion (contacts included, its pieces merged first, since the GDS cuts it at every contact) encloses every device (a well ring: every PMOS) in a hole of its own plane, found by flooding the free plane from outside; every side of the loop's outer box carries a tap contact inside that side's width, and the net of that contact (Magic's net selection) holds the supply port's label. The dicts (read by running the cell file with the generators stubbed out) say which kinds are asked for and their supply ports | no tap contact where a ring is asked for (no ring), a gap or a device outside the loop (ring open), a side without contact or contacts on another net (ring untapped); a well ring's messages read "well ring ..." |
| the cell | a schematic with `.subckt CELL`, a GDS holding CELL, at least one device, a readable extraction | anything missing, empty or garbled |

The rppd generator's EXTBlock comes in a child cell of its own (`CELL_extblock`); the checker
reads it flattened into its parent (`gds flatglob *_extblock`), where Magic recognises rppd
only from poly, salicide block, pSD and EXTBlock together.

Magic's extraction leaves an npn13G2's emitter contact (gemitterc) on a net of its own: the
kit's tech file does not join it to Metal1. The checker takes the emitter's net from a net
selection on the conducting type just beside the emitter contact (Metal1 under the Via1
array reads back as via1).

## Planted faults

Each is a patch under `tests/faults/` (first lines: a deliberate test bug), listed as a
`[[fault]]` in `signoff/tiles.toml` with `command = "make check-layout"`; `signoff run
signoff/tiles.toml` plants each in a copy and requires the command to fail with its message.

| patch | what it breaks | message |
|---|---|---|
| ring_removed | no ring loop, no tie mesh in any cell | no ring |
| ring_side_cut | the top side of every ring loop left out (ring_sub's ring opens) | ring open |
| ring_contacts_removed | ring loops drawn without contacts (the HBT arrays' inner strips keep theirs) | ring untapped |
| abba_as_aabb | every pattern row drawn sorted, after the dict check | centroid |
| aabb_shared_collector | the same on hbt_pair with both collectors on one net, vdd | centroid |
| end_dummy_signal | the first column's dummies wired as group A | dummy |
| pin_label_dropped | pin eB's metal drawn, its label left out | port eB has no label in the top cell |
| well_ring_side_open | the right side of every well ring erased (ring_well, mirror_lvp, mirror_hvp) | well ring open |

The specification's fault of the MIM generator, `mim_spacing` (units 0.5 um apart, below
MIM.b), is judged by the kit's DRC, not by this checker (`fails = "drc:mim_array"`).

Result (`signoff run signoff/tiles.toml`, commit 7b1caa2): all ten faults of tiles.toml caught
(these eight, the XOR's `unit_layer_shifted` and `mim_spacing`).
