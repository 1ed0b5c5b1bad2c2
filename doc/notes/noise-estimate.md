# Noise estimate before drawing

The first integrator's noise was estimated before its layout fixes Cs, Ci1 and the OTA1
compensation. The figures are estimates from the schematic. ngspice has no periodic noise
analysis, so the sampled noise comes from an AC noise run of the integrating network and
from kT/C.

## Method

bench/noise.sp holds OTA1 in its PH2 network with the bias cell: Cs of 4.5 pF per side on
the OTA inputs through the top-plate switches, every bottom plate on a reference switch, Ci1
of 4.5 pF, the CMFB sense capacitors and the wiring estimates of the schematic. The noise is
taken across Ci1 (x1 less the virtual ground), because that is the charge that the end of PH2
leaves, and it is referred to the input through the network's own gain (0.998).

- Thermal noise is integrated from 24 kHz to 20 GHz, the whole closed-loop bandwidth, and
  divided by the OSR of 128, since the sample folds it into the first Nyquist zone.
- Flicker noise is taken in band only (20 Hz to 24 kHz, and from 187.5 Hz, the first bin that
  the spectrum measurement keeps). It comes from a second copy of OTA1 with noiseless 100 kohm
  feedback at the same input common mode. In the PH2 network the shot noise of the input
  pair's gate current flows into the floating virtual ground and integrates without limit in
  an AC analysis, which swamped the band (1.6e-9 V^2), while the sampled loop sees it as a
  charge of about 1e-15 V^2 a clock.
- kT/C is 4kT/(Cs OSR), as the architecture's budget has it. The PH2 switches are in the
  noise run as well, where the top-plate switches are among the largest contributors, so
  their share is counted twice, which makes the white figure conservative.
- The rppd resistors make noise in .noise: the two zero resistors appear among the
  contributors of the thermal run, with a share of a few percent.

## Results

`signoff sim signoff/darvox.toml noise --corner slow --at temp=85` and `--corner tt`, schematic,
all in V^2 in band, differential. A full-scale sine is 0.18 V^2.

| Figure | Budget | slow, 85 C | tt, 27 C |
|---|---|---|---|
| OTA1 and PH2 switches, thermal | 2.1e-11 | 6.8e-11 | 6.9e-11 |
| OTA1 flicker, 20 Hz to 24 kHz | 1.5e-11 | 2.8e-10 | 2.2e-10 |
| OTA1 flicker, 187.5 Hz to 24 kHz | | 1.9e-10 | 1.5e-10 |
| kT/C | 3.4e-11 | 3.4e-11 | 2.9e-11 |
| Total | 8.0e-11 | 3.8e-10 (-86.7 dBFS) | 3.2e-10 (-87.5 dBFS) |

The flicker noise of the input pair and of its NMOS loads is 19 times its budget line at slow
and 85 C, and it dominates. The pair is 64 um^2 a device and the loads 16 um^2, and the loads
add about half of the pair's power.

The quantisation noise comes from the loop model (model/, `make weights`, generated table in
weights-ideal.md), not from the linear NTF: 65536 points at -2 dBFS with the dither of 0.05 of
a step. With the noise above as white input noise the SQNDR estimates at -2 dBFS are:

| Weights a1, a2 | Ideal loop | White noise only (1.0e-10) | With OTA1 flicker (3.8e-10) |
|---|---|---|---|
| 1.7, 0.8 (now) | 93.9 dB | 88.4 dB | 84.2 dB |
| 1.4, 0.6 | 96.0 dB | 89.1 dB | 83.7 dB |
| 1.2, 0.6 | 97.2 dB | 89.9 dB | 84.5 dB |

## Decision

- With OTA1's flicker noise as it is, no choice of weights, Cs or compensation reaches 88 dB:
  the estimate is 84 dB. The flicker noise has to leave the band, and we plan to chopper
  stabilise OTA1's first stage (choppers at the pair's gates and at the first-stage outputs,
  toggled once a clock so that the noise moves to fs/2). This changes the architecture, so it
  goes through a design review before it is built and drawn. The sqndr row stays pending.
- Cs, Ci1 and the compensation stay. Without the flicker noise, the white figure leaves 0.4 dB
  above 88 dB with today's weights and 1.9 dB with a1 = 1.2 and a2 = 0.6. The weights are
  fixed by the amplitude sweep of the model, and a1 = 1.2, a2 = 0.6 is the first candidate
  there. A change of weights changes the summing capacitors and the quantiser testbench.
- The chopper switches sit beside OTA1's input pair and first-stage outputs, so the capacitor
  array and the compensation drawn now remain valid.

## After the chopper

OTA1 is now chopped (ota1-chopper.md), and the noise bench is the command bench
bench/noise.tcl. It runs bench/noise.sp at 85 C and splits the thermal figure by the integrated
output noise of each device into OTA1, the PH2 switches, the input chopper CH1 and the rest.
.noise cannot chop, so the bench keeps the unchopped flicker figures, prints K (the flicker
density times frequency, from the 20 Hz to 24 kHz band), and takes the flicker left in band as
the 1/f density at fs/2 times the band. The model takes the white figure (thermal and kT/C) as
white noise and builds the flicker as a seeded 1/f sequence from K, which it multiplies by the
chopper sign of the compiled logic. The figures at slow are in sqndr-attempts.md. The
compensation did change after all (2.4 pF), because the chopper leaves the pair free to trade
flicker for thermal noise.
