# Reference spur at ff

The pump bench misses the reference spur limit at ff by 0.25 dB. The figures below are from
`signoff sim signoff/vesra.toml pump --corner ff` on the schematic at commit 98d70bf, with the bench as it was
then (N = 12, 16 and 20 at each VTUNE).

| N | VTUNE | Kvco | 500 MHz ripple | 500 MHz spur | 250 MHz spur |
|---|---|---|---|---|---|
| 12 | 0.2625 V | 3.589 GHz/V | 1884 uV | -43.40 dBc | -60.05 dBc |
| 16 | 0.2625 V | 4.785 GHz/V | 2474 uV | -38.53 dBc | -57.69 dBc |
| 20 | 0.2625 V | 5.981 GHz/V | 3060 uV | -34.75 dBc | -55.86 dBc |
| 20 | 0.3675 V | 5.552 GHz/V | 3031 uV | -35.48 dBc | -57.34 dBc |
| 20 | 0.4725 V | 4.387 GHz/V | 2912 uV | -37.87 dBc | -61.13 dBc |

The worst is the 500 MHz spur at N = 20 and VT_LO. The ripple goes with CP_CODE and the gain with N, so the
spur rises as N squared (8.65 dB from N = 12 to 20 against 8.87 dB for N squared), and it moves by only 5 %
of ripple over the window.

## Cause

The ripple is the detector's own ±Icp square wave at 500 MHz through the filter, not an error of the pump.
We reran the worst case (N = 20, 0.2625 V) by hand in two ways. With a 0 V source in series with the pump's
output, the pump current's 500 MHz component was 33.93 uA, which is the fundamental of an ideal square wave
of ±26.65 uA. With the pump replaced by an ideal ±26.5 uA source switched by PD, the ripple on VTUNE was
3032 uV against 3059 uV with the transistor pump. So mismatch over the window, charge injection, clock
feedthrough, DUMMY tracking and leakage together add under 1 % (0.1 dB), and no repair of them can reach
-38 dBc.

The spur is 8.5 dB above its tt value (-43.26 dBc, same bench and commit), and the spread accounts for it:

| Term | ff over tt | dB |
|---|---|---|
| Pump current (Icp·R1 is held, R is 0.8) | 1.28 | 2.2 |
| C2's impedance at 500 MHz (C is 0.8) | 1.25 | 1.9 |
| R3·C3 pole (both 0.8) | 1.56 | 3.9 |
| Oscillator gain at the worst point | 1.11 | 0.9 |

## What a repair in the pump would take

The pump would have to deliver less 500 MHz current at the same mean. Splitting the output into two halves,
the second steered by PD delayed by τ, keeps the mean and scales the 500 MHz current by cos(π·500 MHz·τ).
-38 dBc at ff needs τ of at least 0.57 ns there.

We tried the delay as a chain of 16 inverters (l = 200 nm) in a scratch deck with 20 mV draws on every
device. The nominal delay was 0.69 ns at ff and 1.22 ns at ss, but the difference between the rise and fall
delays had a sigma of 26 ps at ff and 53 ps at ss over 12 draws. Half of that goes straight into the static
offset, which already misses its seeds row (see the offset bench note), so the chain was not built. A timer
that times both PD edges with the same ramp avoids the rise and fall difference, but at ss it must finish
inside the 1 ns PD state, and it drops PD states shorter than its delay, which changes the detector's gain
during the loop bench's 30° step. That version was not simulated.

A series resistor with a shunt capacitor at the pump's output acts ahead of R1. By hand, 7 dB at 500 MHz
costs about 7° of phase at 12 MHz, so it was not pursued either.

The spur at ff stays at -34.75 dBc. A repair needs more attenuation of the R3·C3 section at the ff
corner, which the filter sets.
