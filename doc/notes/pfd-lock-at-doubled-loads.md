# LOCK too slow at doubled wire loads

## Failure

On the set with every local wire load doubled (0.3 fF), pfd_flow at ss missed two rows on the schematic
(run at commit ec60275): 32 glitches against 0 allowed, and 205.3 ps of settling against 200 ps. Every
glitch was LOCK still between the rails when the bench samples the end of a step, 10 ps before the next one.
The state was right in every step.

## Cause

LOCK left the NAND4 (node lk) through two inverters of 1 fin and l 80n, first to lf and then to LOCK. We
saved lk and lf in the bench's own deck at ss on the doubled loads and timed each stage from the input edge
at the detector pins. The first stage took 25 to 45 ps (lk to lf), and the second took 66 to 84 ps (lf to
LOCK) because it drives the 1 fF LOCK load and the wire load with one long fin. LOCK then needed another 50 to
90 ps to reach the 10 % or 90 % level, so in the slowest steps (4 to 3 on V) it was still at 0.12 V
falling or 0.56 V rising at the sample point.

The filtering of the one-step pulses on lk is done by the first stage. At tt on the doubled loads, lk pulses
up to 0.65 VDD in the near-coincident steps while lf moves by at most 0.08 VDD, so the second slow stage only
added delay.

## Fix

The second stage is now a plain inverter. The first stage keeps its size and still filters the pulses.

| Device | Before | After |
|---|---|---|
| MLF2N | nmos_rvt, nfin 1, l 80n | nmos_rvt, nfin 2, l 20n |
| MLF2P | pmos_rvt, nfin 1, l 80n | pmos_rvt, nfin 2, l 20n |
| MLF1N, MLF1P | nfin 1, l 80n | unchanged |

The lighter gate load on lf also speeds the first stage slightly, and lf still moves by at most 0.08 VDD on
the pulses at tt on the doubled loads. We also tried MLF1N and MLF1P at l 60n. Settling did not move, and the
lf excursion doubled to 0.16 VDD, so that change was dropped.

## Results

pfd_flow on the schematic, after the fix at commit 3622b77, run with
`signoff sim signoff/vesra.toml pfd_flow --corner C` and, for the doubled loads,
`-D netlists=netlists-wire2 -D variant=-wire2`. The limits are 0 wrong transitions, 0 glitches and 200 ps.

| Wire load | Corner | Wrong transitions | Glitches | Worst settling | Before the fix |
|---|---|---|---|---|---|
| 0.15 fF | tt | 0 | 0 | 111.3 ps | 0, 111 ps |
| 0.15 fF | ss | 0 | 0 | 154.2 ps | 0, 159 ps |
| 0.15 fF | ff | 0 | 0 | 83.1 ps | 0, 83 ps |
| 0.3 fF | tt | 0 | 0 | 134.6 ps | 0, 139.4 ps |
| 0.3 fF | ss | 0 | 0 | 189.6 ps | 32, 205.3 ps |
| 0.3 fF | ff | 0 | 0 | 98.6 ps | not run |

The "before" figures at 0.15 fF are those of the cell's timing table. The one at 0.3 fF and ss is the
failing signoff run at ec60275. The one at 0.3 fF and tt comes from the same deck (built by the bench's own
code, with lk and lf also saved) run directly in ngspice at ec60275, not through signoff.

After the fix LOCK no longer sets the worst settling. At ss on the doubled loads F already crossed about 190 ps
after the V edge in the step 10 to 9 at ec60275, and the 189.6 ps after the fix is that crossing. The margin
there is about 10 ps and comes from the state machine, not from the LOCK path.

The runs above were made on the cell as it was drawn before the redraw from gate cells. The same change
(the inverter xlock at 2 and 2 fins, l = 20 nm) was carried onto the redrawn cell, whose netlist netgen
matches with the one measured.
