# Rows that failed in the first sign-off run with the extracted first integrator

The sign-off run of commit a8e77de (`bash .ci/run` on a clean clone) was the first with the
extracted int1 in every bench of signoff/darvox.toml, the shared stimulus include and the new
co-simulation delay. Three rows that the schematic runs had met failed there. Their causes are
not found and nothing is fixed yet; each is listed in signoff/pending.

- function, fast, -0.5 FS: mean-code error 0.382 FS. The other eight loop runs met 0.02 FS.
  The extracted int1 converted at tt and -0.5 FS in a run of the layout work (0.0019 FS).
- wakeup, every corner: 19.59 us. The run log at tt gives READY at 4.46 us and the bias within
  1% at 0.06 us, while the common-mode criterion stays open up to the last sampled clock. A
  criterion that fails only at its own last sample points at the changed sampling of the
  wake-up testbench (its reference is taken at another instant than its samples) rather than
  at the circuit, but this was not checked.
- sampler_tracking, slow: 411 ohm against 200. The extracted run reads 433 ohm at -0.85 FS
  rising to 844 ohm at +0.85 FS, against 263 to 326 ohm on the schematic. The testbench probes
  the bottom plate at xdut.bp0, and where that label sits on the extracted net was not checked.
