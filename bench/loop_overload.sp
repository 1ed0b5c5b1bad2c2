Darvox whole macro, +1.0 FS overload after READY, then 0 FS and recovery

.include bench/macro_stimulus.inc
.include cir/darvox.spice
.include cir/logic_gates_view.spice

* READY rises about 28 clocks after the release, so the input steps to 0 FS about 30 clocks
* after READY. The step falls in PH2, while the input switches are open.
.param dc_fs=1.0
.param step_fs=-1.0
.param tstep={tpd + 58*period}
.param tstop={tpd + 160*period}

.control
save v(dcfs) v(stepfs) v(tstepv) v(dout0) v(dout1) v(ready) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(vdd)
run
let overload_fs = v(dcfs)[0]
let final_fs = overload_fs + v(stepfs)[0]
let tstep = v(tstepv)[0]
let tstop = time[length(time) - 1]
meas tran tready when v(ready)=0.5 rise=1
let vdd_level = v(vdd)[length(time) - 1]
let code = (2*v(dout1) + v(dout0))/vdd_level
let x1_diff = v(xdut.x1p) - v(xdut.x1n)
let x2_diff = v(xdut.x2p) - v(xdut.x2n)

* CLOCKS
* DOUT is read 60 ns after each CLK rise, well after the logic has updated it. The states are
* read 1.7 ns before PH2E falls, on a 1 ns grid interpolated from the solved points (the loop
* bench reads them at the PH2E breakpoint itself).
let ready_clock = floor((tready - 10e-9)/period) + 1
let step_clock = floor((tstep - 10e-9)/period) + 1
let last_clock = floor((tstop - 10e-9)/period) - 1
let overload_clocks = step_clock - ready_clock
set ready_clock = $&ready_clock
set step_clock = $&step_clock
set last_clock = $&last_clock
set final_fs = $&final_fs
set tranplot = $curplot
linearize code x1_diff x2_diff
let clocks = $last_clock - $step_clock
let codes = vector(clocks)
let k = 0
while k lt clocks
  let index = floor((10e-9 + ($step_clock + 1 + k)*period + 60e-9)/1e-9 + 0.5)
  let codes[k] = (2*code[index] - 3)/3
  let k = k + 1
end

* SAMPLED STATE PEAKS FROM READY
let x1_state = 0
let x2_state = 0
let k = $ready_clock
while k le $last_clock
  let index = floor((10e-9 + k*period + period - 5.7e-9)/1e-9 + 0.5)
  let x1_sample = abs(x1_diff[index])
  let x2_sample = abs(x2_diff[index])
  let x1_state = x1_state*(x1_state ge x1_sample) + x1_sample*(x1_sample gt x1_state)
  let x2_state = x2_state*(x2_state ge x2_sample) + x2_sample*(x2_sample gt x2_state)
  let k = k + 1
end

* RECOVERY
* The first clock after the step from which the next 16 codes average within 0.02 FS of the input
let recovery = -1
let n = 0
while n le clocks - 16
  if recovery lt 0
    let window_mean = mean(codes[n,n + 15])
    if abs(window_mean - $final_fs) le 0.02
      let recovery = n
    end
  end
  let n = n + 1
end

* MEAN CODE OVER THE LAST 64 CLOCKS
let tail_mean = mean(codes[clocks - 64,clocks - 1])
set recovery = $&recovery
set tail_mean = $&tail_mean
set x1_state = $&x1_state
set x2_state = $&x2_state
set clocks = $&clocks
setplot $tranplot
if $recovery lt 0
  echo "loop_overload: no recovery within $clocks clocks of the step"
  let recovery_clocks = 999
else
  let recovery_clocks = $recovery
end
let code_error_fs = abs($tail_mean - $final_fs)
let x1_peak_fs = $x1_state/0.6
let x2_peak_fs = $x2_state/0.6
echo "overload_clocks = $&overload_clocks"
echo "recovery_clocks = $&recovery_clocks"
echo "code_error_fs = $&code_error_fs"
echo "x1_peak_fs = $&x1_peak_fs"
echo "x2_peak_fs = $&x2_peak_fs"
.endc
.end
