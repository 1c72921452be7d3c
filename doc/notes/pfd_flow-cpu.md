# CPU of the pfd_flow bench

The pfd_flow bench drives the detector through 345 plan steps in one 103.8 ns transient at a 2.5 ps longest
step. In the CI run at cdcfa0e it cost 109, 112 and 103 s of bench CPU at tt, ss and ff. We looked for a way
to give the quiet stretches between plan steps longer steps while the edges keep short ones. The bench is
unchanged, because the one setting that saved enough also stopped with a timestep too small on a deck that
the 2.5 ps run gets through.

## Where the time goes

Every run at cdcfa0e has exactly 44,721 time points, at tt, ss and ff alike, on the same time grid. The
truncation error control never shortens a step at the default chgtol (1e-14), so the grid is set by the
2.5 ps limit and by the cuts after the PWL corners of the sources (5,330 points shorter than 2.5 ps).

The quiet stretches are also shorter than they look. Counting the last 2.5 ps step in which an input, state
or output node moves by more than 0.5 % of the supply, the nodes are still moving 140 to 190 ps after the
start of a 300 ps step (median) and up to 260 ps at ss. The tail comes mostly from PD, PDB and LOCK. So a
fixed fine-step window around each edge would have to cover nearly the whole step.

## What was tried

All runs are scratch copies of the CI decks at cdcfa0e (schematic, one ngspice thread each, at most two at
once on a shared machine). CPU is ngspice's own user time, without the bench's Python (about 10 s). Our
2.5 ps rerun at tt gave the CI waveform exactly.

| Longest step | Option | Corner | Result | Points | CPU |
|---|---|---|---|---|---|
| 2.5 ps | none (the bench) | tt / ss / ff | ran | 44,721 | 90 / 99 / 99 s |
| 4 ps | none | ff | stopped at 64.2 ns | | |
| 10 ps | none | tt | stopped at 0.33 ns (first edge) | | |
| 20 ps | none | tt | stopped at 0.34 ns | | |
| 10 ps | trtol 1 | tt | stopped at 0.33 ns | | |
| 10 ps | chgtol 1e-16 | tt | stopped at 23.8 ns | | |
| 20 ps | chgtol 1e-16 | tt | stopped at 5.8 ns | | |
| 10 ps | chgtol 1e-16, trtol 1 | tt | ran | 33,034 | 118 s |
| 5 ps | chgtol 1e-16 | tt / ss / ff | ran | 24,958 / 24,219 / 26,496 | 59 / 57 / 64 s |

Without a lower chgtol the truncation error control does not act on these devices, and any longer step
stops at an edge. With chgtol 1e-16 it shortens the steps at the edges (to 3 to 9 ps under a 10 ps limit),
which is still too long to avoid the kit model's Newton runaway (see timestep-stops-cause.md). A tighter
trtol avoids the stop but rejects so many steps that the run costs more than the 2.5 ps one.

We also replaced the three PWL sources with B sources holding the same corners in a `pwl()` of time, which
sets no breakpoints. That saved 7 % at tt (41,556 points, 84 s), but the reference input then sat between
the rails near the end of the run, so it was dropped.

## The 5 ps run with chgtol 1e-16

Against the 2.5 ps runs at cdcfa0e every step ended in the same state, and there were no wrong transitions
and no glitches at any corner. The per-step settling times moved by 0.4 ps on average (later), and by at most
1.0 ps at tt, 0.5 ps at ss and 3.3 ps at ff (12 ps near-coincident edges from state 1, where G only just
latches).

| Corner | detector_settle at 2.5 ps | at 5 ps, chgtol 1e-16 | CPU at 2.5 ps | at 5 ps, chgtol 1e-16 |
|---|---|---|---|---|
| tt | 110.90 ps | 111.32 ps | 90 s | 59 s |
| ss | 153.94 ps | 154.13 ps | 99 s | 57 s |
| ff | 82.72 ps | 83.09 ps | 99 s | 64 s |

A `signoff sim` of the bench with this setting at tt reported 66 s of bench CPU and settle_ps = 111.3.
With the wire loads doubled (cwire 0.3 fF) it also ran at tt, ss and ff (65, 63 and 75 s). At ff that gave
98.43 ps against 98.29 ps from a 2.5 ps run of the same deck (103 s).

The planted fault (pfd_consensus_term_missing.patch) was caught at tt and ss with this setting (20 wrong
transitions, 68 glitches, as in the CI fault runs at 2.5 ps). At ff, however, the faulted deck stopped with a
timestep too small at 16.3 ns, where the 2.5 ps run goes through and finds the same 68 glitches (CI fault
run at cdcfa0e, and our rerun). So of the nine decks run with this setting one stopped, against none of
the seven run at 2.5 ps. The setting makes stops more frequent, and the bench keeps its 2.5 ps step without
chgtol.

## What the bench does now

The bench makes a first attempt at 5 ps with chgtol 1e-16 and, where that stops with a timestep too small,
runs the deck again at 2.5 ps without chgtol, exactly as before. Every good deck above ran through on the
first attempt, about a third cheaper, and a deck that stops wastes only its partial attempt (15 s in the
faulted ff deck), whose second run then finds the same 68 glitches as the 2.5 ps runs did.
