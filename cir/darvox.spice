.subckt darvox VDD VSS INP INN VREFP VREFN VCM CLK PH1 PH1E PH2 PH2E PD DOUT0 DOUT1 READY

* ANALOG BLOCKS
xbias VDD VSS PD VBN VBP VCMI IMON bias
xphases VDD VSS PD CLK PH1 PH1E PH2 PH2E CLKO P1 P1B P1E P1EB P2 P2B P2E P2EB STRB phases
xint1 VDD VSS PD VBN VBP VCMI VCM VREFP VREFN INP INN P1 P1B P1E P1EB P2 P2B P2E P2EB
+ SEL0 SEL1 SEL2 CHOP RSTI X1P X1N int1
xint2 VDD VSS PD VBN VBP VCMI VCM X1P X1N P1 P1B P1E P1EB P2 P2B P2E P2EB RSTI X2P X2N int2
xquant VDD VSS PD VREFP VREFN VCM INP INN X1P X1N X2P X2N P1 P1B P2 P2B STRB Q0 Q1 Q2 quantizer

* TOP-LEVEL WIRING ESTIMATES
xw1 X1P VSS cparasitic c=30f ; int1 to int2 and the summing caps, about 300 um
xw2 X1N VSS cparasitic c=30f
xw3 X2P VSS cparasitic c=20f ; int2 to the summing caps
xw4 X2N VSS cparasitic c=20f
xw5 VBN VSS cparasitic c=40f ; bias lines run to every block
xw6 VBP VSS cparasitic c=40f
xw7 VCMI VSS cparasitic c=30f
xw8 SEL0 VSS cparasitic c=10f ; logic to int1
xw9 SEL1 VSS cparasitic c=10f
xw10 SEL2 VSS cparasitic c=10f
xw11 RSTI VSS cparasitic c=20f
xw16 CHOP VSS cparasitic c=10f
xw12 Q0 VSS cparasitic c=10f ; quantizer to logic
xw13 Q1 VSS cparasitic c=10f
xw14 Q2 VSS cparasitic c=10f
xw15 CLKO VSS cparasitic c=20f

* LOGIC
* The logic subcircuit has two views, and each whole-macro deck includes the one that it runs.
* The XSPICE gates of cir/logic_gates_view.spice run much faster. The power-down deck takes the
* routed standard cells of cir/logic_cells_view.spice, so that the logic's leakage is simulated.
* The logic runs from VDDL, which the supply switch opens and clamps to VSS in power-down, so
* its leakage leaves the power-down current. Its reset RST outlasts PD until VDDL is up.
xsupply VDD VSS PD VDDL RST logic_supply
xlogic VDDL VSS CLKO RST Q2 Q1 Q0 SEL2 SEL1 SEL0 CHOP RSTI DOUT1 DOUT0 READY logic

.ends darvox
