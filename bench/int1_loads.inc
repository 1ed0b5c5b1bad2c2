* LOADS OF INT1 IN THE MACRO
* The next stages on x1 and the consumers of the bias lines outside int1, as in cir/darvox.spice.

* int2's OTA2 tail (four PMOS units) and its CMREF unit
XLBP vbp vss cparasitic c=110f
XLBN vbn vss cparasitic c=15f

* int2 sampling capacitor, on x1 in PH1 and at VCM in PH2
XSNP x1p p1 x2sp vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.6u ps=2.6u
XSPP x1p p1b x2sp vdd sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.6u ps=4.6u
XSNN x1n p1 x2sn vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.6u ps=2.6u
XSPN x1n p1b x2sn vdd sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.6u ps=4.6u
XC2P x2tp x2sp cap_cmim w=18.26u l=18.26u
XC2N x2tn x2sn cap_cmim w=18.26u l=18.26u
XT2P x2tp p1 vcmi vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.6u ps=2.6u
XT2N x2tn p1 vcmi vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.6u ps=2.6u
XR2P x2sp p2 vcm vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.6u ps=2.6u
XR2N x2sn p2 vcm vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.6u ps=2.6u
XI2P x2tp p2 vcmi vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.6u ps=2.6u
XI2N x2tn p2 vcmi vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.6u ps=2.6u

* quantizer summing capacitor
XQNP x1p p1 qsp vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.6u ps=2.6u
XQPP x1p p1b qsp vdd sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.6u ps=4.6u
XQNN x1n p1 qsn vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.6u ps=2.6u
XQPN x1n p1b qsn vdd sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.6u ps=4.6u
XCQP qsp vcm cap_cmim w=16.83u l=16.83u
XCQN qsn vcm cap_cmim w=16.83u l=16.83u
XRQP qsp p2 vcm vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.6u ps=2.6u
XRQN qsn p2 vcm vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.6u ps=2.6u

* wiring from int1 to int2 and the summing caps
XCWP x1p vss cparasitic c=30f
XCWN x1n vss cparasitic c=30f
