# Model arrays zeroed by absent plusargs

After a rebuild with Verilator 5.046, the ideal loop model (no OTA gain plusargs, as
`make weights` runs it) read 39.0 dB of SQNR at -2 dBFS with a1 = 1.7 and a2 = 0.8, where the
same loop had read 93.9 dB, and its x1 peak fell from 0.67 to 0.13 FS. The model bench was not
affected, because it passes every gain, offset and resistance plusarg.

The cause is the simulator. A `$value$plusargs` whose target is an array element with a loop
index writes zero into it when the plusarg is absent, and a reference argument bound to such an
element is garbled as well. The OTA gain arrays then read zero, which the model clamps to a gain
of one, so both integrators leaked.

model/model_record.sv now reads every plusarg into a local scalar inside a function that returns
the new value, or the old one when the plusarg is absent. The ideal run reads 93.9 dB again
(`build/model/obj/model_record +amplitude_dbfs=-2`, measured with tcl/spectrum.tcl).
