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

## A 2.5 ps longest step (measured, not adopted)

We ran the bench with LARGEST_STEP at 2.5 ps (80 steps a clock cycle) to see whether the longer step would
cut its CPU. Both sets of runs are `signoff sim -j 1` on 419afd0, with only LARGEST_STEP changed for the
2.5 ps set, and /usr/bin/time around each ngspice run. The tt -40 C and ff -40 C runs that `--corner tt` and
`--corner ff` add were stopped, since CI does not run them. Counts and FB_MON had no errors in any run.

| Corner | runs that stop, 2 ps | 2.5 ps | CPU at 2 ps (s) | at 2.5 ps (s) | duty_error_pct, 2 ps | 2.5 ps |
|---|---|---|---|---|---|---|
| tt | 2 of 9 (N = 13, 19) | 0 | 384 | 291 | 0.1979 | 0.2017 |
| ss | 0 | 0 | 409 | 308 | 0.2968 | 0.2935 |
| ss, -40 C | 0 | 3 (N = 12, 16, 20) | 403 | 407 | 0.2456 | 0.2494 |
| ff | 6 of 9 | 9 of 9 | 453 | 556 | 0.1364 | 0.1364 |

Every run that stops spends 2 to 15 s of CPU before it does, and is then finished at 1.25 ps. Where a run ends at
2.5 ps, its worst duty stays within 0.01 % of the 2 ps (or 1.25 ps) figure. The largest change is 0.0081 %
(tt, N = 17). At tt the odd N all move up, by 0.001 to 0.008 %, and the even N move down by up to 0.003 %.

| N | tt, 2 ps | 2.5 ps | ss, 2 ps | 2.5 ps | ss -40 C, 2 ps | 2.5 ps |
|---|---|---|---|---|---|---|
| 12 | 0.0102 | 0.0087 | 0.0008 | 0.0033 | 0.0037 | 0.0036 (1.25 ps) |
| 13 | 0.1979 (1.25 ps) | 0.2017 | 0.2968 | 0.2935 | 0.2456 | 0.2494 |
| 14 | 0.0086 | 0.0059 | 0.0003 | 0.0020 | 0.0025 | 0.0009 |
| 15 | 0.1756 | 0.1822 | 0.2658 | 0.2664 | 0.2195 | 0.2226 |
| 16 | 0.0074 | 0.0061 | 0.0004 | 0.0025 | 0.0037 | 0.0038 (1.25 ps) |
| 17 | 0.1461 | 0.1541 | 0.2263 | 0.2239 | 0.1876 | 0.1907 |
| 18 | 0.0068 | 0.0044 | 0.0001 | 0.0016 | 0.0028 | 0.0001 |
| 19 | 0.1428 (1.25 ps) | 0.1438 | 0.2098 | 0.2101 | 0.1736 | 0.1758 |
| 20 | 0.0058 | 0.0047 | 0.0003 | 0.0020 | 0.0036 | 0.0037 (1.25 ps) |

The accuracy would allow the longer step, but the stops do not. At ff every 2.5 ps run stops, so the whole
corner runs at 1.25 ps, including the long N = 12 run (130 s against 85 s at 2 ps). At ss and -40 C three runs
that finish at 2 ps stop at 2.5 ps, again N = 12 among them. What tt and ss save is spent there. Over the four
corners CI runs, the sum goes from 1649 to 1562 s with the 2 ps figures above, and from 1482 to 1562 s with
the 2 ps figures of the table before. The ss run at 2 ps took 409 s here and 323 s earlier on the same
divider, so the run-to-run spread is larger than the difference. No ff duty figure at 2.5 ps exists, since
no ff run reaches its end at that step. The longest step therefore stays at 2 ps.
