.subckt int1 VDD VSS PD VBN VBP VCMI VCM VREFP VREFN INP INN P1 P1B P1E P1EB P2 P2B P2E P2EB
+ SEL0 SEL1 SEL2 CHOP RSTI X1P X1N

* AMPLIFIER AND INTEGRATING CAPACITORS
XOTA VDD VSS PD VBN VBP AIP AIN X1P X1N CMC CHOPR ota1_core
* Ci1 = 4.5 pF = Cs, so k1 = 1. Every array capacitor is a 0.75 pF unit, the largest square
* that the drawn MIM cell takes, so the layout and this netlist hold the same units.
XCIP0 AIN X1P cap_cmim w=22.36u l=22.36u ; one of six 0.75 pF units
XCIP1 AIN X1P cap_cmim w=22.36u l=22.36u ; matched to XCIP0
XCIP2 AIN X1P cap_cmim w=22.36u l=22.36u ; matched to XCIP0
XCIP3 AIN X1P cap_cmim w=22.36u l=22.36u ; matched to XCIP0
XCIP4 AIN X1P cap_cmim w=22.36u l=22.36u ; matched to XCIP0
XCIP5 AIN X1P cap_cmim w=22.36u l=22.36u ; matched to XCIP0
XCIN0 AIP X1N cap_cmim w=22.36u l=22.36u ; matched to XCIP0
XCIN1 AIP X1N cap_cmim w=22.36u l=22.36u ; matched to XCIP0
XCIN2 AIP X1N cap_cmim w=22.36u l=22.36u ; matched to XCIP0
XCIN3 AIP X1N cap_cmim w=22.36u l=22.36u ; matched to XCIP0
XCIN4 AIP X1N cap_cmim w=22.36u l=22.36u ; matched to XCIP0
XCIN5 AIP X1N cap_cmim w=22.36u l=22.36u ; matched to XCIP0

* SAMPLING AND DAC CAPACITORS
* The P-side units charge the inverting input, so a rising INP raises X1P.
XCUP0A TP BP0 cap_cmim w=22.36u l=22.36u ; Cu = 1.5 pF in two 0.75 pF units, three Cu make Cs = 4.5 pF
XCUP0B TP BP0 cap_cmim w=22.36u l=22.36u ; matched to XCUP0A
XCUP1A TP BP1 cap_cmim w=22.36u l=22.36u ; matched to XCUP0A
XCUP1B TP BP1 cap_cmim w=22.36u l=22.36u ; matched to XCUP0A
XCUP2A TP BP2 cap_cmim w=22.36u l=22.36u ; matched to XCUP0A
XCUP2B TP BP2 cap_cmim w=22.36u l=22.36u ; matched to XCUP0A
XCUN0A TN BN0 cap_cmim w=22.36u l=22.36u ; matched to XCUP0A
XCUN0B TN BN0 cap_cmim w=22.36u l=22.36u ; matched to XCUP0A
XCUN1A TN BN1 cap_cmim w=22.36u l=22.36u ; matched to XCUP0A
XCUN1B TN BN1 cap_cmim w=22.36u l=22.36u ; matched to XCUP0A
XCUN2A TN BN2 cap_cmim w=22.36u l=22.36u ; matched to XCUP0A
XCUN2B TN BN2 cap_cmim w=22.36u l=22.36u ; matched to XCUP0A

* TOP-PLATE SWITCHES
* All four are 10 um NMOS because the top plates sit near VCMI, where an NMOS has full overdrive.
XMTSP TP P1E VCMI VSS sg13_lv_nmos w=10u l=0.13u ad=2.9p as=2.9p pd=20.58u ps=20.58u ; about 150 ohm, small next to the input switches
XMTSN TN P1E VCMI VSS sg13_lv_nmos w=10u l=0.13u ad=2.9p as=2.9p pd=20.58u ps=20.58u ; matched to XMTSP
XMTIP TP P2E AIN VSS sg13_lv_nmos w=10u l=0.13u ad=2.9p as=2.9p pd=20.58u ps=20.58u ; in series with Cs inside the loop, its pole is far above the loop bandwidth
XMTIN TN P2E AIP VSS sg13_lv_nmos w=10u l=0.13u ad=2.9p as=2.9p pd=20.58u ps=20.58u ; matched to XMTIP

* BOOTSTRAPPED INPUT SWITCHES
* Each side has one boot capacitor driving the gates of its three unit switches. The helper
* devices only move small gate nodes, so they are near minimum size.
XMISP0 BP0 BGP INP VSS sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u ; one a unit, about 300 ohm at slow with the gate boosted by VDD
XMISP1 BP1 BGP INP VSS sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u ; matched to XMISP0
XMISP2 BP2 BGP INP VSS sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u ; matched to XMISP0
XCBP BHP BLP cap_cmim w=23.09u l=23.09u ; 0.8 pF, six times the drawn gate line with its wiring (about 130 fF), so the boost keeps about 86% of VDD
XMBCP BHP BGP VDD BHP sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u ; recharges the boot cap in PH2, n-well on the boosted plate
XMBDP BLP P1B VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u ; pulls the boot capacitor low plate to VSS while it recharges
XMBTP BGP BQP BHP BHP sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u ; drives the three switch gates up within about 1 ns
XMBIP BLP BGP INP VSS sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u ; puts INP on the low plate while the gate is boosted, twice the helpers
XMBSP BQP P1 BLP VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; minimum helper, only moves the small BQP node
XMBFP BQP BGP BLP VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; minimum helper, keeps BQP at the low plate while boosted
XMBOP BQP P1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; minimum helper, turns the boost PMOS off in PH2
XMBKP BGP VDD BKP VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u ; limits the drain voltage of the pull-down while the gate is boosted
XMBRP BKP P1B VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u ; discharges the switch gates at the end of PH1

XMISN0 BN0 BGN INN VSS sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u ; matched to XMISP0
XMISN1 BN1 BGN INN VSS sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u ; matched to XMISP0
XMISN2 BN2 BGN INN VSS sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u ; matched to XMISP0
XCBN BHN BLN cap_cmim w=23.09u l=23.09u ; matched to XCBP
XMBCN BHN BGN VDD BHN sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u ; matched to XMBCP
XMBDN BLN P1B VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u ; matched to XMBDP
XMBTN BGN BQN BHN BHN sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u ; matched to XMBTP
XMBIN BLN BGN INN VSS sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u ; matched to XMBIP
XMBSN BQN P1 BLN VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; matched to XMBSP
XMBFN BQN BGN BLN VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; matched to XMBFP
XMBON BQN P1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; matched to XMBOP
XMBKN BGN VDD BKN VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u ; matched to XMBKP
XMBRN BKN P1B VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u ; matched to XMBRP

* REFERENCE SWITCHES
* 10 um PMOS to VREFP and 6 um NMOS to VREFN give about 100 ohm each on every unit.
XMRHP0 BP0 HP0 VREFP VDD sg13_lv_pmos w=10u l=0.13u ad=2.9p as=2.9p pd=20.58u ps=20.58u ; PMOS because VREFP is too close to VDD for an NMOS at slow
XMRLP0 BP0 LP0 VREFN VSS sg13_lv_nmos w=6u l=0.13u ad=1.74p as=1.74p pd=12.58u ps=12.58u ; matches the PMOS resistance at about 100 ohm
XMRHN0 BN0 HN0 VREFP VDD sg13_lv_pmos w=10u l=0.13u ad=2.9p as=2.9p pd=20.58u ps=20.58u ; matched to XMRHP0
XMRLN0 BN0 LN0 VREFN VSS sg13_lv_nmos w=6u l=0.13u ad=1.74p as=1.74p pd=12.58u ps=12.58u ; matched to XMRLP0
XMRHP1 BP1 HP1 VREFP VDD sg13_lv_pmos w=10u l=0.13u ad=2.9p as=2.9p pd=20.58u ps=20.58u ; matched to XMRHP0
XMRLP1 BP1 LP1 VREFN VSS sg13_lv_nmos w=6u l=0.13u ad=1.74p as=1.74p pd=12.58u ps=12.58u ; matched to XMRLP0
XMRHN1 BN1 HN1 VREFP VDD sg13_lv_pmos w=10u l=0.13u ad=2.9p as=2.9p pd=20.58u ps=20.58u ; matched to XMRHP0
XMRLN1 BN1 LN1 VREFN VSS sg13_lv_nmos w=6u l=0.13u ad=1.74p as=1.74p pd=12.58u ps=12.58u ; matched to XMRLP0
XMRHP2 BP2 HP2 VREFP VDD sg13_lv_pmos w=10u l=0.13u ad=2.9p as=2.9p pd=20.58u ps=20.58u ; matched to XMRHP0
XMRLP2 BP2 LP2 VREFN VSS sg13_lv_nmos w=6u l=0.13u ad=1.74p as=1.74p pd=12.58u ps=12.58u ; matched to XMRLP0
XMRHN2 BN2 HN2 VREFP VDD sg13_lv_pmos w=10u l=0.13u ad=2.9p as=2.9p pd=20.58u ps=20.58u ; matched to XMRHP0
XMRLN2 BN2 LN2 VREFN VSS sg13_lv_nmos w=6u l=0.13u ad=1.74p as=1.74p pd=12.58u ps=12.58u ; matched to XMRLP0

* DAC GATING
* Unit i sends its P side to VREFP when SELi is high, and the N side the other way round.
* The gates are near minimum size and switch the reference switch gates within about 0.5 ns.
XMSIP0 SB0 SEL0 VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u ; minimum-size DAC gate
XMSIN0 SB0 SEL0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; minimum-size DAC gate
XMHAP0 HP0 P2 VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u ; minimum-size DAC gate
XMHBP0 HP0 SEL0 VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u ; minimum-size DAC gate
XMHCP0 HP0 P2 HMP0 VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u ; minimum-size DAC gate
XMHDP0 HMP0 SEL0 VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u ; minimum-size DAC gate
XMLAP0 LMP0 P2B VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u ; minimum-size DAC gate
XMLBP0 LP0 SEL0 LMP0 VDD sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u ; minimum-size DAC gate
XMLCP0 LP0 P2B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; minimum-size DAC gate
XMLDP0 LP0 SEL0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; minimum-size DAC gate
XMHAN0 HN0 P2 VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u ; matched to XMHAP0
XMHBN0 HN0 SB0 VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u ; matched to XMHBP0
XMHCN0 HN0 P2 HMN0 VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u ; matched to XMHCP0
XMHDN0 HMN0 SB0 VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u ; matched to XMHDP0
XMLAN0 LMN0 P2B VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u ; matched to XMLAP0
XMLBN0 LN0 SB0 LMN0 VDD sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u ; matched to XMLBP0
XMLCN0 LN0 P2B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; matched to XMLCP0
XMLDN0 LN0 SB0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; matched to XMLDP0

XMSIP1 SB1 SEL1 VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u ; matched to XMSIP0
XMSIN1 SB1 SEL1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; minimum-size DAC gate
XMHAP1 HP1 P2 VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u ; matched to XMHAP0
XMHBP1 HP1 SEL1 VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u ; matched to XMHBP0
XMHCP1 HP1 P2 HMP1 VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u ; matched to XMHCP0
XMHDP1 HMP1 SEL1 VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u ; matched to XMHDP0
XMLAP1 LMP1 P2B VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u ; matched to XMLAP0
XMLBP1 LP1 SEL1 LMP1 VDD sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u ; matched to XMLBP0
XMLCP1 LP1 P2B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; matched to XMLCP0
XMLDP1 LP1 SEL1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; matched to XMLDP0
XMHAN1 HN1 P2 VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u ; matched to XMHAP0
XMHBN1 HN1 SB1 VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u ; matched to XMHBP0
XMHCN1 HN1 P2 HMN1 VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u ; matched to XMHCP0
XMHDN1 HMN1 SB1 VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u ; matched to XMHDP0
XMLAN1 LMN1 P2B VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u ; matched to XMLAP0
XMLBN1 LN1 SB1 LMN1 VDD sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u ; matched to XMLBP0
XMLCN1 LN1 P2B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; matched to XMLCP0
XMLDN1 LN1 SB1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; matched to XMLDP0

XMSIP2 SB2 SEL2 VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u ; matched to XMSIP0
XMSIN2 SB2 SEL2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; minimum-size DAC gate
XMHAP2 HP2 P2 VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u ; matched to XMHAP0
XMHBP2 HP2 SEL2 VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u ; matched to XMHBP0
XMHCP2 HP2 P2 HMP2 VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u ; matched to XMHCP0
XMHDP2 HMP2 SEL2 VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u ; matched to XMHDP0
XMLAP2 LMP2 P2B VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u ; matched to XMLAP0
XMLBP2 LP2 SEL2 LMP2 VDD sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u ; matched to XMLBP0
XMLCP2 LP2 P2B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; matched to XMLCP0
XMLDP2 LP2 SEL2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; matched to XMLDP0
XMHAN2 HN2 P2 VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u ; matched to XMHAP0
XMHBN2 HN2 SB2 VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u ; matched to XMHBP0
XMHCN2 HN2 P2 HMN2 VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u ; matched to XMHCP0
XMHDN2 HMN2 SB2 VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u ; matched to XMHDP0
XMLAN2 LMN2 P2B VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u ; matched to XMLAP0
XMLBN2 LN2 SB2 LMN2 VDD sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u ; matched to XMLBP0
XMLCN2 LN2 P2B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; matched to XMLCP0
XMLDN2 LN2 SB2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; matched to XMLDP0

* COMMON-MODE FEEDBACK
* Sense capacitors hold X1 minus CMC. The refresh capacitors take VCM minus CMREF in PH2
* and share it with the sense capacitors in PH1, so CMC sits at CMREF when the outputs sit at VCM.
* CMREF is a local copy of VBP. Refreshing from the VBP line itself kept the bias more than 1%
* off for 18 us at slow while the CMFB converged.
XMCRP CMREF CMREF VDD VDD sg13_lv_pmos w=4u l=1u ad=1.2p as=1.2p pd=8.6u ps=8.6u ; one PMOS unit, so CMREF equals VBP
XMCRN CMREF VBN VSS VSS sg13_lv_nmos w=2u l=1u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; one NMOS unit feeds it IU and stops in PD
XCCR CMREF VDD cap_cmim w=25.82u l=25.82u ; 1 pF absorbs the refresh charge of each clock
XCSP CMC X1P cap_cmim w=11.55u l=11.55u ; 0.2 pF keeps the differential load on X1 small
XCSN CMC X1N cap_cmim w=11.55u l=11.55u ; matched to XCSP
XCRP RBP RAP cap_cmim w=16.33u l=16.33u ; 0.4 pF, twice the sense capacitor, so a start-up error falls about threefold each clock
XCRN RBN RAN cap_cmim w=16.33u l=16.33u ; matched to XCRP
* Small transmission gates, since every node here sits near mid-rail and the charge they
* inject lands on CMC.
XMNOAP RAP P1 X1P VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; small CMFB switch, its charge lands on CMC
XMPOAP RAP P1B X1P VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u ; twice the NMOS for mobility
XMNOBP RBP P1 CMC VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; small CMFB switch, its charge lands on CMC
XMPOBP RBP P1B CMC VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u ; twice the NMOS for mobility
XMNVAP RAP P2 VCM VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; small refresh switch to VCM
XMPVAP RAP P2B VCM VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u ; twice the NMOS for mobility
XMNVBP RBP P2 CMREF VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; small refresh switch to CMREF
XMPVBP RBP P2B CMREF VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u ; twice the NMOS for mobility
XMNOAN RAN P1 X1N VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; matched to XMNOAP
XMPOAN RAN P1B X1N VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u ; matched to XMPOAP
XMNOBN RBN P1 CMC VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; matched to XMNOBP
XMPOBN RBN P1B CMC VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u ; matched to XMPOBP
XMNVAN RAN P2 VCM VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; matched to XMNVAP
XMPVAN RAN P2B VCM VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u ; matched to XMPVAP
XMNVBN RBN P2 CMREF VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; matched to XMNVBP
XMPVBN RBN P2B CMREF VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u ; matched to XMPVBP

* CHOPPER RETIMING
* The logic flips CHOP at the start of PH1, while x1 still recovers from the load of int2 and
* the summing capacitors. The pair's gates then carry that transient across to the other side,
* and x1 keeps a loss in proportion to itself. The flip-flop moves the flip to the fall of PH2,
* when the top plates are open and the virtual ground is settled. Its master samples CHOP in
* PH2, its slave follows in PH1, and both hold statically through power-down.
XMTAN CHM P2 CHOP VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; minimum transmission gates and inverters
XMTAP CHM P2B CHOP VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMMIP CHMB CHM VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMMIN CHMB CHM VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMMKP CHMK CHMB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMMKN CHMK CHMB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMTBN CHM P2B CHMK VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMTBP CHM P2 CHMK VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMTCN CHS P2B CHMB VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMTCP CHS P2 CHMB VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMSIP CHOPR CHS VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMSIN CHOPR CHS VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMSKP CHSK CHOPR VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMSKN CHSK CHOPR VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMTDN CHS P2 CHSK VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMTDP CHS P2B CHSK VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u

* DIFFERENTIAL RESET
* The inverter drives the 32 um reset PMOS.
XMRSIP RSTB RSTI VDD VDD sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u ; drives the 32 um reset PMOS
XMRSIN RSTB RSTI VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u ; drives the 32 um reset PMOS
* The output short must be well below the OTA output resistance, or the OTA gain multiplies
* Ci1 at the shorted inputs and the reset does not hold against the DAC charge.
XMRON X1P RSTI X1N VSS sg13_lv_nmos w=16u l=0.13u ad=4.64p as=4.64p pd=32.58u ps=32.58u ; both halves are weak at mid-rail at slow, so the gate is wide
XMROP X1P RSTB X1N VDD sg13_lv_pmos w=32u l=0.13u ad=9.28p as=9.28p pd=64.58u ps=64.58u ; twice the NMOS short, for mid-rail at slow
XMRI AIP RSTI AIN VSS sg13_lv_nmos w=8u l=0.13u ad=2.32p as=2.32p pd=16.58u ps=16.58u ; clears the DAC charge of a clock within a few ns
* The OTA inputs also go to VCMI in reset. Left floating, their common mode follows every
* output common-mode move through Ci1 and starves the input pair at slow during wake-up.
XMRCP AIP RSTI VCMI VSS sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u ; sets the input common mode within a clock
XMRCN AIN RSTI VCMI VSS sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u ; matched to XMRCP
.ends int1
