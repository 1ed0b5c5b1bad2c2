# Loop model

The real-number model (model/darvox_model.sv) runs the loop one sample a clock in Verilator
(`make model`). It uses the architecture's names, and its DWA, chopper toggle, sequencer and
output register are rtl/darvox_logic.sv itself, compiled in. model/model_record.sv drives it with
a coherent sine and writes one DOUT code a line, or with a DC input and prints the mean code.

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
| nominal comparator offsets | quant_offset bench: trip points less their ideal levels, nominal devices |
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
and start_x2_fs of the deck), because the release of RSTI leaves a few mV on both (below).

### Trace at tt

Transistors: `signoff sim signoff/darvox.toml loop --corner tt --at dc_fs=0.5 -j 1`, and the
same at -0.5 and 0, extracted int1, run before the start state and the DAC level were added.
The model side was rerun on their logs with the parameters of the same runs' block folders, the
DAC level of the reference deck at tt, and the start states given below.

With the model as it stood, the first code that differs is at clock 16 at +0.5 and at -0.5 FS.
Until then the model repeats its period-8 cycle exactly, while the transistors' x1 drifts by
about +0.0008 FS a clock at +0.5 FS (the mirror image at -0.5 FS) and x2 integrates the drift:

| Clock | Code, transistors / model | x1, transistors / model | x2, transistors / model |
|---|---|---|---|
| 0 | 2 / 2 | 0.1698 / 0.1659 | 0.0110 / 0.0000 |
| 8 | 2 / 2 | 0.1764 / 0.1659 | 0.0711 / 0.0025 |
| 14 | 3 / 3 | -0.1500 / -0.1661 | 0.3160 / 0.1707 |
| 15 | 2 / 2 | 0.0169 / 0.0000 | 0.1658 / 0.0051 |
| 16 | 3 / 2 | -0.4796 / 0.1659 | 0.1819 / 0.0051 |

After clock 16 the transistors wander between cycles, which gives their larger state peaks
(x1 0.58 and 0.59 FS, x2 0.69 and 0.72 FS at +0.5 and -0.5 FS), while the ideal model stays in
its cycle at 0.33 FS.

A least-squares fit over the 254 steps of both runs gives int1 as
x1' = 0.99777 x1 + 0.99615 u - 0.99446 v, with a chopped offset of +-0.0002 FS and no constant
term, and int2 as x2' = 0.99689 x2 + 0.99321 x1 (rms error 0.0004 and 0.0003 FS). The input
gain exceeds the DAC gain by 0.17%, and in any cycle whose mean code equals u such a step makes
x1 drift by 0.0017 u a clock. The settle bench's DAC step (0.9954 of 0.6 V) sits between the two
gains, and its references carry no DC load. In the macro the quantiser's rppd ladder draws
about 10 uA from VREFP to VREFN through both 50 ohm reference resistors, so the DAC span is
about 1 mV short of 0.6 V while the input is not. The model now scales v by the DAC level,
which tcl/blocks.tcl takes from a short deck of the quantiser between the references, each
through 50 ohm (0.998366 at tt). The sampling instant is not the cause: the samples sit at the
PH2E breakpoint, and int2's steps check against x1 to 0.0003 FS.

With the DAC level alone, the drift is gone, but x1 stays 0.004 FS and x2 up to 0.065 FS above
the transistors' through clock 15, and clock 16 still differs. The offset is there from clock 0.
A shortened copy of the +0.5 FS deck (stopped 33 clocks after the PD release, int1's AIP, AIN, TP
and TN saved) shows where: x1 is 0.0019 FS at the end of the last reset clock, RSTI falls with
the rising CLK edge while the Cu bottom plates step from their DAC level to the input, and x1
is left at +0.0033 FS and x2 at +0.0077 FS at the end of that PH1. In later clocks the same
kick returns within the PH1. At -0.5 FS the offset has the opposite sign. With the
model started from these values (mirrored at -0.5 FS, where the deck had not saved them), x1
agrees within 0.0015 FS and x2 within 0.011 FS until clock 16.

What is left at clock 16 is the comparator threshold. From the transistors' own states, y is
0.618 FS there, and over the 128 clocks their top comparator trips between y = 0.608 and
0.614 FS and the bottom one between -0.619 and -0.605 FS. The quant_offset bench puts them at
0.633 and -0.624 FS, and the model trips at those. That bench drives x1 and x2 from VCM through
300 ohm and reads a static staircase, while in the loop they come from the OTAs with the
previous clock's decision on the latches. We have not traced this further. The next step is a
quant_offset run with the loop's source impedances on x1 and x2 and a previous decision of the
other sign.

At 0 FS the first code differs at clock 0. The transistors' y there is -0.0012 FS (summing
node -0.19 mV at 0.154 V/FS), just below the middle threshold, and the model's is 0, so the two
run the same period-4 cycle in mirror image and the state gaps are a full step. With a start
state that gives the same y (x1 -0.0011 FS, x2 0, estimated from the summing node because this
run did not print start_x1_fs), the codes agree until clock 96, and the x1 gap stays within
0.005 FS until then. The model's x2 drifts by the start offset of x1 each clock and parts from the
transistors' by 0.14 FS at clock 95.

| Figure (tt, model on the transistor logs) | +0.5 FS | -0.5 FS | 0 FS |
|---|---|---|---|
| first_code_difference_clock: as it stood, DAC level, and start state | 16, 16, 16 | 16, 16, 16 | 0, 0, 96 |
| x1 gap before the first differing code, final model | 0.0015 | 0.0010 | 0.0049 |
| x2 gap before the first differing code, final model | 0.0069 | 0.0104 | 0.141 |
| x1_gap_fs over 128 clocks, as it stood and final | 0.749, 0.669 | 0.757, 0.666 | 0.667, 0.670 |
| x2_gap_fs over 128 clocks, as it stood and final | 0.643, 0.884 | 0.900, 0.830 | 0.657, 0.510 |
| model_mean_fs, final | 0.500000 | -0.500000 | 0.000000 |
| transistors' mean_fs | 0.499905 | -0.501882 | 0.001839 |

The bench as it now stands ran once, at +0.5 FS: `signoff sim signoff/darvox.toml loop --corner tt
--at dc_fs=0.5 -j 1` (extracted int1). It read dac_level 0.998366, start_x1_fs 0.00331,
start_x2_fs 0.00772, first_code_difference_clock 16, x1_gap_fs 0.669, x2_gap_fs 0.884 and an
unchanged model gap of 0.000095 FS. The model's state peaks are now 0.559 FS of x1 and 0.580 FS
of x2, against the transistors' 0.583 and 0.690 FS. The runs at -0.5 and 0 FS were not repeated.

Once the codes part, the two loops sit in different cycles, and the gaps over 128 clocks are set
by the cycles' swings (about one DAC step of x1), not by the model's accuracy. Until the
thresholds are traced, a limit on them can only catch a model whose states leave the
transistors' range.

`signoff sim signoff/darvox.toml loop --corner tt --at dc_fs=0 --schematic -j 1` with the
chopper and the new weights (schematic int1, before the trace above) read a model gap of
0.00014 FS and one CHOP edge a clock.
