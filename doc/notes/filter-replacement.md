# Loop filter re-placed for the measured oscillator gain

The filter was placed for Kvco = 3.6 GHz/V at N = 16 with a 5.6 MHz crossover. The model bench measured
the gain of N = 16's band at the tuning window's edges and middle: 2.39, 4.82 and 3.24 GHz/V at tt, 2.43,
3.92 and 2.63 GHz/V at ss, and 2.34, 5.18 and 3.49 GHz/V at ff. The V-to-I is near threshold at VT_LO, so
the gain there is half of that at VMID. With the first placement (R1 2.45 kOhm, C1 70 pF, C2 1.45 pF, R3
17 kOhm, C3 0.104 pF) the bandwidth at N = 16 ran from 4.45 MHz (ff, VT_LO) to 11.4 MHz (ss, VMID), and
bandwidth_low failed at ff.

The spread of 2.6 times fits inside the 5 to 15 MHz row, so we re-placed the filter with `linear.place` for a
6.6 MHz design crossover instead of 5.6 MHz, keeping the zero at fc/6 and the poles at 8 fc and 16 fc and
C3 at 0.104 pF. That raises the loop gain by 1.18 times and scales the zero and the poles with it:

| Part | Before | After |
|---|---|---|
| R1 | 2.45 kOhm | 2.94 kOhm |
| C1 | 70 pF | 49 pF |
| C2 | 1.45 pF | 1.03 pF |
| R3 | 17 kOhm | 14.5 kOhm |
| C3 | 0.104 pF | 0.104 pF |

The linear check on the three corners' measured Kvco and Icp gave 5.34 to 13.8 MHz at N = 16 and at
least 55.2 degrees of margin over N = 12 to 20. The least margin is at ff, N = 12 and 13, VT_LO, where the
gain is lowest and the crossover comes closest to the zero. C1 now settles to within 1 mV of VMID 316 ns
after PRESET at tt (benches/blocks_dc.py), inside the 0.5 us that the controller holds PRESET. The spur
estimate scales with the crossover and both poles, so it rises by about 4.3 dB.

The placement has only 7 to 9 % of room at each end of the bandwidth row. It depends on the V-to-I's
gain over the window, so it must be checked again with the model bench when the V-to-I changes.
