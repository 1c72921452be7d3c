# CPU of the flow bench

The flow bench took 436 s of CPU in the CI run at cdcfa0e, and 261 s of that was detailed routing
(5_2_route). A run of the same commit here (signoff sim at 4818302) gave the same figures and 433 s. The
router needed four passes. The first two rip up and reroute every net and cost about 85 s each, the third
repairs what is left (32 s) and the fourth cleans up (11 s). Before the passes, pin access took 34 s, and
global routing spent another 16 s of wall time on the same pin access.

## What was tried

Every run below is the bench on the RTL and constraints of 4818302, with one change to flow/config.mk. CPU is
the bench's printed figure (the flow and both timing runs) on a machine shared with other work, so about
10 % either way is noise.

| Change | Bench CPU (s) | Route CPU (s) | Violations after each pass |
|---|---|---|---|
| none (4818302) | 433 | 258 | 268, 29, 22, 0 |
| NUM_CORES = 1 | 428 | 266 | 268, 29, 22, 0 |
| PLACE_DENSITY = 0.45 | 405 | 234 | 459, 21, 1, 0 |
| one site of cell padding | 349 | 200 | 225, 26, 1, 0 |
| CORE_UTILIZATION = 55 | 371 | 199 | 324, 10, 3, 0 |
| CORE_UTILIZATION = 55 and padding | 308, 340 | 172, 194 | 342, 9, 1, 0 |
| CORE_UTILIZATION = 65 and padding | 366 | 222 | 373, 26, 25, 0 |
| CORE_UTILIZATION = 50 and padding | 338 | 200 | 419, 17, 16, 0 |

One thread saves nothing, because the router's two threads both do work (the step's CPU is the same and its
wall time nearly doubles). NUM_CORES stays at 2.

Cell padding (CELL_PAD_IN_SITES_GLOBAL_PLACEMENT and CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1) gave the
largest single saving. Pin access searches the access patterns of abutting cells together, and with an empty
site between neighbours its groups went from 1138 to about 1760, mostly single cells. Pin access then took
11 s instead of 34 s in the router, and 6 s instead of 16 s of wall time in global routing. A smaller core
cuts the cost of each routing pass, because the router has fewer and emptier tiles to work through, until at
65 % the third pass has as much to repair as before.

## What was kept

The 55 % core with padding was the fastest, but the planted fault tests/faults/sdc_period_in_ns.patch broke
it. Under the 4 ps REF period, repair_timing after the tree grows the cells to 257 um2 (71 % of that core),
and detailed placement then fails with DPL-0036 because the padding no longer fits. setup_slack_slow still
failed, as no value, but the bench should report the negative slack of a faulted design instead of
stopping. The 50 % core with padding was kept, which leaves that repair room to legalise.

| Figure | 4818302 (CI at cdcfa0e is the same) | a6ff078 |
|---|---|---|
| route_violations | 0 | 0 |
| setup_slack_slow_ns | 1.837 | 1.835 |
| hold_slack_slow_ns | 0.05312 | 0.05321 |
| setup_slack_fast_ns | 1.926 | 1.925 |
| hold_slack_fast_ns | 0.01862 | 0.0187 |
| standard cells | 1914 | 1922 |
| cell area (um2) | 223.6 | 224.8 |
| core area (um2) | 495 | 394 |
| bench CPU (s) | 436 (CI), 433 | 338 |
| detailed routing CPU (s) | 261 (CI), 258 | 200 |
| global routing CPU (s) | 45 (CI), 43 | 24 |

Every slack moved by under 2 ps and every row is met with the same limits. The worst fast hold path moved
from fb_in.q[3] to status_in.q[3], both the second stage of a synchroniser and both repaired to the 20 ps
margin. The router now needs four passes with 419, 17, 16 and 0 violations, against 268, 29, 22 and 0.
The run at a6ff078 had the faulted run beside it. The 55 % core gave 308 s alone and 340 s beside the
same faulted run, so the load alone moves this figure by about 10 %.

With the kept placement, the planted fault applied to a copy of a6ff078 and run once (signoff sim) still
finished, and setup_slack_slow failed at -1.517 ns (-1.540 ns at 87f4b03), with setup slack of -1.26 ns at
the fast corner, hold met and no routing violations. That run took 961 s of CPU and 8.5 minutes of wall
time, against 834 s before, because its router needed six passes.
