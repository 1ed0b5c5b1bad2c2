# Clock dummy load in the standard-cell view

With the chopper output CHOP in rtl/darvox_logic.sv, the first `make cells` failed in
tcl/logic_cells.tcl: "the routed netlist has a constant or an open pin". The routed block had
gained a 13th flip-flop, and the flow's clock tree synthesis balanced the new tree with a dummy
load (log 4_1_cts.log: `[INFO CTS-0207] Dummy loads inserted 1`). That load is the instance
clkload0, an sg13g2_inv_1 whose input is on clknet_1_1__leaf_clk and whose output is unconnected
by design. Yosys writes the unconnected output as _NC0, which the script's check rejected as a
fault of the netlist.

tcl/logic_cells.tcl now gives each such output a node of its own (clkload_open0) and keeps the
cell, so the view holds every routed cell, this one's leakage included. The exception is narrow:
the instance must be named clkload* in the routed netlist, its only open pin must be the output
(X or Y) of the cell, its input A must be on a clock net, and the count of open outputs must equal
the count of dummy loads. Any other open pin or constant still stops the script. Dummy loads were
not turned off in flow/config.mk (`-dont_use_dummy_load`), because the cells view should be the
block that bench/dwa_flow.tcl times.

The logic now has 108 cells instead of 104: 13 sg13g2_dfrbpq_1 instead of 12, the dummy
inverter, and a slightly different mapping of the gates. The pd bench was not rerun with this view.
