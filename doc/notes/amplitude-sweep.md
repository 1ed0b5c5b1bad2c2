# Amplitude sweep of the loop model (generated)

This file is written by `make sweep` (tcl/sweep.tcl), run on commit 64dc7db. The loop model takes
its parameters from the model bench at the slow corner (`signoff sim signoff/darvox.toml model
--corner slow`), which derives them from its block runs, with the noise of the noise bench at
85 C, a DAC unit sigma of 0.005 and dither of 0.05 of a quantiser step. Every
figure comes from the model: one seeded record of 65536 points with the tone at bin 81. A point
counts as stable when the sampled x1 and x2 stay within 1.5 FS and the tone keeps its level.

## Against amplitude

Weights as built: a1 = 1.696, a2 = 0.801. The loop is stable up to -0.8 dBFS
(0.91 FS) in this sweep.

| Input (dBFS) | Input (FS) | SQNDR (dB) | THD (dBc) | x1 peak (FS) | x2 peak (FS) | y peak (FS) | Stable |
|---|---|---|---|---|---|---|---|
| -60 | 0.001 | 27.7 | -42.1 | 0.63 | 0.41 | 0.81 | yes |
| -50 | 0.003 | 37.6 | -48.7 | 0.64 | 0.41 | 0.81 | yes |
| -40 | 0.010 | 48.0 | -63.2 | 0.62 | 0.42 | 0.81 | yes |
| -30 | 0.032 | 57.8 | -73.5 | 0.64 | 0.42 | 0.84 | yes |
| -20 | 0.100 | 67.9 | -86.3 | 0.63 | 0.42 | 0.88 | yes |
| -12 | 0.251 | 76.1 | -93.4 | 0.67 | 0.42 | 1.02 | yes |
| -9 | 0.355 | 78.7 | -96.2 | 0.67 | 0.43 | 1.15 | yes |
| -6 | 0.501 | 81.9 | -98.0 | 0.67 | 0.45 | 1.26 | yes |
| -5 | 0.562 | 83.0 | -101.9 | 0.67 | 0.45 | 1.34 | yes |
| -4 | 0.631 | 83.9 | -101.4 | 0.67 | 0.47 | 1.37 | yes |
| -3.5 | 0.668 | 84.1 | -97.9 | 0.68 | 0.51 | 1.40 | yes |
| -3 | 0.708 | 84.6 | -97.2 | 0.67 | 0.53 | 1.42 | yes |
| -2.5 | 0.750 | 84.9 | -94.1 | 0.67 | 0.59 | 1.47 | yes |
| -2 | 0.794 | 85.1 | -92.5 | 0.66 | 0.75 | 1.59 | yes |
| -1.8 | 0.813 | 85.1 | -91.9 | 0.66 | 0.77 | 1.61 | yes |
| -1.6 | 0.832 | 84.9 | -90.2 | 0.65 | 0.83 | 1.67 | yes |
| -1.41 | 0.850 | 84.9 | -89.6 | 0.66 | 0.99 | 1.78 | yes |
| -1.2 | 0.871 | 84.4 | -88.0 | 0.67 | 1.06 | 1.85 | yes |
| -1 | 0.891 | 83.8 | -86.7 | 0.66 | 1.07 | 1.87 | yes |
| -0.8 | 0.912 | 83.0 | -85.0 | 0.67 | 1.47 | 2.19 | yes |
| -0.6 | 0.933 | 80.9 | -81.9 | 0.67 | 1.51 | 2.21 | no |
| -0.4 | 0.955 | 78.3 | -78.8 | 0.66 | 1.98 | 2.60 | no |
| -0.2 | 0.977 | 73.0 | -73.1 | 0.67 | 3.78 | 4.05 | no |
| 0 | 1.000 | 59.1 | -59.4 | 1.50 | 15.70 | 13.69 | no |

## Weights at -2 dBFS

The same parameters with other feedforward weights. Stable at 0.85 FS is the point at -1.41 dBFS.

| a1 | a2 | SQNDR (dB) | THD (dBc) | peaks x1, x2, y (FS) | Stable at 0.85 FS |
|---|---|---|---|---|---|
| 1.0 | 0.4 | 85.6 | -96.8 | 0.67, 0.89, 1.12 | yes |
| 1.0 | 0.6 | 86.1 | -102.0 | 0.83, 1.09, 1.51 | yes |
| 1.0 | 0.8 | 82.7 | -87.1 | 1.25, 3.35, 3.51 | no |
| 1.0 | 1.0 | 60.2 | -67.7 | 6.80, 50.48, 51.46 | no |
| 1.2 | 0.4 | 85.6 | -98.0 | 0.66, 0.81, 1.19 | yes |
| 1.2 | 0.6 | 85.7 | -97.8 | 0.67, 0.72, 1.36 | yes |
| 1.2 | 0.8 | 84.9 | -92.2 | 0.88, 1.39, 1.96 | no |
| 1.2 | 1.0 | 81.1 | -83.9 | 1.38, 3.51, 4.37 | no |
| 1.4 | 0.4 | 84.9 | -91.3 | 0.65, 0.77, 1.28 | yes |
| 1.4 | 0.6 | 85.4 | -93.9 | 0.66, 0.61, 1.33 | yes |
| 1.4 | 0.8 | 85.2 | -93.7 | 0.74, 0.85, 1.57 | yes |
| 1.4 | 1.0 | 84.7 | -90.5 | 1.04, 1.80, 2.64 | no |
| 1.5 | 0.4 | 84.1 | -89.2 | 0.64, 0.77, 1.33 | yes |
| 1.5 | 0.6 | 85.2 | -93.1 | 0.65, 0.55, 1.36 | yes |
| 1.5 | 0.8 | 85.2 | -92.8 | 0.71, 0.80, 1.57 | yes |
| 1.5 | 1.0 | 84.9 | -91.6 | 0.82, 1.36, 2.21 | no |
| 1.6 | 0.4 | 83.8 | -88.8 | 0.64, 0.75, 1.39 | yes |
| 1.6 | 0.6 | 85.3 | -93.0 | 0.66, 0.54, 1.39 | yes |
| 1.6 | 0.8 | 85.0 | -92.5 | 0.69, 0.76, 1.56 | yes |
| 1.6 | 1.0 | 84.9 | -91.1 | 0.84, 0.94, 1.87 | yes |
| 1.7 | 0.4 | 84.1 | -89.5 | 0.75, 0.78, 1.53 | yes |
| 1.7 | 0.6 | 85.1 | -93.1 | 0.66, 0.55, 1.44 | yes |
| 1.7 | 0.8 | 85.2 | -92.9 | 0.66, 0.76, 1.61 | yes |
| 1.7 | 1.0 | 84.8 | -91.3 | 0.76, 0.92, 1.85 | yes |
| 1.8 | 0.4 | 84.8 | -92.2 | 0.76, 0.81, 1.67 | yes |
| 1.8 | 0.6 | 84.8 | -93.1 | 0.74, 0.60, 1.61 | yes |
| 1.8 | 0.8 | 85.2 | -93.1 | 0.68, 0.84, 1.72 | yes |
| 1.8 | 1.0 | 84.9 | -90.7 | 0.72, 0.97, 1.94 | yes |

## Choice

The best pair that is stable at 0.85 FS and keeps x2 within 1 FS is a1 = 1.2, a2 = 0.6, at
85.7 dB. The weights as built read 85.1 dB in the amplitude sweep above.
The weights stay at a1 = 1.7 and a2 = 0.8: the difference is within about two standard
deviations of one seeded record, and neither pair reaches 88 dB (sqndr-attempts.md).
