.subckt ota1_core VDD VSS PD VBN VBP INP INN OUTP OUTN CMC CHOP

* POWER-DOWN INVERTER
XMPDP PDB PD VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; drives one clamp gate
XMPDN PDB PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u ; drives one clamp gate

* CHOPPER DRIVE
* CK lags CKB by one inverter, so both switch sets are on for some 50 ps when CHOP falls. int1
* flips CHOP only with the virtual ground settled, and a non-overlapping drive tried in its place
* moved no figure.
XMKIP CKB CHOP VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u ; the logic's output buffer sees one small gate
XMKIN CKB CHOP VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMKOP CK CKB VDD VDD sg13_lv_pmos w=8u l=0.13u ad=2.32p as=2.32p pd=16.58u ps=16.58u ; CK lags CKB by one stage, about 50 ps
XMKON CK CKB VSS VSS sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u

* INPUT CHOPPER
* CHOP low takes INP to XM1, CHOP high takes it to XM2. The pair's gates sit at VCMI, where an
* NMOS has its full overdrive.
XMA1 INP CKB G1 VSS sg13_lv_nmos w=32u l=0.13u ng=4 ad=9.28p as=9.28p pd=64.58u ps=64.58u ; about 100 ohm at slow, a tenth of the pair's noise resistance
XMA2 INN CKB G2 VSS sg13_lv_nmos w=32u l=0.13u ng=4 ad=9.28p as=9.28p pd=64.58u ps=64.58u ; matched to XMA1
XMA3 INP CK G2 VSS sg13_lv_nmos w=32u l=0.13u ng=4 ad=9.28p as=9.28p pd=64.58u ps=64.58u ; matched to XMA1
XMA4 INN CK G1 VSS sg13_lv_nmos w=32u l=0.13u ng=4 ad=9.28p as=9.28p pd=64.58u ps=64.58u ; matched to XMA1

* FIRST STAGE
XMT TAIL VBP VDD VDD sg13_lv_pmos w=48u l=1u ng=12 ad=14.4p as=14.4p pd=98u ps=98u ; twelve VBP units, 118 uA at tt, sets the slew into Cc
XM1 D1 G1 TAIL TAIL sg13_lv_pmos w=128u l=0.5u ng=16 ad=38p as=38p pd=258u ps=258u ; short and wide for gm/Id near 18, flicker and offset are chopped
XM2 D2 G2 TAIL TAIL sg13_lv_pmos w=128u l=0.5u ng=16 ad=38p as=38p pd=258u ps=258u ; matched to XM1
XM3 D1 MID VSS VSS sg13_lv_nmos w=12u l=2u ng=3 ad=3.6p as=3.6p pd=25u ps=25u ; wide enough to keep the pair out of triode at fast
XM4 D2 MID VSS VSS sg13_lv_nmos w=12u l=2u ng=3 ad=3.6p as=3.6p pd=25u ps=25u ; matched to XM3


* OUTPUT CHOPPER
* The first-stage outputs sit near 0.48 V at slow, where only a wide NMOS conducts. Everything
* but the pair and load drains sits behind it, so its resistance sees little capacitance and
* adds to the zero resistor.
XMB1 D1 CKB E1 VSS sg13_lv_nmos w=32u l=0.13u ng=4 ad=9.28p as=9.28p pd=64.58u ps=64.58u ; about 1 kohm at slow, in series with the zero resistor
XMB2 D2 CKB E2 VSS sg13_lv_nmos w=32u l=0.13u ng=4 ad=9.28p as=9.28p pd=64.58u ps=64.58u ; matched to XMB1
XMB3 D1 CK E2 VSS sg13_lv_nmos w=32u l=0.13u ng=4 ad=9.28p as=9.28p pd=64.58u ps=64.58u ; matched to XMB1
XMB4 D2 CK E1 VSS sg13_lv_nmos w=32u l=0.13u ng=4 ad=9.28p as=9.28p pd=64.58u ps=64.58u ; matched to XMB1

* The load gates take the mid-point of the second-stage gates, which is the mid-point of the
* first-stage outputs in either chopper state, so the loads are diodes for the common mode and
* current sources for the difference.
XR1 E1 MID VSS rppd w=0.5u l=770u ; about 400 kohm, well above the stage output resistance
XR2 E2 MID VSS rppd w=0.5u l=770u ; matched to XR1
XCR1 E1 MID cap_cmim w=13u l=13u ; 0.25 pF keeps the loads diodes for fast common-mode changes
XCR2 E2 MID cap_cmim w=13u l=13u ; matched to XCR1

* SECOND STAGE
XM5 OUTP E1 VSS VSS sg13_lv_nmos w=48u l=2u ng=12 ad=13.9p as=13.9p pd=96.6u ps=96.6u ; four loads, 236 uA, same length so the ratio holds over corners
XM6 OUTN E2 VSS VSS sg13_lv_nmos w=48u l=2u ng=12 ad=13.9p as=13.9p pd=96.6u ps=96.6u ; matched to XM5
XM7 OUTP CMC VDD VDD sg13_lv_pmos w=96u l=1u ng=24 ad=28.8p as=28.8p pd=194u ps=194u ; 24 VBP units, so CMC settles near VBP
XM8 OUTN CMC VDD VDD sg13_lv_pmos w=96u l=1u ng=24 ad=28.8p as=28.8p pd=194u ps=194u ; matched to XM7

* MILLER COMPENSATION
XRZP E1 ZP VSS rppd w=1u l=5u ; about 1.3 kohm, which with the output chopper in series puts the zero near the second pole
XRZN E2 ZN VSS rppd w=1u l=5u ; matched to XRZP
XCCP0 ZP OUTP cap_cmim w=23.09u l=23.09u ; three 0.8 pF units make 2.4 pF, as large as the slew into it allows, for the thermal noise
XCCP1 ZP OUTP cap_cmim w=23.09u l=23.09u ; matched to XCCP0
XCCP2 ZP OUTP cap_cmim w=23.09u l=23.09u ; matched to XCCP0
XCCN0 ZN OUTN cap_cmim w=23.09u l=23.09u ; matched to XCCP0
XCCN1 ZN OUTN cap_cmim w=23.09u l=23.09u ; matched to XCCP0
XCCN2 ZN OUTN cap_cmim w=23.09u l=23.09u ; matched to XCCP0

* POWER-DOWN CLAMPS
XMCC CMC PDB VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; pulls the CMC line and its caps to VDD quickly
XMC1 E1 PD VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; holds the second stage off
XMC2 E2 PD VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; as XMC1

.ends ota1_core

.subckt ota1 VDD VSS PD VBN VBP INP INN OUTP OUTN CMC CHOP
XCORE VDD VSS PD VBN VBP INP INN OUTP OUTN CMC CHOP ota1_core

* PLATE AND WIRE LOADS
* The drawn OTA is part of the drawn int1, whose extraction carries these loads.
XCPCP OUTP VSS cparasitic c=165f ; bottom plates of XCCP0 to XCCP2
XCPCN OUTN VSS cparasitic c=165f ; matched to XCPCP
XCWP OUTP VSS cparasitic c=20f ; output wiring
XCWN OUTN VSS cparasitic c=20f ; matched to XCWP
XCWC CMC VSS cparasitic c=10f ; CMC wiring
.ends ota1
