.subckt darvox VDD VSS INP INN VREFP VREFN VCM CLK PH1 PH1E PH2 PH2E PD DOUT0 DOUT1 READY

* ANALOG BLOCKS
xbias VDD VSS PD VBN VBP VCMI IMON bias
xphases VDD VSS PD CLK PH1 PH1E PH2 PH2E CLKO P1 P1B P1E P1EB P2 P2B P2E P2EB STRB phases
xint1 VDD VSS PD VBN VBP VCMI VCM VREFP VREFN INP INN P1 P1B P1E P1EB P2 P2B P2E P2EB
+ SEL0 SEL1 SEL2 RSTI X1P X1N int1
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
xw12 Q0 VSS cparasitic c=10f ; quantizer to logic
xw13 Q1 VSS cparasitic c=10f
xw14 Q2 VSS cparasitic c=10f
xw15 CLKO VSS cparasitic c=20f

* LOGIC
* From a quantiser code to SEL at VDD/2 the bridges and the logic take 1.12 ns (0.3 ns in,
* 0.72 ns in the logic, half of the 0.2 ns output edge), the routed path from therm to sel at
* the slow library corner with its 5% derate, so the DAC's settling is not flattered.
alogin [CLKO PD Q2 Q1 Q0] [dclk dpd dq2 dq1 dq0] logic_in
alogic [dclk dpd dq2 dq1 dq0] [dsel2 dsel1 dsel0 drsti ddout1 ddout0 dready] darvox_logic
alogout [dsel2 dsel1 dsel0 drsti ddout1 ddout0 dready] [SEL2 SEL1 SEL0 RSTI DOUT1 DOUT0 READY] logic_out

.model logic_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=0.3n fall_delay=0.3n
.model darvox_logic d_cosim simulation="ivlng" delay=0.72n
+ sim_args=["$ROOT/build/rtl/darvox_logic.vvp"]
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1e-15
+ t_rise=0.2n t_fall=0.2n

.ends darvox
