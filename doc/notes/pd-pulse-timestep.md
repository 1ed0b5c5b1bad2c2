# Time step too small in the pd_pulse bench

The first runs of the pd_pulse bench (`signoff sim signoff/darvox.toml pd_pulse --corner slow`, and the same at fast) stopped on a time step too small at a clock edge after the 5 ns pulse (2.07 us at slow, 2.47 us at fast), with ngspice naming the node pd. This happened with the reset stretched by the delay and with the supply-good detector alike, so it is not the detector.

signoff's generated deck at slow was rerun to 2.2 us in ngspice, outside signoff, with one change at a time. The shunt of the whole-macro decks (`.option rshunt=1e12`) and 20 fF on pd did not help, and reltol=1e-3 with KLU, as the whole-macro decks run, stopped earlier, at the first PD release (218 ns). A maximum step of 0.5 ns in place of 2 ns passed, so the bench holds its step to 0.5 ns. The cause inside ngspice was not traced. The smaller step makes the run about three times slower.
