Darvox whole macro, DC input, from power-down to 128 clocks after READY

.include bench/macro_stimulus.inc
.include cir/darvox.spice
.include cir/logic_gates_view.spice

.param tstop={tpd + 158*period}

.control
set num_threads=1
save v(dcfs) v(dout0) v(dout1) v(ready) v(xdut.chop) v(xdut.xquant.sump) v(xdut.xquant.sumn) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) i(vvdd) i(vvrefp) i(vvrefn) i(vvcm) v(vdd) v(refp_src) v(refn_src) v(vcm_src)
run
let dc_fs = v(dcfs)[0]
let tstop = time[length(time) - 1]

* READY AND THE WINDOW
meas tran tready when v(ready)=0.5 rise=1
let window_start = tready + period + 60e-9
let window_stop = window_start + 128*period
if window_stop gt tstop
  echo "loop: READY too late for 128 clocks"
  quit 1
end

* POWER OVER THE WINDOW
let supply_power = -v(vdd)*i(vvdd) - v(refp_src)*i(vvrefp) - v(refn_src)*i(vvrefn) - v(vcm_src)*i(vvcm)
meas tran ptotal avg supply_power from=$&window_start to=$&window_stop

* CODE
* The mean code is taken from the state trace below, over the codes of clocks 0 to 127. A time
* average over the window would weigh the codes of clocks 0 and 128 by 0.63 and 0.37.
let vdd_level = v(vdd)[length(time) - 1]
let code = (2*v(dout1) + v(dout0))/vdd_level

* OUTPUT EXCURSION
* The continuous waveforms include the kick of every phase edge, so they give the headroom
* that the outputs need, not the state.
let x1_diff = v(xdut.x1p) - v(xdut.x1n)
let x2_diff = v(xdut.x2p) - v(xdut.x2n)
let x1_swing = abs(x1_diff)
let x2_swing = abs(x2_diff)
meas tran x1max max x1_swing from=$&window_start to=$&window_stop
meas tran x2max max x2_swing from=$&window_start to=$&window_stop
meas tran x1p_high max v(xdut.x1p) from=$&window_start to=$&window_stop
meas tran x1n_high max v(xdut.x1n) from=$&window_start to=$&window_stop
meas tran x1p_low min v(xdut.x1p) from=$&window_start to=$&window_stop
meas tran x1n_low min v(xdut.x1n) from=$&window_start to=$&window_stop
meas tran x2p_high max v(xdut.x2p) from=$&window_start to=$&window_stop
meas tran x2n_high max v(xdut.x2n) from=$&window_start to=$&window_stop
meas tran x2p_low min v(xdut.x2p) from=$&window_start to=$&window_stop
meas tran x2n_low min v(xdut.x2n) from=$&window_start to=$&window_stop
let x1_high = x1p_high*(x1p_high ge x1n_high) + x1n_high*(x1n_high gt x1p_high)
let x1_low = x1p_low*(x1p_low le x1n_low) + x1n_low*(x1n_low lt x1p_low)
let x2_high = x2p_high*(x2p_high ge x2n_high) + x2n_high*(x2n_high gt x2p_high)
let x2_low = x2p_low*(x2p_low le x2n_low) + x2n_low*(x2n_low lt x2p_low)
let x1_top = vdd_level - x1_high
let x2_top = vdd_level - x2_high
let x1_headroom = x1_top*(x1_top le x1_low) + x1_low*(x1_low lt x1_top)
let x2_headroom = x2_top*(x2_top le x2_low) + x2_low*(x2_low lt x2_top)

* CHOPPER EDGES
* Every change of the logic's CHOP between solved points counts once; the chopper must flip
* exactly once a clock through the window.
let chop_level = v(xdut.chop) gt 0.5*vdd_level
let last_point = length(time) - 1
let chop_before = chop_level[0,last_point - 1]
let chop_after = chop_level[1,last_point]
let time_after = time[1,last_point]
let in_window = (time_after gt window_start) * (time_after le window_stop)
let chop_edges = mean(abs(chop_after - chop_before)*in_window)*last_point

* SAMPLED STATE PEAKS
* x1 and x2 are read where the PH2E source starts to fall, when both integrators hold the charge
* of the clock. That instant is a breakpoint, so the value is a solved point, not an interpolation.
let points = length(time)
let x1_state = 0
let x2_state = 0
let samples = 0
let k = floor((window_start - 10e-9)/period)
while k le floor((window_stop - 10e-9)/period) + 1
  let sample = 10e-9 + k*period + period - 4e-9
  if sample ge window_start
    if sample le window_stop
      let index = points - floor(mean(time ge sample - 1e-12)*points + 0.5)
      if abs(time[index] - sample) gt 1e-12
        echo "loop: no solved point at the state sample at $&sample s"
        quit 1
      end
      let x1_sample = abs(x1_diff[index])
      let x2_sample = abs(x2_diff[index])
      let x1_state = x1_state*(x1_state ge x1_sample) + x1_sample*(x1_sample gt x1_state)
      let x2_state = x2_state*(x2_state ge x2_sample) + x2_sample*(x2_sample gt x2_state)
      let samples = samples + 1
    end
  end
  let k = k + 1
end
if samples ne 128
  echo "loop: $&samples state samples in the window, not 128"
  quit 1
end

* STATE TRACE
* One line a clock from the clock before the integrators' reset is released, for the loop bench's
* comparison with the model: x1, x2 and DOUT where PH2E starts to fall, and the summing node
* where PH1E starts to fall, just ahead of the strobe. Clock 0 is the first that integrates.
* The release of RSTI at the start of its PH1 leaves a few mV on x1 and x2, so their values at
* the end of that PH1 are the state that the model starts from. The common modes of x1 and x2
* against VCM at the strobes of clocks 0 to 127 are printed because they move the outer trip points.
let ready_clock = floor((tready - 10e-9)/period)
let sum_diff = v(xdut.xquant.sump) - v(xdut.xquant.sumn)
let x1_cm = (v(xdut.x1p) + v(xdut.x1n))/2 - v(vcm_src)
let x2_cm = (v(xdut.x2p) + v(xdut.x2n))/2 - v(vcm_src)
let x1_cm_sum = 0
let x2_cm_sum = 0
let code_sum = 0
let k = ready_clock - 1
while k le ready_clock + 129
  let strobe_time = 10e-9 + k*period + period/2 - 4e-9
  let state_time = 10e-9 + k*period + period - 4e-9
  let strobe_index = points - floor(mean(time ge strobe_time - 1e-12)*points + 0.5)
  let state_index = points - floor(mean(time ge state_time - 1e-12)*points + 0.5)
  if abs(time[strobe_index] - strobe_time) gt 1e-12
    echo "loop: no solved point at the strobe sample at $&strobe_time s"
    quit 1
  end
  if abs(time[state_index] - state_time) gt 1e-12
    echo "loop: no solved point at the state sample at $&state_time s"
    quit 1
  end
  let clock = k - ready_clock
  let trace_code = code[state_index]
  let trace_x1 = x1_diff[state_index]/0.6
  let trace_x2 = x2_diff[state_index]/0.6
  let trace_sum = sum_diff[strobe_index]
  let trace_chop = chop_level[state_index]
  echo "state $&clock $&trace_code $&trace_x1 $&trace_x2 $&trace_sum $&trace_chop"
  if clock eq 0
    let start_x1_fs = x1_diff[strobe_index]/0.6
    let start_x2_fs = x2_diff[strobe_index]/0.6
  end
  if clock ge 0
    if clock lt 128
      let x1_cm_sum = x1_cm_sum + x1_cm[strobe_index]
      let code_sum = code_sum + trace_code
      let x2_cm_sum = x2_cm_sum + x2_cm[strobe_index]
    end
  end
  let k = k + 1
end

* FIGURES
let mean_code = code_sum/128
let mean_fs = (2*mean_code - 3)/3
let code_error_fs = abs(mean_fs - dc_fs)
let power_mw = 1e3*ptotal
let ready_us = 1e6*(tready - release)
let x1_peak_fs = x1_state/0.6
let x2_peak_fs = x2_state/0.6
let x1_excursion_fs = x1max/0.6
let x2_excursion_fs = x2max/0.6
echo "mean_fs = $&mean_fs"
echo "code_error_fs = $&code_error_fs"
echo "power_mw = $&power_mw"
echo "ready_us = $&ready_us"
echo "x1_peak_fs = $&x1_peak_fs"
echo "x2_peak_fs = $&x2_peak_fs"
echo "x1_excursion_fs = $&x1_excursion_fs"
echo "x2_excursion_fs = $&x2_excursion_fs"
echo "x1_headroom_v = $&x1_headroom"
echo "x2_headroom_v = $&x2_headroom"
let chop_edges_per_clock = chop_edges/128
echo "chop_edges = $&chop_edges"
echo "chop_edges_per_clock = $&chop_edges_per_clock"
echo "start_x1_fs = $&start_x1_fs"
echo "start_x2_fs = $&start_x2_fs"
let x1_cm_mv = 1e3*x1_cm_sum/128
let x2_cm_mv = 1e3*x2_cm_sum/128
echo "x1_cm_mv = $&x1_cm_mv"
echo "x2_cm_mv = $&x2_cm_mv"
.endc
.end
