# Amplitude sweep of the loop model (generated)

This file is written by tcl/sweep.tcl, here run as `make sweep` on commit dc99a9a-dirty. The loop model takes
its parameters from the model bench at the slow corner (`signoff sim signoff/darvox.toml model --corner slow --at noise_budget=1 -j 1 --out build/sweep/signoff`),
which derives them from its block runs with the extracted int1 and the other blocks as schematics.
The noise is the noise budget at 85 C, an estimate, not the noise bench: white
7.9e-11 V^2 in band and OTA1 flicker noise of K = 3.96e-11 V^2, which the model chops with the
logic's CHOP. OTA1's offset is the offset row's limit (6 mV), chopped as well. The DAC unit
sigma is 0.005 and the dither 0.05 of a quantiser step. Every figure comes from the model:
one seeded record of 65536 points with the tone at bin 81 for each of 5 comparator offset
draws at their budget (10 mV at 3 sigma) around the nominal offsets of the quant_offset bench,
each draw with its own DAC unit draw. SQNDR and THD are the worst of the draws, and the peaks the
largest. A point counts as stable when, in every draw, the sampled x1 and x2 stay within 1.5 FS
and the tone keeps its level. The draws assume the budget that the comparator offset rows hold
the circuit to. The last two columns take five more draws with the same seeds at the measured
spread instead: the quant_offset bench at tt with 30 mismatch samples (`signoff sim signoff/darvox.toml quant_offset --corner tt --samples 30 -j 8 --out build/sweep/offsets`)
gave sigmas of 1.88, 2.54, 2.65 mV for Q0, Q1 and Q2, and the draws take the widest,
2.65 mV (0.0177 FS of y). Over those draws the worst SQNDR at -2 dBFS is
90.6 dB and the worst THD at -3 dBFS is -104.1 dBc.

## Against amplitude

Weights as built: a1 = 1.100, a2 = 0.600. The loop is stable up to -1.2 dBFS
(0.87 FS) in this sweep. The model bench itself read 90.9 dB at -2 dBFS in
the same run.

| Input (dBFS) | Input (FS) | SQNDR, worst draw (dB) | THD, worst draw (dBc) | x1 peak (FS) | x2 peak (FS) | y peak (FS) | Stable | SQNDR, measured spread (dB) | THD, measured spread (dBc) |
|---|---|---|---|---|---|---|---|---|---|
| -60 | 0.001 | 33.1 | -44.4 | 0.59 | 0.67 | 0.57 | yes | 32.9 | -43.2 |
| -50 | 0.003 | 41.2 | -44.9 | 0.60 | 0.68 | 0.57 | yes | 41.2 | -45.1 |
| -40 | 0.010 | 51.4 | -56.1 | 0.60 | 0.68 | 0.57 | yes | 52.0 | -56.5 |
| -30 | 0.032 | 63.1 | -74.6 | 0.67 | 0.77 | 0.62 | yes | 63.2 | -74.2 |
| -20 | 0.100 | 73.0 | -84.2 | 0.71 | 0.82 | 0.77 | yes | 73.2 | -84.9 |
| -12 | 0.251 | 79.7 | -85.6 | 0.73 | 0.81 | 0.97 | yes | 79.9 | -86.6 |
| -9 | 0.355 | 82.8 | -94.5 | 0.73 | 0.82 | 1.09 | yes | 83.0 | -92.2 |
| -6 | 0.501 | 86.1 | -95.8 | 0.74 | 0.80 | 1.21 | yes | 86.2 | -95.8 |
| -5 | 0.562 | 87.5 | -100.7 | 0.72 | 0.80 | 1.20 | yes | 87.7 | -101.6 |
| -4 | 0.631 | 88.6 | -101.9 | 0.73 | 0.81 | 1.19 | yes | 88.5 | -102.8 |
| -3.5 | 0.668 | 89.3 | -101.3 | 0.73 | 0.80 | 1.25 | yes | 89.3 | -103.5 |
| -3 | 0.708 | 89.9 | -102.6 | 0.73 | 0.83 | 1.30 | yes | 89.7 | -104.1 |
| -2.5 | 0.750 | 90.2 | -105.1 | 0.71 | 0.84 | 1.36 | yes | 90.4 | -104.1 |
| -2 | 0.794 | 90.9 | -104.8 | 0.74 | 1.03 | 1.51 | yes | 90.6 | -103.6 |
| -1.8 | 0.813 | 91.1 | -104.9 | 0.73 | 0.92 | 1.47 | yes | 90.4 | -103.3 |
| -1.6 | 0.832 | 91.0 | -104.6 | 0.73 | 1.04 | 1.55 | yes | 90.9 | -105.0 |
| -1.41 | 0.850 | 90.8 | -100.9 | 0.73 | 1.15 | 1.63 | yes | 90.9 | -101.6 |
| -1.2 | 0.871 | 90.3 | -97.5 | 0.72 | 1.45 | 1.80 | yes | 90.3 | -97.8 |
| -1 | 0.891 | 89.7 | -94.3 | 0.76 | 1.85 | 2.07 | no | 89.4 | -93.2 |
| -0.8 | 0.912 | 88.4 | -91.5 | 0.71 | 2.16 | 2.26 | no | 87.6 | -90.6 |
| -0.6 | 0.933 | 85.8 | -87.6 | 0.73 | 2.83 | 2.67 | no | 86.0 | -87.5 |
| -0.4 | 0.955 | 81.3 | -81.9 | 0.72 | 2.67 | 2.60 | no | 80.8 | -81.4 |
| -0.2 | 0.977 | 73.9 | -74.0 | 0.73 | 4.82 | 3.90 | no | 73.5 | -73.6 |
| 0 | 1.000 | 57.1 | -57.5 | 1.76 | 19.80 | 12.96 | no | 57.2 | -57.6 |

## Weights at -2 dBFS

The same parameters with other feedforward weights. Stable at 0.85 FS is the point at -1.41 dBFS.

| a1 | a2 | SQNDR, worst draw (dB) | THD, worst draw (dBc) | peaks x1, x2, y (FS) | Stable at 0.85 FS |
|---|---|---|---|---|---|
| 1.0 | 0.4 | 88.1 | -91.7 | 0.69, 0.93, 1.18 | yes |
| 1.0 | 0.5 | 89.8 | -96.5 | 0.75, 0.86, 1.29 | yes |
| 1.0 | 0.6 | 90.4 | -106.1 | 0.87, 1.31, 1.64 | no |
| 1.0 | 0.7 | 90.0 | -98.6 | 1.12, 2.63, 2.63 | no |
| 1.0 | 0.8 | 84.8 | -87.9 | 1.36, 3.68, 3.78 | no |
| 1.0 | 1.0 | 59.5 | -66.9 | 6.65, 51.41, 52.38 | no |
| 1.1 | 0.4 | 89.2 | -95.7 | 0.67, 0.93, 1.22 | yes |
| 1.1 | 0.5 | 90.2 | -99.4 | 0.69, 0.83, 1.28 | yes |
| 1.1 | 0.6 | 90.8 | -104.9 | 0.73, 0.93, 1.41 | yes |
| 1.1 | 0.7 | 90.1 | -99.6 | 0.95, 1.47, 1.89 | no |
| 1.1 | 0.8 | 88.6 | -93.1 | 1.12, 1.99, 2.40 | no |
| 1.1 | 1.0 | 76.8 | -79.4 | 2.19, 7.78, 8.63 | no |
| 1.2 | 0.4 | 89.7 | -102.2 | 0.67, 0.89, 1.25 | yes |
| 1.2 | 0.5 | 90.2 | -102.3 | 0.67, 0.75, 1.31 | yes |
| 1.2 | 0.6 | 90.6 | -105.4 | 0.69, 0.79, 1.39 | yes |
| 1.2 | 0.7 | 90.3 | -100.2 | 0.77, 1.38, 1.84 | yes |
| 1.2 | 0.8 | 89.6 | -95.2 | 0.92, 1.53, 2.06 | no |
| 1.2 | 1.0 | 82.9 | -84.5 | 1.55, 4.16, 4.96 | no |
| 1.3 | 0.4 | 89.5 | -98.7 | 0.67, 0.86, 1.30 | yes |
| 1.3 | 0.5 | 90.2 | -100.3 | 0.67, 0.73, 1.31 | yes |
| 1.3 | 0.6 | 90.4 | -101.5 | 0.69, 0.71, 1.39 | yes |
| 1.3 | 0.7 | 89.9 | -96.8 | 0.71, 0.87, 1.52 | yes |
| 1.3 | 0.8 | 89.8 | -95.9 | 0.82, 1.38, 1.97 | no |
| 1.3 | 1.0 | 85.2 | -87.4 | 1.16, 1.93, 2.77 | no |
| 1.4 | 0.4 | 88.2 | -93.4 | 0.65, 0.83, 1.35 | yes |
| 1.4 | 0.5 | 89.6 | -96.3 | 0.66, 0.69, 1.35 | yes |
| 1.4 | 0.6 | 89.8 | -96.2 | 0.67, 0.73, 1.42 | yes |
| 1.4 | 0.7 | 89.8 | -97.0 | 0.70, 0.82, 1.53 | yes |
| 1.4 | 0.8 | 90.1 | -96.0 | 0.76, 1.36, 1.98 | yes |
| 1.4 | 1.0 | 87.2 | -90.1 | 1.03, 1.85, 2.68 | no |
| 1.5 | 0.4 | 87.2 | -90.9 | 0.65, 0.85, 1.39 | yes |
| 1.5 | 0.5 | 88.6 | -94.0 | 0.66, 0.69, 1.39 | yes |
| 1.5 | 0.6 | 89.2 | -95.9 | 0.68, 0.64, 1.42 | yes |
| 1.5 | 0.7 | 89.5 | -96.0 | 0.68, 0.76, 1.49 | yes |
| 1.5 | 0.8 | 89.6 | -94.3 | 0.72, 0.87, 1.62 | yes |
| 1.5 | 1.0 | 88.6 | -92.4 | 0.86, 1.60, 2.49 | no |
| 1.6 | 0.4 | 86.7 | -89.9 | 0.64, 0.83, 1.43 | yes |
| 1.6 | 0.5 | 88.1 | -92.3 | 0.66, 0.68, 1.44 | yes |
| 1.6 | 0.6 | 89.4 | -94.6 | 0.67, 0.60, 1.45 | yes |
| 1.6 | 0.7 | 89.1 | -94.2 | 0.69, 0.76, 1.52 | yes |
| 1.6 | 0.8 | 89.3 | -93.7 | 0.70, 0.80, 1.60 | yes |
| 1.6 | 1.0 | 88.8 | -91.9 | 0.84, 1.41, 2.31 | no |
| 1.7 | 0.4 | 86.1 | -89.1 | 0.66, 0.78, 1.52 | yes |
| 1.7 | 0.5 | 87.9 | -91.4 | 0.66, 0.69, 1.50 | yes |
| 1.7 | 0.6 | 88.8 | -94.3 | 0.66, 0.61, 1.51 | yes |
| 1.7 | 0.7 | 89.4 | -94.1 | 0.68, 0.68, 1.52 | yes |
| 1.7 | 0.8 | 89.4 | -94.6 | 0.69, 0.80, 1.63 | yes |
| 1.7 | 1.0 | 89.1 | -92.9 | 0.81, 1.02, 1.91 | yes |
| 1.8 | 0.4 | 86.6 | -90.2 | 0.75, 0.82, 1.67 | yes |
| 1.8 | 0.5 | 87.5 | -91.5 | 0.73, 0.69, 1.67 | yes |
| 1.8 | 0.6 | 88.6 | -92.9 | 0.68, 0.61, 1.62 | yes |
| 1.8 | 0.7 | 89.5 | -94.0 | 0.67, 0.67, 1.60 | yes |
| 1.8 | 0.8 | 89.6 | -94.0 | 0.67, 0.82, 1.68 | yes |
| 1.8 | 1.0 | 88.3 | -91.8 | 0.76, 0.92, 1.87 | yes |

## Choice

The best pair that is stable at 0.85 FS and keeps x2 within 1 FS is a1 = 1.1, a2 = 0.6, at
90.8 dB. The pairs within 0.5 dB of it, about the scatter of the worst of five seeded records
(loop-model.md), are a1 = 1.1, a2 = 0.6 (90.8 dB), a1 = 1.2, a2 = 0.6 (90.6 dB), a1 = 1.3, a2 = 0.6 (90.4 dB).
The summing capacitors hold the best pair.
The weights as built read 90.9 dB at -2 dBFS in the amplitude sweep above.
