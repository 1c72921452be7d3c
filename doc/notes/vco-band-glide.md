# Band steps were sudden

Each band unit was three MOS capacitors, one on each ring phase, each grounded by its own switch. The
switches' gates were driven by an inverter whose rails came through one shared 1-fin limiter device on
each side. That gate slewed from 10 to 90 % in 0.14 ns at ff and 0.27 ns at ss. A unit's capacitance
changes while w*Rs*Cu goes from 3 to 1/3, over 70 to 160 mV of the gate's swing, so the frequency itself
stepped in well under a nanosecond. Adjacent bands differ by 8 to 10 %, about 22 MHz at the detector,
which builds 90 degrees of error in 11 ns against a loop time constant near 25 ns, so every drift step
while locked would slip a cycle. A shared limiter can't simply be made weak, either: every unit whose
gate is high hangs on the same rail, and a unit that starts to rise shares charge with all of them.

## The drive now

A unit's three capacitors now share one node (X), with no switch. The capacitors are NMOS devices with
their gate on the phase and source and drain on X, so a unit adds capacitance while the phase is more
than a threshold above X. With X at VSS the unit is fully in, and with X above about 0.4 V it is out.
Holding X at a set of levels in the running ring (unit 7, tt, VMID) shows the frequency moving almost
linearly with X from 0 to 0.3 V, where a switch's gate moved it over 70 to 160 mV:

| X (V) | 0 | 0.04 | 0.08 | 0.12 | 0.16 | 0.20 | 0.24 | 0.28 | 0.32 | 0.36 | 0.42 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| share of the step | 0 | 0.16 | 0.31 | 0.46 | 0.60 | 0.73 | 0.83 | 0.91 | 0.96 | 0.99 | 1.00 |

Units 7 and 14 gave the same shape within 0.02 of the step, so the bench measures unit 7 alone.

Each unit's slice (band_slice) buffers its BAND_T line and drives X through a 1-fin, 400 nm limiter on
each side into its own 0.8 pF capacitor, so the node ramps at a constant current. The limiters mirror
a shared reference: a 1-fin PMOS of 1 um length with its gate on VSS (about 2 uA) into a 32-fin NMOS
diode (NB), mirrored once more into a 32-fin PMOS diode (PB), so each limiter carries about 1/32 of the
reference. Every unit has its own limiters, so no unit shares charge with another. BAND_FAST opens both
diodes and pulls NB to VDD and PB to VSS, which turns every limiter fully on.

The ramp is linear in time and the frequency is nearly linear in X over its first 0.3 V, so the glide is
close to a straight line in frequency. Rising steps (BAND_T high, unit out) start at once. Falling steps
first spend the time that X takes to come down from VDD to about 0.35 V, where the frequency starts to
move, so the controller's hold-off must cover that wait as well as the glide.

## How the glide is measured

A transient of the whole ring over the microseconds of a glide would take some 10^6 time points, so the
glide bench composes two transistor measurements at the corner's process and supply, for each of the
corner's own temperature, -40 C and 125 C:

1. f(X): one run of the oscillator (V-to-I, ring, receivers and buffers) in band 7 at VMID, with unit 7's
   node held by a source at 0 to 0.5 V in 0.04 V steps and at VDD, eight cycles a level.
2. X(t): a transient of the band drive alone, the whole ring leaf with its rail held at 0 V so that only
   the drive moves, from the code change until the node has settled within 2 mV. It starts from the
   level that the other direction left.

The glide is f(X(t)). This is sound because the glide is four orders of magnitude slower than the ring's
period, so the ring's frequency at any instant is the one it has at that instant's X. The drive sees the
unit's three capacitors with the phases at 0 V instead of swinging, a load of a few fF beside 0.8 pF.

The drive transient starts with the new code already applied and X at its old level, and not from a
band edge. Transients with a band edge (1 ns to 100 ns long) stopped with "timestep too small" at the
moment the slice's buffer switched, at every corner, and a minimal deck of the inverter, one stack and
the capacitor did the same. Tighter tolerances moved the stop, but no setting removed it. The ns of
switching that this leaves out is far below the microseconds measured.

## Results

From the glide bench at commit eab8199 on the schematics (10 to 90 % of the frequency step, and the time
from the code change to the 10 % point):

| Corner | Temperature | Up | Up starts | Down | Down starts |
|---|---|---|---|---|---|
| ff | -40 C | 1.93 us | 0.20 us | 2.32 us | 3.71 us |
| ff | 125 C | 3.08 us | 0.29 us | 3.97 us | 4.96 us |
| tt | 27 C | 5.16 us | 0.51 us | 5.88 us | 8.03 us |
| tt | -40 C | 4.15 us | 0.42 us | 4.70 us | 7.00 us |
| tt | 125 C | 6.21 us | 0.59 us | 7.64 us | 8.89 us |
| ss | 125 C | 11.48 us | 1.08 us | 13.31 us | 14.67 us |
| ss | -40 C | 8.18 us | 0.83 us | 8.62 us | 12.19 us |

The shortest glide is 1.93 us at ff -40 C. The node holds within 3.4 mV of VSS at 125 C, where leakage is
largest, which is 1.3 % of a band step, and within 23 mV of VDD, where the unit is fully out. With
BAND_FAST high the frequency step takes 45 ns at ff, 96 ns at tt and 196 ns at ss, so the band search
should let a new band settle for about 0.5 us before it counts.

The glide spreads seven times from ff -40 C to ss 125 C, since the reference is a long device with its
gate on a rail, and the capacitors follow cfac. At ss 125 C a falling step takes about 28 us from the code
change to the end of the glide.
