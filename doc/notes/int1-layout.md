# First integrator layout

The first integrator (int1 with its chopper-stabilised OTA1) is drawn by layout/int1.tcl, a Magic script that places the kit's own device generators and computes every coordinate and wire of this core. `make layout` runs it in batch with the kit's magicrc and writes build/layout/int1.gds, and layout/extblock.py then adds the EXTBlock layer that Magic leaves out of the rppd cells. `make layout-png` draws doc/img/int1_layout.png from the built GDS with layout/png.py. No GDS or .mag is committed.

![int1 layout](../img/int1_layout.png)

## Units

Magic's cap_cmim generator takes at most 30 um a side, so the schematic is drawn in units that it can place, and LVS compares like with like:

| Capacitor | Value a side | Units |
|---|---|---|
| Cu (XCUP0A to XCUN2B) | 1.5 pF | two 0.75 pF units, 22.36 um |
| Ci1 (XCIP0 to XCIN5) | 4.5 pF | six 0.75 pF units, 22.36 um |
| OTA1 compensation (XCCP0 to XCCN2) | 2.4 pF | three 0.8 pF units, 23.09 um |

int1 instantiates OTA1 as the subcircuit ota1_core, which the layout matches. The subcircuit ota1 wraps the core with estimated plate and wire loads for the ota1 testbench only. int1's schematic carries no estimated loads, since every bench simulates its extraction through the layout key in signoff/darvox.toml.

## Floorplan

The block is a stack of rows under the unit array, each centred on the array's axis:

- the unit array of Cu and Ci1, six rows of eight 0.75 pF cells with a ring of dummies (both plates on VSS);
- the PMOS switch row: the reference PMOS and DAC gating of each unit, the boot PMOS in their own wells at the ends, and on the axis the SEL inverters and the chopper's retiming flip-flop;
- the NMOS switch row: the boot capacitors at the ends, then the boot NMOS, and the reference NMOS, input switches and DAC gating of each unit;
- the CMFB row: the refresh capacitors and XCCR at the ends, the top-plate switches, the CMFB switches, and the reset and CMREF devices in the middle;
- the OTA1 PMOS row: PD inverter, CMC clamp, chopper drive and tail, then the input pair in its own well and the output sources;
- the OTA1 NMOS row: chopper drive, CH1, the loads, CH2, the PD clamps and the output devices;
- the rppd row: XR1 and XR2 with their MID ends at the axis, the nulling resistors between them and XCR1 and XCR2 at the ends;
- the compensation row: XCSP, the six Cc units and XCSN.

The switch rows sit right under the array they serve, and the OTA under them, so the nets of the array run down short trunks between the array's cells. In every switch row the N half is the mirror image of the P half: the P cells of units 2, 1 and 0 run towards the axis and the N cells run away from it in reverse order, each device mirrored with its gate via on the right, so that every switch of the N side has the same neighbours as its P twin.

## Matching

The OTA1 sizes are a table at the top of the script (width of a finger, length, fingers and fingers a piece). The pieces of a matched set alternate in common centroid, with a shorted dummy of the same finger at each end.

| Set | Drawn as | Order |
|---|---|---|
| input pair XM1, XM2 | 16 fingers of 8u/0.5u each, pieces of four, in the TAIL well | ABBA ABBA, dummies on TAIL |
| CH1 XMA1 to XMA4 | 4 fingers of 8u/0.13u each, pieces of two | ABCD DCBA, dummies on VSS |
| loads XM3, XM4 | 12 um as four fingers of 3u/2u each | ABBA ABBA |
| CH2 XMB1 to XMB4 | as CH1 | ABCD DCBA |
| output devices XM5, XM6 | 12 fingers of 4u/2u each, pieces of three | ABBA ABBA |
| output sources XM7, XM8 | 24 fingers of 4u/1u each, pieces of six | ABBA ABBA |
| Cu and Ci1 | the array | P units on point pairs about the centre, N units their mirror image |
| Cc | three units a side in one row | P N N P P N, centroids a third of a pitch apart |
| XR1, XR2 | 28 straight segments of 0.5u x 27.5u each | side by side, mirrored about the axis |

Three units a side cannot share one centroid in a row, so the Cc pattern is the closest one. A 400 kohm resistor is a chain of straight segments joined on metal2 at alternate ends, each segment in its own guard ring.

## Routing

Each row has a channel of metal3 tracks below its devices, and every source, drain, gate and tap drops to its track on a metal2 stub. Nets that do not overlap along a row share a track, so a channel holds far fewer tracks than nets. Under the array every net keeps its own track, spread as far as the cells allow: a bottom plate drops through a via stack inside its own footprint, and a top plate leaves on TopMetal1 into the gap beside its cell and drops there.

A net on more than one row has a metal4 trunk at the column where its tracks come out shortest, avoiding the via stacks of the capacitors and, across the array, running only in the gaps between cells. A pair gets trunks mirrored about the axis unless that costs more than 20 um of track. VDD and VSS have 1.2 um tracks and 3 um trunks left of the block.

These rules keep the couplings that the first drawing showed to matter:

- The two nets of a pair never share a boundary. Where both run along a row, a third net runs between them and both are stretched over the same span, or a free track separates them. Their trunks keep 3.2 um apart.
- CMC runs between X1P and X1N wherever both run, with the three stretched over the same span.
- The chopper clocks run between the nets that they switch: CKB between AIP and AIN, CK between G1 and G2. Each clock then couples equally to both sides.
- The nets that float while a clock edge can reach them (AIP, AIN, TP, TN, G1 and G2) never lie on a track beside a clock, phase, boot or DAC-gating line, their trunks keep 3.2 um from such trunks, and no trunk runs along the stubs of the other kind.

Every port of int1 is labelled on its trunk (or its only track) in the top cell, in int1's port order. P1EB and P2EB drive nothing inside int1 and have a labelled stub of their own. BP0 and CMC are labelled too, because the sampler and settling testbenches probe them.

## Results

The drawing was signed off with `signoff run signoff/int1.toml` (SIGNOFF PASS); all simulated figures come from its Magic extraction (capacitance only). The first drawing's figures are those of the same command in `bash .ci/run` on a clean clone of commit 0561bcb, before OTA1 was chopped and resized.

| Figure | This drawing | First drawing |
|---|---|---|
| DRC (kit deck) | 0 errors | 0 errors |
| LVS | match | match |
| int1.area_um2 | 78,904 um2 | 125,185 um2 |
| int1.wiring_fF | 3,111 fF | 3,837 fF |
| settling_extracted at slow (at most 70 ns) | 59.7 ns | 65.5 ns |
| planted fault (one P unit of Cu0 on the N side's nets) | caught by LVS | caught by LVS |

The block is 230.6 um wide and 342.2 um tall. It holds more than the first drawing (the two choppers, their drive and retiming flip-flop, a larger OTA1 and a third Cc unit a side) in 37% less area and with 19% less wiring.

Couplings in the extracted netlist of the same run:

| Coupling | P side | N side |
|---|---|---|
| CKB to AIP, AIN | 4.36 fF | 4.33 fF |
| CK to G1, G2 | 13.50 fF | 14.04 fF |
| CMC to X1P, X1N | 32.6 fF | 34.8 fF |

Two rows of signoff/darvox.toml that the drawing can move were run on the same built layout, with int1 as its extraction (`signoff sim signoff/darvox.toml offset --corner C`, 30 samples, and `signoff sim signoff/darvox.toml sampler --corner slow`):

| Figure | slow | tt | fast | Limit |
|---|---|---|---|---|
| offset.vos_mv, chopped, 3 sigma | -0.39 mV | -0.46 mV | -0.46 mV | within +-1.5 mV (offset_chopped) |
| sampler.dr_ohm | 67.8 ohm | | | at most 200 ohm (sampler_tracking) |

The schematic reads -0.42, -0.49 and -0.73 mV for the same offset (Chopper-stabilised OTA1, Results), and the extracted figures lie within their spread. The other rows of the macro were not run on this drawing.

## Design failures

Failures met in this drawing have notes of their own: "Generator names in the int1 layout", "Metal4 notch between a trunk and a capacitor stack" and "Clock couplings onto floating nodes of int1". Those of the first drawing remain the reasons for several rules of the script:

- Magic's snaked rppd (nx with snake 1) has a poly spacing error (Gat.b) at its far contact for both even and odd nx, so a long rppd is a chain of straight segments.
- Segments that shared their guard rings had ring contacts that overlapped off-grid and merged into contact bars, which gave thousands of CntB errors. Each segment keeps its own ring, and the rings meet through the substrate.
- The rppd cells had no EXTBlock, so LVS saw no resistor at all. layout/extblock.py copies each rppd cell's PolyRes marker to EXTBlock in the built GDS.
- A gate stub and the first drain of a diode-connected device or a dummy land 0.6 um apart on the same track, which gave metal2 spacing and metal3 notch errors. Pins of one net closer than 1 um share their pads.
- Minimum-area errors came from the contacts of the 0.3 um devices (metal1), single-pin tracks (metal3) and 0.36 um via pads (metal4). The narrow devices get extra metal1, tracks are at least 1 um long and every via pad is 0.4 um.
- The first drawn boot circuit put about 95 fF of wiring on the gate line and boosted plate of each 0.4 pF boot capacitor, so the switch resistance doubled at slow. The boot capacitors are now 0.8 pF, and they sit beside the boot circuits in the NMOS switch row.
- The CMFB sense node CMC ran beside X1P in some channels and beside X1N in others (38 fF against 24 fF), and the common mode of x1 moved by about 45 mV a volt of differential swing, which failed the wake-up row. CMC now runs between X1P and X1N wherever both run.
- The first drawing put X1P and X1N, AIN and AIP, and D1 and D2 side by side over the whole block (186 fF, 74 fF and 59 fF). The pairs are now kept apart.
- Magic exits 0 when layout/int1.tcl stops on an error, and the build kept the GDS of the run before, which was then extracted as if it were the new one. The Makefile removes the GDS before Magic runs, so a failed script fails the build.
