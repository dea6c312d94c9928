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

`make inverter` on the tree of 0c40056 (`signoff sim`, schematic, the range 42 to 600 uA;
the lag left after the lead is not shown, because the lead now follows the current and the
bench knows only a fixed one):

| corner | small-signal ratio, 42 to 600 uA | its largest error | static ratio error | lag at the 25, 50, 100 MHz edges | noise over mirrored shot noise |
|---|---|---|---|---|---|
| tt 27 C | 2.974 to 3.010 | 0.86 % | 3.2 % | 2.7, 3.8, 5.9 deg | 2.35 |
| ss 85 C | 2.921 to 3.008 | 2.64 % | 3.5 % | 2.6, 3.8, 6.7 deg | 2.47 |
| ff -40 C | 2.979 to 3.009 | 0.70 % | 3.0 % | 3.1, 4.0, 5.8 deg | 2.20 |
| worst of all nine | | 2.90 % (ff 85 C) | 4.0 % (ss -40 C) | 8.9 deg (ff 85 C, 100 MHz) | 2.47 (ss 85 C) |

Against the targets, the small-signal ratio holds 1 % at tt 27 and ff -40 C and misses at 85 C
and at ss, where the top of the range, now 600 uA, squeezes the PMOS cascode. The noise
misses by a factor of 1.7 to 1.9. On 49779a4, with the range ending at 525 uA, the worst
ratio error was 1.84 % and the static error 3.1 %.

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

### The whole-unit NMOS pair (DR-19)

The layout draws each inverter's NMOS pair from whole units, so both pairs are now exactly
3:1. In `neg_mirror`, XN1 and XN2 are 4 and 12 fingers of 1.25 um, the units of the library's
`mirror_inv`. In `neg_mirror_k` they are 4 and 12 fingers of 0.375 um, which keeps its 1.5 um
against 4.5 um in the same two-finger groups (2 and 6). Before, they were 5 um against
3 x 4.9 um (2.94:1) and 1.5 um against 3 x 1.47 um, which no count of units draws within
LVS's 1 %. Fingers of 0.75 um in `neg_mirror_k` would make groups of 1 and 3, which the
mirror generator cannot centre; on a scratch bench (tt 27, ss 85 and ff -40 C, 42 to 525 uA)
its ratios with 0.375 um and 0.75 um fingers agree within 0.5 %.

`make inverter` (run with `-j 3`) on the tree before (33988df) and after (dc16a20):

| figure | 2.94:1 (33988df) | 3:1 (dc16a20) |
|---|---|---|
| small-signal ratio, 42 to 600 uA, all nine corners | 2.913 to 3.036 | 2.935 to 3.087 |
| its largest error | 2.90 % (ff 85 C) | 2.90 % (ff 27 C) |
| the same at tt 27 C | 2.974 to 3.010, 0.86 % | 3.021 to 3.079, 2.64 % |
| static ratio, all nine corners | 2.879 to 3.035 | 2.954 to 3.094 |
| largest static error | 4.04 % (ss -40 C) | 3.15 % (ff 85 C) |
| lag at the 25, 50, 100 MHz edges, tt 27 C | 2.70, 3.75, 5.93 deg | 2.76, 3.86, 6.10 deg |
| largest lag, 100 MHz edge | 8.88 deg (ff 85 C) | 9.04 deg (ff 85 C) |
| noise over mirrored shot noise, worst | 2.47 (ss 85 C) | 2.50 (ss 85 C) |

The drawn 2.94 had centred the small-signal ratio on 3 and left the static error to the trim.
At 3:1 the small-signal ratio sits 1 to 3 % high at every corner, so the 1 % target, met before
at tt 27 and ff -40 C, now misses everywhere, while the static ratio comes within 1.6 % of 3
except at ff 85 C.

The filter, each figure from `signoff sim signoff/logfilter.toml BENCH --schematic --corner C
--at temp=T --samples 0` on the tree before, with the even capacitors of DR-18 alone
(a9b6288), and with both changes (dc16a20):

| bench, corner | figure | 33988df | a9b6288 | dc16a20 |
|---|---|---|---|---|
| ac, tt 27 C | mask_dev_db, fedge_mhz, dc_gain_db, trim_code | 0.003, 49.96, 0.003, 61 | 0.004, 50.09, 0.004, 61 | 0.030, 50.02, 0.016, 69 |
| ac, ff 85 C | the same | 0.075, 49.96, -0.278, 63 | 0.048, 50.08, -0.276, 63 | 0.125, 50.01, -0.243, 71 |
| ac, ss -40 C | the same | 0.091, 49.92, 0.091, 60 | 0.091, 50.05, 0.091, 60 | 0.082, 50.02, 0.082, 68 |
| ac25, ff -40 C | mask_dev_db | 0.443 | 0.446 | 0.453 |
| ac100, ff 85 C | mask_dev_db | 0.556 | 0.526 | 0.510 |
| ac100, sf 85 C | mask_dev_db | 0.533 | 0.504 | 0.515 |
| twotone, fs 85 C | im3_db | -37.92 | -38.25 | -38.07 |
| twotone, ff 85 C | im3_db | -38.08 | -38.35 | -37.92 |
| thd, ff 85 C | thd_db | -39.71 | -39.67 | -39.57 |
| tune, ss 85 C | fedge_lo_mhz, fedge_hi_mhz | 11.70, 105.28 | 11.78, 105.85 | 12.11, 105.55 |
| tune, ff -40 C | fedge_lo_mhz, fedge_hi_mhz | 21.97, 211.56 | 22.09, 213.50 | 22.75, 217.30 |

The trim takes the static change: the code rises by 8 at every corner (61 to 69 at tt 27 C,
of 0 to 127), because the untrimmed gain falls by 0.28 dB (+0.110 to -0.171 dB at tt 27 C).
The higher small-signal ratio widens the passband ripple, and the mask figure at a 50 MHz edge
rises by 0.03 dB at tt 27 C and 0.05 dB at ff 85 C. Synth's model gives about as much for 2 %
more inverter gain (0.05 dB more peak, 0.02 dB deeper valley). At 100 MHz the mask improves
(0.556 to 0.510 dB at ff 85 C) and still misses by 0.01 to 0.015 dB. THD and IM3 move by
0.2 dB or less, and both ends of the range stay met (edge_low 22.75 MHz at ff -40 C against
25 MHz).

Neither design knob returns the small-signal ratio to 3. `inverter.ratio` must leave the
negative injectors whole (16 / (ratio - 1) units), so 3 is the only value between 2.78 and
3.29. A longer lead takes the 50 MHz peaking back but costs the 100 MHz rows, which bind. In
scratch runs of dc16a20 with `lead.inverter_delay_ps` at 165 and 175 ps, the ac mask at
tt 27 C is 0.015 and 0.014 dB and at ff 85 C 0.080 and 0.074 dB, but ac100 gives 0.525 and
0.546 dB at ff 85 C and 0.541 and 0.527 dB at sf 85 C. The design therefore keeps 155 ps.

The even counts of a9b6288 (72/30/48 units of 20 um) left the shape 0.089 dB from the
Chebyshev near the edge, against the 0.05 dB that synth's own shape test holds. Synth now
chooses the unit's side with the counts (`synth/README.md`): 78/32/52 units of 19.38 um,
within 0.010 dB. The figures of the design with these capacitors and the levers below are in
the section on the last schematic pass.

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

## Noise, supply and the ends of the range

The second half of the redesign (the issue on the noise count, the supply and the ends of the
tuning range; design review DR-12 to DR-14). Every run is `signoff sim signoff/logfilter.toml
BENCH --schematic` on a copy of the design named, at tt, ss and ff and -40, 27 and 85 C unless
the table says otherwise; the copies lived in /work/runs and are not committed, the committed
one is b56f38c. "DR" is the worst of the nine points and, after the slash, the best.

| variant | change, from the design of 43cec06 | idd, ss 85 C | DR | THD, ff 85 C | edges at the range's ends | other |
|---|---|---|---|---|---|---|
| before | | 2.69 mA | 40.98 (ff -40 C) / 43.66 dB | -39.15 dB | 24.11 / 101.2 MHz | dr_25 40.20 dB, thd_25 -37.93 dB (benches of c456712 on this design) |
| A | I_ref = I_t, vref 0.314 V, est replica for it, constant-term inverter at full width | 3.136 mA | 35.77 / 40.86 dB | -39.92 dB (one point) | | output noise at 1 kHz 4.4 nA/sqrt(Hz) against 0.53 before (tt 27 C) |
| C, committed | tuning input at I_t / 10: tune_bias's references 4 cells, keep-alive a tenth | 2.286 mA | 40.83 / 43.49 dB | -38.95 dB | 24.17 / 102.5 MHz | |
| D | C with I_t 180 uA | 2.766 mA | 41.73 / 44.32 dB | | edge at the top 94.3 MHz at ss 85 C (99.1 at 4.2 X, 99.98 at 5 X) | |
| E | C with the inverters' PMOS pair at 6/0.25 um (from 3/0.13) | | 40.94 / 44.11 dB | | | |
| G | D and E | | 41.94 / 45.05 dB | | | |
| K | D with 80 bias cells per I_t (from 40) | 2.648 mA | 41.72 dB (ff and ss at -40 C only) | | 107.3 MHz at ss 85 C, but 25.05 MHz at ff -40 C, and the operating point fails at ss -40 C at the range's bottom | |
| F | C with 32 npn13G2 units per coefficient device (from 16) | | | -37.65 dB (tt, ff at 27, 85 C) | | |
| H | C with 8 units | | | -39.64 dB (tt, ff at 27, 85 C) | | |
| I | G with 8 units | 2.788 mA | 41.89 / 44.93 dB | -39.89 dB | top 94.6 MHz at ss 85 C | thd_25 -38.61 dB, IM3 -22.1 dB, mask over 40 samples 4.99 dB (ff -40 C) |

The committed design is C: the tuning input carries I_t / 10, which saves the second I_t that
the references drew from the rail (2.69 to 2.29 mA at ss 85 C) and keeps both ends of the
range; the datasheet range stays 0.28 to 3.5 X, X now 15 uA (tune bench at every corner,
signoff run at b56f38c: 24.17 MHz at the bottom at ff -40 C, 102.5 MHz at the top at ss 85 C).
Its figures over all corners are in the table of `logfilter/README.md`.

Where the noise is (noise.py predict at tt 27 C on the committed design, 1 kHz to 100 MHz,
110.6 nA): npn13G2 33.5 % of the noise power, the bias mirrors 32.4 %, the sign inverters
25.6 %, tune_bias's MOS 0.8 % and its rppd line filters 7.8 %. Below about 3 MHz the output
noise is flicker noise of the sign inverters' short devices: at 1 kHz the four PMOS of the two
signal inverters give about 220 pA/sqrt(Hz) each and their NMOS diodes about 130, of 533 in all
(43cec06's design); integrated, flicker is about 28 % of the noise power.

### DR: out of reach within the supply (three attempts: A, D and G, K)

In a log-domain filter the expander turns the state voltage into the output current with a
gain proportional to I_ref, so the output noise grows with I_ref as the signal does: raising
I_ref fourfold (A) gives no DR and adds the flicker noise of the larger constant-term and
bias devices, 3 to 5 dB worse. DR follows I_t, with C growing with it at a fixed edge: D
gains 0.9 dB for 1.2 I_t, as 10 log 1.2 = 0.8 dB predicts, but the edge at the top of the
range then saturates below 100 MHz at ss 85 C, and more bias cells per I_t (K), which mend
that, cost the bottom of the range and the operating point at ss -40 C. Quieter inverter PMOS
(E) gain 0.1 dB at the worst point. 45 dB at ff -40 C needs about 4.2 dB more: 2.6 times I_t at
the same make-up of the noise (about 6 mA of supply against 3 mA), and even with no MOS noise at
all DR would rise by at most 4.7 dB (the npn13G2 units' 33.5 % left). The best measured is 41.94 dB (G), the
committed design's 40.83 dB; dr, dr_25 and dr_100 stay pending as out of reach.

### THD: out of reach on this core (three attempts: F, H, I, and A)

More units per device make THD worse (F: 32 units, -37.65 dB at ff 85 C) and fewer better
(H: 8 units, -39.64 dB), so the distortion grows with the capacitance that the coefficient
devices put on the state and shifted nodes, not with their current density; but 8 units cost
the top of the tuning range and the mismatch (I: 4.99 dB of mask over 40 samples). I_ref = I_t
(A) gives -39.92 dB at its one measured point. The committed design misses thd by 1.0 dB at ff
85 C (5 of 15 points), thd_100 at one point by 0.3 dB and thd_25 at all 15 points (-37.6 dB at
ff 85 C, worse at the lower edge, where the same capacitance weighs more against the smaller
currents). They stay pending as out of reach on this core.

## The DR floor

The design of c26d938 (I_ref = I_t / 2, vref 0.40 V, state 2's offset 0.2 I_ref, the 60 pF
bypass across QSE) gives 41.74 dB of DR at ff -40 C in the noise bench (the 150 uA row of the
I_t table below), 3.26 dB short of the 45 dB row. The npn13G2 units' own noise would allow
46.8 dB there, so the MOS noise at this supply is what misses the row. A larger I_t reaches
45 dB only at about 6.6 mA, and a balanced core gives no DR for its supply.

### The npn13G2 floor

The noise split of `noise.py predict` gives the npn13G2 units' share of the output noise power.
With every MOS and resistor noiseless, DR would rise by 10 log10(1 / share). The second route
runs the same deck again on a copy of the kit's models in which that noise is switched off
(`logfilter/study/noiseless.py`): PSP's thermal channel noise (which carries the induced gate
noise with it) and flicker noise at zero, rppd's r3_cmc element with sw_noise = 0 and
cap_cmim's series resistor with noisy = 0. The MOS gate-current and junction shot noise cannot
be switched off that way and stays, at 0.26 % of what is left. The npn13G2 devices' own totals
come out the same in both runs, so the operating point is unchanged.

| point | DR predicted | npn13G2 share of the noise power | DR from the share | DR of the noiseless deck | noise, whole and noiseless |
|---|---|---|---|---|---|
| ff -40 C | 41.71 dB | 31.1 % | 46.78 dB | 46.77 dB | 172.3 and 96.3 nA |
| tt 27 C | 43.00 dB | 29.2 % | 48.35 dB | 48.33 dB | 211.5 and 114.5 nA |

The prediction is `signoff sim signoff/logfilter.toml noisepred --schematic --corner ff --at
temp=-40` (and `--corner tt --at temp=27`) on the tree of c26d938, and the noiseless deck
`python3 logfilter/study/noiseless.py OUT/spec/noisepred/POINT` on the tree of 93eb059 with
those two folders. The two routes agree within 0.02 dB, so the share is right well inside a
factor of 2. Note that the kit's `.spiceinit` puts the kit's own model folder on ngspice's
sourcepath and the corner libraries include their model files by bare name, so a model copy
takes effect only when PDK_ROOT points at a folder that holds it, as `noiseless.py` arranges.

The npn13G2 floor at ff -40 C is 46.8 dB, 1.8 dB above the row. To reach 45 dB at today's I_t,
the MOS and rppd noise power, now 2.2 times the npn13G2's, would have to fall to half of it,
a factor of 4.4.

### DR and supply against I_t

`python3 logfilter/study/core.py floor_it150 floor_it200 floor_it250 floor_it300` (with
CORE_JOBS=2) on the tree of 26ac817 sets `tuning.i_t` in a copy of the design and lets synth
scale and refit the capacitors and the lead resistor. Each figure is `signoff sim
signoff/logfilter.toml BENCH --schematic --corner C --at temp=T --samples 0` in that copy
(build/study/floor_itN). The datasheet range stays 0.28 to 4.0 X with X = I_t / 10, so it
scales with I_t.

| I_t | C1, C2, C3 drawn | DR ff -40 C (min 45 dB) | DR ss -40 C (min 45 dB) | idd ss 85 C (max 3.0 mA) | itune at 50 MHz, ss 85 C | edge at 4.0 X, ss 85 C (min 100 MHz) | edge at 0.28 X, ff -40 C (max 25 MHz) |
|---|---|---|---|---|---|---|---|
| 150 uA (committed) | 44.19, 18.13, 29.46 pF | 41.74 dB | 42.76 dB | 2.49 mA | 21.9 uA (1.46 X) | 104.7 MHz | 21.7 MHz |
| 200 uA | 57.93, 24.05, 40.44 pF | 43.12 dB | 44.16 dB | 3.44 mA | 30.9 uA (1.55 X) | 86.0 MHz | 20.6 MHz |
| 250 uA | 71.00, 30.08, 51.75 pF | 44.19 dB | 45.26 dB | 4.56 mA | 41.6 uA (1.66 X) | 68.2 MHz | 20.0 MHz |
| 300 uA | 84.03, 36.18, 63.02 pF | 45.03 dB | 46.30 dB | 6.57 mA | 61.5 uA (2.05 X) | 54.0 MHz | 19.6 MHz |

The trend is taken from the three points of 150 to 250 uA. A least-squares line of DR against
log10 I_t rises 11.0 dB a decade at ff -40 C (11.3 at ss -40 C) and reaches 45 dB at 296 uA.
The supply is close to linear in I_t over the same points, 20.7 uA per uA of I_t (19.0 from 150
to 200 uA, 22.3 from 200 to 250 uA), which gives 5.5 mA at 296 uA. The fourth point checks
that trend. At 300 uA DR is 45.03 dB, as the line predicts, but the supply is 6.57 mA, about
1 mA above it, because the tuning current that sets a 50 MHz edge at ss 85 C grows faster than
I_t (1.46 X at 150 uA, 2.05 X at 300 uA) while the top of the range falls. In these copies only
the capacitors and the lead resistor follow I_t, and every transistor keeps its size. Scaling
the transistors with I_t was not tried.

45 dB at ff -40 C therefore needs I_t of about 300 uA, twice the committed value, and about
6.6 mA at ss 85 C against the 3 mA row. The edge at the top of the range is then 54 MHz against
100 MHz. The plan's scratch study on the older design gave 40.24, 41.74 and 42.90 dB and 2.47,
3.42 and 4.48 mA at 150, 200 and 250 uA. This design is 1.3 to 1.5 dB better at every I_t, for
0.02 to 0.08 mA more.

### The balanced class-A core (plan §4.3b, not built)

The plan measured a balanced class-A core in a scratch study (two halves cross-coupled, on the
older design, whose committed DR was 40.24 dB). The figures below are the plan's. They were
not run again on this design, and no balanced core is in the library.

| core | DR ff -40 C | idd ss 85 C | THD, worst | note |
|---|---|---|---|---|
| two halves at 80 uA, ideal common-mode damping | 40.34 dB | about 2.86 mA (estimate) | -50.7 dB (tt 27 C) | the same DR per supply as one half at twice the current |
| the same with real damping (3:1 inverters) | 40.37 dB | over 3 mA | -35.7 dB | the damping needs inverters as large as today's |

Two halves at I_t / 2 have the same full scale against the same noise power as one core at
I_t, so balancing gives no DR for the supply. Its common mode needs damping of about one I_t a
state, which brings the sign inverters and their noise back.

dr, dr_25 and dr_100 therefore stay unmet rows, out of reach within 3 mA on this mapping.

## Start-up on the high rail, and the crossings

The keep-alive into itune biases every node when itune = 0, but its 0.3 uA cannot charge the
36 pF state capacitors while the rail ramps 0 to 1.575 V in 1 us: the state nodes stay near
0 V until the tuning current arrives, and an injector (Q32, collector on the rail, emitter on
n3) sees 1.5749 V (run b56f38c, ss -40 C). A second branch of the keep-alive now makes a line
vcl, one npn13G2 Vbe over 0.17 V at about 8 uA (XRKC, XQD, XRCL in tune_bias), and npn13G2
followers from vcl hold the three state nodes (QCL1 to QCL3, synthesised into the core) and
the replica node est (XQCLE) at about 0.2 V during the ramp and through the dip when the
tuning current steps in. In operation the nodes sit near 0.31 V and the followers, 0.15 V
below their turn-on, carry under 0.1 uA. `signoff run` at 1a765a9 meets vce_startup_rail at
1.487 V (ss 85 C) and vce_startup at 1.429 V, and catches the fault below. Attempts on the way (startup bench at 1.575 V, ss,
ff and tt at -40 and 85 C, on copies): followers on the state nodes alone from a 2 uA line
left est's follower (XQR2) at 1.5746 V; with est clamped too, 2 uA left the nodes dipping to
0.055 V after the tuning step at ss 85 C (1.536 V); the committed 8 uA line gives 1.487 V worst
over all 15 corner points, and THD and IM3 move by under 0.05 dB (ff 85 C: -38.99 and
-27.10 dB). The planted fault `keepalive_removed` takes both branches out and must fail the
row.

The ac bench at the crossings (`make crossings`, signoff/logfilter-crossings.toml, the edge
tuned to 50 MHz, no mismatch, each run trimmed at 27 C on its own rail):

| crossing | mask on the tree of 1a765a9 | mask on the tree of 6fce99c | state |
|---|---|---|---|
| ss at -40 C, 1.5 V (1.425 and 1.575 V) | 0.27 dB (0.17 and 0.48) | 0.09 dB (0.05 and 0.11) | met |
| ff at 85 C on 1.455 V | 0.79 dB | 0.06 dB | met |
| ss devices, best-case resistors and capacitors, -40, 27, 85 C | 1.01, 0.93, 0.93 dB | 0.10, 0.30, 0.37 dB | met |
| ff devices, worst-case resistors and capacitors, -40, 27, 85 C | 0.33, 0.24, 0.31 dB | 0.28, 0.00, 0.21 dB | met |

The filter tunes, trims and meets the mask at every crossing since the lead follows the
tuning current (`make crossings` on the tree of 6fce99c, 61 s on 8 cores). Before it, the
mask followed the capacitors: it missed wherever they were at their best case.

## Where the DC gain's spread comes from

Over 40 mismatch samples at tt 27 C, `signoff sim signoff/logfilter.toml ac --schematic
--corner tt --at temp=27 --samples 40` on copies of the working tree that became 1a765a9 (in
/work/runs, not committed), with one family's mismatch removed at a time. The kit draws each
device's mismatch with `agauss` inside its subcircuit (four draws for an lv MOS, one for an
npn13G2); a removed family's instances used copies of the kit's subcircuits whose draws keep
their place in the sequence but have a spread of 1e-30, so every other device keeps exactly
its draws and the samples stay paired. A copy with the renamed subcircuits and nothing removed
gives the same 40 values as the design.

| mismatch in | sigma of dc_gain_db | mean | least | greatest |
|---|---|---|---|---|
| every device | 0.704 dB | -0.12 dB | -1.59 dB | +1.30 dB |
| all but the npn13G2 units | 0.497 dB | -0.12 dB | -1.41 dB | +1.05 dB |
| all but the bias mirrors (bias_src, bias_snk, tune_bias's MOS) | 0.686 dB | -0.12 dB | -1.52 dB | +1.23 dB |
| all but the sign inverters (neg_mirror, neg_mirror_k) | 0.489 dB | +0.01 dB | -1.30 dB | +1.05 dB |
| none of the three | 0.0003 dB | +0.014 dB | | |

Taken sample by sample, the npn13G2 units give 0.47 dB of sigma, the sign inverters 0.47 dB
and the bias mirrors 0.13 dB; the three add (what is left after removing each sample's three
effects has a sigma of 0.012 dB), and the rppd and cap_cmim mismatch is negligible. The
inverters and the npn13G2 units are the levers, not the bias mirrors, against the earlier
estimate of 0.27, 0.28 and 0.2 dB. A 40-sample sigma is good to about 11 %.

## The output trim

The trim scales the output current, so it moves the gain at every frequency alike and leaves
the edge alone. The expander QE no longer shares the last state's shifted node: a level shift
of its own, QSE, sits on the last state node, and the output current follows its bias. That
bias is 0.375 I_t from bias cells plus the trim cell `out_trim`, whose 127 PMOS unit cells of
I_t / 512 by W/L (1.25/8 um) are switched in binary groups at their gates by trim0 to trim6.
A second set of cells feeds a return mirror that takes the same current back out of the last
state node, so that node's balance does not follow the code (DR-1). The cells' gates share
vbp with every bias cell, so a step is a fixed fraction of I_t at every tuning current, and
the trim corrects only what does not move with current (DR-11, DR-15).

| figure | value | run |
|---|---|---|
| step at code 59 | 0.039 dB (hand calculation from the cell's measured step: 0.038 dB) | ac bench at tt 27 C, trim runs of 1de8755's tree |
| range about the nominal code 64 | -2.5 to +2.3 dB | the same, codes 0 and 127 of an earlier cut (I_t in the shift, 1 / 256 steps) |
| one step against a bias_src cell | 0.0887 (W/L gives 0.078: the narrow cells carry 13 % more) | `cells/tests/test_out_trim.py` |
| current returned against current taken | within 0.3 % of I_t at every code (return mirror 1.25/16 um; at 8 um, 0.4 %) | the same |
| gain at 100 kHz over 40 samples at tt 27 C | sigma 0.70 dB untrimmed, 0.012 dB trimmed, codes 23 to 94 | `signoff sim ... ac --samples 40` on 1de8755's tree |

The search (`search_code` in `benches/run.py`) measures the gain at the nominal code, at 32
codes away for the slope, then at the predicted code and its neighbours, and walks on while a
neighbour is nearer 0 dB; it takes four to five single-frequency AC runs. Its tests
(`benches/tests/test_trim.py`) check it against every code on synthetic trims, with unequal
bit weights, with the best code at either end of the range, and with 0 dB beyond either end,
which must fail.

Two layouts of the level shifts were compared at tt 27 C on the typical sample (scratch runs
of the thd and noise decks, not committed):

| last state's shift, output's shift | THD at 10 MHz | output noise, gain-normalised | rail current added at code 64 |
|---|---|---|---|
| one shared shift, I_t (before the trim) | -40.14 dB | 109.9 nA | |
| I_t and I_t | -39.43 dB | 110.9 nA | 1.36 I_t |
| I_t / 2 and I_t / 2 (committed) | -40.17 dB | 114.9 nA | about 0.14 I_t |

THD follows the bias sinks' current on the last state node: with the new sinks replaced by
ideal sources the I_t and I_t layout gives -39.97 dB. Halving both shifts keeps that current
where it was, so THD is unchanged, at a cost of 0.39 dB of noise, which the DR rows (out of
reach) carry.

## The passband shape, and the mask over mismatch

With the trim the gain at 100 kHz sits within 0.02 dB of 0 dB at 27 C in every sample, so what
the mask sees is the shape relative to that gain and its drift to -40 and 85 C and to the
25 and 100 MHz edges. On the trimmed design of 1de8755 the shape at tt 27 C had a bend of
-0.3 dB between 100 kHz and 1 MHz (the filtered bias lines) and a peak of +0.6 dB near 42 MHz
(the inverters' lag, which the fixed lead compensates at 50 MHz only: it grows at low current,
so the peak was worse at 25 MHz and gone at 100 MHz). Three designs were run over the 40
samples at tt and -40, 27 and 85 C, each with the trim (`signoff sim signoff/logfilter.toml ac
--schematic --corner tt --at temp=-40,27,85 --at vdd=1.5 --samples 40`, and the corner runs of
ac, ac25 and ac100 at 1.5 V):

| attempt | design | mask over 120 samples | above 0.5 dB | nominal mask, worst corner | mask_25 | mask_100 | run |
|---|---|---|---|---|---|---|---|
| 1 | the trim alone (1de8755) | 2.41 dB, -40 C, sample 34 | 75 | 1.18 dB, ff -40 C | 1.37 dB | 0.83 dB | 1de8755's tree |
| 2 | with 100 pF of MOS capacitance on vbn and vbp, the capacitors pre-distorted for the shifted-node poles, the lead for 220 ps | 1.60 dB, -40 C, sample 34 | 31 | 0.85 dB, ff -40 C | 1.20 dB | 0.52 dB | copy of 1de8755, not committed |
| 3 | the same with a lead that follows the tuning current (committed) | 1.21 dB, -40 C, sample 20 | 10 | 0.20 dB, ff -40 C | 0.30 dB | 0.52 dB, ff 85 C | copy of 1de8755; signoff run of 3b6fe2c below |

The line capacitors hold vbn and vbp above the rppd filters' corner, so the bend falls from
-0.32 to -0.04 dB. The third design's lead resistor (12.9 ohm) sits in series with an NMOS
switch (200/0.13 um) whose gate vlead is one long NMOS Vgs above the state node replica at
I_t / 40: in triode its resistance falls as the tuning current rises, as the inverters' lag
does, so the lead is larger at 25 MHz than at 100 MHz. A fixed lead cannot do both: 25 MHz
wanted about 350 ps and 100 MHz 250 ps or less, and from 300 ps the edge could no longer reach
100 MHz. Every lead that flattens the peak also lowers the top of the tuning range (102.4 to
97.4 MHz at 52.5 uA, ss 85 C), so the datasheet range now ends at 4.0 X (60 uA, 105.4 MHz).
The third design also brings IM3 from -27.6 to -38.0 dB at ff 85 C and THD from -39.0 to
-39.6 dB there, at 0.2 dB of DR and 0.09 mA at ss 85 C (one point each, copies of 1de8755).

What is left over mismatch is the shape itself: every sample that misses peaks at the ripple
maximum near 41 MHz, by up to 0.9 dB above its gain at 100 kHz at 27 C, and at -40 C the
trimmed gain drifts by up to +0.5 dB on top. With the family-removal copies of the study
above (on the design of 1a765a9), the peak's sigma over the 40 samples at 27 C is 0.37 dB with
every device's mismatch, 0.12 dB with the sign inverters' removed, 0.37 and 0.33 dB with the
npn13G2 units' or the bias mirrors' removed: the inverters' ratio spread sets the shape's
spread. The inverter bench over the same 40 samples gives a ratio of 3.0 with a sigma of about
3.3 % at tt 27 C, and twice the W and L of its NMOS or its PMOS pair hardly changes it, while
the lag at 50 MHz grows from 3.7 to 5.9 and 6.1 degrees (inverter bench on copies of 1de8755).
A split of the inverter bench's ratio over the same 40 samples (inverter bench at tt 27 C on
copies of 1de8755, one device group's mismatch removed at a time as above) puts 53 % of the
ratio's variance in the NMOS pair XN1 and XN2 and 38 % in the PMOS pair XP1 and XP2, and under
3 % in the cascodes, tune_bias and the bench's npn13G2 together. The kit draws a length
offset of 2 nm per instance, which does not shrink with W or m: at L = 0.13 um it is about
1.5 % of a device's current. Twice the length of both pairs at the same width halves the
ratio's sigma (3.5 to 1.7 %) and nearly doubles the lag (3.8 to 6.9 degrees at the 50 MHz
edge), so a fourth attempt lengthened both pairs (and those of neg_mirror_k) and retuned the
lead (280 ps, switch 105 um; copy of 4e0a71a, not committed):

| attempt | mask over 120 samples | above 0.5 dB | edge at the range's top, ss 85 C | mask_25 | IM3 worst | run |
|---|---|---|---|---|---|---|
| 3 (committed) | 1.29 dB, -40 C | 11 | 105.3 MHz | 0.44 dB | -37.9 dB | signoff run at 6fce99c |
| 4, longer inverter pairs | 0.60 dB, 85 C, sample 10 | 4 (all at 85 C) | 88.1 MHz | no 25 MHz edge at ss and sf -40 C | -32.0 dB, ff 85 C | copy of 4e0a71a |

The longer pairs bring the mask within 0.1 dB of its limit, but their lag needs a lead that
the switch cannot shrink fast enough with current: the edge at the top of the range falls to
88 MHz (with no lead at all it is 105 MHz), the lead overshoots at -40 C so that the 25 MHz
edge is lost at ss and sf, and IM3 loses 5 dB. It was not adopted. The mask row stays pending
as out of reach on this core after these attempts, with the committed design's figure.

`make mc` runs the same ac bench, trim included, over 200 samples at tt 27 C with signoff's
fixed seeds 1 to 200 (samples 1 to 40 are the sign-off's). On the tree of 6fce99c (211 s on
8 cores, 25 CPU-minutes):

| figure | value |
|---|---|
| gain at 100 kHz before the trim | mean +0.15 dB, sigma 0.71 dB, -1.45 to +2.44 dB |
| trim codes | 6 to 106 |
| samples the trim could not take | 0 of 200 |
| mask after the trim | 1.19 dB worst, 16 of 200 samples above 0.5 dB |

On the design of c26d938 (the last schematic pass), `make mc` on the tree of 5194aff (360 s on
8 cores, 36 CPU-minutes) gives an untrimmed gain of mean -0.25 dB, sigma 0.72 dB (-1.77 to
+1.47 dB), codes 27 to 117, no sample untrimmable, and 9 of 200 samples above 0.5 dB of mask,
0.91 dB worst. On the design of 9fd13ab, with vbp's line capacitor in thick oxide, `make mc`
on the tree of f5cd4d8 (240 s on 8 cores, 30 CPU-minutes) gives mean -0.07 dB, sigma 0.72 dB
(-1.60 to +1.65 dB), codes 23 to 111, none untrimmable, and 15 of 200 samples above 0.5 dB,
1.01 dB worst.

## The last schematic pass: the levers of plan §4.3b

Two scratch studies (plan §4.3b) had found four levers that cost little supply. Each was run
here on its own and then together, at the corners where its rows bind, with `python3
logfilter/study/core.py VARIANT` (`CORE_JOBS=3`, one `signoff sim ... --schematic` run per
point). The variants named here are the ones in `core.py` at commit c26d938. The first group
ran on copies of the design of 33988df (16-unit 2.94:1 inverters, 73/30/49 MIM units, offset
0.3 I_ref), the second on copies of f1e3c52 (3:1 inverters and 78/32/52 units of 19.38 um), the
third on copies of the committed design c26d938.

| variant | change | DR ff -40 C | DR ss -40 C | idd ss 85 C | THD ff 85 C | thd25 ff 85 C | edges ff -40 / ss 85 C | IM3 fs 85 C | state 2 least, fs 85 C | mask_100 ff 85 C |
|---|---|---|---|---|---|---|---|---|---|---|
| lever_base | 33988df as it is | 40.23 | 41.42 | 2.473 | -39.71 | -38.82 | 21.97 / 105.3 | -37.92 | 0.401 | 0.556 |
| iref_half | I_ref = I_t / 2, est at I_t / 20 | 40.74 | 41.89 | 2.555 | -40.39 | -39.13 | 21.83 / 104.9 | -38.95 | 0.419 | 0.523 |
| shift_full | output level shift at I_t (trim shift 1.0, fixed 0.875) | 40.47 | 41.63 | 2.591 | -39.49 | -38.57 | 21.96 / 104.9 | -37.76 | 0.396 | 0.570 |
| base_c30 | 30 pF across the output level shift | 40.70 | 41.85 | 2.481 | -39.93 | -38.99 | 21.89 / 104.6 | -37.97 | 0.401 | 0.602 |
| shift_full_c30 | both | 40.70 | 41.84 | 2.599 | -39.71 | -38.75 | 21.86 / 104.0 | -37.78 | 0.396 | 0.610 |
| vref40 | vref 0.40 V | 40.47 | 41.54 | 2.501 | -39.52 | -38.56 | 21.21 / 104.4 | -38.29 | 0.421 | 0.463 |
| offset02 | state 2's offset 0.2 I_ref | 40.52 | 41.71 | 2.415 | -40.38 | -39.28 | 22.05 / 105.4 | -36.51 | 0.308 | 0.538 |
| offset01 | 0.1 I_ref | 40.84 | 42.03 | 2.360 | -40.61 | -39.95 | 22.09 / 104.8 | -34.26 | 0.219 | 0.469 |
| offset0 | none | 41.12 | 42.31 | 2.321 | -40.77 | -40.04 | 22.25 / 103.3 | -31.45 | 0.145 | 0.384 |
| study_combo | I_ref, shift at I_t, vref, offset 0 (the studies' combination) | 42.22 | 43.33 | 2.522 | -42.03 | -40.32 | 21.33 / 102.9 | -32.02 | 0.159 | 0.359 |
| combo_o0 | I_ref, 30 pF, vref, offset 0 | 42.56 | 43.57 | 2.409 | -42.56 | -40.85 | 21.15 / 102.2 | -32.17 | 0.162 | 0.398 |
| combo_o2 | the same, offset 0.2 | 41.85 | 42.83 | 2.533 | -41.12 | -40.26 | 20.59 / 103.5 | -37.85 | 0.348 | 0.479 |
| combo_o3 | the same, offset 0.3 | 41.56 | 42.49 | 2.603 | -40.33 | -39.16 | 20.56 / 103.2 | -39.74 | 0.446 | 0.518 |
| final_o20_c30 | combo_o2 on f1e3c52 | 41.74 | 42.78 | 2.494 | -41.16 | -40.46 | 21.59 / 103.7 | -37.60 | 0.334 | 0.500 |
| final_o15_c30 | offset 0.15 | 41.93 | 42.97 | 2.460 | -41.83 | -41.00 | 21.64 / 103.7 | -36.39 | 0.286 | 0.494 |
| final_o10_c30 | offset 0.1 | 42.12 | 43.16 | 2.432 | -42.66 | -41.27 | 21.71 / 103.5 | -35.05 | 0.239 | 0.494 |
| final_o15_mos25 | offset 0.15, 25 lv NMOS units (10 x 10 um) for the 30 pF | 42.12 | 43.09 | 2.493 | -42.27 | -41.38 | 21.46 / 102.8 | -33.63 | 0.219 | 0.574 |
| final_o15_pmos25 | the same with lv PMOS units | 41.84 | 42.84 | 2.461 | -41.83 | -41.00 | 21.65 / 103.6 | -36.39 | 0.286 | 0.496 |
| new | c26d938 with 25 PMOS units | 41.65 | 42.66 | 2.495 | -41.15 | -40.46 | 21.60 / 103.6 | -37.59 | 0.334 | 0.502 |
| new_b50 | c26d938 (50 PMOS units, 60 pF) | 41.74 | 42.76 | 2.489 | -40.98 | -40.32 | 21.66 / 104.7 | -37.60 | 0.334 | 0.469 |

DR is in dB and the figure of the noise bench, idd in mA at trim code 127, THD and IM3 in dB,
edges in MHz at the ends of the datasheet range, state 2's least current over I_ref from the
two-tone bench (below), the mask in dB. The design of c26d938 is new_b50; the committed one
adds vbp's line capacitor in thick oxide (the section on IM3 and mask_100 attempts), and its
rows at every corner are in the figures table of `logfilter/README.md`.

**I_ref = I_t / 2.** The class-A bias of the input and the output doubles, and the full scale
with it. The output noise grows too (the expander's gain follows I_ref), but less than the
signal, and the input and output bias mirrors carry more current for the same noise: +0.5 dB
of DR for 0.08 mA, and THD and IM3 gain 0.7 and 1 dB. The state node replica est in tune_bias
follows it (XQR2 at I_t / 20), which a cell test ties to `tuning.iref_ratio`.

**The output level shift and its bias.** The expander's output current follows the current of
its level shift QSE, so the noise of QSE and of its bias (XB5 and the trim cells) reaches the
output without passing through any integrator. The noise study's split (`study/noise.py`)
divides the MOS share in proportion to the totals ngspice reports for each device, which sum
to about 5.7 times the MOS share, and put 12 % of the noise power on XB5. Replaced by a
noiseless source of the same current (scratch copy of the noise deck at ff -40 C, 33988df),
XB5 holds 4.3 %. Raising the shift to I_t (shift_full) gains 0.24 dB of DR but costs 0.12 mA
and 0.2 dB of THD, and with the trim's step still I_t / 512 it halves the trim's range to about
+-1.1 dB, where the untrimmed gain spreads by 0.71 dB sigma (`make mc`). A capacitor across QSE
does better: se follows the last state node by one Vbe, so no signal crosses it, while the
noise of QSE and its bias is shorted above a corner of I_se / (2 pi n Ut C). With it the shift
current no longer matters (base_c30 and shift_full_c30 give the same DR), so the shift stays at
I_t / 2 and the trim keeps its range. An lv NMOS capacitor (gate on se) puts its channel's
junction, about 9 % of its gate capacitance, on the state node, which adds to C3 and moved the
mask and IM3 by 0.08 and 2.8 dB (final_o15_mos25). An lv PMOS with its gate on the state node
and its channel and n-well on se leaves C3 alone and matches the ideal capacitor within 0.1 dB
of DR and 0.003 dB of mask_100 (final_o15_pmos25 against final_o15_c30).
Its gate leaks about 6 nA per unit at ff 85 C (a single-device deck), 0.3 uA in all, which
takes 0.2 to 1 % of QSE's current at the ends of the tuning range. The design takes 50 units
(60 pF, 5000 um2, under the MIM in the layout): against 25 units it brings mask_100 from 0.502
to 0.469 dB at ff 85 C and 0.582 to 0.536 dB at sf 85 C.

**vref 0.40 V.** Every state node rises by 50 mV, which gives the sinks headroom at the top of
the range (mask_100 0.556 to 0.463 dB) and lowers every Vce by 50 mV, at 0.2 dB of THD. The
PMOS sources lose as much: the committed design's rows on 1.455 V are in the README.

**State 2's offset (second review, case 3).** The two-tone bench now prints state 2's current
over I_ref: `state2_least_iref`, the least of the state current itself (from node n2 against
its operating point), and `state2_min_iref`, the least of its quiescent value plus its
components at the two tones, which is what class A needs above zero and which, unlike the
exponential, can fall below it. The two tones swing state 2 by about 0.86 I_ref, not 1.04 as
the ladder's gain of 2.08 suggests. By a second route, the AC gain from iin to n2 at 44 and 48
MHz (820.6 and 825.0 V/A at tt 27 C, the two-tone run's operating point of lever_base, I_ref
42.1 uA) gives 0.427 and 0.429 I_ref per tone with nUt = 26.3 mV, so 1.3 - 0.856 = 0.444
against the bench's 0.429. With no offset at all state 2 keeps 0.16 I_ref at fs 85 C
(combo_o0), so the least offset that holds it above zero is none. The offset also sets IM3: the
negative injector Q23 carries X_3 / X_2, so a smaller state 2 swings the sign inverter over a
wider range, where its lag and its large-signal ratio distort. From offset0 to lever_base each
0.1 I_ref of offset is worth about 2 dB of IM3 and costs about 0.3 dB of DR, 0.35 dB of THD at
ff 85 C and 0.05 mA. The design takes 0.2 I_ref, the largest that keeps thd_25 met at ff 85 C
(-40.3 dB, against -39.2 dB at 0.3), with state 2 at 0.33 I_ref or more at fs 85 C (0.30 I_ref
or more at every corner point in the sign-off of 9fd13ab).

## Bench run time

The trim adds a tuned AC run at 27 C and four or five single-frequency runs to every mask and
noise bench, so the benches were made cheaper where no figure moves:

| change | what it saves | check |
|---|---|---|
| every operating point after a run's first starts from the previous one as nodesets | the operating point from nothing takes about 760 iterations of dynamic gmin stepping, from the previous point 6 to 8 | the op at tt 27 C from both gave the output current to 5e-7 |
| KLU in every deck but the first operating point and the noise analysis | about three quarters of an AC step (14.4 to 3.9 s on the first step of the trimmed design) | gain within 0.0004 dB and node voltages within 0.2 uV of ngspice's default solver at tt 27 C; THD identical to 0.001 dB |
| THD at 250 time steps a period instead of 500 | about 8 s a run | thd, thd25 and thd100 at tt 27, ff 85 and ss -40 C moved by 0.008 dB at most |
| the two tones at 0.15 ns steps instead of 0.1 ns | about 5 s a run | IM3 at the same three points moved by 0.034 dB at most |
| start-up at 2 ns steps instead of 1 ns | about 4 s a run | worst Vce at ss and tt, -40 and 85 C on 1.575 V unchanged to 0.1 mV |

The THD and two-tone checks were made on the design of 1de8755's parent (scratch clones, three
repeats each), the others on the trimmed design (scratch decks). KLU from nothing fails at
some corners (design review, case 8), so the first operating point of every bench keeps
ngspice's default solver.

## IM3 and mask_100 attempts on the last schematic pass

Every figure in this section is a line of `signoff sim signoff/logfilter.toml BENCH --schematic
-j 1 --corner C --at temp=T --samples 0`, run by `python3 logfilter/study/core.py VARIANT` on a
copy of the design of c26d938 with the variant's edits (core.py at the commit that adds this
section), unless the text names a hand deck. The committed design is `base21` and
`base21_guard`. Of these attempts none was adopted; a third attempt on mask_100 made after
them (M3, below) was, in commit 9fd13ab.

### Where the trimmed gain goes at 100 MHz and 85 C

The trim holds the gain found at 27 C and a 50 MHz edge. At ff the held code leaves the gain at
100 kHz at -0.838 dB with the edge at 100 MHz and 85 C (ac100), -0.279 dB at 50 MHz and 85 C
(ac) and +0.299 dB at 25 MHz and -40 C (ac25). To find the part that moves, the ac100 run's
own deck was rebuilt as scratch decks (its header and cells, code 77 held, a 0 V source in series
with every bias cell, trim cell and inverter output, an operating point and an AC point at
100 kHz at the tuning currents of `benches/start_itune.csv`; scratch decks, not committed).
They reproduce the bench's gain to 0.001 dB. Replacing one family at a time with ideal
elements of the design ratio leaves this drift from 27 C and 50 MHz to 85 C and 100 MHz:

| replaced by ideal elements | drift |
|---|---|
| none | -0.834 dB |
| the sign inverters (3:1 current-controlled sources) | -0.568 dB |
| bias_src and bias_snk (currents of I_t / 40 each) | -0.543 dB |
| out_trim | -0.491 dB |
| all three | +0.057 dB |

The currents behind it, as fractions that the design wants constant, and the share of each
(a DC model of the core's three node equations with the exponential law of every injector,
fed with the measured currents, gives -0.87 dB for the whole drift; each share moves one figure
from its 27 C value to its 85 C value):

| figure | 27 C, 50 MHz (13.9 uA) | 85 C, 100 MHz (40.1 uA) | share |
|---|---|---|---|
| bias_src cell over bias_snk cell | 0.9931 | 0.9657 | -0.51 dB |
| static ratio of the inverters of Q23 and Q12 | 3.040, 3.045 | 3.109, 3.085 | -0.15, -0.08 dB |
| trim cell over its W/L share of a bias_src cell | 1.168 | 1.137 | -0.10 dB |
| current returned out of n3 over the trim's into se | 1.036 | 1.013 | +0.02 dB |
| vbp above XP1's gate (vbpr) | 1.44 mV | 5.52 mV | |

The sources lose against the sinks because vbp does not sit at the reference diode's gate. Gate
current flows into the line and out through XRP (about 19 kohm): XCP, 10,000 um2 of lv PMOS at
a Vsg of 0.5 to 0.64 V, leaks about 60 nA at 27 C and 50 MHz and 0.22 uA at 85 C and 100 MHz.
With XCP replaced by an ideal 100 pF capacitor in the hand decks, vbp sits 0.31 and 1.32 mV
high (the cells' own gates) and the drift falls to -0.578 dB; an ideal capacitor on vbn as
well, whose MOS capacitor is biased below threshold, moves it by under 0.01 dB. The other
candidates moved it less: a resistor in series with XP1's drain, to bring its Vsd to the
sources' (2, 3.5 and 5 kohm), gave -0.81, -0.78 and -0.73 dB, and a resistor in XP1's source
(100 and 150 ohm) gave -0.66 and -0.58 dB but moved -40 C at 100 MHz by +0.16 and +0.23 dB and
85 C at 25 MHz by -0.10 and -0.15 dB. What raises the inverters' static ratio with current was
not isolated.

### Attempts on mask_100

Both attempts make XCP a MIM capacitor, which carries no gate current (`vbp_mim30`,
`vbp_mim15` with `_guard` and `_twotone`):

| figure | committed | M1: 30 pF MIM (50 units of 20 x 20 um) | M2: 15 pF MIM (25 units, XCP's own area) |
|---|---|---|---|
| mask_100, ff 85 C (ac100) | 0.469 dB | 0.239 dB | 0.290 dB |
| mask_100, sf 85 C | 0.536 dB | 0.338 dB | 0.390 dB |
| mask, tt 27 C and ff 85 C (ac) | 0.000, 0.058 dB | 0.015, 0.037 dB | 0.000, 0.086 dB |
| mask_25, ff -40 C (ac25) | 0.299 dB | 0.183 dB | 0.151 dB |
| edge at the range's top, ss 85 C, and bottom, ff -40 C (tune) | 104.71, 21.66 MHz | 105.45, 21.95 MHz | 104.96, 21.90 MHz |
| THD and thd25, ff 85 C | -40.98, -40.32 dB | -41.13, -40.42 dB | -41.12, -40.40 dB |
| idd, ss 85 C (supply) | 2.489 mA | 2.468 mA | 2.471 mA |
| DR, ff -40 C (noise) | 41.74 dB | 41.76 dB | 41.79 dB |
| mask_100 at ff -40, ss -40 and tt 27 C | 0.042, 0.082, 0.080 dB | 0.020, 0.140, 0.051 dB | 0.000, 0.162, 0.101 dB |
| mask_25 at ff 85 and ss -40 C | 0.120, 0.156 dB | 0.189, 0.119 dB | 0.242, 0.125 dB |
| start-up Vce, ss 85 C, on 1.5 and 1.575 V | 1.407, 1.463 V | 1.409, 1.465 V | 1.403, 1.458 V |
| IM3 at fs 85, ff 85 and tt 27 C (twotone) | -37.60, -37.50, -39.72 dB | not run | -36.87, -35.17, -38.76 dB |
| adopted | | no | no |

Both meet mask_100 with every other row they touch, but M2 loses 0.7 to 2.3 dB of IM3, and
M1 was not run on the two tones. The loss comes from the bias balance, not from the line: an
ideal 100 pF added on vbp changes IM3 by under 0.05 dB on either design (`x_cp100`,
`x_mim15_cp100`; on vbn, `x_cn100`, the same). Without the leakage the sources at 85 C and
50 MHz carry 1.8 % more against the sinks (0.9884 to 1.0066 in the hand decks, ff), which
moves every state's quiescent current, and state 2's least current in the two tones falls
from 0.35 to 0.30 I_ref at ff 85 C. mask_100 and IM3 therefore pull on the same balance at
85 C. A fix for mask_100 that keeps IM3 has to leave the sources' balance at 50 MHz where it is
and correct only what grows with current; the trim cells' and the inverters' shares (0.33 dB
together) are the candidates.

A third attempt keeps XCP a MOS capacitor in the same 10,000 um2 (so it can still sit under
the MIM), in thick oxide: 100 units of sg13_hv_pmos 10 x 10 um, about 40 pF at Vsg 0.85 V, whose
gate current in a single-device deck is below 1e-15 A at ff 85 C (`xcp_hv100`; `xcp_hv40`, 40
units, gives 0.288 and 0.389 dB of mask_100). On a copy of 5d72c74 with the FINAL_POINTS and
noise at tt 27 C, ac at ff 85 C and ss -40 C:

| figure | committed (c26d938) | M3: XCP as 100 units of thick-oxide PMOS |
|---|---|---|
| mask_100, ff and sf 85 C | 0.469, 0.536 dB | 0.233, 0.330 dB |
| mask, tt 27, ff 85 and ss -40 C | 0.000, 0.058, 0.060 dB | 0.000, 0.038, 0.036 dB |
| mask_25, ff -40 C | 0.299 dB | 0.190 dB |
| edges, top ss 85 C and bottom ff -40 C | 104.71, 21.66 MHz | 105.52, 21.91 MHz |
| THD, thd25 and thd100, ff 85 C | -40.98, -40.32, -42.74 dB | -41.13, -40.41, -42.67 dB |
| idd, ss 85 C | 2.489 mA | 2.469 mA |
| DR, ff -40 and tt 27 C | 41.74, 43.03 dB | 41.75, 42.97 dB |
| IM3, fs 85, ff 85 and tt 27 C | -37.60, -37.50, -39.72 dB | -36.82, -35.13, -38.71 dB |
| state 2's least current, fs 85 C | 0.334 I_ref | 0.318 I_ref |
| adopted | | yes |

It meets mask_100 at both corners and every other specification row it touches, and loses
IM3 as M2 does, by the same bias balance. IM3 is a project row that misses either way, while
mask_100 is the specification's, and a bias that rests on a gate current through a 19 kohm
resistor moves with oxide thickness and temperature in a way the trim cannot follow. The
design therefore takes M3 (commit 9fd13ab). Its rows at every corner are in the figures table
of the README. The full sign-off shows what the guard points did not: the mask over the 120
mismatch samples misses in 3 (one at each temperature, 0.607 dB worst) against 1 (0.574 dB)
at c26d938, each by its passband peak, and `make mc` 15 of 200 against 9. The leak had held
the sources up to 1.8 % below the sinks; without it the samples whose inverters run high
peak a little more (the cause of the shift was not isolated further). A source current short
of the sinks acts on a state as a small damping term, so a deliberate one (a bias_snk cell on
a state node is 2.5 % of I_t) is the lever this suggests; it was not tried.

### The sign inverter over the signal swing

IM3 follows the inverter's delay over the signal, not its delay at the quiescent point. Hand
decks from the inverter bench's deck (tt 27 C, the lines held at the 50 MHz edge's tuning
current, the injector current swept; scratch) give, with the injector current in units of
I_t / 2:

| injector current | 0.2 | 0.5 | 1 | 1.8 |
|---|---|---|---|---|
| delay at 46 MHz, whole inverter | 883 ps | 361 ps | 214 ps | 167 ps |
| PMOS half (to the current into XNC) | 394 ps | 175 ps | 116 ps | 96 ps |
| NMOS half | 489 ps | 186 ps | 97 ps | 72 ps |
| Vds of XNC | 9 mV | 50 mV | 126 mV | 214 mV |
| static ratio | 3.036 | 2.979 | 3.012 | 3.052 |

At low current XN1's gate, its own Vgs of 0.39 V, is only millivolts above the drain that XNC
holds at the state node's voltage, so XNC falls into triode and the NMOS diode's loop slows
fourfold. XPC1 is squeezed the same way (0.10 V of Vsd at 0.2). In the two tones state 2 swings
down to about a third of its quiescent current, so the delay is modulated by the signal, which
the lead, a linear element sized at the quiescent point, cannot follow. In the two tones
state 2's current falls to 0.33 I_ref against its quiescent 1.2 I_ref.

### Attempts on IM3

| figure | committed | I1: XP1, XP2 at 1.5 um (twice the density), lead 137 ps | I2: NMOS gates through a follower, pair at 2.5 um fingers | I3: XN1, XN2 at L = 0.13 um |
|---|---|---|---|---|
| IM3, fs 85, ff 85, tt 27 C | -37.60, -37.50, -39.72 dB | -36.41, -37.42, -38.02 dB | -39.99, -39.34, -41.41 dB | -38.91, -38.04, -40.52 dB |
| mask_100, ff and sf 85 C | 0.469, 0.536 dB | 0.250, 0.265 dB | 0.558 dB, no 100 MHz edge (86.7 MHz at 60 uA) | 0.589, 0.628 dB |
| mask, tt 27 and ff 85 C | 0.000, 0.058 dB | 0.009, 0.030 dB | 0.002, 0.142 dB | 0.000, 0.153 dB |
| mask_25, ff -40 C | 0.299 dB | 0.265 dB | 0.505 dB | 0.416 dB |
| edges, top ss 85 C and bottom ff -40 C | 104.71, 21.66 MHz | 102.14, 21.69 MHz | 65.81, 22.51 MHz | 98.92, 23.19 MHz |
| THD and thd25, ff 85 C | -40.98, -40.32 dB | -41.12, -40.39 dB | -40.80, -40.04 dB | -40.41, -39.60 dB |
| idd, ss 85 C | 2.489 mA | 2.474 mA | 2.753 mA | 2.501 mA |
| inverter bench at tt 27 C: ratio, DC and 1 MHz | 3.012 to 3.024, 3.010 to 3.073 | 2.990 to 3.023, 3.002 to 3.072 | 2.731 to 2.940, 2.455 to 3.034 | 2.951 to 3.003, 3.001 to 3.085 |
| the same: lag at the 25, 50, 100 MHz edges | 2.98, 3.88, 5.98 deg | 2.72, 3.49, 5.16 deg | 2.08, 2.80, 3.88 deg | 2.39, 3.20, 4.89 deg |
| delay at 46 MHz at 0.2 and 1 of the swing | 883, 214 ps | 748, 193 ps | 526, 154 ps | 658, 176 ps |
| variant | `base21` | `x_pmos_dense`, `im3_pmos_dense` | `im3_follower` | `im3_nmos_short_l155`, `im3_nmos_short` |
| adopted | | no | no | no |

The inverter bench figures are `signoff sim signoff/logfilter.toml inverter --schematic -j 1
--corner tt --at temp=27` on copies of c26d938 with the same cell edits (scratch). I2's
follower is an NMOS of 4 x 5/0.13 um from XNC's drain to XN1's and XN2's gates, sunk by a
2/2 um NMOS on vcn: it keeps XNC saturated at low current and brings IM3 within 0.01 dB of
the row at fs 85 C, but the follower's Vgs comes out of the PMOS output's headroom, so at the
top of the range XPC2 collapses (inverter bench at ss 85 C: the ratio at 1 MHz falls to 2.10
at 600 uA) and the edge at the top falls to 65.8 MHz. I3's shorter NMOS pair has a threshold
80 mV higher, which keeps XNC out of triode, and gains 0.5 to 1.3 dB, but the top edge falls
below 100 MHz, mask_100 gets worse and thd25 misses. A 0.13 um pair also nearly doubles the
ratio's spread from the kit's 2 nm length offset per device (above), which was not run over
mismatch. I1 is faster at the quiescent point but loses IM3.

Probes that a design cannot draw, on the same copies (twotone at fs 85, ff 85 and tt 27 C):
the follower with an ideal 20 uA sink gave -40.11, -40.63, -41.27 dB with the lead at 155 ps
(`x_follow_ideal_l155`) and -39.04, -39.97, -40.19 dB at 115 ps (`x_follow_ideal`); 20 uA
more through both halves of each inverter with 60 uA back into the state node gave -38.63,
-38.99, -39.90 dB (`x_pedestal_ideal`, lead 140 ps); I3 with the lead at 125 ps gave -38.49,
-37.72, -40.13 dB. On M2, leads of 175 and 195 ps (`x_lead175_mim15`, `x_lead195_mim15`) gave
-37.21, -35.33, -39.04 dB and -37.50, -35.55, -39.45 dB, up to 0.7 dB better than M2 alone,
but cost mask_100 (0.320 and 0.357 dB at ff 85 C) and at 195 ps the top edge (97.3 MHz). In
both cases tried, a lead shorter than 155 ps lost IM3 although the inverter had become faster.

What IM3 needs is an NMOS diode that stays in saturation over the swing without a follower's
level shift, which the 1.5 V rail does not leave room for at the top of the range with this
PMOS half, and a PMOS half whose cascode is not squeezed at low current. Neither was found
within these attempts.

## What is left

Figures from `signoff run signoff/logfilter.toml` in the `.ci/run` of c103c4d; the table is in
the README.

- DR is 3.3 dB short at ff -40 C (41.75 dB) and short at every point of dr and dr_25, out of
  reach within 3 mA (the DR floor, above): the npn13G2 units alone would allow 46.8 dB, and
  45 dB by current alone needs about 6.6 mA.
- The mask over mismatch misses in 3 of 120 samples (0.609 dB at tt -40 C), by the passband's
  peak, which the sign inverters' ratio spread sets (above). The bias balance between the
  sources and the sinks moves that peak too (M3, above), and is the next lever to try.
- IM3 at 46 MHz misses at 12 of 15 points (-35.1 dB at ff 85 C). The sign inverters' lag and
  large-signal ratio set it, and state 2's offset, which THD bounds at 0.2 I_ref, trades it
  against THD (the last schematic pass, above). Its delay over the signal swing, and three
  attempts on it, are in the section on IM3 and mask_100 attempts.
- The edge is the highest frequency at which the gain falls through -1 dB below its value at
  100 kHz. In a sample whose ripple runs deeper than that, the crossing is the valley's, and
  the search tunes the sample to the current where the valley's crossing sits at 50 MHz:
  samples 9 and 30 at tt -40 C went to 32.5 and 33.2 uA against 11 to 13.5 uA for the
  others, and their masks (0.12 and 0.16 dB) were judged there. A listed miss
  (`misses:logfilter:search_valley_edge`, a strict expected failure in
  `benches/tests/test_run.py`) until the search fails such a sample instead.
- The inverter's small-signal ratio sits 1 to 3 % above 3 with the whole-unit NMOS pairs.
- The operating point converges only with simulator aids (a 10 Gohm shunt on every node and
  gmin 1e-11), and from nothing only with ngspice's default solver (design review, case 8).
