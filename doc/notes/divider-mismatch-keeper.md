# Divider: the third chain cell loses its state under mismatch at ss

The offset bench draws a threshold shift for every transistor. With seed 1 at ss (125 °C) the divider counted
12 at N = 16 and 16 at N = 20, both with and without the detector on V. Drawing the shift on the devices of
one cell at a time showed that only the third chain cell (Xcell2, clocked at 1 GHz at N = 16) matters, and
within it only MNA2 and MNA2C, the stack that discharges the second-stage node a_y. Their draws were 27 and
15 mV towards more current.

The failing cycle runs as follows. When the cell's output falls while CKI is high, the first stage's output
a_x loses its pull-down and floats, and the leakage of the clocked PMOS MPAC at 125 °C lifts it to about
0.2 V. In the next evaluation a_y should stay high, but MNA2 now conducts in weak inversion and a_y sags from
0.57 V to 0.33 V within 300 ps. a_q then rises and the cell makes a false output edge, so the chain runs
5 and 7 cycles in turn instead of 8.

We added a weak keeper on a_y (MPKA, a 1-fin pmos_rvt with l = 80 nm, gated by a_q), which holds a_y up while
a_q is low and lets the 2-fin stack pull it down. This is the keeper that the plan asks for in cells below
1 GHz. The same keeper on the b flop's b_y (1-fin stack) broke the divider bench at ff: N = 16 to 20 counted
half their ratio with a 1 ps step, because the 1-fin stack could not win against it in time. The b flop
therefore has none, and no seed from 1 to 8 needed one.

With MPKA, seeds 1 to 8 count right at N = 16 and 20 at ss (divider and detector, 14 ns each). The divider
bench (its own code, run with one worker) gave:

| Corner | count errors | worst duty error | CPU |
|---|---|---|---|
| tt | 0 | 0.320 % | 928 s |
| ss | 0 | 0.409 % | 904 s |
| ff | 0 | 0.278 % | 915 s |

Before the keeper the same bench gave 0.32, 0.41 and 0.28 % (the README's figures), so the keeper does not
move the duty.
