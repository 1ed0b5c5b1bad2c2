# The co-simulation lost SEL events, and the loop ran into the rails

## Failure

In the sign-off run of commit a8e77de the loop at fast, -0.5 FS, read a mean-code error of
0.382 FS, and an earlier loop run at slow with a looser truncation tolerance read 0.333 FS (both
in doc/notes/loop-cpu-time.md). We reran the fast case with signoff's generated deck, saving the
quantiser outputs and SEL. Up to clock 60 after power-down the loop converted normally. At clock
60 the code fell from 2 (Q = 110) to 0 while the DWA pointer stood at 2: the logic's SEL, written
SEL0 SEL1 SEL2, should have gone from 101 through 001 to 000, but ngspice's SEL went to 100 and
stayed there. SEL0
never fell. With one unit on VREFP and the code at 0, the DAC gave -1/3 FS instead of -1 FS, x1
integrated the wrong way, y fell below the lowest threshold, the code stayed 0, and the logic
never changed SEL again, so both integrators stayed in the rails to the end of the run. In the
slow case SEL stuck at 011 with the code at 3. In both, the first of two output changes a few
hundred picoseconds apart was lost.

The same fast deck with the logic compiled at a 1 ps precision (with the committed 1 ns step
limit) failed in the same way (0.429 FS, 946 s of CPU), so the 1 ns tick is not the cause. We
read the source of the d_cosim code model: its header says that it has no support for
abandoning the current time step, and it runs Icarus forward once ngspice reports a step as
done. We take the mechanism to be an output scheduled in a step that ngspice then rejects,
which is dropped while Icarus, already past it, never sends it again; this was not traced
inside ngspice. The more steps ngspice rejects near
the strobe, the more often this happens, which is why a looser truncation tolerance made it
likely at slow and why the extracted core, with its different time steps, met it at fast.

## Fix

The whole-macro decks no longer co-simulate the logic. tcl/logic_gates.tcl has Yosys synthesise
rtl/darvox_logic.sv to generic two-input gates and flip-flops with an asynchronous reset, and
writes them with write_spice; cir/logic_primitives.spice maps each gate to ngspice's own
event-driven models, which back up with a rejected step. The netlist is committed as
cir/darvox_logic_gates.spice, rebuilt by `make rtl`, and compared with the build by signoff's
rebuilt check. The logic's delay is lumped at its outputs (0.72 ns), and each output leaves
through the kit's sg13g2_buf_1 on VDD, so the lines also follow VDD while it ramps.

The first version drove the outputs straight from the bridges, whose high level is the VDD
parameter. At time zero, with VDD at 0 V, RSTI and SEL sat at 1.08 V, and the operating point
failed through gmin and source stepping and fell back to a transient one. With the buffers on
VDD the operating point converges.

## Runs

| Run | Logic | Settings | Code error (FS) | CPU (s) |
|---|---|---|---|---|
| fast, -0.5 FS, extracted int1 (first layout) | Icarus, 1 ns | committed (trtol 1, 1 ns) | 0.382 | 1,146 |
| same | Icarus, 1 ps | committed | 0.429 | 946 |
| same | Icarus, 1 ps | xtrtol 15, 8 ns, KLU | 0.021 | 323 |
| slow, +0.5 FS, extracted int1 (first layout) | Icarus, 1 ps | xtrtol 15, 8 ns, KLU | 0.340 | 321 |
| same | XSPICE gates, no buffers | xtrtol 15, 8 ns, KLU | 0.00007 | 338 |

The runs are signoff's generated decks run directly in ngspice with the settings changed.
