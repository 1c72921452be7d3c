# Longer steps in the settle, pfd_flow and divider decks

We lengthened the longest internal step of the short benches to cut their CPU. These decks run into
"timestep too small" well before the step is set by the signals, and the failures below set the steps
that the benches now use. The experiments were run by hand on copies of the benches' own decks (commit
98d70bf, schematic netlists).

## Settle

The settle deck ran at a 10 ps longest step with the charge tolerance at 1e-16. Most of its time goes to
the edges rather than the flat parts of a reference cycle. At tt each of the four edges of a cycle (R and V,
rising and falling) takes about 70 steps of 1 to 3 ps over 130 to 200 ps, and about 1800 steps were
rejected in the first 60 ns whatever the longest step was. Raising the Newton iteration limit (itl4 = 30)
changed nothing, so the rejections come from the truncation error and not from Newton.

The behavioural oscillator is an XSPICE device, and ngspice then lowers trtol from 7 to 1 for the whole
circuit ("Reducing trtol to 1 for xspice 'A' devices"). A `set xtrtol` in the deck's own .control block
puts it back. With the first 60 ns of the tt deck:

| longest step | chgtol | trtol | result | CPU (s) |
|---|---|---|---|---|
| 10 ps | 1e-16 | 1 | runs | 88 |
| 20 ps | 1e-16 | 1 | runs | 74 |
| 50 ps | 1e-16 | 1 | runs | 64 |
| 100 ps | 1e-16 | 1 | runs | 62 |
| 50 ps | 1e-16 | 2 | runs | 52 |
| 50 ps | 1e-16 | 3 | timestep too small at 0.25 ns | |
| 10 ps | 1e-16 | 7 | timestep too small at 5.5 ns | |
| 20 ps | 1e-15 | 1 | timestep too small at 2.0 ns | |

Starting from an operating point at the full supply, or ramping BIAS_EN and CP_CODE with the supply,
did not help at chgtol 1e-15 or 1e-14: both stopped at 0.18 ns while nothing switched. With the
oscillator replaced by a plain pulse source (so trtol stays at 7) the deck stopped at the same time with
"trouble with node ref", the input of ref_buffer.

The bench now uses a 50 ps longest step with the tight charge tolerance and trtol left at 1. Over the
first 40 ns after the release its phase errors lie within 0.02 degrees of the 10 ps run's. We did not
take trtol 2, since 3 already fails and the margin is one step of the setting.

## pfd_flow

The flow deck ran at a 1 ps longest step. At tt, 5 ps gave the same end states, no glitches and a settling
time 0.6 ps longer (111.8 against 111.2 ps) for 37 s of CPU instead of 136 s, and 10 ps stopped at the
first reference edge with "trouble with node ref". Gear integration, and R and V driven through a 0 V
source in place of the 1 kOhm source resistance, both stopped at 10 ps as well (at nodes ref and xref.ra),
so the source's RC of under a picosecond is not the cause. At ff (-40 C) 5 ps stopped with trouble at
node ref at 4.3 ns, and 2.5 ps ran through. The bench now uses 2.5 ps, an eighth of an input edge.

## Divider

The divider runs used a 1 ps longest step. At 4 ps V's duty moved by 0.02 % (N = 13) to 0.06 % (N = 12)
from the 1 ps runs at tt, and at 2 ps by 0.001 %, with the same cycle counts. At 2 ps, N = 15 stopped
with "trouble with node vck#branch" (the bench clock's source) at 27 ns of 30 ns at tt and at 18 ns at ss,
and N = 12 at ff stopped at 0.39 ns on node ckb, the receiver's first inverter. The bench now runs at
2 ps and makes a run that stops this way again at 1 ps.

## What is common

Every stop named node ref or the first inverter of ref_buffer, the divider bench's clock input and its
first inverter, or (in the whole loop) a static node of the bias cell. These nodes sit at a rail, where a
transistor of the stage has almost no drain-source voltage. A likely cause, not checked, is that the kit's
BSIM-CMG model exchanges source and drain as VDS changes sign, so that a terminal's charge or current is
not smooth at VDS = 0. Newton can then find no solution on a short step, and cutting the step only makes
that worse.
