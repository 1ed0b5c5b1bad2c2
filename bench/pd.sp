Darvox power-down current, entered from a running loop

.include bench/macro_stimulus.inc

* The loop runs at +0.5 FS until PD rises again at toff.
.param dc_fs=0.5
.param toff=7u
.param tstop=11u

.include cir/darvox.spice
.include cir/logic_cells_view.spice

.control
save v(ready) i(vvdd) i(vvrefp) i(vvrefn) i(vvcm)
run

* RUNNING BEFORE POWER-DOWN
meas tran tready when v(ready)=0.5 rise=1
if tready gt 6.5e-6
  echo "pd: the loop was not running before power-down"
  quit 1
end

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
.endc
.end
