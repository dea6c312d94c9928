# Design-review findings and what covers them

The findings DR-1 to DR-10 of the plan's design review, each with the test or run that covers
it, or the build step that will. "Open" means no test covers it yet; the rows it bears on stand
in `signoff/pending`. The second review's cases are in `doc/design_review.rst`.

| id | finding (short) | covered by | state |
|---|---|---|---|
| DR-1 | level-shift current flows into the state capacitor | `logfilter/synth`: every level shift's bias is sunk from its state node by the same mirror; `test_netlist_against_ideal_response` (ngspice, ideal devices, sinks included: 0.05 dB to 100 MHz) and `test_without_shift_sinks_peaks_as_dr1_predicts` (sinks removed at quarter current: poles -0.060 +- j0.947, +12.7 dB, model and ngspice agree to 0.1 dB) | covered at schematic level (ideal devices) |
| DR-2 | ratio_offset measured the device's ideality, not the wiring | `tiles/benches/ratio.sp`: the cell against the same nine kit devices wired ideally, at tt, ss, ff and -40, 27, 85 C in `signoff run signoff/tiles.toml`. The ideality cancels (figure 7e-7 uV). signoff's netlist carries no wire resistance for npn13G2 cells, so the wiring part stands on the hand calculation in `tiles/README.md` (`tool:` row tiles:pex:hbt_ratio8) | covered, with a tool gap |
| DR-3 | sizing and tuning range worked at 27 C typical | `logfilter/study/sizing.md` §1-2: DR at ff -40 C and supply at ss 85 C for X = 125 to 200 uA, k_n = 19.1 and m = 14.5 to 14.9 measured; no X meets both; the tune bench's edges at every corner (`logfilter/README.md`) | measured; rows open |
| DR-4 | mismatch of 64-unit arrays leaves the mask | the mask row over 30 samples per temperature (`signoff run signoff/logfilter.toml`); `logfilter/study/sizing.md` §5: DC-gain sigma 0.55 dB at tt 27 C against the 0.17 dB budget | measured; row open |
| DR-5 | parasitic pole on the level-shift nodes | `logfilter/synth`: the pole model against ngspice with the capacitance drawn (0.1 dB at the edge); pre-distortion and its corner test (`test_ladder.py`); `logfilter/study/sizing.md` §4: 8.1 fF per unit measured on the kit devices, the pole at 79 x the edge, synth's model within 20 %, 0.34 to 0.42 dB of peaking, so pre-distortion stays off | covered at schematic level |
| DR-6 | Vce reaches the limit before the tuning current flows | keep-alive: an rppd from vdd adds about 5 uA to itune (`logfilter/cells/tune_bias.spice`), so every node is biased with itune = 0; the startup bench (rail 0 to vdd in 1 us, itune stepped after) gives 1.487 V at tt 27 C but 1.500 V at ss -40 C, and the project row vce_startup_rail gives 1.575 V there on a 1.575 V rail: the keep-alive biases the nodes but does not charge the state capacitors during the ramp (`logfilter/README.md`) | open, measured |
| DR-7 | planted faults that cannot fail the item they name | each fault is a `[[fault]]` that signoff plants in a copy and must see fail: the layout checker's seven and the XOR's one in `signoff/tiles.toml`; `leapfrog_sign_flipped` in `signoff/logfilter.toml` (synth's pole test; lvs once the layout exists); all caught. The rest come with their parts (issues 5, 13) | covered for what is built |
| DR-8 | LDO reference headroom at dropout; pass device sized cold | LDO schematic and headroom table (step 12) | open |
| DR-9 | the LDO's 5 mA does not cover the filter | stretch row vout_filter_max at 6.5 mA (step 12) | open |
| DR-10 | sign-off does not fit CI | `docs/ci-budget.md`: measured seconds per sign-off, kept under 60 min on 2 cores; the filter's searches start from committed tuning currents (`logfilter/benches/start_itune.csv`, two or three AC runs each), transients are short by count | covered for what is built |
