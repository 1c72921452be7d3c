# Why ASAP7 transients stop with "timestep too small"

A stop is a Newton failure that ngspice cannot recover from. At some time point the first Newton attempt
runs away, because the kit's BSIM-CMG (compiled with OpenVAF and loaded as OSDI) has no voltage limiting.
One inverter's output overshoots by a few hundred mV, the stages behind it amplify the error to tens of
volts, and in the smallest deck the terminal voltages are NaN after about 40 iterations. ngspice then
rejects the point and cuts the step by 8, but every new attempt starts from that last, runaway iterate,
because the OSDI devices are evaluated at the previous iterate (`CKTrhsOld`) and not at a prediction from
the accepted points. So every retry fails as well, down to the minimum step, and the run stops. No single device or node is to
blame. Where the first runaway happens depends on where the steps fall on a fast edge, which is why stops
move about with the step, the edge rate and the deck.

All runs below are scratch copies of the transistor decks of the CI run at commit cdcfa0e (schematic, ff,
one ngspice thread each, CPU about equal to wall time at a load average of 1.5 on 8 cores). No bench, cell
or signoff file was changed.

## The evidence

We rebuilt the kit's Verilog-A with OpenVAF and one added `$display` that prints every evaluation whose
vgs or vds is NaN or beyond 5 V, with the time. Without the print, the rebuilt OSDI stops at the same times
as the kit's own in the CI decks. Every stopped run we traced showed the same pattern:

| Deck (ff) | Longest step | First attempt that ran away | Where it started | Then |
|---|---|---|---|---|
| cycles_n12_open | 5 ps | 2.2417 ns, a 5 ps step | divider output stage (xdiv.xout), at a V rise | 625 devices wild from the first iteration of each retry |
| divider_n13 | 2 ps | 0.3880 ns, a 2 ps step | xload, xdiv.xout.xv | all devices wild in each retry |
| lock_window window_low | 40 ps | 54.064 ns | comparator of xmon | all devices wild in each retry |
| same deck, default chgtol, 3 ns | 40 ps | 1.4128 ns | detector (xpfd.xha, xpfd.xh) after an FB edge | all devices wild in each retry |

In the smallest deck (one ref_buffer behind 500 Ohm, driven by a 20 ps PWL edge, 20 ps longest step) the
iterations of the failing 6 ps step go like this. FB is the buffer's input, ra to V its internal nodes and
output.

| Iteration | FB (V) | ra (V) | rb (V) | rc (V) | V (V) |
|---|---|---|---|---|---|
| 1 | 0.507 | 0.356 | -0.011 | 0.734 | 0.000 |
| 2 | 0.725 | -0.545 | 0.276 | 0.751 | 0.001 |
| 4 | 0.723 | -0.392 | -0.084 | 2.095 | 0.066 |
| 7 | 0.727 | 0.066 | -0.789 | -10.9 | -38.9 |
| 33 | 0.130 | -23.5 | -19.8 | -49.6 | 25.6 |

A few iterations later every voltage is NaN, and the first evaluation of the retry at 0.75 ps (and of
every shorter retry) is made at NaN. In a deck of two inverters with the sparse solver, each retry also
printed "singular matrix".
A higher iteration limit makes no difference, since the retries start from the wrong point (itl4 of
100 and 1000 stopped at the same time).

Some clues from earlier runs follow from this:

- The node named in the message is only the first node in the node list that fails the convergence test,
  and once the iterate is wild that is the first node after the sources, usually `ref`. With FB's 500 Ohm
  resistor moved ahead of the REF lines in the deck, the same stop named `fb` at the same time.
- The singular-matrix warnings on `#t` nodes at the operating point come from the same runaway. The
  cycles deck made 75,000 such evaluations at t = 0, which gmin and source stepping recover because each of
  their stages starts again from a converged solution. The thermal node is held by the model
  (`Temp(t) <+ 0` when SHMOD = 0). With t tied to ground on every device of the two-inverter deck, the
  stop did not change and the warning named the first device's `#di` node instead.
- vntol, removing a block or moving the sweep by half a step all move the time points, so a given run can
  get past the step that failed. Nothing in them removes the cause.

## Options, sources and limits that were tried

The reduced lock_window deck (window_low at ff with the default chgtol, 3 ns) stops at 1.393 ns in 1.5 s.
The ref_buffer deck stops at 1.363 ns in 0.1 s.

| Change | Reduced lock_window deck | ref_buffer deck |
|---|---|---|
| none | stopped, 1.393 ns | stopped, 1.363 ns |
| gmin 1e-9, rshunt 1e6, abstol 1e-9 | stopped, 1.393 ns | stopped, 1.363 to 1.373 ns |
| vntol 1e-5 or 1e-4, reltol 1e-4 | stopped, 1.393 to 1.422 ns | ran |
| reltol 1e-2, trtol 1 | stopped, 1.388 to 1.393 ns | stopped, 1.363 ns |
| itl4 100 or 1000 | stopped, 1.393 ns (1000: 9 times the iterations) | stopped, 1.363 ns |
| trap instead of gear, maxord 1, newtrunc | stopped, 1.363 to 1.393 ns | stopped, 1.363 to 1.374 ns |
| KLU or sparse solver | | stopped, 1.363 ns |
| chgtol 1e-16 or 1e-18 | ran | ran |
| bias, monitor, window, .ic or detector removed | stopped, 1.393 ns | |
| gate tunneling off (igcmod = igbmod = 0 in a copy of the cards) | stopped, 1.393 ns | ran |
| source edge 5 ps or 100 ps instead of 20 ps | | stopped |
| source resistance 50 Ohm, 5 kOhm or 1 mOhm instead of 500 Ohm | | ran |

A deck of two inverters behind the same source also stopped at 1.363 ns, and it stopped at the same time
with the fifth (thermal) terminal of every device tied to ground. The options that got only the ref_buffer
deck through (vntol, reltol 1e-4, gate tunneling off) moved its time points, as described above, and did
nothing for the lock_window deck or, for gate tunneling, for the cycles deck at 5 ps (stopped at 2.237 ns).

No deck in the table contains XSPICE or d_cosim, so their event breakpoints are not needed for a stop. The
ref_buffer deck ran at longest steps of 1 to 8, 12, 15 and 20 ps and stopped at 10 and 40 ps with the
kit's OSDI. With our rebuild of the same source it stopped at 6, 8, 20, 25, 30 and 50 ps
and ran at 40 ps. A small
numerical difference is enough to decide whether a given step runs away.

## Longer steps on the CI decks

A tighter charge tolerance and a limited model are the two changes that got a deck past its stop, so we
ran them on the original decks at the step that had failed. For the limited model we rebuilt the kit's
Verilog-A with fetlim on vgs, which is what ngspice's own MOSFET models do:

```verilog
if (TYPE == `ntype) begin
    vgs_noswap = $limit(V(gi, si), "fetlim", 0.25);
    vds_noswap = V(di, si);
end else begin
    vgs_noswap = $limit(V(si, gi), "fetlim", 0.25);
    vds_noswap = V(si, di);
end
vgd_noswap = vgs_noswap - vds_noswap;
```

These lines replace the three `devsign * V(...)` lines in front of the source/drain swap. The branch is on
the TYPE parameter because OpenVAF refuses `$limit` under a condition on a variable such as devsign.
Limiting vds as well (limvds on each orientation) made the operating point fail in every deck we tried,
so it was dropped.

| Deck (ff) | Longest step | Change | Result | CPU |
|---|---|---|---|---|
| cycles_n12_open (6.1 ns) | 5 ps | none | stopped at 2.237 ns | 11.6 s |
| | 3 ps | none (the bench's retry) | ran | 36.5 s |
| | 1 ps | none | ran | 93.2 s |
| | 5 ps | chgtol 1e-16 | ran | 51.0 s |
| | 10 ps | chgtol 1e-16 | stopped at 0.319 ns | 2.1 s |
| | 5 ps | fetlim build | ran | 32.1 s |
| | 3 ps | fetlim build | ran | 39.2 s |
| | 8 ps | fetlim build | stopped at 0.328 ns | 6.6 s |
| divider_n13 (23.7 ns) | 2 ps | none | stopped at 0.386 ns | 1.8 s |
| | 1.25 ps | none (the bench's retry) | ran | 66.1 s |
| | 2 ps | fetlim build | ran | 51.6 s |
| | 3 ps | fetlim build | stopped at 0.386 ns | 2.9 s |
| lock_window window_low (86 ns) | 40 ps | none (gear, chgtol 1e-16) | stopped at 54.06 ns | 24.3 s |
| | 40 ps | trap | stopped at 84.1 ns | 23.9 s |
| | 40 ps | fetlim build | stopped at 54.06 ns | 26.0 s |

The largest difference in rising edge times (crossings of half the supply) from the 1 ps run for cycles
and from the 1.25 ps run for the divider:

| Run | R | V | CK0 or CK | FB_MON |
|---|---|---|---|---|
| cycles, 3 ps | 0.69 ps | 1.18 ps | 0.78 ps | |
| cycles, 5 ps, chgtol 1e-16 | 0.17 ps | 0.83 ps | 1.29 ps | |
| cycles, 5 ps, fetlim build | 0.52 ps | 2.76 ps | 2.12 ps | |
| divider_n13, 2 ps, fetlim build | | 0.18 ps | 0.03 ps | 0.20 ps |

At 3 ps the fetlim build and the kit's OSDI gave the same cycles waveform to within 0.5 fs, so limiting
changes only the Newton path, not the answer. The differences at 5 ps are those of the longer step itself.

## What this means for the benches

No deck option removes the cause. chgtol 1e-16 gets past individual stops by taking short steps at every
edge, and it cost more than the 3 ps retry in the cycles deck. Limiting vgs in the model removed two of the
four stops at the looser step (cycles at 5 ps, divider at 2 ps, with 12 % and 22 % less CPU than the
retries) but not the lock_window stop or the divider at 3 ps. That build is a scratch copy of the kit's
model, not something the signoff flow can load next to the kit's own `bsimcmg_va`.

The fix that would make a runaway harmless is in ngspice: a rejected step should start its retry from the
last accepted solution (or the predictor) instead of the last iterate. Then a retry at a shorter step would start
near the answer. This ngspice build has no such option, and its source is not on the machine, so this was
not tried. Until then, a stop can come at any step where an edge passes
through a gain stage, and the benches' retry at a shorter step remains the way to handle it. Decks that
usually retry at ff could start at the retry step and save the partial first try. In the CI run at
cdcfa0e that was five of the six cycles decks and six of the nine divider decks.

The stops in the earlier notes on the loop, lock_window, model and short-bench timesteps look the same
from outside. We traced the mechanism in the lock_window, cycles and divider decks above, not in the loop,
model or short-bench decks.
