.subckt ota1_core VDD VSS PD VBN VBP INP INN OUTP OUTN CMC

* POWER-DOWN INVERTER
XMPDP PDB PD VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; drives one clamp gate
XMPDN PDB PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u ; drives one clamp gate

* FIRST STAGE
XMT TAIL VBP VDD VDD sg13_lv_pmos w=40u l=1u ng=10 ad=12p as=12p pd=82u ps=82u ; ten VBP units, 100 uA
XM1 D1 INP TAIL TAIL sg13_lv_pmos w=64u l=1u ng=8 ad=19p as=19p pd=130u ps=130u ; 64 um2 for 0.3 mV sigma per device, gm/Id near 12
XM2 D2 INN TAIL TAIL sg13_lv_pmos w=64u l=1u ng=8 ad=19p as=19p pd=130u ps=130u ; matched to XM1
XM3 D1 MID VSS VSS sg13_lv_nmos w=8u l=2u ng=2 ad=2.4p as=2.4p pd=17u ps=17u ; long load for matching, low gm against the pair
XM4 D2 MID VSS VSS sg13_lv_nmos w=8u l=2u ng=2 ad=2.4p as=2.4p pd=17u ps=17u ; matched to XM3

* The load gates take the mid-point of the first-stage outputs, so the loads are diodes
* for the common mode and current sources for the difference.
XR1 D1 MID VSS rppd w=0.5u l=770u ; about 400 kohm, well above the stage output resistance
XR2 D2 MID VSS rppd w=0.5u l=770u ; matched to XR1
XCR1 D1 MID cap_cmim w=13u l=13u ; 0.25 pF keeps the loads diodes for fast common-mode changes
XCR2 D2 MID cap_cmim w=13u l=13u ; matched to XCR1

* SECOND STAGE
XM5 OUTP D1 VSS VSS sg13_lv_nmos w=40u l=2u ng=8 ad=11.6p as=11.6p pd=80.6u ps=80.6u ; five loads, 250 uA, same length so the ratio holds over corners
XM6 OUTN D2 VSS VSS sg13_lv_nmos w=40u l=2u ng=8 ad=11.6p as=11.6p pd=80.6u ps=80.6u ; matched to XM5
XM7 OUTP CMC VDD VDD sg13_lv_pmos w=100u l=1u ng=25 ad=30p as=30p pd=202u ps=202u ; 25 VBP units, so CMC settles near VBP
XM8 OUTN CMC VDD VDD sg13_lv_pmos w=100u l=1u ng=25 ad=30p as=30p pd=202u ps=202u ; matched to XM7

* MILLER COMPENSATION
XRZP D1 ZP VSS rppd w=1u l=7.6u ; about 2 kohm, puts the zero just above the second pole
XRZN D2 ZN VSS rppd w=1u l=7.6u ; matched to XRZP
XCCP0 ZP OUTP cap_cmim w=23.09u l=23.09u ; two 0.8 pF units make 1.6 pF, which sets the GBW near 60 MHz
XCCP1 ZP OUTP cap_cmim w=23.09u l=23.09u ; matched to XCCP0
XCCN0 ZN OUTN cap_cmim w=23.09u l=23.09u ; matched to XCCP0
XCCN1 ZN OUTN cap_cmim w=23.09u l=23.09u ; matched to XCCP0

* POWER-DOWN CLAMPS
XMCC CMC PDB VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; pulls the CMC line and its caps to VDD quickly
XMC1 D1 PD VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; holds the second stage off
XMC2 D2 PD VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; as XMC1

.ends ota1_core

.subckt ota1 VDD VSS PD VBN VBP INP INN OUTP OUTN CMC
XCORE VDD VSS PD VBN VBP INP INN OUTP OUTN CMC ota1_core

* PLATE AND WIRE LOADS
* The drawn OTA is part of the drawn int1, whose extraction carries these loads.
XCPCP OUTP VSS cparasitic c=110f ; bottom plates of XCCP0 and XCCP1
XCPCN OUTN VSS cparasitic c=110f ; matched to XCPCP
XCWP OUTP VSS cparasitic c=20f ; output wiring
XCWN OUTN VSS cparasitic c=20f ; matched to XCWP
XCWC CMC VSS cparasitic c=10f ; CMC wiring
.ends ota1
