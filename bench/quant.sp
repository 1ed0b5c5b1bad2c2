Quantizer thermometer code against fixed u, x1 and x2

* SUPPLIES AND REFERENCES
VDD VDD 0 {vdd}
VREFPS REFPS 0 {vrefp}
RREFP REFPS VREFP 50
VREFNS REFNS 0 {vrefn}
RREFN REFNS VREFN 50
VCMS VCMS 0 {vcm}
RVCM VCMS VCM 50

* PHASES
* Raw phases follow the interface timing (T = 162.76 ns). RUN gates them off once PD is
* asserted after 39 clocks, as the phases block does.
VPDS PDS 0 PULSE(0 {vdd} 6347.64n 0.2n 0.2n 10u 20u)
RPD PDS PD 50
BRUN RUN 0 V = 1 - v(PDS)/{vdd}
VP1R P1R 0 PULSE(0 {vdd} 0 0.2n 0.2n 78.18n 162.76n)
VP2R P2R 0 PULSE(0 {vdd} 81.38n 0.2n 0.2n 78.18n 162.76n)
VSTR STRR 0 PULSE(0 {vdd} 77.68n 0.2n 0.2n 84.68n 162.76n)
BP1 P1G 0 V = v(P1R)*v(RUN)
BP1B P1BG 0 V = {vdd} - v(P1R)*v(RUN)
BP2 P2G 0 V = v(P2R)*v(RUN)
BP2B P2BG 0 V = {vdd} - v(P2R)*v(RUN)
BSTR STRG 0 V = v(STRR)*v(RUN)
RP1 P1G P1 50
RP1B P1BG P1B 50
RP2 P2G P2 50
RP2B P2BG P2B 50
RSTR STRG STRB 50

* SIGNAL POINTS
* Each point holds for three clocks, the tenth (y = +0.38 FS, x1 and x2 constant) for six. Values
* change in the middle of PH2, when the signal plates are off.
VINP INPS 0 PWL(0 {vcm-0.24} 447.59n {vcm-0.24} 448.59n {vcm} 935.87n {vcm} 936.87n {vcm+0.06}
+ 1424.15n {vcm+0.06} 1425.15n {vcm+0.09} 1912.43n {vcm+0.09} 1913.43n {vcm-0.15} 2400.71n
+ {vcm-0.15} 2401.71n {vcm} 2888.99n {vcm} 2889.99n {vcm+0.21} 3377.27n {vcm+0.21} 3378.27n
+ {vcm-0.21} 3865.55n {vcm-0.21} 3866.55n {vcm-0.15} 4353.83n {vcm-0.15} 4354.83n {vcm+0.03}
+ 5330.39n {vcm+0.03} 5331.39n {vcm+0.15} 5818.67n {vcm+0.15} 5819.67n {vcm+0.03})
VINN INNS 0 PWL(0 {vcm+0.24} 447.59n {vcm+0.24} 448.59n {vcm} 935.87n {vcm} 936.87n {vcm-0.06}
+ 1424.15n {vcm-0.06} 1425.15n {vcm-0.09} 1912.43n {vcm-0.09} 1913.43n {vcm+0.15} 2400.71n
+ {vcm+0.15} 2401.71n {vcm} 2888.99n {vcm} 2889.99n {vcm-0.21} 3377.27n {vcm-0.21} 3378.27n
+ {vcm+0.21} 3865.55n {vcm+0.21} 3866.55n {vcm+0.15} 4353.83n {vcm+0.15} 4354.83n {vcm-0.03}
+ 5330.39n {vcm-0.03} 5331.39n {vcm-0.15} 5818.67n {vcm-0.15} 5819.67n {vcm-0.03})
VX1P X1PS 0 PWL(0 {vcm} 447.59n {vcm} 448.59n {vcm+0.12} 935.87n {vcm+0.12} 936.87n {vcm-0.09}
+ 1424.15n {vcm-0.09} 1425.15n {vcm+0.03} 1912.43n {vcm+0.03} 1913.43n {vcm+0.06} 2400.71n
+ {vcm+0.06} 2401.71n {vcm} 2888.99n {vcm} 2889.99n {vcm-0.18} 3377.27n {vcm-0.18} 3378.27n
+ {vcm+0.225} 3865.55n {vcm+0.225} 3866.55n {vcm-0.15} 4353.83n {vcm-0.15} 4354.83n {vcm+0.06}
+ 5330.39n {vcm+0.06} 5331.39n {vcm+0.15} 5818.67n {vcm+0.15} 5819.67n {vcm-0.12})
VX1N X1NS 0 PWL(0 {vcm} 447.59n {vcm} 448.59n {vcm-0.12} 935.87n {vcm-0.12} 936.87n {vcm+0.09}
+ 1424.15n {vcm+0.09} 1425.15n {vcm-0.03} 1912.43n {vcm-0.03} 1913.43n {vcm-0.06} 2400.71n
+ {vcm-0.06} 2401.71n {vcm} 2888.99n {vcm} 2889.99n {vcm+0.18} 3377.27n {vcm+0.18} 3378.27n
+ {vcm-0.225} 3865.55n {vcm-0.225} 3866.55n {vcm+0.15} 4353.83n {vcm+0.15} 4354.83n {vcm-0.06}
+ 5330.39n {vcm-0.06} 5331.39n {vcm-0.15} 5818.67n {vcm-0.15} 5819.67n {vcm+0.12})
VX2P X2PS 0 PWL(0 {vcm} 447.59n {vcm} 448.59n {vcm+0.045} 935.87n {vcm+0.045} 936.87n
+ {vcm-0.09} 1424.15n {vcm-0.09} 1425.15n {vcm+0.03} 1912.43n {vcm+0.03} 1913.43n {vcm+0.0225}
+ 2400.71n {vcm+0.0225} 2401.71n {vcm+0.06} 2888.99n {vcm+0.06} 2889.99n {vcm+0.06} 3377.27n
+ {vcm+0.06} 3378.27n {vcm} 3865.55n {vcm} 3866.55n {vcm-0.03} 4353.83n {vcm-0.03} 4354.83n
+ {vcm+0.03} 5330.39n {vcm+0.03} 5331.39n {vcm+0.03} 5818.67n {vcm+0.03} 5819.67n {vcm-0.0825})
VX2N X2NS 0 PWL(0 {vcm} 447.59n {vcm} 448.59n {vcm-0.045} 935.87n {vcm-0.045} 936.87n
+ {vcm+0.09} 1424.15n {vcm+0.09} 1425.15n {vcm-0.03} 1912.43n {vcm-0.03} 1913.43n {vcm-0.0225}
+ 2400.71n {vcm-0.0225} 2401.71n {vcm-0.06} 2888.99n {vcm-0.06} 2889.99n {vcm-0.06} 3377.27n
+ {vcm-0.06} 3378.27n {vcm} 3865.55n {vcm} 3866.55n {vcm+0.03} 4353.83n {vcm+0.03} 4354.83n
+ {vcm-0.03} 5330.39n {vcm-0.03} 5331.39n {vcm-0.03} 5818.67n {vcm-0.03} 5819.67n {vcm+0.0825})
RINP INPS INP 200
RINN INNS INN 200
RX1P X1PS X1P 300
RX1N X1NS X1N 300
RX2P X2PS X2P 300
RX2N X2NS X2N 300

* DEVICE UNDER TEST
XQ VDD 0 PD VREFP VREFN VCM INP INN X1P X1N X2P X2N P1 P1B P2 P2B STRB Q0 Q1 Q2 quantizer
XWQ0 Q0 0 cparasitic c=10f
XWQ1 Q1 0 cparasitic c=10f
XWQ2 Q2 0 cparasitic c=10f

.save v(Q0) v(Q1) v(Q2) v(STRB) v(VDD) i(VREFPS) i(VDD)
.save v(INPS) v(INNS) v(X1PS) v(X1NS) v(X2PS) v(X2NS)


* The plates behind the preamplifiers float until the first PH2, so a 1 Tohm shunt on every
* node gives the operating point its DC path.
.option rshunt=1e12
.control
set num_threads=1
tran 0.05n 7.85u 0 0.5n

let half = mean(v(VDD))/2
let ud = v(INPS) - v(INNS)
let x1d = v(X1PS) - v(X1NS)
let x2d = v(X2PS) - v(X2NS)
let errors = 0
let worst = 0
let edges = 0
let k = 1
while k lt 39
  let rise = k + 1
  meas tran tstrobe when v(STRB)=half rise=$&rise
  let tsample = tstrobe + 8n
  meas tran du find ud at=$&tsample
  meas tran d1 find x1d at=$&tsample
  meas tran d2 find x2d at=$&tsample
  let yfs = (du + 1.1*d1 + 0.6*d2)/0.6
  let expect0 = yfs gt -2/3
  let expect1 = yfs gt 0
  let expect2 = yfs gt 2/3
  foreach bit 0 1 2
    meas tran level find v(Q$bit) at=$&tsample
    let got = level gt half
    if abs(got - expect$bit) gt 0.5
      let errors = errors + 1
      echo "wrong Q$bit at clock $&k, y = $&yfs FS"
    end
    let tbefore = tstrobe - 1n
    meas tran before find v(Q$bit) at=$&tbefore
    let was = before gt half

    * an edge is looked for only where the code changed, so the search cannot fail
    if abs(got - was) gt 0.5
      meas tran tedge when v(Q$bit)=half cross=1 td=$&tbefore
      let delay = tedge - tstrobe
      let edges = edges + 1
      if delay gt worst
        let worst = delay
      end
    end
  end
  let k = k + 1
end

meas tran ladder avg i(VREFPS) from=300n to=6300n
meas tran pdladder avg i(VREFPS) from=7.35u to=7.85u
meas tran supply avg i(VDD) from=300n to=6300n
meas tran pdsupply avg i(VDD) from=7.35u to=7.85u

* FIGURES
* Wrong codes are counted even when the outputs hardly move, because a stuck quantizer must
* print its errors. The delay needs enough edges to mean anything.
let ladderua = -ladder*1e6
let pdladderna = -pdladder*1e9
let supplyua = -supply*1e6
let pdsupplyna = -pdsupply*1e9
echo "errors = $&errors"
echo "ladder_ua = $&ladderua"
echo "pd_ladder_na = $&pdladderna"
echo "supply_ua = $&supplyua"
echo "pd_supply_na = $&pdsupplyna"
if edges gt 10
  let delayns = worst*1e9
  echo "delay_ns = $&delayns"
else
  echo "only $&edges output edges found, so no delay figure"
end
.endc

.end
