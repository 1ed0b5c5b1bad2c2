.subckt logic_supply VDD VSS PD VDDL RST

* SUPPLY SWITCH
XMH VDDL PD VDD VDD sg13_lv_pmos w=40u l=0.5u ng=8 ad=7.6p as=13.6p pd=47.6u ps=93.6u ; about 200 ohm on at slow, a few nA off at fast and 85 C
XMCL VDDL PD VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; holds the logic supply at VSS in power-down
XCD VDDL VSS cap_cmim w=36.5u l=36.5u ; 2 pF keeps the logic supply within about 60 mV through a clock edge

* RESET STRETCH
* RST rises with PD at once and falls 12 to 19 ns after PD, so the flip-flops leave reset only
* once the logic supply is back (within 3 ns of PD falling). A PD pulse must last 25 ns, because
* the delay capacitor charges only through its resistor.
XRD PD PDD VSS rppd w=0.5u l=96u ; 50 kohm
XCDL PDD VSS cap_cmim w=16.33u l=16.33u ; 0.4 pF, 20 ns with the resistor
XMN1 RSTB PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; NOR of PD and its delayed copy
XMN2 RSTB PDD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMP1 NORM PD VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMP2 RSTB PDD NORM VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMN3 RST RSTB VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; drives the reset tree of the logic
XMP3 RST RSTB VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XCWR RST VSS cparasitic c=20f ; to the logic block

.ends logic_supply
