# CPU of the search_count bench

The bench runs the controller's RTL in d_cosim around the ring, receivers, divider and output buffer for
about 62 reference cycles (249 ns) at 50 steps a cycle of band 8. Its CPU was 535 s (tt), 414 s (ss) and
673 s (ff) in the CI run at commit cdcfa0e, and the planted fault tests/faults/divider_reset_on_rstb.patch
took another 515, 366 and 711 s, one corner after another. None of those runs was made twice.

We found no way to make a good design's run cheaper without changing what it simulates. What we changed is
the faulted run: a run whose FB_MON has not risen between the divider's release and the first COUNT read
now ends after that read, at 136.9 ns instead of 248.9 ns. Its first count is then 0 against an expected
count of 2.3 to 3.4, so the row fails whatever the second trial would show. If CK0 is so slow that a count
of 0 is within one of the expected count, the bench runs again to the end, so the pass or fail of the row is
that of the whole run. A good design's run pauses at 136.9 ns and goes on.

## What was tried

All runs were made with one ngspice thread on 8 cores shared with other work (load average 4 to 6), on
schematic netlists of the same design as cdcfa0e. The scratch runs took the bench's own deck and changed
only the longest step, or REF as noted.

| Run | Corner | Longest step | Result | Points | Rejected | Newton iterations | CPU (s) |
|---|---|---|---|---|---|---|---|
| deck, 50 steps a cycle | tt | 4.694 ps | ran | 54,443 | 2,344 | 237,183 | 471 |
| deck, first 25 ns only | tt | 4.694 ps | ran | 5,490 | 227 | 23,572 | 53 |
| deck, 25 steps a cycle | tt | 9.389 ps | timestep too small at 20.5 ns | | | | 45 |
| deck, REF as a digital source | tt | 9.389 ps | timestep too small at 24.7 ns | | | | 47 |
| bench, 25 steps, retry at 0.6 | tt | 5.633 ps | ran after one stop | 46,471 | | | 493 (bench) |
| deck, 50 steps a cycle | ff | 3.886 ps | ran | 67,052 | 6,336 | 301,210 | 621 |
| deck, REF as a digital source | ff | 7.772 ps | timestep too small at 0.31 ns | | | | 3 |
| deck, REF as a digital source | ff | 4.663 ps | ran | 58,194 | 9,111 | 298,278 | 611 |
| bench, 25 steps, retry at 0.6 | ff | 4.663 ps | ran after one stop | 59,077 | | | 613 (bench) |

A longer step does not pay here. At ff, 42 steps a cycle took 13 % fewer points than 50 but 44 % more
rejected points and more iterations a point, so the Newton iterations (and CPU) fell by 1 %. The iterations
follow the switching in the simulated time, not the number of points, and the first 25 ns cost about
their share of the run. At 25 steps a cycle both tt and ff stopped with a timestep too small, so the bench
would pay the stopped attempt and then run at 42 steps. REF as a digital source (no 20 ps PULSE edges)
removed about 900 points at ff and did not stop the stops. None of these were kept.

The longer-step runs still matched the 50-step run: CK0's mean frequency within 0.05 % in every window,
every count and rounded expected count the same, the same number of FB_MON rises in each window, and FB_MON's
edges within 110 ps, which is 0.5 % of its 22 to 28 ns period. We hold the bench to that tolerance.

The simulated time is what the RTL needs. COUNT changes 20 ps after reference edge 61, the read is half a
period later and the run ends 0.1 period after that (under 1 % of the run). The SETTLE and COUNT lengths
are the controller's own parameters, and the first SETTLE must hold FB_MON's first two rises.

## Before and after

| Run | Corner | Before (s) | After (s) | Figures before | Figures after |
|---|---|---|---|---|---|
| good design | tt | 535 (CI) | 540 | count 3 and 3, expected 2.837 and 2.767 | the same, CK0 4.2562 and 4.1498 GHz both times |
| good design | ss | 414 (CI) | 395 | count 2 and 2, expected 2.327 and 2.325 | the same, CK0 3.4898 and 3.4882 GHz both times |
| good design | ff | 673 (CI) | 647 | count 4 and 3, expected 3.428 and 2.854 | the same, CK0 5.1416 and 4.2803 GHz both times |
| faulted divider | tt | 515 (CI) | 280 | count_errors 2, counts 0 and 0 | count_errors 2, count 0 against 2.838, ended at 136.9 ns |
| faulted divider | ff | 711 (CI) | 367 | count_errors 2, counts 0 and 0 | count_errors 2, count 0 against 3.428, ended at 136.9 ns |

After the change, the good runs at tt and ff have 11 more and 7 fewer points than before (the pause
moves a few points after it), and CK0's and FB_MON's edges moved by under 0.2 ps. The after CPU of a good
run came on a machine loaded by other work and is no change. The faulted ss run was not made again, and we
expect it near half of its 366 s like the other two.
