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
xlogic VDDL VSS CLKO RST Q2 Q1 Q0 SEL2 SEL1 SEL0 CHOP RSTI DOUT1L DOUT0L READYL logic

* OUTPUT GATES
* READY and DOUT leave the macro through gates on VDD that the reset holds low, because the
* logic's own buffers float with VDDL clamped. Each is a NAND with RST inverted, then an
* inverter.
XMRN RSTN RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; small, RST only gates the output NANDs
XMRP RSTN RST VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; matches XMRN
XMAN1 READYB READYL READYS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; series NMOS at twice the PMOS width to offset the stack
XMAN2 READYS RSTN VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; off while RST is high, so a floating READYL draws no current
XMAP1 READYB READYL VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; small, the NAND PMOS on READYL
XMAP2 READYB RSTN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; holds READYB high in power-down
XMON READY READYB VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; holds READY at VSS against 1 nA (3.8 uV at fast in the pd bench), adds about 0.1 ns
XMOP READY READYB VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; as XMON
XMBN1 DOUT1B DOUT1L DOUT1S VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; as XMAN1
XMBN2 DOUT1S RSTN VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; as XMAN2
XMBP1 DOUT1B DOUT1L VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; as XMAP1
XMBP2 DOUT1B RSTN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; as XMAP2
XMCN DOUT1 DOUT1B VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; as XMON
XMCP DOUT1 DOUT1B VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; as XMOP
XMDN1 DOUT0B DOUT0L DOUT0S VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; as XMAN1
XMDN2 DOUT0S RSTN VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; as XMAN2
XMDP1 DOUT0B DOUT0L VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; as XMAP1
XMDP2 DOUT0B RSTN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; as XMAP2
XMEN DOUT0 DOUT0B VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; as XMON
XMEP DOUT0 DOUT0B VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; as XMOP

.ends darvox
