# atrium-tiles

A layout-primitive library for IHP SG13G2, written in Magic Tcl, and two blocks drawn with it
that prove it: a class-A log-domain Chebyshev low-pass on npn13G2 (`logfilter/`) and the
capless LDO that feeds it (`ldo/`). The library (`tiles/`) draws the npn13G2 unit from its own
description (proved equal to the kit's PCell by XOR), common-centroid arrays of it with end
dummies and one shared substrate ring, MOS mirrors (lv NMOS, lv PMOS, hv PMOS) in common
centroid with end dummies, cap_cmim unit arrays, interdigitated rppd strings, and substrate
and n-well guard rings.

## Commands

On a fresh machine you need only the first two. Each installs what it uses and the machine may
lack (Debian's tcl, patch and rsync when run as root, and numpy, scipy and pytest from PyPI),
so no set-up comes before them.

| command | what it does |
|---|---|
| `make` | the main job: builds every layout into `build/`, runs the synthesis and every sign-off |
| `make check` | the test command: the own tests, the XOR against the kit, the layout checker, every sign-off and the noise study |
| `make deps` | only the installs above |
| `make layout` | only the layouts (`build/gds/CELL.gds`, `build/mag/CELL.mag`) |
| `make xor` | the library's npn13G2 unit against the kit's SG13_dev PCell, Nx = 1, 2, 4, 8, 10 |
| `make check-layout` | the layout checker on every built cell: labels, centroids and dummies (per child array in a composite cell), substrate and well rings, nothing but connecting metal over TRANS and MIM and the top metals 4.9 um from it |
| `make synth` | the filter's synthesis: its netlists, layout sizes and xschem views |
| `make signoff-tiles` | `signoff run signoff/tiles.toml` (likewise `signoff-logfilter`, `signoff-ldo`) |
| `make signoff-extracted` | every filter row on the block's extracted netlist, outside CI (about 1,400 CPU-minutes) |
| `make mc` | the filter's ac bench over 200 mismatch samples at tt 27 C, outside CI: the DC gain's mean, sigma, least and greatest value, and the count outside the mask |
| `make noise-study` | the filter's noise and DR prediction from .noise at every corner and temperature, and the transient at tt 27 C that checks it (`logfilter/study/noise.md`); part of `make check` |
| `make crossings` | the filter's ac bench at the crossings of the specification's ranges (slow and cold, fast and hot on the lowest rail, passives against transistors), outside CI |
| `make inverter` | the filter's sign inverter alone, at tt, ss and ff and -40, 27 and 85 C, outside CI: ratio over the tuning range, lag at the edge, noise |

On this machine kind with 8 cores, `make check` on a fresh clone takes 18 to 25 minutes and 65
to 104 CPU-minutes (the same work, on a machine whose load varies), so expect up to about 55
minutes on 2 cores. Most of it is the filter's sign-off, which
`make` runs too, and the noise study. `make mc` takes about 6 minutes
on 8 cores (36 CPU-minutes). The step-by-step times are in `doc/ci-budget.md`.

`.ci/run` installs what is missing, runs `make check` and prints `signoff/pending`.

## Tools the project needs

Magic (layout, extraction), KLayout (XOR, the kit's DRC deck), ngspice (benches), netgen
(LVS), xschem (schematics and symbols), OpenVAF (behavioural models), tclsh with tcltest, and
`signoff`, the sign-off command of this machine. The kit is `ihp-sg13g2` under `$PDK_ROOT`.

## Sign-off

`signoff run signoff/NAME.toml` judges each deliverable against its locked specification
(`signoff/NAME.limits.toml`). Only a last line of **SIGNOFF PASS** is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list, `signoff/pending`, which names every
row, cell, view and fault not met or not built yet, each with its figure or reason and the run
that gave it.

The specification is kept outside the clone, in `../shared`, beside the plan
(`architecture.md`), its design review (`design-review.md`) and the references the documents
cite. `../shared/lock` holds the locked specification, of which `signoff/*.limits.toml` and
`signoff/pending` are copies. You never edit the locked copies except as the lock allows: the
pending list may drop or narrow rows and add `tool:` rows. `signoff lock`, and every `signoff
run`, compares them with `../shared/lock`.

| configuration | deliverable | state |
|---|---|---|
| `signoff/tiles.toml` | the library's showcase cells | HBT unit, pair, quad and 1:8, both rings, the lv NMOS, lv PMOS and hv PMOS mirrors, the inverter's NMOS pair, a cap_cmim array and an rppd string built, drc, lvs and pex clean, every row met, the planted faults caught: SIGNOFF PASS (figures in `tiles/README.md`) |
| `signoff/logfilter.toml` | the log-domain filter | synthesis with even MIM unit counts, transistor-level schematic with whole-unit 3:1 sign inverters, the tuning input at I_t / 10, xschem views, benches (THD and DR also at the 25 and 100 MHz edges) and the Vce scan; every row measured on the schematic over corners: supply, tuning range, THD at every edge and the mask at 25 and 100 MHz met, DR missed and out of reach within the supply, the mask over mismatch and IM3 missed (figures table in `logfilter/README.md`); the whole block drawn (core, tune_bias, out_trim, the sign inverters, top cell), drc, lvs and pex clean (`-D top=build/gds/logfilter.gds`, run in CI) and the layout checker passing on its cells; its area over the limit and its extraction not yet working as the schematic does and too slow to sign off in CI (`logfilter/README.md`, design review cases 18 to 20) |
| `signoff/ldo.toml` | the LDO | not built yet |

## Layout

```
tiles/lib/      generators (Magic Tcl): common (rules, helpers), gds (GDSII writer), ring, hbt, mos, mim, rppd
tiles/cells/    showcase cells: CELL.tcl (a dict and one call) + CELL.spice (schematic)
tiles/benches/  ngspice decks of the tiles rows (quad, ratio)
tiles/check/    the layout checker (Magic Tcl): labels, centroids, dummies, rings, TRANS
tiles/xor/      KLayout Python: the library's npn13G2 unit against the kit's PCell
tiles/tests/    tcltest cases of the generators and the checker, XOR and checker tests, the composite case
tests/faults/   planted faults (patches) that signoff or a test plants in a copy, the XOR's included
tests/cases/    test inputs the project writes itself (checker, Vce scan, synthesis)
signoff/        configurations, locked limits, pending
doc/            design_review.rst (every review finding and what covers it), ci-budget.md
logfilter/      synth/ (ladder to netlist), cells/ (SPICE and xschem views), benches/, study/
ldo/            the regulator: its description so far; nothing built yet
```
