# Loop settling tail and the loop filter

After the loop bench's 30 degree step at tt (N = 16, band 7) the phase error undershoots to about -5.5
degrees near 100 ns and then creeps back to zero with a time constant near 110 ns. The bench's lock test
needs the drift (slope of a line over the last 32 reference cycles) under 0.05 degree a cycle, and that
takes about 330 ns, so the loop bench runs 360 ns after the release. This note explains the tail with the
linear model and looks at what a different filter would do to it. Everything here comes from the model
(`scripts/loop_tail.py` on the model and noise benches' logs of the CI run at b3658e2). No transistor run
was made.

## What sets the tail

The tail is the closed loop's slowest pole, a real pole just above the filter zero 1/(2 pi R1 C1). At tt
the zero is at 1.08 MHz (R1 C1 = 147 ns) and the crossover at 6.42 MHz, and the pole lands at 1.35 MHz, a
118 ns time constant. In a second-order picture the characteristic polynomial is s^2 + wc s + wc wz, so the
slow pole sits at about wz (1 + wz/wc) and the step leaves on it a share of about wz/wc of the step.
Moving the zero toward the crossover therefore shortens the tail but makes it larger.

Two things feed the tail in the bench:

- The phase step itself. The pump's net charge must come back to zero, since VTUNE ends where it started,
  so the area of the undershoot pays back the area of the first fast fall. This alone gives -3.8 degrees
  at 84 ns.
- The preset gap. The bench releases the loop with VTUNE at its preset (0.3448 V), 1.2 mV below where it
  ends (0.3460 V), so the oscillator also starts 5 MHz slow. Carrying the filter by that much needs an
  error area of (C1 + C2 + C3) dV / Kpd = 64.6 pF x 1.2 mV / 10.5 uA/rad, about 420 degree-ns. Some
  70 % of it comes after the first 60 ns, in the tail.

With both, the model gives -5.8 degrees at 84 ns and the 118 ns tail, against -5.46 degrees at 100 ns and
about 110 ns on the transistors. The early part differs because the pump's current builds up over about
25 ns after CP_EN rises (see "Loop bench: the model against the transistors"). The event-driven model with
a straight-line plant follows the linear step response within about half a degree from 68 ns on.

A line fitted over 32 cycles gives the slope at the middle of its window, 62 ns before its end. For a tail
A exp(-t/tau) the drift therefore falls under 0.05 degree a cycle at about 62 ns + tau ln(A T / (0.05 tau)),
with T the reference period. The step alone at tt has A = 9.7 degrees (extrapolated to the release) and
needs 288 ns, and the gap adds 44 ns. A shorter tau helps only if A does not grow by more than it saves.

## Candidate filters

Each candidate keeps C2, R3 and C3. For a new C1, R1 is solved so that the bandwidth at N = 16, VMID, tt
stays at 10.04 MHz. The Icp candidate raises every code's current by 1.25 times and shrinks C1 by as much,
so the zero follows the crossover. Parts at ss and ff are scaled as the corner scales the drawn ones
(1.2 and 0.8 times). Tail, drift and undershoot are for a 30 degree step at N = 16, VMID, with the loop
delay the model bench measured. Bandwidth is the N = 16 range over VT_LO, VMID and VT_HI, and the margin is
the least over N = 12 to 20, as in the bandwidth and phase_margin rows.

At tt:

| Filter | R1 (kOhm) | C1 (pF) | Zero (MHz) | Tail (ns) | Undershoot, step alone (deg) | Drift under 0.05, step alone (ns) | With the 1.2 mV gap (ns) | Bandwidth (MHz) | Least margin (deg) |
|---|---|---|---|---|---|---|---|---|---|
| Now | 2.34 | 63 | 1.08 | 118 | -3.76 | 288 | 332 | 8.42 to 10.04 | 63.6 |
| Smaller C1 | 2.26 | 42 | 1.68 | 55 | -5.45 | 308 | 320 | 8.54 to 10.04 | 58.4 |
| Smaller C1 | 2.17 | 31.5 | 2.33 | 46 (complex pair) | -7.09 | 292 | 296 | 8.64 to 10.04 | 51.5 |
| Larger C1 | 2.39 | 94.5 | 0.71 | 199 | -2.58 | 168 | 300 | 8.33 to 10.04 | 65.6 |
| Larger C1 | 2.41 | 126 | 0.52 | 279 | -1.98 | 172 | 164 | 8.29 to 10.04 | 66.6 |
| Icp x 1.25 | 2.34 | 50.4 | 1.35 | 95 | -4.13 | 264 | 296 | 11.08 to 13.28 | 59.3 |

At ss and ff (step alone):

| Filter | ss tail, drift (ns) | ss bandwidth (MHz), margin (deg) | ff tail, drift (ns) | ff bandwidth (MHz), margin (deg) |
|---|---|---|---|---|
| Now | 183, 228 | 7.51 to 9.75, 61.5 | 60, 300 | 8.67 to 10.26, 62.4 |
| C1 42 pF | 103, 312 | 7.48 to 9.54, 59.1 | 44, 280 | 9.11 to 10.62, 53.6 |
| C1 31.5 pF | 51, 320 | 7.45 to 9.35, 54.5 | 49, 256 | 9.50 to 10.94, 45.9 (fails) |
| C1 94.5 pF | 298, 172 | 7.54 to 9.89, 62.9 | 117, 280 | 8.35 to 10.00, 68.0 |
| C1 126 pF | 411, 168 | 7.55 to 9.96, 63.5 | 169, 168 | 8.18 to 9.87, 69.6 |
| Icp x 1.25 | 147, 232 | 9.91 to 12.76, 56.7 | 48, 264 | 11.26 to 13.44, 60.5 |

The gap depends on where the calibrated band's VMID falls against the target, so it changes with corner
and N, and its sign matters. Drift time at tt against the gap (positive when the oscillator starts slow):

| C1 (pF) | -2.4 mV | -1.2 mV | 0 | +0.6 mV | +1.2 mV | +2.4 mV |
|---|---|---|---|---|---|---|
| 63 (now) | 188 | 176 | 288 | 312 | 332 | 368 |
| 42 | 260 | 292 | 308 | 316 | 320 | 332 |
| 94.5 | 192 | 176 | 168 | 248 | 300 | 372 |
| 126 | 192 | 176 | 172 | 168 | 164 | 344 |

## Jitter, spur and the other rows

Jitter and spur are first estimates and were not run. For jitter we took the noise bench's spectra per
source from the CI run and moved each one from the present filter to the candidate: sources at the
oscillator through 1/(1 + G), R1, R3 and the pump through their own paths to VTUNE, and the detector's
inputs through G/(1 + G). The sources' own densities are kept, and the pump's noise power is taken to
scale with its current. The spur estimate scales the 500 MHz ripple with the filter's transimpedance at
500 MHz and with Icp.

| Filter | Jitter tt, ss, ff (ps) | Spur change (dB) | ff spur (dBc) |
|---|---|---|---|
| Now (noise and pump benches) | 2.21, 2.95, 1.60 | 0 | -36.81 |
| C1 42 pF | 2.28, 3.04, 1.65 | -0.01 | -36.8 |
| C1 31.5 pF | 2.35, 3.13, 1.70 | -0.03 | -36.8 |
| C1 94.5 pF | 2.17, 2.89, 1.57 | +0.01 | -36.8 |
| C1 126 pF | 2.14, 2.86, 1.56 | +0.01 | -36.8 |
| Icp x 1.25 | 2.03, 2.74, 1.46 | +1.94 | -34.9 (fails) |

Since C2, R3 and C3 are kept, the filter candidates leave the spur where it is. lock_time was not run for
any candidate. The static offset was not estimated. The filter candidates leave the pump as it is, so we
expect no change, but the Icp candidate changes the pump's currents and its mismatch.

A larger C1 also costs area and preset time. The preset charges C1 from the 1.75 kOhm ladder tap, so its
time constant grows from 110 ns to 220 ns at 126 pF. The 0.5 us that the controller holds PRESET before
the first count would then no longer bring C1 within 1 mV of VMID, which takes about 440 ns at 70 pF
today ("Filter preset is slower than 20 ns").

## Conclusion

None of the candidates shortens the loop bench's run reliably. A smaller C1 cuts the tail to about 50 ns,
but the tail grows as fast as it shortens, so the drift time stays at 290 to 320 ns while the margin falls,
below 50 degrees at ff with 31.5 pF. A larger C1 halves the step's own drift time to about 170 ns with more
margin and slightly less jitter. However, the gap's area grows with C1, so a 2.4 mV gap takes 344 to 372 ns,
which is longer than with today's filter. It also needs a longer PRESET hold. The Icp candidate brings the
ff spur to about -34.9 dBc, which fails. We therefore keep the filter. The 360 ns run covers the model's
332 ns at tt with the 1.2 mV gap, and the transistors showed 0.041 degree a cycle at its end.
