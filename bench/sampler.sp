int1 input switch resistance over +-0.85 FS

.param tedge=0.2n tramp=100n slope=5e6 fsside=0.3 lead=0.075
.param vlow={vcm-0.85*fsside-lead} vhigh={vcm+0.85*fsside+lead}
.param tspan={(vhigh-vlow)/slope}
.csparam tramp={tramp} tend={tramp+tspan} vcm={vcm} fsside={fsside}

* SUPPLIES AND REFERENCES
VVSS vss 0 0
VPD pd 0 0
VVDD vdd 0 {vdd}
VVCMS vcms 0 {vcm}
RVCM vcms vcm 50
VREFPS vrefps 0 {vrefp}
RREFP vrefps vrefp 50
VREFNS vrefns 0 {vrefn}
RREFN vrefns vrefn 50

* BIAS
.include bench/bias_lines.inc
* Consumers outside int1: the OTA2 tail (four PMOS units, 16 um2) and the CMREF NMOS unit of int2.
XLBP vbp vss cparasitic c=140f
XLBN vbn vss cparasitic c=16f

* INPUT RAMP
* A 5 V/us ramp on each input draws about 8 uA a unit, and the switch resistance is the lag
* across it over that current. INN falls while INP rises, as a differential input moves them.
* The ramp runs 15 ns past each end of +-0.85 FS, so the lag has settled at both ends of the
* window.
VINP inps 0 pwl(0 {vlow} {tramp} {vlow} {tramp+tspan} {vhigh})
RINP inps inp 200
VINN inns 0 pwl(0 {vhigh} {tramp} {vhigh} {tramp+tspan} {vlow})
RINN inns inn 200

* PHASES
* One PH2 charges the boot capacitors, then PH1 stays high through the ramp.
VP1 p1s 0 pwl(0 0 60n 0 {60n+tedge} {vdd})
VP1B p1bs 0 pwl(0 {vdd} 60n {vdd} {60n+tedge} 0)
RP1 p1s p1 50
RP1B p1bs p1b 50
RP1E p1s p1e 50
RP1EB p1bs p1eb 50
VP2 p2s 0 pwl(0 {vdd} 55n {vdd} {55n+tedge} 0)
VP2B p2bs 0 pwl(0 0 55n 0 {55n+tedge} {vdd})
RP2 p2s p2 50
RP2B p2bs p2b 50
RP2E p2s p2e 50
RP2EB p2bs p2eb 50

* LOGIC
VSEL sels 0 {vdd}
RSEL sels sel 50
VRST rsts 0 {vdd}
RRST rsts rsti 50
VCHOP chop 0 0

* DEVICE UNDER TEST
XDUT vdd vss pd vbn vbp vcmi vcm vrefp vrefn inp inn p1 p1b p1e p1eb p2 p2b p2e p2eb
+ sel sel sel chop rsti x1p x1n int1

.control
set num_threads=1
save inp inn xdut.bp0 xdut.bn0 vinp#branch vinn#branch
tran 0.05n $&tend
let unit = -vinp#branch/3
let ron = (v(inp)-v(xdut.bp0))/unit
let unitn = -vinn#branch/3
let ronn = (v(inn)-v(xdut.bn0))/unitn
let vlevel = vcm-0.85*fsside
meas tran tfirst when v(inp)=$&vlevel td=$&tramp
let vlevel = vcm+0.85*fsside
meas tran tlast when v(inp)=$&vlevel td=$&tramp
meas tran ron_max max ron from=$&tfirst to=$&tlast
meas tran ron_min min ron from=$&tfirst to=$&tlast
meas tran ronn_max max ronn from=$&tfirst to=$&tlast
meas tran ronn_min min ronn from=$&tfirst to=$&tlast

* RESISTANCE AT FIVE LEVELS
let ron_n85 = -1
let ron_n50 = -1
let ron_0 = -1
let ron_p50 = -1
let ron_p85 = -1
let vlevel = vcm-0.85*fsside
meas tran ron_n85 find ron when v(inp)=$&vlevel td=$&tramp
let vlevel = vcm-0.5*fsside
meas tran ron_n50 find ron when v(inp)=$&vlevel td=$&tramp
let vlevel = vcm
meas tran ron_0 find ron when v(inp)=$&vlevel td=$&tramp
let vlevel = vcm+0.5*fsside
meas tran ron_p50 find ron when v(inp)=$&vlevel td=$&tramp
let vlevel = vcm+0.85*fsside
meas tran ron_p85 find ron when v(inp)=$&vlevel td=$&tramp
let found = (ron_n85 gt 0)+(ron_n50 gt 0)+(ron_0 gt 0)+(ron_p50 gt 0)+(ron_p85 gt 0)

* INN SIDE, AT THE LEVELS OF INN ITSELF
let ronn_n85 = -1
let ronn_n50 = -1
let ronn_0 = -1
let ronn_p50 = -1
let ronn_p85 = -1
let vlevel = vcm-0.85*fsside
meas tran ronn_n85 find ronn when v(inn)=$&vlevel td=$&tramp
let vlevel = vcm-0.5*fsside
meas tran ronn_n50 find ronn when v(inn)=$&vlevel td=$&tramp
let vlevel = vcm
meas tran ronn_0 find ronn when v(inn)=$&vlevel td=$&tramp
let vlevel = vcm+0.5*fsside
meas tran ronn_p50 find ronn when v(inn)=$&vlevel td=$&tramp
let vlevel = vcm+0.85*fsside
meas tran ronn_p85 find ronn when v(inn)=$&vlevel td=$&tramp
let found = found+(ronn_n85 gt 0)+(ronn_n50 gt 0)+(ronn_0 gt 0)+(ronn_p50 gt 0)+(ronn_p85 gt 0)

* FIGURES
if found = 10 & ron_min > 0 & ronn_min > 0
  let dr_inp = ron_max-ron_min
  let dr_inn = ronn_max-ronn_min
  let dr_ohm = dr_inp*(dr_inp ge dr_inn) + dr_inn*(dr_inn gt dr_inp)
  echo "ron_n85_ohm = $&ron_n85"
  echo "ron_n50_ohm = $&ron_n50"
  echo "ron_0_ohm = $&ron_0"
  echo "ron_p50_ohm = $&ron_p50"
  echo "ron_p85_ohm = $&ron_p85"
  echo "ronn_n85_ohm = $&ronn_n85"
  echo "ronn_n50_ohm = $&ronn_n50"
  echo "ronn_0_ohm = $&ronn_0"
  echo "ronn_p50_ohm = $&ronn_p50"
  echo "ronn_p85_ohm = $&ronn_p85"
  echo "dr_inp_ohm = $&dr_inp"
  echo "dr_inn_ohm = $&dr_inn"
  echo "dr_ohm = $&dr_ohm"
else
  echo "ERROR the switch resistance was not found at every level"
  quit 1
end
.endc

.end
