Darvox power-down current, entered from a running loop

.include bench/macro_stimulus.inc

* The loop runs at +0.5 FS until PD rises again at toff.
.param dc_fs=0.5
.param toff=7u
.param tstop=11u

* PULL-UPS AT THE ACCELERATOR
* 1 nA into each output held at VSS, from a supply of its own that is up from the start, so it
* stays out of the supply current. Pull-ups on a supply that ramped with VDD stopped the run at
* slow on a time step too small in the ramp.
vpullup pullup 0 {vdd}
rpready pullup ready {vdd/1n}
rpdout0 pullup dout0 {vdd/1n}
rpdout1 pullup dout1 {vdd/1n}

.include cir/darvox.spice
.include cir/logic_cells_view.spice

.control
save v(ready) v(dout0) v(dout1) v(vdd) v(xdut.vddl) i(vvdd) i(vvrefp) i(vvrefn) i(vvcm)
run

* RUNNING BEFORE POWER-DOWN
meas tran tready when v(ready)=0.5 rise=1
if tready gt 6.5e-6
  echo "pd: the loop was not running before power-down"
  quit 1
end

* LOGIC SUPPLY DROOP WHILE RUNNING
let droop_from = tready + 2*period
meas tran vddl_low min v(xdut.vddl) from=$&droop_from to=6.9u
meas tran vdd_level find v(vdd) at=6.9u
let vddl_droop_mv = 1e3*(vdd_level - vddl_low)
echo "vddl_droop_mv = $&vddl_droop_mv"

* LAST MICROSECOND, 3 US AFTER PD RISES
meas tran ivdd avg i(vvdd) from=10u to=11u
meas tran irefp avg i(vvrefp) from=10u to=11u
meas tran irefn avg i(vvrefn) from=10u to=11u
meas tran ivcm avg i(vvcm) from=10u to=11u
let current_ua = 1e6*(abs(ivdd) + abs(irefp) + abs(irefn) + abs(ivcm))
let vdd_ua = 1e6*abs(ivdd)
let references_ua = 1e6*(abs(irefp) + abs(irefn) + abs(ivcm))
echo "current_ua = $&current_ua"
echo "vdd_ua = $&vdd_ua"
echo "references_ua = $&references_ua"

* OUTPUTS IN POWER-DOWN
meas tran ready_pd max v(ready) from=10u to=11u
meas tran dout0_pd max v(dout0) from=10u to=11u
meas tran dout1_pd max v(dout1) from=10u to=11u
compose outputs values $&ready_pd $&dout0_pd $&dout1_pd
let outputs_pd_v = vecmax(outputs)
echo "outputs_pd_v = $&outputs_pd_v"
.endc
.end
