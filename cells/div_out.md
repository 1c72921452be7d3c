# div_out

div_out turns the 2/3 chain into a divide-by-N with 50 % duty for N = 12 to 20. The chain divides CK by
M = floor(N/2) + (DIV_N_0 & t), so for odd N it runs floor(N/2) and ceil(N/2) cycles in turn, and a toggle
flop T, clocked by the rising edge of the chain output MOD, records which half we are in. The half-cycle stage
retimes t to CK in VR (a rising-edge TSPC flop) and, for odd N only, copies VR half a CK cycle later into VF
(a falling-edge TSPC flop). V = VR | VF, so the high phase of V is stretched by half a cycle when N is odd and
both halves come out N/2 cycles long. For N = 15 the chain alternates 7 and 8 cycles and V is high for 7.5.
Three more toggles divide t by 8 for the controller's feedback monitor FB_MON.

RSTB low holds only the first chain cell (through RST0), so the chain, T, V and FB_MON stop where they are
and nothing else is reset. The pin therefore comes from the controller's own divider reset, DIV_RSTB, which
is high from the band search on. Tied to the detector's RSTB, which is low for the whole search, FB_MON
never ran and every search ended in cal_fail.

## Ports

| Port | Direction | Use |
|---|---|---|
| VDD, VSS | supply | 0.7 V |
| CK | in | received oscillator clock, same as the first chain cell |
| MOD | in | chain output, MODO of the first div23 |
| DIV_N_4 to DIV_N_0 | in | division ratio N, static |
| RSTB | in | reset, active low; the controller's DIV_RSTB, not the detector's RSTB |
| P0, P1 | out | program bits of the first and second chain cells |
| EXTB | out | high while the chain runs two cells (third cell reset, second cell last) |
| RST0 | out | reset of the first chain cell, !RSTB |
| V | out | divided output to the detector |
| FB_MON | out | V / 8 |

## Program logic

The chain word is M = N[4:1] plus the carry DIV_N_0 & t. Its two low bits go to the cells as
P0 = DIV_N_1 xor c and P1 = DIV_N_2 xor e, with c = DIV_N_0 & t and e = DIV_N_1 & c. Each xor is a
NAND2, an inverter and a pair of transmission gates steered by the program bit. The chain needs three cells
when M + c reaches 8, and EXTB = !(DIV_N_4 | DIV_N_3 & e) is low then. This uses the fact that N stays
within 12 to 20, where DIV_N_3 set implies DIV_N_2 set.

| N | Chain cycles | P1 P0 (t = 0, t = 1) | EXTB (t = 0, t = 1) |
|---|---|---|---|
| 12 | 6, 6 | 10, 10 | 1, 1 |
| 15 | 7, 8 | 11, 00 | 1, 0 |
| 16 | 8, 8 | 00, 00 | 0, 0 |
| 19 | 9, 10 | 01, 10 | 0, 0 |
| 20 | 10, 10 | 10, 10 | 0, 0 |

T toggles on the rising edge of MOD, so every program bit settles about one CK cycle before the chain next
reads it and each chain cycle reads a consistent word. An earlier version toggled on the falling edge, read
the bits of two different words in one cycle, and broke N = 19.

## Circuit and sizing

The drawing uses the project's gate cells (inv, nand2, nor2, aoi21_ctop, tgate), each placed with its
own nfn and nfp. The four toggles are master-slave flops of transmission gates and inverters. They are drawn
from inv and tgate rather than the latch gate so that the state nets (t_a, t_ab, t_ka, t_s, t_ks and the
same in f1 to f3) keep their names. Each latch node has a keeper made of an inverter and a transmission gate
that is off while the latch is transparent. Always-on weak inverters (nfin 1, l = 80 nm) were tried first
and lost the fight against the input gate, so T never toggled. Everything in the toggles and the program
logic is at minimum size, since it runs at the reference rate or below, except the path from T to P0 (the
T driver, the cb NAND, the c inverter and the P0 mux, 2 fins each). P0 must settle between T's toggle on
mod0 and cell 0's next read of it, and at ss with doubled wire loads the minimum-size path lost that race
and every odd N counted one cycle too many.

VR and VF are drawn from transistors because the gate library has no TSPC stages. VR matches VF's sizes
(2 fins in the second and third stages) so that the two edges that make V see the same delay. The clocked
device in each first stage sits next to the output node to avoid charge sharing from the data stack. At
even N VF is idle, and MNVFH (gated by n0b) holds it at VSS, since a floating VF rose to about 0.3 V by
charge sharing and slowed V's falling edge. The NOR that combines VR and VF has 2 fins up and down. It had
4-fin PMOS and a 1-fin NMOS while VF floated, which made up for the slow edge at tt but left N = 12 at
0.71 % from 50 % at ss and -40 °C. The V driver (4 fins each) matches ref_buffer's last stage, so R and V
leave through the same stage. The measurements are in the note on the divider at doubled wire loads.

## Operating point at tt

Taken from the same transient as div23's operating point (N = 16, CK at 5 GHz for 100 cycles then held low for
4 ns, schematic netlists at commit 5c93fd2), with div_out on its own supply source.

| Condition | I(VDD) |
|---|---|
| CK at 5 GHz, N = 16 | 5.6 uA |
| 4 ns after CK stops low | 39 nA |

| Node | Held state |
|---|---|
| t, c, e, P0, P1, EXTB | 0.00 V |
| tb, t_a, t_s, cb, eb | 0.70 V |
| vr | 0.54 V, floating |
| vrb, vf, vpre | 0.00 V |
| f_x | 0.14 V, floating |
| V | 0.70 V |
| f1, FB_MON | 0.00 V |
| f2 | 0.70 V |

## Measured

Divider bench (`signoff sim signoff/vesra.toml divider --corner CORNER`, schematic), N = 12 to 20.

| Run | Count errors | Worst duty error | FB_MON errors | CPU |
|---|---|---|---|---|
| CI run at commit 5ee15f1, tt | 0 | 0.3188 % | 0 | 711 s |
| CI run at commit 5ee15f1, ss | 0 | 0.4082 % | 0 | 643 s |
| CI run at commit 5ee15f1, ff | 0 | 0.2781 % | 0 | 685 s |
| tt, commit 7e0e65d, before the redraw | 0 | 0.3188 % | 0 | 583 s |
| tt, commit 5c93fd2, after the redraw | 0 | 0.3188 % | 0 | 518 s |

In the tt run at 5c93fd2 the duty error was 0.002 to 0.026 % at even N and 0.212 to 0.319 % at odd N (worst
at N = 13). The bench clocks the divider from an ideal 50 % pulse through two inverters, so the received
clock's own duty does not reach the odd-N figure yet.

Note that the offset bench draws each transistor's mismatch from a hash of its instance path. The gate cells
rename every transistor of div_out (xdiv.xout.mntm becomes xdiv.xout.xtm.mn), so the same seed now draws
different shifts. The offset at ss with seed 1 moved from 7.397 ps (commit 7e0e65d) to 5.752 ps (commit
5c93fd2) for that reason, with the circuit unchanged.
