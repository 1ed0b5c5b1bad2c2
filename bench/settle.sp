int1 settling

.param tclk=162.76n tedge=0.2n nclk=10
.param tlast={nclk*tclk}
.param tstop={tlast+400n}
.csparam tlast={tlast} tstop={tstop} tend={tlast+tclk/2-4n}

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
.include cir/bias.spice
.include bench/bias_lines.inc

* INPUT AT ZERO
VINP inps 0 {vcm}
RINP inps inp 200
VINN inns 0 {vcm}
RINN inns inn 200

* PHASES
* The run opens in PH2, where every top plate and the boot capacitors have a DC path.
* Periodic phases run for nclk clocks, then PH2 rises once more at tlast and stays high.
VPH1R ph1r 0 pulse(0 1 {tclk/2} {tedge} {tedge} {tclk/2-3n-tedge} {tclk})
VPH1ER ph1er 0 pulse(0 1 {tclk/2} {tedge} {tedge} {tclk/2-4n-tedge} {tclk})
VPH2R ph2r 0 pulse(0 1 0 {tedge} {tedge} {tclk/2-3n-tedge} {tclk})
VPH2ER ph2er 0 pulse(0 1 0 {tedge} {tedge} {tclk/2-4n-tedge} {tclk})
VWIN win 0 pwl(0 1 {tlast-2n} 1 {tlast-2n+tedge} 0)
VLAST last 0 pwl(0 0 {tlast} 0 {tlast+tedge} 1)
BP1 p1s 0 v={vdd}*v(ph1r)*v(win)
BP1B p1bs 0 v={vdd}*(1-v(ph1r)*v(win))
BP1E p1es 0 v={vdd}*v(ph1er)*v(win)
BP1EB p1ebs 0 v={vdd}*(1-v(ph1er)*v(win))
BP2 p2s 0 v={vdd}*(v(ph2r)*v(win)+v(last))
BP2B p2bs 0 v={vdd}*(1-v(ph2r)*v(win)-v(last))
BP2E p2es 0 v={vdd}*(v(ph2er)*v(win)+v(last))
BP2EB p2ebs 0 v={vdd}*(1-v(ph2er)*v(win)-v(last))
RP1 p1s p1 50
RP1B p1bs p1b 50
RP1E p1es p1e 50
RP1EB p1ebs p1eb 50
RP2 p2s p2 50
RP2B p2bs p2b 50
RP2E p2es p2e 50
RP2EB p2ebs p2eb 50

* LOGIC
* SEL alternates between +1/3 and -1/3 of full scale while in reset, then every unit sends
* its P side to VREFP for the last PH2. The reset is released just before the last PH1.
VSEL0 sel0s 0 {vdd}
RSEL0 sel0s sel0 50
VTOGGLE toggle 0 pulse(0 1 {tclk-2n} {tedge} {tedge} {tclk-tedge} {2*tclk})
VFULL full 0 pwl(0 0 {tlast-2n} 0 {tlast-2n+tedge} 1)
BSEL1 sel1s 0 v={vdd}*max(v(toggle),v(full))
RSEL1 sel1s sel1 50
BSEL2 sel2s 0 v={vdd}*v(full)
RSEL2 sel2s sel2 50
VRST rsts 0 pwl(0 {vdd} {tlast-tclk/2-2n} {vdd} {tlast-tclk/2-2n+tedge} 0)
RRST rsts rsti 50
* CHOP flips 1 ns after every PH1 rise, as the logic's toggle does. It is low from the last
* PH1 on, and the window keeps it low through the long last PH2.
VCHOPR chopr 0 pulse(0 1 {tclk/2+1n} {tedge} {tedge} {tclk-tedge} {2*tclk})
BCHOP chops 0 v={vdd}*v(chopr)*v(win)
RCHOP chops chop 50

* STARTING POINT
* The CMC line has no DC path, so it starts near VBP with the outputs at VCM.
.ic v(xdut.cmc)={vdd-0.62} v(x1p)={vcm} v(x1n)={vcm}

* DEVICE UNDER TEST
XDUT vdd vss pd vbn vbp vcmi vcm vrefp vrefn inp inn p1 p1b p1e p1eb p2 p2b p2e p2eb
+ sel0 sel1 sel2 chop rsti x1p x1n int1

* NEXT STAGES
.include bench/int1_loads.inc

.control
set num_threads=1
save x1p x1n
tran 0.1n $&tstop
let vdiff = v(x1p)-v(x1n)
let settle_time_ns = -1
meas tran vstart find vdiff at=$&tlast
meas tran vfinal find vdiff at=$&tstop
let step = vfinal-vstart
let step_mv = step*1000
let band = 1e-3*abs(step)
let error = abs(vdiff-vfinal)
meas tran tlastout when error=band cross=last
let settle_time_ns = (tlastout-tlast)*1e9
echo "step_mv = $&step_mv"

* ERROR LEFT WHERE A CLOCKED PH2E WOULD FALL
meas tran vend find vdiff at=$&tend
let end_error_ppm = 1e6*(vfinal-vend)/step
echo "end_error_ppm = $&end_error_ppm"
if abs(step) > 0.5
  if settle_time_ns > 0
    echo "time_ns = $&settle_time_ns"
  end
end
.endc

.end
