# Quantizer comparator offset over budget

The first mismatch run of the comparator offset testbench (30 samples at tt, schematic) gave 3 sigma figures of 20.9, -39.3 and -26.5 mV at the summing node for Q0, Q1 and Q2, against 10 mV. The earlier estimate of 8.3 mV counted the input devices alone and took their offset one to one.

Two effects were missed. The floating summing node loses about a quarter of its signal at the strobe, when the gate capacitance of the input devices rises, so every device offset is 1.3 times larger when referred to the node before the strobe. The short latch NMOS devices (2u/0.13u) carry about 11 mV of threshold mismatch a pair, and their length mismatch adds about 4 mV a device, while the input phase attenuates them only by about two.

Doubling the input devices lowers the summing node gain and raises the division at the strobe, so it gains little. The attempts below led to a preamplifier in front of each latch.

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

## Shares by device group

The kit's mismatch models take an instance parameter mm_ok, so a trial copy of
cir/quantizer.spice with mm_ok=0 on every device outside one group keeps only that group's
mismatch. A copy with mm_ok=0 on every device read 6.39, -0.04 and -5.10 mV for Q0, Q1 and Q2 in
both of two samples (`--samples 2`), which are the nominal offsets of the design at tt. Each group
was then run with `signoff sim signoff/darvox.toml quant_offset --corner tt --samples 30` on its
own trial copy of the StrongARM design (schematic, signoff's default seeds, 1 to 30 for samples 1
to 30). Four groups ran while the machine was shared and were stopped before sample 30 to free
the cores for the preamplifier runs; the table gives the samples that finished.

| Group (devices with mismatch) | Samples | Q0 sigma | Q1 sigma | Q2 sigma |
|---|---|---|---|---|
| latch devices (XM5 to XM8) | 30 | 7.26 | 9.34 | 6.89 |
| input pairs (XM1, XM2) | 30 | 2.95 | 3.02 | 3.21 |
| reference pairs (XM3, XM4) | 30 | 2.16 | 2.59 | 2.63 |
| reset and plate switches (quantizer_tgate) | 30 | 2.13 | 2.78 | 2.35 |
| tail and reset devices of the StrongARM (XMT, XM9 to XM12) | 25 | 0.78 | 0.64 | 0.98 |
| SR latch with its inverters | 18 | 0.33 | 0.51 | 0.35 |
| ladder (rppd, its switches, tap capacitors, PD inverter) | 19 | 0.28 | 0.00 | 0.28 |
| summing and threshold capacitors, fill resistors | 19 | 0.04 | 0.13 | 0.11 |
| root-sum-square of the groups | | 8.4 | 10.6 | 8.4 |
| every device (sign-off run of b9165b8) | 30 | 7.97 | 12.13 | 6.77 |

Sigmas are in mV at the summing node. The latch devices hold most of the share at every
comparator, and the pairs and the switches come next at about a third of it each. Seven times
the latch area (attempt 2) did not remove the latch's share, which points at the latches'
kickback: each StrongARM regenerates onto the floating summing node that all three share, so one
comparator's latch mismatch also moves the trip points of the other two. We did not test this
on its own. The nominal offsets of Q0 and Q2 (6.4 and -5.1 mV) use more than half the budget on
their own.

## Preamplifier with output offset storage

The comparators now sit behind a preamplifier each, which keeps the latches off the summing node.

- Four NMOS inputs of 16u/0.5u with rppd loads of about 35 kohm. Attempts 4 to 6 put all four
  on one tail of 20 uA (SUMP, SUMN and the two threshold gates, wired as the old StrongARM was).
  The design now has two tails of 10 uA, one for SUMP against the positive threshold gate and one
  for SUMN against the negative one (attempt 7 below).
- The outputs reach a two-input StrongARM (inputs 8u/0.5u) through 0.15 pF MIM capacitors whose
  latch-side plates are switched to VCM in PH2, while the summing node and the threshold gates
  sit at VCM as well. The capacitors store the preamplifier's output offset, and the latch's own
  offset is divided by the preamplifier's gain.
- The tails mirror a local branch of about 10 uA (rppd of 75 kohm), opened by a PMOS and pulled
  down by an NMOS in PD, so the preamplifiers draw nothing in power-down.
- The preamplifiers' input gates load the summing node and the threshold replicas in PH1 as they
  do at the strobe, so the replicas no longer track it and the outer trip points moved to -9.1 and
  +9.3 mV. Middle ladder resistors of 20.05 um and outer ones of 95.33 um (the same total) put
  them back.

Figures of the designs (schematic, trial clone of the product files, signoff's default
seeds):

| Figure | StrongARM alone (sign-off run of b9165b8) | One-tail preamplifiers (attempt 4) | Split tails (attempt 7) |
|---|---|---|---|
| Q0, Q1, Q2 at 3 sigma, tt, 30 samples (mV) | 30.3, 37.1, -27.2 | -10.6, 5.6, -12.9 | 5.85, 8.02, 8.09 |
| sigma of Q0, Q1, Q2 (mV) | 7.97, 12.13, 6.77 | 3.14, 1.83, 4.22 | 1.88, 2.54, 2.65 |
| nominal Q0, Q1, Q2 at tt (mV) | 6.4, 0.0, -5.1 | | -0.11, -0.04, 0.27 |
| nominal Q0, Q1, Q2 at slow (mV) | 14.1, 0, -10.8 | -4.7, 0.0, 2.0 | 2.14, -0.04, -2.06 |
| nominal Q0, Q1, Q2 at fast (mV) | -0.5, 0, 1.6 | -1.1, 0.0, 1.3 | -1.38, 0.04, 1.46 |
| quantiser supply current at tt (uA) | 3.9 | 78.2 | 71.6 |
| power-down current of the quantiser at tt (nA) | 4.9 | 7.7 | 6.9 |
| wrong static codes at tt, slow, fast | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| worst strobe to Q delay at slow (ns) | | | 0.64 |

The commands were `signoff sim signoff/darvox.toml quant_offset --corner tt --samples 30 -j 3`,
`quant_offset --corner slow --samples 0` and `--corner fast --samples 0`, and `quant --corner C`
for the three corners. The whole macro with the one-tail preamplifiers passed the pd bench at
fast (0.675 uA against 1 uA) and the wakeup bench at slow (4.616 us against 5 us). Attempt 7
was run with `-j 1`, and its 3 sigma figures are the statistic signoff prints for the rows.

With one tail (attempt 4) the middle comparator was well inside its budget, and the outer ones
missed it by 0.6 and 2.9 mV. Two more attempts tried to close the outer comparators by moving the preamplifier's input
devices out of weak inversion, on the idea that at the outer trip points each pair sits some
50 mV off balance, so that a device mismatch stored at balance returns through unequal gm.
Neither moved the outer sigmas, so the idea is wrong or not the whole cause (10 samples each,
stopped there):

| Attempt | Preamplifier | Q0 sigma | Q1 sigma | Q2 sigma |
|---|---|---|---|---|
| 4 | 16u/0.5u inputs, 20 uA tail, 35 kohm loads | 3.14 | 1.83 | 4.22 |
| 5 | 16u/0.5u inputs, 60 uA tail, 12 kohm loads | 2.88 | 1.54 | 4.03 |
| 6 | 8u/0.5u inputs, 60 uA tail, 12 kohm loads | 3.22 | 1.72 | 4.30 |

### Shares of the one-tail preamplifier design

The one-tail design (attempt 4) was split into groups as the StrongARM design was. Each
trial copy of the product files sets mm_ok=0 on every device outside one group, and gives
quantizer_tgate a parameter that carries mm_ok to its two devices, so that each switch instance
falls in its own group. A copy with mm_ok=0 everywhere read -0.34, -0.04 and 0.49 mV in both of
two samples, which are the nominal offsets at tt. Each group then ran with `signoff sim
signoff/darvox.toml quant_offset --corner tt --samples 30` (with `-j 3` for the input pairs,
`-j 1` for the latch devices and `-j 2` for the rest) from the root of its trial copy, with
signoff's default seeds and the deck's shunt of 1 Tohm at the time. Every sample gave a figure.
Sigmas are in mV at the summing node.

| Group (devices with mismatch) | Samples | Q0 sigma | Q1 sigma | Q2 sigma |
|---|---|---|---|---|
| preamplifier input pairs (XM1 to XM4) | 30 | 2.09 | 0.12 | 2.52 |
| preamplifier loads, tails and bias branch (XMT, XRP, XRN, XMBS, XRBIAS, XMBD, XMBO) | 30 | 0.12 | 0.04 | 0.13 |
| storage capacitors and their VCM switches (XCC, XZ) | 30 | 0.04 | 0.07 | 0.05 |
| StrongARM and SR latch devices | 30 | 2.07 | 1.64 | 2.00 |
| plate, threshold and reset switches (quantizer_tgate other than XZ) | 30 | 0.06 | 0.04 | 0.06 |
| threshold replica and summing capacitors, fill resistors | 30 | 0.06 | 0.04 | 0.06 |
| ladder (rppd, its switches, tap capacitors, PD inverter) | 30 | 0.58 | 0.00 | 0.57 |
| every device (attempt 4) | 30 | 3.14 | 1.83 | 4.22 |

The bisection resolves about 0.075 mV, so the sigmas of 0.06 mV and below only say that the
group does not count. The switches, whose charge lands after the offset is stored, and the
threshold replica capacitors do not explain the outer comparators. The input pairs do. The middle
comparator's pairs sit at balance both in PH2 and at its trip point, so its stored offset holds,
while at an outer trip point each threshold gate is about 57 mV from VCM. With all four inputs
on one tail the pair on the higher gates takes nearly all of the 20 uA in weak inversion, so the
gm of each device at the trip point differs from the gm at which its offset was stored, and most
of each device's threshold mismatch (about 1.4 mV for 16u/0.5u) comes back. More tail current in
attempts 5 and 6 left the devices too close to weak inversion to change this.

The latch devices hold the other large share, about 2 mV at every comparator, which is what
is left of the latch's offset after the preamplifier's gain. It is the next step if more margin
is needed, through more preamplifier gain or larger StrongARM devices within the 3 ns from the
strobe to a valid SEL at slow.

### Split tails (attempt 7)

Each preamplifier now has two tails of 10 uA, each from a 2u/1u device like the bias diode. XM1
(SUMP) and XM3 (positive threshold gate) share one, XM2 (SUMN) and XM4 (negative threshold gate)
the other, with the drains as before, so the output still follows the summing node less the
threshold. Because the summing node and the threshold replicas have the same common mode, each
pair is at balance at its trip point as it is in PH2, at every comparator, and the stored offset
of the pairs holds. A mismatch of the two tails moves both outputs together. The gate loading of
the summing node changed with it and moved the outer trip points inward by 4.4 mV at tt, so the
middle ladder resistors went from 20.05 to 21.05 um and the outer ones from 95.33 to 94.33 um (the
same total).

| Attempt | Preamplifier | Samples | Q0, Q1, Q2 at 3 sigma (mV) | Q0 sigma | Q1 sigma | Q2 sigma |
|---|---|---|---|---|---|---|
| 4 | 16u/0.5u inputs, 20 uA tail, 35 kohm loads | 30 | -10.6, 5.6, -12.9 | 3.14 | 1.83 | 4.22 |
| 5 | 16u/0.5u inputs, 60 uA tail, 12 kohm loads | 10 | not computed | 2.88 | 1.54 | 4.03 |
| 6 | 8u/0.5u inputs, 60 uA tail, 12 kohm loads | 10 | not computed | 3.22 | 1.72 | 4.30 |
| 7 (adopted) | 16u/0.5u inputs, two 10 uA tails, 35 kohm loads | 30 | 5.85, 8.02, 8.09 | 1.88 | 2.54 | 2.65 |

Attempt 7 meets all three rows at tt on the schematic (`signoff sim signoff/darvox.toml
quant_offset --corner tt --samples 30 -j 1`, with the deck's shunt at 10 Gohm as the note
"Quantizer preamplifier: failed operating point in one mismatch sample" describes). The middle
comparator's sigma rose from 1.83 to 2.54 mV, and the three sigmas are now alike, close to the
latch share of about 2 mV found above.
The quant bench read no wrong code at tt, slow and fast, a worst strobe to Q delay of 0.40, 0.64
and 0.29 ns, and a quantiser supply current of 71.6 uA at tt. The whole macro read 0.681 uA in
power-down at fast (`signoff sim signoff/darvox.toml pd --corner fast -j 1`, against 1 uA) and
4.616 us of wake-up at slow (`wakeup --corner slow -j 1`, against 5 us). The
strobe bench (`strobe --corner slow -j 1`) simulates the phases block alone and read 0.603 ns of
margin.

The offsets matter at -2 dBFS, where the quantiser overloads near the sine peaks. We ran the
loop model (parameters of the model bench at slow, before the chopper) with three sets of offsets, in FS of y, where
150 mV at the summing node is 1 FS:

| Offsets of Q0, Q1, Q2 (FS of y) | SQNDR at -2 dBFS | THD at -2 dBFS |
|---|---|---|
| 0, 0, 0 | 85.4 dB | -93.9 dBc |
| +0.058, 0.000, -0.035 (nominal devices at slow, as the model bench takes them) | 85.1 dB | -92.5 dBc |
| +0.14, -0.26, -0.20 (the 3 sigma figures of the StrongARM alone) | 80.1 dB | -81.4 dBc |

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
