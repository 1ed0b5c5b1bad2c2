Design review
=============

The plan was checked against the specification before design work started, by working
concrete cases through it. Each finding below has a failing case, a fix and the run that
covers it. A second set of cases (S1 to S3) came from a later reading of the plan; nothing in it
was simulated before it was entered here. The cases D1 to D7 came from a review of the first
transistor cut, with block runs made to test them. D8 came from the power-down run with the
logic as standard cells, and D9 to D12 from a review of its fix, which ran the new block with
the routed cells at ss and ff. C1 to C3 came from a review of the plan for the chopped first
integrator, made without simulation; C4 was found while building it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - +0.5 FS DC at typical from the zero state, with only the comparator side of the summing
       caps reset in PH2. The strobe sees only the change since the reset, the code sticks at one
       level, x1 ramps and the mean code is 0.17 FS off.
     - serious
     - Both plates of every summing cap sit at VCM in PH2; the signal plates move to u, x1 and x2
       in PH1 while the comparator side floats.
     - ``quant`` bench (row ``quantizer_static``), the ``function`` rows, and the planted fault
       ``summing_plates_held`` that ``function_tt`` must catch.
   * - R2
     - Slow corner, 1.08 V, -20 C, -3 dBFS at 7.594 kHz through a mid-rail transmission gate.
       Its resistance changes threefold over the input swing and the tracking error gives HD3 near
       -86 to -89 dBc against the -90 dBc limit.
     - serious
     - Bootstrapped NMOS input switches, with a budget of -100 dBc tracking HD3, which needs the
       on-resistance to move by less than 0.2 kohm over the input range.
     - ``sampler`` bench (row ``sampler_tracking``, both switches ramped); the model takes each
       side's resistance against level, so the ``thd`` and ``sqndr`` rows carry the tracking
       error, and the planted fault ``boot_cap_unmatched`` must fail ``sampler_tracking``. With
       the first drawing it failed ``thd`` too (-87.4 dBc); the redrawn int1 carries less wire
       on the gate line, and the fault leaves THD at -100.6 dBc, so ``thd`` no longer sees it.
   * - R3
     - Ideal loop at 0.794 FS. y reaches 1.57 FS and x2 0.57 FS after 33 clocks, while OTA2 was
       sized for 0.2 V. The model took gain against swing from OTA1 only and would be optimistic.
     - serious
     - Feedforward weights a1 = 1.7 and a2 = 0.8 to start, final weights from a recorded model
       amplitude sweep with at least 0.85 FS stable range, both OTAs designed for 0.6 V
       differential at the slow corner, and the model taking both OTAs' gain against swing.
     - ``ota1`` and ``ota2`` benches (gain at 0, 0.3 and 0.6 V), which the model bench runs for
       its gain against swing; the loop bench prints the peak x1 and x2; ``make sweep``
       (doc/notes/amplitude-sweep.md) shows the loop stable to 0.91 FS at slow.
   * - R4
     - PD bench at fast, 1.32 V, 85 C with the clocks running. The logic clock and the strobe
       kept toggling, about 3 uA against 1 uA, and the logic in d_cosim drew nothing from VDD.
     - serious
     - CLK and the strobe pass PD-gated buffers, pd resets every flip-flop, a 0.1 uA line for the
       logic in the PD budget, and the pd bench runs the synthesised logic as kit standard cells
       once its netlist exists.
     - ``pd`` bench (row ``pd_current``), with the routed logic as the kit's standard cells
       (cir/darvox_logic_cells.spice). It reads 1.32 uA at fast, because the cells leak about
       0.86 uA against the 0.1 uA line; the row stays pending until the logic is powered down
       with PD (doc/notes/pd-logic-cells.md).
   * - R5
     - Start-up enable of the wrong polarity. The wake-up bench compared the bias with its own
       value at 20 us, so a dead bias met 1% at once.
     - serious
     - The wake-up deck compares the core current with a second bias in the same deck that is
       never powered down, and fails if the two differ by more than 1% at the end.
     - ``wakeup`` bench; ``startup`` bench with its own powered reference.
   * - R6
     - A pair sized for 6 mV at 3 sigma plus its loads gives 6.8 mV, and a 5 mV pair reads above
       6 mV in 30 samples about a third of the time.
     - serious
     - Budget 4.5 mV at 3 sigma for the whole first integrator (pair 3.6 mV, loads 2.7 mV), held
       at typical, slow and fast.
     - ``offset`` bench, 30 samples at three corners.
   * - R7
     - 32 counted clocks plus synchronisation put READY after 5.2 us.
     - moderate
     - Two synchroniser stages and 26 counted clocks, READY at most 4.9 us after release.
     - ``wakeup`` bench; ``dwa`` testbench checks READY at the 28th edge.
   * - R8
     - VDD ramps with PD low, so the counter and the pointer start anywhere, READY may be high
       and the pointer may hold its unused code 3.
     - moderate
     - pd resets every flip-flop asynchronously, code 3 acts as 0, and the datasheet requires PD
       high while VDD ramps.
     - ``dwa`` reset test from unknown flip-flops with pd high from time zero.
   * - R9
     - The comparators strobed on CLK at the pin, before int1's top-plate switches had opened
       behind their drivers, so kickback reached the input sampling.
     - moderate
     - The strobe is taken from the buffered PH1E inside the phases block, after the top-plate
       switch drive.
     - ``strobe`` bench (row ``strobe_order``) at every corner.
   * - S1
     - Power-down entered from a running loop. The CMFB control node of each OTA is driven only
       through switches, so it floats at its running voltage and keeps the output stages on for
       milliseconds, while a pd bench that starts in PD never sees it.
     - serious
     - Each OTA has a PD input that clamps its CMFB control node and its first-stage outputs to
       their off levels, and the pd bench enters power-down from a running loop.
     - ``pd`` bench.
   * - S2
     - The model could take OTA1's thermal noise integrated over 24 kHz, while the sampled noise
       folds from a bandwidth of about 29 MHz, about 9 times more. SQNDR would read 90.6 dB
       instead of 87.7 dB.
     - serious
     - The noise figure is defined as OTA1 in its PH2 network at 85 C, thermal noise integrated
       over the whole closed-loop bandwidth and divided by the OSR, flicker noise integrated in
       band only, both referred to the input.
     - The model bench takes its noise so from the ``noise`` bench at 85 C
       (doc/notes/loop-model.md).
   * - S3
     - A ladder PD switch of the wrong polarity keeps up to 80 uA flowing from VREFP to VREFN in
       power-down, while a bench that reads only VDD passes.
     - serious
     - pd.current_ua is the VDD current plus the magnitudes of the VREFP, VREFN and VCM currents.
     - ``pd`` bench; ``quant`` bench prints the ladder current with PD high.
   * - D1
     - Block testbenches biased OTA1, OTA2 and the sampler from ideal 10 uA sources, while the
       bias cell gives about 6.6 uA a unit at slow and 15 uA at fast. Settling at slow read
       55.2 ns instead of 62.4 ns, and OTA1's gain at 0.6 V swing at fast 49.7 dB instead of
       41.6 dB.
     - serious
     - Every block testbench takes VBN, VBP and VCMI from the bias cell (bench/bias_lines.inc)
       with the gate load of the consumers it leaves out. OTA1's current was not raised, since
       the extracted settling at slow keeps its margin.
     - ``settle``, ``offset``, ``ota1``, ``ota2``, ``sampler`` and ``noise`` benches, and the
       extracted ``settling_extracted`` row.
   * - D2
     - A loop run took about 14 CPU minutes against 5, and CI 47 to 62 minutes on 8 cores
       before any extracted netlist.
     - serious
     - Partly fixed. The truncation-error rejections came from the XSPICE logic, for which
       ngspice cuts trtol to 1, and raising it had broken the loop at slow because the Icarus
       co-simulation dropped SEL changes in rejected steps. The logic now runs as ngspice's own
       gates, generated from the RTL, and the decks take xtrtol 7, an 8 ns step limit and KLU:
       about 7.6 CPU minutes a run with the extracted int1, against 19 before (three attempts
       recorded). The planted summing-plate fault reruns the short static quantiser row
       instead of three loop runs.
     - ``loop_cpu_time`` in signoff/pending; doc/notes/loop-cpu-time.md.
   * - D3
     - The loop testbench took the state peaks as maxima of the continuous waveform, 0.90 FS for
       x1 at +-0.5 FS against 0.33 FS in an ideal loop.
     - moderate
     - x1 and x2 are sampled at the end of every PH2 for the peaks, and the continuous
       excursion and the headroom to the rails are printed apart.
     - ``loop`` bench.
   * - D4
     - The common-mode margin came from the PH2 network only, while the loop gain is higher in
       PH1.
     - moderate
     - cm_pm_deg is the worse of the PH1 and PH2 networks for both OTAs.
     - ``ota1`` and ``ota2`` benches (rows ``ota1_cm_stability``, ``ota2_cm_stability``).
   * - D5
     - The sampler testbench swept only +-0.5 FS.
     - moderate
     - The sweep covers +-0.85 FS and prints the switch resistance at five levels.
     - ``sampler`` bench (row ``sampler_tracking``).
   * - D6
     - The flow's constraints took the quantiser code 1.5 ns after the PH1E pin edge instead of
       about 2.0 ns at slow, and the co-simulation's 0.6 ns logic delay was shorter than the
       routed path.
     - moderate
     - The input delay is the strobe delay (1.24 ns) plus the latch delay (0.74 ns) at slow, and
       the bridges and the logic take at least 1.12 ns (0.72 ns lumped at the gates' outputs,
       then a kit buffer cell), the routed therm-to-sel path at slow with its 5% derate, which
       the flow testbench now prints.
     - ``dwa_flow`` bench (rows ``dwa_slack_slow``, ``dwa_slack_fast``) and the loop runs.
   * - D7
     - The SQNDR budget took the linear NTF at -2 dBFS, where the quantiser overloads.
     - serious
     - The noise was estimated before drawing. OTA1's flicker noise is 19 times its budget line,
       so the estimate is 84 dB with any weights, and chopper stabilisation of OTA1's first
       stage is planned, with its own review. Without the flicker noise the white noise leaves
       1.9 dB with a1 = 1.2 and a2 = 0.6 (0.4 dB with today's weights), so Cs, Ci1 and the
       compensation were drawn as they are.
     - ``noise`` bench, doc/notes/noise-estimate.md, the model bench (85.1 dB at slow) and
       ``make sweep``; three recorded attempts (doc/notes/sqndr-attempts.md) reach at most
       87.1 dB, so the ``sqndr`` row stays pending until the chopper is reviewed and built.
   * - D8
     - The pd bench with the routed logic as the kit's standard cells, at fast, 1.32 V and 85 C:
       4.72 uA, and 1.32 uA once the flow's decap fill was left out, because the 104 cells leak
       about 0.86 uA against the 0.1 uA line of the budget.
     - serious
     - The logic runs from its own supply VDDL (cir/logic_supply.spice): a PMOS header opened by
       PD, an NMOS clamp that holds VDDL at VSS in power-down, and 2 pF of MIM capacitance. The
       logic's reset was PD stretched by 12 to 19 ns, so the flip-flops left reset after VDDL
       was back; a supply-good detector took its place (D9). This change of the architecture
       was reviewed on its own, with the cases D9 to D12.
     - ``pd`` bench (0.478 uA at fast), ``wakeup`` bench at every corner, and the loop runs.
   * - D9
     - A PD pulse of 6 to 16 ns at ss, 1.08 V, -20 C. The delay capacitor of the reset stretch
       charged only partly through its resistor, so RST fell 0.4 to 2.3 ns after PD, while
       VDDL needs about 2.5 ns to return: the flip-flops could leave reset on a supply that is
       not back.
     - moderate
     - Fixed. The delay is replaced by a supply-good detector on VDDL, an inverter on VDD whose
       threshold sits at 0.60 V (ss, -20 C) to 0.99 V (ff, 85 C), so RST falls only once VDDL is
       back, however short the pulse (doc/notes/logic-supply-good.md). The 25 ns rule of the
       datasheet is withdrawn.
     - Rows ``pd_pulse_reset`` and ``pd_pulse_release`` (``pd_pulse`` bench at slow and fast,
       pulses of 2 to 50 ns, routed cells), and the ``wakeup`` and loop runs.
   * - D10
     - Power-down with a keeper or pull-up on READY at the accelerator. READY, DOUT and the other
       logic outputs are held low only by the off devices of buffers on the clamped VDDL, and
       1 nA lifted READY to 0.34 V at ss. RSTI is low in power-down, where the architecture had
       it high; the analog blocks do not depend on it, since every switch is open.
     - minor
     - Fixed. READY, DOUT1 and DOUT0 leave the macro through a NAND with RST inverted and an
       inverter, both on VDD, so RST drives them low in power-down. RSTI and the logic's other
       outputs stay inside the macro, where every switch is open in power-down.
     - Row ``pd_outputs`` (``pd`` bench at slow and fast, 1 nA pulled into each output).
   * - D11
     - The flow times the logic at 1.08 V, while VDDL drops by 59 mV at a clock edge at ss. Edges
       from the quantiser code to SEL arrived up to 124 ps later than on an ideal supply, so the
       slack at slow is nearer 0.17 ns than the 0.26 ns of the flow.
     - minor
     - Fixed for setup. The flow's setup uncertainty carries 0.13 ns more for the droop
       (flow/darvox_logic.sdc), and the setup slack at slow stays positive with it. The droop at
       ff is about 120 mV, and the hold check at fast does not model it; the clock and data of
       the 0.033 ns hold path both run on VDDL, and that case was not simulated.
     - ``dwa_flow`` bench (setup slack at slow and hold slack at fast, both positive), and the
       droop printed by the ``pd`` and ``pd_pulse`` benches (doc/notes/pd-logic-cells.md).
   * - D12
     - The 2 pF capacitor of VDDL was one 36.5 um cap_cmim, over the 30 um that the kit's Magic
       generator takes.
     - minor
     - Not fixed yet: two 1 pF units are the fix when the block is drawn. With them in the
       schematic, together with the PMOS tried for D9, the pd run at fast stopped on a time step
       too small at 4.73 us after READY had risen two clocks early; that was not traced, and
       the schematic keeps one 2 pF unit until it is.
     - cir/logic_supply.spice; the block is not drawn yet.

   * - C1
     - The chopper toggle is enabled by the wrong signal, so CHOP freezes at READY, or int1's
       CHOP pin is tied off in the top. The offset bench drives int1 alone and reads the
       unchopped 4.4 mV at 3 sigma, inside the 6 mV row, the DC loop runs move by 0.007 FS at
       most, and a model that chops by itself reads about 89 dB while the part keeps its
       flicker noise in band.
     - serious
     - The model takes the chopper sign from the compiled logic's chop output. The offset bench
       drives CHOP as the logic does, and a project row holds the chopped offset to 1.5 mV at
       3 sigma at every corner. The loop bench counts the CHOP edges after READY.
     - Rows ``offset_chopped`` and ``chop_edges``, the self-checking ``dwa`` bench, which checks
       CHOP on every clock, and the planted fault ``chop_frozen`` (the toggle enabled by RSTI),
       which ``dwa_bench`` must catch.
   * - C2
     - a1 = 1.7, a2 = 0.8 at slow and 85 C. The measured 6.8e-11 V^2 includes the PH2 switches,
       CH1 adds its resistance to the pair's noise resistance, and the slow model without noise
       reads 93.1 dB, so the SQNDR came to 88.3 to 88.9 dB, short of a 1 dB margin.
     - moderate
     - The noise bench splits the thermal figure by contributor, CH1 stays near 100 ohm at
       slow, and the weights are chosen by the slow model's SQNDR at -2 dBFS with the noise and
       with comparator offset draws at their budget.
     - ``noise`` bench (contributor split), ``make weights`` and ``make sweep``
       (doc/notes/weights-ideal.md, doc/notes/amplitude-sweep.md), and the ``sqndr`` row, which
       takes the worst of the model bench's offset draws.
   * - C3
     - OTA1 draws six times its tail current, because the second stage mirrors the loads five
       to one. Doubling the tail for noise takes the macro to about 1.77 mW at tt, and a larger
       Cc on the same second stage drops the rising-edge slew at slow from 37 to 27 V/us.
     - moderate
     - The tail stays at most 125 uA (118 uA built) and the second stage mirrors four loads, so
       OTA1 takes 0.71 mW at tt. The noise falls through the pair's gm/Id and a 2.4 pF Cc, and
       the rising-edge slew at slow is recorded before drawing (about 30 V/us).
     - The ``power`` row, the ``settling`` and ``settling_extracted`` rows, and
       doc/notes/ota1-chopper.md.
   * - C4
     - Found while building C1. The chopper flips with CHOP, at the start of PH1, while int2's
       sampling capacitor and the summing capacitors load x1 and the virtual ground swings by
       about 30 mV. The pair's gates carry that swing to the other side, and x1 loses about
       4.5% of itself at every flip. The offset bench read -3.35 mV at tt with no mismatch.
     - serious
     - A flip-flop in int1 retimes CHOP to the fall of PH2, when the top plates are open and the
       virtual ground has settled.
     - ``offset`` bench with CHOP driven as the logic does (nominal -0.20 mV at tt), the
       ``offset_chopped`` row, and doc/notes/ota1-chopper.md.

Not a fault: the CPU time of the loop run. Each DC input is a run of its own, so the three inputs
run in parallel.
