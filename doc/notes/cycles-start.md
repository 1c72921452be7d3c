# Cycles bench: starting the whole deck

The first cut of the cycles bench started the whole deck with the supply and every control source at their
full levels from time zero, with RSTB low, so that the operating point would be taken with the circuit
powered. At tt this converged and the bench passed. At ss (0.665 V, 125 °C) the operating point failed: dynamic
gmin stepping, true gmin stepping and source stepping all failed, with singular-matrix warnings in the
divider's TSPC cells, and the transient stopped with "timestep too small" at its initial point. A TSPC cell
has dynamic nodes with no DC path of their own, so the full-supply operating point has no unique solution
there.

The bench now ramps the supply from zero over 300 ps, as the loop bench does, but every static control
level is a zero-volt source from VDD or from ground rather than from its own supply-level source. No input
then sits above VDD while the supply ramps, which is the cause that the design review gives for the whole
deck stopping at ff at 0.38 ns. With this start the open run at ss went through in 27 s of CPU.

While the supply ramps the divider makes one or two V pulses before the oscillator runs (at 0.21 and 0.42 ns
at ss). They fall long before the window, and the count only judges V periods that end inside the ten
reference cycles, each of which must start after a clock edge.

The longest step was first set at 1/50 of the oscillator cycle at each N. At ff, N = 15 (5.3 ps) the open run
stopped with "timestep too small" at 1.107 ns, blaming node REF just after the reference's first edge. The
bench now uses 4 ps, 1/50 of the 5 GHz cycle, at every N, and all three corners run through with it.

## Closed run at ff stopped at 4 ps

After the pump's enable change the closed run at ff, N = 20, stopped 14.8 ns in with "timestep too small"
at node ref (CI run at commit 9e41cc0, schematic), where the same bench had gone through before the change.
The stop moves with any change of the deck, as in the loop and divider decks, and its device is not
found. A run that stops this way is now made again at a 2 ps longest step (`vesra.spice.run_or_retry`).
In the CI run at commit 5ee15f1 the ff closed run at N = 20 was made again at 2 ps and went through, and
the bench took 2,011 s of CPU at ff against about 1,070 s at tt and ss.
