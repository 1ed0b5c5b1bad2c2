# Quantizer preamplifier: failed operating point in one mismatch sample

The first cut of the preamplifiers stopped in sample 7 of `signoff sim signoff/darvox.toml
quant_offset --corner tt --samples 10 -j 1` with "Transient op failed, timestep too small" at the
initial time point, so that sample gave no figure. The quantiser benches start with PH2 low, and
the latch-side plates of the six storage capacitors then have no DC path at the operating point.
The quant and quant_offset decks now carry `.option rshunt=1e12`, as the whole-macro decks do,
and every one of the 30 samples of the run that followed converged.
