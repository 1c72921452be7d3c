# Lock window bench stopped near the comparator's threshold

The first lock_window runs used trap with a 40 ps longest step, as the pump bench does, and stopped with
"timestep too small" about 80 ps after an R rise, naming node ref. Every stop came at the sample where
PD_MEAN was within about a mV of the comparator's threshold. There the latch regenerates from a few mV,
both of its outputs fall together towards mid-rail, and the set-reset latch behind it sees both inputs move
at once. The circuit resolves, but the step control did not follow it. A 2 fF or 5 fF load on REF did not
help, and a larger itl4 did not either.

Gear with the same 40 ps step went through a sample 0.8 mV from the threshold and gave the same edge as trap
at a 5 ps step to within 0.01° for 0.66 of the CPU, so the bench uses gear. Gear still stopped once with a
sample 0.03 mV from the threshold, where trap at 5 ps went through. The bench therefore runs such a sweep
again with every lead moved by half a step (0.375°), which puts each sample at least 1.4 mV from where it
was. The measurement does not depend on where the samples fall, only its resolution does.

A sweep whose first V rise came before the detector's reset ended also stopped, at 0.2 ns. The bench now
starts R at 2 ns and refuses a sweep whose first V rise comes before the reset ends.
