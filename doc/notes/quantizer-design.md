# Quantizer

The quantizer is a passive summing node followed by three StrongARM comparators with SR latches. It sees y = u + 1.7 x1 + 0.8 x2 through summing caps of 0.25 pF (u), 0.425 pF (x1) and 0.2 pF (x2) per side.

## Summing node

In PH2 both plates of every summing cap are at VCM, the signal plates through switches to VCM and SUMP and SUMN through their own switches. In PH1 the signal plates move to INP/INN, X1P/X1N and X2P/X2N while SUMP and SUMN float, so the strobe sees the whole of y and not its change since the last reset. The summing node carries about 0.25 times the differential y (0.258 in a tt run with smaller switches, or about 90 fF of parasitic per side), so one quantiser step is about 100 mV there.

Every switch in the quantizer is a transmission gate of a 2u NMOS and a 6u PMOS, because the summing node must reset to VCM within PH2 at 1.08 V and -20 C.

## Comparators and thresholds

Each comparator is a StrongARM with a second input pair, so it trips where SUMP - SUMN equals the difference of its reference gates. The four input devices are 16u/0.5u (8 um2). A ladder of rppd between VREFP and VREFN sets TAPH - TAPL to 0.4 V times 0.25/0.875 (0.114 V), with TAPM in the middle.

The reference gates do not sit on the taps. Each sits on a 0.292 pF replica of a third of the summing node, whose far plate moves from VCM to its tap in PH1 through the same switches. Both input pairs then take the same strobe kickback and the same parasitic division, so the thresholds track the summing node without trimming.

| Comparator | Reference gates (P, N) | Output | Trips at |
|---|---|---|---|
| XK0 | TAPL, TAPH | Q0 | y = -2/3 FS |
| XK1 | TAPM, TAPM | Q1 | y = 0 |
| XK2 | TAPH, TAPL | Q2 | y = +2/3 FS |

The StrongARM outputs drive two inverters and a NOR SR latch, so both outputs see the same load whatever the latch holds. Q rises after OUTL falls and holds until the next decision.

## Power-down

- A PMOS at VREFP (gate PD) and an NMOS at VREFN (gate PDB) open the ladder.
- PD is a third input on the Q side of each SR latch, so Q0 to Q2 are low in PD.
- The comparator tails are gated by STRB only, so they rely on the phases block holding STRB low in PD.

## Results

These figures are from `signoff sim signoff/darvox.toml BENCH --corner CORNER` runs of the first-cut schematics at tt, slow and fast, made while the block was designed. The sign-off figures of the whole macro, from the CI run, are in the README.

The static quantizer testbench drives u through 200 ohm and x1 and x2 through 300 ohm per side, with bench phases at the interface timing through 50 ohm. It steps through twelve points (y from -1.43 to +1.43 FS, including +-0.55, +-0.8, +-0.1 and +-0.16 FS from mixes of u, x1 and x2, and one large x1 against u), three clocks each. The point at y = +0.52 FS with x1 and x2 held constant is kept for six clocks. Each code is checked 8 ns after STRB rises, and the delay is taken from STRB to the crossing of VDD/2 on every Q that changes. After 39 clocks PD is asserted and the phases stop. The ladder current is averaged over clocks 2 to 38, and the PD ladder current over the last 0.5 us, where a negative value is leakage flowing back into VREFP.

| Figure | tt | slow | fast |
|---|---|---|---|
| quant.errors | 0 | 0 | 0 |
| quant.delay_ns | 0.431 | 0.741 | 0.294 |
| quant.ladder_ua | 9.54 | 8.58 | 10.47 |
| quant.pd_ladder_na | 0.0005 | 0.0009 | -0.013 |

The static figures were run again at tt, slow and fast after the testbench was changed to print its error count even when the outputs hardly move (same commands, schematic). They are unchanged from the table above. With the summing-plate fault of the planted-fault patch applied to a copy of the tree, the same runs gave 49, 18 and 46 wrong codes at tt, slow and fast.

### Comparator offsets

The offset testbench (quant_offset) holds x1 and x2 at VCM and searches the trip point of each comparator in u. Each run tests one level for each comparator in three successive clocks, and a bisection over ten runs, after two runs that check the window of +-0.16 V around each threshold, leaves a resolution of 0.08 mV at the summing node. The trip error is carried to the summing node by the gain from u to SUMP - SUMN, read just before the strobe (0.257 at tt). A comparator that does not flip inside its window stops the run with an error.

From `signoff sim signoff/darvox.toml quant_offset --corner tt --samples 30` (schematic, commit 92d56eb):

| Figure | Nominal | Mean | Sigma | 3 sigma row figure | Limit |
|---|---|---|---|---|---|
| quant_offset.vos0_mv (y = -2/3 FS) | 3.74 | 4.63 | 5.42 | 20.9 | within +-10 |
| quant_offset.vos1_mv (y = 0) | -0.04 | -1.92 | 12.47 | -39.3 | within +-10 |
| quant_offset.vos2_mv (y = +2/3 FS) | -1.97 | -2.36 | 8.04 | -26.5 | within +-10 |

The nominal column is a run of the same deck on the typical models without mismatch. The budget is missed by a factor of two to four, and the design has not been changed yet. Nominal runs with a 2 mV source in series with one gate showed where the offset comes from. A step on an input device moved the trip of Q1 by 2.6 mV at the summing node, because the gate capacitance of the input devices rises at the strobe and divides the floating node's signal by about 1.3. A step on a latch NMOS (2u/0.13u) moved it by 1.6 mV, and on a latch PMOS by 0.24 mV. With the kit's mismatch (3.9 mV um for the NMOS threshold and 2 nm of length, which shifts the threshold of a 0.13 um device by about 4 mV), the latch NMOS pair gives about 8 mV and the input devices about 3.6 mV at one sigma. Doubling the input devices to 32u/0.5u lowered the summing node gain to 0.242 and raised the gate step's effect to 3.2 mV for 2 mV, so larger input devices alone gain little. Mismatch runs of a longer latch NMOS were not made.

The ladder draws 5.7 uW from the references at tt. A sweep of y in steps of 0.05 FS at tt, run with the earlier 1u/2u switches, put the lower threshold at about -0.65 FS.

## What was not run

- Mismatch was run at tt only (30 samples), and the offsets at slow and fast were not run.
- Power-down leakage was checked once at fast, 85 C, outside any project testbench (about 0.1 uA from VDD, 0.01 nA from VREFP).
- The threshold sweep was run at tt only, and kickback onto X1P, X2P and the input pins was not measured.
