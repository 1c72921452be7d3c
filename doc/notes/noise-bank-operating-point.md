# Forced-ring operating points with the varactor bank

The noise bench holds P0, P1, P2 and VRING at 24 places of the cycle and runs .noise at each. With the
bank redrawn as varactor units, each on its own node (X0 to X14) and driven through a long limiter into
0.8 pF, the operating point at tt (band 7, VTUNE 0.341 V) failed at place 16: gmin stepping and source
stepping both ended in singular matrices at the internal nodes of the units' capacitors, and the bench
stopped there, after the tuning runs and the kicks. A unit's node carries only leakage, so at DC it hangs
on a limiter in deep triode, and from a cold start the solver has little to hold it by.

A .nodeset of the unit nodes at the levels the band code leaves them (0 V for a unit that is in, VDD for
one that is out) mended tt. At ff (band 4, VTUNE 0.369 V) it still failed at place 3. Dropping `noopiter`
made that place converge, but then 5 of the 24 places failed (3, 7, 16, 21 and 23), and with `noopiter`
kept but no .nodeset it was 2 of 24 (8 and 17). Which places failed moved with a tenth of a millivolt on
the ring's nodes, so the failures came from the starting point rather than from any one place.

With every unit node held by a source at its rail, the operating point converged at all 24 places at tt,
ss and ff. The free circuit is only millivolts away from that solution (the nodes of the units that are
in sit at 0.1 mV at tt and 3.5 mV at ss), so the bench now solves the held deck first and gives every
node of the free deck a .nodeset from it. That took all 24 places at ff with and without `noopiter`,
and then every place at every corner and crossing run since, for about 0.4 s more a place. The unit
nodes stay free in every .noise run, so the drive's own noise still reaches the ring.
