# Logic reset from the supply-good detector

The logic's reset RST is now the OR of PD and a supply-good detector on VDDL (cir/logic_supply.spice), in place of PD stretched by an rppd and MIM delay. The detector is an inverter on VDD whose input is VDDL. Its PMOS (4u/0.13u) is much stronger than its NMOS (0.3u/4u), so its output LOW stays high until VDDL has risen past 0.60 V at ss and -20 C (0.99 V at ff and 85 C), and a NOR and an inverter on VDD then release RST. RST rises with PD at once, as before. A short PD pulse that leaves VDDL above the threshold ends the reset with PD, and the flip-flops were reset on a supply that never fell below it.

In power-down VDDL is clamped at VSS, so LOW is held high by the on PMOS and the off NMOS draws only its leakage. In operation the PMOS sees at most the droop of VDDL (about 60 mV) and stays off.

| Threshold of the detector (DC sweep of the inverter alone) | VDDL |
|---|---|
| ss, 1.08 V, -20 C | 0.60 V |
| ss, 1.08 V, 85 C | 0.67 V |
| tt, 1.2 V, 27 C | 0.78 V |
| ff, 1.32 V, -20 C | 0.90 V |
| ff, 1.32 V, 85 C | 0.99 V |

The sweep was a DC run of the inverter in ngspice with the kit's corner libraries, outside signoff, and is not committed.

## Short PD pulses

The pd_pulse bench (bench/pd_pulse.sp) runs the logic supply and the routed logic as the kit's standard cells, without the analog blocks, on a 20 ns clock. Between pulses the logic runs 33 clocks with the quantiser code at level 2, past READY, so that nine flip-flops are set (synchroniser, READY, count 26, pointer 1, DOUT 2 and CHOP). The clock is gated low around each PD pulse of 2, 5, 10, 20 and 50 ns, and the bench reads Q of every sg13g2_dfrbpq_1 50 ns after PD falls. Its figure flops_not_reset is the count of flip-flops that are not in their reset state, summed over the pulses. It also prints, for each pulse, the delay from the PD fall to the RST fall and VDDL at that instant.

| Pulse | RST falls after PD, slow | VDDL then, slow | RST falls after PD, fast | VDDL then, fast | Lowest VDDL, slow and fast |
|---|---|---|---|---|---|
| 2 ns | 0.39 ns | 0.80 V | 1.87 ns | 1.26 V | 0.73 V, 0.42 V |
| 5 ns | 2.67 ns | 1.02 V | 2.26 ns | 1.26 V | 0.25 V, 0.01 V |
| 10 ns | 3.10 ns | 1.02 V | 2.29 ns | 1.26 V | 0 V, 0 V |
| 20 ns | 3.10 ns | 1.02 V | 2.30 ns | 1.26 V | 0 V, 0 V |
| 50 ns | 3.10 ns | 1.02 V | 2.32 ns | 1.26 V | 0 V, 0 V |

These come from `signoff sim signoff/darvox.toml pd_pulse --corner slow` and `--corner fast` (schematic of the logic supply, routed cells without their wiring, cell netlist renewed for the droop margin of the flow). Both read flops_not_reset = 0, and the same benches in the CI run of a clean clone of commit 888e05f, with the preamplified quantiser, read the same table. The rows pd_pulse_reset (no flip-flop out of reset) and pd_pulse_release (VDDL at least half of VDD where RST falls) hold them at slow and fast, where the release fraction read 0.740 and 0.951. Each run took about 17 minutes of one core. At slow the 2 ns pulse leaves VDDL at 0.73 V, above the threshold, so the reset ends with PD, and the flip-flops were reset on that supply.

With the reset stretched by the delay, as before, the same bench at slow released the reset 0.48 ns after a 5 ns pulse with VDDL at 0.42 V. That run still read 0 flip-flops out of reset for the 2 and 5 ns pulses before it stopped (doc/notes/pd-pulse-timestep.md), so the count alone does not catch the old fault at these pulses, and the bench also prints VDDL at the release.
