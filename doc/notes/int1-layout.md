# First integrator layout

The first integrator (int1 with its OTA1) is drawn by layout/int1.tcl, a Magic script that places the kit's own device generators and computes every coordinate and wire of this core. `make layout` runs it in batch with the kit's magicrc and writes build/layout/int1.gds, and layout/extblock.py then adds the EXTBlock layer that Magic leaves out of the rppd cells. `make layout-png` draws doc/img/int1_layout.png from the built GDS with layout/png.py. No GDS or .mag is committed.

![int1 layout](../img/int1_layout.png)

## Units

Magic's cap_cmim generator takes at most 30 um a side, so the schematic was redrawn in units that it can place, and LVS compares like with like:

| Capacitor | Schematic before | Units now |
|---|---|---|
| Cu (XCUP0 to XCUN2) | 1.5 pF, 31.62 um | two 0.75 pF units, 22.36 um |
| Ci1 (XCIP, XCIN) | 4.5 pF, 54.77 um | six 0.75 pF units, 22.36 um |
| OTA1 compensation (XCCP, XCCN) | 1.6 pF, 32.7 um | two 0.8 pF units, 23.09 um |

OTA1 is now the subcircuit ota1_core, which int1 instantiates and the layout matches. The subcircuit ota1, with the same ports as before, wraps the core with the estimated plate and wire loads for the ota1 testbench. int1's schematic carries no estimated loads any more, since every bench simulates its extraction through the layout key in signoff/darvox.toml.

## Floorplan

The block is a stack of rows, top to bottom:

- the unit array of Cu and Ci1, six rows of eight 0.75 pF cells with a ring of dummies (both plates on VSS);
- the reference switches and their DAC gating, then the input, top-plate, bootstrap, CMFB and reset switches, in PMOS and NMOS rows;
- the OTA1 PMOS row (output sources, tail, input pair in its own well) and NMOS row (loads and output devices);
- the rppd row (the two 400 kohm mid-point resistors and the nulling resistors) and the row of compensation, mid-point and CMFB sense capacitors beside the output stage;
- the boot, refresh and CMREF capacitors.

In the live 6 x 4 core of the array every P unit sits on a pair of places symmetric about the centre, and the N units are the mirror image of the P units, so each Cu and both Ci1 have their centroid at the array's centre. The input pair is drawn as XM1, XM2, XM2, XM1 (four fingers each) with dummies at both ends. The loads are XM3, XM4, XM4, XM3, the output devices XM5 and XM6 in two such groups, and the output sources XM7 and XM8 alternate in five pieces each, all with shorted dummies at the row ends.

Each transistor row has a tap strip under its devices and a channel of metal3 tracks below it, one track a net. Every source, drain, gate and tap drops to its track on a metal2 stub. Under a capacitor row the tracks run on metal3 beneath the plates: a bottom plate drops through a via stack inside its own footprint, and a top plate leaves on TopMetal1 into the 4 um gap beside its cell and drops there. A net on more than one row has a metal4 trunk left of the block. VDD and VSS have 1.2 um tracks in the transistor rows and 3 um trunks. The two nets of a differential pair never share a boundary: tracks and trunks put a shared net between them, and under a capacitor row the tracks are mirrored about the shared nets.

Every port of int1 is labelled on its trunk (or its only track) in the top cell, in int1's port order. P1EB and P2EB drive nothing inside int1 and have a labelled stub of their own. BP0 and CMC are labelled too, because the sampler and settling testbenches probe them.

## Results

| Figure | Value | Run |
|---|---|---|
| DRC (kit deck) | 0 errors | `signoff run signoff/int1.toml` in `bash .ci/run`, clean clone of commit 0561bcb |
| LVS | match | same run |
| int1.area_um2 | 125,185 um2 | same run |
| int1.wiring_fF | 3,837 fF | same run, extracted |
| settling_extracted at slow | 65.5 ns (at most 70) | same run, extracted |
| first layout, commit 7f12248 | 3,822 fF, 66.3 ns | `signoff run signoff/int1.toml`, before the boot capacitor and CMC repairs |
| settle.time_ns at slow, schematic with estimated loads | 62.3 ns | `signoff sim signoff/darvox.toml settle --corner slow`, commit 8902062 |
| offset.vos_mv at tt, 30 samples, 3 sigma, schematic | -3.33 mV | `signoff sim signoff/darvox.toml offset --corner tt --samples 30`, commit 02aaf5b |
| offset.vos_mv, 30 samples, 3 sigma, extracted | tt -4.33 mV, slow -4.66 mV, fast -4.22 mV (within +-6) | same command at each corner, commit 5d4a15f |
| loop at tt, DC -0.5 FS, extracted int1 | code error 0.0019 FS, 1.054 mW, READY at 4.46 us | `signoff sim signoff/darvox.toml loop --corner tt --at dc_fs=-0.5`, commit 5d4a15f |

The planted fault tests/faults/cu_unit_wrong_side.patch (one P unit of Cu0 marked as an N unit) is caught by LVS in the same sign-off run.

## Settling of the drawn layout

The extracted settling at slow leaves 3.7 ns of the 70 ns, so OTA1 was not changed. The first DRC-clean layout (commit 6c74525), with its trunks and tracks in alphabetical order, settled in 61.6 ns at slow. It had 186 fF between X1P and X1N, 74 fF between AIN and AIP and 59 fF between D1 and D2, because each pair ran side by side over the whole block. Separating the pairs brought these to 49 fF, 16 fF and 8 fF, and the settling to 66.3 ns. The step response is a clean exponential in both layouts, but the final one has a slower tail (about 12 ns against 6 ns below 0.5 mV of error). Putting 137 fF between X1P and X1N and 50 fF between D1 and D2 back into the final extraction by hand gave 62.9 ns, so the differential load on the two stages acted as extra compensation at slow. Moving every coupling of the mid-point node MID to ground left the figure at 66.2 ns. If the margin is needed later, the compensation (Cc or the nulling resistor) is where to look, not the layout.

## Design failures

- Magic's snaked rppd (nx with snake 1) has a poly spacing error (Gat.b) at its far contact for both even and odd nx. The 400 kohm resistors are now 22 straight segments of 35 um each, joined on metal2 at alternate ends.
- The segments first shared their guard rings. The ring contacts of neighbouring segments overlapped off-grid and merged into contact bars, which gave thousands of CntB errors. Each segment now keeps its own ring, and the rings meet through the substrate.
- The rppd cells had no EXTBlock, so LVS saw no resistor at all. layout/extblock.py copies each rppd cell's PolyRes marker to EXTBlock in the built GDS.
- A gate stub and the first drain of a diode-connected device or a dummy land 0.6 um apart on the same track, which gave metal2 spacing and metal3 notch errors. Pins of one net closer than 1 um now share their pads.
- Minimum-area errors came from the contacts of the 0.3 um devices (metal1), single-pin tracks (metal3) and 0.36 um via pads (metal4). The narrow devices get extra metal1, tracks are at least 1 um long and every via pad is 0.4 um.
- The analog configuration first failed its settling row because the bias cell, listed as a cell without a layout, was counted as undrawn. The settling testbench now includes the bias schematic itself, and signoff/int1.toml lists only int1 and ota1_core.
- The first drawn boot circuit put about 95 fF of wiring on the gate line and boosted plate of
  each 0.4 pF boot capacitor, so the switch resistance doubled at slow (sampler_tracking 411 ohm
  against 200). The boot capacitors are now 0.8 pF (doc/notes/extracted-run-regressions.md).
- The CMFB sense node CMC ran beside X1P in some channels and beside X1N in others (38 fF
  against 24 fF), and the common mode of x1 moved by about 45 mV a volt of differential swing,
  which failed the wake-up row. The track order now keeps CMC between X1P and X1N wherever both
  run (58.8 fF and 60.8 fF).
- Magic exits 0 when layout/int1.tcl stops on an error, and the build kept the GDS of the run
  before. A trial boot capacitor of 0.125 pF failed the script's track check ("10 tracks do not
  fit under its capacitors") and the old layout was extracted as if it were the new one. The
  Makefile now removes the GDS before Magic runs, so a failed script fails the build.
