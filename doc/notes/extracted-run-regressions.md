# Rows that failed in the first sign-off run with the extracted first integrator

The sign-off run of commit a8e77de (`bash .ci/run` on a clean clone) was the first with the
extracted int1 in every bench of signoff/darvox.toml. Three rows that the schematic runs had met
failed there. Each cause was found and fixed; the runs below are `signoff sim` on the fixed
design, one bench at one corner.

## function, fast, -0.5 FS: 0.382 FS

The co-simulated logic dropped an SEL change in a rejected time step, so the DAC disagreed with
the code and the loop ran into the rails. The logic is now simulated as ngspice's own gates
(doc/notes/loop-cosim-lost-events.md). After the fix, with the extracted int1: 0.0019 FS at fast,
-0.5 FS, and 0.00001 FS at slow, +0.5 FS (`signoff sim signoff/darvox.toml loop --corner CORNER --at dc_fs=INPUT`).

## wakeup, every corner: 19.59 us

The bias was within 1% after 0.06 us and READY came at 4.46 us, but the common mode of x1 at the
end of PH2 moved with the differential swing, about 45 mV a volt of x1 (from 0.615 V at
x1 = +0.29 V to 0.642 V at -0.31 V at fast), so it never stayed within 10 mV of its last sample
while the loop ran. The extraction showed why: the CMFB sense node CMC coupled 38 fF to X1P and
24 fF to X1N, and 7 fF to AIP against 18 fF to AIN, through tracks and trunks on which CMC had
one output beside it and not the other. CMC senses the common mode through two 0.2 pF
capacitors, so 14 fF of imbalance turns a part of the differential swing into common mode.
layout/int1.tcl now places CMC between X1P and X1N in every channel and trunk where both run,
and alone at the centre of the capacitor row's mirrored tracks. The couplings are now 58.8 fF
and 60.8 fF to X1P and X1N, and 1.1 fF and 0.5 fF to AIP and AIN. After the fix, extracted: 4.46 us at tt,
set by READY, with the common modes within 10 mV after 1.20 us (`signoff sim
signoff/darvox.toml wakeup --corner tt`).

## sampler_tracking, slow: 411 ohm

The probe was right: the bottom plate label BP0 sits on the unit's own net. The drawn boot
circuit has 57 fF of wiring on the gate line BGP and 39 fF on the boosted plate BHP, against
about 40 fF of gate load in the schematic, so the 0.4 pF boot capacitor boosted the gates by
about 75% of VDD instead of 91%. At slow, with the threshold raised by the body effect near
+0.85 FS, the overdrive halved and the resistance doubled (433 to 844 ohm). The boot capacitors
are now 0.8 pF (23.09 um, still one Magic cell), which keeps about 86% of VDD. After the fix:
283.8 ohm at -0.85 FS to 403.2 ohm at +0.85 FS, dr_ohm 119.3 ohm against 200 (`signoff sim
signoff/darvox.toml sampler --corner slow`, extracted int1).
