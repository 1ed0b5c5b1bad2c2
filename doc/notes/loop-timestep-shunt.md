# Time step too small after the PD release

In the sign-off run of commit c8bad6c, the loop run at slow and 0 FS stopped 142 ns after the PD
release (577.8 ns) on a time step too small, with no node named; the other eight loop runs
passed. The run of commit 221cb04 had lost two loop runs at tt the same way, which the floating
fill plate of the summing node explained (quantizer-fill-capacitor.md), but this one came with
the fill plate on its resistor.

We reran signoff's generated deck of that run to 1.5 us, once as it was and once with each of
three changes. As it was, it stopped at 577.8 ns again. With `.option rshunt=1e12`, with
reltol=5e-4 and with the sparse solver in place of KLU it passed. The whole-macro decks take the
shunt (bench/macro_stimulus.inc), because it costs no CPU time and at most a few nA in the
power-down run. The cause inside ngspice was not traced. With the shunt the same run passed in
full (code error 0.00005 FS, 805 s of user CPU with the block runs of the model comparison).
