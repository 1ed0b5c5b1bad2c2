# Input sampler resistance against input level

The input switches of int1 are bootstrapped NMOS devices, one 4 um device for each 1.5 pF unit, with one boot capacitor a side. The model takes the switch resistance against input level from the sampler testbench, and the sampler_tracking row holds its spread at the slow corner to 200 ohm, the sampler distortion budget of the architecture.

## Testbench

The sampler testbench keeps PH1 high after one PH2 has charged the boot capacitors and ramps both inputs at 5 V/us through 200 ohm, INP up and INN down, as a differential input moves them. Each ramp runs from 0.27 V to 0.93 V (or back), so it starts and ends 15 ns (75 mV) outside +-0.85 FS (0.255 V a side around VCM), and the lag has settled at both ends of the window. The resistance of a side is the voltage across its unit switch (the input to the bottom plate of unit 0) over a third of that input's current, and it is read at five levels of that input. dr_ohm is the larger of the two sides' spreads between the largest and smallest resistance within +-0.85 FS. VBN, VBP and VCMI come from the bias cell with its line loads, plus 140 fF on VBP for the OTA2 tail and 16 fF on VBN for the CMREF unit of int2.

The model takes both sides, because the differential error holds R_P(u) + R_N(-u): matched sides cancel the odd part of the resistance, and only the even part makes distortion. Until the INN side was ramped as well, the bench held INN at VCM and measured INP alone, which could not show a mismatch between the sides.

The INP current also charges the boot circuit's gate node, so the figures read a little high, by about the ratio of that node to the three units (about 1%).

## Results

Schematic of int1 with estimated wire loads, from `signoff sim signoff/darvox.toml sampler --corner CORNER` at each corner.

| Input level (FS) | tt (ohm) | slow (ohm) | fast (ohm) |
|---|---|---|---|
| -0.85 | 199.9 | 262.8 | 189.0 |
| -0.5 | 206.0 | 274.9 | 192.4 |
| 0 | 214.9 | 293.0 | 197.4 |
| +0.5 | 224.0 | 311.8 | 202.5 |
| +0.85 | 230.5 | 325.6 | 206.1 |
| sampler.dr_ohm | 30.5 | 62.8 | 17.1 |

The limit is 200 ohm at slow. These runs replace the first-cut figures (dr_ohm of 13.7, 28.3 and 7.6 ohm), which came from ideal 10 uA bias lines, a 0.3 V source for VCMI and a ramp that began at -0.5 FS. That bench measured from 15 ns into its ramp, so its window ran from -0.25 to +0.5 FS only. The resistance rises steadily with the input, because the switch body stays at VSS and its threshold rises with the source.

## Extracted

With int1 drawn, the boot capacitors first read 433 to 844 ohm at slow (dr_ohm 411 ohm), because
the drawn gate line and boosted plate carry about 95 fF of wiring that the schematic does not
have. The boot capacitors are now 0.8 pF (doc/notes/extracted-run-regressions.md). Extracted
int1, `signoff sim signoff/darvox.toml sampler --corner CORNER` at each corner:

| Input level (FS) | tt (ohm) | slow (ohm) | fast (ohm) |
|---|---|---|---|
| -0.85 | 206.3 | 283.8 | 188.6 |
| -0.5 | 216.2 | 304.6 | 194.2 |
| 0 | 231.2 | 337.3 | 202.5 |
| +0.5 | 247.7 | 374.2 | 211.5 |
| +0.85 | 260.1 | 403.2 | 218.1 |
| sampler.dr_ohm | 53.7 | 119.3 | 29.6 |

With both inputs ramped, the slow corner reads dr_ohm = 153.8 ohm (INP 129.5, INN 153.8 ohm), extracted int1, `signoff sim signoff/darvox.toml sampler --corner slow` on commit e453098. The INN side reads 352 ohm at VCM against 338 ohm for INP, a small asymmetry of the drawn sides. The sign-off run's figures at every corner are in the README.

## What was not run

- Mismatch was not sampled, and the crossings of the corners were not run.
- The tracking error was not simulated with a sine. The model computes it from the resistance above.
