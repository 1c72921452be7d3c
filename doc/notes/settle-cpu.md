# CPU of the settle bench

Nearly all of the settle bench's CPU goes into its closed run (35 ns up to the release, then 450 ns at tt and
ff, 600 ns at ss). The open run and the oscillator fits take about 20 s together. The bench now runs the
open and closed decks at chgtol 3e-16 at every corner, which saves about a third of the CPU. A run that
stops with a timestep too small is made again at 1e-16.

All figures below are from the schematic netlists. "CI" is the CI run at commit cdcfa0e (its decks are
unchanged at 5f4d1fe). Scratch runs are copies of the CI decks with `rusage all` added, one ngspice thread
each, on a machine shared with other work.

## Where the time points go

In the CI closed run at tt the simulator took 46,672 time points, about 400 per reference cycle after the
release and 210 per cycle before it. Folded onto the reference period, the points fall in four clusters of
about 85 points each, with steps of 1 to 3 ps for about 200 ps after each R rise, V fall, R fall and V rise.
Between the clusters the steps reach the 50 ps limit, which accounts for only about 60 points a cycle.

The steps inside a cluster are set by the truncation error of the device charges, whose floor is chgtol.
With XSPICE devices in the deck ngspice also cuts trtol from 7 to 1 (the log line "Reducing trtol to 1 for
xspice 'A' devices"). The d_cosim controller and the bridges add little of their own, because their events
fall inside the clusters that the transistors make anyway. The controller's outputs change at only 7 times
in the whole run. Over the first 120 ns at tt, 24 % of the time points were rejected (13,641 tried, 10,322
accepted, 3.3 Newton iterations a point), and device evaluation took 66 of the 74 s.

## What was tried

Scratch runs of the tt closed deck up to 120 ns (85 ns after the release), against the same deck as in CI:

| Change | Result | CPU (s) | Largest phase error change (deg) |
|---|---|---|---|
| none | ran, same waveforms as CI | 73 | 0 |
| `set xtrtol=7` | stopped at 0.23 ns | | |
| chgtol 1e-15 | stopped at 0.16 ns | | |
| chgtol 5e-16 | stopped at 85.4 ns | | |
| chgtol 3e-16 | ran | 49 | 0.023 |
| chgtol 2e-16 | ran | 59 | 0.024 |

Whole runs, compared cycle by cycle with the CI run at the same corner:

| Run | Corner | Largest phase error change (deg) | Time points |
|---|---|---|---|
| bench, chgtol 3e-16 | tt | 0.040 (at 356 ns) | 31,964 against 46,672 |
| bench, chgtol 3e-16 | ss | 0.033 (at 336 ns) | 38,513 against 56,604 |
| bench, chgtol 3e-16 | ff | 0.111 (at 328 ns) | 34,189 against 49,971 |
| closed deck, chgtol 2e-16 | ff | 0.127 (at 324 ns) | 39,540 |
| closed deck, 100 ps longest step | ff | 0.225 (at 84 ns) | 46,690 |
| closed deck, 40 ps longest step (tighter) | ff | 0.132 (at 320 ns) | 52,174 |

At tt and ss the 3e-16 runs kept every lock figure (locked, settle_ns, slips, ctrl_locked, ctrl_locked_ns,
band_changes) and moved final_error_deg by 0.016 deg (tt) and 0.001 deg (ss) and the drift by
0.0001 deg a cycle or less. At ff every change of the time points moved the error by about 0.1 deg between 250 and
350 ns after the release, where it passes within half a degree of zero and the detector works on nearly
coincident edges. The tighter 40 ps run moved it by as much as the looser ones did. So at ff the CI run's
own numerical spread is larger than the 0.05 deg we hold a change to, and the 3e-16 run lies as close to
the tighter run (0.109 deg) as the CI run does (0.132 deg). The ff lock figures were the same at 3e-16. ff
therefore runs at 3e-16 as well.

The following were not changed. Smoother bridge edges on V would move the detector's delay and with it
the static phase error. The controller's events cost nothing, as shown above. The run length is set by
the drift fit (see AFTER in the bench). Longer steps between the clusters saved only 7 % of the points and
moved the error by 0.2 deg at ff. KLU was not tried, since the linear solve took 5 % of the run's CPU. The
doubled wire-load runs were not made at 3e-16.

## CPU by corner

| Corner | CI, cdcfa0e (s) | bench, 3e-16 (s) | Change |
|---|---|---|---|
| tt | 457 | 287 | -37 % |
| ss | 513 | 317 | -38 % |
| ff | 465 | 312 | -33 % |
| sum | 1435 | 916 | -36 % |
