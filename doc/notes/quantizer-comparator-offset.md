# Quantizer comparator offset over budget

The first mismatch run of the comparator offset testbench (30 samples at tt, schematic) gave 3 sigma figures of 20.9, -39.3 and -26.5 mV at the summing node for Q0, Q1 and Q2, against 10 mV. The earlier estimate of 8.3 mV counted the input devices alone and took their offset one to one.

Two effects were missed. The floating summing node loses about a quarter of its signal at the strobe, when the gate capacitance of the input devices rises, so every device offset is 1.3 times larger when referred to the node before the strobe. The short latch NMOS devices (2u/0.13u) carry about 11 mV of threshold mismatch a pair, and their length mismatch adds about 4 mV a device, while the input phase attenuates them only by about two.

The design is not fixed yet (see the attempts below). Doubling the input devices lowers the summing node gain and raises the division at the strobe, so it gains little. The next steps are a longer, wider latch NMOS pair and a check of the strobe-to-Q delay at slow against the 3 ns from strobe to SEL.

## Attempts

Each attempt is `signoff sim signoff/darvox.toml quant_offset --corner tt --samples 30` on a
trial copy of cir/quantizer.spice, with signoff's default seed (schematic). Neither is committed.

| Attempt | Latch NMOS XM5, XM6 | Latch PMOS XM7, XM8 | Q0 (mV) | Q1 (mV) | Q2 (mV) |
|---|---|---|---|---|---|
| committed design | 2u/0.13u | 2u/0.13u | 20.9 | -39.3 | -26.5 |
| 1 | 4u/0.5u | 2u/0.13u | 19.7 | 30.4 | -26.8 |
| 2 | 4u/0.5u | 4u/0.5u | 20.5 | -28.2 | -22.0 |

Seven times the latch area moved the worst comparator from 39 to 28 mV and the others hardly at
all, so the latch is not the main contributor, against the estimate above. What is left comes
before the latch: the input and reference pairs (four 8 um2 devices, about 10 mV at 3 sigma
referred to the node by the estimate above), and the mismatch of the summing capacitors and of
the rppd threshold ladder, which the testbench also refers to the summing node. The next
attempt is to find each share by sampling one group of devices at a time, then a preamplifier
or larger input pairs where the share is; the timing from strobe to SEL at slow bounds any
slower latch.
