# CI budget

`.ci/run` must finish within 120 minutes on 2 cores (target 60). Measured wall times on this
machine (8 cores; on 2 cores expect up to four times as long for the parallel parts), from
`time make check` on an empty `build/`, at commit f515ea4 (the one that adds the layout checker), and the filter's sign-off at 25bd951:

| step | runs | seconds |
|---|---|---|
| layouts (5 cells, Magic) and units (tclsh) | 5 Magic runs | 3 |
| own tests: `tiles/tests/all.tcl` (26), `check.tcl` (35), `xor_test.sh` (4), `check_test.sh` (4) | 4 KLayout, 5 Magic runs | 8 |
| synthesis tests: `logfilter/synth/tests` (30 pytest cases) | 7 ngspice runs, ideal devices | 5 |
| `make xor` (Nx = 1, 2, 4, 8, 10) | 1 KLayout run | 2 |
| `make check-layout` (5 cells) | 5 Magic runs | 3 |
| `signoff run signoff/tiles.toml` | drc 5, lvs 5, pex 5; spec: 2 benches x 3 corners x 3 temperatures = 18 ngspice runs; faults: 8 plants, each a copy and one `make` | 25 (faults 11) |
| `signoff run signoff/logfilter.toml` (commit 25bd951, schematic) | 9 benches over 5 corners x 3 temperatures, the mask over 30 mismatch samples at tt, rail rows at 1.425 and 1.575 V: about 200 runs of 1 to 6 ngspice decks each; faults: 2 plants | 419 wall, 3175 CPU |
| `signoff run signoff/ldo.toml` | nothing built: no run | 1 |
| whole `make check` | | about 480 |

The filter's sign-off dominates: 3175 CPU seconds, so about 27 minutes on 2 cores; the rest
adds about 3 minutes there. Wall time of `signoff sim signoff/logfilter.toml BENCH --schematic
--corner tt --at temp=27 --samples 0` (224 npn13G2 units; each ngspice run one thread; a
bench with rail rows runs its rails side by side): ac 11 s, supply 4 s, noise 6 s, thd 17 s,
twotone 12 s, startup 9 s. Each issue that adds runs adds its row here.
