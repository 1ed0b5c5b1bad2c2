# SQNDR below 88 dB, and the chopper that closed it

Before the chopper, the model bench at slow reads 85.1 dB of SQNDR at -2 dBFS against the 88 dB of the
specification (model, commit e453098, see loop-model.md). Without the input-referred noise the
same record gives 93.1 dB, so the loop itself has 5 dB of margin and the noise takes it. The
noise bench at slow and 85 C gives, in band and differential:

| Contributor | V^2 |
|---|---|
| OTA1 and the PH2 switches, thermal | 6.8e-11 |
| OTA1 flicker, 187.5 Hz to 24 kHz | 1.9e-10 |
| kT/C | 3.4e-11 |
| total | 3.0e-10 (-87.8 dBFS) |

For 88 dB the noise must stay under about -91.3 dBFS (1.3e-10 V^2), so the flicker noise has to
fall to about 3e-11 V^2, six times less.

## Attempts

Each attempt below was run outside CI. Attempts 2 and 3 changed OTA1 in a scratch copy of
cir/ota1.spice and ran `signoff sim signoff/darvox.toml noise --corner slow --at temp=85` and
`signoff sim signoff/darvox.toml ota1 --corner slow` (schematic OTA1), then the model with the
parameters of the model bench at slow and the new noise. None of them is committed.

| Attempt | Change | Flicker (V^2) | Thermal (V^2) | SQNDR at -2 dBFS | OTA1 PM (deg) |
|---|---|---|---|---|---|
| built | pair 64u/1u, loads 8u/2u | 1.9e-10 | 6.8e-11 | 85.1 dB (model bench), 85.3 dB (this procedure) | 84 |
| 1 | feedforward weights from the sweep, best stable pair a1 = 1.2, a2 = 0.6 | | | 85.7 dB | |
| 2 | pair 128u/2u and loads 16u/4u, four times the area of each | 5.1e-11 | 9.6e-11 | 87.1 dB | 64 |
| 3 | pair 256u/2u and loads 32u/8u | 2.0e-11 | 1.2e-10 | 86.9 dB | 49 |

- The weights move SQNDR by 0.6 dB at most among the stable pairs (amplitude-sweep.md), about
  two standard deviations of one seeded record, so they cannot close 2.9 dB.
- A larger pair lowers its flicker noise, but its gate capacitance lowers the feedback factor
  of the integrating network, so the thermal noise rises. The two cross near 87 dB, and the
  third attempt already loses the OTA1 phase margin row (60 deg).

## Decision

88 dB is out of reach with an OTA1 whose flicker noise stays in band. The flicker noise has to
leave the band: chopper stabilisation of OTA1's first stage, toggled once a clock, moves it to
fs/2. That changes the architecture (a chopper clock from the logic, switches beside the input
pair and the first-stage outputs, and the drawn int1), so it needs its own design review before
it is built. The sqndr row stays on the pending list with 85.1 dB, and the weights stay at
a1 = 1.7, a2 = 0.8.

## Chopper

OTA1's first stage is now chopped, and OTA1 was resized for thermal noise (ota1-chopper.md). The
noise bench at slow and 85 C (`signoff sim signoff/darvox.toml noise --corner slow`, schematic)
then reads, in band and differential:

| Contributor | V^2 |
|---|---|
| OTA1 with its PH2 switches and CH1, thermal | 4.90e-11 |
| OTA1 flicker left by the chopper | 2.2e-13 |
| kT/C | 3.4e-11 |
| total | 8.4e-11 (-93.3 dBFS) |

The weights moved to a1 = 1.1, a2 = 0.6 (amplitude-sweep.md, weights-ideal.md), where the slow
model without noise reads 97.3 dB (sqnr_noiseless of the sign-off run below). The model bench
takes the worst of five seeded draws of the comparator offsets at their budget, each with its
own DAC unit draw, and reads 90.2 dB (draws 90.85, 90.93, 90.71, 90.92 and 90.21 dB) at -2 dBFS
at slow (model, CI sign-off run on a clean clone of commit b9165b8), so the row is met with 2.2
dB of margin. THD reads -103.2 dBc. The stretch row (91 dB) is still missed by 0.8 dB. The
thermal noise of OTA1 stays 23% over its budget line, which costs about 0.3 dB. The frozen
chopper of the planted fault chop_frozen read 86.3 dB in a hand run of the model.
