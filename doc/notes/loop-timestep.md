# Loop decks: timestep too small

The first settling run used a 1 ps printing step, which ngspice also takes as its longest internal step,
so 20 ns of the detector, pump, filter, bias and monitor took three minutes. With a 10 ps or 20 ps longest
step the transient stopped with "timestep too small" at about 79 ps and again at the reference edge near
4 ns. A larger absolute current tolerance or gear integration did not help. With the charge tolerance
tightened from 1e-14 to 1e-16 the settling run goes through at a 10 ps longest step, about 7 ps a point,
at all three corners.

The whole transistor loop then stopped the same way 156 ns after the release, at a 5 ps longest step with
the tight charge tolerance ("trouble with node xpll.xbias.enb", a static node), and the loop bench ran at
2 ps, which took about 60 minutes of one core at tt.

## What stops the 5 ps run

We ran the whole deck for a few nanoseconds at a time from the bench's own start, in band 4 at ff and band 7
at tt, with the reference edge at 0 ps (scratch runs on commit 98d70bf plus the changes below, schematic).

| Corner, deck | Longest step | Stopped at | Node named |
|---|---|---|---|
| ff, controls at full supply from t = 0 | 5 ps | 2.286 ns | ref |
| ff, controls following the supply ramp | 5 ps | 2.286 ns | ref |
| ff, as above, REF source resistance 1 mOhm instead of 500 Ohm | 5 ps, xmu 0.3 | 0.3275 ns | ref |
| ff, controls at full supply | 2 ps | ran to 3 ns | |

The control levels that sat at the full supply during the 300 ps supply ramp were not the cause: with every
control source following the ramp the run stopped at exactly the same time. Neither was the named node. The
run stopped at the same instant at "ref" with the reference's 500 Ohm source resistance cut to 1 mOhm, and
also with the monitor or the output buffer taken out. The named node moved (to xpll.xref.rb) when only the
absolute current tolerance changed. Gear integration, the damped trapezoidal rule (xmu 0.3 to 0.49), the
sparse solver, itl4 = 100 and gmin 1e-10 stopped at the same time or earlier.

Nodes that rest near 0 V do ring from one 5 ps step to the next, by about 10 uV (ref after the reference's
falling edge, for example), which is ten times the default node tolerance vntol of 1 uV. A node tolerance
of 10 uV took the ff run through 3 ns at no extra cost, and a tighter reltol (2e-4) did too, for about 20 %
more CPU. A 10 uV tolerance only matters on nodes within 10 mV of ground, since reltol (1e-3 of the node
voltage) sets the tolerance everywhere else, VTUNE included.

## What the loop bench does now

The loop bench runs at a 5 ps longest step (50 steps a cycle at 4 GHz) with vntol = 10 uV, and its control
sources follow the supply ramp. Should a run still stop with a timestep too small, it is made again at the
old 2 ps and the bench says so on stderr. At tt 40 ns of the whole deck took 163 s of CPU at 5 ps against
about 104 s for 12 ns at 2 ps, so the bench's transient costs about 4.1 s of CPU a nanosecond instead of
8.7 s. The whole loop bench at tt (commit fc4d5cb, schematic, 20 ns open and 360 ns closed) went through at
5 ps and took 1805 s of ngspice CPU on a machine with 7 to 8 of its 8 cores busy. At 5 ps the divider's
period 8 to 12 ns into the run was 4004.5 ps, against 4002.0 ps at 2 ps (0.06 %, about 0.6 mV of VTUNE,
which the loop takes up).

At ff the 5 ps run is still not safe. With vntol = 10 uV it stopped at 9.8 ns (node xpll.ib_vm), and with
reltol 2e-4 added at 16.0 ns (node ref). The same deck at a 2 ps longest step ran through 40 ns at ff in 340 s
of CPU. The start (supply ramp, bias, ring and divider start-up) went through at ff in every run above, so
the 0.38 ns stop seen earlier was not reproduced with this deck. A whole-deck run at ff or ss should use
2 ps for now. The model bench meets the same kind of stop in its ff oscillator decks (see the note on the
model's ff timestep), and we still think the kit's OSDI devices, which carry no voltage limiting, are the
likely cause. We have not found the device.
