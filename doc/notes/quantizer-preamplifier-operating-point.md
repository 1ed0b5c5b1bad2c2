# Quantizer preamplifier: failed operating point in one mismatch sample

The first cut of the preamplifiers stopped in sample 7 of `signoff sim signoff/darvox.toml
quant_offset --corner tt --samples 10 -j 1` with "Transient op failed, timestep too small" at the
initial time point, so that sample gave no figure. The quantiser benches start with PH2 low, and
the latch-side plates of the six storage capacitors then have no DC path at the operating point.
The quant and quant_offset decks now carry `.option rshunt=1e12`, as the whole-macro decks do,
and every one of the 30 samples of the run that followed converged.

With 1 Tohm the operating point stayed marginal. Every mismatch sample fell through gmin and
source stepping to the transient operating point, and with the split-tail preamplifiers
(attempt 7 of the note "Quantizer comparator offset over budget") sample 17 of `quant_offset
--corner tt --samples 30 -j 1` failed that as well in one of its twelve runs, so that sample gave
no figure. Rerun by hand with `.option rshunt=1e10`, the same sample found its operating point
without stepping in all twelve runs. The quant_offset deck now carries 10 Gohm, which drains a
1 pF node by less than 5 uV in a clock, and every sample of the 30-sample run that followed gave
a figure. The quant deck, which samples no mismatch, keeps 1 Tohm.
