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
none` it has a bus and port of its own (`g`). A second row is the first mirrored about a line
above its buses, with buses of its own, joined to the first row's at both ends by Metal4 links.
NMOS takes `ring sub` (or none); a PMOS needs `ring well`, an ntap ring in an n-well that is
also its bulk and its source (for `sg13_hv_pmos` the thick-oxide ntap, the well NW.e1 beyond
it; Magic adds ThickGateOx around the hv diffusion). Rule values come from `lib/common.tcl`
(Gat.a4 is the hv PMOS's least L). A dict with a missing or unknown key, zero units, an unknown
device, an odd finger count, a finger narrower than one contact (0.30 um), an L below the
device's least, a PMOS without its well ring, or counts that cannot share a centroid stops
with a message naming it (`tests/all.tcl`, 20 cases).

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

Areas from `signoff run signoff/tiles.toml` at commit e72f432.

## Figures

Run: `signoff run signoff/tiles.toml` at commit e72f432, corners tt, ss, ff (27 C; the HBT rows
also at -40 and 85 C, the hv mirror at 3.3 V). Verdict SIGNOFF OPEN: drc, lvs and pex pass on
all ten cells, the nine planted faults are caught; the MIM and rppd rows are pending (not
built). The two HBT rows are the same as at commit cff3cbb.

| row | condition | figure (worst) | limit | note |
|---|---|---|---|---|
| quad_offset | \|Vbe(A) - Vbe(B)\| at 10 uA per unit | 3.9e-8 uV | 100 uV | on a netlist without wire resistance |
| ratio_offset | \|dVbe(cell) - dVbe(ideal wiring)\| at 10 uA per group | 7.1e-7 uV | 200 uV | on a netlist without wire resistance |
| nmirror_ratio | mirror_lvn, \|Iout/Iin - 1\| at 50 uA, equal drain voltages | 0.0011 % (ff) | 1 % | schematic at tt: 0.0004 % |
| pmirror_ratio | mirror_lvp, the same | 0.036 % (ff) | 1 % | schematic at tt: 0.003 % |
| hvpmirror_ratio | mirror_hvp, the same on 3.3 V | 0.022 % (ff) | 1 % | schematic at tt: 1e-10 % |

The mirror rows are met on the extracted netlists with wire resistance. What the layout adds
over the schematic (`signoff sim ... --schematic` at e72f432, column "note") is the source
path: in one row the source bus carries the units' currents to the ring at both ends, so it
sits highest at the centre, where ABBA puts B; B's sources sit higher, and B carries less
(Iout is 49.98 uA in mirror_lvp). The cross quad of mirror_lvn puts both groups at the same
distance from the bus ends and cancels it to 0.001 %.

Mismatch, not a row of the specification (`signoff sim signoff/tiles.toml BENCH --corner tt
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
