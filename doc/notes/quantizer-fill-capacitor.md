# Fill capacitor of the summing node

The feedforward weights moved from a1 = 1.7, a2 = 0.8 to a1 = 1.1, a2 = 0.6
(amplitude-sweep.md). The capacitor on u stays at 0.252 pF, so x1 and x2 get 0.277 and
0.151 pF, and a fill capacitor of 0.201 pF a side keeps the summing node at 0.88 pF. The share
of y that reaches the comparators, and with it the ladder thresholds, then stays as it was.

## Fill plate tied to VCM

The first cut tied the fill capacitor's plate straight to VCM. The static quantiser bench
(`signoff sim signoff/darvox.toml quant --corner tt,slow,fast`, schematic) gave 9, 15 and 6
wrong codes: Q2 tripped at y = +0.53 FS at every corner and at +0.38 FS at slow, and Q0 at
-0.505 FS. The threshold caps copy the summing node's response to the strobe kickback, and that
copy assumes that every plate on the summing node sits behind a switch. Within the fraction of
a nanosecond that the latch takes, such a plate barely moves, so only its small parasitic holds
the node, while a plate on VCM holds the node with the whole capacitor. The summing node then
lost about a quarter of its signal at the strobe and the threshold caps about half, which moved
the outer trip points towards zero.

The fill plate now reaches VCM through two transmission gates, one closed in each phase, as a
signal plate does, with the same 10 fF wire estimate. The same bench then gave no wrong code at
tt, slow and fast.

## Nominal comparator offsets

The extra plate still changes the node's response to the kickback. The nominal trip points
moved inwards (`signoff sim signoff/darvox.toml quant_offset --corner tt,slow,fast --samples 0`,
schematic, offsets at the summing node):

| Corner | Q0 (mV) | Q1 (mV) | Q2 (mV) |
|---|---|---|---|
| tt | 15.6 | 0.0 | -13.6 |
| slow | 18.3 | 0.0 | -14.9 |
| fast | 11.8 | 0.0 | -10.2 |

The same deck at slow with the former summing capacitors (a hand-edited copy of its netlist, not
committed) gave 8.9, 0.0 and -5.4 mV. Two gates in series on the fill plate gave 17.8 and
-14.8 mV, and a 20 kohm rppd in place of the gates 15.2 and -12.0 mV, so neither is in the
netlist. The loop model takes the new nominal offsets at its corner. We ran the model by hand on
the parameters that the model bench at slow had written with noise_budget=1 before the change,
with a1 = 1.1, a2 = 0.6 and the worst of its five comparator draws: the SQNDR at -2 dBFS read
90.3 dB with the new nominal offsets and 90.8 dB with the former ones, a difference within the
scatter of the records. The mismatch rows judge the spread about the mean, so they do not see
this shift.

## Fill plate through a resistor

With the fill plate on two transmission gates, the plate floated in power-down, when the phases
block holds every switch open. The power-down run at fast (int1 schematic) stopped on a time step
too small 12 ns after the PD release, and in the sign-off run of commit 221cb04 (extracted int1)
two loop runs at tt stopped the same way, one 0.5 ns after the PD release and one during the
conversion. The same power-down run with the former summing capacitors, which have no fill plate,
passed (0.565 uA).

The plate now reaches VCM through a 20 kohm rppd. With the 0.2 pF plate that settles in about
4 ns, so through the sub-nanosecond strobe the plate is held as a switched plate is, and in
power-down it sits at VCM. The static quantiser bench gave no wrong code at tt, slow and fast,
and the nominal offsets (`signoff sim signoff/darvox.toml quant_offset --corner tt,slow,fast
--samples 0`, schematic) are:

| Corner | Q0 (mV) | Q1 (mV) | Q2 (mV) |
|---|---|---|---|
| tt | 6.6 | 0.0 | -5.2 |
| slow | 14.1 | 0.0 | -10.8 |
| fast | -0.5 | 0.0 | 1.6 |
