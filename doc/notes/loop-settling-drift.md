# Loop settling measured against a value that still moved

The loop and settle benches took the settling time against the last sample of the phase error and gave the
mean of the last eight cycles as the final error. After the 30 degree step the error undershoots and then
creeps back with a time constant near R1 C1 (147 ns at tt, about 37 reference cycles), so at the end of a
300 ns run it was still moving by about 0.3 degree in 16 ns. The settling time then depended on where the run
happened to stop. The design review (finding V5) read 117 ns against the last value of one run and about
180 ns against the value the error was heading for.

## Fix

Both benches now fit a straight line to the phase error over the last 32 reference cycles. Its value at the
last cycle is the settled value (final_error_deg), and its slope is the drift (drift_deg_per_cycle, printed
with the settled value on stderr). The settling time is the first R rise after which the error stays within
5 degrees of the settled value. A run shows lock only when the drift is at most 0.05 degree a cycle, on top of
the earlier conditions (no slip, LOCK high over the last 32 cycles). With a tail of about 40 cycles that
leaves under two degrees for the error still to move, against the 5 degree band. The measurement is in
vesra/measure.py (drift, and the final value given to settled) and benches/common.py (step_response).

## Run length

The loop bench closes the loop for 360 ns. In the event-driven model at tt (band 7, 30 degree step, model
only) the drift falls below 0.05 degree a cycle after 78 cycles (312 ns), to 0.023 after 100 cycles. The
transistor run (loop bench, tt, commit fc4d5cb, schematic) gave these figures over its 89 cycles:

| Cycles after the release | Settled value (deg) | Drift (deg a cycle) |
|---|---|---|
| 60 | -2.46 | 0.082 |
| 70 | -1.87 | 0.073 |
| 80 | -1.62 | 0.049 |
| 89 (end of run) | -1.41 | 0.037 |

The same run settled in 54.5 ns. Its undershoot (-4.97 degrees at 100 ns) stays inside the band about the
settled value, so here the settling time does not change with the reference taken. The settle bench runs
500 ns after its release and was not rerun with the drift condition.
