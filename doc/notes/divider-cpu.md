# CPU of the divider bench

The divider bench runs N = 12 to 20 on transistors at 5 GHz, and in the CI run at cdcfa0e it was the
costliest bench (657, 548, 727 and 731 s of CPU at tt, ss, ss at -40 C and ff). Most of that was simulated
time that no row needed.

## What was changed

Every V period from the second on repeats exactly. In the CI waveforms at all four corners, the periods after
the first gave the same count and the same duty to 0.001 % (0.0008 % at worst, at ss and -40 C), and the
first period's duty was 0.02 to 0.07 % higher while the supply settled. So the bench now judges two periods
after the two settling ones instead of four, and the runs end half a V period after the last rise that is
needed when V first rises a whole V period after the clock starts. In every run so far V rises at the first
clock edge, so three periods are judged at N = 13 to 20. The N = 12 run still holds two FB_MON rises from any
starting phase (19.5 V periods against 20).

| N | simulated V periods before | after |
|---|---|---|
| 12 | 20 | 19.5 |
| 13 to 20 | 9 | 5.5 |

The tests build waves in which V and FB_MON start as late as they can, and check that the bench's stop time
holds the judged periods and two FB_MON rises, and that one V period less would not.

## Figures and CPU

Before is the CI run at cdcfa0e and a `signoff sim` at 5f4d1fe (the same divider and bench). After is
`signoff sim -j 1` on the commit that adds this note, with /usr/bin/time around each ngspice run
for the CPU of each run. CPU is the bench's printed figure (the bench and its
ngspice runs) on a machine shared with other work, so about 10 % either way is noise.

| Corner | CPU before (s) | CPU after (s) | duty_error_pct before | after |
|---|---|---|---|---|
| tt | 657 (CI), 600 (5f4d1fe) | 387 | 0.1979 | 0.1979 |
| ss | 548 (CI) | 323 | 0.2966 | 0.2968 |
| ss, -40 C | 727 (CI) | 331 | 0.2457 | 0.2456 |
| ff | 731 (CI) | 441 | 0.1364 | 0.1364 |
| tt, -40 C | 787 (5f4d1fe) | 484 | 0.1758 | 0.1758 |

Counts and FB_MON had no errors before or after. The worst duty of each N stayed within 0.001 % at every
corner except where a run's step changed. A shorter run can end before the Newton runaway that used to stop
its 2 ps attempt, and it then keeps the 2 ps result instead of the 1.25 ps one. At tt, N = 15 moved from
0.181 to 0.176 % in this way, and at ss and -40 C no run stops now (N = 16 and 17 did). The small shifts in
the row figures (0.0002 % at ss) come from the level, which is taken from the clock's extremes over the
second half of the run.

## What was not changed

The retries were left as they are. In the shortened runs every 2 ps attempt that stops does so within the
first 14 ns, most at the first clock edge (0.39 ns), and the wasted attempts cost 9.5 s at tt and 13 s at
ff (65 s at tt and -40 C, which CI does not run). A table of corners and N that start at 1.25 ps would save
2 to 3 % and go stale with any change to the divider.

KLU was tried on the N = 16 deck at tt and took 29.2 s against 29.9 s with the default solver, so it was
not adopted. SETTLE stays at 2, although the CI runs show that one settling period would do.
