# CI budget

`.ci/run` must end within 60 minutes, the specification's limit, also on a 2-core machine.
To leave room for extraction and the LDO, the whole run is kept under about 100 CPU-minutes.
Each issue that adds runs adds its row here.

The last fresh-clone run was `.ci/run` on commit 7242262 with an empty HOME and no other
environment, on this machine kind with 8 cores and nothing else running. It took 1131 s of
wall time for `make check` and 78 CPU-minutes in all (user and system time of the whole run).
It holds the block's layout: its build, the layout checker on four more cells, the partial
sign-off of the top cell (drc, lvs and pex) and two more layout faults. On 2 cores that is
about 40 minutes of parallel work plus the noise study's two transients on one core, about 46
minutes against the 60 allowed. A fresh-clone run of b3928e3, with other simulations of this
session beside it, took 1500 s and 104 CPU-minutes; earlier runs of one design also differed by
up to 40 % (c103c4d 65, d2fe267 88 and e3cd1de 104 CPU-minutes, with identical figures), so
the count follows the machine's other load as much as the work.

| step | runs | wall time on 8 cores | measured at |
|---|---|---|---|
| layouts (12 cells, Magic) and units (tclsh) | 12 Magic runs | not timed apart (5 cells: 3 s at f515ea4) | |
| own tests: `tiles/tests/all.tcl` (66), `check.tcl` (56), `xor_test.sh` (4), `check_test.sh` (4) | 4 KLayout, 5 Magic runs | not timed apart (8 s at f515ea4) | |
| synthesis, bench and cell, and study tests (118, 107 and 23 pytest cases) | ngspice runs with ideal devices, an RC pole, the out_trim cell in the kit's models, xschem netlists | 34.2, 2.5 and 1.6 s (pytest's own count; synth's capacitor refit doubled its share) | f83dadd |
| `make xor` (Nx = 1, 2, 4, 8, 10) | 1 KLayout run | 2 s | f515ea4 |
| `make check-layout` (12 cells) | 12 Magic runs | not timed apart | |
| `signoff run signoff/tiles.toml` | drc, lvs and pex of 12 cells, 39 ngspice runs, 10 planted faults | drc 11 s, lvs 3 s, pex 5 s, spec 8 s, faults 51 s (signoff's own count) | 974b40e |
| `signoff run signoff/logfilter.toml` | 13 benches over 5 corners and 3 temperatures, the mask over 40 samples at each temperature, the rail rows at 1.425 and 1.575 V: about 320 bench runs of 1 to 10 ngspice decks each, 5 planted faults | spec 571 s, faults 98 s (signoff's own count) | f83dadd |
| `signoff run signoff/ldo.toml` | nothing built, no run | 0 s | 974b40e |
| `make noise-study` | the prediction at 15 corner points (the trim and 5 decks each), 2 transients of 9 us with noise sources on 207 npn13G2 and 94 MOS at tt 27 C | 445 s and 10.6 CPU-minutes (`time make noise-study`, with other runs on the machine); the transients take about 6 minutes on one core | 1de437d |

The filter's sign-off takes most of the time. Estimated from the bench times below, the
benches added for the ends of the tuning range (thd25, thd100, noise25, noise100, 60 runs)
cost about 12 CPU-minutes; the noise study's 9.3 are measured. Single-thread wall times of one run of
each bench at tt 27 C on the schematic (224 npn13G2 units, `signoff sim` at commit 25bd951):
ac 11 s, supply 4 s, noise 6 s, thd 17 s, twotone 12 s, startup 9 s. The ac bench runs 165 times (120 of them for the mask's
samples), so the mask's samples alone cost about 22 CPU-minutes.

The sign inverter's redesign (commit 49779a4) adds no run to CI, but its searches take more
steps until `start_itune.csv` is regenerated, and its cells are larger: `signoff run
signoff/logfilter.toml` at 49779a4 took 486 s on 8 cores and 63 CPU-minutes (the mask's
samples included) with the old starting currents. Whole-run CPU time stays near the 75
CPU-minutes above, well under the 100 allowed.

`make mc` (the ac bench with the trim over 200 samples at tt 27 C) is kept out of CI. On the
tree of 5194aff it took 360 s on 8 cores and 36 CPU-minutes, with other work on the machine. `make crossings` took 61 s on 8
cores and 3.6 CPU-minutes. `make inverter` (9 runs of the inverter bench) is also kept out of
CI: 31 s on 8 cores, 2 CPU-minutes, at 49779a4.

## The core's extraction

The core's layout (commit 3596c3f onward) adds to CI its build (one Magic run, about 10 s),
the layout checker on it (about 10 s), drc, lvs and pex in the filter's sign-off (16, 9 and
111 s, signoff's own count) and two planted faults, `be_short_lvs` (a layout build and lvs,
about 10 s) and `mim_near_trans` (a build and the layout checker, about 25 s). `signoff run
signoff/logfilter.toml` at 3596c3f took 663 s on 8 cores and 69 CPU-minutes in all.

The fresh-clone `.ci/run` of b35b2d5 passed in 2402 s and 109 CPU-minutes. It held one
more entry, `be_short_mask` (the base-emitter short on the mask row), whose 45 runs ran on
one core for 22 minutes, each holding its searches at the range's end, and which could catch
nothing (the mask row fails on the clean design, and signoff simulates the top cell's
schematic). The entry waits in `signoff/pending` for the top cell's layout; without it the
run is about 18 minutes and 87 CPU-minutes.

The rows are still judged on the schematic, since the top cell is not drawn. What they will
cost once it is, measured by `logfilter/benches/exttime.py` (the schematic top cell with its
core's subcircuit from `signoff extract`, at tt 27 C, one thread):

| bench | schematic | extracted core | ratio per AC or transient step |
|---|---|---|---|
| ac | 6.5 CPU-s, 7 steps | 56.3 CPU-s, 11 steps | 5.5 |
| thd | 11.8 CPU-s, 3 steps | 86.0 CPU-s, 8 steps | 2.7 |

The extracted core holds 864 devices (225 npn13G2, 416 MOS, 220 cap_cmim, 3 rppd; 100 of
them dummies), 3,432 resistors and 680 capacitors; the benches leave its 22 dummy npn13G2
out, without which an operating point took 19 s instead of 0.3 s (design review, case 14).
The extracted core still runs more steps, since its edge search ends at the tuning range's top
(case 15), and its periphery is still the schematic's. At about 4 times the schematic's cost
per step, the filter's 69 CPU-minutes become about 280, and with the periphery's devices more:
far over the budget of about 100. The layout issue that draws the periphery must bring the
count down (the bias mirrors' 344 fingers of 8 um are set by the kit's W dependence, case 13,
so the cut must come from the reference cells' finger, the trim and the line capacitors) and
cut search steps and transient lengths by count, never corners, temperatures or samples.

## The block's layout

The block's top cell (commit 6233a13 onward) adds to CI its build (one Magic run that builds
the core and the periphery again, about 12 s), the layout checker on the four periphery cells,
and a second signoff run, `signoff run signoff/logfilter.toml -D top=build/gds/logfilter.gds
--only drc,lvs,pex`: drc 41 s, lvs 14 s and pex 136 s on 8 cores (signoff's own count), about
6 CPU-minutes. The rows stay on the schematic in CI.

The block's extracted netlist holds 1,305 devices, 9,676 resistors and 5,349 capacitors. One
ac step (an operating point and the sweep) takes about 30 s of one core at tt 27 C, against
about 1.5 s on the schematic, so every row on it would cost about 1,400 CPU-minutes, fourteen
times the budget of the whole of CI. Most of that is the supplies' resistor meshes: the tune
bench takes 185 CPU-s on the extraction and 33 with vdd's and vss's resistors merged, and the
core's ac bench, on the core's extraction without its wires' resistance, 26 CPU-s with every MOS
finger apart and 13 with parallel fingers merged
(design review, cases 19 and 20). `make signoff-extracted` runs every row on the extraction,
outside CI; cutting search steps and transient lengths by count cannot win back a factor of
fourteen, so the cut has to come from the layout (fewer fingers, fewer mesh nodes).
