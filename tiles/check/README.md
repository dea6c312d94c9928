# tiles/check: the layout checker

`make check-layout` runs `check.tcl` in Magic on every built cell (`tiles/cells/*.tcl` now;
each block's cells as they come). The cell file may sit in any folder:

    magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
        tiles/check/check.tcl CELLFILE SPICE GDS WORKDIR

It reads back the built GDS, not the generators' numbers: the top cell's labels and child
uses, the flattened cell's rectangles, Magic's extraction of it, and the TRANS boxes of the
GDS itself. The rules are plain Tcl in `lib.tcl`, tested by `tiles/tests/check.tcl` (its own
cases and those in `tests/cases/check`), and the Magic stage by `tiles/tests/check_test.sh`
(refusals and the composite case). Each failure prints `check-layout: CELL: INVARIANT: message
at (x, y) um`; any failure, or anything unreadable, exits 1.

| invariant | how it is checked | fails on |
|---|---|---|
| label | every port of CELL.spice has a label in the top cell, on a metal type, over a shape of that metal (or of a via or contact that carries it) | a missing label, a label on a non-metal, a label beside its metal |
| centroid | per array (see composite cells): devices grouped by model and **all** their terminal nets (npn: base, emitter, collector; MOS: gate, and source and drain as one unordered pair, since fingers face either way; cap_cmim: top and bottom plate), dummies (every terminal on one net) left out; resistor segments (rppd, rhigh, rsil: their two ends, the body node dropped) that share an unlabelled net are one string, keyed by its labelled ends; the area-weighted centre of every group agrees with the first group's to half a 0.005 um grid step | a group off by one grid step, in x or y, either group; two groups that share a collector rail but differ in base or emitter (second review, case 5) |
| dummy | per array: devices of one model clustered into rows (same y to 0.01 um) and, for arrays of more than one row ringed by dummies (npn13G2, cap_cmim), columns (a MOS array's columns end on its buses); the first and last of each have every terminal on one net | an end device that carries signal |
| ring | for each kind of ring on its own taps, sub (p+ taps) and well (n+ taps, thin or thick oxide): the tap diffusion (contacts included, its pieces merged first, since the GDS cuts it at every contact) encloses every device (a well ring: every PMOS; a sub ring: every device but the PMOS of an array with a well ring) in a hole of its own plane, found by flooding the free plane from outside; every loop (a connected piece of the plane that encloses a hole) carries a tap contact inside each side's width of its outer box, and the net of that contact (Magic's net selection) holds the supply port's label of the loop's array; an array that asks for a ring has a tap contact in its box. The dicts say which kinds are asked for and their supply ports | no tap contact where a ring is asked for (no ring), a gap or a device outside the loop (ring open), a side without contact or contacts on another net (ring untapped); a well ring's messages read "well ring ..." |
| trans | over every TRANS box (26/0, read from the GDS) lie only the npn13G2's own types and Metal1 to Metal4 with Via1 to Via3 (npnG2.b); MIM, Vmim, Metal5, TopVia1, TopMetal1, TopVia2 and TopMetal2 lie at least 4.9 um from every TRANS box, as a box distance: the larger of the gaps in x and in y, so the keep-out is the TRANS box grown by 4.9 um with square corners, and 4.9 um itself passes (DR-17; the kit's own fill keeps 4.9 um for the top metals, and no deck rule checks MIM against TRANS). One line per type and TRANS box, at the nearest shape's point nearest the box | `TopMetal1 at 4.85 um from TRANS`, `MIM over TRANS`, `poly over TRANS (npnG2.b: ...)` |
| the cell | a cell file that runs under the checker's stubs and calls a generator, a schematic with `.subckt CELL`, a GDS holding CELL (with TRANS wherever there is an npn13G2), at least one device, a readable extraction | anything missing, empty or garbled |

A message about one child array begins `in ID:`, the child's instance (for example
`check-layout: composite: centroid: in composite_qa_0: group {...} ...`).

The rppd generator's EXTBlock comes in a child cell of its own (`CELL_extblock`); the checker
reads it flattened into its parent (`gds flatglob *_extblock`), where Magic recognises rppd
only from poly, salicide block, pSD and EXTBlock together.

Magic's extraction leaves an npn13G2's emitter contact (gemitterc) on a net of its own: the
kit's tech file does not join it to Metal1. The checker takes the emitter's net from a net
selection on the conducting type just beside the emitter contact (Metal1 under the Via1
array reads back as via1).

## How TRANS and the npn13G2 read back

TRANS (26/0) has no Magic type. The kit's GDS input (`ihp-sg13g2-cifin.tech`) uses it, as
BIPOLARID, only inside the recipes that find the npn13G2L and npn13G2V variants; an npn13G2 is
found from its emitter window (33/0) and its Activ mask (1/20). The library's unit, read with
`gds readonly true` in the build and flattened by the checker, comes back as these types:

| type | what |
|---|---|
| pbase | the base (Magic's alias npn), grown 0.04 um from the nSD block, so it reaches 0.04 um past the bottom of TRANS |
| nemitter, gemitterc | the emitter and its window; the extraction leaves gemitterc on a net of its own |
| pbasec | the base contact |
| ndiff, ndiffc | the collector and its contact |
| pwell | drawn by Magic under every diffusion |
| metal1, via1, metal2 | the terminals |
| psubdiff, psubdiffcont | the NPN substrate tie (Activ and pSD), outside TRANS |

On output Magic makes its own BIPOLARID from the emitter (grown 3.43 um, shrunk 0.2 um),
which is not the drawn box; the GDS that the build writes carries the units' own TRANS,
because they are read-only. The checker therefore reads TRANS from the built GDS
(`lc::read_gds_boxes`: every 26/0 boundary of the top cell and of every cell it places,
through placements and arrays; a polygon counts as its bounding box) and every other shape
from the flattened `.mag`. The types above and Metal1 to Metal4 with Via1 to Via3 may lie over
TRANS. Note that ndiff, ndiffc and pwell of another device are not told apart from the unit's
own there; its gate, poly, well or tap types are.

## Composite cells

A block's core places several arrays, each the cell of one generator call, as children of
one top cell and wires them. The checker runs its centroid and dummy checks on each child
array on its own: a child array is a use in the top cell of a cell that a generator call of
the cell file draws (its key `name`); each extracted device belongs to the child whose box
holds it (the smallest, where boxes nest) among the children whose generator draws its kind
of device (npn13G2 for `hbt_array` and `hbt_unit`, MOS for `mirror`, cap_cmim for `mim_array`,
rppd for `rppd_string`), since arrays may overlap (MOS under a MIM array), and the devices of
no child form one more group, the top cell's. Rings are checked over the whole cell: every device lies in a hole of its
tap plane, and each loop reaches the supply of the child whose box holds it, or of the top
cell's own `ring` calls, or of any child whose box it overlaps. A child's labels come back
in the flattened cell prefixed with its instance (`composite_qa_0.sub`); either name counts.
A flat cell (every cell of `tiles/cells`) has no child array and gives exactly the results it
gave before.

The checker learns the arrays and their rings by running the cell file in a safe Tcl
interpreter, so a composite cell file must keep to these rules:

- Each array is drawn by one generator call (`hbt_array`, `hbt_unit`, `mirror`, `mim_array`,
  `rppd_string`) whose dict names the child cell, its ring and its supply port; `ring` and
  `mos_unit` draw into the cell loaded last, so a `ring` after `load CELL` is the top cell's.
- The dicts may come from a file read with `source`; `info script` and the path commands of
  `file` (join, dirname, tail, rootname, extension, split, normalize, exists, isfile) work.
  The helpers and rule values of `tiles/lib/common.tcl` (`tiles::rect`, `tiles::pin`,
  `rules::`) and the wiring procs of `tiles/lib/route.tcl` are there; the procs of the other
  library files are not. Generators called through `route::build` are recorded as well, and
  return an empty box with no pins: `logfilter/cells/logfilter_core.tcl` stops there.
- Magic's commands draw nothing and answer as on an empty layout: `box values` gives
  `0 0 0 0`, every other query an empty string. The file must run to its end on those
  answers, so positions come from its dicts, and what it asks Magic (a child's bounding box,
  a label's place) may only feed Magic's own commands. A file that stops fails the check with
  `stops when read with the generators stubbed`.
- Children are placed side by side, each device inside its own child's box, or overlapping
  where their kinds of device differ.

`tiles/tests/composite` is such a cell: two `hbt_array` children (ABBA and AB/BA), an NMOS
mirror in a ptap ring on vss and a PMOS mirror in an ntap ring on vdd, placed by
`composite.dict.tcl`, their ports labelled in the top cell. `tiles/tests/check_test.sh`
builds it with `tiles/build.tcl`, as a tiles cell is built, and requires that it passes, that
a copy with one array's pattern drawn AABB (`tests/faults/composite_qa_aabb.patch`) fails
centroid in that array only, that TopMetal1 and TopMetal2 4.85 um from a TRANS
(`tests/faults/composite_near_trans.patch`) fail trans, and that the same shapes at 4.95 um
(`clear_of_trans.patch`) pass. A MIM drawn alone is a device (cap_cmim) in no ring, so its
cases (`tests/faults/composite_mim_near_trans.patch`, `mim_clear_of_trans.patch`) require
the trans failure at 4.85 um, none at 4.95 um, and `ring open` for the MIM in both.

The checker's time grows with the nets it selects, not with the devices: each net is selected
once (a large array's tie mesh takes about a second) and its shapes are kept, so a later
probe on the same net is a lookup. A tiles cell checks in 0.4 to 0.7 s. A composite of two
196-unit `hbt_array` children (392 npn13G2), a 225-unit `mim_array` and two mirrors of 74
fingers each, 756 devices, built from `tiles/tests/composite` with larger dicts, checks in
10 s: 0.6 s reading TRANS from the GDS, 1.1 s reading the GDS into Magic, 1.1 s extracting,
5 s naming the emitters and probing the rings (nine net selections, 3.4 s of them) and 0.6 s
for TRANS.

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
| mim_over_trans | a 2 x 2 um TopMetal1 rectangle over the TRANS of hbt_pair's first A unit | trans: TopMetal1 over TRANS |
| well_ring_side_open | the right side of every well ring erased (ring_well, mirror_lvp, mirror_hvp) | well ring open |

The specification's fault of the MIM generator, `mim_spacing` (units 0.5 um apart, below
MIM.b), is judged by the kit's DRC, not by this checker (`fails = "drc:mim_array"`).

Result (`signoff run signoff/tiles.toml` in the fresh-clone `.ci/run` of b35b2d5): all
eleven faults of tiles.toml caught, the nine above, the XOR's `unit_layer_shifted` and
`mim_spacing`. On `mim_over_trans`, `make check-layout` prints `check-layout: hbt_pair:
trans: TopMetal1 over TRANS at (5.800, 0.000) um`, with the TopMetal1 2.35 um from the two
neighbouring units' TRANS. The filter's core has a fault of its own for this invariant
(`mim_near_trans` in `signoff/logfilter.toml`).
