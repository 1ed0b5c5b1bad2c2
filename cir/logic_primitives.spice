* Gates of the logic netlist that tcl/logic_gates.tcl writes, as XSPICE digital models.
* Each gate takes 1 ps: the routed delay of the logic is lumped at the outputs of the macro's
* logic instance (cir/darvox.spice), so a path's delay does not depend on how Yosys splits it.
* The flip-flops sample on the rising clock and clear while R is high, as the RTL's
* asynchronous power-down reset does.

.subckt logic_not A Y
a1 A Y gate_not
.model gate_not d_inverter rise_delay=1p fall_delay=1p input_load=1f
.ends logic_not

.subckt logic_and A B Y
a1 [A B] Y gate_and
.model gate_and d_and rise_delay=1p fall_delay=1p input_load=1f
.ends logic_and

.subckt logic_nand A B Y
a1 [A B] Y gate_nand
.model gate_nand d_nand rise_delay=1p fall_delay=1p input_load=1f
.ends logic_nand

.subckt logic_or A B Y
a1 [A B] Y gate_or
.model gate_or d_or rise_delay=1p fall_delay=1p input_load=1f
.ends logic_or

.subckt logic_nor A B Y
a1 [A B] Y gate_nor
.model gate_nor d_nor rise_delay=1p fall_delay=1p input_load=1f
.ends logic_nor

.subckt logic_xor A B Y
a1 [A B] Y gate_xor
.model gate_xor d_xor rise_delay=1p fall_delay=1p input_load=1f
.ends logic_xor

.subckt logic_xnor A B Y
a1 [A B] Y gate_xnor
.model gate_xnor d_xnor rise_delay=1p fall_delay=1p input_load=1f
.ends logic_xnor

.subckt logic_dffr C D R Q
a1 D C NULL R Q NULL gate_dffr
.model gate_dffr d_dff clk_delay=1p set_delay=1p reset_delay=1p ic=0 rise_delay=1p
+ fall_delay=1p data_load=1f clk_load=1f set_load=1f reset_load=1f
.ends logic_dffr

.subckt logic_high Y
a1 Y gate_high
.model gate_high d_pullup load=1f
.ends logic_high

.subckt logic_low Y
a1 Y gate_low
.model gate_low d_pulldown load=1f
.ends logic_low
