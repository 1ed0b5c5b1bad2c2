# Amplitude sweep of the loop model (generated)

This file is written by tcl/sweep.tcl, here run as `tclsh tcl/sweep.tcl --schematic` on commit 0eec504-dirty. The loop model takes
its parameters from the model bench at the slow corner (`signoff sim signoff/darvox.toml model --corner slow --at noise_budget=1 -j 1 --out build/sweep/signoff --schematic`),
which derives them from its block runs with every block as its schematic, int1 included.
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
(0.87 FS) in this sweep. The model bench itself read 90.5 dB at -2 dBFS in
the same run.

| Input (dBFS) | Input (FS) | SQNDR, worst draw (dB) | THD, worst draw (dBc) | x1 peak (FS) | x2 peak (FS) | y peak (FS) | Stable |
|---|---|---|---|---|---|---|---|
| -60 | 0.001 | 33.1 | -42.4 | 0.58 | 0.66 | 0.54 | yes |
| -50 | 0.003 | 41.1 | -44.8 | 0.60 | 0.67 | 0.56 | yes |
| -40 | 0.010 | 51.9 | -56.7 | 0.60 | 0.69 | 0.58 | yes |
| -30 | 0.032 | 63.3 | -74.7 | 0.71 | 0.74 | 0.61 | yes |
| -20 | 0.100 | 72.7 | -83.5 | 0.71 | 0.76 | 0.69 | yes |
| -12 | 0.251 | 80.6 | -90.8 | 0.75 | 0.71 | 0.86 | yes |
| -9 | 0.355 | 81.3 | -85.7 | 0.75 | 0.75 | 0.94 | yes |
| -6 | 0.501 | 85.0 | -89.8 | 0.73 | 0.81 | 1.07 | yes |
| -5 | 0.562 | 87.0 | -93.6 | 0.73 | 0.82 | 1.09 | yes |
| -4 | 0.631 | 88.8 | -101.7 | 0.75 | 0.87 | 1.09 | yes |
| -3.5 | 0.668 | 89.5 | -101.2 | 0.75 | 0.88 | 1.16 | yes |
| -3 | 0.708 | 89.8 | -103.1 | 0.74 | 0.90 | 1.19 | yes |
| -2.5 | 0.750 | 90.0 | -101.8 | 0.72 | 0.87 | 1.31 | yes |
| -2 | 0.794 | 90.5 | -99.3 | 0.71 | 0.85 | 1.30 | yes |
| -1.8 | 0.813 | 90.1 | -97.3 | 0.74 | 0.85 | 1.40 | yes |
| -1.6 | 0.832 | 90.0 | -95.2 | 0.72 | 0.90 | 1.45 | yes |
| -1.41 | 0.850 | 89.7 | -94.8 | 0.73 | 1.04 | 1.56 | yes |
| -1.2 | 0.871 | 88.7 | -91.8 | 0.73 | 1.29 | 1.72 | yes |
| -1 | 0.891 | 87.5 | -89.7 | 0.72 | 1.60 | 1.90 | no |
| -0.8 | 0.912 | 85.9 | -87.5 | 0.73 | 1.98 | 2.15 | no |
| -0.6 | 0.933 | 83.4 | -84.2 | 0.72 | 2.41 | 2.44 | no |
| -0.4 | 0.955 | 80.3 | -80.7 | 0.74 | 2.88 | 2.73 | no |
| -0.2 | 0.977 | 73.9 | -74.0 | 0.72 | 3.97 | 3.39 | no |
| 0 | 1.000 | 58.4 | -58.7 | 1.58 | 17.13 | 11.35 | no |

## Weights at -2 dBFS

The same parameters with other feedforward weights. Stable at 0.85 FS is the point at -1.41 dBFS.

| a1 | a2 | SQNDR, worst draw (dB) | THD, worst draw (dBc) | peaks x1, x2, y (FS) | Stable at 0.85 FS |
|---|---|---|---|---|---|
| 1.0 | 0.4 | 89.7 | -98.7 | 0.69, 0.94, 1.10 | yes |
| 1.0 | 0.5 | 90.8 | -102.2 | 0.71, 0.94, 1.18 | yes |
| 1.0 | 0.6 | 90.8 | -101.3 | 0.82, 1.12, 1.52 | yes |
| 1.0 | 0.7 | 89.2 | -94.1 | 1.06, 1.58, 1.96 | no |
| 1.0 | 0.8 | 84.4 | -86.7 | 1.31, 3.34, 3.51 | no |
| 1.0 | 1.0 | 58.4 | -64.8 | 8.33, 77.85, 78.93 | no |
| 1.1 | 0.4 | 90.1 | -99.9 | 0.66, 0.91, 1.12 | yes |
| 1.1 | 0.5 | 90.5 | -101.0 | 0.69, 0.85, 1.18 | yes |
| 1.1 | 0.6 | 90.5 | -98.5 | 0.74, 0.85, 1.30 | yes |
| 1.1 | 0.7 | 90.2 | -96.6 | 0.85, 1.34, 1.79 | no |
| 1.1 | 0.8 | 87.5 | -90.7 | 1.08, 1.63, 2.16 | no |
| 1.1 | 1.0 | 76.3 | -79.1 | 2.49, 7.43, 8.26 | no |
| 1.2 | 0.4 | 89.8 | -96.6 | 0.67, 0.86, 1.16 | yes |
| 1.2 | 0.5 | 90.3 | -98.9 | 0.68, 0.79, 1.18 | yes |
| 1.2 | 0.6 | 90.5 | -97.7 | 0.71, 0.79, 1.32 | yes |
| 1.2 | 0.7 | 89.9 | -95.3 | 0.76, 1.17, 1.70 | yes |
| 1.2 | 0.8 | 89.0 | -93.2 | 0.88, 1.43, 2.00 | no |
| 1.2 | 1.0 | 82.6 | -84.3 | 1.42, 3.58, 4.43 | no |
| 1.3 | 0.4 | 88.4 | -92.8 | 0.66, 0.88, 1.22 | yes |
| 1.3 | 0.5 | 89.9 | -97.0 | 0.67, 0.73, 1.22 | yes |
| 1.3 | 0.6 | 89.6 | -96.5 | 0.70, 0.71, 1.30 | yes |
| 1.3 | 0.7 | 89.8 | -95.0 | 0.75, 0.80, 1.43 | yes |
| 1.3 | 0.8 | 89.2 | -93.8 | 0.83, 1.27, 1.88 | yes |
| 1.3 | 1.0 | 85.5 | -88.1 | 1.20, 2.47, 3.27 | no |
| 1.4 | 0.4 | 88.0 | -91.3 | 0.65, 0.85, 1.24 | yes |
| 1.4 | 0.5 | 89.2 | -94.7 | 0.67, 0.72, 1.25 | yes |
| 1.4 | 0.6 | 89.8 | -95.7 | 0.67, 0.65, 1.29 | yes |
| 1.4 | 0.7 | 89.4 | -94.7 | 0.71, 0.68, 1.43 | yes |
| 1.4 | 0.8 | 89.5 | -94.4 | 0.76, 0.82, 1.56 | yes |
| 1.4 | 1.0 | 87.9 | -90.9 | 0.97, 1.85, 2.67 | no |
| 1.5 | 0.4 | 87.4 | -90.1 | 0.69, 0.88, 1.39 | yes |
| 1.5 | 0.5 | 88.7 | -93.4 | 0.66, 0.75, 1.33 | yes |
| 1.5 | 0.6 | 89.1 | -94.2 | 0.67, 0.65, 1.31 | yes |
| 1.5 | 0.7 | 89.6 | -94.5 | 0.69, 0.67, 1.45 | yes |
| 1.5 | 0.8 | 89.1 | -93.3 | 0.73, 0.75, 1.52 | yes |
| 1.5 | 1.0 | 88.1 | -91.2 | 0.89, 1.31, 2.17 | yes |
| 1.6 | 0.4 | 87.1 | -91.4 | 0.76, 0.91, 1.51 | yes |
| 1.6 | 0.5 | 88.4 | -93.3 | 0.75, 0.75, 1.45 | yes |
| 1.6 | 0.6 | 89.5 | -94.6 | 0.69, 0.66, 1.47 | yes |
| 1.6 | 0.7 | 89.7 | -94.7 | 0.68, 0.73, 1.52 | yes |
| 1.6 | 0.8 | 89.3 | -93.4 | 0.72, 0.78, 1.58 | yes |
| 1.6 | 1.0 | 88.0 | -90.8 | 0.81, 1.02, 1.92 | yes |
| 1.7 | 0.4 | 88.9 | -95.4 | 0.81, 0.94, 1.65 | yes |
| 1.7 | 0.5 | 89.3 | -95.5 | 0.79, 0.77, 1.63 | yes |
| 1.7 | 0.6 | 89.7 | -96.5 | 0.78, 0.77, 1.62 | yes |
| 1.7 | 0.7 | 89.7 | -95.8 | 0.75, 0.85, 1.66 | yes |
| 1.7 | 0.8 | 89.5 | -94.4 | 0.71, 0.99, 1.78 | yes |
| 1.7 | 1.0 | 87.7 | -90.3 | 0.80, 1.14, 2.06 | no |
| 1.8 | 0.4 | 89.3 | -98.2 | 0.92, 0.95, 1.80 | yes |
| 1.8 | 0.5 | 89.4 | -97.3 | 0.88, 0.97, 1.80 | yes |
| 1.8 | 0.6 | 90.2 | -98.8 | 0.86, 1.00, 1.79 | yes |
| 1.8 | 0.7 | 89.6 | -96.3 | 0.81, 1.06, 1.83 | yes |
| 1.8 | 0.8 | 89.4 | -94.8 | 0.80, 1.13, 1.94 | yes |
| 1.8 | 1.0 | 87.7 | -89.9 | 0.76, 1.20, 2.15 | no |

## Choice

The best pair that is stable at 0.85 FS and keeps x2 within 1 FS is a1 = 1.0, a2 = 0.5, at
90.8 dB. The pairs within 0.5 dB of it, about the scatter of the worst of five seeded records
(loop-model.md), are a1 = 1.0, a2 = 0.5 (90.8 dB), a1 = 1.1, a2 = 0.5 (90.5 dB), a1 = 1.1, a2 = 0.6 (90.5 dB), a1 = 1.2, a2 = 0.6 (90.5 dB).
The summing capacitors hold a1 = 1.1, a2 = 0.6, one of them.
The weights as built read 90.5 dB at -2 dBFS in the amplitude sweep above.
