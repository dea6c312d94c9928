# The filter's noise and dynamic range: prediction and check

The specification's own study (plan §4.5). Its method follows the dissertation on
low-voltage wide-dynamic-range log-domain filters in `../shared/references/`, §5.2 and §5.3:
the output noise and the dynamic range come from small-signal analysis, without transients,
and one transient with explicit noise sources checks them. `noise.py` does both; `make
noise-study` runs it through `signoff sim` on the schematic netlist that signoff hands it, with
the edge tuned to 50 MHz as in the noise bench. Its tests are `tests/test_noise.py`.

## Method

- **Prediction** (bench `noisepred`, every corner and temperature): .noise of the output
  current from 1 kHz to twice the edge, its spectrum integrated by the script (trapezoid in
  power), against the full scale I_ref / (2 sqrt 2) rms, I_ref read from the operating point
  as in the noise bench. The split by device group comes from ngspice's per-device totals:
  the npn13G2 units' (each the root sum of its own sources, so they add up) and the rppd
  resistors' are taken as they are; the MOS devices' totals do not add up (summed they come to
  about twice the whole), so the MOS share is what the others leave, divided among the bias
  mirrors, the sign inverters and tune_bias in proportion to their reported totals. That
  division is approximate: it put 12 % of the power on one bias device whose removal takes
  out 4.3 % (`core.md`, the last schematic pass), so a single device's share is measured by
  replacing it with a noiseless source. The SNDR
  against input amplitude uses DC and AC runs only: the noise above, and the harmonics of a
  sine through the DC transfer curve from iin to iout (a DC sweep about the input bias).
- **Check** (bench `noisetran`, tt 27 C only): the same netlist, no signal, with a noise
  current source across each npn13G2 junction (2 q Ic collector to emitter, 2 q Ib base to
  emitter) and across each MOS channel (PSP's own thermal channel noise `sid` at the operating
  point), 457 sources drawn by ngspice's `trrandom` (the header's fixed seed), each value held
  0.625 ns (a sixteenth of the edge's period: white within 5 % to four times the edge). The
  output current is averaged over 16 Hann windows of 1 us with half overlap (9 us of
  transient) and integrated over the bins from 1 to 100 MHz; .noise is integrated over the same
  band at the same operating point. A second transient adds a full-scale 10 MHz sine (peak
  I_ref / 2); the noise of both, away from the tone and its harmonics (their bins and one on
  each side left out, the rest scaled to the band), gives the noise rise of class-A modulation.

The script's own checks (17 tests): the .noise of one RC pole integrates to kT/C within
0.2 dB; the band is twice the edge, and integrating to the edge instead gives a different
answer (the planted fault `noise_band` in `signoff/logfilter.toml` makes that test fail);
two unequal corner results give the same worst in either order; missing or garbled spectra,
a band beyond the spectrum, a record too short for 16 windows and a run without figures fail;
the noise sources' sigma against a hand calculation; held white noise through the Welch
estimate within 0.3 dB of its sinc-shaped PSD; the static harmonics of y = x + 0.1 x^2.

## Prediction per corner and temperature

`make noise-study` on the tree of commit f5cd4d8 (the design of 9fd13ab: I_ref = I_t / 2, vref
0.40 V, state 2's offset 0.2 I_ref, the bypass across the output level shift, vbp's line
capacitor in thick oxide, even MIM counts and whole-unit 3:1 inverters), the noise bench's
`dr_db` from `signoff run signoff/logfilter.toml` at 9fd13ab at the same points. Both trim the
output to 0 dB first, as a die is. Every point's figures are in `build/noise-study/pred` after
the run.

| corner | DR predicted (dB) | noise (nA rms) | noise bench dr_db | share of the noise power: npn13G2 / bias mirrors / sign inverters / tune_bias and rppd (%) | peak SNDR (dB) |
|---|---|---|---|---|---|
| ff -40 C | 41.72 | 170.8 | 41.75 | 31 / 25 / 37 / 5 | 39.79 |
| ff 27 C | 42.58 | 197.6 | 42.62 | 29 / 25 / 39 / 5 | 39.74 |
| ff 85 C | 43.39 | 218.0 | 43.42 | 28 / 25 / 41 / 5 | 39.51 |
| fs -40 C | 42.22 | 184.6 | 42.25 | 31 / 23 / 38 / 6 | 40.40 |
| fs 27 C | 42.93 | 213.6 | 42.96 | 29 / 24 / 41 / 6 | 40.25 |
| fs 85 C | 43.56 | 237.3 | 43.59 | 28 / 24 / 42 / 5 | 40.04 |
| sf -40 C | 42.22 | 183.2 | 42.25 | 31 / 23 / 38 / 6 | 40.47 |
| sf 27 C | 42.91 | 211.7 | 42.95 | 29 / 24 / 40 / 6 | 40.41 |
| sf 85 C | 43.57 | 234.5 | 43.60 | 28 / 24 / 41 / 6 | 40.16 |
| ss -40 C | 42.74 | 199.5 | 42.77 | 31 / 22 / 39 / 6 | 40.83 |
| ss 27 C | 43.41 | 229.4 | 43.43 | 29 / 23 / 41 / 6 | 40.68 |
| ss 85 C | 43.99 | 254.1 | 44.02 | 28 / 23 / 43 / 6 | 40.51 |
| tt -40 C | 42.26 | 183.0 | 42.29 | 31 / 23 / 38 / 6 | 40.46 |
| tt 27 C | 42.94 | 211.7 | 42.97 | 29 / 24 / 40 / 6 | 40.37 |
| tt 85 C | 43.57 | 235.0 | 43.60 | 28 / 24 / 42 / 5 | 40.12 |

The worst predicted DR is 41.72 dB at ff -40 C, against the row's 45 dB. The prediction and
the noise bench agree to 0.03 dB or better at every point: they integrate the same .noise, the
script by the trapezoid over the log-spaced points, ngspice by its own rule. The MOS devices
hold about two thirds of the noise power at every point; the npn13G2 units' shot noise, the
floor of a log-domain filter at this current, a little under one third. With I_ref at I_t / 2
the sign inverters, whose noise does not grow with I_ref, hold the largest MOS share.

SNDR against the input's peak amplitude at tt 27 C (the fraction of the full scale I_ref / 2):
3.0 dB at 1 %, 23.0 dB at 10 %, 32.5 dB at 30 %, 36.8 dB at 50 %, 39.1 dB at 70 % and 40.4 dB
at full scale, where it peaks: the static distortion of the DC transfer curve (about -43.9 dB
of harmonics at full scale) takes 2.6 dB off the DR there. It is a static estimate: the thd
bench, a 10 MHz sine through the whole filter, gives -43.0 dB at tt 27 C (run 9fd13ab), so
the SNDR at full scale and 10 MHz is nearer 40 dB.

## The transient against the prediction (tt 27 C)

| figure | value | run |
|---|---|---|
| output noise, 1 to 100 MHz, transient with explicit sources | 168.1 nA rms | `make noise-study` on the tree of commit f5cd4d8 |
| the same band of .noise, same operating point | 187.0 nA rms | the same |
| transient over prediction | -0.92 dB (limit +-1.5 dB) | the same |
| noise rise at full scale (10 MHz, peak I_ref / 2) | 0.31 dB | the same |

They agree within the 1.5 dB that the study allows. The transient is the lower, and what it
lacks is known: .noise's components over the same band at tt 27 C on the design of 1a765a9 (an ngspice run of the
prediction's deck with one summary over 1 to 100 MHz) put 39 % of the power in the npn13G2
collector shot noise and 34 % in the MOS channels' thermal noise, the two that the transient
draws, and 8.5 % in the MOS gate-induced noise, 2.6 % in the npn13G2 base, emitter and
collector resistances, and the rest in flicker noise above 1 MHz and the rppd resistors, which
it does not. Drawn with 4 k T 2/3 gm in place of PSP's `sid`, the transient came out 2.4 dB
below the prediction (74.4 against 98.5 nA, a first run of the study, not committed); for one
8/4 um PMOS at 41 uA in a deck of its own, PSP's `sid` is 2.3 times 4 k T 2/3 gm.

Class-A modulation raises the noise by 0.31 dB at full scale: the states' currents, and with
them their shot noise, swing with the signal but average to their quiescent values.

## What is not met

The study's check is met. Its figures show what the DR rows miss: 41.72 dB at ff -40 C,
3.3 dB short, with the MOS share of the noise the only lever left that costs no supply
(`core.md`, the DR floor).
