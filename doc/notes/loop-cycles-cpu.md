# CPU of the loop, cycles and model benches

The loop and cycles benches run the whole transistor deck and take most of the sign-off's CPU. The figures
below are the bench's own CPU and that of its ngspice runs, from single `signoff sim` runs on schematic
netlists while the machine carried other work (load 4 to 6 on 8 cores), except the CI figures, which come
from the CI run at commit fba1953 with every bench of a corner started together. Differences of 10 % or so
are within the spread of the machine.

## Loop bench (tt)

| Commit | Change | Simulated (ns) | CPU (s) |
|---|---|---|---|
| fba1953 | CI run | 400 | 2141 |
| fc4d5cb | 5 ps longest step (see the note on the loop timestep) | 400 | 1805, ngspice only |
| 1cd6405 | open run 12 ns, release at the first R rise from 12 ns on | 387 | 1720 |
| 0c6b4e1 | KLU | 387 | 1663 |

The release can come earlier because the bias and pump now start at their operating point (see the note
on the pump's bias in the whole-loop benches), and the oscillator and divider run at their own frequency
from about 4 ns on. Over 30 ns of the deck at tt, run twice in a row, KLU took 136 s against 177 s and put
V's edges within 0.01 ps of the default solver. The whole bench gained less than that, and its figures were
the same to three digits (agreement 3.327 against 3.329 %).

We did not shorten the closed run. The drift over the last 32 cycles first falls under the 0.05 degree a
cycle that lock requires about 330 ns after the release (0.047 at 336 ns, 0.036 at 356 ns), so 360 ns is
what the rule needs with some margin.

## Cycles bench

| Corner | CI, fba1953, N = 20, 15, 13 | 72443b0, N = 12, 4 ps | 1cd6405, early supply, 4 ps | af78f71, at most 5 ps |
|---|---|---|---|---|
| tt | 958 | 800 | 801 | 793 |
| ss | 937 | 764 | 876 | 725 |
| ff | 1942 | | | 1732 |

The longest step is now a fiftieth of the oscillator's cycle at each N, but at most 5 ps, so N = 15 and
N = 12 run at 5 ps instead of 4 ps. At tt the three closed runs took 30,430 time points against 35,018.
A 6.7 ps step at N = 12 stopped the closed run at tt with a timestep too small, and the run made again at
2 ps cost 1089 s in all (commit 6711c72), which is why 5 ps is the limit. At N = 15 the errors at 5 ps were
within 0.08 degree of those at 4 ps at tt. At ff every closed run and the open runs at N = 15 and 12 stopped
at 4 or 5 ps and were made again at 2 ps, as the N = 20 run already did in CI. Those stops are most of
the ff figure, and their cause is not found yet.

The model beside each run adds one DC run of the pump at CP_CODE = N and 1 to 2 s of Python.

## Model bench

| Corner | CI, fba1953 | With the gate-delay runs |
|---|---|---|
| tt | 167 | 181 (def07b1) |
| ss | 148 | 165 (af78f71) |
| ff | 164 | 181 (af78f71) |

The two runs that trace the gate delays add about 15 s a corner.

## In all

Over the three benches and their corners the CI run took 6457 s (108 core-minutes), and the single runs on
the last commits took 5440 s (91 core-minutes). The loop bench at 28 minutes is still the longest single
bench, and cycles at ff the second.
