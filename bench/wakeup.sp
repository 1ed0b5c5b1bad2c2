Darvox wake-up from PD release, against a bias that was never powered down

.include bench/macro_stimulus.inc

.param tstop={tpd + 20u}

* REFERENCE BIAS, PD LOW FROM THE START
xbias_ref vdd 0 0 vbn_ref vbp_ref vcmi_ref imon_ref bias
xwbn vbn_ref 0 cparasitic c=1p ; the macro's gate load on each line
xwbp vbp_ref 0 cparasitic c=1p

.include cir/darvox.spice
.include cir/logic_gates_view.spice

.control
save v(ready) v(xdut.imon) v(imon_ref) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
run
let tstop = time[length(time) - 1]

* READY
meas tran tready when v(ready)=0.5 rise=1

* BIAS AND OUTPUT COMMON MODES AT THE END OF EACH PH2
* Read where the PH2E source starts to fall, when the integrators hold their settled charge and
* the switching kicks on the bias lines have died away. That instant is a breakpoint, so every
* value is a solved point.
let points = length(time)
let imon_ref_final = v(imon_ref)[points - 1]
let bias_error = abs(v(xdut.imon) - imon_ref_final)/imon_ref_final
let cm1 = (v(xdut.x1p) + v(xdut.x1n))/2
let cm2 = (v(xdut.x2p) + v(xdut.x2n))/2
let clocks = floor((tstop - 10e-9)/period) - 1
let sample = 10e-9 + clocks*period + period - 4e-9
let last = points - floor(mean(time ge sample - 1e-12)*points + 0.5)
let cm1_final = cm1[last]
let cm2_final = cm2[last]
let final_error_pct = 100*bias_error[last]
let tcm = 0
let tbias = 0
let missing = 0
let k = 0
while k le clocks
  let sample = 10e-9 + k*period + period - 4e-9
  let index = points - floor(mean(time ge sample - 1e-12)*points + 0.5)
  if abs(time[index] - sample) gt 1e-12
    let missing = missing + 1
  end
  if abs(cm1[index] - cm1_final) gt 0.01
    let tcm = sample
  end
  if abs(cm2[index] - cm2_final) gt 0.01
    let tcm = sample
  end
  if bias_error[index] gt 0.01
    let tbias = sample
  end
  let k = k + 1
end
if missing gt 0
  echo "wakeup: $&missing samples fell on no solved point"
  quit 1
end

* LATEST OF THE THREE
let later = tbias*(tbias ge tcm) + tcm*(tcm gt tbias)
let latest = tready*(tready ge later) + later*(later gt tready)
let time_us = 1e6*(latest - release)
if final_error_pct gt 1
  echo "wakeup: the bias ends more than 1% away from the reference"
  let time_us = 1000
end
let ready_us = 1e6*(tready - release)
let bias_us = 1e6*(tbias - release)
let cm_us = 1e6*(tcm - release)
echo "time_us = $&time_us"
echo "ready_us = $&ready_us"
echo "bias_us = $&bias_us"
echo "cm_us = $&cm_us"
echo "bias_final_error_pct = $&final_error_pct"
.endc
.end
