# Model bench: timestep too small at ff in the oscillator runs

The model bench measures the oscillator as staircases of VTUNE (and of the band, for the bank at VMID) in
one transient a band, with a 2.5 ps longest step. At tt and ss that gives frequencies within 0.02 % of the
vco bench's 1 ps runs for less than half the CPU. At ff (-40 C, 0.735 V) the same decks stopped with
"timestep too small, trouble with node xvco.xv2i.d" at 0.23 ns, 0.48 ns, 0.94 ns or 18 ns, depending on the
deck and the longest step (2.5 ps and 2 ps both failed). A tighter charge tolerance (chgtol 1e-16) moved the
stop to 18 ns, and gear integration, itl4 = 200, gmin 1e-15 and abstol 1e-10 did not help. The node is the
V-to-I's diode-connected gate, which sits at 0.23 V with under 4 mV of ripple, so the step has no physical
cause that we could find. The same runs go through at a 1 ps longest step.

The bench therefore runs every oscillator deck at 2.5 ps and, when ngspice stops with a timestep too small,
runs that deck again at 1 ps and says so on stderr. Any other failure, or a failure at 1 ps, stops the bench.
This costs the part of the failed run that was done, which at ff is most of the bank run. The cause is
likely the one the loop deck met (see the note on the loop timestep): the kit's OSDI devices carry no
voltage limiting.
