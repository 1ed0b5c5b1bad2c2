* TIMING
* PD falls in PH2 while CLK is low. A release that coincides with a CLK edge lost SEL events
* in the Icarus co-simulation that the decks used before the gate netlist; the logic itself
* handles any release time.
.param period=162.76n
.param tpd={10n + 2*period + 100n}
.csparam period={period} release={tpd}

* DEFAULTS
* A deck that needs another input, a second power-down or an input step sets these after the
* include, since the later .param wins.
.param dc_fs=0
.param toff=1
.param step_fs=0 tstep=1

* SUPPLY AND REFERENCES
* VDD ramps with PD high, as the datasheet requires, so pd resets the logic on its rising edge.
vvdd vdd 0 pwl(0 0 100n {vdd})
vvrefp refp_src 0 {vrefp}
vvrefn refn_src 0 {vrefn}
vvcm vcm_src 0 {vcm}
rrefp refp_src refp 50
rrefn refn_src refn 50
rvcm vcm_src vcm 50

* INPUT
vinp inp_src inp_step {vcm + 0.3*dc_fs}
vinn inn_src inn_step {vcm - 0.3*dc_fs}
vinpstep inp_step 0 pwl(0 0 {tstep} 0 {tstep + 0.2n} {0.3*step_fs})
vinnstep inn_step 0 pwl(0 0 {tstep} 0 {tstep + 0.2n} {-0.3*step_fs})
rinp inp_src inp 200
rinn inn_src inn 200

* CLOCK AND PHASES
vclk clk_src 0 pulse(0 {vdd} 10n 0.2n 0.2n {period/2 - 4.2n} {period})
vph1 ph1_src 0 pulse(0 {vdd} 10n 0.2n 0.2n {period/2 - 3.2n} {period})
vph1e ph1e_src 0 pulse(0 {vdd} 10n 0.2n 0.2n {period/2 - 4.2n} {period})
vph2 ph2_src 0 pulse(0 {vdd} {10n + period/2} 0.2n 0.2n {period/2 - 3.2n} {period})
vph2e ph2e_src 0 pulse(0 {vdd} {10n + period/2} 0.2n 0.2n {period/2 - 4.2n} {period})
rclk clk_src clk 50
rph1 ph1_src ph1 50
rph1e ph1e_src ph1e 50
rph2 ph2_src ph2 50
rph2e ph2e_src ph2e 50

* POWER-DOWN
vpd pd_src 0 pwl(0 0 100n {vdd} {tpd} {vdd} {tpd + 0.2n} 0 {toff} 0 {toff + 0.2n} {vdd})
rpd pd_src pd 50

* CONDITIONS READ BACK BY THE CONTROL BLOCKS
vdcfs dcfs 0 {dc_fs}
rdcfs dcfs 0 1meg
vstepfs stepfs 0 {step_fs}
rstepfs stepfs 0 1meg
vtstep tstepv 0 {tstep}
rtstep tstepv 0 1meg

* MACRO AND ITS LOADS
xdut vdd 0 inp inn refp refn vcm clk ph1 ph1e ph2 ph2e pd dout0 dout1 ready darvox
cdout0 dout0 0 20f
cdout1 dout1 0 20f
cready ready 0 20f

* SIMULATION
* Each deck sets tstop. The whole-macro runs use gear at reltol=1e-3, ten times the blocks'
* 1e-4, KLU, and an 8 ns step limit, which the phase edges undercut anyway. The logic's bridges
* and gates are XSPICE devices, for which ngspice would cut the truncation tolerance from 7 to
* 1 and take half as many time points again; signoff/darvox.toml sets xtrtol back to 7, ngspice's
* default for an analog circuit.
.option method=gear reltol=1e-3 klu
* A 1 Tohm shunt on every node, a few nA in all against the microamperes of power-down. Without
* it the loop at slow and 0 FS stopped on a time step too small 142 ns after the PD release.
.option rshunt=1e12
.tran 1n {tstop} 0 8n
