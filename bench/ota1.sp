OTA1 stability, gain and power

.param fclk=6.144e6 ccmrefresh=0.4p
.param rrefresh={1/(fclk*ccmrefresh)}
.csparam vdd_level={vdd}

* SUPPLIES AND REFERENCES
VVSS vss 0 0
VPD pd 0 0
VVDD vdd 0 {vdd}
VVDDB vddb 0 {vdd}
* The chopper is static in each AC run, and the margins are the worse of its two states.
VCHOPS chops 0 0
RCHOP chops chop 50
VVCMS vcms 0 {vcm}
RVCM vcms vcm 50
VREFPS vrefps 0 {vrefp}
RREFP vrefps vrefp 50
VREFNS vrefns 0 {vrefn}
RREFN vrefns vrefn 50

* BIAS
.include bench/bias_lines.inc
* Consumers outside OTA1: the OTA2 tail (four PMOS units, 16 um2) and the CMREF NMOS unit of
* each integrator. The loads are their gate capacitance at tt.
XLBP vbp vss cparasitic c=140f
XLBN vbn vss cparasitic c=32f

* PH1 NETWORK, DIFFERENTIAL BREAK
XA vdd vss pd vbn vbp aip ain aop aon acmc chop ota1
VAIP abp aop dc 0 ac 0.5
VAIN abn aon dc 0 ac 0.5 180
IAIP vss abp dc 0 ac 0
IAIN vss abn dc 0 ac 0
XACIP ain abp cap_cmim w=54.77u l=54.77u
XACIN aip abn cap_cmim w=54.77u l=54.77u
XACPP abp vss cparasitic c=300f
XACPN abn vss cparasitic c=300f
XACTP ain vss cparasitic c=30f
XACTN aip vss cparasitic c=30f
RADP ain vcmi 1meg
RADN aip vcmi 1meg
XASP abp vdd asp vss sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
XASN abn vdd asn vss sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
XACSP asp vcm cap_cmim w=18.26u l=18.26u
XACSN asn vcm cap_cmim w=18.26u l=18.26u
XAFP abp vdd afp vss sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
XAFN abn vdd afn vss sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
XACFP afp vcm cap_cmim w=16.83u l=16.83u
XACFN afn vcm cap_cmim w=16.83u l=16.83u
* In PH1 the refresh capacitors sit in parallel with the sense capacitors.
XAKP abp acmc cap_cmim w=20u l=20u
XAKN abn acmc cap_cmim w=20u l=20u
EARP arp abp vbp vcm 1
EARN arn abn vbp vcm 1
RARP arp acmc {rrefresh}
RARN arn acmc {rrefresh}

* PH2 NETWORK, DIFFERENTIAL BREAK
XB vddb vss pd vbn vbp bip bin bop bon bcmc chop ota1
VBIP bbp bop dc 0 ac 0.5
VBIN bbn bon dc 0 ac 0.5 180
IBIP vss bbp dc 0 ac 0
IBIN vss bbn dc 0 ac 0
XBCIP bin bbp cap_cmim w=54.77u l=54.77u
XBCIN bip bbn cap_cmim w=54.77u l=54.77u
XBCPP bbp vss cparasitic c=300f
XBCPN bbn vss cparasitic c=300f
XBCTP bin vss cparasitic c=30f
XBCTN bip vss cparasitic c=30f
RBDP bin vcmi 1meg
RBDN bip vcmi 1meg
XBTP btp vdd bin vss sg13_lv_nmos w=10u l=0.13u ad=3p as=3p pd=20.6u ps=20.6u
XBTN btn vdd bip vss sg13_lv_nmos w=10u l=0.13u ad=3p as=3p pd=20.6u ps=20.6u
XBUP btp bup cap_cmim w=54.77u l=54.77u
XBUN btn bun cap_cmim w=54.77u l=54.77u
XBUPP bup vss cparasitic c=320f
XBUPN bun vss cparasitic c=320f
XBRP bup vss vrefp vdd sg13_lv_pmos w=30u l=0.13u ad=9p as=9p pd=60.6u ps=60.6u
XBRN bun vdd vrefn vss sg13_lv_nmos w=18u l=0.13u ad=5.4p as=5.4p pd=36.6u ps=36.6u
XBKP bbp bcmc cap_cmim w=11.55u l=11.55u
XBKN bbn bcmc cap_cmim w=11.55u l=11.55u
EBRP brp bbp vbp vcm 1
EBRN brn bbn vbp vcm 1
RBRP brp bcmc {rrefresh}
RBRN brn bcmc {rrefresh}

* PH2 NETWORK, COMMON-MODE BREAK AT CMC
XC vdd vss pd vbn vbp cip cin cop con ccmcpin chop ota1
VCCI ccmcpin ccmc dc 0 ac 1
ICCI vss ccmcpin dc 0 ac 0
XCCIP cin cop cap_cmim w=54.77u l=54.77u
XCCIN cip con cap_cmim w=54.77u l=54.77u
XCCPP cop vss cparasitic c=300f
XCCPN con vss cparasitic c=300f
RCDP cin vcmi 1meg
RCDN cip vcmi 1meg
XCTP ctp vdd cin vss sg13_lv_nmos w=10u l=0.13u ad=3p as=3p pd=20.6u ps=20.6u
XCTN ctn vdd cip vss sg13_lv_nmos w=10u l=0.13u ad=3p as=3p pd=20.6u ps=20.6u
XCUP ctp cup cap_cmim w=54.77u l=54.77u
XCUN ctn cun cap_cmim w=54.77u l=54.77u
XCUPP cup vss cparasitic c=320f
XCUPN cun vss cparasitic c=320f
XCRP cup vss vrefp vdd sg13_lv_pmos w=30u l=0.13u ad=9p as=9p pd=60.6u ps=60.6u
XCRN cun vdd vrefn vss sg13_lv_nmos w=18u l=0.13u ad=5.4p as=5.4p pd=36.6u ps=36.6u
XCKP cop ccmc cap_cmim w=11.55u l=11.55u
XCKN con ccmc cap_cmim w=11.55u l=11.55u
ECRP crp cop vbp vcm 1
ECRN crn con vbp vcm 1
RCRP crp ccmc {rrefresh}
RCRN crn ccmc {rrefresh}

* PH1 NETWORK, COMMON-MODE BREAK AT CMC
XD vdd vss pd vbn vbp dip din dop don dcmcpin chop ota1
VDCI dcmcpin dcmc dc 0 ac 1
IDCI vss dcmcpin dc 0 ac 0
XDCIP din dop cap_cmim w=54.77u l=54.77u
XDCIN dip don cap_cmim w=54.77u l=54.77u
XDCPP dop vss cparasitic c=300f
XDCPN don vss cparasitic c=300f
XDCTP din vss cparasitic c=30f
XDCTN dip vss cparasitic c=30f
RDDP din vcmi 1meg
RDDN dip vcmi 1meg
XDSP dop vdd dsp vss sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
XDSN don vdd dsn vss sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
XDCSP dsp vcm cap_cmim w=18.26u l=18.26u
XDCSN dsn vcm cap_cmim w=18.26u l=18.26u
XDFP dop vdd dfp vss sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
XDFN don vdd dfn vss sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
XDCFP dfp vcm cap_cmim w=16.83u l=16.83u
XDCFN dfn vcm cap_cmim w=16.83u l=16.83u
XDKP dop dcmc cap_cmim w=20u l=20u
XDKN don dcmc cap_cmim w=20u l=20u
EDRP drp dop vbp vcm 1
EDRN drn don vbp vcm 1
RDRP drp dcmc {rrefresh}
RDRN drn dcmc {rrefresh}

* STARTING POINT
* The inputs sit on capacitors and 1 Mohm only, so the operating point is seeded to avoid a latched solution.
.nodeset v(aip)=0.3 v(ain)=0.3 v(bip)=0.3 v(bin)=0.3 v(cip)=0.3 v(cin)=0.3 v(dip)=0.3 v(din)=0.3
.nodeset v(aop)=0.6 v(aon)=0.6 v(bop)=0.6 v(bon)=0.6 v(cop)=0.6 v(con)=0.6 v(dop)=0.6 v(don)=0.6
.nodeset v(g0op)=0.6 v(g0on)=0.6 v(g3op)=0.75 v(g3on)=0.45 v(g6op)=0.9 v(g6on)=0.3

* GAIN AGAINST OUTPUT SWING
* Resistive feedback holds each output at 0, 0.3 or 0.6 V differential, and the gain is read
* across the OTA terminals, where the feedback does not enter. The sources sit on 2 VCMI - VCM,
* so the inputs sit at VCMI when the outputs sit at VCM.
BGREF gref 0 v=2*v(vcmi)-v(vcm)
XG0 vdd vss pd vbn vbp g0ip g0in g0op g0on g0cmc chop ota1
VG0P g0sp gref dc 0 ac 0.5
VG0N g0sn gref dc 0 ac 0.5 180
RG0IP g0sp g0in 10meg
RG0IN g0sn g0ip 10meg
RG0FP g0op g0in 10meg
RG0FN g0on g0ip 10meg
XG0LP g0op vss cap_cmim w=40.8u l=40.8u
XG0LN g0on vss cap_cmim w=40.8u l=40.8u
XG0KP g0op g0cmc cap_cmim w=11.55u l=11.55u
XG0KN g0on g0cmc cap_cmim w=11.55u l=11.55u
EG0RP g0rp g0op vbp vcm 1
EG0RN g0rn g0on vbp vcm 1
RG0RP g0rp g0cmc {rrefresh}
RG0RN g0rn g0cmc {rrefresh}

XG3 vdd vss pd vbn vbp g3ip g3in g3op g3on g3cmc chop ota1
VG3P g3sp gref dc -0.15 ac 0.5
VG3N g3sn gref dc 0.15 ac 0.5 180
RG3IP g3sp g3in 10meg
RG3IN g3sn g3ip 10meg
RG3FP g3op g3in 10meg
RG3FN g3on g3ip 10meg
XG3LP g3op vss cap_cmim w=40.8u l=40.8u
XG3LN g3on vss cap_cmim w=40.8u l=40.8u
XG3KP g3op g3cmc cap_cmim w=11.55u l=11.55u
XG3KN g3on g3cmc cap_cmim w=11.55u l=11.55u
EG3RP g3rp g3op vbp vcm 1
EG3RN g3rn g3on vbp vcm 1
RG3RP g3rp g3cmc {rrefresh}
RG3RN g3rn g3cmc {rrefresh}

XG6 vdd vss pd vbn vbp g6ip g6in g6op g6on g6cmc chop ota1
VG6P g6sp gref dc -0.3 ac 0.5
VG6N g6sn gref dc 0.3 ac 0.5 180
RG6IP g6sp g6in 10meg
RG6IN g6sn g6ip 10meg
RG6FP g6op g6in 10meg
RG6FN g6on g6ip 10meg
XG6LP g6op vss cap_cmim w=40.8u l=40.8u
XG6LN g6on vss cap_cmim w=40.8u l=40.8u
XG6KP g6op g6cmc cap_cmim w=11.55u l=11.55u
XG6KN g6on g6cmc cap_cmim w=11.55u l=11.55u
EG6RP g6rp g6op vbp vcm 1
EG6RN g6rn g6on vbp vcm 1
RG6RP g6rp g6cmc {rrefresh}
RG6RN g6rn g6cmc {rrefresh}

.control
set num_threads=1
save aop aon abp abn bop bon bbp bbn ccmc ccmcpin dcmc dcmcpin vaip#branch vain#branch vbip#branch vbin#branch vcci#branch vdci#branch
save g0op g0on g0ip g0in g3op g3on g3ip g3in g6op g6on g6ip g6in vvddb#branch vddb vbp vbn vcmi

* GAIN
ac dec 40 10 2g
let gain0 = (v(g0op)-v(g0on))/(v(g0ip)-v(g0in))
let gain3 = (v(g3op)-v(g3on))/(v(g3ip)-v(g3in))
let gain6 = (v(g6op)-v(g6on))/(v(g6ip)-v(g6in))
let gdb0 = db(gain0)
let gdb3 = db(gain3)
let gdb6 = db(gain6)
let ota1_dc_gain_db = -1
let ota1_gbw_mhz = -1
let ota1_gain300_db = -1
let ota1_gain600_db = -1
meas ac gdc find gdb0 at=10
meas ac g3dc find gdb3 at=10
meas ac g6dc find gdb6 at=10
meas ac fgbw when gdb0=0 fall=1
let ota1_dc_gain_db = gdc
let ota1_gain300_db = g3dc
let ota1_gain600_db = g6dc
let ota1_gbw_mhz = fgbw/1e6
if ota1_dc_gain_db > 0
  echo "dc_gain_db = $&ota1_dc_gain_db"
  echo "gain0_db = $&ota1_dc_gain_db"
end
if ota1_gain300_db > 0
  echo "gain300_db = $&ota1_gain300_db"
end
if ota1_gain600_db > 0
  echo "gain600_db = $&ota1_gain600_db"
end
if ota1_gbw_mhz > 0
  echo "gbw_mhz = $&ota1_gbw_mhz"
end

* LOOP GAIN IN BOTH CHOPPER STATES
* Voltage and current injection (Middlebrook) at each break, once with CHOP low and once high.
* The worst margins so far are kept in variables, because each AC run makes a new plot.
set worst_ph1 = 180
set worst_ph2 = 180
set worst_cm_ph1 = 180
set worst_cm_ph2 = 180
set states_done = 0
foreach state 0 1
  let chop_level = $state*vdd_level
  alter vchops dc = $&chop_level
  alter @vaip[acmag]=0.5
  alter @vain[acmag]=0.5
  alter @vbip[acmag]=0.5
  alter @vbin[acmag]=0.5
  alter @vcci[acmag]=1
  alter @vdci[acmag]=1
  alter @iaip[acmag]=0
  alter @iain[acmag]=0
  alter @ibip[acmag]=0
  alter @ibin[acmag]=0
  alter @icci[acmag]=0
  alter @idci[acmag]=0
  ac dec 40 10 2g
  let tva = -(v(aop)-v(aon))/(v(abp)-v(abn))
  let tvb = -(v(bop)-v(bon))/(v(bbp)-v(bbn))
  let tvc = -v(ccmc)/v(ccmcpin)
  let tvd = -v(dcmc)/v(dcmcpin)
  set vplot = $curplot
  alter @vaip[acmag]=0
  alter @vain[acmag]=0
  alter @vbip[acmag]=0
  alter @vbin[acmag]=0
  alter @vcci[acmag]=0
  alter @vdci[acmag]=0
  alter @iaip[acmag]=0.5
  alter @iain[acmag]=0.5
  alter @iain[acphase]=180
  alter @ibip[acmag]=0.5
  alter @ibin[acmag]=0.5
  alter @ibin[acphase]=180
  alter @icci[acmag]=1
  alter @idci[acmag]=1
  ac dec 40 10 2g
  let ida = i(vaip)-i(vain)
  let idb = i(vbip)-i(vbin)
  let idc = i(vcci)
  let idd = i(vdci)
  let tia = ida/(1-ida)
  let tib = idb/(1-idb)
  let tic = idc/(1-idc)
  let tid = idd/(1-idd)
  let tv1 = {$vplot}.tva
  let tv2 = {$vplot}.tvb
  let tv3 = {$vplot}.tvc
  let tv4 = {$vplot}.tvd
  let ta = (tv1*tia-1)/(tv1+tia+2)
  let tb = (tv2*tib-1)/(tv2+tib+2)
  let tc = (tv3*tic-1)/(tv3+tic+2)
  let td = (tv4*tid-1)/(tv4+tid+2)
  let mta = db(ta)
  let mtb = db(tb)
  let mtc = db(tc)
  let mtd = db(td)
  let pta = 180/pi*ph(ta)
  let ptb = 180/pi*ph(tb)
  let ptc = 180/pi*ph(tc)
  let ptd = 180/pi*ph(td)
  let fua = -1
  let fub = -1
  let fuc = -1
  let fud = -1
  meas ac fua when mta=0 fall=1
  meas ac fub when mtb=0 fall=1
  meas ac fuc when mtc=0 fall=1
  meas ac fud when mtd=0 fall=1
  if fua < 0 or fub < 0 or fuc < 0 or fud < 0
    echo "ota1: a loop gain has no crossover with CHOP at $state"
    quit 1
  end
  meas ac pha find pta at=fua
  meas ac phb find ptb at=fub
  meas ac phc find ptc at=fuc
  meas ac phd find ptd at=fud
  let margin_ph1 = 180+pha
  let margin_ph2 = 180+phb
  let margin_cm_ph2 = 180+phc
  let margin_cm_ph1 = 180+phd
  let margin_ph1 = margin_ph1 - 360*(margin_ph1 gt 180)
  let margin_ph2 = margin_ph2 - 360*(margin_ph2 gt 180)
  let margin_cm_ph2 = margin_cm_ph2 - 360*(margin_cm_ph2 gt 180)
  let margin_cm_ph1 = margin_cm_ph1 - 360*(margin_cm_ph1 gt 180)
  echo "pm_ph1_deg_chop$state = $&margin_ph1"
  echo "pm_ph2_deg_chop$state = $&margin_ph2"
  echo "cm_pm_ph1_deg_chop$state = $&margin_cm_ph1"
  echo "cm_pm_ph2_deg_chop$state = $&margin_cm_ph2"
  if margin_ph1 < $worst_ph1
    set worst_ph1 = "$&margin_ph1"
  end
  if margin_ph2 < $worst_ph2
    set worst_ph2 = "$&margin_ph2"
  end
  if margin_cm_ph1 < $worst_cm_ph1
    set worst_cm_ph1 = "$&margin_cm_ph1"
  end
  if margin_cm_ph2 < $worst_cm_ph2
    set worst_cm_ph2 = "$&margin_cm_ph2"
  end
  let done = $states_done + 1
  set states_done = "$&done"
end
let pm_ph1 = $worst_ph1
let pm_ph2 = $worst_ph2
let cm_ph1 = $worst_cm_ph1
let cm_ph2 = $worst_cm_ph2
let ota1_pm_deg = pm_ph1*(pm_ph1 le pm_ph2) + pm_ph2*(pm_ph2 lt pm_ph1)
let ota1_cm_pm_deg = cm_ph1*(cm_ph1 le cm_ph2) + cm_ph2*(cm_ph2 lt cm_ph1)

* FIGURES
if pm_ph1 > 0
  echo "pm_ph1_deg = $&pm_ph1"
end
if pm_ph2 > 0
  echo "pm_ph2_deg = $&pm_ph2"
end
if $states_done = 2
  echo "pm_deg = $&ota1_pm_deg"
end
if cm_ph1 > 0
  echo "cm_pm_ph1_deg = $&cm_ph1"
end
if cm_ph2 > 0
  echo "cm_pm_ph2_deg = $&cm_ph2"
end
if $states_done = 2
  echo "cm_pm_deg = $&ota1_cm_pm_deg"
end

* IDLE POWER
tran 1n 400n
let ota1_power_mw = -1
meas tran iavg avg vvddb#branch from=300n to=400n
meas tran vddavg avg v(vddb) from=300n to=400n
let ota1_power_mw = -iavg*vddavg*1000
meas tran vbp avg v(vbp) from=300n to=400n
meas tran vbn avg v(vbn) from=300n to=400n
meas tran vcmi avg v(vcmi) from=300n to=400n

if ota1_power_mw > 0
  echo "power_mw = $&ota1_power_mw"
end
.endc

.end
