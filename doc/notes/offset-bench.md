# Static offset bench

The XOR-type detector locks where the pump's mean current is zero. With UP and DN currents Iup and Idn and
duties Dv and Dr at the detector's inputs, that point lies at a lead of V over R of

    Tref/4 + (Dv - Dr)·Tref/2 + (Iup - Idn)/(Iup + Idn)·Tref/4 + skew,

where the skew collects the detector's and the reference buffer's unequal delays and the pump's switching
charge. The offset bench (`benches/offset.py`) finds that point on transistors at ss, N = 16 (CP_CODE 16),
with every transistor of the bias, reference buffer, detector, pump and divider drawn from a seed
(`vesra/mismatch.py`, delvtrand with a 20 mV sigma), and reports the worst offset over VTUNE at VT_LO, the
middle and VT_HI of the window at the corner's supply. The offset is the time from V's rise to R's rise at
the detector's inputs, less Tref/4.

## Finding the lock point

We hold the pump's output at the chosen VTUNE with a voltage source and read the source's current. In lock
the filter's capacitors carry no mean current, so the closed loop settles exactly where this mean current is
zero at that VTUNE. The filter only adds its ripple to OUT, a triangle that is equal in the UP and DN
quarters, so it is left out.

The divider is clocked at 4 GHz by a pulse through two inverters, which stand for the oscillator's receiver.
It runs from its own supply, ramped from zero because TSPC flops have no operating point. Everything else
starts from its operating point at full supply, because after a ramp the bias and the pump's 64-instance
mirror arrays took tens of ns to settle, and the first bench read currents that were still moving. After the
ramp the two ideal supplies are one net.

A short run with R held low gives V's first regular rise for the seed, and R then starts a quarter period
later through 500 Ω with 20 ps edges. The second whole reference period after R's first rise is measured
(the first reads about 2 ps off). Moving R later by d takes d off both UP quarters and adds it to both DN
quarters, so the mean current falls by 2d(Iup + Idn)/Tref with Iup and Idn from the same drawn pump's DC
operating points, and the zero follows from one run. The bench fails if LOCK falls in the window, if V or R
misses an edge, or if a run stops early. `python3 -m benches.offset --check`, run by hand, repeats each run
with R moved to the point found. For seed 1 on today's pump it read 45.10, -12.72 and -79.89 ps against
44.90, -12.69 and -79.80 ps from the first runs (5 ps step), with mean currents of 4.9, -0.3 and 0.5 nA.

## Parts of the offset

The bench prints the duty part from the measured duties of V and R, the pump part from the drawn pump's DC
currents, and the rest. The rest moves with VTUNE (24, 14 and 4 ps for seed 1) together with the pump
buffer's error: DUMMY sat 25 mV above OUT at VT_LO and 38 mV below it at VT_HI, so the array drains are
recharged at each steering edge.

## Results before the pump's repair

Schematic at ss, N = 16, with the pump and bias as they were before their repair branch was merged (bench
commit to follow this note's commit):

| Seed | VT_LO | Middle | VT_HI | Pump part at the worst | CPU |
|---|---|---|---|---|---|
| 1 | +44.3 ps | -12.5 ps | -78.7 ps | -81.2 ps | 93 s |
| 2 to 8, worst | +118.4 ps (seed 3) | | | +103.8 ps | 833 s for the seven |

Both miss 60 ps, and the pump's mismatch over the window is most of it, as the review of the first landing
expected (UP falls short of DN at the top of the window at ss). Across the seeds the pump current itself
ranges from 11 to 23 uA at code 16, because the bias is drawn too.
