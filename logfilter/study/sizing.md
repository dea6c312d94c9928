# Sizing study of the filter (design review DR-3, DR-4, DR-5)

What was run: the project's own benches on the transistor-level schematic, through
`signoff sim`, on variants of the synthesis' design (`python3 logfilter/study/sizing.py
VARIANT ...`, one copy of the project per variant in `build/study/`), and the full
`signoff run signoff/logfilter.toml` for the chosen design, whose figures are in the figures
table of `logfilter/README.md` and are not repeated here. Every other figure below names its
run. What was not run: the extracted netlist (no layout yet), mismatch on
variants other than the chosen one, the LDO as supply.

"X" is the synthesis' design tuning current (`tuning.i_t` in `logfilter/synth/design.toml`),
which sets the capacitors (C_k = g_k X / (w_e n Ut)); the circuit then needs more than X for
a 50 MHz edge, because its coefficients are not ideal: 204.6 uA at tt 27 C for X = 150 uA.

## 1. Noise count k_n and supply multiple m (tt 27 C)

| figure | value | run |
|---|---|---|
| k_n = C2 n Ut / (8 q SNR), C2 = 18.10 pF | 19.1 (the plan allows 8.2 at X = 150 uA) | from the dr row at tt 27 C in the figures table |
| noise power from the npn13G2 units | 31.8 % (76.3 nA of 135.3 nA) | `logfilter/study/noise_split.py` on the integrated noise plot of the noise bench's deck at tt 27 C, itune 204.4 uA |
| noise power from the MOS devices | 68.2 % (what the npn13G2 share leaves) | same |
| k_n of the npn13G2 units alone | about 6.1 | 19.1 x 31.8 % |
| MOS parts, ranked by their reported totals | sign inverters, tuning sources, tune_bias, sinks | same (their reported totals overlap; see the script) |
| m = idd / itune | 14.9 at tt 27 C, 14.5 at ss 85 C | the idd row of the figures table over the tuning currents the supply bench prints (204.6 and 314.0 uA) |

The HBTs alone would leave the plan's margin (k_n 6.1 against 8.2); the MOS bias and sign
inverters add twice as much again. ngspice reports a flicker share of exactly zero for every
MOS device, so what it counts is their white channel noise, set by their gm at these
currents; whether the kit's PSP models carry flicker noise in this set-up was not checked.

## 2. DR at ff -40 C and supply at ss 85 C against X

`python3 logfilter/study/sizing.py x125 x150 x175 x200` (each tuned to a 50 MHz edge by the
bench's own search):

| X | C1, C2, C3 drawn (pF) | DR, ff -40 C | idd, ss 85 C | mask dev, tt 27 C | itune at 50 MHz, tt 27 C |
|---|---|---|---|---|---|
| 125 uA | 30.76, 15.08, 30.76 | 41.97 dB | 3.61 mA | 0.12 dB | 169.1 uA |
| 150 uA | 36.80, 18.10, 36.80 | 42.54 dB | 4.56 mA | 0.37 dB | 204.6 uA |
| 175 uA | 42.83, 21.11, 42.83 | 43.03 dB | 5.97 mA | 0.59 dB | 241.5 uA |
| 200 uA | 48.86, 24.13, 48.86 | 43.46 dB | no 50 MHz edge: the search ran to 2.2 mA | 0.82 dB | 282.5 uA |
| limit | | at least 45 dB | at most 3 mA | at most 0.5 dB | |

DR grows 1.5 dB from 125 to 200 uA, less than the 2.0 dB the capacitance alone would give,
and stays 2 to 3 dB short; the supply at ss 85 C is already 0.6 mA over at 125 uA. The DC
gain moves with X because the sign inverters' ratio moves with the current they carry.
No X meets DR, supply and the mask together in this circuit.

## 3. Supply levers, each tried and measured (tt 27 C)

| lever | variant | idd | other effect | run |
|---|---|---|---|---|
| the design point | x150 | tt 27 C column of the figures table | | `signoff run` |
| no state offset (drops the constant node and its three injectors) | no_offset | 2.889 mA (-5.4 %) | IM3 -38.5 dB: fails, as the second review's case 3 predicted; mask 0.76 dB | `sizing.py no_offset` |
| I_ref = I_t / 8, no offset | iref_eighth | 2.865 mA (-6.2 %) | DR 42.1 dB (-0.8 dB only: the noise falls with I_ref, 74 nA), mask 1.25 dB | `sizing.py iref_eighth` |
| open-collector output | (already so) | the output's DC is not counted | | |
| one shared level shift per state | (already so) | | | |

The levers that remain: the sign inverters (each costs 3 times its injector's current and
brings most of the coefficient error), the MOS noise (68 % of the noise power: mirrors with
lower gm per current, i.e. longer or degenerated devices, which the sign inverters' speed
resists), and the excess tuning current the non-ideal coefficients ask for (1.36 x X).

## 4. Shape against units per device, and the shifted-node pole (tt 27 C)

| units per device | npn13G2 units | mask dev | DC gain | idd | run |
|---|---|---|---|---|---|
| 8 | 112 | 0.41 dB | +0.41 dB | 3.137 mA | `sizing.py units8` |
| 16 | 224 | tt 27 C column of the figures table | | | `signoff run` |
| 32 | 448 | 0.48 dB | +0.37 dB (peaking 0.1 dB above it) | 3.046 mA | `sizing.py units32` |

Shifted node s2 (48 units: the level shift, two injectors, at tt 27 C, itune 204.4 uA): an AC
current into the node gives 103.7 ohm at low frequency and a -3 dB point at 3.97 GHz, i.e.
387 fF, 8.1 fF per unit with the PMOS source's drain, and a pole at 79 x the edge (ngspice,
the same header and netlist as the bench). Synth's estimate was 20 fF per unit (pole at 18.9
x); its design file now holds 8 fF per unit, which puts the poles at 47 to 71 x the edge by
synth's model (with the tuning current the circuit actually needs, about 64 x), against the
79 x measured: within 20 %. At 64 to 79 x synth's model gives 0.42 to 0.34 dB of peaking
without pre-distortion, so pre-distortion stays off; its test across corners (25 % pole
spread) is in `logfilter/synth/tests/test_ladder.py`. Units per device: 16 keeps the mask
and the supply best of the three.

## 5. DC-gain spread and the emitter count

The DC gain's spread over mismatch (the mask row over 40 samples, and `make mc` over 200)
is in the figures table. DR-4 budgets sigma 0.17 dB, and the measured sigma is about three
times that. How much of the spread comes from the npn13G2
units and how much from the MOS devices (the sign inverters are L = 0.25 um) was not
separated; the DC-gain trim input is the lever that does not depend on it.

npn13G2 emitters: 224 signal units, plus the end dummies of their arrays (about 100 with
one ring of dummies per array, layout not drawn yet), against npn13G2.bR's 4000 per chip;
the LDO's reference (about 16 hbt_ratio8 cells, 400 units with their dummies, second
review case 1) leaves more than 3000.

## 6. Area estimate

| part | estimate |
|---|---|
| MIM: 152 units of 20 x 20 um, 1 um apart | 152 x 441 um2 = 67,000 um2 |
| npn13G2 arrays: about 324 units of 5.8 x 6.21 um, ring and buses (x 1.5) | 17,500 um2 |
| MOS: about 500 unit devices of 4 x 2 um at about 32 um2 each with their diffusion and spacing, and the sign inverters | 17,000 um2 |
| wiring between blocks (15 %) | 15,000 um2 |
| total | about 117,000 um2 against 150,000 um2 |

An estimate from counts, not a layout.

## Choice

X = 150 uA, 16 units per device, I_ref / I_t = 1/4, state 2 held at 1.3 I_ref: the
committed `design.toml`, unchanged but for the measured shifted-node capacitance (which does
not change the netlist; `make synth` leaves `git diff` empty). It is the only point of the
X sweep that holds the mask at tt and keeps IM3 (case 3). It meets neither DR nor the supply
(figures table), and those rows stay pending. What is left to try, in order of what it buys:
faster and more exact sign inverters (mask, THD, tuning range, required tuning current, so
supply), lower-noise MOS bias (DR), and a DC-gain trim input (mismatch).
