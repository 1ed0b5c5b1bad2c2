# Darvox datasheet

Darvox is an always-on voice ADC hard macro on IHP SG13G2 for a keyword-spotting accelerator. It
is a second-order, 4-level, feedforward (CIFF) switched-capacitor delta-sigma modulator that
samples at 6.144 MHz with an OSR of 128, so its signal band is 24 kHz. The 3-unit feedback DAC
shares its capacitors with the input sampler and is linearised by data-weighted averaging (DWA).
The macro delivers a 2-bit code a clock, which a decimator on the accelerator side filters. It
powers down completely between listening windows and wakes up within 5 us.

```
 INP/INN --+---------------------------------------------------+ 0.252 pF (u)
           |  3 x Cu (sample in PH1, DAC in PH2)                |
           +--> int1 (chopped OTA1, Ci1, SC-CMFB) -- x1 --+--> int2 -- x2 + 0.277 pF (x1), 0.151 pF (x2)
                  ^ ^                                     +------------+ 0.201 pF fill
                  | | SEL[2:0], CHOP                                   v
             +----+-+---+   Q[2:0]   +---------------------------------+
             |  logic   |<-----------+ quantizer: 3 preamp + StrongARM |
             | DWA, seq |            | thresholds from an rppd ladder  |
             +----------+            +---------------------------------+
  bias: constant-gm, start-up, PD gating, VCMI        phases: PD-gated buffers, strobe
```

The loop has two delaying integrators (k1 = k2 = 1) and a passive summing node with the weights
a1 = 1.1 on x1 and a2 = 0.6 on x2, so the noise transfer function is
(1 - z^-1)^2 / (1 - 0.9 z^-1 + 0.5 z^-2), with an out-of-band gain of 1.67, and the signal
transfer function is 1. The DAC levels are -1, -1/3, +1/3 and +1 of full scale. The first
integrator's OTA is chopper stabilised at fs/2, so its flicker noise and offset leave the band.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 1.08 to 1.32 V | analog and logic supply |
| VSS | supply | 0 V | ground |
| INP, INN | analog input | 0.6 V common mode, +-0.3 V a side | differential input, full scale +-0.6 V differential |
| VREFP | analog input | 0.9 V | DAC positive reference |
| VREFN | analog input | 0.3 V | DAC negative reference |
| VCM | analog input | 0.6 V | output and summing common mode |
| CLK | digital input | VDD | logic clock, 6.144 MHz, high with PH1 |
| PH1, PH1E | digital input | VDD | sampling phase and its early copy |
| PH2, PH2E | digital input | VDD | integrating phase and its early copy |
| PD | digital input | VDD | power-down, active high |
| DOUT[1:0] | digital output | VDD | quantiser level 0 to 3, registered on the rising CLK edge |
| READY | digital output | VDD | high when DOUT is valid |

The output in full scale is (2 DOUT - 3)/3.

## Timing

T = 162.76 ns (6.144 MHz). The phases come from the accelerator's clock generator.

| Signal | High | Use |
|---|---|---|
| PH1 | 0 to T/2 - 3 ns | input on the DAC capacitors, int2 samples x1, summing capacitors on u, x1 and x2 |
| PH1E | as PH1, falls 1 ns earlier | opens the top plates first (bottom-plate sampling) |
| PH2 | T/2 to T - 3 ns | DAC capacitors to the references by SEL, charge into Ci1, int2 integrates |
| PH2E | as PH2, falls 1 ns earlier | top-plate switches of PH2 |
| CLK | with PH1, falls with PH1E | the logic registers on its rising edge |

A phase and its early copy rise together. The comparators strobe on the buffered fall of PH1E
inside the macro, so PH1 and PH2 must never overlap, and the edges must be clean at the pins.
The logic flips the chopper state CHOP on every rising CLK edge, and the first integrator takes
it over at the fall of PH2, so OTA1 changes state in the gap between PH2 and PH1 while its
virtual ground is settled.

## Modes

| Mode | Condition | Behaviour |
|---|---|---|
| power-down | PD high | every bias current is zero, the ladder is open, every switch is open, CLK and the strobe stop inside the macro, the logic's supply is switched off and its reset held, READY and DOUT are driven low from VDD |
| wake-up | PD falls | the logic's supply returns within 3 ns and its reset ends once a supply-good detector has seen it back, the bias starts, both integrators are held in reset while their output common modes settle, and the sequencer counts two synchroniser stages and 26 clocks |
| reset | READY low | both integrators' differential outputs and inputs are shorted, the DWA pointer is zero |
| conversion | READY high | one DOUT code a clock |

Power-up rule: VDD must ramp with PD high. The logic has no power-on reset of its own; PD
holds it in reset and keeps its supply off.

## Integration

- VREFP, VREFN and VCM each drive switched capacitors every clock. Every figure here was made
  with each reference fed from an ideal source through 50 ohm, so a reference must have 50 ohm
  or less of source impedance up to the clock frequency, with its decoupling on the
  accelerator side.
- The benches drive INP and INN through 200 ohm a side. A higher source impedance adds to the
  sampler's tracking error, which the THD figure carries.
- CLK and the four phases were driven through 50 ohm with 0.2 ns edges. PH1 and PH2 must not
  overlap, and PH1E and PH2E must fall 1 ns before their phases.
- READY, DOUT1 and DOUT0 are driven low from VDD in power-down, so a keeper or pull-up on the
  accelerator's side draws no crowbar current. The logic's reset ends only once its switched
  supply is back, so short PD pulses reset it too (pulses of 2, 5, 10, 20 and 50 ns at slow and
  fast in the pd_pulse bench).
- Hold PD high while VDD ramps. After PD falls, wait for READY before using DOUT; the first code
  counted in the benches is the one registered a clock after READY rises.
- The input is stable to 0.87 FS (-1.2 dBFS) with slow-corner parameters in the model (the
  specification asks for 0.79 FS, the architecture for 0.85 FS). Above that the second
  integrator leaves its range. In the transistor runs of the note "Loop over its input range"
  the loop recovered at once from an input of +1.0 FS.

## Electrical characteristics

Every row of the specification, from the sign-off run (`bash .ci/run` on a clean clone of commit
888e05f). "Transistors" are the schematic blocks with junction areas and estimated wire loads
around the extracted first integrator; "extracted" is the first integrator's drawn layout with
its extracted capacitance; "model" is the loop model with parameters from block runs at the
slow corner and the noise bench's figures at 85 C. The corners are tt (1.2 V, 27 C), slow (ss,
1.08 V, -20 C, worst-case passives) and fast (ff, 1.32 V, 85 C, best-case passives).

| Parameter | Limit | Figure | Corner | From |
|---|---|---|---|---|
| SQNDR at -2 dBFS, 24 kHz, DAC unit sigma 0.5%, DWA, noise at 85 C, worst of 5 comparator offset draws | at least 88 dB | 90.5 dB | slow | model |
| THD at -3 dBFS | at most -90 dBc | -103.7 dBc | slow | model |
| SQNDR, stretch | at least 91 dB | 90.5 dB, not met | slow | model |
| THD, stretch | at most -95 dBc | -103.7 dBc | slow | model |
| Supply power | at most 1.6 mW | 1.149 mW | tt | transistors |
| Power-down current | at most 1 uA | 0.681 uA | fast | transistors, extracted int1, logic as standard cells |
| Wake-up, PD release to READY with bias and common modes settled | at most 5 us | 4.62 us | slow (4.46 us at the least) | transistors |
| First integrator settling to 0.1% of a full DAC step | at most 70 ns | 59.7 ns | slow | extracted |
| First integrator input-referred offset, 3 sigma, untrimmed, chopper running | within +-6 mV | -0.46 mV | fast (worst of three corners) | extracted, 30 samples |
| The same, project row on the chopper | within +-1.5 mV | -0.46 mV | fast | extracted, 30 samples |
| Mean output code against DC input of 0, +-0.5 FS, typical | within 0.02 FS | 7e-8 FS | tt, +0.5 FS | transistors |
| Mean output code against DC input of 0, +-0.5 FS | within 0.02 FS | 0.0052 FS | fast, -0.5 FS | transistors |
| Model against transistors on the mean output code | within 0.02 FS | 0.0052 FS | fast, -0.5 FS | model and transistors |
| Comparator offset at the summing node, 3 sigma | within 10 mV | 5.8, 8.0, 8.1 mV | tt | transistors, 30 samples |
| Input switch resistance spread over +-0.85 FS | at most 200 ohm | 67.8 ohm | slow | extracted |
| OTA1 phase margin, differential (both chopper states) and common mode | at least 60, 45 deg | 63.7, 83.8 deg | fast, slow | transistors |
| OTA2 phase margin, differential and common mode | at least 60, 45 deg | 80.5, 98.9 deg | fast | transistors |
| Bias error 5 us after a 1 or 100 us supply ramp | at most 1% | 0% | every corner | transistors |
| Static quantiser code for fixed u, x1 and x2 | 0 wrong codes | 0 | every corner | transistors |
| Strobe after the top-plate phase, phase overlap | at least 0.1 ns, 0 ns | 0.254 ns, 0 ns | fast, every corner | transistors |
| Logic testbench failures and unknown outputs after reset | 0, 0 | 0, 0 | | RTL in Icarus |
| Logic slack at the slow and fast library corners, 5% derate, 0.13 ns setup margin for the droop of VDDL | at least 0 ns | 0.121, 0.033 ns | flow | routed logic |
| Logic routing and DRC violations | 0 | 0 | flow | routed logic |

The SQNDR stretch row is not met. The model's SQNDR and THD rows take five seeded draws of the
comparator offsets at their 10 mV budget around the nominal offsets of the quantiser's offset
bench, and the comparators meet that budget. Draws at their measured spread (sigma 2.65 mV) read
90.6 dB and -104.1 dBc at worst in the amplitude sweep. The model and the whole macro agree on
the mean code, but their codes part after 69 to 121 clocks at tt (the project row model_states,
note "Loop model", section "Agreement").

The logic's reset follows its switched supply through PD pulses of 2 to 50 ns, and READY, DOUT1
and DOUT0 read at most 3.8 uV in power-down with 1 nA pulled into each (project rows
pd_pulse_reset, pd_pulse_release and pd_outputs, met at slow and fast).

### Noise

OTA1 is chopped at fs/2, so ngspice's .noise, which cannot chop, gives its figures as
estimates. The noise bench at slow and 85 C (schematic) takes the thermal noise from its AC run
and the chopped flicker noise as the flicker density near fs/2 times the band, both referred to
the input in the 24 kHz band, differential:

| Contributor | In band (V^2) | Budget (V^2) |
|---|---|---|
| OTA1 with its PH2 switches and CH1, thermal | 4.90e-11 | 4.0e-11 |
| OTA1 flicker noise left by the chopper | 2.2e-13 | |
| OTA1 flicker noise unchopped, for comparison (K of the model) | 2.8e-11 | |
| all white noise with kT/C (the model's white source) | 8.4e-11 | 8.0e-11 |

The model adds a white source of 8.41e-11 V^2 and a seeded 1/f source sized by K, which it
multiplies by the logic's CHOP, and reads -93.4 dBFS of in-band noise against its noiseless run.
OTA1's thermal noise is 23% over its budget line, which costs about 0.3 dB of SQNDR.

### Power at each corner

| Corner | Supply power | From |
|---|---|---|
| tt | 1.149 mW | transistors, sign-off run of 888e05f (power row) |
| slow | 0.689 mW | transistors, the same run's loop runs at slow |
| fast | 1.869 mW | transistors, the same run's loop runs at fast |

Typical power is the bound of the specification. The constant-gm bias raises every current by
about half at the fast corner, which is why that corner reads 1.9 mW.

### Signal range

The loop model with slow-corner parameters stays stable to -1.2 dBFS (0.87 FS) over five
comparator offset draws at their budget, and its SQNDR peaks at -1.8 dBFS. At -2 dBFS the sampled
x1, x2 and y reach 0.74, 1.03 and 1.51 FS. Five more draws at the comparators' measured spread
(sigma 2.65 mV, the widest of the three) read 90.6 dB of SQNDR at -2 dBFS and -104.1 dBc of THD
at -3 dBFS at worst (doc/notes/amplitude-sweep.md).

![SQNDR and THD against input amplitude](img/sqndr_amplitude.png)

![Model spectrum at -2 dBFS](img/model_spectrum.png)

The spectrum is the model's record of 65536 codes at -2 dBFS at the slow corner with a Hann
window, from the comparator draw with the lowest SQNDR, and each pixel column shows the largest
bin that falls in it. The shaped quantisation noise rises at 40 dB a decade above the band. Both
plots come from `make sweep` on commit dc99a9a (the model bench at slow with the noise budget,
extracted int1, and the sweep that follows it; doc/notes/amplitude-sweep.md) and `make plots`.
That model bench read 90.9 dB at -2 dBFS with the noise budget.

### Settling

![Extracted first integrator settling at slow](img/int1_settling.png)

The settle bench at slow (extracted int1), rerun by `make plots` on commit dc99a9a: every DAC
unit to one reference from a zero input, so x1 steps by 0.6 V differential. It stays within
0.1% of the step from 59.7 ns after PH2 rises. At the end of a clocked PH2 (77.4 ns) 97 ppm of
the step is left, which the model takes.

## Area

| Block | Area (um^2) | Basis |
|---|---|---|
| first integrator | 78,904 | drawn (Magic), with the chopper; 125,185 in the first drawing without it |
| logic | 19,600 | routed die of the flow, 140 x 140 um |
| second integrator | 17,014 | estimated |
| quantiser | 20,061 | estimated |
| bias | 11,800 | estimated |
| phases | 483 | estimated |
| logic supply | 4,908 | estimated |
| total | 152,769 | drawn int1 plus estimates |

An estimate is a block's device area times the ratio of the drawn first integrator to the
device area of its own schematic, now about 3.3 (5.6 for the first drawing, whose trunks ran
left of the block). The figures are the model bench's at slow in the sign-off run of 888e05f.

![First integrator layout](img/int1_layout.png)
