# ldo: the capless LDO that feeds the filter (not built yet: build steps 12 to 14)

Plan §5. Rules that the second review (`doc/design_review.rst`) adds to the design:

- **Reference over mismatch (case 1).** One hbt_ratio8 gives sigma(dVbe) = 2.89 mV at 10 uA
  per group (30 samples, `tiles/README.md`), tens of mV at vout against +-45 mV. The
  reference uses many hbt_ratio8 cells in parallel (about 16 for sigma near 8 mV at vout,
  within the 4000-emitter budget of npn13G2.bR shared with the filter), and the error
  amplifier's offset is budgeted. Row `vout_mismatch`: vout at 0.5 mA over 30 samples.
- **The filter's keep-alive load (case 2).** With itune = 0 the filter draws only its
  keep-alive current: that current is the LDO's minimum load, and the fast local loop must be
  stable and hold vout there. Rows `vout_keepalive` (quiescent at that load) and
  `vce_keepalive_step` (the load falling from 5 mA to it in 10 ns, the stand-in npn13G2 on
  vout).
