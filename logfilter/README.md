# logfilter: the class-A log-domain Chebyshev low-pass

Built: the synthesis (`synth/`, its own README), which writes the core's netlist
`cells/logfilter_core.spice`, the top cell `cells/logfilter.spice` and the layout sizes; the
hand-written cells `tune_bias` (tuning input, bias lines, the inverters' cascode gates, a
state node replica, keep-alive and the start-up clamp's line), `bias_src`, `bias_snk` (unit mirror cells, I_t / 40 each),
`neg_mirror` (3:1 sign inverter), `neg_mirror_k` (the same for the constant term) and
`out_trim` (the output trim, below); the
benches (`benches/`); xschem views of every cell (`cells/CELL.sch`, and `CELL.sym` for the
cells others instantiate), generated from the SPICE by `cells/sch.py` and netlisted back to
the same devices by `cells/tests/test_sch.py`; the core's layout `cells/logfilter_core.tcl`
(below), and the output trim's `cells/out_trim.tcl` (below). The top cell holds the core,
`tune_bias`, the output trim and the three sign inverters. Not built yet: the rest of the
periphery's layout and the top cell's, the model, the block's own symbol. `study/core.md` records the inverter, the phase lead, the bias
references, the tuning input and the noise and supply variants, variant by variant;
`study/noise.md` is the specification's noise and DR study.

## Ports (datasheet)

| port | what |
|---|---|
| vdd, vss | 1.5 V rail |
| itune | tuning current in, I_t / 10 (design.toml: tuning.input_ratio); about 0.3 uA of keep-alive from the rail adds to it (DR-6). Hold itune at zero until vdd is up where the rail may exceed 1.5 V: with itune flowing while the rail rises, an npn13G2 on vdd sees nearly the whole rail, which fails the 1.5 V limit on 1.545 V (at ss 85 C, 1.538 V on the schematic and 1.542 V on the extraction, with itune at 60 uA from the start and the rail up in 10 ns; signoff sim at b39fac0, the startup bench's sources changed so) |
| iin | signal current in, at the compressor; its DC bias I_ref = I_t / 2 is internal. The THD figures are for an ideal current source. Capacitance at iin costs THD: 0.5 pF to vss fails thd at ff 85 C with the edge at 50 MHz (-39.48 dB against -40.88 dB without; signoff sim at b39fac0, the capacitor added to the thd bench) |
| iout | open collector: signal plus DC (about 1.05 I_ref), its voltage from the load (benches: vdd) |
| vref | the compressor's and expander's emitter node, fed in at 0.40 V (design.toml: tuning.vref_v); it sinks about 2.3 I_ref. The THD figures are for an ideal 0.40 V source. vref carries the compressor's and the expander's signal currents, so feed it from a source well under 5 ohm up to several times the edge: with 5 ohm in series, thd_100 fails at ss 85 C (-39.50 dB; 2 ohm: -41.23 dB; none: -41.59 dB; signoff sim at b39fac0, the resistor added to the thd100 bench) |
| trim0 to trim6 | the output trim's code, trim6 the most significant bit, each 0 or vdd; one die holds one code |

The output expander sits on a level shift of its own (QSE, 8 units on the last state node),
biased by 0.375 I_t from bias cells plus the trim cell `out_trim`: seven binary-weighted PMOS
bits of I_t / 512 by W/L a step, each a few fingers switched at their gates, with a return
mirror that takes the same current back out of the last state node (DR-1). The output current
follows that bias, so the gain moves by about 0.04 dB a step, from about -2.5 to +2.3 dB about
code 64, where the bias is I_t / 2 by W/L (the narrow steps carry about 13 % more, and the
typical die at tt 27 C takes code 68, run 9fd13ab). A 60 pF capacitor of lv PMOS (50 units of 10 x 10 um, gate on the last
state node) sits across QSE: no signal crosses it, and it shorts the noise of QSE and its bias,
which would reach the output unshaped. The code is found once per die, with the edge tuned to
50 MHz at 27 C, as the gain at 100 kHz nearest 0 dB, and then held at every temperature and
edge: it corrects what does not move with the tuning current (DR-11, DR-15). A die whose 0 dB
lies more than half a step beyond either end of the range cannot be trimmed and fails.

Datasheet tuning range (the tune bench's ends, and the bounds of every search): 4.2 to 60 uA
(0.28 to 4.00 x 15 uA, I_t from 42 to 600 uA).

## Benches (`benches/run.py`, run by signoff)

Each writes plain ngspice decks (title line, the DUT by name, a `.control` block) with
signoff's header and netlist, and prints `name = value`; every bench also prints `vce_max_v`
and `veb_rev_max_v` over every npn13G2 instance the Vce scan (`benches/vcescan.py`) finds in
the netlist it simulates. The searched benches start from `benches/start_itune.csv` (generated
by `benches/make_start.py` from a signoff run) and take one to three AC runs. Every operating
point after a bench's first starts from the one before as nodesets, and every deck but the
noise analysis (which ngspice refuses with it) uses the KLU solver, so that the operating point
takes tens of iterations instead of hundreds. A bench whose first operating point is at a trim
code other than the nominal one (supply, at code 127) solves the nominal code's first and
starts from it, because from nothing the other code's can fail (design review, case 12). The
measurements themselves (edge, mask excursion, harmonics, input bias, state 2's swing) have
their own tests on synthetic data with known answers (`benches/tests/test_measures.py`).

| bench | what it does |
|---|---|
| tune | AC at both ends of the tuning range: fedge_lo_mhz, fedge_hi_mhz |
| ac, ac25, ac100 | the trim first (edge tuned to 50 MHz at 27 C, the code searched on the gain at 100 kHz: trim_code, trim_gain_db), then with that code held a secant search on itune to a 50, 25 or 100 MHz edge at the bench's own temperature (at most 12 AC runs, all inside the datasheet range), then mask_dev_db: the worst excursion outside [-1, 0] dB from 100 kHz to the edge |
| thd | tuned to 50 MHz, trim code 64 (THD, IM3 and Vce do not follow the code); 10 MHz sine of peak I_ref / 2, 250 time steps a period; 2 settling and 8 measured periods, harmonics 2 to 9. I_ref, the quiescent input bias, is read from DC operating points: the current drawn out of iin at which the compressor node has fallen by n Ut ln 100 (the compressor keeps 1 % of its current), over 0.99 |
| twotone | tuned to 50 MHz; 44 and 48 MHz, each of peak I_ref / 4; IM3 at 40 and 52 MHz over one 250 ns common period; state 2's least current over I_ref, state2_min_iref (its quiescent value plus its components at the tones) and state2_least_iref (the current itself) |
| thd25, thd100 | as thd with the edge tuned to 25 and 100 MHz: a 5 and a 20 MHz sine (a fifth of the edge), 250 time steps a period |
| noise | trimmed as ac is, then tuned to 50 MHz; .noise of the output current through a noiseless 1 V/A CCVS, 1 kHz to 100 MHz (twice the edge): dr_db against I_ref / (2 sqrt 2) (I_ref as for thd), inoise_na (the output's integrated noise current) |
| noise25, noise100 | as noise with the edge tuned to 25 and 100 MHz, the noise integrated to 50 and 200 MHz |
| supply | tuned to 50 MHz, no signal, iout on a source of its own, at trim code 127 (the trim's largest current): idd_ma = rail current + itune |
| startup | itune = 0, vdd and vref ramped from 0 in 1 us, itune stepped at 1.5 us, 4 us in all |
| noisepred, noisetran (`study/noise.py`, `make noise-study`, no row) | the specification's study: the noise and DR predicted from .noise at every corner and temperature, split by device group, and the SNDR against amplitude; a transient with explicit noise sources at tt 27 C against the prediction, and the noise rise at full scale (`study/noise.md`) |
| inverter (`benches/inverter.py`, `make inverter`, no row) | the sign inverter with tune_bias's lines and the core's injector and level shift: static and 1 MHz ratio at eight currents over the range, lag at the 25, 50 and 100 MHz edges and what the lead leaves of it, output noise at 10 MHz over the mirrored shot noise |

A search that runs out of its range is held at its end, so a filter that cannot be tuned or
trimmed is judged on the figures it gives there instead of on a crashed run. The edge search
held at a bound of the tuning range, or the trim held at code 0 or 127, prints a `#` line that
names the search and where it was held, and the bench measures there, prints its figures and
exits 0. A failed simulation (an ngspice error, a raw file or vector that is missing) still
exits non-zero, as do a trim whose gain does not rise with the code and an edge search that
does not settle in 12 AC runs. A sweep
with no -1 dB crossing below its top has its edge taken as that top (500 MHz in the ac
benches, so the mask spans the whole sweep). The tune bench prints an edge outside 5 to
500 MHz, or none, as the end of its sweep that fails the row (5000 MHz for edge_low, 0.1 MHz
for edge_high). A held trim leaves the gain off 0 dB, so the noise benches then take the full
scale through that gain. With one QS1 unit's base tied to its emitter, which leaves no signal
path, the ac bench at tt 27 C holds both searches and prints a mask_dev_db of 123 dB
(`benches/tests/test_fault_bench.py`).

## Layout of the core

`make layout` builds `logfilter_core` from synth's dict (`cells/logfilter_core.dict.tcl`,
written with the netlist by one run of `make synth`) with the library's generators, each
array a cell of its own. Synth pairs every diode-connected npn13G2 with the devices its base
drives (QS1 with Q21, QS2 with Q12 and Q32, QC with QIN, QSE with QE, QK with QK1 and QK3),
each pair a one-row palindrome in `hbt_array`, and gives each npn13G2 unit exactly one array
(`synth/tests/test_layout.py`). The bias mirrors are drawn in fingers of their unit cell,
8 um at L 4 um: the kit's lv MOS carry a current per um that moves with W (at the unit's gate
voltage an NMOS finger of 20 um carries 40 % more than 2.5 fingers of 8 um, a PMOS one 8 %
less), and a first layout in 20 um fingers put the untrimmed gain at -7.5 dB on the extracted
core. A node of an odd cell count (se's and n3's 0.375 I_t) draws its last cell as two fingers
of 4 um in a side array.

| part | where | area (um2) |
|---|---|---|
| MIM array: C1 to C3, 162 units of 19.38 um, 58 dummies in one ring, one bottom plate | top, 442.8 x 237.0 um | 104,966 |
| npn13G2 arrays: 11 one-row arrays, 203 units and 22 end dummies, each in its substrate ring | four rows below the MIM, in pairs facing a channel of Metal2 tracks; 3 um below the MIM's box, so its Metal5 plate stays 5.3 um from the nearest TRANS | 17,079 in the arrays; 42,100 for the rows, their channels and jumpers (95.3 x 442.8 um) |
| bias mirrors: 8 arrays, 340 fingers of 8 um (4 of 4 um) and 16 dummies | under the MIM | 24,256 |
| output bypass CSE: 20 fingers of 25 x 10 um | under the MIM | 7,460 |
| lead resistor R2 and switch SW2 | under the MIM, beside the channel | 632 |
| channel: 20 Metal3 tracks and the state nodes' TopMetal2 straps | the left 40 um, under the MIM's buses | inside the boxes above |
| free under the MIM, taken by tune_bias and the sign inverters (below) | under the MIM, right of the channel | about 63,000 |
| the core's box (`logfilter_core.area_um2`) | | 148,540 |
| the block's limit (row `area`) | | 150,000 |

Figures from `make layout` and `signoff run signoff/logfilter.toml` at commit 3596c3f; the
core's box is the same after the lead's rework. Nothing but connecting metal lies over a
TRANS region, and MIM, Metal5 and the top metals keep 4.9 um from every TRANS: the layout
checker's invariant `trans` (DR-17) holds it, with a planted fault
(`tests/faults/mim_near_trans.patch`, the MIM 1 um above the rows, caught as "Metal5 at
3.33 um from TRANS"). tune_bias (with its line capacitors halved) and the sign inverters fit
under and beside the MIM; out_trim does not and sits above the core (`Layout of the block`
below). Narrow dummy MIM units at the array's edge would win about 15,000 um2 and are the
first reserve.

The core passes DRC with the kit's full deck, LVS with pins and sizes and pex (`rc`) in
`signoff run signoff/logfilter.toml`, and the layout checker (`make check-layout`). Magic
extracts 225 npn13G2 (22 of them dummies), 416 MOS (18 dummies), 220 cap_cmim (58 dummies),
3 rppd (2 dummies), 3,432 resistors and 680 capacitors. The benches leave the dummy npn13G2
out of the netlist they simulate (their every terminal lies on one net, and the kit's
self-heating model sends every operating point that holds one to gmin stepping: 19 s against
0.3 s).

The extracted core does not yet work as the schematic does. `benches/exttime.py` runs the ac
and thd benches at tt 27 C on the schematic top cell with its core's subcircuit taken from
the extraction, on the layout of b35b2d5 (before the block's top cell was drawn; the block's
own figures are in `Figures` below):

| bench | schematic | extracted core | CPU time, schematic / extracted |
|---|---|---|---|
| ac | edge 50.0 MHz at 15.5 uA, trim code 68 | edge 38.1 MHz at 60 uA, the range's top (held there) | 6.5 / 56.3 s (7 and 11 steps) |
| thd | -43.0 dB | -40.0 dB, at 60 uA | 11.8 / 86.0 s (3 and 8 steps) |

The wiring of the lead path slows it: between R2 and SW2's drains (q2) 4.7 ohm, between SW2's
sources and C2's plates (p2) 3.1 ohm, and between R2 and the n2 port 6.0 ohm, against R2's
12.9 ohm; with those three nets' resistance left out, the extracted core tunes to 50 MHz at
20.6 uA with a mask of 0.30 dB. C1 and C3 each see 1.3 ohm in series. The lead's rework on
wider Metal4 plates (commit a2c4305) took the three to 4.4, 4.1 and 3.2 ohm;
`doc/design_review.rst` (cases 15 and 20) records it and what weighs more. The extraction gives no resistance to the wires
of an npn13G2 (signoff's note), so the emitter paths inside the arrays, whose Metal4 buses run
up to 290 um, are not in these figures; case 16 holds an estimate of them.

## Layout of the sign inverters

`neg_mirror` and `neg_mirror_k` are drawn by the procs of `cells/neg_mirror.lib.tcl` from the
library's generators, in two rows. The bottom row holds the NMOS pair XN1/XN2 (`mirror`,
two-finger units in one row, BABBBBAB, in a ptap ring) and the cascode XNC (`mirror` in a
ptap ring drawn around it, since its source is dn), placed so that XNC's d3 bus is level
with the pair's gate bus. The pair is one row, not the two of `mirror_inv`, because a second
row joins its buses on Metal4, which a periphery cell leaves to the top cell. The top row
holds the PMOS pair XP1/XP2 (`mirror`, ABBA, in an ntap well ring) and the cascodes
XPC1/XPC2. The mirror generator cannot draw the cascodes, whose sources are dp1 and dp2 while
their bulk is vdd, so they are `mos_unit` fingers in a child cell, DABBAABBAD (DABBAD in
`neg_mirror_k`), in an ntap ring of the cell's own; the layout checker holds their centroid
and end dummies as it does an array's.

Every port is one Metal3 strip at the cell's left edge, at least 4 um tall: vdd and vss
(2 um wide) outermost, vcn and vcp next, in and out innermost (0.8 um). Nothing is drawn on
Metal4 or above, so the top cell can land Via3 on a strip at any height along it and run its
Metal4 over the cell. Sourcing the cell file builds the cell and sets `::cellinfo(CELL)` to
its box and ports (`cells/tests/test_neg_mirror.py` holds these to the 37 x 28 um slot of
each of the three instances).

| cell | box (um) | area (um2) | devices (dummies) | wiring |
|---|---|---|---|---|
| neg_mirror | 32.82 x 24.09 | 792 | 48 (8) | 67.0 fF, 344 resistors |
| neg_mirror_k | 30.30 x 19.47 | 591 | 40 (8) | 44.7 fF, 338 resistors |

The box is Magic's, the area signoff's `area_um2` (the GDS, with its implants, is 0.03 um
larger on each side). Both cells pass drc, lvs (7 devices and 6 ports) and pex in `signoff
run signoff/logfilter.toml --only drc,lvs,pex` at commit c861b1a, and `make check-layout`.
The three instances add 136 devices to the block's extraction, 24 of them dummies, every
finger of the schematic drawn as one device.

## Layout of the output trim

`cells/out_trim.tcl` draws the trim from the library's generators: the return mirror (A and B
of two units of 16 um fingers at L 16 um, ABBA) at the bottom, and one `mirror` array per bit
from bit 2 up (se and nd of two units each, ABBA; bit 6 in two such arrays), one per side for
bits 0 and 1. The switches and the inverters are `mos_unit` fingers in one PMOS and one NMOS
row, every device split in two fingers placed mirror-symmetrically, since the pass switch's
source (vbp) is no supply and `mirror` cannot draw it. A channel of Metal2 trunks runs up
between the two columns of bit arrays and across the return mirror; vdd, which the bits take
their Vsg from, has two 3 um trunks and taps with via arrays on every ring. Every port is a
Metal3 pin on the left edge.

| figure | value |
|---|---|
| box | 206.6 x 87.9 um (18,175 um2) |
| devices (Magic's extraction) | 146: 120 PMOS and 26 NMOS, 26 of them dummies |
| one step on the extracted netlist at tt 27 C | 331.6 nA, bits 1 to 6 within 0.23 % of binary, code 127 0.24 % below the sum of its bits (the vdd wiring) |
| current returned against current taken, extracted | within 0.30 uA at every code (the test allows 0.375 uA) |

Figures from `signoff run signoff/logfilter.toml --only drc,lvs,pex` (drc, lvs and pex pass)
and `logfilter/cells/tests/test_out_trim.py`'s bench on `signoff extract` of the layout at
commit ca48da1. The cell is three times the 66 x 89 um planned for it under the MIM: the
return mirror alone is a row of ten gates 16 um long (168 um, 2,560 um2 of gate with its
dummies), and the bits take 3,750 um2 of gate with theirs.

## Layout of tune_bias

`make layout` builds `tune_bias` from `cells/tune_bias.tcl` in the core's own frame: the top
cell places it with its origin on the core's origin. It fills three places that the core
leaves free and joins them inside the cell, on Metal1 to Metal3 only (the core's Metal4 stubs
and the MIM's Metal5 lie above).

| part | where (core frame, um) | holds |
|---|---|---|
| N, below the MIM | x 384.5 to 432, y 47.5 to 92.3 | the four npn13G2 in one row with shared ties (TRANS up to y 91.4, 8.5 um from the MIM's Metal5), XRN, XRP and XRKC in one rppd string, XRCL, XPA |
| R, under the MIM | x 383 to 432, y 101.5 to 178.4 | the other references and cascodes in ten mirrors, XNL |
| channel | x 432.1 to 441.3, y 47.5 to 238.1 | one Metal2 trunk per net that leaves N or R, the supplies' trunks doubled on Metal3 |
| bundle | x 264.9 to 441.3, y 225.5 to 238.1 | ten Metal3 lines from the trunks to the feeders in B, in the gap between the core's top arrays and the band |
| B, under the MIM | x 40.1 to 304.4, y 240.45 to 328.4 | XRKA (60 segments of 0.5 x 80 um), XCN over XCP (8 fingers of 34 x 18.38 um each), XPSU, the ports' pins |

Every shape keeps 0.5 um from the core's shapes on its own layer. Each port has one Metal3 pin
in B, 6 um tall, at a height of its own, on a Metal2 feeder over the capacitors' right end:

| port | pin x1, y1, x2, y2 (um) |
|---|---|
| vdd | 268.25, 243.9, 270.25, 249.9 |
| itune | 273.6, 250.7, 274.4, 256.7 |
| vbp | 277.6, 257.5, 278.4, 263.5 |
| vref | 279.6, 264.3, 280.4, 270.3 |
| vcl | 283.6, 271.1, 284.4, 277.1 |
| vss | 265.15, 281.5, 267.15, 287.5 |
| vbn | 275.6, 288.5, 276.4, 294.5 |
| vcp | 281.6, 295.5, 282.4, 301.5 |
| vlead | 285.6, 302.5, 286.4, 308.5 |
| vcn | 296.3, 309.5, 297.1, 315.5 |

The cell passes DRC, LVS (25 devices, 10 ports) and pex (2,534 fF and 1,577 resistors of
wiring) in `signoff run signoff/logfilter.toml --only drc,lvs,pex`, and the layout checker.
`signoff extract signoff/logfilter.toml tune_bias` gives 159 devices: 127 of the schematic's
fingers and segments and 32 dummies (two per mirror, two per rppd string). The kit's DRC also
passes on the core and tune_bias placed together at the origin. Between the capacitors'
sources next to the pins and the references in R, the extracted wiring has 24 ohm on vss (XCN
to XNI) and 21 ohm on vdd (XCP to XP1): about 1.6 mV and 1.2 mV at the 66 uA and 55 uA that
the schematic draws at tt 27 C with itune at 15 uA (its operating point in ngspice).

## Layout of the block

`make layout` builds the top cell `logfilter` from `cells/logfilter.tcl`, which builds the core
and the four periphery cells again in its own Magic run and places them:

| instance | cell | where (um) |
|---|---|---|
| Xcore | logfilter_core | at the origin, 442.8 x 335.4 |
| Xtune | tune_bias | in the core's frame, in its free places (above) |
| XN1, XN2, XN3 | neg_mirror, neg_mirror, neg_mirror_k | a column at the band's right end, x 407 to 440, y 242 to 314 |
| XT | out_trim | above the core, x 39.2 to 245.8, y 337.3 to 425.3 |

Every periphery pin reaches its net on a Metal4 wire of its own height, over the cells in
between: to the core's channel track of its net (the tracks that out_trim needs run on above
the core), to one of two Metal3 spines left of the inverter column (vcp and vcn), or to the
block's left side (itune and trim0 to trim6, labelled there). The heights are given in the
order of the pins' tops, each the lowest free one in its pin. vdd, vss, iin, iout and vref are
labelled at the channel's bottom end.

The block is 442.8 x 425.4 um, 188,353 um2 (signoff's `logfilter.area_um2`), against the
150,000 um2 of row `area`: out_trim does not fit under the MIM (design review, case 18). Its
extraction holds 1,305 devices (229 npn13G2, 764 lv and 10 hv MOS, 220 cap_cmim, 82 rppd),
9,676 resistors and 5,349 capacitors (`signoff extract signoff/logfilter.toml logfilter`).
The block passes drc, lvs and pex in `signoff run signoff/logfilter.toml -D
top=build/gds/logfilter.gds --only drc,lvs,pex`, which CI runs. The layout checker runs on
each of its cells; on the top cell itself it would take the arrays two levels down as one
group, so it leaves it out (`signoff/pending`).

## Figures

This table is the filter's datasheet until `datasheet.md` exists, and other documents point
here. The schematic columns come from `signoff run signoff/logfilter.toml` at commit 6b6e208
(the mask over mismatch from run 4534004), in which every row is judged on the schematic: CI
judges them there, because every row on the block's extraction would take about 1,400
CPU-minutes (design review, case 19). Worst is over tt, ss, ff, sf and fs at -40, 27 and 85 C,
and the mask also over 40 mismatch samples at tt at each temperature. The extracted column is
`signoff sim signoff/logfilter.toml BENCH -D top=build/gds/logfilter.gds --corner tt --at
temp=27 --samples 0` for every bench at commit 6b6e208, the only corner run on the extraction
for every row; later commits moved the lead 0.5 um down, the periphery 0.03 um and the lead's
vss line 0.02 um up (design review, case 25), with the same wiring, and only thd25 was
simulated on their extraction (b39fac0, at tt 27 C with the same figure as before, and at
ff 85 C: row thd_25; again at tt 27 C after case 25's move, the same -42.96 dB). The schematic
figures are the same in the CI run of the last commit.
There the 50 and 100 MHz searches ran out at the range's top (60 uA, edge 39.1 MHz), so the
rows at those edges were measured at a filter that does not reach them (marked held); case 20
of the design review traces the sag to the wiring's resistance, most of it the supplies'.
Every die is trimmed as the benches above describe. `study/core.md` compares this design with
the ones before it.

| row | limit | schematic, tt 27 C | schematic, worst | where | extracted, tt 27 C | state |
|---|---|---|---|---|---|---|
| edge_low | at most 25 MHz | 15.6 | 21.8 | ff -40 C | 12.3 | met on both |
| edge_high | at least 100 MHz | 147.3 | 104.6 | ss 85 C | 39.4 | missed on the extraction |
| mask | at most 0.5 dB | 0.02 (trim code 68) | 0.866 | tt 27 C, sample 12 (12 of 120 samples out) | 0.07 (held), samples not run | missed |
| mask_25 | at most 0.5 dB | 0.07 | 0.25 | ff 85 C | 1.16 | missed on the extraction |
| mask_100 | at most 0.5 dB | 0.11 | 0.37 | sf 85 C | 0.07 (held) | met on the schematic |
| thd | at most -40 dB | -42.7 | -40.9 | ff 85 C | -36.6 (held) | missed on the extraction |
| thd_25 | at most -40 dB | -40.8 | -40.1 | ff 85 C | -43.0 | met on the schematic, 0.09 dB inside at ff 85 C; on the extraction run at tt 27 C and ff 85 C only (-41.5 dB at ff 85 C, run b39fac0) |
| thd_100 | at most -40 dB | -43.5 | -41.6 | ss 85 C | -38.8 (held) | missed on the extraction |
| dr | at least 45 dB | 43.0 | 41.8 | ff -40 C (15 of 15 short) | 47.0 (held) | missed (out of reach within the supply, `study/core.md`) |
| dr_25 | at least 45 dB | 42.1 | 41.4 | ff -40 C (15 of 15 short) | 42.2 | missed (the same) |
| dr_100 | at least 45 dB | 44.2 | 42.7 | ff -40 C (12 of 15 short) | 46.1 (held) | missed (the same) |
| idd | at most 3 mA | 1.83 | 2.47 | ss 85 C, trim code 127 | 6.03 (held) | missed on the extraction |
| area | at most 150000 um2 | | | | 188,353 (the layout itself) | missed (case 18) |
| vce_tune, vce_ac, vce_ac25, vce_ac100, vce_thd, vce_thd25, vce_thd100, vce_noise, vce_noise25, vce_noise100, vce_supply | at most 1.5 V | 1.12 to 1.14 | 1.15 | sf 85 C | 1.12 to 1.13 | met on both |
| vce_startup | at most 1.5 V | 1.391 | 1.412 | ss 85 C | 1.389 | met on both, with itune held at zero until the rail is up |
| vebr_startup | at most 1.0 V | 0.26 | 0.28 | ss 27 C | 0.24 | met on both |
| model_edge | at most 2 % | no model | | | | open |
| im3_46mhz (project) | at most -40 dB | -38.8 | -35.2 | ff 85 C (12 of 15 over) | -49.3 (held) | missed |
| vce_startup_rail (project) | at most 1.5 V | | 1.472 | ss 85 C, 1.575 V | 1.444 | met on both, with itune held at zero until the rail is up |
| mask_rail (stretch) | at most 0.5 dB | 0.00 and 0.04 (1.425 and 1.575 V) | 0.11 | ff -40 C, 1.575 V | 1.65 at 1.425 V, 0.07 at 1.575 V (held) | met on the schematic |
| vce_rail (stretch) | at most 1.5 V | 1.193 (1.575 V) | 1.197 | ff 85 C, 1.575 V | 1.195 | met on both |

Since the last schematic pass (run c103c4d) the line capacitors were halved and the trim and
the inverters redrawn for the layout; at the schematic's worst points edge_high moved from
105.5 to 104.6 MHz, mask_100 from 0.33 to 0.37 dB, thd from -41.1 to -40.9 dB and vce_startup_rail
from 1.460 to 1.472 V, each within its margin. On the extraction every row that moved past its
margin moved with the sag of case 20: the edge at the range's top, and with it every row that
the 50 and 100 MHz searches set up.

The two-tone bench also prints state 2's least current over I_ref (case 3 below): 0.30 I_ref
or more at every corner point, 0.301 at ff 85 C.

Over the 40 mismatch samples (run 4534004) the mask misses in 5, 5 and 2 samples at -40, 27
and 85 C (worst 0.818, 0.866 and 0.830 dB), each by its passband peak. The samples are new dies
again, since the trim and the inverters were redrawn and ngspice draws mismatch in the
netlist's order (run 3596c3f: 14 of 120, 0.951 dB). In two samples at -40 C (3 and 18) the edge
search found no edge within its tolerance in twelve steps and held at the nearest run (59.7
and 50.2 MHz, masks 0.36 and 0.31 dB). `make mc` over 200 samples at tt 27 C (tree of f5cd4d8,
the design of 9fd13ab): untrimmed gain sigma 0.72 dB, codes 23 to 111, no sample untrimmable,
15 of 200 outside the mask, 1.01 dB worst.

On 1.425 V at ss -40 C the PMOS sources keep 0.23 V across them (the shifted nodes, the input
and the output level shift against the rail, in the ac bench's operating point), and the
trimmed mask there is 0.00 dB.

On the schematic, both ends of the tuning range, the supply, THD at every edge, the mask at
25 and 100 MHz and the mask on the 1.425 and 1.575 V rails are met. DR is 3.2 dB short at
ff -40 C and short at most points, out of reach within the supply; the mask over mismatch
misses in 12 samples of 120 by up to 0.37 dB; IM3 misses by up to 4.8 dB. `study/core.md`
lists what is left. On the extraction the block does not reach a 50 MHz edge at tt 27 C
(design review, case 20), which comes before every other row.

Checks by a second route, made on the design before the redesign (run 4ab8209): Vce at the
typical operating point, 1.185 V from the scan, is the rail (1.5 V) less state node 3 (0.315 V in the same operating point): the
injector Q32's collector is on vdd and its emitter on that node. THD with a 0.1 ns step and
3 settling periods gave -39.505 dB, with 0.2 ns and 2 periods -39.506 dB (tt 27 C, both at
the earlier full scale taken from the output's DC). The input bias the benches read, 53.7 uA
at tt 27 C and itune = 204.4 uA, against I_ref = (itune + keep-alive) / 4 = 52.4 uA from the
circuit's own ratios (keep-alive about 5 uA).

Rules that the second review (`doc/design_review.rst`) adds to the design:

- **State 2's bias (case 3).** In the 3rd-order 1 dB leapfrog, state 2's gain from the input
  peaks at 2.08 near 0.93 of the edge, so a full-scale input (peak Iref/2) could swing it by
  1.04 Iref. Synth sets state 2's quiescent current to 1.2 Iref with constant terms (a
  constant node biased at 0.2 Iref and one injector into states 1 and 3 each, the one into
  state 3 sign-inverted); the supply budget counts them. Row `im3_46mhz` (project row in
  `signoff/logfilter.toml`): two tones at 44 and 48 MHz, together peaking at Iref/2, edge at
  50 MHz, IM3 at most -40 dB. The two-tone bench prints state 2's least current over Iref
  (`state2_min_iref`, the quiescent value plus the state's components at the two tones): the
  tones swing it by about 0.86 Iref, so it stays above zero even without the offset, and the
  offset is set by IM3 against THD (`study/core.md`).
- **Start-up on the highest rail (case 4).** The startup bench runs on the 1.5 V bench rail
  and on 1.575 V (row `vce_startup_rail`), against the same 1.5 V limit, so a dead or weak
  keep-alive fails; a planted fault removes the keep-alive and must fail that row.
  Both rows hold itune at zero while the rail rises, as a user must where the rail may exceed
  1.5 V (ports table, itune).
