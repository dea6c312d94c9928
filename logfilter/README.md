# logfilter: the class-A log-domain Chebyshev low-pass (not built yet: issues 4 to 6)

Plan §4. Rules that the second review (`doc/design_review.rst`) adds to the design:

- **State 2's bias (case 3).** In the 3rd-order 1 dB leapfrog, state 2's gain from the input
  peaks at 2.08 near 0.93 of the edge, so a full-scale input (peak Iref/2) would swing it by
  1.04 Iref. Synth sets state 2's quiescent current to at least 1.3 Iref with constant terms,
  and the supply budget counts them. Row `im3_46mhz` (project row in
  `signoff/logfilter.toml`): two tones at 45 and 47 MHz, together peaking at Iref/2, edge at
  50 MHz, IM3 at most -40 dB.
- **Start-up on the highest rail (case 4).** The startup bench runs on the 1.5 V bench rail
  and on 1.575 V (row `vce_startup_rail`), against the same 1.5 V limit, so a dead or weak
  keep-alive fails; a planted fault removes the keep-alive and must fail that row.
