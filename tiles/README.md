# tiles: the primitive library

Magic Tcl generators for IHP SG13G2, one proc per primitive taking a dict, rule values named
once in `lib/common.tcl` by their rule in the *SG13G2 Layout Rules*.

| file | procs | what it draws |
|---|---|---|
| `lib/common.tcl` | `tiles::rect`, `tiles::via`, `tiles::pin`, dict checks | rules and helpers |
| `lib/gds.tcl` | `gds::write` | a minimal GDSII writer (boundaries, texts) |
| `lib/hbt.tcl` | `hbt::unit_shapes`, `hbt_unit`, `hbt_array` | the npn13G2 unit, one cell per Nx; arrays of it |
| `lib/ring.tcl` | `ring` | a closed, contacted tap ring with one port |
| `lib/mos.tcl` | `mos_unit` | one lv NMOS finger (the seed of the mirror generator) |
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

## Showcase cells (signed off in `signoff/tiles.toml`)

| cell | what | units (signal + dummy) | area (um2) |
|---|---|---|---|
| hbt_unit | one npn13G2, Nx = 1, tie contacted all round | 1 | 47.6 |
| hbt_pair | A and B, row ABBA | 4 + 2 | 468.0 |
| hbt_quad | A and B, cross quad AB/BA | 4 + 12 | 764.9 |
| hbt_ratio8 | A at the centre of eight B (the reference's 1:8) | 9 + 16 | 1134.7 |
| ring_sub | a ptap ring around one lv NMOS (W 1 um, L 0.13 um) | 1 MOS | 25.6 |

## Figures

Run: `signoff run signoff/tiles.toml` in `make check` at commit f515ea4, corners tt, ss, ff at -40, 27 and 85 C. Verdict SIGNOFF OPEN:
drc, lvs and pex pass on all five cells, the eight planted faults are caught; the mirror, MIM
and rppd rows are pending (not built). The two rows below are the same at commit cff3cbb.

| row | condition | figure (worst of 9) | limit | note |
|---|---|---|---|---|
| quad_offset | \|Vbe(A) - Vbe(B)\| at 10 uA per unit | 3.9e-8 uV | 100 uV | on a netlist without wire resistance |
| ratio_offset | \|dVbe(cell) - dVbe(ideal wiring)\| at 10 uA per group | 7.1e-7 uV | 200 uV | on a netlist without wire resistance |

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
