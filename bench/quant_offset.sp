Quantizer comparator offsets at the summing node

.param tclk=162.76n tedge=0.2n
.param tp1={tclk/2} tstrobe={tclk/2+77.68n} tread={tclk/2+85.68n}
.param window=0.16 steps=10
.csparam tclk={tclk} tread={tread} tsense={tstrobe-0.3n} window={window} steps={steps}

* SUPPLIES AND REFERENCES
VDD VDD 0 {vdd}
VREFPS REFPS 0 {vrefp}
RREFP REFPS VREFP 50
VREFNS REFNS 0 {vrefn}
RREFN REFNS VREFN 50
VCMS VCMS 0 {vcm}
RVCM VCMS VCM 50
VPDS PDS 0 0
RPD PDS PD 50

* PHASES
* Each run opens in PH2, so the summing node starts from its reset. The strobe rises just
* before PH1 falls and stays high through PH2, as the phases block drives it.
VP2S P2S 0 PULSE(0 {vdd} 0 {tedge} {tedge} {tclk/2-3n-tedge} {tclk})
VP2BS P2BS 0 PULSE({vdd} 0 0 {tedge} {tedge} {tclk/2-3n-tedge} {tclk})
VP1S P1S 0 PULSE(0 {vdd} {tp1} {tedge} {tedge} {tclk/2-3n-tedge} {tclk})
VP1BS P1BS 0 PULSE({vdd} 0 {tp1} {tedge} {tedge} {tclk/2-3n-tedge} {tclk})
VSTRS STRS 0 PULSE(0 {vdd} {tstrobe} {tedge} {tedge} {tclk/2+4.3n} {tclk})
RP1 P1S P1 50
RP1B P1BS P1B 50
RP2 P2S P2 50
RP2B P2BS P2B 50
RSTR STRS STRB 50

* INPUT STAIRCASE
* Clock k holds the level of VLk, which the search below sets before each run. The levels change
* in the middle of PH2, when the signal plates are at VCM.
VL0 L0 0 0
VL1 L1 0 0
VL2 L2 0 0
VW0 W0 0 PWL(0 1 {tclk+40n} 1 {tclk+41n} 0)
VW1 W1 0 PWL(0 0 {tclk+40n} 0 {tclk+41n} 1 {2*tclk+40n} 1 {2*tclk+41n} 0)
VW2 W2 0 PWL(0 0 {2*tclk+40n} 0 {2*tclk+41n} 1)
BINP INPS 0 V = v(VCMS) + (v(L0)*v(W0) + v(L1)*v(W1) + v(L2)*v(W2))/2
BINN INNS 0 V = v(VCMS) - (v(L0)*v(W0) + v(L1)*v(W1) + v(L2)*v(W2))/2
RINP INPS INP 200
RINN INNS INN 200

* x1 and x2 at VCM, or above it by x1cm and x2cm for a common-mode trial
.param x1cm=0 x2cm=0
VX1CM X1CM VCMS {x1cm}
VX2CM X2CM VCMS {x2cm}
RX1P X1CM X1P 300
RX1N X1CM X1N 300
RX2P X2CM X2P 300
RX2N X2CM X2N 300

* DEVICE UNDER TEST
XQ VDD 0 PD VREFP VREFN VCM INP INN X1P X1N X2P X2N P1 P1B P2 P2B STRB Q0 Q1 Q2 quantizer
XWQ0 Q0 0 cparasitic c=10f
XWQ1 Q1 0 cparasitic c=10f
XWQ2 Q2 0 cparasitic c=10f

.save v(Q0) v(Q1) v(Q2) v(XQ.SUMP) v(XQ.SUMN) v(VDD)


* The plates behind the preamplifiers float until the first PH2, so a shunt on every node gives
* the operating point its DC path. With 1 Tohm the operating point of some mismatch samples failed
* (sample 17 of 30 at tt). 10 Gohm drains a 1 pF node by less than 5 uV in a clock.
.option rshunt=1e10
.control
set num_threads=1

* SEARCH
* Comparator k trips at u = (k - 1) 0.4 V differential when x1 and x2 are zero. Each run tests
* one level for each comparator, in clocks 0, 1 and 2, and a bisection halves each window.
let ideal = vector(3)*0.4-0.4
let low = ideal-window
let high = ideal+window
let code = vector(3)
let sense = vector(3)
let senselow = vector(3)
let sensehigh = vector(3)
let bad = 0
let pass = -2
while pass lt steps
  if pass eq -2
    let level = low
  else
    if pass eq -1
      let level = high
    else
      let level = (low+high)/2
    end
  end
  alter VL0 dc = level[0]
  alter VL1 dc = level[1]
  alter VL2 dc = level[2]
  tran 0.05n 500n 0 0.5n
  let half = mean(v(VDD))/2
  let sum = v(XQ.SUMP)-v(XQ.SUMN)
  let k = 0
  while k lt 3
    let tq = k*tclk+tread
    let ts = k*tclk+tsense
    meas tran qlevel find v(Q$&k) at=$&tq
    meas tran slevel find sum at=$&ts
    let code[k] = qlevel gt half
    let sense[k] = slevel
    let k = k+1
  end

  * the window must hold the trip point of every comparator
  if pass eq -2
    let senselow = sense
    let bad = bad+code[0]+code[1]+code[2]
  else
    if pass eq -1
      let sensehigh = sense
      let bad = bad+3-code[0]-code[1]-code[2]
    else
      let high = code*level+(1-code)*high
      let low = (1-code)*level+code*low
    end
  end
  if bad gt 0
    echo "ERROR a comparator does not flip within +-$&window V of its threshold"
    quit 1
  end
  let pass = pass+1
end

* FIGURES
* The trip error in u is carried to the summing node by the gain measured across each window.
let trip = (low+high)/2
let gain = (sensehigh-senselow)/(2*window)
let vos = (trip-ideal)*gain*1000
let resolution = (high[0]-low[0])*gain[0]*1000
let tripfs = trip/0.6
let lowest = vecmin(gain)
if lowest gt 0.1
  let figure = vos[0]
  echo "vos0_mv = $&figure"
  let figure = vos[1]
  echo "vos1_mv = $&figure"
  let figure = vos[2]
  echo "vos2_mv = $&figure"
  let figure = tripfs[0]
  echo "trip0_fs = $&figure"
  let figure = tripfs[1]
  echo "trip1_fs = $&figure"
  let figure = tripfs[2]
  echo "trip2_fs = $&figure"
  let figure = gain[1]
  echo "gain = $&figure"
  echo "resolution_mv = $&resolution"
else
  echo "ERROR the summing node gain is only $&lowest"
  quit 1
end
.endc

.end
