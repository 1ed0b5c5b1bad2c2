# Model bench stopped on its noise estimate under a planted fault

In a CI run of an earlier commit of this design, which did not land, the planted fault x2_cap_as_x1 was not caught. Its model bench
stopped before printing sqndr_db, because the worst draw's record with noise held less in-band
power (3.87e-07) than the same record without noise (4.23e-07), and tcl/spectrum.tcl treats a
negative difference as an error. With the x2 summing capacitor copied from x1 the loop overloads
at -2 dBFS, and its in-band power then moves between two runs by more than the noise adds. The
sqndr row had no figure, so signoff could not see it go from pass to fail.

The noise estimate is a printed estimate, not a row. bench/model.tcl now reports it as not
measurable, with the reason, when the difference is not positive, and still prints the rows'
figures. It stops if the two records hold the same codes, which is what a model that adds no
noise would give.

| Run (`signoff sim signoff/darvox.toml model --corner slow -j 1`) | sqndr_db | thd_dbc | noise_estimate_dbfs |
|---|---|---|---|
| design with the change, CI run of commit 888e05f | 90.45 | -103.67 | -93.41 |
| copy with tests/faults/x2_cap_as_x1.patch applied, the same CI run | 59.12 | -69.18 | not measurable |
