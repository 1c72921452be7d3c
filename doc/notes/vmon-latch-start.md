# Spur decks stopped at 0.14 ns: the monitor's latches start balanced

The first spur decks started from an operating point at full supply and stopped with "Timestep too small"
at about 0.14 ns at ff (and at tt with a 25 ps longest step), long before the first reference edge. The
same deck without the monitor ran through at a 20 ps longest step, and with the monitor only at 10 ps.

The monitor's outputs come from cross-coupled NAND latches (HQ, HQB and LQ, LQB). With the clock low
both set inputs sit at VDD, so the latches hold, and the operating point puts each of them on its balance
point. The first steps of the transient let them fall to one side, a regeneration faster than the step
control could follow.

The spur bench now starts both latches set (`.ic` on xmon.hq, hqb, lq, lqb), which is a state that they
reach at the first clock anyway. The deck then runs at a 40 ps longest step at every corner. Any deck that
starts the monitor from an operating point at full supply needs the same.
