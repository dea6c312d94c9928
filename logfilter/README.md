# logfilter: the class-A log-domain Chebyshev low-pass

Plan §4. Built so far: the synthesis (`synth/`, see its README), which writes the core's
netlist `cells/logfilter_core.spice` and its layout sizes. Not built yet: the bias cells
(`bias_src`, `bias_snk`, `neg_mirror`), the top cell with the tuning input and keep-alive,
the benches, the layout (issues 5, 6, build steps 4 to 11).

Rules that the second review (`doc/design_review.rst`) adds to the design:

- **State 2's bias (case 3).** In the 3rd-order 1 dB leapfrog, state 2's gain from the input
  peaks at 2.08 near 0.93 of the edge, so a full-scale input (peak Iref/2) would swing it by
  1.04 Iref. Synth sets state 2's quiescent current to 1.3 Iref with constant terms (a
  constant node biased at 0.3 Iref and one injector into states 1 and 3 each, the one into
  state 3 sign-inverted); the supply budget counts them. Row `im3_46mhz` (project row in
  `signoff/logfilter.toml`): two tones at 44 and 48 MHz, together peaking at Iref/2, edge at
  50 MHz, IM3 at most -40 dB.
- **Start-up on the highest rail (case 4).** The startup bench runs on the 1.5 V bench rail
  and on 1.575 V (row `vce_startup_rail`), against the same 1.5 V limit, so a dead or weak
  keep-alive fails; a planted fault removes the keep-alive and must fail that row.
