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
             |  logic   |<-----------+ quantizer: 3 StrongARM + SR,    |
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
| power-down | PD high | every bias current is zero, the ladder is open, every switch is open, CLK and the strobe stop inside the macro, the logic's supply is switched off and its reset held, READY and DOUT are not driven (held near VSS) |
| wake-up | PD falls | the logic's supply returns within 3 ns and its reset ends 12 to 19 ns after PD, the bias starts, both integrators are held in reset while their output common modes settle, and the sequencer counts two synchroniser stages and 26 clocks |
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
- READY, DOUT and the macro's other logic outputs are not driven in power-down: their buffers
  sit on the switched logic supply, which is clamped to VSS. Qualify READY and DOUT with PD,
  and put no keeper or pull-up on them.
- Keep every PD pulse at least 25 ns long. A shorter pulse can end the logic's reset before its
  switched supply is back.
- Hold PD high while VDD ramps. After PD falls, wait for READY before using DOUT; the first code
  counted in the benches is the one registered a clock after READY rises.
- The input is stable to 0.91 FS with slow-corner parameters in the model (the specification
  asks for 0.79 FS, the architecture for 0.85 FS). Above that the second integrator leaves its
  range. In the transistor runs of the note "Loop over its input range" the loop recovered
  at once from an input of +1.0 FS.

## Electrical characteristics

Every row of the specification, from the sign-off run (`bash .ci/run` on a clean clone of commit
ff547dd). "Transistors" are the schematic
blocks with junction areas and estimated wire loads around the extracted first integrator;
"extracted" is the first integrator's drawn layout with its extracted capacitance; "model" is
the loop model with parameters from block runs at the slow corner. The corners are tt (1.2 V,
27 C), slow (ss, 1.08 V, -20 C, worst-case passives) and fast (ff, 1.32 V, 85 C, best-case
passives).

| Parameter | Limit | Figure | Corner | From |
|---|---|---|---|---|
| SQNDR at -2 dBFS, 24 kHz, DAC unit sigma 0.5%, DWA, noise at 85 C | at least 88 dB | 85.1 dB, not met | slow | model |
| THD at -3 dBFS | at most -90 dBc | -97.2 dBc | slow | model |
| SQNDR, stretch | at least 91 dB | 85.1 dB, not met | slow | model |
| THD, stretch | at most -95 dBc | -97.2 dBc | slow | model |
| Supply power | at most 1.6 mW | 1.056 mW | tt | transistors |
| Power-down current | at most 1 uA | 0.478 uA | fast | transistors, extracted int1, logic as standard cells |
| Wake-up, PD release to READY with bias and common modes settled | at most 5 us | 4.46 us | every corner | transistors |
| First integrator settling to 0.1% of a full DAC step | at most 70 ns | 65.5 ns | slow | extracted |
| First integrator input-referred offset, 3 sigma, untrimmed | within +-6 mV | -4.38 mV | slow (tt -4.14, fast -4.11 mV) | extracted, 30 samples |
| Mean output code against DC input of 0, +-0.5 FS, typical | within 0.02 FS | 0.0019 FS | tt, -0.5 FS | transistors |
| Mean output code against DC input of 0, +-0.5 FS | within 0.02 FS | 0.0020 FS | fast, -0.5 FS | transistors |
| Model against transistors on the mean output code | within 0.02 FS | 0.0020 FS | fast, -0.5 FS | model and transistors |
| Comparator offset at the summing node, 3 sigma | within 10 mV | 20.9, -39.3, -26.5 mV, not met | tt | transistors, 30 samples |
| Input switch resistance spread over +-0.85 FS | at most 200 ohm | 153.8 ohm | slow | extracted |
| OTA1 phase margin, differential and common mode | at least 60, 45 deg | 66.4, 90.3 deg | fast, slow | transistors |
| OTA2 phase margin, differential and common mode | at least 60, 45 deg | 80.5, 98.9 deg | fast | transistors |
| Bias error 5 us after a 1 or 100 us supply ramp | at most 1% | 0% | every corner | transistors |
| Static quantiser code for fixed u, x1 and x2 | 0 wrong codes | 0 | every corner | transistors |
| Strobe after the top-plate phase, phase overlap | at least 0.1 ns, 0 ns | 0.254 ns, 0 ns | fast, every corner | transistors |
| Logic testbench failures and unknown outputs after reset | 0, 0 | 0, 0 | | RTL in Icarus |
| Logic slack at the slow and fast library corners, 5% derate | at least 0 ns | 0.203, 0.021 ns | flow | routed logic |
| Logic routing and DRC violations | 0 | 0 | flow | routed logic |

The SQNDR row, its stretch row and the three comparator offset rows are not met. The SQNDR is
short because OTA1's flicker noise is in band. The noise bench at 85 C puts the in-band input
noise at -87.8 dBFS, an estimate from .noise and kT/C, and the model reads -87.9 dBFS for the
same noise (engineering note "SQNDR below 88 dB"). The comparator offsets are more than twice
their budget. A part at the 3 sigma offsets loses about 5 dB of SQNDR and reads -83.5 dBc of THD
at -3 dBFS in the model (note "Quantizer comparator offset over budget"), while the SQNDR and
THD rows above take the offsets of nominal devices.

### Power at each corner

| Corner | Supply power | From |
|---|---|---|
| tt | 1.056 mW | transistors |
| slow | 0.63 mW | transistors |
| fast | 1.73 mW | transistors |

Typical power is the bound of the specification. The constant-gm bias raises every current by
about half at the fast corner, which is why that corner reads 1.7 mW.

### Signal range

The loop model with slow-corner parameters stays stable to -0.8 dBFS (0.91 FS), and its SQNDR
peaks at -2 to -1.8 dBFS. At -2 dBFS the sampled x1, x2 and y reach 0.66, 0.75 and 1.59 FS.

![SQNDR and THD against input amplitude](img/sqndr_amplitude.png)

![Model spectrum at -2 dBFS](img/model_spectrum.png)

The spectrum is the model's record of 65536 codes at -2 dBFS at the slow corner with a Hann
window, and each pixel column shows the largest bin that falls in it. The shaped quantisation
noise rises at 40 dB a decade above the band. Both plots come from `make sweep` on commit 64dc7db (the model bench at slow and the sweep
that follows it) and `make plots`.

### Settling

![Extracted first integrator settling at slow](img/int1_settling.png)

The settle bench at slow (extracted int1), rerun by `make plots` on commit ff547dd: every DAC
unit to one reference from a zero input, so x1 steps by 0.6 V differential. It stays within
0.1% of the step from 65.5 ns after PH2 rises. At the end of a clocked PH2 (77.4 ns) 290 ppm of
the step is left, which the model takes.

## Area

| Block | Area (um^2) | Basis |
|---|---|---|
| first integrator | 125,185 | drawn (Magic) |
| logic | 19,600 | routed die of the flow, 140 x 140 um |
| second integrator | 29,028 | estimated |
| quantiser | 24,448 | estimated |
| bias | 20,132 | estimated |
| phases | 825 | estimated |
| logic supply | 10,763 | estimated |
| total | 229,980 | drawn int1 plus estimates |

An estimate is a block's device area times 5.6, the ratio of the drawn first integrator to the
device area of its own schematic. The figures are the model bench's at slow in the sign-off
run.

![First integrator layout](img/int1_layout.png)
