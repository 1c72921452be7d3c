# Supply pushing and the period jitter from supply ripple

The oscillator's frequency moves 1.6 to 2.2 times as much per volt of VDD as per volt of VTUNE. Most of it
comes through the V-to-I, whose floor device MFLOOR has its gate on VDD, so its current into the ring rises
with the supply while VTUNE stays put (15.8 against 9.8 uA per 10 mV at tt, from finding V7 of the design
review), and the ring's own stages add the rest. A 10 mV ripple near or above the loop's bandwidth
therefore reaches the output almost unsuppressed, as 9 to 14 ps peak-to-peak period jitter at N = 16.

## How it is measured

Both benches move VDD, the band code's high level and the band units' start levels together by 10 mV either
way, as a real supply would, and hold VTUNE in volts. Pushing is the frequency difference over the 20 mV.

| Bench | Point | Runs | Kvco beside it |
|---|---|---|---|
| vco | band whose window middle (mean of its edge frequencies) lies nearest 4 GHz, VMID | one 2-level staircase at each supply, VMID -/+ 1/16 of the window | mean of the two supplies' slopes over the same levels |
| model | band that N = 16 calibrates to, VMID | one 2 ns bank-sized run at each supply | the model's tuning spline at VMID |

The model then takes the output phase per volt of supply as 2 pi Kpush / s times the loop's error
transfer 1 - H = 1 / (1 + G), with G the open loop at N = 16, VMID and the corner's own Kvco and Icp. For a
ripple A sin(2 pi fm t) each output edge moves by x = phi / (2 pi f0), and a period moves by
2 x sin(pi fm / f0). The printed figure is the peak-to-peak deviation of the period from its mean, twice
that. With no loop and a slow ripple it reduces to 2 Kpush A / f0^2, so 8 GHz/V and 10 mV at 4 GHz give
10 ps. The rms over the ripple's cycle is the peak-to-peak figure over 2 sqrt(2).

## Figures

Every figure comes from `signoff sim signoff/vesra.toml BENCH --corner C` at commit 96a3f18, on the leaf
cells' schematic netlists with 0.15 fF on every local net. Pushing and Kvco are from the schematic, and the
ripple jitter is from the model fed with the schematic's pushing, Kvco and pump current.

| Corner | vco band, VTUNE | Pushing (MHz/mV) | Kvco (MHz/mV) | Ratio | model band | Kpush (GHz/V) | Kvco (GHz/V) |
|---|---|---|---|---|---|---|---|
| tt, 0.70 V, 27 C | 7, 0.3500 V | 8.487 | 4.289 | 1.98 | 7 | 8.524 | 4.323 |
| ss, 0.665 V, 125 C | 11, 0.3325 V | 9.255 | 4.186 | 2.21 | 11 | 9.345 | 4.189 |
| ff, 0.735 V, -40 C | 4, 0.3675 V | 7.012 | 4.376 | 1.60 | 4 | 7.010 | 4.402 |

Period jitter at N = 16 (4 GHz) for a 10 mV amplitude ripple, peak to peak:

| Corner | 1 MHz | 10 MHz | 100 MHz | Loop bandwidth at VMID |
|---|---|---|---|---|
| tt | 1.21 ps | 11.54 ps | 10.82 ps | 9.53 MHz |
| ss | 1.68 ps | 13.73 ps | 11.76 ps | 9.23 MHz |
| ff | 0.70 ps | 8.98 ps | 9.03 ps | 9.88 MHz |

The two benches agree on pushing within 1 % at each corner. The 10 MHz figures exceed the loop-free value
(2 Kpush A / f0^2, 10.7 ps at tt) because |1 - H| peaks a little above one near the bandwidth.

## CPU

User and system time of the bench and its ngspice runs, as the bench prints it, against the same benches
before the pushing runs were added. The machine was shared with other runs, which moves these by up to
about a third.

| Bench | tt | ss | ff | Before (tt, ss, ff) |
|---|---|---|---|---|
| vco | 137 s | 142 s | 161 s | 138, 126, 149 s |
| model | 174 s | 148 s | 196 s | 174, 152, 169 s |

Run alone from the ff folders, the vco bench's two pushing runs take 6.2 and 5.6 s and the model's take
2.3 s each, the same as one band of its bank.

## What is not covered

Only the oscillator's pushing is modelled. The pump, divider and detector see the same ripple and are left
out, and the detector samples once a reference cycle, so the 100 MHz figure is only roughly right. No
transistor loop has been run with a rippled supply, the doubled wire-load set was not run, and the V-to-I
has not been changed. Taking MFLOOR's gate from a bias instead of VDD is the obvious first step if the
pushing has to come down.
