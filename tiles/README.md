# tiles: the primitive library

Magic Tcl generators for IHP SG13G2, one proc per primitive taking a dict, rule values named
once in `lib/common.tcl` by their rule in the *SG13G2 Layout Rules*.

| file | procs | what it draws |
|---|---|---|
| `lib/common.tcl` | `tiles::rect`, `tiles::via`, `tiles::pin`, dict checks | rules and helpers |
| `lib/gds.tcl` | `gds::write` | a minimal GDSII writer (boundaries, texts) |
| `lib/hbt.tcl` | `hbt::unit_shapes`, `hbt_unit`, `hbt_array` | the npn13G2 unit, one cell per Nx; arrays of it |
| `lib/ring.tcl` | `ring` | a closed, contacted tap ring with one port: ptap in the substrate, or ntap in an n-well (thin or thick oxide) |
| `lib/mos.tcl` | `mos_unit`, `mirror` | one lv MOS finger; MOS mirrors in common centroid with end dummies |
| `lib/mim.tcl` | `mim_array` | cap_cmim unit arrays: one to three groups in common centroid, rings of dummy units, one bottom plate |
| `lib/rppd.tcl` | `rppd_string` | rppd segments of two or more groups interdigitated in one row, each group in series, end dummies |
| `lib/route.tcl` | `route::build`, `route::info`, `route::place`, `route::channel`, `route::stub`, `route::cut`, `route::bar`, `route::vias` | wiring between placed cells: a cell's pins (every `tiles::pin` is logged) moved into its parent, a channel of Metal3 tracks, Metal4 stubs onto it, via stacks and bars of via arrays |
| `units.tcl` | | writes `npn13G2_nx1` to `npn13G2_nx10` (plain tclsh) |
| `build.tcl` | | builds one `cells/CELL.tcl` in Magic into `build/gds` and `build/mag` |

## The npn13G2 unit

The layout rules do not disclose the bipolar rules: npn13G2 must be the kit's predefined
layout, with nothing but connecting metal in TRANS and an NPN substrate tie (Activ and pSD)
enclosing TRANS (*SG13G2 Layout Rules* §6.1, npnG2.a to npnG2.f). `lib/hbt.tcl` holds its own
description of that layout (per-emitter shapes at a 1.85 um step, the frame stretched by Nx),
written to GDS by `lib/gds.tcl` and read into Magic with `gds readonly true`, so Magic writes
it back unchanged. The texts on TEXT (63/0) are part of the device: the kit's rule decks
recognise an npn13G2 by "npn13G2" over TRANS and "E" on the emitter's Metal2 pin.

`make xor` builds the kit's SG13_dev npn13G2 PCell (KLayout) for Nx = 1, 2, 4, 8 and 10,
aligns it with the library's unit on the emitter window (33/0) and XORs every layer the PCell
draws (1/0, 1/20, 6/0, 7/21, 8/0, 8/2, 10/0, 10/2, 14/0, 19/0, 26/0, 33/0, 51/0, 63/0) and its
texts. Result (`make xor` at commit cff3cbb): zero XOR on every layer for all five Nx, texts
equal; left out: the PCell's rotated area note "Ae=...". Its own tests
(`tests/xor_test.sh`): the planted patch `tests/faults/unit_layer_shifted.patch` (at the
project's root) moves one layer (51/0) by one 5 nm grid step and makes it fail, as do a
missing and a garbled unit.

## Arrays

`hbt_array` places units from a `pattern` of group letters (rows top to bottom), with
`dummies` units at both ends of every row and, for patterns of more than one row, of every
column. The units' substrate ties overlap into one mesh (npnG2.f); every strip of it is
contacted under Metal1, and its outer loop is drawn by `ring`, the array's one substrate port.
A dummy's collector, base and emitter sit under one Metal1 plate joined to the tie strips.

Routing is the same for every unit of a group: every column carries c, b and e of every group
on Metal3; the emitter lines (0.9 um) run over the emitter Metal2 and land through an array of
eight Via2 cuts; collector and base reach their 0.3 um lines through one Via1 and one Via2 on
a Metal2 stub, mirrored between the two groups. Metal4 buses above the ring join each net's
lines and carry its pin. A dict that misses a key, names an unknown key or letter, has rows of
unequal length, or a pattern whose groups cannot share one centroid stops with a message
naming the key (`tests/all.tcl`).

## MOS mirrors

`mirror` takes a dict such as

    mirror {name mirror_lvp device sg13_lv_pmos w 4.0 l 4.0 fingers 2 rows 1 dummies 1 ring well
            groups {A 2 B 2} diode A pins {A din B dout s vdd}}

for `sg13_lv_nmos`, `sg13_lv_pmos` and `sg13_hv_pmos`. A unit is `fingers` gates (even) of
W x L that share their drain, S g D g S, so neighbouring units share a source; `groups` gives
each group's unit count. The generator lays the units out itself: in one row the row is a
palindrome, each group's units spread evenly over half of it and at most one group of odd
count at the centre (1:1 of two units each gives ABBA, 1:40 gives 20 B, A, 20 B); in two rows
the second row is the first reversed (every count even; 1:1 gives the cross quad AB/BA, 1:3 of
2 and 6 units gives BABB/BBAB). Every group's centroid is then checked on the array's centre
before anything is drawn. Each row ends in `dummies` dummy fingers whose gate sits on the
source bus through its own contact, so gate, source and drain are on the source net.

Per row: the sources run down to a Metal1 bus (0.5 um, M1.e from the drains) that joins the
ring on both sides; the gates join on a poly bar above the diffusion (Gat.b above the dummies'
endcaps) with a contact beyond each end; every drain column rises on Metal1 to a Via1 and on a
Metal2 strap to its group's Metal3 bus. With `diode A` the gate lands on A's bus; with `diode
none` it has a bus and port of its own (`g`), and one group is enough (a switch, a MOS
capacitor). A second row is the first mirrored about a line
above its buses, with buses of its own, joined to the first row's at both ends by Metal4 links.
NMOS takes `ring sub` (or none); a PMOS needs `ring well`, an ntap ring in an n-well that is
also its bulk and its source (for `sg13_hv_pmos` the thick-oxide ntap, the well NW.e1 beyond
it; Magic adds ThickGateOx around the hv diffusion). Rule values come from `lib/common.tcl`
(Gat.a4 is the hv PMOS's least L). A dict with a missing or unknown key, zero units, an unknown
device, an odd finger count, a finger narrower than one contact (0.30 um), an L below the
device's least, a PMOS without its well ring, or counts that cannot share a centroid stops
with a message naming it (`tests/all.tcl`, 21 cases; one group with its own diode is refused,
one with a gate port of its own is not).

## cap_cmim arrays

`mim_array {name C unit {10 10} groups {A 4 B 4} dummies 1 ring sub pins {A topA B topB bot
bot sub vss}}` places `unit` (w x l um) MIMs on one Metal5 bottom plate (MIM.c beyond the
MIMs). The core grid is the most nearly square one whose cell count has the parity of the
unit count, with spare cells only where they save a row; spare cells are dummies at the start
of the bottom core row and the end of the top one. The cells are filled point-symmetrically,
the first half in raster order with each group's units spread evenly, so every group's
centroid is the centre (checked before drawing); a group of odd count takes the centre cell.
4 + 4 gives the checkerboard ABAB/BABA, 61 units 9 x 7 with two spare corners, 37 units (60 %
of 61) 9 x 5. `dummies` rings of dummy units surround the core.

A unit is its MIM, Vmim contacts inset 0.2 um (the cuts MIM.d further in) and a TopMetal1
plate inset 0.14 um (TV1.d beyond the cuts); units stand 1.6 um apart, so neighbouring plates
keep TM1.b. Dummy plates join their dummy neighbours on TopMetal1, and the top and bottom rows
of dummies tie them through TopVia1 to the bottom plate. In every core row each group has a
TopMetal2 line (2 um, 4 um pitch) over the units; each unit lands on its own group's line
through one TopVia2 at its centre. The lines run to TopMetal1 buses beside the array, one per
group on each side, the right side in the reverse order, so each group has one inner and one
outer bus and every line is equally long. The ports are the left buses (TopMetal1) and the
bottom plate (Metal5). A missing key, zero units, a unit below MIM.a or MIM.f, more than three
groups, two odd groups or a unit too short for its lines stops with a message naming it.

## rppd strings

`rppd_string {name R seg {2.0 20.0} groups {A 4 B 4} dummies 1 ring sub pins {A {a1 a2} B
{b1 b2} sub vss}}` draws one row of rppd segments (w x l body, Rppd.a and Rppd.e at least) in
the same palindrome as a one-row mirror (4 + 4 gives ABABBABA) with `dummies` segments at each
end. A group's segments, left to right, are joined top, bottom, top, ... into one string; the
first segment's bottom is its first port, the last free head its second. Each head is p+ poly
with one row of contacts Rppd.c from the salicide block and a Metal1 pad with one Via1; a
Metal2 strap runs from it away from the row to a Metal3 track: on each side one track per group
carries the joins, and beyond them one Metal3 bus per port that ends there carries the label.
The dummies' heads join the ptap ring on Metal1 (the resistors' substrate is the ring's net).
Magic writes rppd without EXTBlock (111/0), so the generator writes one EXTBlock rectangle
(Rppd.d beyond the row's poly) as a cell of its own with `gds::write` and places it read-only,
as the npn13G2 units are; the layout checker joins that cell to its parent on reading
(`gds flatglob`). A missing key, zero segments, a segment below Rppd.a or Rppd.e, a group
without two ports or two odd groups stops with a message naming it.

## Showcase cells (signed off in `signoff/tiles.toml`)

| cell | what | units (signal + dummy) | area (um2) |
|---|---|---|---|
| hbt_unit | one npn13G2, Nx = 1, tie contacted all round | 1 | 47.6 |
| hbt_pair | A and B, row ABBA | 4 + 2 | 468.0 |
| hbt_quad | A and B, cross quad AB/BA | 4 + 12 | 764.9 |
| hbt_ratio8 | A at the centre of eight B (the reference's 1:8) | 9 + 16 | 1134.7 |
| ring_sub | a ptap ring around one lv NMOS (W 1 um, L 0.13 um) | 1 MOS | 25.6 |
| ring_well | an ntap ring in an n-well around one lv PMOS (W 1 um, L 0.13 um) | 1 MOS | 30.0 |
| mirror_lvn | lv NMOS 1:1, A (diode) and B of 2 units x 2 fingers, W 4 um, L 4 um, cross quad AB/BA, ptap ring | 16 + 4 fingers | 576.7 |
| mirror_lvp | lv PMOS 1:1, the same units, row ABBA, ntap well ring | 8 + 2 fingers | 533.3 |
| mirror_hvp | hv PMOS 1:1 on 3.3 V, the same units, row ABBA, thick-oxide ntap well ring | 8 + 2 fingers | 579.0 |
| mirror_inv | the NMOS half of the filter's 3:1 sign inverter: A 2 and B 6 units x 2 fingers, W 1.25 um, L 0.25 um, rows BABB/BBAB, gate port of its own, ptap ring | 16 + 4 fingers | 159.4 |
| mim_array | cap_cmim A and B of four 10 x 10 um units each, ABAB/BABA, one ring of dummy units, ptap ring | 8 + 16 | 4504.5 |
| rppd_string | rppd A and B of four segments each (W 2 um, L 20 um) in series, ABABBABA, a dummy at each end, ptap ring | 8 + 2 | 877.7 |

Areas from `signoff run signoff/tiles.toml` at commit 7b1caa2.

## Figures

Run: `signoff run signoff/tiles.toml` at commit 7b1caa2, corners tt, ss, ff (27 C; the HBT rows
also at -40 and 85 C, the hv mirror at 3.3 V). Verdict SIGNOFF PASS: drc, lvs and pex pass on
all twelve cells, every row is met and the ten planted faults are caught (the fresh-clone
`.ci/run` of b35b2d5: SIGNOFF PASS with the eleventh, the layout checker's `mim_over_trans`). The two HBT rows are
the same as at commit cff3cbb, the mirror rows the same as at e72f432.

| row | condition | figure (worst) | limit | note |
|---|---|---|---|---|
| quad_offset | \|Vbe(A) - Vbe(B)\| at 10 uA per unit | 3.9e-8 uV | 100 uV | on a netlist without wire resistance |
| ratio_offset | \|dVbe(cell) - dVbe(ideal wiring)\| at 10 uA per group | 7.1e-7 uV | 200 uV | on a netlist without wire resistance |
| nmirror_ratio | mirror_lvn, \|Iout/Iin - 1\| at 50 uA, equal drain voltages | 0.0011 % (ff) | 1 % | schematic at tt: 0.0004 % |
| pmirror_ratio | mirror_lvp, the same | 0.036 % (ff) | 1 % | schematic at tt: 0.003 % |
| hvpmirror_ratio | mirror_hvp, the same on 3.3 V | 0.022 % (ff) | 1 % | schematic at tt: 1e-10 % |
| mim_ratio | mim_array, \|C(A)/C(B) - 1\| at 10 MHz | 3.9e-9 % (ss) | 0.5 % | C(A) = C(B) = 0.653 pF at tt (0.713 ss, 0.593 ff); schematic 0.606 pF |
| rppd_ratio | rppd_string, \|R(A)/R(B) - 1\| at 10 uA | 0.0094 % (ff) | 0.5 % | R(A) 10.634 kohm at tt (11.668 ss, 9.600 ff); schematic 10.478 kohm |

Hand checks of the two passives at tt. A 10 x 10 um cap_cmim unit of the schematic is
0.1516 pF (0.606 pF for four): 100 um2 at 1.5 fF/um2 is 0.150 pF, the rest its edge. The
extracted groups are 47 fF larger each, the routing (two 83 um TopMetal2 lines, two TopMetal1
buses) and the plates as Magic extracts them; the two groups' routing is drawn alike, so the
ratio keeps it out to 4e-9 %. A 2 x 20 um rppd segment is 10 squares at 260 ohm/sq (RSRPPD,
*SG13G2 Process Specification*), 2.60 kohm, so four make 10.40 kohm; the schematic's 10.478
kohm adds the model's heads (about 20 ohm a segment) and the extracted 10.634 kohm adds about
20 ohm more a head (contacts and head poly). The strings differ only in their Metal3 joins
(A's span seven segment pitches, B's five): 0.9 ohm of 10.6 kohm, the 0.008 % of the row.

The mirror rows are met on the extracted netlists with wire resistance. What the layout adds
over the schematic (`signoff sim ... --schematic` at e72f432, column "note") is the source
path: in one row the source bus carries the units' currents to the ring at both ends, so it
sits highest at the centre, where ABBA puts B; B's sources sit higher, and B carries less
(Iout is 49.98 uA in mirror_lvp). The cross quad of mirror_lvn puts both groups at the same
distance from the bus ends and cancels it to 0.001 %.

Mismatch, not a row of the specification (passives: `signoff sim signoff/tiles.toml mim|rppd
--corner tt --samples 30` at 7b1caa2, extracted): sigma of the ratio error 0.047 % for
mim_array (largest of 30: 0.21 %) and 0.087 % for rppd_string (largest 0.29 %; at W 1 um, L 10
um, the first layout at a7d3b17, it was 0.28 % and 1.1 %). Mirrors (`signoff sim signoff/tiles.toml BENCH --corner tt
--samples 30` at e72f432, extracted): sigma of Iout 0.215 uA (0.43 %) for mirror_lvn at
Vgs 0.47 V, 0.084 uA (0.17 %) for mirror_lvp at Vsg 0.90 V and 0.098 uA (0.20 %) for
mirror_hvp at Vsg 1.62 V; the largest of 30 samples are 0.81 %, 0.35 % and 0.49 %. W = L =
4 um was chosen for this: a first layout at W 2 um, L 1 um (never committed) gave sigma of Iout
0.97, 0.32 and 0.42 uA (1.9 %, 0.6 % and 0.8 %) over the same 30 samples, extracted.

Both figures are numerical zeros: signoff's extraction gives npn13G2 cells wiring capacitance
but no wire resistance, so the wiring that these rows are about is not in the netlist they
are met on. Both cells stand as `tool:` rows under pex in `signoff/pending`. The hand
calculation below stands in.

### Hand calculation of the wiring offset

Only the emitter path matters: the benches tie collector and base at the port, so the
collector drop moves Vcb, not Vbe, and the base carries 10 uA / beta (300 to 1200, *SG13G2
Process Specification*). Resistances from the same document: Via2 and Via3 9 ohm per cut
typical, 20 ohm highest (RVIA2, RVIA3); Metal3 88 mohm/sq typical, 103 highest (RSMET3).

| path (hbt_ratio8) | current | Via2 | Metal3 line | Via3 at the bus | R typ / max | drop typ / max |
|---|---|---|---|---|---|---|
| A: centre unit to the eA bus | 10 uA | 8 cuts: 1.1 / 2.5 ohm | 0.9 um x 20.4 um, 22.7 sq: 2.0 / 2.3 ohm | 4 cuts: 2.3 / 5.0 ohm | 5.4 / 9.8 ohm | 54 / 98 uV |
| B: one of three columns (3 units) | 3.75 uA | (in parallel, < 0.5 ohm) | about 2.0 / 2.3 ohm | 4 cuts: 2.3 / 5.0 ohm | 4.3 / 7.3 ohm | 16 / 27 uV |

The error is the difference of the two drops: about 40 uV typical and under 100 uV at the
highest resistances, against 200 uV. In hbt_quad both groups have two units at mirrored
places and equal paths but for 1.3 um more Metal3 to the higher emitter bus: 0.13 ohm at
10 uA per column, about 1 uV against 100 uV. Cut counts and line lengths are read from
`build/gds/hbt_ratio8.gds`; this is an estimate, not an extraction.

### Mismatch of the 1:8 cell (second review, case 1)

`signoff sim signoff/tiles.toml ratio --corner tt --samples 30` at commit cff3cbb:
dVbe of hbt_ratio8 at 10 uA per group is 55.3 mV at 27 C, and 49.8 to 60.6 mV over 30
mismatch samples, sigma 2.89 mV (5.2 %). One 1:8 cell alone cannot hold the LDO's +-3 %
window; see `doc/design_review.rst`.
