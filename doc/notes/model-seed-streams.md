# Comparator draws that were nearly alike

The first model runs with five comparator offset draws seeded 5EEDC0FF00000001 to
5EEDC0FF00000005 drew Q0 offsets of +0.020 to +0.035 FS of y and DAC units within 0.001 of each
other for the first unit, against a sigma of 0.0222 FS and 0.005. The model's xorshift
generator spreads a seed's bits only slowly, so seeds a few bits apart give nearly the same
first numbers, and the draws were not independent.

Every stream of the model (dither, white noise, flicker noise, DAC units and comparator offsets)
now starts from its seed through one SplitMix64 step. Forty draws then gave means and sigmas
within their sampling error and correlations between the three comparators under 0.18. The
dither stream changed with it, so single records move by a few tenths of a dB against earlier
runs (the ideal loop with a1 = 1.2 and a2 = 0.6 reads 98.2 dB at -2 dBFS instead of 97.2 dB).
