# Received duty above 50 %

The ring receivers held CK0 high for 50.85 to 54.81 % of the period over the bands at the window's edges
(vco bench, tt, schematic, commit 21a7318), and CLKOUT for 52.94 % at 4.06 GHz. The ring phase spends more
than half its period above its own mean (P0 56.0 % at 4.06 GHz), because its rising and falling halves
differ in shape. The receiver's self-bias puts the mean of A at the sense inverter's trip point, so the
shape error passes through, and the feedback resistor only halves it.

## Attempt, not yet in the design

A receiver whose output inverter trips low was measured: MDRIVEN at 12 fins and MDRIVEP at 4, where both
have 6. It was run at tt only, and the receivers clock the divider in the loop, cycles and settle benches,
so the design keeps 6 and 6 until ss, ff and those benches have been run with it.
B is an amplified copy of the phase around the same mean, so a lower trip point on B shortens the time
that OUT is high. This is a fixed offset in time, about 6 ps, so its share of the period grows with the
frequency. The duty loop with more gain is still the better fix, since a fixed skew also moves with the
process corner, and it has not been built.

Before settling on 12 and 4 fins we tried the driver at several sizes in a deck of our own (build/op,
band 9, VTUNE 0.32 V, 4.38 GHz, tt):

| MDRIVEN, MDRIVEP fins | CK0 duty | CLKOUT duty |
|---|---|---|
| 6, 6 | 52.87 % | 52.71 % |
| 8, 6 | 52.23 % | 52.08 % |
| 10, 6 | 51.67 % | 51.63 % |
| 6, 4 | 51.96 % | 51.91 % |
| 8, 4 | 51.27 % | 51.29 % |
| 12, 4 | 50.21 % | 50.38 % |
| 12, 3 | 49.27 % | 49.56 % |

## Results

CLKOUT into 20 fF, same deck, tt:

| Point | Before | After |
|---|---|---|
| Band 9, VTUNE 0.25 V (4.06 GHz) | 52.94 % | 50.67 % |
| Band 13, VTUNE 0.25 V (5.06 GHz) | 51.73 % | 49.13 % |

vco bench at tt on the schematic, CK0 duty over every band at the window's edges: 50.85 to 54.81 % before
(commit 21a7318) and 46.93 to 53.12 % after. Over the points from 3.0 to 5.0 GHz it went from 52.2 to 54.2 %
to 49.3 to 52.3 %. The lowest figure, 46.93 %, is band 15 at 6.8 GHz, outside the output range. The other
vco figures moved by less than 0.2 % (fmin 2.3772 to 2.3795 GHz, fmax 6.9599 to 6.9665 GHz, least overlap
15.248 to 15.214 %). CK0's 20 to 80 % rise time went from 7.8 to 10.7 ps at 4.38 GHz.

Only tt was run. The skew is a ratio of NMOS to PMOS strength, so the duty at ss, ff and the crossings must
be measured before the row can be judged.
