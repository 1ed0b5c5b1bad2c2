.subckt logic_supply VDD VSS PD VDDL RST

* SUPPLY SWITCH
XMH VDDL PD VDD VDD sg13_lv_pmos w=40u l=0.5u ng=8 ad=7.6p as=13.6p pd=47.6u ps=93.6u ; about 200 ohm on at slow, a few nA off at fast and 85 C
XMCL VDDL PD VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; holds the logic supply at VSS in power-down
XCD VDDL VSS cap_cmim w=36.5u l=36.5u ; 2 pF keeps the logic supply within about 60 mV through a clock edge

* SUPPLY-GOOD DETECTOR
* LOW is high while VDDL is under the inverter's threshold (0.60 V at ss and -20 C, 0.99 V at
* ff and 85 C), so RST falls only once VDDL is back, however short the PD pulse.
XMPD LOW VDDL VDD VDD sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; strong against the long XMND, which puts the threshold at half VDD or above
XMND LOW VDDL VSS VSS sg13_lv_nmos w=0.3u l=4u ad=0.1p as=0.1p pd=1.28u ps=1.28u ; weak, to set the threshold high

* RESET
* RST is the OR of PD and LOW, on VDD.
XMN1 RSTB PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; PD input of the NOR, small
XMN2 RSTB LOW VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; LOW input of the NOR, as XMN1
XMP1 NORM PD VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; series PMOS at twice the NMOS width to offset the stack
XMP2 RSTB LOW NORM VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; as XMP1
XMN3 RST RSTB VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; drives the reset tree of the logic
XMP3 RST RSTB VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; twice XMN3 for the weaker PMOS
XCWR RST VSS cparasitic c=20f ; to the logic block

.ends logic_supply
