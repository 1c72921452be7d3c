# Unloaded dummy buffer stopped oscillator runs

CK2 drives an unused copy of the output buffer so that all three ring phases see the same load. Its output
was left open, so the 32-fin last stage drove only its own drain capacitance and switched in about a
picosecond. Oscillator runs with a longest step of 2 ps or more stopped with "timestep too small". The
node that ngspice named changed from run to run (the V-to-I's diode node, VRING, even VTUNE, which is
held by a source), and tighter tolerances, gear integration, more iterations and a smaller gmin only moved
the stop. When we wrote out every node up to the stop, the fastest movers were the open buffer's three
inner nodes, which swung the whole supply within one or two steps.

The dummy buffer now drives 20 fF, the load that CLKOUT drives, so CK2 sees exactly the load of CK1. With
that load the oscillator ran at 5 ps and 10 ps longest steps at tt, ss -40 C and ff in bands 0, 8 and 15
(36 runs, one failure at 10 ps in band 15 at ff, where 10 ps is only 14 points a cycle). The frequencies
at 5 ps were within 0.06 % of those at 2 ps. The whole-loop deck holds the same oscillator level, so its
runs see the same change.
