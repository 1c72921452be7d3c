# ring_receiver

Each ring phase swings only from VSS to VRING (about 0.5 V at tt), so a receiver restores it to the full
supply. CCOUPLE takes the phase in AC, and RBIAS ties the sense inverter's output back to its input, which
holds the input's mean at the inverter's own trip point. A second inverter (MDRIVEP, MDRIVEN) drives the
load. The oscillator has three identical receivers, one per phase: CK0 goes to the divider, CK1 to the
output buffer and CK2 to a dummy buffer that gives it the same load as CK1.

## Ports

| Port | Direction | Use |
|---|---|---|
| VDD, VSS | supply | 0.7 V |
| IN | in | ring phase |
| OUT | out | full-swing clock (CK0, CK1, CK2) |

## Sizing

| Device | Size | Reason |
|---|---|---|
| CCOUPLE | 10 fF | 20 times the input gate, so the phase reaches A almost whole |
| RBIAS | 40 kOhm | self-bias, high-pass corner near 150 MHz with 10 fF |
| MSENSEP, MSENSEN | 4 fins | self-biased at the trip point |
| MDRIVEP | 4 fins | drives about 2 fF |
| MDRIVEN | 12 fins | three times MDRIVEP, so the stage trips low and trims the duty |

The noise bench and its tests probe A and B by name (xvco.xreceiver1.a and .b), so the two labels must stay.

## Operating point at tt

From the runs under build/op on the netlists of commit 21a7318:

| Condition | A | B | I(VDD) |
|---|---|---|---|
| IN held at 0.35 V (DC) | 0.348 V | 0.348 V | 15.5 uA |
| On P0 in the running ring, band 9, VTUNE 0.35 V, 4.52 GHz (mean) | 0.334 V | 0.318 V | 15.1 uA |

The trip point is within 2 mV of VDD/2. In the running ring A swings from 0.04 to 0.56 V. These figures
are for the output stage at 12 and 4 fins (the DC run on the schematic after the duty change).

## Duty

The self-bias sets the mean of A to the trip point, but the ring phase does not spend equal time above and
below its mean, since its rising and falling halves differ in shape (P0 is above its middle for 56.0 % of
the period at 4.06 GHz). The feedback resistor only halves that error. The output inverter therefore trips
low (12 fins against 4), which shortens the time that OUT is high by about 6 ps.

| Run at tt, schematic | Output stage 6 and 6 fins | 12 and 4 fins |
|---|---|---|
| CK0, vco bench, every band at the window's edges | 50.85 to 54.81 % | 46.93 to 53.12 % |
| CK0, vco bench, points from 3.0 to 5.0 GHz | 52.2 to 54.2 % | 49.3 to 52.3 % |
| CLKOUT, band 9, VTUNE 0.25 V (4.06 GHz) | 52.94 % | 50.67 % |
| CLKOUT, band 13, VTUNE 0.25 V (5.06 GHz) | 51.73 % | 49.13 % |

The vco bench ran at commit 21a7318 for the old stage and on the new stage before its commit, and the
CLKOUT points come from a deck of our own under build/op. A fixed skew is a time offset, so it pulls the
duty further at high frequency (46.93 % in band 15 at 6.8 GHz, outside the output range), and it moves with
the NMOS to PMOS ratio of the corner. Only tt has been run. A duty loop with more gain, which compares the
mean of the full-swing output with VDD/2 and trims the first stage, would remove both limits.
