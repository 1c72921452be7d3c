# Divider: odd N and V's duty at doubled wire loads

## Odd N count one cycle too many at ss

With every local net at 0.3 fF, the divider bench at ss counted N + 1 at every odd N (13 counted 14, 15
counted 16 and so on) and V's duty was off by up to 3.5 %. Even N were right, and tt and ff were right.

The cause is a race on the program bit P0. T toggles on the rising edge of cell 0's MOD output, and cell 0 reads
P0 at the very next CK edge, so the path from MOD through the toggle flop, the NAND and inverter that make c
and cb, and the P0 mux has to settle within one CK cycle, together with the rise of a_x in cell 0 through its
four series PMOS. At ss on the doubled set (N = 13, 5 GHz) MOD rose 0.19 cycle after the CK edge, t fell at
0.46, c at 0.68 and P0 at 0.75. a_x had not risen by the next edge, so cell 0 swallowed a cycle when P0 had
just gone low, and the chain ran 7 and 7 instead of 6 and 7. The rising edge of P0 is not critical, because
a_x then falls through the NMOS pair.

We sped up that path by size only. The inverter that drives t (MPTQ, MNTQ) carries the keeper, the VR flop,
the FB_MON divider and the NAND, and now has 2 fins. The NAND and inverter for cb and c and the four P0 mux
devices also went from 1 to 2 fins. At the same run c falls at 0.59 cycle and a_x rises at 0.82, which leaves
about 36 ps before the edge.

## V's duty at even N and VF

At even N the half-cycle stage is idle and VF floats up by charge sharing, as described in the note on VF.
A small NMOS (MNVFH, gated by n0b) now holds VF at VSS whenever DIV_N_0 is low. It is off at odd N, where
VF is driven by its own flop. With VF clean, V's falling edge came about 17 ps early at ss, -40 C and the
duty at N = 12 went from 50.7 % to 49.3 %. The NOR that makes VPRE had been sized (4-fin PMOS, 1-fin NMOS)
to offset the slow edge that the floating VF caused, so we resized it to 2 fins on every device. That brings
N = 12 to 50.0 % at tt and at ss, -40 C.

## Changes in div_out

| Device | Connections (D G S) | Before | After |
|---|---|---|---|
| MPTQ, MNTQ | t, t_s, VDD/VSS | nfin=1 | nfin=2 |
| MPCBA, MPCBB | cb, DIV_N_0/t, VDD | nfin=1 | nfin=2 |
| MNCBA, MNCBB | cb/cb_x, DIV_N_0/t, cb_x/VSS | nfin=1 | nfin=2 |
| MPC, MNC | c, cb, VDD/VSS | nfin=1 | nfin=2 |
| MNP0H, MPP0H, MNP0L, MPP0L | P0 mux | nfin=1 | nfin=2 |
| MPVPA, MPVPB | VPRE NOR pull-up | nfin=4 | nfin=2 |
| MNVPA, MNVPB | VPRE NOR pull-down | nfin=1 | nfin=2 |
| MNVFH (new) | vf, n0b, VSS (bulk VSS) | | nmos_rvt nfin=1 l=20n |

div23 is unchanged.

## Figures

All figures come from the schematic. The single-N runs are a deck of the divider bench at one N with four
measured V periods, before at commit ec60275 and after at commit ca659ff.

| Run | Netlist set | Before | After |
|---|---|---|---|
| N = 13, ss | 0.3 fF | counts 14, duty 53.1 % | counts 13, duty 50.4 % |
| N = 12, ss, -40 C | 0.15 fF | counts 12, duty 50.7 % | counts 12, duty 50.0 % |
| N = 12, tt | 0.15 fF | | counts 12, duty 50.0 % |

Whole divider bench (N = 12 to 20, worst over every N), before at commit 023cf1b and after at commit ca659ff:

| Corner | Netlist set | Before | After |
|---|---|---|---|
| ss | 0.3 fF | 24 count errors, duty 3.547 % | 0 count errors, duty 0.356 %, monitor 0 (512 s CPU) |
| ss, -40 C | 0.15 fF | duty 0.709 % | 0 count errors, duty 0.246 %, monitor 0 |
| tt | 0.15 fF | | 0 count errors, duty 0.191 %, monitor 0 (630 s CPU) |

In the ss and tt runs the worst duty is at an odd N, and every even N is within 0.08 %. The per-N lines of the
ss, -40 C run were not kept. ff on either set and tt on the
0.3 fF set have not been run with this change.

These runs were made on div_out as drawn before its redraw from gate cells. The same change was carried
onto the redrawn cell (xtq, xcb, xc, xp0h and xp0l at 2 and 2 fins, xvpre at 2 and 2, and MNVFH), whose
netlist netgen matches with the one measured.
