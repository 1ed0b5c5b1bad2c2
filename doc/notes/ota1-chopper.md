# Chopper-stabilised OTA1

OTA1's first stage sits between two choppers, so its flicker noise and offset move to fs/2. CH1
(XMA1 to XMA4) sits between the virtual ground (AIP, AIN) and the pair's gates G1 and G2. CH2
(XMB1 to XMB4) sits between the first-stage outputs D1 and D2 and the second-stage gates E1 and
E2. Everything of the second stage hangs on the E side: the Miller network, the clamps and the
mid-point network (XR1, XR2, XCR1, XCR2) that makes the loads diodes for the common mode. The
mid-point of E1 and E2 equals the mid-point of D1 and D2 in either chopper state, and CH2 then
sees only the pair and load drains, so its resistance adds to the zero resistor instead of
making a pole of its own.

| Part | Size | Reason |
|---|---|---|
| CH1 switches | NMOS 32u/0.13u | about 100 ohm at VCMI at slow, a tenth of the pair's noise resistance |
| CH2 switches | NMOS 32u/0.13u | D1 sits near 0.48 V at slow, where a PMOS is off and a 16 um NMOS gave 2 kohm |
| Chopper drive | two inverters, CKB then CK | CK lags CKB by some 50 ps; a non-overlapping drive tried in its place gave the same offsets |
| Retiming flip-flop | in int1, clocked by the fall of PH2 | see the failures below |
| Tail XMT | 12 VBP units, 118 uA at tt | the slew into the larger Cc; the first stage stays within 0.15 mW |
| Pair XM1, XM2 | 128u/0.5u | gm/Id of about 18 at tt, same area as before; flicker and offset are chopped |
| Loads XM3, XM4 | 12u/2u | lower VGS, so the pair keeps its drain-source voltage at fast |
| Output XM5, XM6 | 48u/2u, four loads | 236 uA at tt, the second stage stays within 0.6 mW |
| Sources XM7, XM8 | 24 VBP units | match four loads at the tail current |
| Cc | three 0.8 pF units a side, 2.4 pF | lower thermal noise at the same GBW |
| Zero resistor | rppd 1u x 5u, about 1.3 kohm | CH2's resistance is in series with it |

In power-down CHOP sits near VSS, so CKB is high and the straight switches are on, and no
gate of the drive draws current.

## Timing

The logic flips CHOP about 1 ns after the rising CLK edge, at the start of PH1 (flow: 0.89 ns at
the slow library corner). int1 takes CHOP into a master-slave flip-flop whose master samples it
in PH2 and whose slave follows when PH2 falls. The OTA therefore changes state in the 3 ns gap
between PH2 and PH1, with the top plates already open, and holds that state through the next
PH1 and PH2. The sign used in a clock's PH2 is the logic's CHOP of the clock before; the model
takes the same sequence from the compiled logic.

## Noise

`signoff sim signoff/darvox.toml noise --corner slow` (bench/noise.tcl, 85 C, schematic). The
thermal figure comes from .noise of the PH2 network and is split by the integrated output noise
of each device. All figures are estimates in V^2 in band, input-referred and differential.

| Contributor | Unchopped OTA1 | Chopped OTA1 | Budget |
|---|---|---|---|
| OTA1 | 6.3e-11 | 4.10e-11 | |
| PH2 switches | 0.62e-11 | 0.68e-11 | |
| CH1 | | 0.12e-11 | |
| OTA1 with its PH2 switches and CH1 | 6.8e-11 | 4.90e-11 | 4.0e-11 |
| Flicker in band (unchopped, 20 Hz to 24 kHz) | 2.8e-10 | 2.0e-10 | |
| Flicker left in band by the chopper | | 2.2e-13 | 0.1e-11 |
| kT/C | 3.4e-11 | 3.4e-11 | 3.4e-11 |

The chopped flicker is the unchopped 1/f density at fs/2 times the band. Of the chopped OTA's
thermal noise the pair carries 38%, XM7 and XM8 19%, the zero resistors 10%, the loads 8% and XM5
and XM6 8%. The thermal line is 23% over its budget. A larger Cc lowers it further (3.2 pF gave
4.3e-11) but slews too slowly: the extracted settling at slow would miss 70 ns.

## Resizing runs

Each run changed a scratch copy of cir/ota1.spice and ran the ota1 bench at slow, tt and fast,
the noise bench at slow and the settling bench at slow on the int1 schematic. PM is the worst of
both networks at fast, where it is lowest.

| Run | Change | OTA1 group noise (V^2) | Settling at slow (ns) | PM at fast (deg) | DC gain at fast (dB) |
|---|---|---|---|---|---|
| first chopper | CH1 32 um, CH2 16 um, OTA unchanged | 7.05e-11 | 68.9 | 64.8 | 52.2 |
| 1 | CH2 32 um | 7.07e-11 | 64.9 | 64.1 | 52.2 |
| 2 | and pair 128u/0.5u | 6.00e-11 | 48.9 | 58.4 | 47.9 |
| 3 | and Cc 2.4 pF | 5.24e-11 | 79.4 | 72.7 | 47.9 |
| 4 | run 2 with tail 12 units, four loads, Cc 2.0 pF, zero resistor 6 um | 5.23e-11 | 50.1 | 67.6 | 42.1 |
| 5 | run 4 with loads 12u/2u | 5.34e-11 | 50.7 | 58.3 | 54.0 |
| 6 | run 5 with Cc 2.4 pF, zero resistor 5 um (built) | 4.92e-11 | 58.9 | 64.3 | 54.0 |
| 7 | run 5 with Cc 3.2 pF, zero resistor 4 um | 4.29e-11 | 76.8 | 71.3 | 54.0 |

## Results

Schematic runs of the built OTA1 (`signoff sim signoff/darvox.toml ota1 --corner C`, and the int1
benches on a scratch configuration that simulates the int1 schematic):

| Figure | slow | tt | fast |
|---|---|---|---|
| PM, worse network, CHOP low and high (deg) | 78.2 | 73.6 | 63.7 |
| common-mode PM (deg) | 83.8 | 84.2 | 84.0 |
| gain at 0 swing (dB) | 60.3 | 58.8 | 54.0 |
| GBW (MHz) | 49.5 | 65.2 | 79.4 |
| tail and second-stage current a side (uA) | 75, 156 | 117, 240 | 178, 363 |
| settling to 0.1% (ns) | 59.1 | | |
| offset, 30 samples, 3 sigma, chopped (mV) | -0.35 | -0.45 | -0.61 |

The rising-edge slew I2/(Cc + CL) at slow is about 30 V/us, with I2 = 156 uA from the operating
point and CL of about 2.8 pF (Ci1 in series with the sampling side, the sense capacitors and the
plate and wire loads), against about 35 V/us before. The unchopped int1 read -3.33 mV (schematic)
and -4.33, -4.66 and -4.22 mV (extracted) at 3 sigma.

## Design failures

- With CH2 at 16 um the schematic settling at slow went from 62.3 ns to 68.9 ns. Its 2 kohm at
  slow sits in series with the zero resistor. CH2 is now 32 um and the zero resistor shorter.
- A 128u/0.5u pair lowered VSG, so at fast the pair's drain-source voltage fell to 0.11 V, below
  its saturation voltage, and the DC gain fell to 42 dB. Wider loads (12u/2u) lower the drains
  by about 40 mV and brought the gain back to 54 dB.
- The first chopper flipped with CHOP, at the start of PH1. The offset bench then read -3.35 mV
  at tt with no mismatch at all, against -0.11 mV with CHOP held. x1 lost about 4.5% of itself
  at every flip: at the start of PH1 int2's sampling capacitor and the summing capacitors load
  x1, the virtual ground swings by some 30 mV for a few nanoseconds, and the flip hands the
  charge that the pair's gates hold of that swing to the other side. In the offset bench the
  loss shows as an offset, because SEL alternates with CHOP. The flip-flop in int1 moves the
  flip to the fall of PH2, where the virtual ground is settled; the nominal offset at tt is now
  -0.20 mV. A non-overlapping chopper drive, tried first, changed nothing (-3.34 mV), and with the
  flip-flop in place it gave the same -0.20 mV as two plain inverters, which stay. The first version of the flip-flop had the gate and source of two transmission gates
  swapped in the netlist and never flipped until PH1; the probe of its nodes showed it.
