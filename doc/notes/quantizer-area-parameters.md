# Model bench stopped on the quantiser's resistor lengths

In the CI run of commit 1ab54f2 the model bench at slow ran its block runs and its five draws,
then stopped with "can't use empty string as operand of +". The preamplifiers' load and bias
resistors took their lengths from .param values (l={rload}), and the area estimate reads a
device's w and l as numbers, so it found no length. The lengths are now numbers in the netlist,
and tcl/area.tcl names the device when a capacitor or resistor has no numeric w and l, as it
already did for a MOSFET. The model bench at slow then read 90.3 dB and -100.3 dBc (commit
bdcb61f, run alone).
