# The filter core after the sign inverter redesign

The core keeps its three log-domain integrators and their level shifts, and changes the parts
around them:

| part | landed design (8f37293) | committed design |
|---|---|---|
| sign inverter `neg_mirror` | 2:1, simple PMOS diode, PMOS cascode on the copy, NMOS diode at one Vgs | 3:1, cascoded PMOS diode and copy, NMOS diode drain held at the state node's voltage by a cascode on vcn |
| negative injectors (Q12, Q23, QK3) | 16 units | 8 units (net coefficient 2 per unit of injector current) |
| constant term's inverter | the same cell as the signal terms | `neg_mirror_k`, the same circuit at 0.3 of the widths, for its 0.15 I_t |
| phase lead | none | rppd in series with C2, 1.5 times the inverter's 190 ps over C2 (15.7 ohm) |
| bias mirror units `bias_src`, `bias_snk` | 4/2 um | 8/4 um |
| bias references `tune_bias` | itune diode, PMOS diode with a cascoded puller | cascoded itune diode and puller with drains at a state node replica (est), gate lines through 20 kohm rppd, vcn and vcp for the inverters |
| datasheet tuning range | 0.30 to 2.90 X | 0.28 to 3.50 X |

## The sign inverter alone

`make inverter` runs the inverter bench (`logfilter/benches/inverter.py`): the inverter with
tune_bias's lines, driven by an 8-unit injector on a 16-unit level shift as in the core, at
eight tuning currents over the datasheet range and at the currents that put the ideal
filter's edge at 25, 50 and 100 MHz. The targets are a small-signal ratio within 1 % of 3
over the range, a lag after the lead of at most 1.5 degrees at the edge, and output noise at
most 1.3 times the injector's shot noise mirrored by the ratio (amplitudes).

`make inverter` on commit 49779a4 (`signoff sim`, schematic):

| corner | small-signal ratio, 42 to 525 uA | its largest error | static ratio error | lag at the 25, 50, 100 MHz edges | left after the lead | noise over mirrored shot noise |
|---|---|---|---|---|---|---|
| tt 27 C | 2.988 to 3.022 | 0.72 % | 2.3 % | 2.6, 3.7, 5.9 deg | 0.99 deg | 2.36 |
| ss 85 C | 2.952 to 3.022 | 1.59 % | 2.8 % | 2.5, 3.7, 6.6 deg | 0.82 deg | 2.47 |
| ff -40 C | 2.998 to 3.020 | 0.66 % | 2.1 % | 2.9, 3.9, 5.7 deg | 1.23 deg | 2.21 |
| worst of all nine | | 1.84 % (ff 85 C) | 3.1 % (ss -40 C) | 8.8 deg (ff 85 C, 100 MHz) | 1.91 deg (ff 85 C) | 2.47 (ss 85 C) |

Against the targets, the small-signal ratio holds 1 % at tt 27 and ff -40 C and misses by
0.6 % at ss 85 C, where the top of the range (525 uA) squeezes the PMOS cascode. The lag after
the lead meets 1.5 degrees at the three corners and misses by 0.4 degrees at ff 85 C. The
noise misses by a factor of 1.7 to 1.9.

What was tried before this design, on a scratch bench with ideal current sources for the
cascode biases (tt 27, ss 85 and ff -40 C, 45 to 435 uA, not committed):

| candidate | small-signal ratio over range and corners | largest lag at the edge | lag left after the best fixed lead |
|---|---|---|---|
| NMOS diode drain-matched by a cascode, simple PMOS diode and cascoded copy | 2.99 to 3.10 at 1 MHz; the cascode leaves saturation below 100 uA (its source 25 mV under the state node) | not computed | not computed |
| both NMOS drains cascoded on a wide-swing bias, the output cascode on the state node | 2.68 to 2.87 (the output cascode runs out of headroom on 0.315 V) | not computed | not computed |
| the same with the PMOS diode cascoded too | within +-1.9 % | 10.9 deg | 3.6 deg |
| NMOS diode drain-matched to a state node replica, PMOS diode and copy cascoded (committed) | within +-1.3 % | 6.5 deg | 1.25 deg |
| the same, PMOS 6/0.25 um in place of 3/0.13 um, with tune_bias | within +-0.4 % | 10.2 deg | 2.5 deg after a 250 ps lead |

The committed inverter holds its small-signal ratio flat, but not its static ratio, which sits
about 2.5 % below 3: XP1's drain (behind a cascode at 0.3 V Vsd) and XP2's (behind one at
0.9 V) differ by 5 mV, and XP1 works at only 0.16 V Vsd. Longer PMOS cascodes (1 um) close that
gap but triple the lag. The noise misses by far: the PMOS pair gives 80 % of the inverter's
noise at 10 MHz, a quarter of it flicker noise (L = 0.13 um), and the NMOS diode most of the
rest. Longer, wider PMOS devices (6/0.25 um) cut the noise ratio from about 2.35 to 2.0 and
raise the lag by 60 %. Source degeneration would cut it further but needs headroom that the
injector's collector (no lower than its base less 0.3 V) does not leave at the top of the
range.

## The filter, variant by variant

Every run below is `signoff sim signoff/logfilter.toml ... --schematic` on a copy of the
design named, one thread per ngspice run. The figures are at the corner where each row binds.
"IM3" is the two-tone row at 44 and 48 MHz, worst over tt, ss and ff at -40, 27 and 85 C.

| variant | idd, ss 85 C | DR, ss -40 C | DR, ff -40 C | edge at the range's top, ss 85 C | edge at its bottom, ff -40 C | THD, ss 85 C | IM3 | mask tt 27 / ff 85 / ss -40 C | run |
|---|---|---|---|---|---|---|---|---|---|
| landed: 2:1 inverter, no lead, L = 2 um references | 4.56 mA | 40.75 dB | 42.54 dB | 59.2 MHz (435 uA) | 18.3 MHz (45 uA) | -39.1 dB | -41.6 dB | 0.37 / 0.74 / 2.11 dB | `.ci/run` of 8f37293 |
| 3:1 inverter, lead for 190 ps, filtered lines, constant-term inverter at full width | 2.70 mA | 42.07 dB | 41.11 dB | 89.5 MHz (435 uA) | 25.4 MHz (45 uA) | -40.4 dB | -28.5 dB (ff 85 C) | 0.39 / 0.48 / 0.14 dB | tt, ss, ff runs on the working tree after fd76013 |
| the same without the lead (tt 27 C only) | | | | | | -39.7 dB (tt 27 C) | -25.6 dB (tt 27 C) | 1.72 dB at tt 27 C | the same tree, `inverter_delay_ps = 0` |
| lines driven by the references directly (no rppd), cascoded itune diode | | | | | | | | | ngspice's operating point fails at tt 27, tt 85 and ss -40 C |
| the same with a plain itune diode, constant-term inverter at 0.075 of the widths | 2.57 mA | | 41.34 dB | 96.0 MHz (495 uA) | 23.6 MHz (42 uA) | -37.5 dB | | 0.60 / 0.71 / no value | its inverter's input sits at 0.43 V and saturates QK3: the widths were scaled for 0.0375 I_t, but the constant injector carries 0.15 I_t |
| the same, constant-term inverter at 0.3 of the widths | 2.69 mA | no value | 40.82 dB | 96.4 MHz (495 uA) | 24.2 MHz (42 uA) | -43.0 dB | -27.1 dB (ff 85 C) | 0.57 / 0.90 / no value | the operating point fails at tt and ss -40 C |
| committed: filtered lines, cascoded itune diode, constant-term inverter at 0.3, range 0.28 to 3.5 X | 2.69 mA | 42.06 dB | 40.98 dB | 101.2 MHz (525 uA) | 24.1 MHz (42 uA) | -40.3 dB | -27.7 dB (ff 85 C) | 0.48 / 0.75 / 0.16 dB | `signoff run signoff/logfilter.toml` at 49779a4 |

The committed design meets the supply and both ends of the tuning range at every corner,
which the landed one did not, and keeps every Vce row. THD moves little (-39.15 dB worst, at
ff 85 C). It loses the IM3 row that the landed design met, and its DC gain spreads further
over mismatch: sigma 0.71 dB over the 40 samples at tt 27 C against 0.55 dB, and 3.62 dB
worst against 2.04 dB. The figures of every row over all corners are in the table of
`logfilter/README.md`.

The filtered bias lines bend the passband. With the rppd resistors in place the gain at tt 27
C is -0.12 dB at 100 Hz to 30 kHz, -0.09 dB at 100 kHz and -0.37 dB at 1 MHz; with them cut
to 0.5 um (about 260 ohm) it is flat at -0.09 dB up to 1 MHz (AC runs of the ac bench's deck
on the working tree after fd76013, itune 153.4 uA). The lines cannot simply be driven
directly, because the operating point then fails at -40 C.

## What is left

- DR is 3 to 4 dB short at every corner. The inverters add about twice the mirrored shot
  noise; their PMOS pair (80 % of it at 10 MHz, a quarter of that flicker noise) is the first
  lever, and then the sinks and their reference.
- IM3 at 46 MHz fails by 12 to 14 dB at every corner, where the landed design passed. Its
  cause has not been analysed. At tt 27 C the nominal response (the variant with the
  constant-term inverter at full width) spans 1.54 dB from its dip at 20 MHz to its peak at
  44 MHz, where a 1 dB ripple was designed, so state 2 may swing further than its 1.3 I_ref
  offset allows. That is the first thing to check.
- The DC gain spreads with a sigma of 0.71 dB over mismatch. The inverters' devices are small
  (L = 0.13 and 0.25 um), and how much of the spread is theirs has not been separated.
- The passband bend of the filtered lines (a few tenths of a dB below 1 MHz).
- The static ratio of the inverter sits 2 to 3 % below its small-signal ratio.
- The operating point converges only with simulator aids (a 10 Gohm shunt on every node and
  gmin 1e-11), and even then one mismatch sample of the mask row (tt 85 C, sample 22) failed
  in the CI run of 9be148d. The bias loop of tune_bias (est, vcn and the cascoded itune
  diode) is the likely cause, and a start-up that does not depend on vcn would remove it.
