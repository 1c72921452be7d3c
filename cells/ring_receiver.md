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
| MDRIVEP, MDRIVEN | 6 fins | drives about 2 fF |

The noise bench and its tests probe A and B by name (xvco.xreceiver1.a and .b), so the two labels must stay.

## Operating point at tt

From the runs under build/op on the netlists of commit 21a7318:

| Condition | A | B | I(VDD) |
|---|---|---|---|
| IN held at 0.35 V (DC) | 0.348 V | 0.348 V | 17.7 uA |
| On P0 in the running ring, band 9, VTUNE 0.35 V, 4.52 GHz (mean) | 0.332 V | 0.315 V | 14.4 uA |

The trip point is within 2 mV of VDD/2. In the running ring A swings from 0.04 to 0.56 V.

## Duty

The self-bias sets the mean of A to the trip point, but the ring phase does not spend equal time above and
below its mean, since its rising and falling halves differ in shape. At tt in band 9 with VTUNE at 0.32 V
(4.00 GHz) P0 is above the middle of its swing for 56.8 % of the period, and CK0 is high for 53.5 %. The
feedback resistor only halves the error. The vco bench at tt (commits 023cf1b and 21a7318, schematic) gives
CK0 a duty of 50.85 to 54.81 % over every band at the window's edges, highest in band 0. A duty loop with
more gain, which compares the mean of the full-swing output with VDD/2 and trims the first stage, is the
next step. The output buffer passes this error to CLKOUT (see the note on out_buffer).
