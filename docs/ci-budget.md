# CI budget

`.ci/run` must finish within 120 minutes on 2 cores (target 60). Measured wall times on this
machine (8 cores; on 2 cores expect up to four times as long for the parallel parts), from
`time make check` on an empty `build/`, at commit f515ea4 (the one that adds the layout checker):

| step | runs | seconds |
|---|---|---|
| layouts (5 cells, Magic) and units (tclsh) | 5 Magic runs | 3 |
| own tests: `tiles/tests/all.tcl` (26), `check.tcl` (35), `xor_test.sh` (4), `check_test.sh` (4) | 4 KLayout, 5 Magic runs | 8 |
| synthesis tests: `logfilter/synth/tests` (30 pytest cases) | 7 ngspice runs, ideal devices | 5 |
| `make xor` (Nx = 1, 2, 4, 8, 10) | 1 KLayout run | 2 |
| `make check-layout` (5 cells) | 5 Magic runs | 3 |
| `signoff run signoff/tiles.toml` | drc 5, lvs 5, pex 5; spec: 2 benches x 3 corners x 3 temperatures = 18 ngspice runs; faults: 8 plants, each a copy and one `make` | 25 (faults 11) |
| `signoff run signoff/logfilter.toml` | no bench yet; faults: 1 plant (synth tests) | 8 |
| `signoff run signoff/ldo.toml` | nothing built: no run | 1 |
| whole `make check` | | 44 |

The filter's benches will dominate (plan §7: about 210 s per simulated microsecond for 832
npn13G2 units in one thread); each issue that adds runs adds its row here.
