# Second integrator and OTA2

The second integrator is a delaying SC integrator with C2s = C2i = 0.5 pF per side, so k2 = 1. In PH1 the bottom plates of C2s track X1P and X1N through transmission gates and the top plates sit at VCMI. In PH2 the bottom plates go to VCM and the top plates to the OTA2 inputs. C2s fed from X1P dumps its charge into the inverting input, whose C2i closes on X2P, so x2 grows with +x1 without any crossed wiring at the output.

## OTA2

OTA2 follows the OTA1 topology at about a quarter of its current:

- PMOS input pair (12u/0.5u, weak inversion) on a 4-unit tail (40 uA), inputs at VCMI.
- NMOS loads (2 units each) whose gates take the mid-point of the first-stage outputs through two 200 kohm rppd resistors. This fixes the first-stage common mode at one NMOS VGS, and the output NMOS (3x the load) then mirrors 60 uA per side.
- Output PMOS sources of 6 bias units each, gates on CMC. CMC up pulls the output common mode down, which is the sign a passive SC-CMFB needs.
- Miller compensation of 1 pF with about 2 kohm of rppd in series.
- PD clamps CMC to VDD and both first-stage outputs to VSS inside the OTA. VBN is not used.

Total current is 160 uA, or 0.19 mW at 1.2 V.

## Common-mode feedback

Sense caps of 150 fF tie each output to CMC. Refresh caps of 150 fF per side charge to VCM - VBP in PH2 and join the sense caps in PH1, while the OTA only holds x2 for the quantizer. About a quarter of the CM error is removed each clock against the 0.5 pF of gate load on CMC. At convergence the output common mode sits a few mV below VCM (0.595 V at tt), set by how far the required CMC is from VBP.

## Switches

| Switch | Device | Phase |
|---|---|---|
| X1P/X1N to bottom plates | TG, 2u NMOS and 4u PMOS | P1 |
| Bottom plates to VCM | TG, same size | P2 |
| Top plates to VCMI | 2u NMOS | P1E |
| Top plates to OTA inputs | 2u NMOS | P2E |
| CMFB refresh | TG, 0.5u and 1u | P1, P2 |
| X2P to X2N, OTA inputs together | TG and 1u NMOS | RSTI |

Wire loads are estimated with cparasitic on the OTA inputs (20 fF), plates (15 fF), outputs (50 fF) and CMC (10 fF).

## Results

The OTA2 testbench places the OTA in its PH2 network (C2s through the P2E switch, C2i, sense caps) and in its PH1 network (C2i only, the x2 summing cap of the quantizer with its floating node, sense and refresh caps). The differential loop is broken at the OTA inputs and the CM loop at CMC, in both networks, and each loop gain is combined from a voltage and a current injection. ota2.pm_deg and ota2.cm_pm_deg are the worse of the two networks. Gain against swing is read open loop at 1 Hz with a slow servo holding the output at 0, 0.3 and 0.6 V differential.

VBN, VBP and VCMI come from the bias cell with its line loads. The testbench adds 350 fF on VBP for the OTA1 tail (ten PMOS units) and 32 fF on VBN for the CMREF units of both integrators, their gate capacitance at tt. The figures below are from `signoff sim signoff/darvox.toml ota2 --corner CORNER` at tt, slow and fast, on the schematic with estimated wire loads.

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| ota2.pm_deg (worse network) | 81.8 | 82.4 | 80.5 | at least 60 |
| ota2.pm_ph1_deg | 81.8 | 82.4 | 80.5 | |
| ota2.pm_ph2_deg | 90.6 | 100.8 | 88.2 | |
| ota2.cm_pm_deg (worse network) | 100.3 | 101.5 | 98.9 | at least 45 |
| ota2.cm_pm_ph1_deg | 100.3 | 101.5 | 98.9 | |
| ota2.cm_pm_ph2_deg | 102.2 | 102.9 | 101.6 | |
| ota2.gbw_mhz | 33.6 | 25.7 | 43.5 | |
| ota2.dc_gain_db | 51.6 | 52.0 | 50.8 | |
| ota2.gain300_db | 51.4 | 51.6 | 50.5 | |
| ota2.gain600_db | 49.8 | 48.2 | 48.8 | |
| ota2.power_mw | 0.193 | 0.112 | 0.321 | 0.25 at tt |
| VBP, VBN, VCMI (V) | 0.611, 0.418, 0.291 | 0.483, 0.443, 0.288 | 0.733, 0.408, 0.305 | |

These runs replace the first-cut figures, which came from ideal 10 uA references into unit devices and a 0.3 V source for VCMI. With those, the worst margins were 76.8 deg (fast) and 93.5 deg (slow), and the GBW stayed at 33 to 34 MHz over the corners. The bias cell gives about 6.6 uA a unit at slow and 15 uA at fast, so the GBW now follows the corner (25.7 to 43.5 MHz) and power at fast is 0.32 mW. The PH1 network has the higher feedback factor (about 0.9 against 0.45), so it sets the worse margin in both loops. The PH2 loop crosses unity at 13.7 MHz at slow, which gives 0.5% linear settling in about 62 ns of the 78 ns PH2.

## What was not run

- No project testbench runs int2 on its own. Working transients at tt, outside the project, gave x2 steps of 59.5 mV per clock with x1 held at 60 mV, and the output common mode within 10 mV of its final value 1.3 us after a start from CMC at VDD. They were not run at the other corners.
- The power-down leakage of int2 was checked once at fast, 85 C (about 15 nA from VDD), outside any project testbench.
- No mismatch samples were run.
