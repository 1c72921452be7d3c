# Operating points of the forced ring in the noise bench

The noise bench holds P0, P1, P2 and VRING at the voltages read from the transient at 24 places of one
cycle and runs .noise at each. The first version set every place in one ngspice run with `alter`. At tt,
band 9, VTUNE 0.319 V the operating point failed at three places (singular matrix at internal nodes of the
band units' MOS capacitors, then gmin stepping, source stepping and the transient start all failed). The
failing places moved when the order of the alters changed, so the solution from the previous place was a
poor start rather than a bad place.

A fresh run at each place converged at the places that had failed, but failed at others, again with
singular-matrix warnings. ngspice runs .noise only with the sparse solver (KLU refuses it), and the KLU
operating point converged at every place. The sparse solver's pivoting was the cause.

Fix: one run a place, with `.options sparse noopiter pivrel=0.1`, so that gmin stepping starts at once and
the pivot ratio is larger. All 24 places converged, in 14 s for the 24 runs. With `noopiter` alone 8 of the
24 .noise runs failed, and with `pivrel=0.1` alone 2 of 24 operating points. The bench fails on any "operating point failed" line, since
.noise prints that line and goes on.
