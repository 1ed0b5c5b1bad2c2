int1 offset

.param tclk=162.76n tedge=0.2n
.param tfirst={2.5*tclk+70n} tsecond={8.5*tclk+70n}
.csparam tfirst={tfirst} tsecond={tsecond}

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
.include bench/bias_lines.inc

* SHORTED INPUT
VINP inps 0 {vcm}
RINP inps inp 200
VINN inns 0 {vcm}
RINN inns inn 200

* PHASES
* The run opens in PH2, where every top plate and the boot capacitors have a DC path.
VP1 p1s 0 pulse(0 {vdd} {tclk/2} {tedge} {tedge} {tclk/2-3n-tedge} {tclk})
VP1B p1bs 0 pulse({vdd} 0 {tclk/2} {tedge} {tedge} {tclk/2-3n-tedge} {tclk})
VP1E p1es 0 pulse(0 {vdd} {tclk/2} {tedge} {tedge} {tclk/2-4n-tedge} {tclk})
VP1EB p1ebs 0 pulse({vdd} 0 {tclk/2} {tedge} {tedge} {tclk/2-4n-tedge} {tclk})
VP2 p2s 0 pulse(0 {vdd} 0 {tedge} {tedge} {tclk/2-3n-tedge} {tclk})
VP2B p2bs 0 pulse({vdd} 0 0 {tedge} {tedge} {tclk/2-3n-tedge} {tclk})
VP2E p2es 0 pulse(0 {vdd} 0 {tedge} {tedge} {tclk/2-4n-tedge} {tclk})
VP2EB p2ebs 0 pulse({vdd} 0 0 {tedge} {tedge} {tclk/2-4n-tedge} {tclk})
RP1 p1s p1 50
RP1B p1bs p1b 50
RP1E p1es p1e 50
RP1EB p1ebs p1eb 50
RP2 p2s p2 50
RP2B p2bs p2b 50
RP2E p2es p2e 50
RP2EB p2ebs p2eb 50

* LOGIC
* SEL0 high, SEL2 low and SEL1 toggling give +1/3 and -1/3 of full scale on alternate clocks.
VSEL0 sel0s 0 {vdd}
RSEL0 sel0s sel0 50
VSEL1 sel1s 0 pulse(0 {vdd} {tclk-2n} {tedge} {tedge} {tclk-tedge} {2*tclk})
RSEL1 sel1s sel1 50
VSEL2 sel2s 0 0
RSEL2 sel2s sel2 50
VRST rsts 0 pwl(0 {vdd} {1.5*tclk-2n} {vdd} {1.5*tclk-2n+tedge} 0)
RRST rsts rsti 50
* CHOP flips 1 ns after every PH1 rise, as the logic's toggle does after the clock edge.
VCHOP chops 0 pulse(0 {vdd} {tclk/2+1n} {tedge} {tedge} {tclk-tedge} {2*tclk})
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
tran 1n $&tsecond
let vdiff = v(x1p)-v(x1n)
meas tran xfirst find vdiff at=$&tfirst
meas tran xsecond find vdiff at=$&tsecond
let vos_mv = (xsecond-xfirst)/6*1000
echo "vos_mv = $&vos_mv"
.endc

.end
