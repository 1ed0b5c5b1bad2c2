# Amplitude sweep of the loop model (generated)

This file is written by tcl/sweep.tcl, here run as `make sweep` on commit 91e6b13. The loop model takes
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
the circuit to, which the comparators of the schematic miss (quantizer-comparator-offset.md).

## Against amplitude

Weights as built: a1 = 1.100, a2 = 0.600. The loop is stable up to -1.2 dBFS
(0.87 FS) in this sweep. The model bench itself read 90.8 dB at -2 dBFS in
the same run.

| Input (dBFS) | Input (FS) | SQNDR, worst draw (dB) | THD, worst draw (dBc) | x1 peak (FS) | x2 peak (FS) | y peak (FS) | Stable |
|---|---|---|---|---|---|---|---|
| -60 | 0.001 | 32.9 | -42.7 | 0.59 | 0.68 | 0.56 | yes |
| -50 | 0.003 | 41.1 | -44.6 | 0.59 | 0.67 | 0.56 | yes |
| -40 | 0.010 | 51.8 | -56.4 | 0.60 | 0.67 | 0.56 | yes |
| -30 | 0.032 | 63.0 | -74.8 | 0.68 | 0.73 | 0.62 | yes |
| -20 | 0.100 | 73.3 | -86.3 | 0.66 | 0.74 | 0.70 | yes |
| -12 | 0.251 | 80.5 | -88.1 | 0.73 | 0.74 | 0.91 | yes |
| -9 | 0.355 | 81.9 | -86.9 | 0.73 | 0.72 | 0.97 | yes |
| -6 | 0.501 | 85.5 | -91.6 | 0.74 | 0.81 | 1.07 | yes |
| -5 | 0.562 | 87.1 | -95.1 | 0.75 | 0.81 | 1.15 | yes |
| -4 | 0.631 | 88.7 | -100.7 | 0.72 | 0.83 | 1.15 | yes |
| -3.5 | 0.668 | 89.0 | -103.7 | 0.75 | 0.83 | 1.17 | yes |
| -3 | 0.708 | 89.7 | -103.5 | 0.73 | 0.85 | 1.24 | yes |
| -2.5 | 0.750 | 90.0 | -102.0 | 0.74 | 0.83 | 1.31 | yes |
| -2 | 0.794 | 90.8 | -102.0 | 0.71 | 0.85 | 1.37 | yes |
| -1.8 | 0.813 | 90.4 | -99.2 | 0.73 | 0.86 | 1.42 | yes |
| -1.6 | 0.832 | 90.1 | -97.1 | 0.76 | 0.95 | 1.50 | yes |
| -1.41 | 0.850 | 90.0 | -95.9 | 0.73 | 1.10 | 1.59 | yes |
| -1.2 | 0.871 | 89.3 | -93.5 | 0.72 | 1.36 | 1.76 | yes |
| -1 | 0.891 | 87.6 | -90.3 | 0.74 | 1.67 | 1.94 | no |
| -0.8 | 0.912 | 86.0 | -87.6 | 0.75 | 1.91 | 2.12 | no |
| -0.6 | 0.933 | 83.4 | -84.4 | 0.71 | 2.57 | 2.54 | no |
| -0.4 | 0.955 | 80.7 | -81.1 | 0.73 | 2.49 | 2.48 | no |
| -0.2 | 0.977 | 73.9 | -74.1 | 0.73 | 4.37 | 3.63 | no |
| 0 | 1.000 | 58.3 | -58.6 | 1.68 | 18.14 | 11.95 | no |

## Weights at -2 dBFS

The same parameters with other feedforward weights. Stable at 0.85 FS is the point at -1.41 dBFS.

| a1 | a2 | SQNDR, worst draw (dB) | THD, worst draw (dBc) | peaks x1, x2, y (FS) | Stable at 0.85 FS |
|---|---|---|---|---|---|
| 1.0 | 0.4 | 89.4 | -96.1 | 0.67, 0.94, 1.12 | yes |
| 1.0 | 0.5 | 90.7 | -102.5 | 0.69, 0.89, 1.21 | yes |
| 1.0 | 0.6 | 90.8 | -103.2 | 0.82, 1.19, 1.58 | yes |
| 1.0 | 0.7 | 88.8 | -95.2 | 1.05, 1.68, 1.97 | no |
| 1.0 | 0.8 | 85.6 | -88.0 | 1.30, 3.40, 3.54 | no |
| 1.0 | 1.0 | 60.1 | -68.6 | 7.23, 61.75, 62.77 | no |
| 1.1 | 0.4 | 90.2 | -101.9 | 0.69, 0.88, 1.16 | yes |
| 1.1 | 0.5 | 90.5 | -103.0 | 0.70, 0.80, 1.21 | yes |
| 1.1 | 0.6 | 90.5 | -100.0 | 0.73, 0.85, 1.32 | yes |
| 1.1 | 0.7 | 90.2 | -96.4 | 0.87, 1.37, 1.81 | no |
| 1.1 | 0.8 | 87.4 | -91.0 | 1.09, 1.72, 2.22 | no |
| 1.1 | 1.0 | 76.1 | -78.8 | 2.48, 6.58, 7.37 | no |
| 1.2 | 0.4 | 89.3 | -98.6 | 0.66, 0.85, 1.20 | yes |
| 1.2 | 0.5 | 90.3 | -100.0 | 0.68, 0.78, 1.20 | yes |
| 1.2 | 0.6 | 90.5 | -97.9 | 0.71, 0.76, 1.34 | yes |
| 1.2 | 0.7 | 89.9 | -96.1 | 0.76, 1.20, 1.74 | yes |
| 1.2 | 0.8 | 89.0 | -93.2 | 0.92, 1.50, 2.07 | no |
| 1.2 | 1.0 | 82.6 | -84.3 | 1.45, 3.54, 4.35 | no |
| 1.3 | 0.4 | 88.7 | -93.6 | 0.67, 0.86, 1.22 | yes |
| 1.3 | 0.5 | 89.9 | -96.5 | 0.67, 0.71, 1.25 | yes |
| 1.3 | 0.6 | 90.2 | -97.5 | 0.69, 0.70, 1.32 | yes |
| 1.3 | 0.7 | 89.8 | -95.8 | 0.72, 0.75, 1.43 | yes |
| 1.3 | 0.8 | 89.5 | -94.4 | 0.83, 1.25, 1.87 | yes |
| 1.3 | 1.0 | 85.5 | -87.6 | 1.18, 2.31, 3.10 | no |
| 1.4 | 0.4 | 87.3 | -91.2 | 0.66, 0.84, 1.26 | yes |
| 1.4 | 0.5 | 89.1 | -94.9 | 0.67, 0.69, 1.28 | yes |
| 1.4 | 0.6 | 89.5 | -95.8 | 0.68, 0.63, 1.32 | yes |
| 1.4 | 0.7 | 89.9 | -95.8 | 0.70, 0.70, 1.44 | yes |
| 1.4 | 0.8 | 89.6 | -94.1 | 0.79, 0.90, 1.61 | yes |
| 1.4 | 1.0 | 87.4 | -90.5 | 1.01, 1.91, 2.76 | no |
| 1.5 | 0.4 | 87.7 | -91.0 | 0.65, 0.82, 1.34 | yes |
| 1.5 | 0.5 | 88.4 | -92.8 | 0.66, 0.67, 1.31 | yes |
| 1.5 | 0.6 | 89.5 | -95.3 | 0.68, 0.61, 1.36 | yes |
| 1.5 | 0.7 | 89.7 | -94.9 | 0.70, 0.65, 1.43 | yes |
| 1.5 | 0.8 | 89.4 | -94.1 | 0.71, 0.78, 1.54 | yes |
| 1.5 | 1.0 | 89.0 | -92.5 | 0.88, 1.56, 2.45 | no |
| 1.6 | 0.4 | 87.6 | -91.4 | 0.71, 0.85, 1.48 | yes |
| 1.6 | 0.5 | 88.7 | -92.9 | 0.68, 0.71, 1.46 | yes |
| 1.6 | 0.6 | 89.2 | -94.6 | 0.67, 0.61, 1.40 | yes |
| 1.6 | 0.7 | 89.4 | -94.2 | 0.68, 0.64, 1.45 | yes |
| 1.6 | 0.8 | 89.2 | -93.9 | 0.70, 0.74, 1.53 | yes |
| 1.6 | 1.0 | 88.6 | -91.7 | 0.84, 0.91, 1.83 | yes |
| 1.7 | 0.4 | 87.7 | -91.2 | 0.78, 0.89, 1.62 | yes |
| 1.7 | 0.5 | 88.6 | -93.4 | 0.77, 0.71, 1.60 | yes |
| 1.7 | 0.6 | 89.6 | -95.9 | 0.72, 0.68, 1.58 | yes |
| 1.7 | 0.7 | 89.5 | -94.8 | 0.70, 0.73, 1.56 | yes |
| 1.7 | 0.8 | 89.1 | -93.7 | 0.69, 0.79, 1.63 | yes |
| 1.7 | 1.0 | 88.5 | -91.5 | 0.78, 1.00, 1.93 | yes |
| 1.8 | 0.4 | 88.6 | -96.6 | 0.85, 0.92, 1.78 | yes |
| 1.8 | 0.5 | 89.6 | -96.6 | 0.82, 0.78, 1.71 | yes |
| 1.8 | 0.6 | 89.5 | -95.0 | 0.78, 0.85, 1.74 | yes |
| 1.8 | 0.7 | 89.9 | -96.3 | 0.77, 0.98, 1.80 | yes |
| 1.8 | 0.8 | 89.5 | -94.6 | 0.74, 1.02, 1.85 | yes |
| 1.8 | 1.0 | 88.0 | -91.0 | 0.74, 1.15, 2.10 | no |

## Choice

The best pair that is stable at 0.85 FS and keeps x2 within 1 FS is a1 = 1.0, a2 = 0.5, at
90.7 dB. The pairs within 0.5 dB of it, about the scatter of the worst of five seeded records
(loop-model.md), are a1 = 1.0, a2 = 0.5 (90.7 dB), a1 = 1.1, a2 = 0.4 (90.2 dB), a1 = 1.1, a2 = 0.5 (90.5 dB), a1 = 1.1, a2 = 0.6 (90.5 dB), a1 = 1.2, a2 = 0.5 (90.3 dB), a1 = 1.2, a2 = 0.6 (90.5 dB), a1 = 1.3, a2 = 0.6 (90.2 dB).
The summing capacitors hold a1 = 1.1, a2 = 0.6, one of them.
The weights as built read 90.8 dB at -2 dBFS in the amplitude sweep above.
