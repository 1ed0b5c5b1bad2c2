# Loop runs take longer than their CPU budget

The architecture budgets one loop run (one DC input, about 160 clocks) at 5 minutes on one
thread. The first cut has about 410 MOSFETs on the PSP model through OSDI, and one matrix load
costs about 1.7 ms. The whole-macro decks run gear at reltol = 1e-3 with a 1 ns step limit. A
loop run at typical, +0.5 FS, took 676 s of CPU (`signoff sim signoff/darvox.toml loop --corner tt
--at dc_fs=0.5`, schematic, on a machine shared with other runs), so the budget is not met yet.

## Where the time goes

We profiled the loop deck cut to 43 clocks with `rusage all`, by running signoff's generated deck
directly in ngspice. Between the phase edges the 1 ns limit sets every step (about 150 points a
clock). Each of the six source edge groups of a clock (PH2E, PH2 falling; PH1, PH1E, CLK rising;
PH1E, CLK falling; PH1 falling; PH2, PH2E rising) costs 35 to 60 points at steps of 20 to 40 ps,
set by the truncation error of the phase drivers and the switches. Newton failures play no part
(itl4 = 25 changed nothing), so the rejected points are truncation-error rejections.

ngspice lowers trtol from 7 to 1 in any circuit with XSPICE devices, unless `set xtrtol` says
otherwise, and that is the largest single factor.

| Attempt (43 clocks, tt, +0.5 FS) | CPU (s) | Accepted | Rejected | Iterations |
|---|---|---|---|---|
| gear, reltol 1e-3, 1 ns limit (as committed) | 156 | 20,787 | 4,705 | 81,945 |
| as above, `.option newtrunc` | 181 | 20,787 | 4,705 | 81,945 |
| xtrtol 7 | 99 | 13,823 | 1,995 | 50,982 |
| xtrtol 7, itl4 25 | 104 | 13,823 | 1,995 | 50,982 |
| xtrtol 7, KLU | 101 | 13,823 | 1,995 | 50,982 |
| xtrtol 7, vntol 1e-5, 2 ns limit, KLU | 98 | 10,809 | 2,021 | 44,927 |
| xtrtol 7, trap | 110 | 12,189 | 1,128 | 47,122 |
| xtrtol 7, 2 ns limit | 89 | 10,809 | 2,021 | 44,991 |
| xtrtol 7, 4 ns limit, KLU | 93 | 9,420 | 2,036 | 42,278 |
| xtrtol 7, 8 ns limit, KLU | 81 | 8,791 | 2,037 | 41,013 |
| xtrtol 7, 4 ns limit, KLU, reltol 2e-3 | 73 | 7,935 | 1,313 | 34,928 |
| xtrtol 15, 1 ns limit, KLU | 92 | 12,273 | 1,016 | 43,939 |
| xtrtol 15, 2 ns limit, KLU | 78 | 9,174 | 1,025 | 37,430 |
| xtrtol 15, 4 ns limit, KLU | 76 | 7,759 | 1,042 | 34,593 |
| xtrtol 15, 8 ns limit, KLU | 68 | 7,124 | 1,042 | 33,186 |

CPU seconds vary by about 20% with the load of the machine, so the iterations are the figure to
compare. No run printed a co-simulation time reversal.

## Whole runs

| Settings | Corner | CPU (s) | Code error (FS) | Power (mW) | x1, x2 peak (FS) |
|---|---|---|---|---|---|
| as committed | tt | 676 to 750 | 0.0020 | 1.0454 | 0.549, 0.390 |
| xtrtol 7, 8 ns limit, KLU | tt | 354 | 0.0020 | 1.0453 | 0.536, 0.411 |
| xtrtol 15, 8 ns limit, KLU | tt | 245 | 0.0019 | 1.0453 | 0.553, 0.414 |
| xtrtol 15, 8 ns limit, KLU | fast | 232 | 0.0040 | 1.7215 | 0.881, 0.736 |
| xtrtol 15, 8 ns limit, KLU | slow | 230 | 0.3334 | 0.4814 | 1.751, 1.776 |
| xtrtol 15, 1 ns limit, KLU | slow | 286 | 0.3335 | 0.4828 | 1.750, 1.776 |
| xtrtol 7, 8 ns limit, KLU | slow | 275 | 0.0279 | 0.6167 | 1.635, 1.776 |

All runs are schematic, at +0.5 FS, 128 clocks from READY. The first row is `signoff sim`; the
others ran signoff's generated deck with the settings changed. The peaks of the first three rows
were taken on a 1 ns interpolated grid and move by a few percent with the step limit, so the loop
testbench now reads them at a solved breakpoint.

At slow every setting with a raised trtol drives both integrators into the rails and the mean code
far from the input, while the committed settings met the row at slow (0.002 FS in the last
sign-off run). The cause was not the truncation error but the co-simulation: a looser tolerance
rejects more steps, and d_cosim drops a logic output scheduled in a rejected step, so SEL stuck
against the code and the loop ran away (doc/notes/loop-cosim-lost-events.md). The same happened
with the committed settings once int1 was extracted, at fast and -0.5 FS.

## Logic as ngspice gates

The whole-macro decks now simulate the logic as ngspice's own event-driven gates, which follow a
rejected step back, so the 1 ns step limit has no purpose left. bench/macro_stimulus.inc sets
gear, reltol = 1e-3, KLU and an 8 ns step limit, and signoff/darvox.toml sets xtrtol = 7,
ngspice's default truncation tolerance for an analog circuit. With the extracted int1 a run has
2,443 equations, against about 1,500 with the schematic.

| Attempt (extracted int1, whole run) | Corner, input | CPU (s) | Time points | Iterations | Code error (FS) |
|---|---|---|---|---|---|
| 1. Icarus logic, committed settings (trtol 1, 1 ns) | fast, -0.5 FS | 1,146 | | | 0.382 (SEL stuck) |
| 2. XSPICE gates, xtrtol 7, 8 ns, KLU | slow, +0.5 FS | 486 | 41,831 | 161,358 | 0.000012 |
| 3. XSPICE gates, xtrtol 15, 8 ns, KLU | slow, +0.5 FS | 378 | 32,494 | 130,809 | 0.000091 |
| 2 (signoff sim) | fast, -0.5 FS | 458 | | | 0.0019 |
| 2 (signoff sim) | slow, +0.5 FS | 458 | | | 0.000012 |

Attempts 2 and 3 are signoff's generated deck with `rusage all`, run directly in ngspice on a
machine that ran five other simulations. Both give the same state peaks (x1 0.455 FS, x2
0.449 FS) and power (0.6266 mW). About 3.9 Newton iterations a time point at about 3 ms each:
the phase edges, not the step limit, set the time points (about 260 a clock against the 20 that
the 8 ns limit alone would take).

The decks keep xtrtol = 7: a tolerance looser than ngspice's default would buy another fifth of
the time, and the budget of 5 CPU minutes a run is still not met (about 8 minutes at slow). It
stays on the pending list with this figure. What is left is the cost of one iteration with the
extracted core (the PSP devices' internal nodes and about 1,900 coupling capacitors), and the
points that each phase edge takes.

## Length of CI

`bash .ci/run` on a clean clone of commit 0561bcb, with an empty HOME, on 8 cores: 1,774 s
(29.6 minutes), of which the macro's spec rows took 1,570 s. Its nine loop runs took 517 to
637 s each, one core each with eight simulations at a time, the three wake-up runs 503 to 528 s
and the pd run 171 s. The simulations of both configurations add up to 12,633 s (the sum of
each run's time from its command file to its log, which includes the dwa flow's OpenROAD run),
so a machine with 2 cores would need about 105 minutes for them, close to CI's limit of two
hours; the loop runs' CPU time still matters.

A second run on a clean clone of commit 3a4182d, which changes only documents and the pending
list, passed in 1,591 s with the same table of figures.

With the loop model in the loop bench (commit 64dc7db), every loop run also simulates the
blocks that the model takes its parameters from at its corner: OTA1, OTA2, the int1 settling
bench and the comparator offset search, about 2.5 minutes. `bash .ci/run` on a clean clone of
64dc7db with an empty HOME took 2,170 s on 8 cores. Its nine loop runs took 667 to 681 s each,
the model run 260 s and the pd run, with the logic as standard cells, 421 s. The runs of the
macro's configuration add up to 14,004 s under eight runs at a time, which puts a 2-core
machine at about two hours, CI's limit; the CPU time is lower than that sum, since every run
shared the cores, but it was not measured apart.

## With the chopped OTA1

The chopper adds 8 switches, 4 drive devices and the 16 devices of the retiming flip-flop to the
drawn int1. A loop run at slow and 0 FS (`signoff sim signoff/darvox.toml loop --corner slow --at
dc_fs=0`, extracted int1, on a machine shared with a sign-off run) took 805 s of user CPU with the
block runs of the model comparison, and a schematic loop run at tt and +0.5 FS took 545 s without
them. The row stays on the pending list.

The whole of CI on a clean clone of commit b9165b8 (`HOME=$(mktemp -d) bash .ci/run`, 8 cores)
took 2,755 s, against 3,128 s for the CI run of the landing before the chopper; the aim is 30 minutes, so CI is
still 16 minutes over it.

With the preamplified quantiser and the supply-good reset of the logic, the same run
(`/usr/bin/time -v signoff sim signoff/darvox.toml loop --corner slow --at dc_fs=0 -j 1`, on an
earlier commit of this design that did not land, extracted int1, block runs of the model
comparison included) took 831 s of user CPU and 13.9 minutes of wall time, on a machine shared
with other runs, against 805 s before the preamplifiers. The same command on commit dc99a9a, with
`make sweep` and two quant_offset runs beside it on 8 cores, took 1,043 s of user CPU and 17.8
minutes of wall time. Its design is the one recovered from that earlier commit; the 26% more
CPU time was not traced to the netlists, the machine's clock or its load. The row stays on the
pending list.

Two CI runs on clean clones of earlier commits of this design, which did not land, took 3,425 s
(with a few short runs beside it) and 3,289 s (alone) on 8 cores, with the macro's spec rows at
2,910 and 2,790 s.

The whole of CI on a clean clone of commit 888e05f (`HOME=$(mktemp -d) bash .ci/run`, 8 cores,
nothing else running) took 4,354 s, 73 minutes: the macro's spec rows 3,669 s, its planted
faults 310 s. From the times of each run folder's files, its nine loop runs took 1,063 to 1,175 s
each with eight simulations at a time, the three wake-up runs 636 to 685 s, the two pd runs 576
and 598 s, and the two pd_pulse runs 1,086 and 1,098 s, about a quarter longer each than in the
earlier runs, like the loop run measured above. CI is 43 minutes over its aim of 30 minutes,
and the loop runs remain the largest share. A 2-core machine runs two simulations at a time
instead of eight, so by this count (an estimate; CI was not run on 2 cores) its spec rows would
take about four times as long, well past CI's two hours.
