Darvox logic through short PD pulses, switched supply and routed cells

* TIMING
* The logic runs alone on a 20 ns clock, so that 33 clocks between pulses take it out of reset
* and past READY. CLK is gated low from 73 ns before each PD fall to 67 ns after it, so that the
* state read 50 ns after the fall is what the reset left, whenever the reset ends.
.param period=20n
.param segment=800n
.param fall0=217n
.param fall1={fall0 + segment} fall2={fall0 + 2*segment} fall3={fall0 + 3*segment}
.param fall4={fall0 + 4*segment} fall5={fall0 + 5*segment}
.param width1=2n width2=5n width3=10n width4=20n width5=50n
.param tstop={fall5 + 80n}
.csparam segment={segment} fall0={fall0}

* SUPPLY
vvdd vdd 0 pwl(0 0 100n {vdd})

* POWER-DOWN
* High from the supply ramp to the first release, then one pulse a segment.
vpd pd_src 0 pwl(0 0 100n {vdd} {fall0} {vdd} {fall0 + 0.2n} 0
+ {fall1 - width1} 0 {fall1 - width1 + 0.2n} {vdd} {fall1} {vdd} {fall1 + 0.2n} 0
+ {fall2 - width2} 0 {fall2 - width2 + 0.2n} {vdd} {fall2} {vdd} {fall2 + 0.2n} 0
+ {fall3 - width3} 0 {fall3 - width3 + 0.2n} {vdd} {fall3} {vdd} {fall3 + 0.2n} 0
+ {fall4 - width4} 0 {fall4 - width4 + 0.2n} {vdd} {fall4} {vdd} {fall4 + 0.2n} 0
+ {fall5 - width5} 0 {fall5 - width5 + 0.2n} {vdd} {fall5} {vdd} {fall5 + 0.2n} 0)
rpd pd_src pd 50

* CLOCK
* The enable moves only while the free clock is low.
vclkfree clkfree 0 pulse(0 {vdd} 10n 0.2n 0.2n {period/2 - 0.2n} {period})
vclken clken 0 pwl(0 0 {fall0 + 67n} 0 {fall0 + 67.5n} 1
+ {fall1 - 73n} 1 {fall1 - 72.5n} 0 {fall1 + 67n} 0 {fall1 + 67.5n} 1
+ {fall2 - 73n} 1 {fall2 - 72.5n} 0 {fall2 + 67n} 0 {fall2 + 67.5n} 1
+ {fall3 - 73n} 1 {fall3 - 72.5n} 0 {fall3 + 67n} 0 {fall3 + 67.5n} 1
+ {fall4 - 73n} 1 {fall4 - 72.5n} 0 {fall4 + 67n} 0 {fall4 + 67.5n} 1
+ {fall5 - 73n} 1 {fall5 - 72.5n} 0)
bclk clk_src 0 v = v(clkfree)*v(clken)
rclk clk_src clk 50

* QUANTISER CODE
* Level 2 throughout, so the pointer steps 2, 1, 0, 2, 1 after READY and DOUT is 2.
rtherm0 vdd therm0 1k
rtherm1 vdd therm1 1k
rtherm2 therm2 0 1k

* SUPPLY SWITCH AND LOGIC
xsupply vdd 0 pd vddl rst logic_supply
xlogic vddl 0 clk rst therm2 therm1 therm0 sel2 sel1 sel0 chop rsti dout1 dout0 ready logic
.include cir/logic_cells_view.spice

* LOADS
csel0 sel0 0 30f
csel1 sel1 0 30f
csel2 sel2 0 30f
cchop chop 0 30f
crsti rsti 0 40f
cdout0 dout0 0 20f
cdout1 dout1 0 20f
cready ready 0 20f

* SIMULATION
* The step is held to 0.5 ns. With 2 ns the run stopped on a time step too small at a clock edge
* after the 5 ns pulse, at slow and at fast, with or without the shunt of the whole-macro decks.
.option rshunt=1e12
.tran 0.1n {tstop} 0 0.5n

.control
set num_threads=1
save v(vdd) v(pd) v(rst) v(vddl)
+ v(xlogic.xcells.sync_1_) v(xlogic.xcells.sync_0_) v(xlogic.xcells.net8)
+ v(xlogic.xcells.pointer_1_) v(xlogic.xcells.pointer_0_) v(xlogic.xcells.net7)
+ v(xlogic.xcells.net6) v(xlogic.xcells.net5) v(xlogic.xcells.count_4_)
+ v(xlogic.xcells.count_3_) v(xlogic.xcells.count_2_) v(xlogic.xcells.count_1_)
+ v(xlogic.xcells.count_0_)
run

let points = length(time)
let half = v(vdd)[points - 1]/2

* FLIP-FLOP OUTPUTS
* Q of each sg13g2_dfrbpq_1 of the routed netlist; every one resets to 0. net8 is READY, net7
* and net6 are DOUT, net5 is CHOP.
let flops = 0*v(vdd)
let chop = v(xlogic.xcells.net5) gt half
let pointer = (v(xlogic.xcells.pointer_1_) gt half) + (v(xlogic.xcells.pointer_0_) gt half)
foreach node sync_1_ sync_0_ net8 pointer_1_ pointer_0_ net7 net6 net5 count_4_ count_3_ count_2_ count_1_ count_0_
  let flops = flops + (v(xlogic.xcells.$node) gt half)
end

* SUPPLY DROOP AT THE CLOCK EDGES
* Running from READY to the end of the first segment.
let droop_from = fall0 + 600n
let droop_to = fall0 + segment - 100n
meas tran vddl_low min v(vddl) from=$&droop_from to=$&droop_to
let vddl_droop_mv = 1e3*(2*half - vddl_low)

* EACH PULSE
* Nine flip-flops are set before each pulse: both of the synchroniser, READY, three of the
* count (26), pointer 1, DOUT 2 and CHOP.
let total = 0
let release_fraction = 1
let k = 1
foreach pulse 2 5 10 20 50
  let width = $pulse*1e-9
  let fall = fall0 + k*segment
  let before = fall - 70n
  let after = fall + 50n
  let ibefore = points - floor(mean(time ge before)*points + 0.5)
  let iafter = points - floor(mean(time ge after)*points + 0.5)
  if flops[ibefore] ne 9 or chop[ibefore] eq 0 or pointer[ibefore] eq 0
    echo "pd_pulse: the logic was not in its running state before the $pulse ns pulse"
    quit 1
  end

  let start = fall - width - 1n
  let trise = -1
  let tfall = -1
  meas tran trise when v(rst)=$&half rise=1 td=$&start
  meas tran tfall when v(rst)=$&half fall=1 td=$&start
  if trise lt 0 or tfall lt trise or tfall gt after - 5n
    echo "pd_pulse: no reset ended before the read for the $pulse ns pulse"
    quit 1
  end
  meas tran vddl_end find v(vddl) at=$&tfall
  meas tran vddl_min min v(vddl) from=$&start to=$&after

  let count = flops[iafter]
  let total = total + count
  if vddl_end/(2*half) lt release_fraction
    let release_fraction = vddl_end/(2*half)
  end
  let release_ns = 1e9*(tfall - fall)
  echo "flops_not_reset_{$pulse}ns = $&count"
  echo "release_{$pulse}ns_ns = $&release_ns"
  echo "vddl_release_{$pulse}ns_v = $&vddl_end"
  echo "vddl_min_{$pulse}ns_v = $&vddl_min"
  let k = k + 1
end

echo "vddl_droop_mv = $&vddl_droop_mv"
echo "flops_not_reset = $&total"
echo "vddl_release_fraction = $&release_fraction"
.endc
.end
