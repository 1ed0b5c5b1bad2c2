# Quantizer comparator offset over budget

The first mismatch run of the comparator offset testbench (30 samples at tt, schematic) gave 3 sigma figures of 20.9, -39.3 and -26.5 mV at the summing node for Q0, Q1 and Q2, against 10 mV. The earlier estimate of 8.3 mV counted the input devices alone and took their offset one to one.

Two effects were missed. The floating summing node loses about a quarter of its signal at the strobe, when the gate capacitance of the input devices rises, so every device offset is 1.3 times larger when referred to the node before the strobe. The short latch NMOS devices (2u/0.13u) carry about 11 mV of threshold mismatch a pair, and their length mismatch adds about 4 mV a device, while the input phase attenuates them only by about two.

The design is not fixed yet. Doubling the input devices lowers the summing node gain and raises the division at the strobe, so it gains little. The next steps are a longer, wider latch NMOS pair and a check of the strobe-to-Q delay at slow against the 3 ns from strobe to SEL.
