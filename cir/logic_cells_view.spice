.include cir/darvox_logic_cells.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.subckt logic VDD VSS CLKO PD Q2 Q1 Q0 SEL2 SEL1 SEL0 CHOP RSTI DOUT1 DOUT0 READY

* ROUTED CELLS
* The routed block with its decap and filler cells, wired straight to the analog nets. Its
* routing parasitics are left out, so edges and delays are a little fast, which the power-down
* current does not depend on.
xcells VDD VSS CLKO PD Q2 Q1 Q0 SEL2 SEL1 SEL0 CHOP RSTI DOUT1 DOUT0 READY darvox_logic_cells

.ends logic
