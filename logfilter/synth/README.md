# logfilter/synth: from the ladder prototype to the log-domain netlist

`make synth` (`python3 logfilter/synth/synth.py`, then `python3 logfilter/cells/sch.py`)
reads `design.toml` and writes `logfilter/cells/logfilter_core.spice` (the core's netlist),
`logfilter/cells/logfilter.spice` (the top cell: the core, `tune_bias`, the output trim and
the sign inverters) and `logfilter/cells/logfilter_core.dict.tcl` (the core's arrays for the
layout, from `layout.py`), all committed, and the xschem views.
`test_synth_writes_what_is_committed` fails if the three files differ from what synth writes.

| file | what |
|---|---|
| `ladder.py` | Chebyshev g-values (closed form), the leapfrog state space of *Low-Voltage Wide-Dynamic Range CMOS Log Domain Filter Using Companding Technique* App. A.1 scaled to 0 dB DC gain, the response with each shifted node's pole and load (DR-5), per-state leads and lagging couplings, capacitor pre-distortion |
| `layout.py` | the core's arrays: npn13G2 pairs by base net (each diode-connected device shared among the devices its base drives, halved until a row of 48 holds it), the bias mirrors in fingers of the unit cell packed into one-row arrays, the lead switch, the bypass, the MIM groups and R2 |
| `netlist.py` | the exponential state-space mapping of plan §4.1 (*Exact Design of All-MOS Log Filters*, "Integrators"): level shift per state with its sink from the same mirror (DR-1), injectors, k:1 sign inverters, diagonal sinks, compressor and expander against `vref`, constant terms for state offsets (second review, case 3), the lead resistors; the model of the written netlist, with or without lagging inverters; the SPICE and Tcl writers |
| `synth.py` | the command |
| `tests/` | pytest cases; `tests/cases/synth/ideal.lib` (at the project's root) holds the ideal stand-ins (exponential npn, ideal sources, a sign inverter of ratio `ratio` behind a pole of `lag` seconds, a plain rppd) that the ngspice tests swap in for the kit's and the project's cells |

The netlist takes every device by name: `npn13G2`, `cap_cmim` and `rppd` from the kit,
`bias_src`, `bias_snk` and `neg_mirror` (the tuning-current mirrors and sign inverters,
issue 5) from the project. One npn13G2 instance per unit, so mismatch averages.

## Sign inverters

A negative coefficient's injector has its collector on a `neg_mirror`, which sinks k times
that current from the same state node (`[inverter] ratio`, NMOS side k:1, PMOS side 1:1).
The node keeps the injector's own emitter current, so the net coefficient is k - 1 times the
injector's current, and synth sizes each negative injector (a12, a23 and the mirrored
constant term of state 3) for 1 / (k - 1) of its coefficient current. A ratio of 1 or less,
or one that leaves a device without a whole number of units, is refused.

## Phase lead

The inverter's current arrives late, by T (`[lead] inverter_delay_ps`). The injector's own
current does not, so the net negative coefficient lags by k T / (k - 1), 375 ps for 250 ps
at 3:1. Each leapfrog loop holds one negative path and one even state, so synth puts a
resistor R_k = k T / ((k - 1) C_k) in series with every even state's capacitor (C_k as drawn),
and that state's node leads its capacitor by 1 + s R_k C_k. Sized for T alone (13.8 ohm),
the lead leaves more than 0.5 dB of the shape.

R is drawn in rppd at the width `rppd_w_um` (2 um, the least the process specification
advises for precision), as the fewest parallel segments whose length, on the 5 nm grid, is
at least 0.5 um (rules Rppd.a and Rppd.e). Its value is that of the kit model at the typical
corner, 260 ohm per square over a line 12 nm wider than drawn plus 35 ohm um at each end.
The kit's `cornerRES.lib` spreads the sheet from 234 to 286 ohm.

A late inverter also changes the diagonal of A, since each inverted injector's current
follows its own emitter's state as well as its base's. At 250 ps and 3:1 this adds about
8 % to C1 and 9 % to C2 as seen by the loop, so the edge falls and the tuning loop takes it
back with a higher I_t. `netlist.model` carries this term (`inverter=`), and ngspice with
ideal devices agrees with it to 0.05 dB.

## The design point

`python3 logfilter/synth/synth.py` with the committed `design.toml` (50 MHz edge,
I_t = 150 uA, 27 C, n = 1.018, 16 units per device, 3:1 inverters of 155 ps, pre-distortion
on) prints:

| element | exact | pre-distorted target | drawn |
|---|---|---|---|
| C1 | 36.69 pF | 78.23 units of 19.38 um | 78 x 19.38 um cap_cmim = 44.19 pF |
| C2 | 18.03 pF | 31.92 units | 32 x 19.38 um cap_cmim = 18.13 pF |
| C3 | 36.69 pF | 51.96 units | 52 x 19.38 um cap_cmim = 29.46 pF |
| R2 | 12.83 ohm (232.5 ps / 18.13 pF) | | 8 x rppd 2 x 0.525 um = 12.86 ohm |

Negative injectors Q12, Q23 and QK3 have 8 units each, 203 npn13G2 units in all.
Shifted-node poles over the edge, from 8 fF per npn13G2 unit on the node: 70.8 (32 units),
56.7 (40), 70.8 (16).

### Even capacitor counts

The three capacitors share one `mim_array`, whose common centroid holds at most one group of
odd count, so synth draws every capacitor as an even number of units. Only the capacitors'
ratios move the shape (their common scale is taken by the tuning current), and even counts
of one fixed unit are too coarse for the ratios, so synth chooses the unit's side with the
counts. Every side on the 0.005 um grid within 5 % of `devices.mim_unit_um` gives the even
floor and ceiling of each target; each set of counts keeps the side at which its errors
average nearest zero, and the 12 sets whose errors spread least are scored in full. The score
is the modelled shape, with I_t retuned to bring the -1 dB edge back to 50 MHz, against the
exact Chebyshev from DC to 1.2 times the edge. Past the edge the margin keeps a combination
from buying passband accuracy with a slower roll-off. The model carries the shifted-node
poles when pre-distortion is on and leaves out the inverters' lag and the lead, which are
sized against each other. Errors within 0.002 dB of the least count as a tie, won by the
combination that needs the I_t nearest the design's.

For the committed design you get 78, 32 and 52 units of 19.38 um. The shape stays within
0.010 dB of the Chebyshev up to 1.2 times the edge, at 1.0004 times the design's I_t, and the
MIM area is about the same as at 20 um (60,850 against 60,000 um2 of plates). With 20 um
units the best even counts, 72/30/48, gave 0.038 dB at 0.992 times I_t, and the nearest whole
counts (73/30/49, not drawable in one array) 0.032 dB.

With ideal devices and the inverters behind a 250 ps pole, the model gives these shapes
(worst distance up to the edge from the lag-free response, I_t retuned to a 50 MHz edge):

| inverter pole | without R2 | with R2 |
|---|---|---|
| 0 | 0 | droops to -2.8 dB, no -1 dB edge |
| 150 ps | 0.95 dB (I_t x 0.989) | droops to -2.5 dB, no -1 dB edge |
| 200 ps | 1.27 dB (I_t x 0.991) | 0.27 dB (I_t x 1.090) |
| 250 ps | 1.59 dB (I_t x 0.993) | 0.08 dB (I_t x 1.077) |
| 300 ps | 1.90 dB (I_t x 0.998) | 0.31 dB (I_t x 1.069) |

The lead is right only for the delay it was sized for. Where the inverter is faster than
`inverter_delay_ps` (other corners, higher tuning current), R2 over-compensates, so the
delay entered should be the one the filter sees where its mask is tightest.

## Tests (`make test-synth`, 136 cases)

| test | shows |
|---|---|
| g-values | 2.0236, 0.9941, 2.0236 for 1 dB, N = 3, and N = 2 at 0.5 dB, against the published table to 1e-4 (the closed form gives g1 = 2.023593; plan §4.1's 2.0237 is that value rounded up one digit) |
| poles | eigenvalues of A against scipy's `cheb1ap` to 1e-6, N = 2 to 7 |
| netlist in ngspice | the written netlist with ideal exponential devices, shift sinks, state offsets and R2 included, against the linear model of the same capacitors and lead to 0.05 dB, 1 to 100 MHz; the drawn units keep the exact shape to 0.05 dB up to twice the edge once their mean scale is taken out. With pre-distortion and without it this holds |
| even counts | every count even and within 2 units of its target (the design, pre-distortion off, I_t of 125 and 200 uA), in the netlist and the layout dict; the refit keeps the best of the eight combinations at its side scored on their own (78/32/52), the side stays on the grid within 5 %, the shortlist puts first the counts whose errors spread least; the pick takes the least error in every order, breaks a tie within 0.002 dB by the factor on I_t (0.0001 dB inside and past the tie, both orders), and refuses a NaN, negative or infinite score, no combination, and a missing or garbled target |
| layout plan | every npn13G2 unit in exactly one array, each pair on one base with both centroids at the row's centre and the netlist's terminals; the MOS arrays draw the netlist's widths per gate, source and drain; bias fingers are the unit cell's 8 um (a pair of 4 um for an odd node's last cell); packing just inside and just past a row of 37 units; refusals: two odd counts in a row, a diode that does not split into even shares, a pair that cannot halve, a width that draws as no finger (`test_layout.py`) |
| ratio | 3:1 halves the units of Q12, Q23 and QK3 against 2:1 and leaves the others. At 2:1 and 3:1 without lead, ngspice agrees with the model to 0.05 dB and holds the state offsets to 0.1 % |
| lead, model | with the net negative paths 375 ps late (pure delay or pole) the shape is more than 0.5 dB off the Chebyshev up to the edge without R2 and within 0.1 dB with it (0.072 and 0.062 dB), and a lead for 250 ps alone leaves more than 0.5 dB |
| lead, ngspice | ideal inverters behind a 250 ps pole, with and without R2, agree with the lagging model to 0.05 dB. With I_t retuned to the 50 MHz edge (held to 0.02 dB in ngspice) the shape is more than 0.5 dB off the lag-free one without R2 (1.57 dB) and within 0.1 dB with it (0.078 dB) |
| rppd | the formula agrees with the kit model (ngspice, typical) to 1e-4 at four geometries, and R2 through the kit's own rppd is within 2 % of its target (20.698 against 20.723 ohm). Every lead geometry is legal, on the grid, within 2 % and of the fewest segments. Sizes below 0.5 um and garbled ones are refused, and so is a grid coarse enough to miss by 2.4 % (1.4 % passes) |
| helpers | the shape error finds 0.11 dB and refuses a sweep that stops at 0.99 of the edge or holds garbled data; edge tuning is found just inside its span and refused just outside it or for a garbled response |
| DR-1 | quarter-current level shifts with their sinks left out (no lead): poles at -0.060 +- j0.947 and a +12.7 dB peak, in the model and in ngspice (0.1 dB) |
| DR-5 | each shifted node's estimated capacitance drawn as a capacitor in ngspice: the model's gain at the edge within 0.1 dB; pre-distortion mends a pole at 15 x the edge to 0.05 dB, but with the pole 25 % off (corners) holds within 0.4 dB only from about 25 x the edge, and leaves more than 0.5 dB at 15 x |
| case 3 | state 2 idles at 1.3 I_ref, states 1 and 3 at I_ref (ngspice DC point) |
| refusals | order 0, negative ripple, a missing key, a missing or garbled design file, a ratio of 1 or 0.5, a ratio that is no number, a ratio of 2.5 (10.67 units), a negative, garbled or missing delay and a lead width below 0.5 um each exit 1 with a message naming the key, and nothing is written |

The planted fault `leapfrog_sign_flipped` (`tests/faults/`, a `[[fault]]` of
`signoff/logfilter.toml`) flips a21; the pole test must fail.
