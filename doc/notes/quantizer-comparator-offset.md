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
| 3 | 4u/0.5u, with the input and reference pairs at 32u/1u (four times the area) | 4u/0.5u | 21.6 | -39.4 | -30.5 |

Attempt 3 was run with `-j 4` on the same seeds.

Seven times the latch area moved the worst comparator from 39 to 28 mV and the others hardly at
all, and four times the area of the input and reference pairs on top of it moved nothing, so
neither the latch nor the pairs dominate, against the estimate above. What is left is the
mismatch of the summing capacitors, the threshold capacitors and the rppd ladder, which the
testbench also refers to the summing node. Larger devices cannot reach 10 mV, so the rows stay
pending as out of reach after three attempts. The next step is to find each share by sampling
one group of devices at a time, then to size the capacitors or the ladder where the share is,
or to add a preamplifier; the timing from strobe to SEL at slow bounds any slower latch. 

The offsets matter at -2 dBFS, where the quantiser overloads near the sine peaks. We ran the
loop model (parameters of the model bench at slow) with three sets of offsets, in FS of y, where
150 mV at the summing node is 1 FS:

| Offsets of Q0, Q1, Q2 (FS of y) | SQNDR at -2 dBFS | THD at -2 dBFS |
|---|---|---|
| 0, 0, 0 | 85.4 dB | -93.9 dBc |
| +0.058, 0.000, -0.035 (nominal devices at slow, as the model bench takes them) | 85.1 dB | -92.5 dBc |
| +0.14, -0.26, -0.20 (the 3 sigma figures above) | 80.1 dB | -81.4 dBc |

A part at the 3 sigma offsets loses 5 dB of SQNDR and 11 dB of THD at -2 dBFS, and reads
-83.5 dBc of THD at -3 dBFS against the -90 dBc row, so the 10 mV budget is needed and the model's sqndr and thd rows, which take the nominal offsets, do not
cover the mismatch.

## Sensitivity of the chopped loop to threshold errors

With the chopped OTA1 and the weights a1 = 1.1, a2 = 0.6, a copy of the quantizer whose two
middle ladder resistors were 20% short (outer trip points about 0.14 to 0.17 FS of y inside their
places, some 21 to 26 mV at the summing node) read 89.8 dB of SQNDR and -103.4 dBc of THD in the
model bench at slow (`signoff sim signoff/darvox.toml model --corner slow` on that copy, worst of
the five comparator draws, int1 extracted). The design itself read 90.5 dB and -101.9 dBc in the
sign-off run of commit 221cb04. Threshold errors of the size of the measured comparator offsets
therefore cost the loop less than the earlier estimate at a1 = 1.7, a2 = 0.8 (-83.5 dBc), so this copy was not kept as a
planted fault for the thd row.
