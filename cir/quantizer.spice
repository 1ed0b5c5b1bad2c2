.subckt quantizer_tgate A B G GB VDD VSS
XMN A G B VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; mid-rail reset of 1 pF within PH2 at 1.08 V, -20 C
XMP A GB B VDD sg13_lv_pmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.7u ps=12.7u ; carries most of the current at 0.6 V in the cold
.ends quantizer_tgate

* StrongARM latch behind the preamplifier
.subckt quantizer_comparator VDD VSS STRB INP INN OUTL OUTR
XMT TAIL STRB VSS VSS sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; carries two input devices
XM1 LEFT INP TAIL VSS sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.82p as=1.82p pd=11.4u ps=11.4u ; offset divided by the preamplifier gain
XM2 RIGHT INN TAIL VSS sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.82p as=1.82p pd=11.4u ps=11.4u ; matches XM1
XM5 OUTL OUTR LEFT VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; short latch for regeneration speed
XM6 OUTR OUTL RIGHT VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; matches XM5
XM7 OUTL OUTR VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; short latch for regeneration speed
XM8 OUTR OUTL VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; matches XM7

* reset while STRB is low
XM9 OUTL STRB VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; precharge within the low half
XM10 OUTR STRB VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; matches XM9
XM11 LEFT STRB VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; clears the previous decision from LEFT
XM12 RIGHT STRB VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; matches XM11
.ends quantizer_comparator

* Preamplifier with two pairs, each comparing one side of the summing node with its threshold gate,
* so OUTP - OUTN follows (INP - INN) - (REFP - REFN). At the trip point each pair is at balance
* as it is in PH2, which keeps the stored offset valid at the outer thresholds.
.subckt quantizer_preamp VDD VSS BIAS INP INN REFP REFN OUTP OUTN
XMTA TAILA BIAS VSS VSS sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; same as the bias diode, 10 uA
XMTB TAILB BIAS VSS VSS sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; matches XMTA
XM1 OUTN INP TAILA VSS sg13_lv_nmos w=16u l=0.5u ng=4 ad=3.64p as=3.64p pd=21.8u ps=21.8u ; 8 um2 keeps each device's mismatch near 1.4 mV before the PH2 storage takes it out
XM3 OUTP REFP TAILA VSS sg13_lv_nmos w=16u l=0.5u ng=4 ad=3.64p as=3.64p pd=21.8u ps=21.8u ; on the tail of XM1, so the pair is at balance at every trip point
XM2 OUTP INN TAILB VSS sg13_lv_nmos w=16u l=0.5u ng=4 ad=3.64p as=3.64p pd=21.8u ps=21.8u ; matches XM1
XM4 OUTN REFN TAILB VSS sg13_lv_nmos w=16u l=0.5u ng=4 ad=3.64p as=3.64p pd=21.8u ps=21.8u ; pairs with XM2
XRP VDD OUTP VSS rppd w=0.5u l=67u ; about 35 kohm, 0.35 V drop at balance
XRN VDD OUTN VSS rppd w=0.5u l=67u ; matches XRP
XWP OUTP VSS cparasitic c=5f
XWN OUTN VSS cparasitic c=5f
.ends quantizer_preamp

* NOR SR latch behind inverters, Q high after OUTL falls
* The inverters give both StrongARM outputs the same load whatever the latch holds. PD is a third
* input on the Q side because a latch left at its metastable point draws about 0.1 mA.
.subckt quantizer_latch VDD VSS PD OUTL OUTR Q
XMIL1 SET OUTL VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; small load on the StrongARM
XMIL2 SET OUTL VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; small load on the StrongARM
XMIR1 RESET OUTR VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; matches XMIL1
XMIR2 RESET OUTR VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; matches XMIL2
XMA0 STACKP PD VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; series PMOS stack, twice the NMOS
XMA1 STACKA RESET STACKP VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; series PMOS stack, twice the NMOS
XMA2 Q QB STACKA VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; series PMOS stack, twice the NMOS
XMA3 Q RESET VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; drives the logic input and wire
XMA4 Q QB VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; drives the logic input and wire
XMA5 Q PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; only sets the state in PD
XMB1 STACKB SET VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; mirrors XMA1
XMB2 QB Q STACKB VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; mirrors XMA2
XMB3 QB SET VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; mirrors XMA3
XMB4 QB Q VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; mirrors XMA4
.ends quantizer_latch

.subckt quantizer VDD VSS PD VREFP VREFN VCM INP INN X1P X1N X2P X2N P1 P1B P2 P2B STRB Q0 Q1 Q2

* SUMMING CAPACITORS
* The weights are the capacitor ratios, edge capacitance included. The fill capacitor holds the
* summing node at 0.88 pF a side whatever the weights, so the share of y that reaches the
* comparators, and with it the ladder thresholds, stays the same. Its plate must not be held
* hard at VCM, because the threshold caps copy the summing node's response to the strobe
* kickback, and a fill plate tied to VCM moved the Q0 and Q2 trip points towards zero by more
* than 0.1 FS of y.
XCUP SUMP UP cap_cmim w=12.91u l=12.91u ; 0.252 pF, weight 1 on u
XCUN SUMN UN cap_cmim w=12.91u l=12.91u ; 0.252 pF
XCFP SUMP FIRSTP cap_cmim w=13.545u l=13.545u ; 0.277 pF, weight 1.1 on x1
XCFN SUMN FIRSTN cap_cmim w=13.545u l=13.545u ; 0.277 pF
XCSP SUMP SECONDP cap_cmim w=9.99u l=9.99u ; 0.151 pF, weight 0.6 on x2
XCSN SUMN SECONDN cap_cmim w=9.99u l=9.99u ; 0.151 pF
XCDP SUMP FILLP cap_cmim w=11.52u l=11.52u ; 0.201 pF fill, on VCM through a resistor
XCDN SUMN FILLN cap_cmim w=11.52u l=11.52u ; 0.201 pF fill

* signal plates follow u, x1 and x2 in PH1
XSUP INP UP P1 P1B VDD VSS quantizer_tgate
XSUN INN UN P1 P1B VDD VSS quantizer_tgate
XSFP X1P FIRSTP P1 P1B VDD VSS quantizer_tgate
XSFN X1N FIRSTN P1 P1B VDD VSS quantizer_tgate
XSSP X2P SECONDP P1 P1B VDD VSS quantizer_tgate
XSSN X2N SECONDN P1 P1B VDD VSS quantizer_tgate

* both plates of every cap at VCM in PH2
XRUP VCM UP P2 P2B VDD VSS quantizer_tgate
XRUN VCM UN P2 P2B VDD VSS quantizer_tgate
XRFP VCM FIRSTP P2 P2B VDD VSS quantizer_tgate
XRFN VCM FIRSTN P2 P2B VDD VSS quantizer_tgate
XRSP VCM SECONDP P2 P2B VDD VSS quantizer_tgate
XRSN VCM SECONDN P2 P2B VDD VSS quantizer_tgate
XRMP VCM SUMP P2 P2B VDD VSS quantizer_tgate
XRMN VCM SUMN P2 P2B VDD VSS quantizer_tgate

* fill plates on VCM
* A resistor holds the fill plate through the strobe as a switched plate is held, because it
* settles in about 4 ns, and it keeps the plate at VCM in power-down. The plate on two
* transmission gates floated in power-down, and the loop and power-down runs stopped on a time
* step too small at the PD release.
XRDP FILLP VCM VSS rppd w=0.5u l=38.5u ; about 20 kohm
XRDN FILLN VCM VSS rppd w=0.5u l=38.5u ; matched to XRDP

XWSP SUMP VSS cparasitic c=25f ; wire to three comparators
XWSN SUMN VSS cparasitic c=25f
XWUP UP VSS cparasitic c=10f
XWUN UN VSS cparasitic c=10f
XWFP FIRSTP VSS cparasitic c=10f
XWFN FIRSTN VSS cparasitic c=10f
XWBP SECONDP VSS cparasitic c=10f
XWBN SECONDN VSS cparasitic c=10f
XWDP FILLP VSS cparasitic c=10f
XWDN FILLN VSS cparasitic c=10f

* THRESHOLD LADDER
* TAPH - TAPL is 0.4 V times 0.25 pF / 0.875 pF. The threshold caps below scale it by the same
* parasitic ratio as the summing node.
XMLP VREFP PD LADDERTOP VDD sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 100 ohm against 24k, opens the ladder in PD
XRT LADDERTOP TAPH VSS rppd w=1u l=94.33u ; about 24.5k, 10 uA through the ladder
XRM1 TAPH TAPM VSS rppd w=1u l=21.05u ; about 5.5k, outer trip points back in place with the split-tail preamplifiers
XRM2 TAPM TAPL VSS rppd w=1u l=21.05u ; matches XRM1
XRB TAPL LADDERBOTTOM VSS rppd w=1u l=94.33u ; matches XRT
XMLN LADDERBOTTOM PDB VREFN VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 100 ohm at 0.3 V, mirrors XMLP
XCTH TAPH VSS cap_cmim w=11.55u l=11.55u ; 0.2 pF holds the tap while the threshold caps share charge
XCTM TAPM VSS cap_cmim w=11.55u l=11.55u ; 0.2 pF, as XCTH
XCTL TAPL VSS cap_cmim w=11.55u l=11.55u ; 0.2 pF, as XCTH
XMI1 PDB PD VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; minimum inverter
XMI2 PDB PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; minimum inverter

* THRESHOLD CAPS
* Every reference gate sits on a replica of a third of the summing node, switched like it, so
* both input pairs take the same strobe kickback. The strobe drags the floating summing node down
* by about 0.25 V before the plate switches can respond, and stiff reference gates then decided alone.
XCHP0 THP0 PLP0 cap_cmim w=13.94u l=13.94u ; 0.292 pF, a third of the summing caps
XCHN0 THN0 PLN0 cap_cmim w=13.94u l=13.94u ; 0.292 pF
XCHP1 THP1 PLP1 cap_cmim w=13.94u l=13.94u ; 0.292 pF
XCHN1 THN1 PLN1 cap_cmim w=13.94u l=13.94u ; 0.292 pF
XCHP2 THP2 PLP2 cap_cmim w=13.94u l=13.94u ; 0.292 pF
XCHN2 THN2 PLN2 cap_cmim w=13.94u l=13.94u ; 0.292 pF
XTSP0 TAPL PLP0 P1 P1B VDD VSS quantizer_tgate
XTSN0 TAPH PLN0 P1 P1B VDD VSS quantizer_tgate
XTSP1 TAPM PLP1 P1 P1B VDD VSS quantizer_tgate
XTSN1 TAPM PLN1 P1 P1B VDD VSS quantizer_tgate
XTSP2 TAPH PLP2 P1 P1B VDD VSS quantizer_tgate
XTSN2 TAPL PLN2 P1 P1B VDD VSS quantizer_tgate
XTRP0 VCM PLP0 P2 P2B VDD VSS quantizer_tgate
XTRN0 VCM PLN0 P2 P2B VDD VSS quantizer_tgate
XTRP1 VCM PLP1 P2 P2B VDD VSS quantizer_tgate
XTRN1 VCM PLN1 P2 P2B VDD VSS quantizer_tgate
XTRP2 VCM PLP2 P2 P2B VDD VSS quantizer_tgate
XTRN2 VCM PLN2 P2 P2B VDD VSS quantizer_tgate
XTGP0 VCM THP0 P2 P2B VDD VSS quantizer_tgate
XTGN0 VCM THN0 P2 P2B VDD VSS quantizer_tgate
XTGP1 VCM THP1 P2 P2B VDD VSS quantizer_tgate
XTGN1 VCM THN1 P2 P2B VDD VSS quantizer_tgate
XTGP2 VCM THP2 P2 P2B VDD VSS quantizer_tgate
XTGN2 VCM THN2 P2 P2B VDD VSS quantizer_tgate
XWTP0 THP0 VSS cparasitic c=8f
XWTN0 THN0 VSS cparasitic c=8f
XWTP1 THP1 VSS cparasitic c=8f
XWTN1 THN1 VSS cparasitic c=8f
XWTP2 THP2 VSS cparasitic c=8f
XWTN2 THN2 VSS cparasitic c=8f

* PREAMPLIFIER BIAS
XMBS BIASTOP PD VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; opens the bias branch in PD
XRBIAS BIASTOP BIAS VSS rppd w=0.5u l=144u ; about 75 kohm, 10 uA
XMBD BIAS BIAS VSS VSS sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; long for mirror accuracy
XMBO BIAS PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; holds the tails off in PD

* PREAMPLIFIERS
XA0 VDD VSS BIAS SUMP SUMN THP0 THN0 AOP0 AON0 quantizer_preamp
XA1 VDD VSS BIAS SUMP SUMN THP1 THN1 AOP1 AON1 quantizer_preamp
XA2 VDD VSS BIAS SUMP SUMN THP2 THN2 AOP2 AON2 quantizer_preamp

* OUTPUT OFFSET STORAGE
XCCP0 LP0 AOP0 cap_cmim w=10u l=10u ; 0.15 pF, ten times the latch input
XCCN0 LN0 AON0 cap_cmim w=10u l=10u ; matches XCCP0
XCCP1 LP1 AOP1 cap_cmim w=10u l=10u ; as XCCP0
XCCN1 LN1 AON1 cap_cmim w=10u l=10u ; as XCCP0
XCCP2 LP2 AOP2 cap_cmim w=10u l=10u ; as XCCP0
XCCN2 LN2 AON2 cap_cmim w=10u l=10u ; as XCCP0
XZP0 VCM LP0 P2 P2B VDD VSS quantizer_tgate
XZN0 VCM LN0 P2 P2B VDD VSS quantizer_tgate
XZP1 VCM LP1 P2 P2B VDD VSS quantizer_tgate
XZN1 VCM LN1 P2 P2B VDD VSS quantizer_tgate
XZP2 VCM LP2 P2 P2B VDD VSS quantizer_tgate
XZN2 VCM LN2 P2 P2B VDD VSS quantizer_tgate
XWLP0 LP0 VSS cparasitic c=5f
XWLN0 LN0 VSS cparasitic c=5f
XWLP1 LP1 VSS cparasitic c=5f
XWLN1 LN1 VSS cparasitic c=5f
XWLP2 LP2 VSS cparasitic c=5f
XWLN2 LN2 VSS cparasitic c=5f

* COMPARATORS
* The comparators rely on STRB held low in PD, which keeps every tail off.
XK0 VDD VSS STRB LP0 LN0 OUTL0 OUTR0 quantizer_comparator
XK1 VDD VSS STRB LP1 LN1 OUTL1 OUTR1 quantizer_comparator
XK2 VDD VSS STRB LP2 LN2 OUTL2 OUTR2 quantizer_comparator
XL0 VDD VSS PD OUTL0 OUTR0 Q0 quantizer_latch
XL1 VDD VSS PD OUTL1 OUTR1 Q1 quantizer_latch
XL2 VDD VSS PD OUTL2 OUTR2 Q2 quantizer_latch

.ends quantizer
