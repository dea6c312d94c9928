# CI budget

`.ci/run` must end within 60 minutes, the specification's limit, also on a 2-core machine.
To leave room for extraction and the LDO, the whole run is kept under about 100 CPU-minutes.
Each issue that adds runs adds its row here.

The last fresh-clone run was `.ci/run` on commit 8f37293 with an empty HOME, on this machine
kind with 8 cores. It took 660 s of wall time and 4506 CPU-seconds (75 CPU-minutes, user and
system time of the whole run), which is about 38 minutes on 2 cores. It includes the mask over
40 mismatch samples at each temperature.

| step | runs | wall time on 8 cores | measured at |
|---|---|---|---|
| layouts (5 cells, Magic) and units (tclsh) | 5 Magic runs | 3 s | f515ea4 |
| own tests: `tiles/tests/all.tcl` (26), `check.tcl` (36), `xor_test.sh` (4), `check_test.sh` (4) | 4 KLayout, 5 Magic runs | 8 s | f515ea4 |
| synthesis tests (30 pytest cases) | 7 ngspice runs, ideal devices | 4 s | 8f37293 |
| bench and view tests (39 pytest cases) | xschem netlists | 1 s | 8f37293 |
| `make xor` (Nx = 1, 2, 4, 8, 10) | 1 KLayout run | 2 s | f515ea4 |
| `make check-layout` (5 cells) | 5 Magic runs | 3 s | f515ea4 |
| `signoff run signoff/tiles.toml` | drc, lvs and pex of 5 cells, 18 ngspice runs, 8 planted faults | 25 s | 8f37293 |
| `signoff run signoff/logfilter.toml` | 9 benches over 5 corners and 3 temperatures, the mask over 40 samples at each temperature, the rail rows at 1.425 and 1.575 V: about 260 bench runs of 1 to 6 ngspice decks each, 2 planted faults | 610 s | 8f37293 |
| `signoff run signoff/ldo.toml` | nothing built, no run | 1 s | 8f37293 |

The filter's sign-off takes nearly all of the time. Single-thread wall times of one run of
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
