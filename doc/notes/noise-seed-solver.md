# Seed operating point of the forced ring at ss, -40 C

With the V-to-I's input branch widened (commit 62dc9ab), the noise bench stopped at ss, -40 C at place 7 of
the cycle: the seed operating point, the one with every band unit's node held at its rail, ended in a
singular matrix at an internal node of the receiver's sense device, then gmin and source stepping failed
and every node went to nan. The same deck with the old V-to-I netlist converged, so the failure came from
the starting point again, as in the earlier notes on the forced ring, and not from the new devices.

The seed deck runs only `op`, so it does not need the sparse solver that .noise requires. With KLU the
same deck converged at once, with no warning.

Fix: the seed deck runs with `.options klu`. The .noise decks keep `.options sparse noopiter pivrel=0.1` and
start from the seed's .nodeset as before.
