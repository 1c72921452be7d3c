# Loop bandwidth reached 14.9 MHz at ss and -40 C

With the complementary V-to-I and the pump whose bias holds Icp times R1 over temperature, the model bench
met every row at tt, ss and ff with the filter placed earlier for a 6.6 MHz crossover (R1 2.94 kOhm, C1
49 pF, C2 1.03 pF, R3 14.5 kOhm, C3 0.104 pF). Run at the crossings, it gave 14.92 MHz of bandwidth at
N = 16 at ss with -40 C, with VTUNE at VT_HI, which is 0.5 % under the 15 MHz row.

There were two causes. The loop gain had grown since that placement, so at tt, N = 16 and VMID the
crossover sat at 8.1 MHz rather than 6.6 MHz, with the zero at fc/7.3 and the poles at 6.5 fc and 13 fc.
And at ss with -40 C the V-to-I's gain at VT_HI is 1.29 times its gain at VMID (5.16 against 3.95 GHz/V in
band 10), where at the corners the edges sit at 0.82 to 0.95 times the middle. Over the corners and
crossings the bandwidth at N = 16 then ran from 8.1 to 14.9 MHz, well off the middle of the 5 to 15 MHz
row.

## Re-placement

We placed the filter again with `model.linear.place` for tt's measured Icp (16.50 uA) and Kvco
(4.324 GHz/V, band 7) at N = 16 and VMID, with the zero at fc/6, the poles at 8 fc and 16 fc and C3 kept at
0.104 pF. A crossover of 6.5 MHz puts the spread of bandwidth over the corners and crossings evenly inside
the row, with about 1.3 times of room at each end:

| Part | Before | After |
|---|---|---|
| R1 | 2.94 kOhm | 2.34 kOhm |
| C1 | 49 pF | 63 pF |
| C2 | 1.03 pF | 1.31 pF |
| R3 | 14.5 kOhm | 14.7 kOhm |
| C3 | 0.104 pF | 0.104 pF |

A lower bandwidth costs C1 as the square of the crossover, and C1 is charged to VMID through the monitor's
ladder tap when PRESET is applied. From 0 V it now settles within 1 mV of VMID in 397 ns at tt (316 ns
before), 583 ns at ss and 256 ns at ff (benches/blocks_dc.py), so it still meets 0.5 us at tt and stays
inside the 1.02 us for which the controller holds PRESET. The poles hardly move and the crossover falls
by a fifth, so the reference spur estimate falls by about 2 dB.

## Results

From the model bench on the schematics, bandwidth at N = 16 over VT_LO, VMID and VT_HI, and the least phase
margin over N = 12 to 20 and the three tuning points:

| Run | Before (84a7ce2), MHz | Margin | After (53c96d2), MHz | Margin | Lock, after |
|---|---|---|---|---|---|
| tt | 10.08 to 11.98 | 66.8 deg | 7.88 to 9.28 | 68.7 deg | 0.30 us |
| ss | 9.11 to 11.69 | 63.9 deg | 7.02 to 8.94 | 66.8 deg | 0.48 us |
| ff | 10.48 to 12.21 | 67.3 deg | 8.41 to 9.70 | 65.5 deg | 0.26 us |
| ss at -40 C | 8.83 to 14.92 | 60.1 deg | 6.82 to 11.44 | 63.9 deg | 0.55 us |
| ff at 125 C and 0.665 V | 8.49 to 10.74 | 65.0 deg | 6.89 to 8.60 | 62.4 deg | 0.25 us |
| ss with passives at 0.8 | 8.12 to 10.57 | 65.2 deg | 6.62 to 8.47 | 62.7 deg | 0.26 us |
| ff with passives at 1.2 | 11.16 to 13.09 | 62.1 deg | 8.54 to 10.00 | 65.4 deg | 0.57 us |

Over all seven runs the bandwidth now spans 6.62 to 11.44 MHz (1.32 times of room to 5 MHz and 1.31 times
to 15 MHz) and the least margin is 62.4 deg, at ff, 125 C and 0.665 V with N = 12 at VT_HI, where the
gain is least and the crossover comes nearest the zero. The loop and settle benches run this filter too,
so their figures will move with it.
