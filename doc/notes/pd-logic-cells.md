# Power-down current with the logic as standard cells

The pd bench (row pd_current) now runs the routed logic as the kit's standard-cell transistors, as finding R4 of the design review asks. bench/pd.sp includes cir/logic_cells_view.spice, which wires cir/darvox_logic_cells.spice straight to the analog nets of the top. The loop, overload and wake-up decks keep the XSPICE gates of cir/logic_gates_view.spice, which run much faster. Both views define the same subcircuit with the same ports, and cir/darvox.spice includes neither.

## Netlist

`make cells` runs the kit's OpenROAD flow in build/flow with NUM_CORES fixed at 2, and tcl/logic_cells.tcl writes the result as SPICE. The flow's 6_final.v leaves out the physical cells and has no supply pins, so the script has OpenROAD write the routed database again with `write_verilog -include_pwr_gnd`, checks that its logic cells are those of 6_final.v, and has Yosys write it with write_spice. Each cell is a blackbox whose pins follow the kit's own SPICE subcircuit. `make cells-copy` renews the committed copy, and signoff's rebuilt check compares the two.

| Cells | Count | MOSFETs |
|---|---|---|
| logic (12 sg13g2_dfrbpq_1, 12 sg13g2_dlygate4sd3_1 hold delays, 19 buffers, 60 gates, one tie cell) | 104 | 940 |
| decap (585 sg13g2_decap_8, 35 sg13g2_decap_4), before the fill was changed | 620 | 1240 |
| filler (41 sg13g2_fill_1, 31 sg13g2_fill_2) | 72 | 0 |

No cell is dropped. The fillers are empty subcircuits in the kit's SPICE and are kept, so the netlist lists every placed cell. The platform places no tap cells. The routing parasitics are left out, which the power-down current does not depend on.

The flow took 62 s wall and 84 s of CPU from an empty build/flow, and the netlist step takes 4 s. Three builds from empty folders (NUM_CORES 2, 2 and 1) gave identical 6_final.v and identical SPICE files.

## Result

| Run | current_ua | vdd_ua | references_ua | CPU |
|---|---|---|---|---|
| `signoff sim signoff/darvox.toml pd --corner fast`, logic as cells | 4.72 | 4.71 | 0.0099 | 767 s |

With the XSPICE gates the row read 0.50 uA. The operating point converged, and READY rose at 4.89 us before power-down, so the routed sequencer also works as transistors at fast. The row now misses its 1 uA limit by a factor of 4.7.

After the split, `signoff sim signoff/darvox.toml wakeup --corner tt` still read 4.459 us (387 s of CPU), as it did before.

## Failure

The cells leak far more than their budget line. The extra 4.2 uA is the leakage of the cells at ff, 1.32 V and 85 C. We split it with an operating point of the cell netlist alone at fast, with PD high, CLK and the quantiser code low, and each cell on its own 0 V supply source. This deck was run directly in ngspice, outside signoff, and is not committed.

| Cells | Leakage (uA) |
|---|---|
| decap | 3.40 |
| flip-flops | 0.24 |
| hold delay cells | 0.17 |
| buffers | 0.16 |
| other gates | 0.29 |
| total | 4.26 |

This and the 0.5 uA of the analog blocks come to 4.76 uA, close to the 4.72 uA of the bench. The kit models agree with the kit's typical Liberty (tt, 1.2 V, 25 C) within 5% on sg13g2_decap_8, sg13g2_buf_1 and sg13g2_dfrbpq_1, so the figure is not a model fault. At the fast corner and 85 C these cells leak 8 (decap) to 65 (buffer) times their typical leakage, and the 0.1 uA logic line of the power-down budget has no room for that.

The decaps came from the platform's default FILL_CELLS, which fills with sg13g2_decap_4 and sg13g2_decap_8 the 100 um core that the power ring needs around 104 cells. flow/config.mk now sets FILL_CELLS to sg13g2_fill_1 and sg13g2_fill_2 alone, and the netlist holds no decap cell. tcl/logic_cells.tcl also starts the flow from empty folders, because the flow's own make did not rerun the fill step after the change of flow/config.mk.

| Run | current_ua | vdd_ua | references_ua |
|---|---|---|---|
| `signoff sim signoff/darvox.toml pd --corner fast`, logic as cells with decap fill | 4.72 | 4.71 | 0.0099 |
| the same, fillers only (commit 3386e17) | 1.32 | 1.31 | 0.0099 |

The logic's own 0.86 uA still left the macro at 1.32 uA against 1 uA (the sign-off run of commit 64dc7db read the same 1.3199 uA).

## Switched logic supply

The logic now runs from its own supply VDDL (cir/logic_supply.spice). A PMOS header of 40u/0.5u (about 200 ohm at slow) opens VDDL in power-down and an NMOS clamps it to VSS, and 2 pF of MIM capacitance holds VDDL within about 60 mV through a clock edge at slow. The block draws about 13.5 nA at fast and 85 C in power-down. Because the flip-flops lose their state with VDDL, the logic's reset RST rises with PD and falls only once a supply-good detector on VDDL has seen VDDL come back (doc/notes/logic-supply-good.md). READY and DOUT leave the macro through gates on VDD that RST holds low (see below). RSTI and the other logic outputs are still held low in power-down only by the off devices of the clamped buffers, where the phases block holds every switch open anyway.

| Run | current_ua | vdd_ua | references_ua |
|---|---|---|---|
| `signoff sim signoff/darvox.toml pd --corner fast`, switched logic supply | 0.478 | 0.437 | 0.041 |
| `signoff sim signoff/darvox.toml wakeup --corner slow`, same | wake-up 4.459 us | | |

The row is met.

Design review case D9 showed that a PD pulse shorter than about 16 ns ended the reset before VDDL was back, because the delay capacitor charged only through its resistor. A PMOS that filled the capacitor while PD was high fixed that in runs of the block alone, but in the macro the loop run at tt stopped on a time step too small at the PD release (sign-off run of commit cfffa0e), and with the 2 pF also split into two 1 pF units the pd run at fast stopped at 4.73 us after READY had risen two clocks early (commit 9b14e16). The delay is now replaced by the supply-good detector, and the pd_pulse bench shows the reset through pulses of 2 to 50 ns (doc/notes/logic-supply-good.md).

## Outputs in power-down

READY, DOUT1 and DOUT0 leave the logic as READYL, DOUT1L and DOUT0L and pass through a NAND with RST inverted and an inverter, all on VDD (cir/darvox.spice). While RST is high the NMOS of each output inverter holds the pin at VSS, whatever the floating logic output does, and the NAND's series NMOS is off, so a logic output at mid-rail draws no current. The gates add about 0.1 ns to READY and DOUT, which the loop's time average of the code and the wake-up figure do not see.

The pd bench pulls 1 nA into each output from a supply of its own (a resistor of VDD/1 nA) and prints outputs_pd_v, the highest of the three outputs over the last microsecond of power-down.

| Run | current_ua | vdd_ua | references_ua | outputs_pd_v |
|---|---|---|---|---|
| `signoff sim signoff/darvox.toml pd --corner fast`, before the output gates (last sign-off run) | 0.569 | 0.532 | 0.037 | not read |
| `signoff sim signoff/darvox.toml pd --corner fast`, detector and output gates | 0.590 | 0.553 | 0.037 | 3.8 uV |
| `signoff sim signoff/darvox.toml pd --corner slow`, the same | 0.0064 | 0.0060 | 0.0004 | 0.9 uV |
| `signoff sim signoff/darvox.toml wakeup --corner slow`, the same | wake-up 4.616 us | | | |
| pd at fast with the split-tail preamplified quantiser, CI run of commit 888e05f | 0.681 | 0.646 | 0.035 | 3.8 uV |
| pd at slow, the same run | 0.0068 | 0.0066 | 0.0002 | 0.9 uV |

The output gates and the detector add 21 nA at fast and 85 C, and the pd_current row stays met. The preamplifiers of the quantiser add about 0.09 uA more (a run of an earlier commit of the preamplified
quantiser, which did not land, read 0.705 uA at fast). The rows pd_outputs (0.05 V at slow and fast) and pd_current hold these runs. READY rose at 4.894 us in both pd runs, as before.

The VREFN current in power-down rose from 3 nA to 35 nA. Its path was not traced; it is within the 0.3 uA line of the budget for switches and drivers.

## Supply droop and timing

VDDL sags while the logic switches, and the flow's slow library is at 1.08 V, so static timing did not see the droop (design review D11). The header is left as it is, because no width makes the droop zero and the slow library sits at the lowest supply. Instead flow/darvox_logic.sdc adds 0.13 ns to the setup uncertainty, which covers the 124 ps by which the quantiser code to SEL edges arrived late on the drooped supply at ss in the review's runs. A voltage derate in the SDC would not have stayed, because flow/report.tcl sets its own global 5% derate after reading the SDC. The hold uncertainty stays at 0.2 ns. With the new margin the flow placed one hold delay cell fewer and one buffer more (a second buffer on the quantiser code input), so the cell netlist was renewed with `make cells` and `make cells-copy`.

| Run | setup, slow | hold, fast | therm to SEL, slow |
|---|---|---|---|
| last sign-off run, without the droop margin | 0.179 ns | 0.036 ns | 1.141 ns |
| `signoff sim signoff/darvox.toml dwa_flow`, with the droop margin | 0.121 ns | 0.033 ns | 1.070 ns |

Both slacks stay positive and the route has 0 violations. The droop at ss after the change of the reset and outputs is the 59 mV of the review within 2 mV. At ff it is 120 mV, twice as large, because the edges are faster. The fast library is at 1.32 V, so the hold check at fast does not see that droop either. A droop that delayed the capture clock more than the data would eat into the 0.033 ns hold slack; that was not simulated.

| Run | VDDL droop |
|---|---|
| `signoff sim signoff/darvox.toml pd --corner slow`, running loop after READY, logic as cells | 60.4 mV |
| `signoff sim signoff/darvox.toml pd --corner fast`, the same | 119.7 mV |
| `signoff sim signoff/darvox.toml pd_pulse --corner slow`, logic alone on a 20 ns clock | 54.9 mV |

