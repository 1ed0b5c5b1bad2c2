# Loop model

The real-number model (model/darvox_model.sv) runs the loop one sample a clock in Verilator
(`make model`). It uses the architecture's names, and its DWA, sequencer and output register
are rtl/darvox_logic.sv itself, compiled in. model/model_record.sv drives it with a coherent
sine and writes one DOUT code a line, or with a DC input and prints the mean code.

## Equations

For each clock n, with the input u, the DAC level v and the states x1 and x2 in full scale:

- The sampler lags the input by its switch resistance: us = u - Cs du/dt (R_P(u) + R_N(-u)) / 2,
  where R_P and R_N are quartic fits of each side's resistance against that side's level.
- y = u + a1 x1 + a2 x2 + d, with d the seeded uniform dither of 0.05 of a quantiser step. The
  summing capacitors take u through their own switches, so y does not see the sampler's lag.
- The three comparators trip at -2/3, 0 and +2/3 of full scale plus their offsets.
- v is the sum of the three DAC units that the DWA selects, each unit 1 + 0.005 g with g a
  seeded Gaussian drawn once at power-up.
- Each integrator with ratio k and OTA gain A moves to p x + g in, with
  g = k / (1 + (1 + k) / A) and p = (1 + 1/A) / (1 + (1 + k) / A). A follows the output swing
  through a quadratic in |x| through the OTA bench's gains at 0, 0.3 and 0.6 V differential
  (0, 0.5 and 1 FS), held at its 1 FS value beyond.
- int1 leaves the share settle1 of its step unsettled at the end of PH2:
  x1[n+1] = x1' - settle1 (x1' - x1[n]). int2 has no settling bench, and the model takes its
  steps as settled.
- The input-referred noise is a seeded Gaussian added to us, white, with the in-band power of
  the noise bench.

The seeds are named in the model (SEED_DITHER, SEED_NOISE and SEED_UNITS).

## Parameters

The model bench (bench/model.tcl) and the loop bench (bench/loop.tcl) are command benches. At
their corner they run the block decks through $SIGNOFF_HEADER and $SIGNOFF_NETLIST
(tcl/blocks.tcl), each with the bias cell, and read the rest from the netlist's capacitors.

| Parameter | Source |
|---|---|
| a1, a2 | quantiser summing capacitors on x1 and x2 over the one on u |
| k2 | int2 sampling over integrating capacitor |
| Cs | int1 capacitors on the P-side top plate (extracted int1) |
| OTA1 and OTA2 gain against swing | ota1 and ota2 benches, gains at 0, 0.3 and 0.6 V |
| k1 | settle bench (extracted int1): the full DAC step over 0.6 V, with OTA1's finite gain at half the swing taken out |
| settle1 | settle bench: the error left where a clocked PH2E falls, 77.4 ns after PH2 rises |
| comparator offsets | quant_offset bench: trip points less their ideal levels, nominal devices |
| R_P, R_N | sampler bench (extracted int1): each switch at five levels over +-0.85 FS |
| noise | noise bench at 85 C: thermal noise folded from the whole closed-loop bandwidth over the OSR, flicker noise from 187.5 Hz to 24 kHz (the band that the measurement keeps), and kT/C |

The loop bench leaves out the sampler run, because a DC input has no slope, and runs the model
with no noise, no dither and no mismatch. The rppd resistors make noise in the noise bench's
.noise runs (see noise-estimate.md).

## Measurement

The model bench records 65536 codes at -2 dBFS and at -3 dBFS, tone at bin 81, and measures them
with tcl/spectrum.tcl. sqndr_db comes from the -2 dBFS record and thd_dbc from the -3 dBFS one.
The in-band thermal noise is printed as an estimate twice: noise_estimate_dbfs from the model
run with noise against the same run without it, and noise_bench_estimate_dbfs from the noise
bench directly. The bench also prints the state peaks, every derived parameter and the area
(drawn int1, routed logic die, and estimates for the other blocks from their device area times
the ratio of the drawn int1 to its schematic's device area).

## First results

`signoff sim signoff/darvox.toml model --corner slow`, as `make sweep` ran it on commit e453098
(model, with parameters from the schematic blocks and the extracted int1):

| Figure | Value |
|---|---|
| sqndr_db at -2 dBFS | 85.1 dB |
| sqnr without noise | 93.1 dB |
| thd_dbc at -3 dBFS | -97.2 dBc |
| noise estimate | -87.9 dBFS (model), -87.8 dBFS (noise bench) |
| peaks at -2 dBFS, x1, x2, y | 0.66, 0.75, 1.59 FS |
| k1, settle1 | 1.0012, 290 ppm |
| OTA1 gain at 0, 0.5, 1 FS | 58.4, 57.8, 53.0 dB |
| OTA2 gain at 0, 0.5, 1 FS | 52.0, 51.6, 48.2 dB |
| comparator offsets | +0.058, +0.000, -0.035 FS of y |

The SQNDR misses 88 dB because of OTA1's flicker noise (sqndr-attempts.md). THD meets -90 dBc
and the -95 dBc stretch figure.

## Agreement

In the sign-off run of commit ff547dd the model gap is at most 0.0020 FS (fast, -0.5 FS) against
the 0.02 FS of the row. Without noise or dither the model's mean code over the 128 clocks equals
the DC input to the nine digits printed at every point, so each gap is the transistors' own code
error. The sampled state peaks differ more: at +-0.5 FS the transistors' x1 reaches 0.45 to 0.56
FS at the end of PH2, the model's 0.33 FS. At 0 FS both are near 0.35 FS. We have not traced the
difference; the first clocks after READY, where the two start from the reset state with
different quantiser inputs, are the first place to look.
