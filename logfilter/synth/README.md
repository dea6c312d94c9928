# logfilter/synth: from the ladder prototype to the log-domain netlist

`make synth` (`python3 logfilter/synth/synth.py`) reads `design.toml` and writes
`logfilter/cells/logfilter_core.spice` (the core's netlist) and
`logfilter/cells/logfilter_core.dict.tcl` (capacitor and array sizes for the layout), both
committed; `test_synth_writes_what_is_committed` fails if they differ from what synth writes.

| file | what |
|---|---|
| `ladder.py` | Chebyshev g-values (closed form), the leapfrog state space of *Low-Voltage Wide-Dynamic Range CMOS Log Domain Filter Using Companding Technique* App. A.1 scaled to 0 dB DC gain, the response with each shifted node's pole and load (DR-5), capacitor pre-distortion |
| `netlist.py` | the exponential state-space mapping of plan §4.1 (*Exact Design of All-MOS Log Filters*, "Integrators"): level shift per state with its sink from the same mirror (DR-1), injectors, 2:1 sign inverters, diagonal sinks, compressor and expander against `vref`, constant terms for state offsets (second review, case 3); the SPICE and Tcl writers |
| `synth.py` | the command |
| `tests/` | pytest cases; `tests/cases/synth/ideal.lib` (at the project's root) holds the ideal stand-ins (exponential npn, ideal sources) that the ngspice tests swap in for the kit's and the project's cells |

The netlist takes every device by name: `npn13G2` and `cap_cmim` from the kit, `bias_src`,
`bias_snk` and `neg_mirror` (the tuning-current mirrors and sign inverters, issue 5) from the
project. One npn13G2 instance per unit, so mismatch averages.

## The design point

`python3 logfilter/synth/synth.py` with the committed `design.toml` (50 MHz edge,
I_t = 150 uA, 27 C, n = 1.018, 16 units per device) prints:

| state | C exact | drawn |
|---|---|---|
| C1 | 36.69 pF | 61 x 20 um cap_cmim = 36.80 pF |
| C2 | 18.03 pF | 30 x 20 um cap_cmim = 18.10 pF |
| C3 | 36.69 pF | 61 x 20 um cap_cmim = 36.80 pF |

Shifted-node poles over the edge, from the estimate of 20 fF per npn13G2 unit on the node:
28.3 (32 units), 18.9 (48), 18.9 (48); 224 npn13G2 units in all. These are estimates for the
sizing study (issue 6), which measures them; pre-distortion is off.

## Tests (`make test-synth`, 30 cases)

| test | shows |
|---|---|
| g-values | 2.0236, 0.9941, 2.0236 for 1 dB, N = 3, and N = 2 at 0.5 dB, against the published table to 1e-4 (the closed form gives g1 = 2.023593; plan §4.1's 2.0237 is that value rounded up one digit) |
| poles | eigenvalues of A against scipy's `cheb1ap` to 1e-6, N = 2 to 7 |
| netlist in ngspice | the written netlist with ideal exponential devices, shift sinks and state offsets included, against the linear model of the same capacitors to 0.05 dB, 1 to 100 MHz; whole MIM units keep the exact shape to 0.05 dB once the edge is tuned back |
| DR-1 | quarter-current level shifts with their sinks left out: poles at -0.060 +- j0.947 and a +12.7 dB peak, in the model and in ngspice (0.1 dB) |
| DR-5 | each shifted node's estimated capacitance drawn as a capacitor in ngspice: the model's gain at the edge within 0.1 dB; pre-distortion mends a pole at 15 x the edge to 0.05 dB, but with the pole 25 % off (corners) holds within 0.4 dB only from about 25 x the edge, and leaves more than 0.5 dB at 15 x |
| case 3 | state 2 idles at 1.3 I_ref, states 1 and 3 at I_ref (ngspice DC point) |
| refusals | order 0, negative ripple, a missing key, a missing or garbled design file: exit 1 with a message naming it, nothing written |

The planted fault `leapfrog_sign_flipped` (`tests/faults/`, a `[[fault]]` of
`signoff/logfilter.toml`) flips a21; the pole test must fail.
