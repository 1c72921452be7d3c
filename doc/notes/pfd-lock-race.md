# LOCK race from state 1 at ff

## Failure

A random walk of R and V edges at ff found LOCK crossing mid-rail twice from state 1 (RV = 00, FGH = 000)
with R leading V by 12 ps. Either order of the two edges allows at most one crossing, and pfd_flow did not
see it because its near-coincident steps were at 5 and 20 ps only. With 12 ps added to the plan, the cell as
it was (commit 62ff409, schematic) gives one glitch at ff:

```
1 R first by 12 ps: LOCK crosses mid-rail 2 times, 1 allowed, ends at 0
```

## Cause

We swept the gap from state 1 in a scratch deck built from pfd_flow's own deck and the ff header, and saved
the inner nodes. Times below are from R's crossing at the detector pins, with V 12 ps later.

| Node | Crossing | What happens |
|---|---|---|
| ga | 7.6 ps | R sets G's term (!H&R&!V) |
| G | 19.4 ps | G rises, and gc holds it because R is high |
| VB | 20.0 ps | V's literal falls |
| la, ld | 23 ps | V turns on the !G&V terms of LOCK |
| ga | 27.2 ps | VB takes the set term back up, too late to stop G |
| GB | 29.0 ps | !G falls |
| la, ld | 35 to 38 ps | the terms turn off |

The machine ends correctly in state 11 (FGH = 111), but lk was high from 28.7 to 46.0 ps and LOCK reached
0.67 V. At 10 ps G falls back (the machine goes to state 7 and LOCK rises once), and at 14 ps the terms are on
for only 6 ps and lk stays low. So the pulse sits in a window of a few picoseconds where G just latches.

No product term hands over here. At RV = 11 the table makes LOCK equal to !G, because the cell 000 is on the
way from 2 to 7 (LOCK high) and 010 on the way from 12 to 11 (LOCK low). So this is a race between V and the
decision of G, and a consensus term cannot remove it. The behavioural model already flags it
(`check_near()` reports "1, R first: LOCK changes 2 times"), and the slow stage xlf is there to filter such
pulses. At ff this one was 17 ps wide on lk and got through.

## Fix

The LOCK terms la, lc and ld now take V as VD, which a minimum inverter (xvd) makes from VB. Whether G
latches is decided by VB at ga, so VD rises one inverter after that decision, and GB has already fallen
when G latches. The state logic and the PD and PDB path are unchanged, and the cell grows by two
transistors.

A 40 nm long inverter for VD was also tried and was as clean in the state 1 sweep. The minimum one was
kept because it is faster on LOCK.

## Runs

pfd_flow with the 12 ps steps in the plan (345 steps, 72 of them near-coincident), `signoff sim` on the
schematic with the normal wire loads.

| Cell | Plan | Corner | Wrong transitions | Glitches | Worst settling | CPU |
|---|---|---|---|---|---|---|
| 62ff409 | ffe3eb9 | ff | 0 | 1 | 83.1 ps | 98 s |
| ffe3eb9 | ffe3eb9 | tt | 0 | 0 | 110.9 ps | 95 s |
| ffe3eb9 | ffe3eb9 | ss | 0 | 0 | 153.9 ps | 105 s |
| ffe3eb9 | ffe3eb9 | ff | 0 | 0 | 82.7 ps | 111 s |

The first row was run with the bench pointed at the earlier cell's netlist. A wider scratch sweep at ff, from
every state with either edge first and gaps of 2, 4, 6, 8, 10, 12, 14, 16, 18 and 22 ps (240 steps) on the
netlists of the two ff runs, gave one glitch before the fix (the case above) and none after. After the fix lk
itself never crosses mid-rail more often than the table allows, so the slow stage has nothing left to filter
in that sweep. A sweep from 12.60 to 12.70 ps in 0.02 ps steps, across the point where G starts to latch,
stayed clean too, with the worst settling at 89.6 ps. That sweep ran on a hand-edited copy of the netlist,
without the wire load on VD.

The netlists with doubled wire loads and the operating-point table in the cell note were not run again.
