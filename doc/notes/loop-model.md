# Loop model

The real-number model (model/darvox_model.sv) runs the loop one sample a clock in Verilator
(`make model`). It uses the architecture's names, and its DWA, chopper toggle, sequencer and
output register are rtl/darvox_logic.sv itself, compiled in. model/model_record.sv drives it with
a coherent sine and writes one DOUT code a line, or with a DC input and prints the mean code. The
mean of a DC run of N clocks covers the codes chosen by the strobes of clocks 0 to N - 1, where
clock 0 is the first clock that integrates after RSTI falls, as in the loop bench.

## Equations

For each clock n, with the input u, the DAC level v and the states x1 and x2 in full scale:

- The sampler lags the input by its switch resistance: us = u - Cs du/dt (R_P(u) + R_N(-u)) / 2,
  where R_P and R_N are quartic fits of each side's resistance against that side's level.
- y = u + a1 x1 + a2 x2 + d, with d the seeded uniform dither of 0.05 of a quantiser step. The
  summing capacitors take u through their own switches, so y does not see the sampler's lag.
- The three comparators trip at -2/3, 0 and +2/3 of full scale plus their offsets. Each offset
  is the nominal one of the quant_offset bench plus a seeded Gaussian draw of sigma
  offset_sigma, made at power-up.
- v is the sum of the three DAC units that the DWA selects, each unit 1 + 0.005 g with g a
  seeded Gaussian drawn at power-up, times the DAC level (the reference span under the
  quantiser ladder's load over the sources' span).
- OTA1's input-referred offset and flicker noise enter int1 with the chopper sign c = +1 or -1:
  e[n] = c[n] (vos + f[n]). c is taken from the logic's chop output at the strobe, which is
  the chopper state through the PH2 in which int1 integrates the sample, because CHOP flips
  only on the rising clock edge.
- Each integrator with ratio k and OTA gain A moves to p x + g in, with
  g = k / (1 + (1 + k) / A) and p = (1 + 1/A) / (1 + (1 + k) / A). int1's input is
  us + w + e - v, with w the white noise, and int2's is x1. A follows the output swing through
  a quadratic in |x| through the OTA bench's gains at 0, 0.3 and 0.6 V differential (0, 0.5
  and 1 FS), held at its 1 FS value beyond.
- int1 leaves the share settle1 of its step unsettled at the end of PH2:
  x1[n+1] = x1' - settle1 (x1' - x1[n]). int2 has no settling bench, and the model takes its
  steps as settled.

The white noise w is a seeded Gaussian with the in-band power of the white noise figure. The
flicker noise f is the sum of 22 sources, each seeded white noise through a one-pole lowpass,
with corners an octave apart from fs/4 down to 0.73 Hz. Each source carries K ln 2, the power
of one octave of K / f, so the sum has the one-sided density K / f across the band and up to
fs/2. The sources start from their stationary spread at power-up, so a record has no start-up
transient. The chopper takes the flicker noise and the offset to fs/2. What it leaves in band
is the density near fs/2, about K / (fs/2) over the band.

Every stream starts at the release of power-down from its seed through one SplitMix64 step
(model-seed-streams.md). The dither, white noise and flicker noise seeds are parameters of the
model (SEED_DITHER, SEED_NOISE and SEED_FLICKER). The DAC unit and comparator offset seeds are
inputs, so each draw of the model bench brings its own.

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
| DAC level | reference deck of tcl/blocks.tcl: the quantiser between the references, each through 50 ohm, span at the quantiser over the sources' span |
| nominal comparator offsets | quant_offset bench: trip points less their ideal levels, nominal devices, x1 and x2 at VCM (in the loop bench, at the loop's own common modes) |
| comparator offset draws | 10 mV at 3 sigma at the summing node, where 1 FS of y is 150 mV: sigma 0.0222 FS of y |
| R_P, R_N | sampler bench (extracted int1): each switch at five levels over +-0.85 FS |
| white noise | noise bench at 85 C: thermal_band_v2 (OTA1 with its PH2 switches and CH1, sampled) plus ktc_band_v2 |
| K of the flicker noise | noise bench at 85 C: flicker_k_v2, OTA1's unchopped 1/f density times frequency |
| OTA1 offset vos | 6 mV (0.01 FS), the offset row's limit, not a block run |

Noise figures are in V^2 differential and divide by 0.36 to be in FS^2. A noise bench that
prints any of thermal_band_v2, ktc_band_v2, flicker_k_v2, flicker_unchopped_band_v2 or
chopped_flicker_band_v2 without a finite number fails the model bench. The bench's own
chopped_flicker_band_v2 is an estimate, printed beside the model's but not used by it.

The loop bench leaves out the sampler run, because a DC input has no slope, and runs the model
with no noise, no OTA1 offset, no dither and no mismatch. The rppd resistors make noise in the
noise bench's .noise runs (see noise-estimate.md).

## Measurement

The model bench runs five comparator offset draws (draw1 to draw5 in tcl/blocks.tcl, each with
its own comparator and DAC unit seeds). Each draw records 65536 codes at -2 dBFS and at
-3 dBFS, tone at bin 81, and tcl/spectrum.tcl measures them. sqndr_db is the lowest SQNDR of the
-2 dBFS records and thd_dbc the highest THD of the -3 dBFS records. The bench prints every
draw's figures and drawn offsets, and says that the draws assume the comparator offset budget,
which the comparators of the schematic miss.

The in-band noise is printed as an estimate twice: noise_estimate_dbfs from the worst draw's
run with noise against the same run without it, and noise_source_estimate_dbfs from the white
figure and the chopped flicker estimate directly. The bench also prints the state peaks, every
derived parameter and the area (drawn int1, routed logic die, and estimates for the other
blocks from their device area times the ratio of the drawn int1 to its schematic's device
area).

One record at -2 dBFS, where the quantiser overloads near the sine peaks, moves by a few tenths
of a dB with the seeds or a small change of a parameter, and the worst of five draws by up to
about 0.5 dB: in the first weight sweep below, the built weights (a1 = 1.696, a2 = 0.801) read
89.4 dB and the grid pair a1 = 1.7, a2 = 0.8 read 88.9 dB.

With `--at noise_budget=1` the bench takes the noise budget in place of the noise bench (white
7.9e-11 V^2 in band and K = 3.96e-11 V^2, the unchopped 2.81e-10 V^2 from 20 Hz to 24 kHz over
ln 1200), and says so in its output. The choice of weights uses it (amplitude-sweep.md). The
rows run without it.

tests/blocks.test checks the flicker noise on 24 records of the model's own sequence: with the
chopper sign held, bins 4 to 256 carry K ln(256.5/3.5) within 10%, and with the logic's CHOP the
in-band residual falls by more than 20 dB. The test needs the model binary (`make model`).

## Choice of weights

The weights were chosen by `tclsh tcl/sweep.tcl --schematic` on the former summing capacitors
(a1 = 1.7, a2 = 0.8): the model bench at slow with noise_budget=1, then every grid pair at -2 dBFS
and at 0.85 FS, each the worst of the five draws. The best pair that was stable at 0.85 FS with
x2 within 1 FS was a1 = 1.1, a2 = 0.6 at 90.9 dB, against 88.9 dB for a1 = 1.7, a2 = 0.8 in the
same sweep, and the summing capacitors were changed to it (quantizer-fill-capacitor.md). The
sweep on the new capacitors, recorded in amplitude-sweep.md, has its own best pair within
0.5 dB of the built one. An ideal loop with the same draws and noise (weights-ideal.md) puts
a1 = 1.1, a2 = 0.6 within 0.6 dB of the best pair of its grid as well.

## Results at slow

`signoff sim signoff/darvox.toml model --corner slow --schematic -j 1 --out
build/signoff/work.model.bench` (model, with parameters from schematic block runs, int1 included,
because the drawn int1 had no CHOP port yet; OTA1 and the noise bench as they stood in the
working tree, not committed):

| Figure | Value |
|---|---|
| sqndr_db at -2 dBFS, worst of five draws | 90.5 dB (draws 90.5 to 90.8 dB) |
| sqnr without noise, same draw | 96.0 dB |
| thd_dbc at -3 dBFS, worst of five draws | -102.4 dBc |
| noise estimate | -93.9 dBFS (model), -93.3 dBFS (noise bench: white 8.4e-11 V^2, chopped flicker 2.2e-13 V^2) |
| K of the flicker noise | 2.8e-11 V^2 |
| peaks at -2 dBFS, x1, x2, y | 0.74, 0.83, 1.28 FS |
| a1, a2 | 1.100, 0.600 |
| k1, settle1 | 0.9994, 81 ppm |
| OTA1 gain at 0, 0.5, 1 FS | 60.3, 59.7, 54.9 dB |
| OTA2 gain at 0, 0.5, 1 FS | 52.0, 51.6, 48.2 dB |
| nominal comparator offsets | +0.117, -0.000, -0.096 FS of y |

Both rows are met in this run, sqndr with 2.5 dB and thd with 12 dB to spare, and the budget's
aim of 89 dB at slow with 1.5 dB. An earlier run of the same command, on an OTA1 with 0.1 dB
more gain, read 90.0 dB and -103.5 dBc, which shows the scatter of the worst of five records. The
same bench with noise_budget=1 read 90.5 dB and -103.1 dBc (the run of amplitude-sweep.md).

With the chopper frozen by tests/faults/chop_frozen.patch, applied to a copy of the RTL and
built into a copy of the model, the parameters of the run above read 86.3 dB at -2 dBFS (worst
of the five draws, against 90.5 dB with the logic as it is), so the sqndr row sees a chopper
that stops.

## Agreement

In the sign-off run of commit ff547dd the model gap is at most 0.0020 FS (fast, -0.5 FS) against
the 0.02 FS of the row. At 0 and +-0.5 FS an ideal loop settles into a cycle of period 2, 4 or 8
whose mean over 128 clocks is the input itself, so that gap is the transistors' own code error
and cannot see a wrong model. The loop bench therefore also compares the two clock by clock.
The deck prints one line a clock (code, x1 and x2 where PH2E starts to fall, the summing node
where PH1E starts to fall, CHOP), the model prints the same with `+trace`, and the bench writes
both side by side to states.txt in its folder. It prints x1_gap_fs and x2_gap_fs, the largest
difference of the sampled states over the 128 clocks, and first_code_difference_clock. Clock 0
is the first clock that integrates after RSTI falls, and the code of clock n is the one chosen
by its strobe.

The model starts from the transistors' x1 and x2 at the end of the PH1 of clock 0 (start_x1_fs
and start_x2_fs of the deck), because the release of RSTI leaves a few mV on both, and scales its
DAC by the DAC level of the reference deck (loop-model-reference-load.md). Both are inputs of the
model, which model/model_record.sv sets from its plusargs dac_level, x1_start and x2_start.

The deck's mean_fs was the time average of DOUT over 128 clocks from 60 ns after the clock edge
that shows the code of clock 0. It therefore weighed the code of clock 0 by 0.63 and added the
code of clock 128 by 0.37, and differed from the mean of clocks 0 to 127 whenever those two codes
differ (0.0018 FS a code step). At +0.5 FS the transistors' codes of clocks 0 to 127 average
exactly 0.5, while the deck printed 0.50182 (the table below). The deck now takes mean_fs from
the codes of its state trace, clocks 0 to 127, the same clocks as the model's DC mean.

The deck also prints x1_cm_mv and x2_cm_mv, the common modes of x1 and x2 against VCM averaged
over the strobes of clocks 0 to 127, because they move the outer comparators (below).

### Trace at tt

Transistors: `signoff sim signoff/darvox.toml loop --corner tt --at dc_fs=0.5 -j 1`, and the same
at -0.5 and 0, with the preamplified quantiser (extracted int1, the other blocks schematic). The
model takes the DAC level (0.998366) and the start state found by the earlier traces, and the
comparator offsets of the quant_offset bench at tt (trip points -0.6685, -0.0003 and 0.6695 FS).

| Figure | +0.5 FS | -0.5 FS | 0 FS |
|---|---|---|---|
| first_code_difference_clock | 21 | 92 | 82 |
| x1 and x2 gap before that clock | 0.0016, 0.0118 | 0.0013, 0.0366 | 0.0048, 0.167 |
| x1_gap_fs | 0.669 | 0.665 | 0.670 |
| x2_gap_fs | 0.701 | 0.739 | 0.484 |
| model_gap_fs | 0.0034 | 0.00005 | 0.00013 |
| transistors' mean_fs (time average, as the deck stood) | 0.50182 | -0.50005 | -0.00013 |
| x1_cm_mv, x2_cm_mv | 1.77, 4.28 | 1.77, 4.31 | 1.77, 4.28 |

The clocks before the first differing code, with y from the transistors' states of the clock
before (transistors / model):

| Point, clock | Code | x1 | x2 | y |
|---|---|---|---|---|
| +0.5 FS, 19 | 2 / 2 | 0.0210 / 0.0196 | -0.0954 / -0.1062 | 0.3694 / 0.3623 |
| +0.5 FS, 20 | 2 / 2 | 0.1870 / 0.1860 | -0.0746 / -0.0864 | 0.4658 / 0.4578 |
| +0.5 FS, 21 | 3 / 2 | -0.3093 / 0.3522 | 0.1117 / 0.0989 | 0.6610 / 0.6528 |
| -0.5 FS, 90 | 0 / 0 | 0.0876 / 0.0880 | -0.2584 / -0.2222 | -0.8614 / -0.8387 |
| -0.5 FS, 91 | 1 / 1 | -0.0786 / -0.0786 | -0.1707 / -0.1341 | -0.5587 / -0.5366 |
| -0.5 FS, 92 | 0 / 1 | 0.4175 / -0.2449 | -0.2492 / -0.2119 | -0.6890 / -0.6669 |
| 0 FS, 80 | 2 / 2 | -0.3264 / -0.3298 | 0.3193 / 0.1560 | 0.1954 / 0.0946 |
| 0 FS, 81 | 1 / 1 | 0.0066 / 0.0019 | -0.0055 / -0.1725 | -0.1675 / -0.2693 |
| 0 FS, 82 | 2 / 1 | -0.3256 / 0.3331 | 0.0005 / -0.1702 | 0.0040 / -0.1015 |

From the transistors' states, the loop's top comparator trips between y = 0.6539 and 0.6610 FS
(+0.5 FS run), the bottom one between -0.6645 and -0.6611 FS (-0.5 FS run) and the middle one
between -0.0086 and +0.0004 FS (0 FS run). The summing node agrees with the states: a fit gives
142 mV/FS on u and weights of 1.105 and 0.603 on x1 and x2, against 1.100 and 0.600 from the
capacitors. At the summing node the top comparator therefore trips 1.2 to 2.2 mV nearer zero than in the
bench, the bottom one 0.6 to 1.1 mV, and the middle one agrees.

Trial copies of the quant_offset deck, run by hand at tt, separate the causes. A high decision of
Q2 in the clock before its test leaves its trip point at 0.6695 FS, so the previous decision is
not the cause. With x1 and x2 10 mV above VCM, the outer trip points move 0.047 FS towards zero
and the middle one stays. The preamplifiers' pairs share one tail, so the summing node's common
mode, which follows the OTA outputs, scales the outer thresholds (quantizer-common-mode-trip.md).
With x1 and x2 at the loop's 1.77 and 4.3 mV the deck gives 0.6565 and -0.6555 FS
(bench/quant_offset.sp takes them as x1cm and x2cm).

The three loop runs were repeated with the model's offsets taken at those common modes (a trial
of bench/loop.tcl and tcl/blocks.tcl, not kept). The top threshold then sits inside the loop's
bracket, but the bottom one overshoots it. First_code_difference_clock read 21, 21 and 82 and
x1_gap_fs 0.669, 0.665 and 0.670. At -0.5 FS the states agree within 0.0004 FS until clock 21,
where y is -0.661 FS and the transistors keep code 1 while the model, at -0.6555, drops to 0. At
+0.5 FS clock 21 still parts, because the model's y is 0.6528 against the transistors' 0.6610,
on both sides of either threshold. The model therefore still takes the offsets at VCM.

Two causes are left, and the row stays unmet at all three points:

- The common mode explains the top comparator but only half of the bottom one's shift. The
  threshold replicas of Q0 and Q2 sit at different common modes in the loop (5.0 and 5.5 mV
  above VCM in the shortened +0.5 FS deck of quantizer-common-mode-trip.md), which the trial did not reproduce.
- x2 drifts from the transistors by 0.0006 FS a clock. Fits over the 128 clocks give int1 as
  x1' = 0.9974 to 0.9979 x1 with a chopped term of 0.0002 to 0.0006 FS, and int2 as
  x2' = 0.9971 x2 + 0.9931 to 0.9936 x1 - 0.0001 to 0.0003 FS. The model has 0.9988 x1 in int1 (OTA1's
  bench gain), 0.9947 x1 in int2, and no offsets in the loop bench. The drift brings y 0.008 FS
  below the transistors' at clock 21 of the +0.5 FS run and 0.02 to 0.1 FS off at -0.5 and 0 FS
  before their first differing codes.

### With the split-tail preamplifiers

The quantiser's preamplifiers now have one tail a pair (quantizer-comparator-offset.md), and a
quant_offset run at tt with x1 and x2 10 mV above VCM (`--at x1cm=0.01 --at x2cm=0.01 --samples
0`) moved the outer trip points by 0.08 and 0.15 mV at the summing node, against 6.7 mV with
the shared tail. The same three loop runs (`signoff sim signoff/darvox.toml loop --corner tt
--at dc_fs=P -j 1`, as run by CI on a clean clone of commit 888e05f, mean_fs from the traced
codes; the last two rows are computed from the states.txt that each run writes) read:

| Figure | +0.5 FS | -0.5 FS | 0 FS |
|---|---|---|---|
| first_code_difference_clock | 69 | 121 | 100 |
| x1_gap_fs | 0.669 | 0.664 | 0.670 |
| x2_gap_fs | 0.546 | 0.731 | 0.420 |
| model_gap_fs | 0.0052 | 0 | 0.00000002 |
| transistors' mean_fs | 0.500000 | -0.500000 | -0.00000002 |
| mean x1 gap over clocks 0 to 19 | +0.0008 | +0.0003 | +0.0007 |
| clock where the x2 gap first exceeds 0.02 FS | 28 | 71 | 28 |

The codes now part where x2 has drifted away, 0.1 FS at clock 64 of the +0.5 FS run and 0.22
FS at clock 97 of the 0 FS run. Before that the transistors' x1 sits 0.0003 to 0.0008 FS above
the model's on average, which int2 integrates. The fits and the reruns with scaled gains below
were made on the logs of the same three runs on an earlier commit of this design that did not
land, whose printed figures equal those in the table. A least-squares fit over the three runs gives
x1' = 0.99770 x1 + 0.99634 u - 0.99465 v with a chopped term of 0.00035 FS, and int2 as
x2' = 0.997 x2 + 0.9931 to 0.9934 x1 - 0.0002 FS. The model's int1 leaks 0.9988 a clock
(OTA1's bench gain of 58.3 dB at half swing), so the loop's int1 behaves as if OTA1 had about
52.8 dB, and int2's 0.9947 on x1 is above the fit as well.

The model side was rerun on the logs of these runs with the OTA gains scaled, outside the
bench. With OTA1's gains scaled by 0.53 (the fitted leak) or OTA2's by 0.8 (the fitted gain
on x1), the -0.5 FS run agrees over all 128 clocks with x1_gap_fs 0.0019 and 0.0014 FS, but the
+0.5 and 0 FS runs still part at clocks 69 and 100. The model was not changed, because neither
scale comes from a block bench. What is left is the small offset of x1 and the gains that the
integrators show in the loop, which the OTA benches do not see. A block bench of int1 and int2
that holds a state over several clocks with the chopper running is the next step.

Once the codes part, the two loops sit in different cycles, and the gaps over 128 clocks are set
by the cycles' swings (about one DAC step of x1), not by the model's accuracy.

`signoff sim signoff/darvox.toml loop --corner tt --at dc_fs=0 --schematic -j 1` with the
chopper and the new weights (schematic int1, before the trace above) read a model gap of
0.00014 FS and one CHOP edge a clock.
