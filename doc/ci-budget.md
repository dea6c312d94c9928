# CI budget

`.ci/run` must end within 60 minutes, the specification's limit, also on a 2-core machine.
To leave room for extraction and the LDO, the whole run is kept under about 100 CPU-minutes.
Each issue that adds runs adds its row here.

The last fresh-clone run was `.ci/run` on commit 4eb781e with an empty HOME, on this machine
kind with 8 cores and nothing else running. It took 1311 s of wall time and 5914 CPU-seconds
(99 CPU-minutes, user and system time of the whole run). That is at the 100 CPU-minutes kept
as the limit: on 2 cores it is about 50 minutes of parallel work plus the noise study's two
transients, which run on one core, so near 55 minutes against the 60 allowed. Anything that
CI gains from here on (extraction, the LDO) needs savings elsewhere first.

| step | runs | wall time on 8 cores | measured at |
|---|---|---|---|
| layouts (12 cells, Magic) and units (tclsh) | 12 Magic runs | not timed apart (5 cells: 3 s at f515ea4) | |
| own tests: `tiles/tests/all.tcl` (66), `check.tcl` (56), `xor_test.sh` (4), `check_test.sh` (4) | 4 KLayout, 5 Magic runs | not timed apart (8 s at f515ea4) | |
| synthesis, bench and study tests (63, 61 and 17 pytest cases) | ngspice runs with ideal devices, an RC pole, xschem netlists | 4.5, 0.9 and 1.5 s (pytest's own count) | 4eb781e |
| `make xor` (Nx = 1, 2, 4, 8, 10) | 1 KLayout run | 2 s | f515ea4 |
| `make check-layout` (12 cells) | 12 Magic runs | not timed apart | |
| `signoff run signoff/tiles.toml` | drc, lvs and pex of 12 cells, 39 ngspice runs, 10 planted faults | drc 8 s, lvs 2 s, pex 3 s, spec 4 s, faults 43 s (signoff's own count) | 4eb781e |
| `signoff run signoff/logfilter.toml` | 13 benches over 5 corners and 3 temperatures, the mask over 40 samples at each temperature, the rail rows at 1.425 and 1.575 V: about 320 bench runs of 1 to 7 ngspice decks each, 4 planted faults | spec 614 s, faults 75 s (signoff's own count) | 4eb781e |
| `signoff run signoff/ldo.toml` | nothing built, no run | 0 s | 4eb781e |
| `make noise-study` | the prediction at 15 corner points (5 decks each), 2 transients of 9 us with 457 noise sources at tt 27 C | 329 s and 9.3 CPU-minutes, measured alone (`time make noise-study`); the transients take about 5 minutes on one core | 05f048f |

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

`make mc` (the ac bench over 200 samples at tt 27 C) is kept out of CI. At commit 8f37293 it
took 3.7 minutes on 8 cores and 28 CPU-minutes. `make inverter` (9 runs of the inverter bench)
is also kept out of CI: 31 s on 8 cores, 2 CPU-minutes.
