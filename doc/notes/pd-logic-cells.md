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

The logic now runs from its own supply VDDL (cir/logic_supply.spice). A PMOS header of 40u/0.5u (about 200 ohm at slow) opens VDDL in power-down and an NMOS clamps it to VSS, and 2 pF of MIM capacitance holds VDDL within about 60 mV through a clock edge at slow. The block draws about 13.5 nA at fast and 85 C in power-down. Because the flip-flops lose their state with VDDL, the logic's reset RST is PD stretched by an rppd and MIM delay: it rises with PD and falls 12 to 19 ns after PD falls (ff at 85 C and ss at -20 C, runs of the block alone), while VDDL is back within 3 ns. The logic's outputs, RSTI among them, are held low in power-down only by the off devices of the clamped buffers (design review D10), where the phases block holds every switch open anyway.

| Run | current_ua | vdd_ua | references_ua |
|---|---|---|---|
| `signoff sim signoff/darvox.toml pd --corner fast`, switched logic supply | 0.478 | 0.437 | 0.041 |
| `signoff sim signoff/darvox.toml wakeup --corner slow`, same | wake-up 4.459 us | | |

The row is met.

Design review case D9 showed that a PD pulse shorter than about 16 ns ends the reset before VDDL is back, because the delay capacitor charges only through its resistor. A PMOS that fills the capacitor while PD is high fixed that in runs of the block alone, and the pd run at fast read 0.482 uA with it. In the macro, though, the loop run at tt stopped on a time step too small at the PD release (sign-off run of commit cfffa0e), and with the 2 pF also split into two 1 pF units the pd run at fast stopped at 4.73 us after READY had risen two clocks early (commit 9b14e16). Neither was traced, so the schematic is back to the block as reviewed, and the datasheet asks for PD pulses of at least 25 ns.

The VREFN current in power-down rose from 3 nA to 35 nA. Its path was not traced; it is within the 0.3 uA line of the budget for switches and drivers.
