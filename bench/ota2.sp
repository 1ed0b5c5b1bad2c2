OTA2 loop gain, common-mode loop and gain against output swing

* SUPPLIES
VVSS vss 0 0
VDD VDD 0 {vdd}
VDDG VDDG 0 {vdd}
VREFCM VCMX 0 {vcm}
RCM VCMX VCM 50
VPD PD 0 0

* BIAS
.include bench/bias_lines.inc
* Consumers outside OTA2: the OTA1 tail (ten PMOS units, 40 um2) and the CMREF NMOS unit of
* each integrator. The loads are their gate capacitance at tt.
XLBP VBP vss cparasitic c=350f
XLBN VBN vss cparasitic c=32f

* The CM level of every instance comes from a slow servo into CMC. It stands in for the
* refresh of the SC-CMFB and has no effect above a few hertz.
.subckt cmservo OUTP OUTN CMC VBP VCM
BCM SET 0 V = v(VBP) + 20*((v(OUTP)+v(OUTN))/2 - v(VCM))
RLP SET SLOW 1e6
CLP SLOW 0 1
RCM SLOW CMC 1e8
.ends cmservo

* PH2 NETWORK, DIFFERENTIAL BREAK
XA2 VDD 0 PD VBN VBP G2P G2N O2P O2N C2 ota2
VZ2P G2P A2P DC 0 AC 0.5
VZ2N G2N A2N DC 0 AC -0.5
IZ2P 0 G2P DC 0 AC 0
IZ2N 0 G2N DC 0 AC 0
RB2P A2P VCMI 1e7
RB2N A2N VCMI 1e7
XCI2P O2P A2N cap_cmim w=18.26u l=18.26u
XCI2N O2N A2P cap_cmim w=18.26u l=18.26u
XST2P A2N VDD T2P 0 sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XST2N A2P VDD T2N 0 sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XCS2P B2P T2P cap_cmim w=18.26u l=18.26u
XCS2N B2N T2N cap_cmim w=18.26u l=18.26u
XSB2PN B2P VDD VCM 0 sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XSB2PP B2P 0 VCM VDD sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XSB2NN B2N VDD VCM 0 sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XSB2NP B2N 0 VCM VDD sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XCF2P O2P C2 cap_cmim w=10u l=10u
XCF2N O2N C2 cap_cmim w=10u l=10u
XW2AP A2P 0 cparasitic c=20f
XW2AN A2N 0 cparasitic c=20f
XW2OP O2P 0 cparasitic c=30f
XW2ON O2N 0 cparasitic c=30f
XS2 O2P O2N C2 VBP VCM cmservo

* PH1 NETWORK, DIFFERENTIAL BREAK
XA1 VDD 0 PD VBN VBP G1P G1N O1P O1N C1 ota2
VZ1P G1P A1P DC 0 AC 0.5
VZ1N G1N A1N DC 0 AC -0.5
IZ1P 0 G1P DC 0 AC 0
IZ1N 0 G1N DC 0 AC 0
RB1P A1P VCMI 1e7
RB1N A1N VCMI 1e7
XCI1P O1P A1N cap_cmim w=18.26u l=18.26u
XCI1N O1N A1P cap_cmim w=18.26u l=18.26u
XQS1PN O1P VDD Q1P 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XQS1PP O1P 0 Q1P VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XQS1NN O1N VDD Q1N 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XQS1NP O1N 0 Q1N VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XQC1P Q1P S1P cap_cmim w=11.55u l=11.55u
XQC1N Q1N S1N cap_cmim w=11.55u l=11.55u
XQR1P S1P 0 cap_cmim w=21.2u l=21.2u
XQR1N S1N 0 cap_cmim w=21.2u l=21.2u
XCF1P O1P C1 cap_cmim w=10u l=10u
XCF1N O1N C1 cap_cmim w=10u l=10u
XCR1P O1P C1 cap_cmim w=10u l=10u
XCR1N O1N C1 cap_cmim w=10u l=10u
RQ1P S1P VCM 1e7
RQ1N S1N VCM 1e7
XW1AP A1P 0 cparasitic c=20f
XW1AN A1N 0 cparasitic c=20f
XW1OP O1P 0 cparasitic c=30f
XW1ON O1N 0 cparasitic c=30f
XS1 O1P O1N C1 VBP VCM cmservo

* PH2 NETWORK, COMMON-MODE BREAK AT CMC
XB2 VDD 0 PD VBN VBP H2P H2N P2P P2N CG2 ota2
RH2P H2P VCMI 1e7
RH2N H2N VCMI 1e7
XCH2P P2P H2N cap_cmim w=18.26u l=18.26u
XCH2N P2N H2P cap_cmim w=18.26u l=18.26u
XSH2P H2N VDD U2P 0 sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XSH2N H2P VDD U2N 0 sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XCU2P VCM U2P cap_cmim w=18.26u l=18.26u
XCU2N VCM U2N cap_cmim w=18.26u l=18.26u
XCE2P P2P CA2 cap_cmim w=10u l=10u
XCE2N P2N CA2 cap_cmim w=10u l=10u
VZC2 CG2 CA2 DC 0 AC 1
IZC2 0 CG2 DC 0 AC 0
XWH2P P2P 0 cparasitic c=30f
XWH2N P2N 0 cparasitic c=30f
XWC2 CA2 0 cparasitic c=10f
XT2 P2P P2N CA2 VBP VCM cmservo

* PH1 NETWORK, COMMON-MODE BREAK AT CMC
XB1 VDD 0 PD VBN VBP H1P H1N P1P P1N CG1 ota2
RH1P H1P VCMI 1e7
RH1N H1N VCMI 1e7
XCH1P P1P H1N cap_cmim w=18.26u l=18.26u
XCH1N P1N H1P cap_cmim w=18.26u l=18.26u
XCK1P P1P K1P cap_cmim w=11.55u l=11.55u
XCK1N P1N K1N cap_cmim w=11.55u l=11.55u
XCL1P K1P 0 cap_cmim w=21.2u l=21.2u
XCL1N K1N 0 cap_cmim w=21.2u l=21.2u
XCE1P P1P CA1 cap_cmim w=10u l=10u
XCE1N P1N CA1 cap_cmim w=10u l=10u
XCG1P P1P CA1 cap_cmim w=10u l=10u
XCG1N P1N CA1 cap_cmim w=10u l=10u
VZC1 CG1 CA1 DC 0 AC 1
IZC1 0 CG1 DC 0 AC 0
RK1P K1P VCM 1e7
RK1N K1N VCM 1e7
XWH1P P1P 0 cparasitic c=30f
XWH1N P1N 0 cparasitic c=30f
XWC1 CA1 0 cparasitic c=10f
XT1 P1P P1N CA1 VBP VCM cmservo

* OPEN LOOP WITH THE OUTPUT HELD AT A DIFFERENTIAL LEVEL
* A slow servo on the input difference holds the output at VTARGET, so the small-signal gain
* is read at that swing.
XG VDDG 0 PD VBN VBP GIP GIN GOP GON GC ota2
VTARGET TARGET 0 0
BSD SD 0 V = v(TARGET) - (v(GOP) - v(GON))
RSD SD SDL 1e6
CSD SDL 0 1
BGP GDP 0 V = v(VCMI) + 0.5*v(SDL)
BGN GDN 0 V = v(VCMI) - 0.5*v(SDL)
VGP GIP GDP DC 0 AC 0.5
VGN GIN GDN DC 0 AC -0.5
XGLP GOP GLP cap_cmim w=18.26u l=18.26u
XGLN GON GLN cap_cmim w=18.26u l=18.26u
XGMP GLP 0 cap_cmim w=18.26u l=18.26u
XGMN GLN 0 cap_cmim w=18.26u l=18.26u
XGFP GOP GC cap_cmim w=10u l=10u
XGFN GON GC cap_cmim w=10u l=10u
RGLP GLP VCM 1e7
RGLN GLN VCM 1e7
XWGP GOP 0 cparasitic c=30f
XWGN GON 0 cparasitic c=30f
XGS GOP GON GC VBP VCM cmservo


.save v(A2P) v(A2N) v(G2P) v(G2N) i(VZ2P) i(VZ2N)
.save v(A1P) v(A1N) v(G1P) v(G1N) i(VZ1P) i(VZ1N)
.save v(CA2) v(CG2) i(VZC2) v(CA1) v(CG1) i(VZC1)
.save v(GOP) v(GON) v(GIP) v(GIN) v(VDDG) i(VDDG)
.save v(VBP) v(VBN) v(VCMI)

.control
set num_threads=1

* voltage injection, then current injection, combined as T = (Tv Ti - 1) / (Tv + Ti + 2)
ac dec 40 10k 3g
alter VZ2P acmag=0
alter VZ2N acmag=0
alter VZ1P acmag=0
alter VZ1N acmag=0
alter VZC2 acmag=0
alter VZC1 acmag=0
alter IZ2P acmag=0.5
alter IZ2N acmag=-0.5
alter IZ1P acmag=0.5
alter IZ1N acmag=-0.5
alter IZC2 acmag=1
alter IZC1 acmag=1
ac dec 40 10k 3g

* DIFFERENTIAL LOOP GAIN
let tv2 = -(ac1.v(A2P) - ac1.v(A2N)) / (ac1.v(G2P) - ac1.v(G2N))
let is2 = ac2.i(VZ2P) - ac2.i(VZ2N)
let ti2 = is2 / (1 - is2)
let t2 = (tv2*ti2 - 1) / (tv2 + ti2 + 2)
let tv1 = -(ac1.v(A1P) - ac1.v(A1N)) / (ac1.v(G1P) - ac1.v(G1N))
let is1 = ac2.i(VZ1P) - ac2.i(VZ1N)
let ti1 = is1 / (1 - is1)
let t1 = (tv1*ti1 - 1) / (tv1 + ti1 + 2)

* COMMON-MODE LOOP GAIN
let tvc2 = -ac1.v(CA2) / ac1.v(CG2)
let tic2 = ac2.i(VZC2) / (1 - ac2.i(VZC2))
let tc2 = (tvc2*tic2 - 1) / (tvc2 + tic2 + 2)
let tvc1 = -ac1.v(CA1) / ac1.v(CG1)
let tic1 = ac2.i(VZC1) / (1 - ac2.i(VZC1))
let tc1 = (tvc1*tic1 - 1) / (tvc1 + tic1 + 2)

let t2db = db(t2)
let t1db = db(t1)
let tc2db = db(tc2)
let tc1db = db(tc1)
let t2ph = 180/pi*cph(t2)
let t1ph = 180/pi*cph(t1)
let tc2ph = 180/pi*cph(tc2)
let tc1ph = 180/pi*cph(tc1)
meas ac ugf2 when t2db=0 fall=1
meas ac ugf1 when t1db=0 fall=1
meas ac ugfc2 when tc2db=0 fall=1
meas ac ugfc1 when tc1db=0 fall=1
meas ac ph2 find t2ph at=ugf2
meas ac ph1 find t1ph at=ugf1
meas ac phc2 find tc2ph at=ugfc2
meas ac phc1 find tc1ph at=ugfc1

* phases unwrap from the first point, so bring each into (-360, 0]
foreach name ph2 ph1 phc2 phc1
  if $name gt 0
    let $name = $name - 360
  end
  if $name le -360
    let $name = $name + 360
  end
end
let pm2 = 180 + ph2
let pm1 = 180 + ph1
let pmc2 = 180 + phc2
let pmc1 = 180 + phc1
let pm = pm2
if pm1 lt pm
  let pm = pm1
end
let cmpm = pmc2
if pmc1 lt cmpm
  let cmpm = pmc1
end

set pm = "$&pm"
set cmpm = "$&cmpm"
set pm2 = "$&pm2"
set pm1 = "$&pm1"
set pmc2 = "$&pmc2"
set pmc1 = "$&pmc1"

* OPEN-LOOP GAIN AGAINST SWING
ac dec 20 1 3g
let gdb = db((v(GOP) - v(GON)) / (v(GIP) - v(GIN)))
meas ac gbw when gdb=0 fall=1
let gbwmhz = gbw/1e6
let gain = real(gdb[0])
set gbw = "$&gbwmhz"
set gain0 = "$&gain"
op
let outd = v(GOP) - v(GON)
set held0 = "$&outd"
let bias = v(VBP)
set vbpop = "$&bias"
let bias = v(VBN)
set vbnop = "$&bias"
let bias = v(VCMI)
set vcmiop = "$&bias"

alter VTARGET dc=0.3
ac dec 20 1 3g
let gain = real(db((v(GOP)[0] - v(GON)[0]) / (v(GIP)[0] - v(GIN)[0])))
set gain300 = "$&gain"
op
let outd = v(GOP) - v(GON)
set held300 = "$&outd"

alter VTARGET dc=0.6
ac dec 20 1 3g
let gain = real(db((v(GOP)[0] - v(GON)[0]) / (v(GIP)[0] - v(GIN)[0])))
set gain600 = "$&gain"
op
let outd = v(GOP) - v(GON)
set held600 = "$&outd"

* IDLE POWER
alter VTARGET dc=0
tran 0.5n 300n
meas tran idle avg i(VDDG) from=200n to=300n
meas tran supply avg v(VDDG) from=200n to=300n
let power = -idle*supply*1e3

* FIGURES
let held = abs($held0) + abs($held300 - 0.3) + abs($held600 - 0.6)
if $pm gt 0 & $cmpm gt 0 & $gbw gt 0 & power gt 0 & held lt 0.01
  echo "pm_deg = $pm"
  echo "cm_pm_deg = $cmpm"
  echo "gbw_mhz = $gbw"
  echo "dc_gain_db = $gain0"
  echo "gain0_db = $gain0"
  echo "gain300_db = $gain300"
  echo "gain600_db = $gain600"
  echo "power_mw = $&power"
  echo "pm_ph2_deg = $pm2"
  echo "pm_ph1_deg = $pm1"
  echo "cm_pm_ph2_deg = $pmc2"
  echo "cm_pm_ph1_deg = $pmc1"
  echo "vbp = $vbpop"
  echo "vbn = $vbnop"
  echo "vcmi = $vcmiop"
else
  echo "ERROR a loop, gain or power measurement failed"
  quit 1
end
.endc

.end
