# Darvox

Darvox is an always-on voice ADC hard macro for a keyword-spotting accelerator on IHP SG13G2.
It is a second-order, 4-level CIFF switched-capacitor delta-sigma modulator clocked at
6.144 MHz with an OSR of 128, so its signal band is 24 kHz. The 3-unit feedback DAC shares its
capacitors with the input sampler and is linearised by data-weighted averaging (DWA). The
accelerator gates the macro off between listening windows, so power-down and a bounded wake-up
belong to the macro. Every analog block is hand-written SPICE on sg13_lv devices, and the logic
is SystemVerilog. It runs in the loop and wake-up simulations as ngspice's own gates that Yosys
synthesises from it, and in the power-down simulation as the kit's standard cells of the routed
block.

```
 INP/INN --+---------------------------------------------------+ 0.252 pF (u)
           |  3 x Cu (sample in PH1, DAC in PH2)                |
           +--> int1 (chopped OTA1, Ci1, SC-CMFB) -- x1 --+--> int2 -- x2 + 0.277 pF (x1), 0.151 pF (x2)
                  ^ ^                                     +------------+ 0.201 pF fill
                  | | SEL[2:0], CHOP                                   v
             +----+-+---+   Q[2:0]   +---------------------------------+
             |  logic   |<-----------+ quantizer: 3 preamp + StrongARM |
             | DWA, seq |            | + SR, rppd threshold ladder     |
             +----------+            +---------------------------------+
  bias: constant-gm, start-up, PD gating, VCMI        phases: PD-gated buffers, strobe
```

## Results

Figures of the last sign-off run: `HOME=$(mktemp -d) bash .ci/run` on a clean clone of commit
888e05f, which passed in 4,354 s on 8 cores with nothing else running. int1 is simulated as its
extracted layout (Magic, capacitance only) in every bench of both configurations; every other
block is its schematic with estimated wire loads. The whole-macro loop and wake-up decks run
the logic as ngspice gates generated from the RTL, and the power-down decks run the routed
logic as the kit's standard cells. signoff's table reads "met on the schematic" for these rows;
int1 in them is its extraction, as the layout key in signoff/darvox.toml sets. The sqndr and thd
rows come from the loop model, whose parameters the model bench takes from block runs at the
slow corner, with the noise bench's chopped figures. That run ended SIGNOFF OPEN for the macro,
with all five planted faults caught, and SIGNOFF PASS for int1; `make test` passed 34 tests.

`signoff run signoff/int1.toml`: SIGNOFF PASS. DRC 0 errors, LVS match, int1.area_um2 78,904
(125,185 in the first drawing, without the chopper), int1.wiring_fF 3,111 (3,837 before), the
planted layout fault (one Cu unit on the other side's nets) caught by LVS.

![int1 as drawn: Cu and Ci1 arrays with the transistor rows beside them](doc/img/int1_layout.png)

`signoff run signoff/darvox.toml`: 32 of 33 spec items met; model_states is on the pending list.
Only a last line of `SIGNOFF PASS` is signed off.

| Row | Limit | Figure | Where | From | Status |
|---|---|---|---|---|---|
| settling_extracted (int1.toml) | at most 70 ns | 59.7 ns | slow | extracted int1 | met |
| function_tt | at most 0.02 FS | 7e-8 FS | tt, +0.5 FS | transistors, extracted int1 | met |
| function | at most 0.02 FS | 0.0052 FS | fast, -0.5 FS | transistors, extracted int1 | met |
| agreement | at most 0.02 FS | 0.0052 FS | fast, -0.5 FS | model against transistors | met |
| power | at most 1.6 mW | 1.149 mW | tt (no row at slow or fast) | transistors, extracted int1 | met |
| pd_current | at most 1 uA | 0.681 uA | fast | transistors, extracted int1, logic as standard cells | met |
| wakeup | at most 5 us | 4.62 us | slow (4.46 us at the least) | transistors, extracted int1 | met |
| settling | at most 70 ns | 59.7 ns | slow | extracted int1 | met |
| offset | within +-6 mV, 3 sigma | -0.46 mV | fast, 30 samples, chopper running | extracted int1 | met |
| offset_chopped (project row) | within +-1.5 mV, 3 sigma | -0.46 mV | fast, 30 samples | extracted int1 | met |
| chop_edges (project row) | 1 edge a clock | 1 | 0 and +-0.5 FS, 128 clocks after READY | transistors, extracted int1 | met |
| sqndr | at least 88 dB | 90.5 dB | slow, -2 dBFS, worst of 5 comparator offset draws | model | met |
| thd | at most -90 dBc | -103.7 dBc | slow, -3 dBFS | model | met |
| thd_stretch | at most -95 dBc | -103.7 dBc | slow | model | met (stretch) |
| sqndr_stretch | at least 91 dB | 90.5 dB | slow | model | missed (stretch) |
| ota1_stability | at least 60 deg | 63.7 deg | fast, worst chopper state | OTA1 schematic | met |
| ota1_cm_stability | at least 45 deg | 83.8 deg | slow | OTA1 schematic | met |
| ota2_stability | at least 60 deg | 80.5 deg | fast | schematic | met |
| ota2_cm_stability | at least 45 deg | 98.9 deg | fast | schematic | met |
| startup | at most 1% | 0% | every corner | schematic | met |
| dwa_bench, dwa_reset | 0 failures, 0 unknowns | 0, 0 | Icarus | RTL | met |
| dwa_slack_slow, dwa_slack_fast | at least 0 ns | 0.121 ns, 0.033 ns | flow, with 0.13 ns of setup margin for the droop of VDDL | routed logic | met |
| dwa_route | 0 violations | 0 | flow | routed logic | met |
| quantizer_static | 0 wrong codes | 0 | every corner | schematic | met |
| sampler_tracking | at most 200 ohm | 67.8 ohm | slow, both inputs | extracted int1 | met |
| strobe_order, phase_overlap | at least 0.1 ns, 0 ns | 0.254 ns, 0 ns | fast, tt | schematic | met |
| comparator_offset_low, _mid, _high | within +-10 mV, 3 sigma | 5.8, 8.0, 8.1 mV | tt, 30 samples | schematic | met |
| pd_pulse_reset (project row) | 0 flip-flops out of reset | 0 | slow and fast, PD pulses of 2 to 50 ns | logic supply and routed cells | met |
| pd_pulse_release (project row) | VDDL at least 0.5 VDD where the reset ends | 0.740 | slow (0.951 at fast) | logic supply and routed cells | met |
| pd_outputs (project row) | at most 0.05 V | 3.8 uV | fast, 1 nA into each output | transistors, logic as standard cells | met |
| model_states (project row) | at most 0.02 FS | 0.670 FS | tt, 0 FS | model against transistors, clock by clock | missed, pending |

The nominal comparator offsets are 2.1, 0.0 and -2.1 mV at slow and -1.4, 0.0 and 1.5 mV at fast
(doc/notes/quantizer-comparator-offset.md). The model and the whole macro part after 69 to 121
clocks at tt; the trace is in doc/notes/loop-model.md. The noise bench at slow and 85 C estimates
OTA1's thermal noise with its PH2 switches and CH1 at 4.90e-11 V^2 in band against a budget line
of 4.0e-11, and the flicker noise left by the chopper at 2.2e-13 V^2 (doc/notes/noise-estimate.md).

The planted faults pointer_no_wrap and chop_frozen (logic), summing_plates_held (quantiser),
and boot_cap_unmatched (the INP boot capacitor at 0.25 pF, caught by sampler_tracking) were
caught, and so was x2_cap_as_x1 (the x2 summing capacitor copied from x1, caught by sqndr at
59.1 dB), which an earlier CI run of this design missed because the model bench stopped on its
noise estimate (doc/notes/model-noise-estimate-overload.md). The amplitude sweep of the model
(doc/notes/amplitude-sweep.md, `make sweep`), the crossings of the ranges
(doc/notes/crossings.md) and the loop at +-0.79 FS with the overload recovery
(doc/notes/loop-input-range.md) are recorded runs outside CI; each note names the commit and
views it ran on. A loop run took 831 and 1,043 s of one core at slow with its block runs in two
measured runs, and 18 to 20 minutes of wall time with eight runs at a time in CI, against a
budget of 5 minutes, which stays on the pending list. CI's 73 minutes on 8 cores are 43 over
its aim of 30, and on a 2-core machine it would pass two hours, an estimate that was not run
(doc/notes/loop-cpu-time.md). doc/datasheet.md is the macro's
datasheet; block figures, with the runs that made them, are in doc/notes/.

## Blocks

| Block | File | Contents |
|---|---|---|
| first integrator | cir/int1.spice, cir/ota1.spice, layout/int1.tcl | two-stage Miller OTA whose first stage is chopper stabilised (CHOP retimed to the fall of PH2 inside int1), SC-CMFB, 3 Cu of 1.5 pF (two 0.75 pF units each) and Ci1 of 4.5 pF (six units) per side, bootstrapped input switches, DAC gating, reset; drawn in Magic and simulated extracted |
| second integrator | cir/int2.spice, cir/ota2.spice | the same OTA topology at a quarter of the current, C2s = C2i = 0.5 pF |
| quantizer | cir/quantizer.spice | summing caps for a1 = 1.1 and a2 = 0.6 with a fill cap, three preamplifiers whose output offset is stored in PH2, StrongARM latches with SR latches behind them, rppd threshold ladder opened in power-down |
| bias | cir/bias.spice | constant-gm core with rppd, start-up, PD gating, VCMI, core-current probe |
| phases | cir/phases.spice | PD-gated phase buffers, logic clock and comparator strobe |
| logic | rtl/darvox_logic.sv | DWA pointer and SEL, chopper toggle, wake-up sequencer, DOUT register |
| logic supply | cir/logic_supply.spice | PD-controlled header and clamp for the logic's supply VDDL, and a supply-good detector on VDDL that holds the logic's reset until VDDL is back |
| top | cir/darvox.spice | the blocks, the wire estimates and one logic instance on VDDL with output gates on VDD that hold READY and DOUT low in power-down, whose two views the decks choose: XSPICE gates (cir/logic_gates_view.spice with cir/darvox_logic_gates.spice, generated from the RTL by tcl/logic_gates.tcl with Yosys) or the routed standard cells (cir/logic_cells_view.spice with cir/darvox_logic_cells.spice, written from the flow by tcl/logic_cells.tcl) |
| loop model | model/darvox_model.sv, bench/model.tcl, tcl/blocks.tcl | the loop's equations in real numbers around the logic itself, built with Verilator, with the parameters of block runs at the bench's corner (doc/notes/loop-model.md) |

The macro pins are VDD, VSS, INP, INN, VREFP (0.9 V), VREFN (0.3 V), VCM (0.6 V), CLK, PH1,
PH1E, PH2, PH2E, PD, DOUT[1:0] and READY. DOUT holds the quantiser level (0 to 3), so the
output is (2 DOUT - 3)/3 of full scale, valid while READY is high. VDD must ramp with PD high,
because the logic has no power-on reset of its own.

## Tools

The project needs these tools, as installed on the chip machine image:

- `signoff`, the project's sign-off. It runs every bench at the corners and mismatch samples of
  the locked limits and holds each figure to them. Only a last line of `SIGNOFF PASS` is signed
  off; `SIGNOFF OPEN` means that every failing item is listed in signoff/pending.
- ngspice 45 with its XSPICE digital models, Yosys with read_slang, Icarus Verilog 13, Verilator 5, Magic,
  the IHP SG13G2 PDK under `$PDK_ROOT`, OpenROAD with the OpenROAD flow scripts at `$FLOW_HOME`,
  a Python with the klayout module at `$PYTHON_EXE` (it adds a layer that Magic leaves out of
  the rppd cells, draws the layout picture and reads the drawn area), tclsh with tcllib, and
  ImageMagick's `convert` for the datasheet plots (`make plots` only).

## Use

```
make run         # the whole modulator at typical: mean codes, power and the model gap for DC inputs 0 and +-0.5 FS
make test        # the project's own tests
make layout      # the first integrator's GDS in build/layout
make model       # the loop model, built with Verilator
make gates       # renews the committed gate netlist of the logic from the RTL
make cells-copy  # renews the committed standard-cell netlist of the routed logic
make sweep       # the model bench at slow, then the amplitude and weight sweeps (doc/notes/amplitude-sweep.md)
make plots       # the datasheet plots in doc/img, from the runs that make sweep leaves
make weights     # the ideal loop model over feedforward weights at -2 dBFS (doc/notes/weights-ideal.md)
make crossings   # every bench at the crossings of the ranges, outside CI (doc/notes/crossings.md)
make range       # the loop at +-0.79 FS and the overload recovery, outside CI (doc/notes/loop-input-range.md)
```

`make run CORNER=slow` picks another corner. `bash .ci/run` builds everything, runs
`signoff run` on every configuration in signoff/ (darvox.toml for the macro, int1.toml for the
drawn first integrator), prints signoff/pending and runs the tests.
