# Quantizer outer trip points follow the summing node's common mode

In the whole-macro loop at tt the outer comparators tripped 1 to 2 mV nearer zero at the summing
node than the quant_offset bench puts them (top between 0.654 and 0.661 FS of y against 0.670 FS,
bottom between -0.665 and -0.661 FS against -0.668 FS). The middle comparator agreed.

Each preamplifier's input pair (SUMP, SUMN) and reference pair (THP, THN) share one tail. When
the summing node sits higher in common mode than the threshold replicas, the input pair takes
more of the tail current and more gm, so the outer thresholds shrink towards zero. The middle
comparator, whose reference is zero, does not move. The bench drives x1 and x2 from VCM, while
in the loop OTA1 and OTA2 hold them 1.2 to 2.6 mV and 4.2 to 4.4 mV above VCM (shortened copy of
the +0.5 FS loop deck, 72 clocks).

A trial copy of the quant_offset deck with x1 and x2 10 mV above VCM moved the outer trip points
by 0.047 FS of y towards zero (0.6695 to 0.6221 FS and -0.6685 to -0.6211 FS, 6.7 mV at the
summing node), and with the loop's 1.70 and 4.26 mV by 0.0125 FS. A high decision in the clock
before the test moved nothing.

The loop model still takes its offsets from the bench at VCM. A trial that took them at the
loop's common modes put the top threshold inside the loop's bracket but moved the bottom one past
it (loop-model.md, Trace at tt), so the common mode is not the whole cause at Q0. The deck takes
x1cm and x2cm (zero by default) for such trials, and the loop bench prints x1_cm_mv and x2_cm_mv.
The comparator offset rows are taken at VCM, so they do not see this shift, which is about
4.7 mV at the summing node for every 10 mV of common-mode difference. The quantizer is unchanged.

## Fix in the quantiser

The preamplifiers now have one tail a pair, each pair comparing one side of the summing node
with its threshold gate (quantizer-comparator-offset.md, attempt 7). A common-mode step of the
summing node then moves both pairs alike and leaves the difference of the outputs. The same
trial at tt (`signoff sim signoff/darvox.toml quant_offset --corner tt --samples 0 --at x1cm=0.01
--at x2cm=0.01`, commit dc99a9a) moved the outer offsets from -0.114 and +0.267 mV to -0.038 and
+0.114 mV, 0.08 and 0.15 mV for 10 mV of common mode, against 6.7 mV before. The model still takes
the offsets at VCM, which at the loop's common modes of 1.8 and 4.3 mV is now less than 0.001 FS of y off.
